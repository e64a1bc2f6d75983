* guard.sp    calibration, boot workload and two latch events

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Calibration ends near 26 us, with its check trial. The boot workload then
* runs 100 cycles, and two SCR triggers follow under the 10 mA load, the first
* into the substrate and the second out of the n-well. A third substrate
* trigger recloses onto the running workload. Each event is back within 3 us,
* so 6 us apart leaves 3 us to watch for trips after it.
.param tcal_start = 5u
.param twork_on   = 29u
.param twork_off  = 39u
.param tlatch1    = 41u
.param tlatch2    = 47u
.param tbusy_on   = 52u
.param tlatch3    = 53.5u
.param tstop      = 58.5u

* substrate trigger, about 43 mA for 90 ns, and n-well trigger for 35 ns
.param vtrig = 5
.param ttrig = 90n
.param rtrig = 100
.param twell = 35n

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m

* boot workload, during calibration, for 100 cycles, then again for the third event
venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start=0 cycles={floor(twork_off/100n+0.5)}
xbusy    vdd_dom vss_dom enable  bench_workload start={tbusy_on} cycles={floor((tstop-tbusy_on)/100n+0.5)}

* bench SCR, its cathode current and its triggers
xscr     vdd_dom scr_cathode nwell psub 0  bench_scr
vscr     scr_cathode vss_dom  0
vtrigger trigger_src 0  pwl(0 0
+ {tlatch1} 0 {tlatch1+5n} {vtrig} {tlatch1+ttrig} {vtrig} {tlatch1+ttrig+5n} 0
+ {tlatch3} 0 {tlatch3+5n} {vtrig} {tlatch3+ttrig} {vtrig} {tlatch3+ttrig+5n} 0)
rtrigger trigger_src psub  {rtrig}
vdrive   drive 0  pwl(0 0  {tlatch2} 0  {tlatch2+5n} 1  {tlatch2+twell} 1  {tlatch2+twell+5n} 0)
xwell    nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11 klu
.csparam tcal_start = {tcal_start}
.csparam twork_on = {twork_on}
.csparam twork_off = {twork_off}
.csparam tlatch1 = {tlatch1}
.csparam tlatch2 = {tlatch2}
.csparam tbusy_on = {tbusy_on}
.csparam tlatch3 = {tlatch3}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.save v(vdd) v(vdd_dom) v(vss_dom) v(trip) v(cal_done) v(cal_fail) i(vheader) i(vscr)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(mask) v(xdut.vsense) v(xdut.vth)

.control
set num_threads=1
tran 2n $&tstop

* calibration result
let tdone = -1
meas tran tdone when v(cal_done)=0.6 rise=1
if tdone > 0
  let cal_done_us = tdone * 1e6
  echo "cal_done_us = $&cal_done_us"
end
let tcal_from = twork_on - 1u
let tcal_to   = twork_on
let tcal_at   = twork_on - 100n
.include $ROOT/benches/include/measure_calibration.sp

* header openings during 100 workload cycles
let topen_from = twork_on
let topen_to   = twork_off
.include $ROOT/benches/include/measure_openings.sp

* crest of the workload at the comparator against the calibrated tap
let tcrest_from  = twork_on
let tcrest_to    = twork_off
let ttap_from    = twork_on
let ttap_to      = twork_off
let crest_report = 1
.include $ROOT/benches/include/measure_crest.sp

* two latch events under the 10 mA load, then one with the workload running
.include $ROOT/benches/include/measure_events.sp
.endc
.end
