* measure_guard_no_flag.sp    guard measures, trip flag not saved

.include measure_guard_waves.sp

.save v(vdd_dom) v(vss_dom) v(cal_done) v(cal_fail) i(vheader) i(vscr)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.vsense) v(xdut.vth)

.control
.include measure_guard_run.sp
.endc
.end
