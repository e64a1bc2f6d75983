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

* weak card on a circuit of its own, with its own supply source
vweak_source  weak_raw 0  pwl(0 0  2u {vdd}  {tfall} {vdd}  {tstop} 0.5)
rweak_source  weak_raw weak_vdd  1
xweak_header  weak_dom 0 weak_replica weak_vdd  header
xweak_footer  weak_return weak_return weak_vdd 0  footer
xweak_domain  weak_dom weak_return  bench_domain
xweak_load    weak_dom weak_return  bench_load iload=10m
vweak         weak_dom weak_anode  0
xweak         weak_anode weak_return weak_nwell weak_psub 0  bench_scr_weak
xweak_trigger weak_nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12
.csparam tlatch = {tlatch}
.csparam tfall = {tfall}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) v(raw) i(vscr) i(vweak)

.control
set num_threads=1
tran 5n $&tstop
let missing = -1e30
let iscr = i(vscr)
let vscr_node = v(vdd_dom) - v(vss_dom)

* latched current
let tfrom = tlatch + 1u
meas tran latched avg iscr from=$&tfrom to=$&tfall
let latched_ma = latched * 1000
echo "latched_ma = $&latched_ma"
let weak_latched = missing
meas tran weak_latched avg i(vweak) from=$&tfrom to=$&tfall
if weak_latched ne missing
  let weak_latched_ma = weak_latched * 1000
  echo "weak_latched_ma = $&weak_latched_ma"
else
  echo "scr bench: no average of the weak card's current, so weak_latched_ma is not reported"
end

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
