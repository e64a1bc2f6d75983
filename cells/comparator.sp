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
* Each side is 8 um in two 4 um halves, drawn ABBA.
xin_p_a  d1   inp  tail tail  sg13_hv_pmos  w=4u l=0.5u ng=1
xin_n_a  d2   inn  tail tail  sg13_hv_pmos  w=4u l=0.5u ng=1
xin_n_b  d2   inn  tail tail  sg13_hv_pmos  w=4u l=0.5u ng=1
xin_p_b  d1   inp  tail tail  sg13_hv_pmos  w=4u l=0.5u ng=1

* hysteresis load
* The cross-coupled pair is 1.2 times the width of the diodes. Its positive
* feedback outweighs the diodes and sets the hysteresis. Every device is split
* in two halves, drawn D1 C1 C2 D2 D2 C2 C1 D1 about a common centroid.
xdiode1_a  d1 d1 vss vss  sg13_hv_nmos  w=0.5u l=0.5u ng=1
xcross1_a  d1 d2 vss vss  sg13_hv_nmos  w=0.6u l=0.5u ng=1
xcross2_a  d2 d1 vss vss  sg13_hv_nmos  w=0.6u l=0.5u ng=1
xdiode2_a  d2 d2 vss vss  sg13_hv_nmos  w=0.5u l=0.5u ng=1
xdiode2_b  d2 d2 vss vss  sg13_hv_nmos  w=0.5u l=0.5u ng=1
xcross2_b  d2 d1 vss vss  sg13_hv_nmos  w=0.6u l=0.5u ng=1
xcross1_b  d1 d2 vss vss  sg13_hv_nmos  w=0.6u l=0.5u ng=1
xdiode1_b  d1 d1 vss vss  sg13_hv_nmos  w=0.5u l=0.5u ng=1

* second stage, 6 uA load
* Sized to the diode's current density, so the stage adds no systematic offset.
xgain    o1 d2 vss vss  sg13_hv_nmos  w=3.6u l=0.5u ng=1
xsource  o1 pbias vdd vdd  sg13_hv_pmos  w=6u l=2u ng=3

* output inverter
xinv_n   out o1 vss vss  sg13_hv_nmos  w=1u l=0.45u ng=1
xinv_p   out o1 vdd vdd  sg13_hv_pmos  w=3u l=0.4u ng=1

.ends comparator
