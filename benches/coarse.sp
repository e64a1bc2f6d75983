coarse trip testbench: threshold, cut time and masked workload
* ------------------------------------------------------------------------------
* coarse.sp    coarse trip with the header masked on
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Mask rises at tmask, once the power-up release has armed the guard, as the
* calibration logic sets it. First run at code 31: a step from 10 to 100 mA
* at tstep, then a load ramp from tramp at 10 mA/us to 45 mA, 2 mA/us to
* 95 mA and 5 mA/us to 130 mA. The bench drops the ramp back to 10 mA once the
* first cut has been seen, so the guard does not hiccup on it. Second run
* (quiet = 1) at code 0 from tmask with 100 cycles of the boot workload on
* the 10 mA load.
.param quiet  = 0
.param tmask  = 6u
.param tmax   = 2n
.param code   = {31 * (1 - quiet)}
.param tstep  = 8u
.param tramp  = 13u
.param tslow  = {tramp + 3.5u}
.param tfast  = {tslow + 25u}
.param tstop1 = {tfast + 8u}
.param twork  = 8u
.param tstop2 = {twork + 10.2u}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3_codes code2 code1_codes code0 mask_codes vdd_core  bench_codes
+ b4={floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b0={code-2*floor(code/2)}

* code3 and code1, held at the reset code 10 until mask rises in the second run
* At code 0 the power-up release alone trips the comparator, so the guard
* would never arm.
bcode3   code3_src 0  v = v(vdd_core) * ({floor(code/8)-2*floor(code/16)} + {quiet} * (1 - v(mask_on)))
rcode3   code3_src code3  1k
bcode1   code1_src 0  v = v(vdd_core) * ({floor(code/2)-2*floor(code/4)} + {quiet} * (1 - v(mask_on)))
rcode1   code1_src code1  1k

* mask through 1 kohm like the logic's own
vmask    mask_on 0  pwl(0 0  {tmask} 0  {tmask+10n} 1)
bmask    mask_src 0  v = v(mask_on) * v(vdd_core)
rmask    mask_src mask  1k

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
ctrip    trip 0  5f
carmed   armed 0  5f

* domain load in mA as volts, folded back below 0.3 V
* The fold-back runs on through 0 V as a resistor. The shared loads' max() at
* 0 V stopped the run with 'timestep too small' once a cut had emptied the
* domain, which no SCR holds up here.
vstep    step 0  pwl(0 0  {tstep} 0  {tstep+2n} 90  {tstep+500n} 90  {tstep+502n} 0)
vramp    ramp 0  pwl(0 10  {tramp} 10  {tslow} 45  {tfast} 95  {tfast+7u} 130)
bdemand  demand 0  v = 10 + (1 - quiet) * (v(step) + (v(ramp) - 10) * (1 - v(seen)))
bload    load vss_dom  i = v(demand) * 1m * tanh(v(load, vss_dom) / 0.3)
vload    vdd_dom load  0

* first cut of the ramp, held
* seen charges to 1 V in about 100 ns once armed falls after tramp, and stays.
bseen    0 seen  i = 10m * (1 - v(seen)) * (v(armed) < 0.6 ? 1 : 0) * (time > tramp ? 1 : 0)
cseen    seen 0  1n
rseen    seen 0  1g

* boot workload in the second run
venable  enable 0  {quiet}
xwork    vdd_dom vss_dom enable  bench_workload start={twork} cycles=100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* With the coarse trip in the driver, step limits of 3 to 5 ns stopped runs
* with 'timestep too small' at node vdd, at the power-up hold, the cut, the
* end of the one-shot or the release, so the limit is 2 ns. With the pair on
* the coarse tap, KLU stopped both runs at ff_hot as mask rose, at the header's
* branch, and the default sparse solver carries them at every corner.
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-11 vntol=1e-5
.csparam tmask = {tmask}
.csparam tmax = {tmax}
.csparam tstep = {tstep}
.csparam tramp = {tramp}
.csparam tstop1 = {tstop1}
.csparam twork = {twork}
.csparam tstop2 = {tstop2}
.save v(armed) v(trip) v(ramp) i(vheader) i(vload)

.control
set num_threads=1
let missing = -1e30

* ------------------------------------------------------------------------------
* Step and ramp at code 31
* ------------------------------------------------------------------------------
tran 2n $&tstop1 0 $&tmax

* cut time of the step, with the guard armed as mask rises
let armed_mask = missing
let tcut = missing
meas tran armed_mask find v(armed) at=$&tmask
meas tran tcut when i(vheader)=1m fall=1 from=$&tstep to=$&tramp
if armed_mask < 0.6
  echo "coarse bench: the guard was not armed when mask rose, so no figure is reported"
  let tcut = missing
end
if tcut ne missing
  let coarse_cut_ns = (tcut - tstep) * 1e9
  echo "coarse_cut_ns = $&coarse_cut_ns"
else
  echo "coarse bench: no header cut after the step, so coarse_cut_ns is not reported"
end

* load at the first cut of the ramp, with the guard armed as the ramp starts
let armed_before = missing
let tarmed = missing
let iload = missing
let tfrom = tramp - 100n
meas tran armed_before min v(armed) from=$&tfrom to=$&tramp
meas tran tarmed when v(armed)=0.6 fall=1 from=$&tramp
if tarmed ne missing
  meas tran iload find i(vload) at=$&tarmed
end
if (armed_mask > 0.6) & (armed_before > 0.6) & (iload ne missing)
  let coarse_ma = iload * 1e3
  echo "coarse_ma = $&coarse_ma"
else
  echo "coarse bench: the guard was not armed at the ramp or never cut on it, so coarse_ma is not reported"
end

* ------------------------------------------------------------------------------
* Workload at code 0
* ------------------------------------------------------------------------------
alterparam quiet = 1
reset
tran 1n $&tstop2 0 $&tmax

* cuts are falls of the header current through 1 mA, trips rises of the flag
let cuts = missing
let trips = missing
let armed_mask = missing
meas tran armed_mask find v(armed) at=$&tmask
let n = length(time)
let on = i(vheader) gt 1m
let cut = (on[0,n-2] - on[1,n-1]) gt 0.5
let tripped = v(trip) gt 0.6
let rising = (tripped[1,n-1] - tripped[0,n-2]) gt 0.5
let window = (time[1,n-1] gt twork) * (time[1,n-1] lt tstop2)
let cuts = mean(cut * window) * (n-1)
let trips = mean(rising * window) * (n-1)
if (armed_mask > 0.6) & (tstop2 - time[n-1] < 1n)
  meas tran armed_least min v(armed) from=$&twork to=$&tstop2
  echo "coarse bench: the trip flag rose $&trips times under the workload, armed stayed above $&armed_least V"
  echo "quiet_cuts = $&cuts"
else
  echo "coarse bench: the workload run did not reach its end armed, so quiet_cuts is not reported"
end
.endc
.end
