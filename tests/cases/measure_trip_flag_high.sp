* measure_trip_flag_high.sp    trip measures, flag still high when the steps begin

.include measure_trip_waves.sp

.param tcal_quiet = 53u

.control
.include measure_trip_run.sp
.endc
.end
