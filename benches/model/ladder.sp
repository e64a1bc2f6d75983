* ladder.sp    threshold tap at every code

.include $ROOT/benches/include/codes.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The code counts from 0 to 31 after the supplies have settled, one code per
* slot.
.param t0    = 3u
.param tslot = 300n
.param tstop = {t0 + 32*tslot}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsupply  vdd_raw 0  pwl(0 0 2u {vdd})
rsupply  vdd_raw vdd  1
xcore    vdd_core vref  bench_core

* binary counter on vdd_core levels, 1 ns edges, through 1 kohm
vbit4    n4 0  pulse(0 {vdd_core} {t0+16*tslot} 1n 1n {16*tslot-1n} {32*tslot})
vbit3    n3 0  pulse(0 {vdd_core} {t0+8*tslot} 1n 1n {8*tslot-1n} {16*tslot})
vbit2    n2 0  pulse(0 {vdd_core} {t0+4*tslot} 1n 1n {4*tslot-1n} {8*tslot})
vbit1    n1 0  pulse(0 {vdd_core} {t0+2*tslot} 1n 1n {2*tslot-1n} {4*tslot})
vbit0    n0 0  pulse(0 {vdd_core} {t0+tslot} 1n 1n {tslot-1n} {2*tslot})
rbit4    n4 code4  1k
rbit3    n3 code3  1k
rbit2    n2 code2  1k
rbit1    n1 code1  1k
rbit0    n0 code0  1k

* level shifters as in the top cell
xshift4  code4 sel4 sel4_b vdd vdd_core 0  level_shifter reset=1
xshift3  code3 sel3 sel3_b vdd vdd_core 0  level_shifter reset=0
xshift2  code2 sel2 sel2_b vdd vdd_core 0  level_shifter reset=0
xshift1  code1 sel1 sel1_b vdd vdd_core 0  level_shifter reset=0
xshift0  code0 sel0 sel0_b vdd vdd_core 0  level_shifter reset=0

xladder  vref sel4 sel4_b sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vth vcoarse 0  ladder

* next stage, the comparator with its sense input low
vsense   vsense 0  0.2
xcmp     vsense vth cmp vdd 0  comparator
ccmp     cmp 0  50f

* wire loads of the top cell
cwire_vth  vth  0  30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-3
.csparam t0 = {t0}
.csparam tslot = {tslot}
.csparam tstop = {tstop}
.save v(vth)

.control
set num_threads=1
tran 1n $&tstop 0 20n

* tap at the end of each slot
let code = 0
while code < 32
  let tto = t0 + (code + 1) * tslot - 5n
  let tfrom = tto - 50n
  meas tran tap avg v(vth) from=$&tfrom to=$&tto
  echo "code $&code tap $&tap"
  let code = code + 1
end
.endc
.end
