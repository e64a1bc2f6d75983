* sense.sp    sense path gain, offset and step response

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Domain current levels of 0 to 40 mA, 10 and 30 mA again with reclose high,
* then a step from 10 mA by istep, the latched SCR current, and the fall to
* zero of a cut. The run script gives istep and vcross, the switching point
* at which the slopes are taken.
.param tlevel = 1.5u
.param t0     = 3u
.param tstep  = {t0 + 7*tlevel}
.param tcut   = {tstep + 500n}
.param tstop  = {tcut + 300n}
.param tedge  = 2n

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd  bench_supply
vdomain  vdd_dom 0  {vdd}
xdomain  vdd_dom vss_dom  bench_domain

* domain current, 2 ns edges
idomain  vdd_dom vss_dom  pwl(0 0
+ {t0} 0  {t0+tedge} 10m
+ {t0+tlevel} 10m  {t0+tlevel+tedge} 20m
+ {t0+2*tlevel} 20m  {t0+2*tlevel+tedge} 30m
+ {t0+3*tlevel} 30m  {t0+3*tlevel+tedge} 40m
+ {t0+4*tlevel} 40m  {t0+4*tlevel+tedge} 10m
+ {t0+5*tlevel} 10m  {t0+5*tlevel+tedge} 30m
+ {t0+6*tlevel} 30m  {t0+6*tlevel+tedge} 10m
+ {tstep} 10m  {tstep+tedge} {10m+istep}  {tcut} {10m+istep}  {tcut+tedge} 0)

* reclose high through the second 10 and 30 mA levels
vreclose reclose_src 0  pwl(0 0  {t0+4*tlevel+100n} 0  {t0+4*tlevel+105n} {vdd}
+ {t0+6*tlevel+100n} {vdd}  {t0+6*tlevel+105n} 0)
rreclose reclose_src reclose  1k

xfooter  vss_dom sense vdd 0  footer
xota     vss_dom sense sense isense vdd 0  ota
xconv    isense vsense reclose vdd 0  converter

* next stage, the comparator against a mid-scale tap through the ladder's
* output resistance
vtap     tap 0  0.5
rtap     tap vth  100k
xcmp     vsense vth cmp vdd 0  comparator
ccmp     cmp 0  50f

* wire loads of the top cell
cwire_sense   sense   0  20f
cwire_isense  isense  0  30f
cwire_vsense  vsense  0  20f
cwire_reclose reclose 0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.csparam t0 = {t0}
.csparam tlevel = {tlevel}
.csparam tstep = {tstep}
.csparam tcut = {tcut}
.csparam tstop = {tstop}
.csparam tedge = {tedge}
.csparam vcross = {vcross}
.save v(vsense)

.control
set num_threads=1
tran 0.1n $&tstop 0 5n

* levels, each averaged over its last 300 ns
let level = 0
foreach name i0 i10 i20 i30 i40 r10 r30
  let tto = t0 + level * tlevel - 10n
  let tfrom = tto - 300n
  meas tran v_$name avg v(vsense) from=$&tfrom to=$&tto
  let level = level + 1
end
echo "vsense_10 = $&v_i10"
echo "vsense_20 = $&v_i20"
echo "vsense_30 = $&v_i30"
echo "vsense_40 = $&v_i40"
echo "vsense_reclose_10 = $&v_r10"
echo "vsense_reclose_30 = $&v_r30"

* step response, from the middle of the edge at 5% and 25% of the swing
let tmid = tstep + tedge / 2
let tfrom = tstep - 300n
meas tran vstart avg v(vsense) from=$&tfrom to=$&tstep
let tfrom = tcut - 100n
meas tran vend avg v(vsense) from=$&tfrom to=$&tcut
let level = vstart + 0.05 * (vend - vstart)
meas tran t05 when v(vsense)=$&level rise=1 from=$&tstep
let level = vstart + 0.25 * (vend - vstart)
meas tran t25 when v(vsense)=$&level rise=1 from=$&tstep
let rise05_ns = (t05 - tmid) * 1e9
let rise25_ns = (t25 - tmid) * 1e9
echo "vsense_start = $&vstart"
echo "vsense_end = $&vend"
echo "rise05_ns = $&rise05_ns"
echo "rise25_ns = $&rise25_ns"

* slopes through the switching point
meas tran tup when v(vsense)=$&vcross rise=1 from=$&tstep
meas tran tdown when v(vsense)=$&vcross fall=1 from=$&tcut
let tfrom = tup - 1n
let tto = tup + 1n
meas tran va find v(vsense) at=$&tfrom
meas tran vb find v(vsense) at=$&tto
let slope_rise = (vb - va) * 500
let tfrom = tdown - 1n
let tto = tdown + 1n
meas tran vc find v(vsense) at=$&tfrom
meas tran vd find v(vsense) at=$&tto
let slope_fall = (vc - vd) * 500
echo "slope_rise_v_per_us = $&slope_rise"
echo "slope_fall_v_per_us = $&slope_fall"
.endc
.end
