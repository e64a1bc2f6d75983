* comparator.sp    switching points and delay at the fixed code

.include $ROOT/benches/include/codes.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* A triangle of +-40 mV at 0.5 mV/us about vcenter, the tap of the run
* script's code, gives the switching points. Ramps at the sense node's own
* slopes in a latch event (slope_rise and slope_fall, V/us, from the sense
* deck) then cross them for the delays.
.param span   = 40m
.param tramp  = 160u
.param t0     = 3u
.param tpeak  = {t0 + tramp}
.param tback  = {t0 + 2*tramp}
.param tup    = {tback + 2u}
.param tdown  = {tup + 1u}
.param tstop  = {tdown + 1u}
.param vhigh  = 1.2
.param vlow   = 0.1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsupply  vdd_raw 0  pwl(0 0 2u {vdd})
rsupply  vdd_raw vdd  1
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes
+ b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
+ b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)} bmask=0

xshift4  code4 sel4 sel4_b vdd vdd_core 0  level_shifter reset=1
xshift3  code3 sel3 sel3_b vdd vdd_core 0  level_shifter reset=0
xshift2  code2 sel2 sel2_b vdd vdd_core 0  level_shifter reset=0
xshift1  code1 sel1 sel1_b vdd vdd_core 0  level_shifter reset=0
xshift0  code0 sel0 sel0_b vdd vdd_core 0  level_shifter reset=0
xladder  vref sel4 sel4_b sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vth vcoarse 0  ladder

* sense input through the filter's 20 kohm
vsense   sense_src 0  pwl(0 {vcenter-span}  {t0} {vcenter-span}  {tpeak} {vcenter+span}
+ {tback} {vcenter-span}  {tup} {vcenter-span}  {tup+(vhigh-vcenter+span)/slope_rise*1u} {vhigh}
+ {tdown} {vhigh}  {tdown+(vhigh-vlow)/slope_fall*1u} {vlow})
rsense   sense_src vsense  20k
cwire_vsense  vsense  0  20f
cwire_vth     vth     0  30f

xcmp     vsense vth cmp vdd 0  comparator

* next stage, the wire and the six driver gates on cmp, estimated
ccmp     cmp 0  50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The default tolerances stopped the supply ramp at tt at node vdd once the
* ladder had its coarse point. The coarse bench's carry it.
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-11 vntol=1e-5
.csparam t0 = {t0}
.csparam tpeak = {tpeak}
.csparam tback = {tback}
.csparam tup = {tup}
.csparam tdown = {tdown}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.save v(vsense) v(vth) v(cmp)

.control
set num_threads=1
tran 1n $&tstop 0 50n
let half = vsupply / 2

* switching points on the triangle
meas tran vrise find v(vsense) when v(cmp)=$&half rise=1 from=$&t0 to=$&tpeak
meas tran vfall find v(vsense) when v(cmp)=$&half fall=1 from=$&tpeak to=$&tback
meas tran tap avg v(vth) from=$&t0 to=$&tback
echo "vrise = $&vrise"
echo "vfall = $&vfall"
echo "tap = $&tap"

* delays from the sense input crossing the switching point
meas tran tin_rise when v(vsense)=$&vrise rise=1 from=$&tup
meas tran tout_rise when v(cmp)=$&half rise=1 from=$&tup
meas tran tin_fall when v(vsense)=$&vfall fall=1 from=$&tdown
meas tran tout_fall when v(cmp)=$&half fall=1 from=$&tdown
let delay_rise_ns = (tout_rise - tin_rise) * 1e9
let delay_fall_ns = (tout_fall - tin_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
