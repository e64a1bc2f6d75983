* ------------------------------------------------------------------------------
* comparator.sp    two-stage comparator with switched-current hysteresis
* ------------------------------------------------------------------------------

.subckt comparator inp inn out vdd vss

* ------------------------------------------------------------------------------
* Bias, 2 uA
* ------------------------------------------------------------------------------
xrbias    pbias vss vss  rppd  w=0.5u l=2200u
xbias     pbias pbias vdd vdd  sg13_hv_pmos  w=2u l=2u ng=1     ; unit of every source below
xdecap    vdd pbias vdd vdd  sg13_hv_pmos  w=4u l=2u ng=2       ; holds pbias while the tails swing

* ------------------------------------------------------------------------------
* Stage 1, input pair on rppd loads, 8 uA
* ------------------------------------------------------------------------------
* The wells sit on tail1, so the pair has no body effect and stays saturated
* with the inputs at 1.2 V and vdd at 3.0 V.
xtail1    tail1 pbias vdd vdd  sg13_hv_pmos  w=8u l=2u ng=4
xin_p_a   d1 inp tail1 tail1  sg13_hv_pmos  w=4u l=0.5u ng=2   ; 8 um a side, drawn ABBA
xin_n_a   d2 inn tail1 tail1  sg13_hv_pmos  w=4u l=0.5u ng=2
xin_n_b   d2 inn tail1 tail1  sg13_hv_pmos  w=4u l=0.5u ng=2
xin_p_b   d1 inp tail1 tail1  sg13_hv_pmos  w=4u l=0.5u ng=2
xload1    d1 vss vss  rppd  w=0.5u l=168u                       ; d1 and d2 near 0.35 V, saturated down to the 0.05 V tap
xload2    d2 vss vss  rppd  w=0.5u l=168u

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* Once o1 has fallen about a threshold below vdd, xsteer feeds about 1.2 uA
* into d2, which holds the tripped state until inp is about 18 mV below inn.
* Idle, the switch is off, so the rising switching point stays at the tap
* and the whole hysteresis lies below it. The 1 um length keeps hs heavy
* enough for ngspice at the flip.
xhyst     hs pbias vdd vdd  sg13_hv_pmos  w=1.8u l=3u ng=1
xsteer    d2 o1 hs vdd  sg13_hv_pmos  w=0.5u l=1u ng=1

* ------------------------------------------------------------------------------
* Stage 2, pair with mirror loads, 5 uA
* ------------------------------------------------------------------------------
* na pulls o1 down through one mirror and nb pulls it up through two, so o1
* swings from rail to rail. The mirrors are short for a light o1, which
* resolves the crest faster than 1 um devices.
xtail2    tail2 pbias vdd vdd  sg13_hv_pmos  w=5u l=2u ng=2
xin2_a    na d1 tail2 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xin2_b    nb d2 tail2 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xdiode_a  na na vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xdiode_b  nb nb vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xpull_n   o1 na vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xcross    pc nb vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xdiode_p  pc pc vdd vdd  sg13_hv_pmos  w=2u l=0.5u ng=1
xpull_p   o1 pc vdd vdd  sg13_hv_pmos  w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* The weak NMOS puts the switching point near 2 V, so o1 falls less far
* before cmp rises.
xinv_n    out o1 vss vss  sg13_hv_nmos  w=0.5u l=1.5u ng=1
xinv_p    out o1 vdd vdd  sg13_hv_pmos  w=2u l=0.4u ng=1

.ends comparator
