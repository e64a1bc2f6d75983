* trip.sp    static trip current before and after calibration

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* A 4 mA/us ramp at the reset code, calibration under the boot workload, then
* the same ramp at the calibrated code with the workload off. The guard
* hiccups until the first ramp falls, and the logic waits until it is armed,
* so calibration, about 18 us long, can end as late as 37.5 us.
.param traw_start  = 6u
.param traw_end    = 15u
.param twork_on    = 17.5u
.param tcal_start  = 18u
.param tcal_check  = 37.5u
.param twork_off   = 38u
.param tramp_start = 38.5u
.param tramp_end   = 46.5u
.param tstop       = 47u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain

* ramped domain load, in mA as a control voltage
* The load folds back below 0.3 V like the shared loads.
* The ramps start at 16 mA, below every trip of the range.
vramp    ramp 0  pwl(0 10  {traw_start-100n} 10  {traw_start} 16  {traw_end} 52  {traw_end+100n} 10
+ {tramp_start-100n} 10  {tramp_start} 16  {tramp_end} 48  {tramp_end+100n} 10)
bramp    vdd_dom vss_dom  i = 1m * v(ramp) * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)

venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start={twork_on} cycles={floor((twork_off-twork_on)/100n+0.5)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=5e-4 rshunt=1e12 gmin=1e-11
.csparam traw_start = {traw_start}
.csparam traw_end = {traw_end}
.csparam tcal_start = {tcal_start}
.csparam twork_on = {twork_on}
.csparam twork_off = {twork_off}
.csparam tcal_check = {tcal_check}
.csparam tramp_start = {tramp_start}
.csparam tramp_end = {tramp_end}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) v(trip) v(cal_done) v(cal_fail) v(ramp) i(vheader)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.vsense) v(xdut.vth)

.control
set num_threads=1
tran 2n $&tstop

* before calibration, at the reset code
let ttrip_from  = traw_start
let ttrip_to    = traw_end
let trip_report = 1
set trip_figure = raw_ma
.include $ROOT/benches/include/measure_trip.sp

* calibration
let tcal_from = tcal_check
let tcal_to   = twork_off
let tcal_at   = tcal_check
.include $ROOT/benches/include/measure_calibration.sp

* crest of the workload at the comparator against the calibrated tap
let tcrest_from  = tcal_start + 2u
let tcrest_to    = twork_off
let ttap_from    = tcal_check
let ttap_to      = tcal_check
let crest_report = cal_clean
.include $ROOT/benches/include/measure_crest.sp

* after calibration
let ttrip_from  = tramp_start
let ttrip_to    = tramp_end
let trip_report = cal_clean
set trip_figure = trip_ma
.include $ROOT/benches/include/measure_trip.sp
if cal_clean < 0.5
  echo "trip bench: calibration did not end cleanly, so the calibrated trip is not reported"
end
.endc
.end
