* ------------------------------------------------------------------------------
* delis.sp    top cell of the latch-up guard
* ------------------------------------------------------------------------------

.subckt delis vdd vss vdd_dom vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed

* ------------------------------------------------------------------------------
* Sense path
* ------------------------------------------------------------------------------
xfooter  vss_dom sense vdd vss  footer
xota     vss_dom sense sense isense vdd vss  ota
xconv    isense vsense reclose vdd vss  converter

* ------------------------------------------------------------------------------
* Threshold and decision
* ------------------------------------------------------------------------------
xladder  vref sel4 sel4_b sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vth vcoarse vss  ladder
xcmp     vsense vth cmp vdd vss  comparator

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
xdriver  cmp vsense vcoarse mask_h mask_hb gate replica vdd_dom trip armed reclose vdd vdd_core vss  driver
xheader  vdd_dom gate replica vdd  header

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* Without vdd_core the shifters settle to code 10 with mask 0, which trips
* inside the specification's range at every corner before calibration.
xshift4  code4 sel4 sel4_b vdd vdd_core vss  level_shifter reset=0
xshift3  code3 sel3 sel3_b vdd vdd_core vss  level_shifter reset=1
xshift2  code2 sel2 sel2_b vdd vdd_core vss  level_shifter reset=0
xshift1  code1 sel1 sel1_b vdd vdd_core vss  level_shifter reset=1
xshift0  code0 sel0 sel0_b vdd vdd_core vss  level_shifter reset=0
xshiftm  mask mask_h mask_hb vdd vdd_core vss  level_shifter reset=0

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* vsense and vcoarse also run out of the core to the driver's coarse trip,
* about 0.3 mm of Metal2 each at 0.15 fF/um between neighbours in the kit's
* Magic extraction rules, so 50 fF of route on each.
cwire_sense    sense    vss  20f
cwire_isense   isense   vss  30f
cwire_vsense   vsense   vss  70f
cwire_vcoarse  vcoarse  vss  50f
cwire_vth      vth      vss  30f
cwire_cmp      cmp      vss  20f
cwire_gate     gate     vss  200f
cwire_replica  replica  vss  20f
cwire_reclose  reclose  vss  20f

.ends delis
