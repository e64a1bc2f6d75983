* measure_trip_no_locate.sp    trip measures, no edge on the raw locating ramp

.include measure_trip_waves.sp

.param raw_locate = 0

.control
.include measure_trip_run.sp
.endc
.end
