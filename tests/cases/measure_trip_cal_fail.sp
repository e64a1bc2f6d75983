* measure_trip_cal_fail.sp    trip measures, calibration ended with fail

.include measure_trip_waves.sp

.param fail = 1.2

.control
.include measure_trip_run.sp
.endc
.end
