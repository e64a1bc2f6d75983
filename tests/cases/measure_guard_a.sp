* measure_guard_a.sp    guard measures, slowest cut in the second event

.include measure_guard_waves.sp

.control
.include measure_guard_run.sp
.endc
.end
