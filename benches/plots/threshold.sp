* threshold.sp    sense voltage against current and ladder taps against code

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsupply  vdd 0  {vdd}
vrefsrc  vref 0  {vref}

* sense path closed as in the top cell
* The domain current returns to a supply node through the footer.
idomain  vdd_dom_n vss_dom  10m
vdomain  vdd_dom_n 0  0
vreclose reclose 0  0
xfooter  vss_dom sense vdd 0  footer
xota     vss_dom sense sense isense vdd 0  ota
xconv    isense vsense reclose vdd 0  converter

* ladder with ideal selects, decoded from the code as a voltage
vcode    code 0  0
bsel4    sel4 0    v = {vdd} * (floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
bsel3    sel3 0    v = {vdd} * (floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bsel2    sel2 0    v = {vdd} * (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bsel1    sel1 0    v = {vdd} * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bsel0    sel0 0    v = {vdd} * (floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
bsel4_b  sel4_b 0  v = {vdd} - v(sel4)
bsel3_b  sel3_b 0  v = {vdd} - v(sel3)
bsel2_b  sel2_b 0  v = {vdd} - v(sel2)
bsel1_b  sel1_b 0  v = {vdd} - v(sel1)
bsel0_b  sel0_b 0  v = {vdd} - v(sel0)
xladder  vref sel4 sel4_b sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vth vcoarse 0  ladder

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* taps, code by code
dc vcode 0 31 1
wrdata taps.data v(vth)
meas dc tap_low find v(vth) at=0
meas dc tap_high find v(vth) at=31
let tap_step_mv = (tap_high - tap_low) / 31 * 1000
echo "tap_step_mv = $&tap_step_mv"

* sense voltage from 0.5 to 60 mA
dc idomain 0.5m 60m 0.5m
wrdata sense.data v(vsense)
meas dc sense_low find v(vsense) at=10m
meas dc sense_high find v(vsense) at=40m
let sense_mv_per_ma = (sense_high - sense_low) * 1000 / 30
echo "sense_mv_per_ma = $&sense_mv_per_ma"
.endc
.end
