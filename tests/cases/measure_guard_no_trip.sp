* measure_guard_no_trip.sp    guard measures, no trip edge at the second event

.include measure_guard_waves.sp

.param high2 = 0

.control
.include measure_guard_run.sp
.endc
.end
