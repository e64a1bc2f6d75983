* measure_guard_no_busy_cut.sp    guard measures, no header cut at the third event

.include measure_guard_waves.sp

.param floor3 = 5m

.control
.include measure_guard_run.sp
.endc
.end
