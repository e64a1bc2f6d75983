* measure_trip_no_ramp.sp    trip measures, load ramp not saved

.include measure_trip_waves.sp

.save v(trip) v(cal_done) v(cal_fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.vsense) v(xdut.vth)

.control
.include measure_trip_run.sp
.endc
.end
