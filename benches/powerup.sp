* powerup.sp    latch event before the logic supply is up

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* vdd ramps in 2 us with vdd_core held at 0 until 15 us. The SCR is triggered
* at 10 us, while the guard runs on its unpowered reset pattern alone.
.param tlatch     = 10u
.param tcore      = 15u
.param tcal_start = 17u
.param tstop      = 20u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd  bench_supply
vcore    core_raw 0  pwl(0 0  {tcore} 0  {tcore+1u} {vdd_core})
rcore    core_raw vdd_core  1
vrefsrc  vref_raw 0  pwl(0 0  2u {vref})
rref     vref_raw vref  100

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m

* SCR and its substrate trigger
xscr     vdd_dom vss_dom nwell psub 0  bench_scr
vpulse   pulse 0  pulse(0 5 {tlatch} 5n 5n 90n 1)
rpulse   pulse psub  100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.csparam tlatch = {tlatch}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.save v(vdd) v(vdd_dom) v(vss_dom) i(vheader) v(trip)
+ v(xdut.sel4) v(xdut.sel3) v(xdut.sel2) v(xdut.sel1) v(xdut.sel0) v(xdut.mask_h)
+ v(xdut.sel4_b) v(xdut.sel3_b) v(xdut.sel2_b) v(xdut.sel1_b) v(xdut.sel0_b) v(xdut.mask_hb)

.control
set num_threads=1
tran 2n $&tstop 0 20n

* unpowered shifter pattern, code 10 with mask 0, within 10% of a rail
let high = 0.9 * vsupply
let low = 0.1 * vsupply
let errors = 0
foreach node sel4 sel3_b sel2 sel1_b sel0 mask_h
  meas tran level find v(xdut.$node) at=8u
  if level > low
    let errors = errors + 1
  end
end
foreach node sel4_b sel3 sel2_b sel1 sel0_b mask_hb
  meas tran level find v(xdut.$node) at=8u
  if level < high
    let errors = errors + 1
  end
end
echo "shifter_errors = $&errors"

* cut and recovery without the logic supply
let ihdr = i(vheader)
let vdom = v(vdd_dom) - v(vss_dom)
let vgood = 0.95 * vsupply
meas tran tcut when ihdr=1m fall=1 from=$&tlatch
let stop_ns = (tcut - tlatch) * 1e9
echo "stop_ns = $&stop_ns"
meas tran tback when vdom=$&vgood rise=1 from=$&tcut
let recover_us = (tback - tcut) * 1e6
echo "recover_us = $&recover_us"
let tfrom = tback + 1u
meas tran iafter avg ihdr from=$&tfrom to=14.9u
let after_ma = iafter * 1000
echo "after_ma = $&after_ma"
.endc
.end
