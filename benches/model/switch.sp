* switch.sp    driver and header cut, off-time, release and on-resistance

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Power-up and soft start, settled at 10 mA, then a latched SCR stand-in
* switches on and the comparator output rises 40 ns later. The pulse is about
* as long as the comparator stays high after a cut in the whole guard. The
* schedule leaves room for an off-time of up to 10 us, so that a slow timer
* is measured and not lost.
.param tlatch = 14u
.param tcmp   = {tlatch + 40n}
.param tpulse = 100n
.param tstop  = {tlatch + 14u}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd  bench_supply
xcore    vdd_core vref  bench_core

* header current in vheader, footer as the domain return
xheader  header_out gate replica vdd  header
vheader  header_out vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
xfooter  vss_dom vss_dom vdd 0  footer

* latched SCR stand-in of the reclose bench, 100 to 135 mA for 400 ns
* The bench SCR itself stopped this deck with 'timestep too small' in its pnp
* at the gate's fast steps, so it has its own deck.
vlatch   latch_raw 0  pwl(0 0  {tlatch} 0  {tlatch+5n} {vdd}  {tlatch+400n} {vdd}  {tlatch+405n} 0)
rlatch_g latch_raw latch_gate  1k
xnlatch  latch_drain latch_gate 0 0  sg13_hv_nmos  w=400u l=0.45u ng=40
rlatch   vdd_dom latch_drain  20

* comparator output, 3 ns edges through 1 kohm
vcmp     cmp_src 0  pwl(0 0  {tcmp} 0  {tcmp+3n} {vdd}  {tcmp+tpulse} {vdd}  {tcmp+tpulse+3n} 0)
rcmp     cmp_src cmp  1k
ccmp     cmp 0  20f

* mask low through its level shifter
vmask    mask 0  0
xshiftm  mask mask_h mask_hb vdd vdd_core 0  level_shifter reset=0

* The coarse trip is held off with vsense at 0 V and its reference at vdd, so
* the cut follows cmp alone. The coarse deck takes the coarse trip's own figures.
xdriver  cmp 0 vdd mask_h mask_hb gate replica vdd_dom trip armed reclose vdd vdd_core 0  driver

* next stages, the converter's shunt gate and the logic inputs
creclose reclose 0  20f
ctrip    trip 0  5f
carmed   armed 0  5f

* wire loads of the top cell
cwire_gate     gate     0  200f
cwire_replica  replica  0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 klu
.csparam tlatch = {tlatch}
.csparam tcmp = {tcmp}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.csparam vcore = {vdd_core}
.save v(vdd) v(vdd_dom) v(vss_dom) v(cmp) v(trip) v(reclose) i(vheader) v(xsupply.raw)

.control
set num_threads=1
* Step limits of 10 ns and 3 ns stopped with 'timestep too small' at node
* vdd, in the off-time at ff_hot and at the final pull-down with a long
* off-time. 2 ns with KLU carries them.
tran 0.5n $&tstop 0 2n
let half = vsupply / 2
let flag = vcore / 2
let ihdr = i(vheader)
let vdom = v(vdd_dom) - v(vss_dom)

* power-up hold, from the supply source
meas tran tpower when v(trip)=$&flag fall=1

* on-resistance at 10 mA, settled
let tto = tlatch - 10n
let tfrom = tto - 500n
let vhead = v(vdd) - v(vdd_dom)
meas tran vdrop avg vhead from=$&tfrom to=$&tto
meas tran iheader avg ihdr from=$&tfrom to=$&tto
meas tran vfoot avg v(vss_dom) from=$&tfrom to=$&tto
echo "header_drop = $&vdrop"
echo "footer_drop = $&vfoot"
echo "header_current = $&iheader"

* cut
meas tran tcmp_rise when v(cmp)=$&half rise=1 from=$&tlatch
meas tran tcmp_fall when v(cmp)=$&half fall=1 from=$&tcmp_rise
meas tran icut find ihdr at=$&tcmp_rise
meas tran tcut when ihdr=1m fall=1 from=$&tlatch
let cut_ns = (tcut - tcmp_rise) * 1e9
echo "cut_ns = $&cut_ns"
echo "cut_current = $&icut"

* off-time, and the supply at which the power-up hold began to time
meas tran ttrip_rise when v(trip)=$&flag rise=1 from=$&tlatch
meas tran ttrip_fall when v(trip)=$&flag fall=1 from=$&tcmp_fall
let off_us = (ttrip_fall - tcmp_fall) * 1e6
echo "off_us = $&off_us"
let tfrom = tpower - (ttrip_fall - tcmp_fall)
meas tran vdd_on find v(xsupply.raw) at=$&tfrom
echo "vdd_on = $&vdd_on"

* release ramp between 20% and 80% of vdd
let v20 = 0.2 * vsupply
let v80 = 0.8 * vsupply
let v95 = 0.95 * vsupply
meas tran t20 when vdom=$&v20 rise=1 from=$&ttrip_fall
meas tran t80 when vdom=$&v80 rise=1 from=$&ttrip_fall
meas tran t95 when vdom=$&v95 rise=1 from=$&ttrip_fall
let ramp_v_per_us = 0.6 * vsupply / (t80 - t20) * 1e-6
echo "ramp_v_per_us = $&ramp_v_per_us"

* dead time, to where that ramp extrapolates to 0 V
let tstart = t20 - (t80 - t20) / 3
let dead_ns = (tstart - ttrip_fall) * 1e9
echo "dead_ns = $&dead_ns"

* final pull-down, from the domain at 95%
meas tran tfinal when v(reclose)=$&half fall=1 from=$&ttrip_fall
let final_ns = (tfinal - t95) * 1e9
echo "final_ns = $&final_ns"
let recover_us = (t95 - ttrip_rise) * 1e6
echo "recover_us = $&recover_us"
.endc
.end
