* coarse.sp    coarse trip threshold and delay

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* A step of the domain current from 10 mA by istep, the latched SCR current,
* gives the delay from the footer current crossing the threshold to the
* one-shot start. A ramp at 10 mA/us to 40 mA and 1 mA/us on to 100 mA then
* gives the threshold, taken at the start. The run script gives istep.
.param tstep  = 3u
.param tramp  = {tstep + 2.5u}
.param tslow  = {tramp + 3u}
.param tstop  = {tslow + 60u}
.param tedge  = 2n

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd  bench_supply
vcore    vdd_core 0  {vdd_core}
vrefsrc  vref_raw 0  {vref}
rref     vref_raw vref  100
* The domain follows the supply ramp, because a domain held at vdd would
* forward the header's drain junction while vdd is still low.
vdomain  vdd_dom 0  pwl(0 0  2u {vdd})
xdomain  vdd_dom vss_dom  bench_domain

* domain current, 2 ns edges
* The ramp drops back to 10 mA once the one-shot has started on it, so the
* run ends without the repeated cuts, which measure nothing.
vdemand  demand 0  pwl(0 0  {tstep-1u} 0  {tstep-1u+tedge} 10m
+ {tstep} 10m  {tstep+tedge} {10m+istep}  {tstep+500n} {10m+istep}  {tstep+500n+tedge} 10m
+ {tramp} 10m  {tslow} 40m  {tstop} 100m)
bdomain  vdd_dom vss_dom  i = v(demand) * (1 - v(seen)) + 10m * v(seen)

* first start on the slow ramp, held
bseen    0 seen  i = 10m * (1 - v(seen)) * (v(xdriver.start) > {vdd/2} ? 1 : 0) * (time > {tslow} ? 1 : 0)
cseen    seen 0  1n
rseen    seen 0  1g

* sense path, footer current in vfooter
vfooter  vss_dom foot  0
xfooter  foot sense vdd 0  footer
xota     foot sense sense isense vdd 0  ota
xconv    isense vsense reclose vdd 0  converter

* coarse reference, the ladder at code 0
* Only the string matters here. vth is left on tap 0.
xladder  vref 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vth vcoarse 0  ladder

* driver with cmp and mask low, header on the held domain
vcmp     cmp 0  0
rmask    mask 0  1k
rmask_b  mask_b vdd  1k
xdriver  cmp vsense vcoarse mask mask_b gate replica vdd_dom trip armed reclose vdd vdd_core 0  driver
xheader  vdd_dom gate replica vdd  header

* wire loads of the top cell
cwire_sense   sense   0  20f
cwire_isense  isense  0  30f
cwire_vsense  vsense  0  70f
cwire_vcoarse vcoarse 0  50f
cwire_gate    gate    0  200f
cwire_replica replica 0  20f
cwire_reclose reclose 0  20f
ctrip    trip 0  5f
carmed   armed 0  5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* With the coarse trip in the driver, step limits of 4 and 5 ns stopped runs
* with 'timestep too small' at node vdd, and 3 ns with KLU carried the bench
* until the coarse pair came in. It now runs at 2.5 ns with the coarse
* bench's tolerances and the default sparse solver.
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-11 vntol=1e-5
.csparam tstep = {tstep}
.csparam tramp = {tramp}
.csparam tslow = {tslow}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.save i(vfooter) v(xdriver.start)

.control
set num_threads=1
tran 0.2n $&tstop 0 2.5n
let half = vsupply / 2

* threshold, the footer current at the start on the slow ramp
meas tran tramp_start when v(xdriver.start)=$&half rise=1 from=$&tslow
meas tran icoarse find i(vfooter) at=$&tramp_start
let coarse_ma = icoarse * 1e3
echo "coarse_ma = $&coarse_ma"

* delay, from the footer current crossing that threshold on the step
meas tran tcross when i(vfooter)=$&icoarse rise=1 from=$&tstep
meas tran tstart when v(xdriver.start)=$&half rise=1 from=$&tstep
let coarse_ns = (tstart - tcross) * 1e9
echo "coarse_ns = $&coarse_ns"
.endc
.end
