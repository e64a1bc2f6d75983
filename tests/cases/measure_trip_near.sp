* measure_trip_near.sp    trip measures, raw steps begun too near the trip

.include measure_trip_waves.sp

.param raw_start = 32

.control
.include measure_trip_run.sp
.endc
.end
