* ------------------------------------------------------------------------------
* level_shifter.sp    1.2 V to 3.3 V shifter with reset state
* ------------------------------------------------------------------------------

.subckt level_shifter in out out_b vdd vdd_core vss reset=0

* input inverter on vdd_core
xpin       in_b in vdd_core vdd_core  sg13_hv_pmos  w=2u    l=0.4u
xnin       in_b in vss vss            sg13_hv_nmos  w=1u    l=0.45u

* input pair
* Wide, because 1.08 V gates at -40 C leave the hv NMOS little overdrive
* against the cross-coupled PMOS.
xnset      latch_b in   vss vss       sg13_hv_nmos  w=4u    l=0.45u
xnclear    latch   in_b vss vss       sg13_hv_nmos  w=4u    l=0.45u

* cross-coupled load, long to stay weak against the input pair
xpset      latch_b latch   vdd vdd    sg13_hv_pmos  w=0.5u  l=2u
xpclear    latch   latch_b vdd vdd    sg13_hv_pmos  w=0.5u  l=2u

* reset keepers
* Without vdd_core both input devices are off and the latch state would be
* arbitrary. Each latch node has an NMOS keeper gated by the opposite node, so
* a keeper only conducts into a node that is already low and draws no static
* current. The keeper on the reset side is 30 times stronger and takes the
* latch into the reset state during the vdd ramp. The sizes are chosen by
* parameter and not by .if, because sign-off reorders dot lines in cells.
xnkeep     latch   latch_b vss vss    sg13_hv_nmos  w={reset == 1 ? 0.15u : 0.5u}  l={reset == 1 ? 40u : 4u}
xnkeep_b   latch_b latch   vss vss    sg13_hv_nmos  w={reset == 1 ? 0.5u : 0.15u}  l={reset == 1 ? 4u : 40u}

* output inverters for 0.2 pF select lines
xpout      out   latch_b vdd vdd      sg13_hv_pmos  w=4u    l=0.4u
xnout      out   latch_b vss vss      sg13_hv_nmos  w=2u    l=0.45u
xpoutb     out_b latch   vdd vdd      sg13_hv_pmos  w=4u    l=0.4u
xnoutb     out_b latch   vss vss      sg13_hv_nmos  w=2u    l=0.45u

* estimated wire loads
cwire_inb      in_b     vss  5f
cwire_latch    latch    vss  5f
cwire_latchb   latch_b  vss  5f

.ends level_shifter
