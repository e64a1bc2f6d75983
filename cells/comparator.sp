* ------------------------------------------------------------------------------
* comparator.sp    four-stage comparator with steered-current hysteresis
* ------------------------------------------------------------------------------

.subckt comparator inp inn out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 2 uA reference; every current source below mirrors the 2 um PMOS unit
xrbias    pbias vss vss  rppd  w=0.5u l=2200u
xbias     pbias pbias vdd vdd  sg13_hv_pmos  w=2u l=2u ng=1
xdecap    vdd pbias vdd vdd  sg13_hv_pmos  w=4u l=2u ng=2   ; holds pbias while the tails swing

* ------------------------------------------------------------------------------
* Stage 1, input pair on rhigh loads, 12 uA
* ------------------------------------------------------------------------------
* The loads are rhigh rather than rppd for their lower capacitance, so the
* load nodes settle in well under a nanosecond. 6 uA in 50 kohm holds d1 and
* d2 near 0.3 V, below the pair's drain limit with inn at the lowest tap.
* The wells sit on the tail node, so the pair stays saturated with inn at
* the top tap and vdd at 3.0 V.
xtail1    tail1 pbias vdd vdd  sg13_hv_pmos  w=12u l=2u ng=4
* Each side is 12 um in two halves of two fingers, drawn ABBA.
xin_p_a   d1 inp tail1 tail1  sg13_hv_pmos  w=6u l=0.5u ng=2
xin_n_a   d2 inn tail1 tail1  sg13_hv_pmos  w=6u l=0.5u ng=2
xin_n_b   d2 inn tail1 tail1  sg13_hv_pmos  w=6u l=0.5u ng=2
xin_p_b   d1 inp tail1 tail1  sg13_hv_pmos  w=6u l=0.5u ng=2
xload1    d1 vss vss  rhigh  w=0.5u l=18.4u
xload2    d2 vss vss  rhigh  w=0.5u l=18.4u

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* About 0.37 uA is steered into d1 while o1 is below m2 and into d2 once it
* is above, which moves the switching point by Ih/gm of the pair, about
* 4.5 mV each way. The steering pair reads o1 rather than out, so the loop
* closes before the output stage. Steered from out, it left runt pulses.
* The 1 um length is deliberate: with 0.4 um the tail node hs is so light
* that ngspice stops on a vanishing time step at the flip.
xhyst     hs pbias vdd vdd  sg13_hv_pmos  w=0.5u l=3u ng=1
xsteer1   d1 o1 hs vdd  sg13_hv_pmos  w=0.5u l=1u ng=1
xsteer2   d2 m2 hs vdd  sg13_hv_pmos  w=0.5u l=1u ng=1

* ------------------------------------------------------------------------------
* Stage 2, second pair on rhigh loads, 5 uA
* ------------------------------------------------------------------------------
xtail2    tail2 pbias vdd vdd  sg13_hv_pmos  w=5u l=2u ng=2
xin2_p    f1 d2 tail2 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xin2_n    f2 d1 tail2 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xload3    f1 vss vss  rhigh  w=0.5u l=44u              ; 120 kohm, f1 and f2 near 0.3 V
xload4    f2 vss vss  rhigh  w=0.5u l=44u

* ------------------------------------------------------------------------------
* Stage 3, pair with a mirror load, 3 uA
* ------------------------------------------------------------------------------
xtail3    tail3 pbias vdd vdd  sg13_hv_pmos  w=3u l=2u ng=1
xin3_b    o1 f1 tail3 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xin3_a    m2 f2 tail3 vdd  sg13_hv_pmos  w=4u l=0.5u ng=1
xmirror1  m2 m2 vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xmirror2  o1 m2 vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Stage 4 and output inverter
* ------------------------------------------------------------------------------
* The 2 uA pull-up recharges o2 slowly after a crest, which stretches the
* cmp pulse that the driver's one-shot must catch.
xgain     o2 o1 vss vss  sg13_hv_nmos  w=1u l=0.5u ng=1
xsource   o2 pbias vdd vdd  sg13_hv_pmos  w=2u l=2u ng=1
xinv_n    out o2 vss vss  sg13_hv_nmos  w=0.5u l=0.45u ng=1
xinv_p    out o2 vdd vdd  sg13_hv_pmos  w=2u l=0.4u ng=1

.ends comparator
