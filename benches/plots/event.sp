* event.sp    one latch event and the reclose, for the datasheet plots

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* One substrate trigger, as in the guard bench, latches the SCR under the
* 10 mA load, and the reclose is over within 4 us.
.param tlatch = 12u
.param tstop  = 16u
.param vtrig  = 5
.param ttrig  = 90n
.param rtrig  = 100

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* code 9 held by bench sources, the code that the guard and trip benches
* calibrate to at tt
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes b4=0 b3=1 b2=0 b1=0 b0=1

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m

xscr     vdd_dom scr_cathode nwell psub 0  bench_scr
vscr     scr_cathode vss_dom  0
vtrigger trigger_src 0  pwl(0 0  {tlatch} 0  {tlatch+5n} {vtrig}  {tlatch+ttrig} {vtrig}  {tlatch+ttrig+5n} 0)
rtrigger trigger_src psub  {rtrig}

* n-well trigger held idle, as the guard bench has it between its events
vdrive   drive 0  0
xwell    nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The bench SCR's pnp, off at a few uA after the reclose, stopped this run
* with 'timestep too small' at 14.51 us at the guard bench's reltol of 1e-3,
* and at 1e-4 without the idle n-well trigger.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11
.csparam tlatch = {tlatch}
.csparam tstop  = {tstop}
.save v(vdd) v(vdd_dom) v(vss_dom) v(trip) v(xdut.gate) i(vheader) i(vscr)

.control
set num_threads=1
tran 2n $&tstop

* stop and recovery of the event
let missing = -1e30
let ttrip   = missing
let tcut    = missing
let tback   = missing
let vdom    = v(vdd_dom) - v(vss_dom)
let ihdr    = i(vheader)
let vgood   = 0.95 * v(vdd)[length(time)-1]
meas tran ttrip when v(trip)=0.6 rise=1 from=$&tlatch
meas tran tcut when ihdr=1m fall=1 from=$&tlatch
if ttrip ne missing
  meas tran tback when vdom=$&vgood rise=1 from=$&ttrip
end
if (tcut ne missing) & (tback ne missing)
  let stop_ns    = (tcut - tlatch) * 1e9
  let recover_us = (tback - ttrip) * 1e6
  echo "stop_ns = $&stop_ns"
  echo "recover_us = $&recover_us"
end

* waveforms for the plots, times in us, currents in mA
let time_us    = time * 1e6
let header_ma  = ihdr * 1e3
let scr_ma     = i(vscr) * 1e3
let trip_v     = v(trip)
let gate_v     = v(xdut.gate)
set wr_singlescale
set wr_vecnames
wrdata event.data time_us vdom header_ma scr_ma trip_v gate_v
.endc
.end
