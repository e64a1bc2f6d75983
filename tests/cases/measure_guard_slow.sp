* measure_guard_slow.sp    guard measures, first event cut and back too late

.include measure_guard_waves.sp

.param stop1 = 1.2u  recover1 = 5.5u

.control
.include measure_guard_run.sp
.endc
.end
