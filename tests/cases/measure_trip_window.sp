* measure_trip_window.sp    trip measures, calibrated steps past the end of the run

.include measure_trip_waves.sp

.param tcal_end = 64u

.control
.include measure_trip_run.sp
.endc
.end
