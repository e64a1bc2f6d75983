* loop.sp    sense loop gain of footer, OTA and converter

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.param iload = 10m

vsupply  vdd 0  {vdd}
vreclose reclose 0  0

* domain current into the footer drain
* The domain is the guard's own 1 nF decoupling, returned to a supply node
* that is an AC ground here.
idomain  vdd_dom_n vss_dom  {iload}
vdomain  vdd_dom_n 0  0
xdomain  vdd_dom_n vss_dom  bench_domain

xfooter  vss_dom sense vdd 0  footer
xota     vss_dom kelvin sense isense vdd 0  ota
xconv    isense vsense reclose vdd 0  converter

* loop opened at the kelvin line
* The OTA input is a gate, so a series source there breaks the loop exactly.
vinject  kelvin sense  dc 0 ac 1
cgate    vsense 0  30f

.control
set num_threads=1
op
ac dec 40 1k 10g
let loop = -v(sense)/v(kelvin)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm = 180 + phase_unity
if pm > 360
  let pm = pm - 360
end
meas ac dc_gain find loop_db at=1e3
let unity_mhz = f_unity/1e6
echo "unity_mhz = $&unity_mhz"
print pm dc_gain
echo "pm_deg = $&pm"
.endc
.end
