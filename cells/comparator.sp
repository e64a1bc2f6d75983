* ------------------------------------------------------------------------------
* comparator.sp    two-stage comparator with hysteresis
* ------------------------------------------------------------------------------

.subckt comparator inp inn out vdd vss

* bias branch, about 2 uA
xrbias    pbias vss vss  rppd  w=0.5u l=2200u
xbias    pbias pbias vdd vdd  sg13_hv_pmos  w=2u l=2u ng=1

* first stage, 6 uA tail
* The input wells sit on the tail node, so the lower threshold keeps the
* pair saturated with inn at the top tap (1.10 V) and vdd at 3.0 V.
xtail    tail pbias vdd vdd  sg13_hv_pmos  w=6u l=2u ng=3
xin_p    d1   inp  tail tail  sg13_hv_pmos  w=8u l=0.5u ng=2
xin_n    d2   inn  tail tail  sg13_hv_pmos  w=8u l=0.5u ng=2

* hysteresis load
* The cross-coupled pair is 1.2 times the width of the diodes. Its positive
* feedback outweighs the diodes and sets the hysteresis.
xdiode1  d1 d1 vss vss  sg13_hv_nmos  w=1u   l=0.5u ng=1
xdiode2  d2 d2 vss vss  sg13_hv_nmos  w=1u   l=0.5u ng=1
xcross1  d1 d2 vss vss  sg13_hv_nmos  w=1.2u l=0.5u ng=1
xcross2  d2 d1 vss vss  sg13_hv_nmos  w=1.2u l=0.5u ng=1

* second stage, 6 uA load
* Sized to the diode's current density, so the stage adds no systematic offset.
xgain    o1 d2 vss vss  sg13_hv_nmos  w=3.6u l=0.5u ng=1
xsource  o1 pbias vdd vdd  sg13_hv_pmos  w=6u l=2u ng=3

* output inverter
xinv_n   out o1 vss vss  sg13_hv_nmos  w=1u l=0.45u ng=1
xinv_p   out o1 vdd vdd  sg13_hv_pmos  w=3u l=0.4u ng=1

* estimated wire loads
cwire_tail  tail  vdd  10f
cwire_d1    d1    vss  5f
cwire_d2    d2    vss  5f
cwire_o1    o1    vss  5f
cwire_out   out   vss  15f

.ends comparator
