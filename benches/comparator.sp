comparator testbench: switching points, offset, delay and crest excess
* ------------------------------------------------------------------------------
* comparator.sp    comparator hysteresis, offset, delay and crest excess
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* vth sits at the calibrated tap, about 25 mA of domain current at 20 mV/mA.
* vsense is a stack of sources, each switched on by alterparam in its own run:
* a triangle of +-40 mV at 0.5 mV/us for the switching points, a step 12 mV
* past the rising switching point for the delay, and crest pulses for the
* crest excess.
.param vth_level = 0.5
.param span      = 40m
.param tramp     = 160u
.param t0        = 1u
.param tpeak     = {t0 + tramp}
.param tback     = {t0 + 2*tramp}

* step run
.param overdrive = 12m
.param tstep     = 1u
.param tstep_end = {tstep + 0.5u}

* crest run: a linear rise from 150 mV below vth to vth + crest in 30 ns,
* then an exponential decay of 50 ns, as the boot workload's 20 ns pulses
* reach vsense through the converter's filter
.param tcrest     = 200n
.param trise      = 30n
.param tdecay     = 50n
.param tcrest_end = {tcrest + 600n}
.param crest_step = 2m
.param crest_max  = 40m

* source levels, set per run
.param base   = {vth_level - span}
.param tri    = {2*span}
.param height = 0
.param pulse  = 0

vsupply  vdd 0  {vdd}
vth      vth 0  {vth_level}

vbase    n1 0   {base}
vtri     n2 n1  pwl(0 0  {t0} 0  {tpeak} {tri}  {tback} 0)
vstep    n3 n2  pwl(0 0  {tstep} 0  {tstep+0.1n} {height})
vrise    n4 n3  pwl(0 0  {tcrest} 0  {tcrest+trise} {pulse})
vdecay   vsense n4  exp(0 {-pulse}  {tcrest+trise} {tdecay}  1 1n)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xcmp     vsense vth cmp vdd 0  comparator

* wire and the six driver gates on cmp, estimated
cload    cmp 0  50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.csparam vth_level = {vth_level}
.csparam span = {span}
.csparam t0 = {t0}
.csparam tpeak = {tpeak}
.csparam tback = {tback}
.csparam overdrive = {overdrive}
.csparam tstep = {tstep}
.csparam tstep_end = {tstep_end}
.csparam tcrest = {tcrest}
.csparam tcrest_end = {tcrest_end}
.csparam crest_step = {crest_step}
.csparam crest_max = {crest_max}
.csparam vsupply = {vdd}
.save v(vsense) v(cmp) i(vsupply)

.control
set num_threads=1
let missing = -1e30

* switching points, chatter and quiescent current on the triangle
tran 10n $&tback 0 50n
let half = vsupply / 2
let v_rise = missing
let v_fall = missing
meas tran v_rise find v(vsense) when v(cmp)=$&half rise=1 from=$&t0 to=$&tpeak
meas tran v_fall find v(vsense) when v(cmp)=$&half fall=1 from=$&tpeak to=$&tback
let switched = (v_rise ne missing) & (v_fall ne missing)
if switched = 0
  echo "comparator bench: no switching on the triangle, so no figure is reported"
end

if switched = 1
let hysteresis_mv = (v_rise - v_fall) * 1e3
let offset_mv = ((v_rise + v_fall) / 2 - vth_level) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* Each switching point must be a single crossing.
let rise_two = missing
let fall_two = missing
meas tran rise_two when v(cmp)=$&half rise=2 from=$&t0 to=$&tback
meas tran fall_two when v(cmp)=$&half fall=2 from=$&t0 to=$&tback
let chatter = (rise_two ne missing) + (fall_two ne missing)
echo "chatter = $&chatter"

* supply current with the output low, before the triangle
meas tran i_quiet avg i(vsupply) from=0.5u to=$&t0
let quiescent_ua = -i_quiet * 1e6
echo "quiescent_ua = $&quiescent_ua"

* delay of a step from 20 mV below vth to 12 mV past the rising point
* Every run starts a new plot, so the values carried over are kept in shell
* variables.
let level = vth_level - 20m
let step = v_rise + overdrive - level
alterparam base = $&level
alterparam tri = 0
alterparam height = $&step
reset
tran 0.05n $&tstep_end 0 0.2n
let missing = -1e30
let half = vsupply / 2
let t_out = missing
meas tran t_out when v(cmp)=$&half rise=1 from=$&tstep
if t_out ne missing
  let delay_ns = (t_out - tstep - 0.05n) * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "comparator bench: no output on the step, so delay_ns is not reported"
end

* crest excess, the lowest crest above vth that makes cmp pulse
let level = vth_level - 150m
alterparam base = $&level
alterparam height = 0
set crest = "$&crest_step"
set found = 0
while ($found = 0) & ($crest < crest_max + 1e-6)
  let amplitude = 150m + $crest
  alterparam pulse = $&amplitude
  reset
  tran 0.05n $&tcrest_end 0 0.2n
  let missing = -1e30
  let half = vsupply / 2
  let t_up = missing
  meas tran t_up when v(cmp)=$&half rise=1 from=$&tcrest
  if t_up ne missing
    set found = 1
  else
    let next = $crest + crest_step
    set crest = "$&next"
  end
end
if $found = 1
  let crest_excess_mv = $crest * 1e3
  echo "crest_excess_mv = $&crest_excess_mv"

  * width and height of that pulse
  let t_down = missing
  meas tran t_down when v(cmp)=$&half fall=1 from=$&t_up
  meas tran high_v max v(cmp) from=$&tcrest to=$&tcrest_end
  echo "crest_high_v = $&high_v"
  if t_down ne missing
    let crest_width_ns = (t_down - t_up) * 1e9
    echo "crest_width_ns = $&crest_width_ns"
  else
    echo "comparator bench: cmp did not fall after the crest, so crest_width_ns is not reported"
  end
else
  echo "comparator bench: no crest up to crest_max made cmp pulse, so crest_excess_mv is not reported"
end
end
.endc
.end
