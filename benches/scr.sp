* scr.sp    bench SCR latched with the header held closed

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/scr.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The header's gate is tied to 0 V, so the header stays closed through the
* latch. Mask cannot do that any more, because the guard's coarse trip cuts a
* latch under mask as well. The footer's sense fingers return to its drain,
* where the OTA holds them in the guard. After the latched current is taken,
* the supply falls slowly until the SCR lets go, and the lowest SCR voltage
* before that is its holding voltage.
.param tlatch = 6u
.param tfall  = 9u
.param tstop  = 49u

vsource  raw 0  pwl(0 0  2u {vdd}  {tfall} {vdd}  {tstop} 0.5)
rsource  raw vdd  1

xheader  vdd_dom 0 replica vdd  header
xfooter  vss_dom vss_dom vdd 0  footer
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m

* SCR and its n-well trigger, 35 ns
vscr     vdd_dom scr_anode  0
xscr     scr_anode vss_dom nwell psub 0  bench_scr
vdrive   drive 0  pwl(0 0 {tlatch} 0 {tlatch+5n} 1 {tlatch+35n} 1 {tlatch+40n} 0)
xtrigger nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12
.csparam tlatch = {tlatch}
.csparam tfall = {tfall}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) v(raw) i(vscr)

.control
set num_threads=1
tran 5n $&tstop
let iscr = i(vscr)
let vscr_node = v(vdd_dom) - v(vss_dom)

* latched current
let tfrom = tlatch + 1u
meas tran latched avg iscr from=$&tfrom to=$&tfall
let latched_ma = latched * 1000
echo "latched_ma = $&latched_ma"

* holding voltage
meas tran toff when iscr=5m fall=1 from=$&tfall
meas tran hold_min min vscr_node from=$&tfall to=toff
meas tran thold min_at vscr_node from=$&tfall to=toff
meas tran hold_a find iscr at=thold
let hold_ma = hold_a * 1000
echo "hold_v = $&hold_min"
echo "hold_ma = $&hold_ma"
.endc
.end
