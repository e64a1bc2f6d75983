comparator testbench: switching points, offset and delay
* ------------------------------------------------------------------------------
* comparator.sp    comparator hysteresis, offset and delay
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* vth sits at the calibrated tap, about 25 mA of domain current at 20 mV/mA.
.param vth_level = 0.5
.param span      = 40m
.param tramp     = 160u
.param tup       = 1u
.param tdown     = {tup + tramp}
.param tlow      = {tup + 2*tramp}
.param tstep     = {tlow + 5u}
.param tstop     = {tstep + 2u}

vsupply  vdd 0  {vdd}
vth      vth 0  {vth_level}

* triangle of +-40 mV at 0.5 mV/us, then a step from 20 mV below vth to 20 mV
* above, about 12 mV past the rising switching point with 8 mV of upper hysteresis
vsense   vsense 0  pwl(0 {vth_level-span}  {tup} {vth_level-span}
+ {tdown} {vth_level+span}  {tlow} {vth_level-span}
+ {tlow+1u} {vth_level-20m}  {tstep} {vth_level-20m}  {tstep+1n} {vth_level+20m})

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xcmp     vsense vth cmp vdd 0  comparator

* wire and the six driver gates on cmp, estimated
cload    cmp 0  50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options num_threads=1
.option method=gear reltol=1e-4
.save v(vsense) v(vth) v(cmp)
.tran 10n {tstop} 0 50n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* switching points
.meas tran v_rise   find v(vsense) when v(cmp)='vdd/2' rise=1 from='tup'  to='tdown'
.meas tran v_fall   find v(vsense) when v(cmp)='vdd/2' fall=1 from='tdown' to='tlow'
.meas tran hysteresis_mv param='(v_rise - v_fall)*1e3'
.meas tran offset_mv     param='((v_rise + v_fall)/2 - vth_level)*1e3'

* delay from the middle of the step edge
.meas tran t_delay  trig at='tstep + 0.5n' targ v(cmp) val='vdd/2' rise=1 td='tstep'
.meas tran delay_ns param='t_delay*1e9'

.end
