comparator testbench: switching points, offset, delay and crest excess
* ------------------------------------------------------------------------------
* comparator.sp    comparator hysteresis, offset, delay and crest excess
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* vsense reaches inp through the converter's 40 kohm and 1 pF, and vth
* reaches inn through the tap's 100 kohm and 30 fF of wire. The source of
* vsense is a stack of sources, each set to zero outside its own run.
.param vth_level = 0.3
.param span      = 40m
.param tramp     = 80u
.param t0        = 2u
.param tpeak     = {t0 + tramp}
.param tback     = {t0 + 2*tramp}

* filter step for the time constant
.param tfilter     = 50n
.param filter_step = 0
.param tfilter_end = 400n

* delay run: settle low, creep to 5 mV below the rising point, then a 2 ns
* ramp at inp, made by leading the filter with tau x slope
.param tcreep     = 2u
.param tedge      = 3.5u
.param tedge_end  = {tedge + 0.4u}
.param redge      = 2n
.param creep      = 0
.param lead       = 0
.param edge       = 0

* boot workload at the converter's gain: 0.1 V and 0.4 V pulses, 20 ns
* every 100 ns
.param work_pulse = 0
.param twork_end  = 1u
.param tcrest     = 700n

* source levels, set per run
.param base   = {vth_level - span}
.param tri    = {2*span}

vsupply  vdd 0  {vdd}
vtap     tap 0  {vth_level}

vbase    n1 0   {base}
vtri     n2 n1  pwl(0 0  {t0} 0  {tpeak} {tri}  {tback} 0)
vfilter  n3 n2  pwl(0 0  {tfilter} 0  {tfilter+0.1n} {filter_step})
vedge    n4 n3  pwl(0 0  {tcreep} 0  {tcreep+1u} {creep}  {tedge} {creep}  {tedge+0.01n} {creep+lead}
+                {tedge+redge} {creep+lead+edge}  {tedge+redge+0.01n} {creep+edge})
vwork    src n4  pulse(0 {work_pulse} 100n 0.5n 0.5n 19.5n 100n)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* converter filter, 40 kohm into 1 pF
xrfilter src vsense 0  rppd  w=1u l=154u
xcfilter vsense 0  cap_cmim  w=25.8u l=25.8u

* ladder tap and decoder switches, 100 kohm, and the vth wire
xrtap    tap vth 0  rppd  w=0.5u l=192u
cwire    vth 0  30f

xcmp     vsense vth cmp vdd 0  comparator

* wire and the driver gates on cmp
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
.csparam tfilter = {tfilter}
.csparam tfilter_end = {tfilter_end}
.csparam tedge = {tedge}
.csparam tedge_end = {tedge_end}
.csparam redge = {redge}
.csparam twork_end = {twork_end}
.csparam tcrest = {tcrest}
.csparam vsupply = {vdd}
.save v(vsense) v(cmp) i(vsupply)

.control
set num_threads=1
let missing = -1e30

* switching points, chatter and quiescent current on the triangle
tran 10n $&tback 0 40n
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
let i_quiet = missing
meas tran i_quiet avg i(vsupply) from=1u to=$&t0
if i_quiet ne missing
  let quiescent_ua = -i_quiet * 1e6
  echo "quiescent_ua = $&quiescent_ua"
end

* Shell variables carry the switching points across the runs below, because
* every run starts a new plot.
set v_rise = "$&v_rise"
set v_fall = "$&v_fall"

* time constant of the filter as seen at inp, from a 100 mV step down
let level = v_fall - 20m
alterparam base = $&level
alterparam tri = 0
alterparam filter_step = -0.1
reset
tran 0.1n $&tfilter_end 0 0.5n
let missing = -1e30
let t_tau = missing
let tau_level = v(vsense)[0] - 0.1 * (1 - exp(-1))
meas tran t_tau when v(vsense)=$&tau_level fall=1 from=$&tfilter
set tau = "-1"
if t_tau ne missing
  let tau_s = t_tau - tfilter
  set tau = "$&tau_s"
  let filter_tau_ns = tau_s * 1e9
  echo "filter_tau_ns = $&filter_tau_ns"
else
  echo "comparator bench: no filter time constant, so no delay is reported"
end
alterparam filter_step = 0

* delay at each overdrive, from inp crossing the rising point plus the
* overdrive to cmp at half supply
* inp ramps from 5 mV below the rising point to 5 mV past the overdrive, so
* the crossing lies inside the ramp for a tau up to 8 % off.
foreach overdrive 10 20 50
  if $tau > 0
    let od = $overdrive * 1e-3
    let settle = $v_fall - 20m
    let start = $v_rise - 5m
    let lift = start - settle
    let rise = od + 10m
    let push = $tau * rise / redge
    let target = $v_rise + od
    set target = "$&target"
    alterparam base = $&settle
    alterparam creep = $&lift
    alterparam lead = $&push
    alterparam edge = $&rise
    reset
    tran 0.05n $&tedge_end 0 0.2n
    let missing = -1e30
    let half = vsupply / 2
    let t_in = missing
    let t_out = missing
    meas tran t_in when v(vsense)=$target rise=1 from=$&tedge
    meas tran t_out when v(cmp)=$&half rise=1 from=$&tedge
    if (t_in ne missing) & (t_out ne missing)
      let delay_ns = (t_out - t_in) * 1e9
      if $overdrive = 10
        echo "delay_10mv_ns = $&delay_ns"
      end
      if $overdrive = 20
        echo "delay_20mv_ns = $&delay_ns"
      end
      if $overdrive = 50
        echo "delay_50mv_ns = $&delay_ns"
      end
    else
      echo "comparator bench: no output or no crossing at $overdrive mV, so its delay is not reported"
    end
  end
end
alterparam creep = 0
alterparam lead = 0
alterparam edge = 0

* crest excess on the boot workload's crest
* A run with the tap out of reach gives the crest, then a bisection of the
* tap below it finds the least excess that makes cmp pulse to 90 % of vdd.
alterparam base = 0.1
alterparam work_pulse = 0.4
alterparam vth_level = 0.8
reset
tran 0.1n $&twork_end 0 0.2n
let missing = -1e30
let crest = missing
meas tran crest max v(vsense) from=$&tcrest to=$&twork_end
set crest = "$&crest"
if crest ne missing
  echo "crest_v = $&crest"
  set low = "-0.01"
  set high = "0.06"
  set found = 0
  set width = "-1"
  set swing = "-1"
  set step = 0
  while $step < 9
    if $step = 0
      set excess = "$high"
    else
      let middle = ($low + $high) / 2
      set excess = "$&middle"
    end
    let level = $crest - $excess
    alterparam vth_level = $&level
    reset
    tran 0.1n $&twork_end 0 0.2n
    let missing = -1e30
    let half = vsupply / 2
    let full = 0.9 * vsupply
    let t_up = missing
    let t_half = missing
    let t_down = missing
    meas tran t_up when v(cmp)=$&full rise=1 from=$&tcrest
    if t_up ne missing
      set high = "$excess"
      set found = 1
      meas tran t_half when v(cmp)=$&half rise=1 from=$&tcrest
      meas tran t_down when v(cmp)=$&half fall=1 from=$&t_up
      meas tran top max v(cmp) from=$&tcrest to=$&twork_end
      set swing = "$&top"
      if (t_half ne missing) & (t_down ne missing)
        let pulse_ns = (t_down - t_half) * 1e9
        set width = "$&pulse_ns"
      else
        set width = "-1"
      end
    else
      if $step = 0
        set step = 9
      else
        set low = "$excess"
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $found = 1
    let crest_excess_mv = $high * 1e3
    echo "crest_excess_mv = $&crest_excess_mv"
    echo "crest_high_v = $swing"
    if $width > 0
      echo "crest_pulse_ns = $width"
    else
      echo "comparator bench: cmp did not fall after the crest, so crest_pulse_ns is not reported"
    end
  else
    echo "comparator bench: a crest 60 mV past the tap made no pulse, so crest_excess_mv is not reported"
  end
else
  echo "comparator bench: no crest found, so crest_excess_mv is not reported"
end
end
.endc
.end
