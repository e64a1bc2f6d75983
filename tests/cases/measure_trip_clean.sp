* measure_trip_clean.sp    trip measures, clean calibration

.include measure_trip_waves.sp

.control
.include measure_trip_run.sp
.endc
.end
