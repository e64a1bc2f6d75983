* ------------------------------------------------------------------------------
* codes.sp    calibration outputs held by bench sources
* ------------------------------------------------------------------------------

* code and mask from sources through 1 kohm
* Stands in for the calibration logic in benches that run at a fixed code.
* The default is the reset pattern (code 10, mask 0).
.subckt bench_codes code4 code3 code2 code1 code0 mask vdd_core
+ b4=0 b3=1 b2=0 b1=1 b0=0 bmask=0
bsrc4  n4 0  v = {b4}    * v(vdd_core)
bsrc3  n3 0  v = {b3}    * v(vdd_core)
bsrc2  n2 0  v = {b2}    * v(vdd_core)
bsrc1  n1 0  v = {b1}    * v(vdd_core)
bsrc0  n0 0  v = {b0}    * v(vdd_core)
bsrcm  nm 0  v = {bmask} * v(vdd_core)
rsrc4  n4 code4  1k
rsrc3  n3 code3  1k
rsrc2  n2 code2  1k
rsrc1  n1 code1  1k
rsrc0  n0 code0  1k
rsrcm  nm mask   1k
.ends bench_codes

* 1.2 V logic supply and reference
.subckt bench_core vdd_core vref tramp=2u
vcore    core_raw 0  pwl(0 0 {tramp} {vdd_core})
rcore    core_raw vdd_core  1
vrefsrc  vref_raw 0  pwl(0 0 {tramp} {vref})
rref     vref_raw vref  100
.ends bench_core
