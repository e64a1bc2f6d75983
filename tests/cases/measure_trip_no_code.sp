* measure_trip_no_code.sp    trip measures, one code bit not saved

.include measure_trip_waves.sp

.save v(trip) v(ramp) v(cal_done) v(cal_fail) v(code4) v(code3) v(code1) v(code0)
+ v(xdut.vsense) v(xdut.vth)

.control
.include measure_trip_run.sp
.endc
.end
