* measure_trip_cal_late.sp    trip measures, calibration done after the check

.include measure_trip_waves.sp

.param tdone = 45.7u

.control
.include measure_trip_run.sp
.endc
.end
