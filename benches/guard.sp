* guard.sp    calibration, boot workload and two latch events

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Calibration ends near 23 us. The boot workload then runs 100 cycles, and two
* SCR triggers follow under the 10 mA load, the first into the substrate and
* the second out of the n-well. A third substrate trigger recloses onto the
* running workload. Each event is back within 3 us, so 6 us apart leaves 3 us
* to watch for trips after it.
.param tcal_start = 5u
.param twork_on   = 25u
.param twork_off  = 35u
.param tlatch1    = 37u
.param tlatch2    = 43u
.param tbusy_on   = 48u
.param tlatch3    = 49.5u
.param tstop      = 54.5u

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
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11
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

let vdom = v(vdd_dom) - v(vss_dom)
let ihdr = i(vheader)
let vgood = 0.95 * vsupply

* calibration result
meas tran tdone when v(cal_done)=0.6 rise=1
let tfrom = twork_on - 1u
meas tran calfail max v(cal_fail) from=$&tfrom to=$&twork_on
meas tran caldone min v(cal_done) from=$&tfrom to=$&twork_on
let code = 16*(v(code4) gt 0.6) + 8*(v(code3) gt 0.6) + 4*(v(code2) gt 0.6) + 2*(v(code1) gt 0.6) + (v(code0) gt 0.6)
let tfrom = twork_on - 100n
meas tran calcode find code at=$&tfrom
echo "cal_code = $&calcode"
echo "cal_done_us = $&tdone"

* header openings during 100 workload cycles
let n = length(time)
let tripped = v(trip) gt 0.6
let rising = (tripped[1,n-1] - tripped[0,n-2]) gt 0.5
let window = (time[1,n-1] gt twork_on) * (time[1,n-1] lt twork_off)
let opens = mean(rising * window) * (n-1)
echo "opens = $&opens"

* crest of the workload at the comparator against the calibrated tap
meas tran crest max v(xdut.vsense) from=$&twork_on to=$&twork_off
meas tran tap avg v(xdut.vth) from=$&twork_on to=$&twork_off
let crest_margin_mv = (tap - crest) * 1000
echo "crest_margin_mv = $&crest_margin_mv"

* two latch events under the 10 mA load, then one with the workload running
let cleared = 0
let worst_stop = 0
let worst_recover = 0
let least_latch = 1
foreach event 1 2 3
  if $event = 1
    let tlatch = tlatch1
    let tnext = tlatch2
  end
  if $event = 2
    let tlatch = tlatch2
    let tnext = tbusy_on
  end
  if $event = 3
    let tlatch = tlatch3
    let tnext = tstop
  end
  let tfrom = tlatch
  meas tran tcut when ihdr=1m fall=1 from=$&tfrom
  meas tran ttrip when v(trip)=0.6 rise=1 from=$&tfrom
  let stop_ns = (tcut - tlatch) * 1e9
  let tfrom = ttrip
  meas tran tback when vdom=$&vgood rise=1 from=$&tfrom
  let recover_us = (tback - ttrip) * 1e6
  let tfrom = tlatch
  meas tran ipeak max ihdr from=$&tfrom to=$&ttrip
  meas tran ilatch max i(vscr) from=$&tfrom to=$&tcut
  let tfrom = tback + 2u
  let tto = tnext
  meas tran iafter avg ihdr from=$&tfrom to=$&tto
  * trips after this one: rising edges of the flag from just after the trip
  * to the next event, so a trip during the release ramp counts as well
  let after = (time[1,n-1] gt (ttrip + 1e-8)) * (time[1,n-1] lt tnext)
  let retrips = mean(rising * after) * (n-1)
  let peak_ma = ipeak * 1e3
  let after_ma = iafter * 1e3
  let scr_ma = ilatch * 1e3
  echo "event $event: stop $&stop_ns ns, recovery $&recover_us us, peak $&peak_ma mA, SCR $&scr_ma mA, after $&after_ma mA, trips after $&retrips"
  if ilatch < least_latch
    let least_latch = ilatch
  end
  if $event < 3
    if stop_ns > worst_stop
      let worst_stop = stop_ns
    end
    if recover_us > worst_recover
      let worst_recover = recover_us
    end
    if (stop_ns < 1000) & (recover_us < 5) & (retrips < 0.5)
      let cleared = cleared + 1
    end
  else
    echo "busy_recover_us = $&recover_us"
    echo "busy_retrips = $&retrips"
  end
  unlet tcut ttrip tback ipeak ilatch iafter after retrips
end

let latch_ma = least_latch * 1e3
echo "latch_ma = $&latch_ma"
echo "stop_ns = $&worst_stop"
echo "recover_us = $&worst_recover"
if (caldone > 0.6) & (calfail < 0.3)
  echo "events_cleared = $&cleared"
else
  echo "guard bench: calibration had not ended cleanly when the workload test began, so no event counts as cleared"
  echo "events_cleared = 0"
end
.endc
.end
