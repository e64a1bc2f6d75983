bias testbench: reference loop margin and output currents over supply
* ------------------------------------------------------------------------------
* bias.sp    bias loop margin and output currents over supply
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsupply  vdd 0  {vdd}
vrefsrc  vref 0  {vref}

xbias    vref ref fb cmp_bias ota_bias drv_bias vdd 0  bias

* loop opened at the amplifier's fb input
* fb is a gate, so a series source there breaks the loop exactly and keeps
* the operating point of the closed loop.
vinject  fb ref  dc 0 ac 1

* the cells' bias diodes, through ammeters
vmdrv    drv_bias drv_diode  0
xndrv    drv_diode drv_diode 0 0  sg13_hv_nmos  w=2u l=4u
vmcmp    cmp_diode cmp_bias  0
xpcmp    cmp_diode cmp_diode vdd vdd  sg13_hv_pmos  w=2u l=2u
vmota    ota_diode ota_bias  0
xpota    ota_diode ota_diode vdd vdd  sg13_hv_pmos  w=2u l=2u

.save v(ref) v(fb) i(vmdrv) i(vmcmp) i(vmota)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1

* output currents at the corner's supply
op
let drv_ua = i(vmdrv) * 1e6
let cmp_ua = i(vmcmp) * 1e6
let ota_ua = i(vmota) * 1e6
echo "bias_drv_ua = $&drv_ua"
echo "bias_cmp_ua = $&cmp_ua"
echo "bias_ota_ua = $&ota_ua"
let low_ua = drv_ua
if cmp_ua < low_ua
  let low_ua = cmp_ua
end
if ota_ua < low_ua
  let low_ua = ota_ua
end
let high_ua = drv_ua
if cmp_ua > high_ua
  let high_ua = cmp_ua
end
if ota_ua > high_ua
  let high_ua = ota_ua
end
echo "bias_ua_min = $&low_ua"
echo "bias_ua_max = $&high_ua"

* loop gain
* Each analysis makes a new plot, so the placeholders of failed measures are
* set after it.
ac dec 40 1 10g
let missing     = -1e30
let f_unity     = missing
let phase_unity = missing
let dc_gain     = missing
let loop       = -v(ref)/v(fb)
let loop_db    = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=10
meas ac f_unity when loop_db=0 fall=1
if f_unity ne missing
  meas ac phase_unity find loop_phase at=f_unity
end
if (f_unity eq missing) | (phase_unity eq missing) | (dc_gain eq missing)
  echo "bias: the loop gain has no unity crossing from 1 Hz to 10 GHz, so no margin is reported"
else
  let pm = 180 + phase_unity
  if pm > 360
    let pm = pm - 360
  end
  let unity_mhz = f_unity / 1e6
  echo "bias_dc_gain_db = $&dc_gain"
  echo "bias_unity_mhz = $&unity_mhz"
  echo "bias_pm_deg = $&pm"
end

* supply sweep, 3.0 to 3.6 V
* The change of each output is taken against its value at 3.3 V, and the
* largest of the three is the figure. The sweep runs past both ends, because
* its last point lands just short of 3.6 V in floating point.
dc vsupply 2.95 3.65 0.05
let missing  = -1e30
let drv_low  = missing
let drv_mid  = missing
let drv_high = missing
let cmp_low  = missing
let cmp_mid  = missing
let cmp_high = missing
let ota_low  = missing
let ota_mid  = missing
let ota_high = missing
meas dc drv_low  find i(vmdrv) at=3.0
meas dc drv_mid  find i(vmdrv) at=3.3
meas dc drv_high find i(vmdrv) at=3.6
meas dc cmp_low  find i(vmcmp) at=3.0
meas dc cmp_mid  find i(vmcmp) at=3.3
meas dc cmp_high find i(vmcmp) at=3.6
meas dc ota_low  find i(vmota) at=3.0
meas dc ota_mid  find i(vmota) at=3.3
meas dc ota_high find i(vmota) at=3.6
if (drv_low eq missing) | (drv_mid eq missing) | (drv_high eq missing) | (cmp_low eq missing) | (cmp_mid eq missing) | (cmp_high eq missing) | (ota_low eq missing) | (ota_mid eq missing) | (ota_high eq missing)
  echo "bias: the supply sweep left a current unmeasured, so no supply change is reported"
else
  let drv_pct = 100 * abs(drv_high - drv_low) / drv_mid
  let cmp_pct = 100 * abs(cmp_high - cmp_low) / cmp_mid
  let ota_pct = 100 * abs(ota_high - ota_low) / ota_mid
  let vdd_pct = drv_pct
  if cmp_pct > vdd_pct
    let vdd_pct = cmp_pct
  end
  if ota_pct > vdd_pct
    let vdd_pct = ota_pct
  end
  echo "bias_drv_vdd_pct = $&drv_pct"
  echo "bias_cmp_vdd_pct = $&cmp_pct"
  echo "bias_ota_vdd_pct = $&ota_pct"
  echo "bias_vdd_pct = $&vdd_pct"
end
.endc
.end
