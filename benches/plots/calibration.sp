* calibration.sp    threshold search under the boot workload, for the datasheet plots

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* as the guard bench up to the end of its calibration, near 23 us
.param tcal_start = 5u
.param tstop      = 26u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m

venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start=0 cycles={floor(tstop/100n+0.5)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11
.csparam tstop = {tstop}
.save v(trip) v(cal_done) v(cal_fail)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 2n $&tstop

let tcal_from = tstop - 1u
let tcal_to   = tstop
let tcal_at   = tstop - 100n
.include $ROOT/benches/include/measure_calibration.sp

* waveforms for the plots, times in us
let time_us = time * 1e6
let trip_v  = v(trip)
let done_v  = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata calibration.data time_us code trip_v done_v
.endc
.end
