* cosim_smoke.sp    calibration logic in d_cosim against a stand-in guard

* Plain ngspice leaves $ROOT in a .model line as it is, so this run from the
* project root names the logic by a relative path. The first card wins.
.model cal_logic d_cosim simulation="ivlng" sim_args=["build/rtl/calibration_cosim.vvp"]

.include ../../benches/include/calibration.sp

.param vdd_core   = 1.2
.param tcal_start = 1u
.param tstop      = 24u

* run times for the control section
.csparam tcal_start = {tcal_start}
.csparam tstop      = {tstop}

* ------------------------------------------------------------------------------
* Stand-in guard
* ------------------------------------------------------------------------------
* Every workload pulse trips while the code is below 9, so the search must end
* at code 11. The timer recharges through 1.45 Mohm into 1 pF and the flag
* stays up while it is below half, which gives an off-time of 1.0 us.

vcore      vdd_core 0  {vdd_core}

vwork      work 0  pulse(0 1 50n 2n 2n 18n 100n)
bcode      code_value 0  v = 16*u(v(code4) - 0.6) + 8*u(v(code3) - 0.6) + 4*u(v(code2) - 0.6)
+                          + 2*u(v(code1) - 0.6) + u(v(code0) - 0.6)
bfire      fire 0  v = v(work) * u(8.5 - v(code_value))

vtimer_top timer_top 0  1
rtimer     timer_top timer  1.45meg
ctimer     timer 0  1p
bdischarge timer 0  i = u(v(fire) - 0.5) * v(timer) / 1k

btrip      trip_src 0  v = {vdd_core} * 0.5 * (1 - tanh(50 * (v(timer) - 0.5)))
rtrip      trip_src trip  1k

* Trips under mask leave the driver's final latch set, so armed stays high
* once the power-up hold is over.
varmed     armed_src 0  pwl(0 0  0.9u 0  0.92u {vdd_core})
rarmed     armed_src armed  1k

* code and mask loads, as the level shifter inputs
ccode4     code4 0  20f
ccode3     code3 0  20f
ccode2     code2 0  20f
ccode1     code1 0  20f
ccode0     code0 0  20f
cmask      mask  0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(code_value) v(trip) v(mask) v(cal_done) v(cal_fail)

.control
set num_threads=1
tran 2n $&tstop

meas tran tdone when v(cal_done)=0.6 rise=1
meas tran code_end find v(code_value) at=$&tstop
meas tran done_end find v(cal_done) at=$&tstop
meas tran fail_end find v(cal_fail) at=$&tstop
meas tran mask_end find v(mask) at=$&tstop
meas tran trips max v(trip) from=$&tcal_start to=$&tstop

let smoke_code = floor(code_end + 0.5)
let smoke_done = done_end gt 0.6
let smoke_fail = fail_end gt 0.6
let smoke_mask = mask_end gt 0.6
let smoke_time_us = (tdone - tcal_start) * 1e6
echo "smoke_code = $&smoke_code"
echo "smoke_done = $&smoke_done"
echo "smoke_fail = $&smoke_fail"
echo "smoke_mask = $&smoke_mask"
echo "smoke_time_us = $&smoke_time_us"
.endc

.end
