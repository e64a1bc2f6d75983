* ------------------------------------------------------------------------------
* ota.sp    sense OTA holding the sense drain at the footer drain
* ------------------------------------------------------------------------------

.subckt ota vss_dom kelvin sense isense vdd vss

* bias branch, about 2 uA
* A resistor into a diode has one operating point, so no start-up is needed.
xrbias    pbias vss vss  rppd  w=0.5u l=2200u
xbias    pbias pbias vdd vdd  sg13_hv_pmos  w=2u l=2u ng=1

* tail, 3 x bias
xtail    tail  pbias vdd vdd  sg13_hv_pmos  w=6u l=2u ng=3

* input pair, n-wells at vdd
* Body effect lifts the threshold to about 1 V, so both devices stay saturated
* with their gates near 0 V and the output near 1 V. Each side is 8 um in two
* 4 um halves, drawn ABBA.
xin_ref_a  fold  vss_dom tail vdd  sg13_hv_pmos  w=4u l=1u ng=1
xin_sns_a  out   kelvin  tail vdd  sg13_hv_pmos  w=4u l=1u ng=1
xin_sns_b  out   kelvin  tail vdd  sg13_hv_pmos  w=4u l=1u ng=1
xin_ref_b  fold  vss_dom tail vdd  sg13_hv_pmos  w=4u l=1u ng=1

* mirror load
xload_d  fold  fold vss vss  sg13_hv_nmos  w=2u l=2u ng=1
xload_o  out   fold vss vss  sg13_hv_nmos  w=2u l=2u ng=1

* sense input on its own kelvin line
* The top cell joins kelvin to sense at the sense fingers' drain. The loop
* bench opens it there to measure loop gain.

* pass device, wide for a low gate-source drop at 150 uA
xpass    isense out sense vss  sg13_hv_nmos  w=10u l=0.45u ng=2

* compensation, dominant pole at the pass gate
xcomp    out vss  cap_cmim  w=7u l=7u

.ends ota
