* measure_guard_no_cut.sp    guard measures, no header cut at the second event

.include measure_guard_waves.sp

.param floor2 = 5m

.control
.include measure_guard_run.sp
.endc
.end
