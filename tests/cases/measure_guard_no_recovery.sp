* measure_guard_no_recovery.sp    guard measures, domain not back before the second event

.include measure_guard_waves.sp

.param back1 = 0  before2 = 1.0

.control
.include measure_guard_run.sp
.endc
.end
