* measure_trip_no_edge.sp    trip measures, no trip edge on the calibrated steps

.include measure_trip_waves.sp

.param trip_high = 0

.control
.include measure_trip_run.sp
.endc
.end
