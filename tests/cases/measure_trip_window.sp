* measure_trip_window.sp    trip measures, second ramp past the end of the run

.include measure_trip_waves.sp

.param tramp_end = 50u

.control
.include measure_trip_run.sp
.endc
.end
