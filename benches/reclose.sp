reclose testbench: header cut, off-time and soft release
* ------------------------------------------------------------------------------
* reclose.sp    driver and header cut, hold and release
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/supply.sp

* workload 1 runs the boot workload throughout, as a variant
.param workload = 0
.param t_latch  = 7.95u
.param t_trip   = 8u

* ------------------------------------------------------------------------------
* Supplies and domain
* ------------------------------------------------------------------------------

xsupply    vdd bench_supply
vcore      vdd_core 0  {vdd_core}
vrefsrc    vref_raw 0  {vref}
rref       vref_raw vref  100

* header drain current is read in vheader, load current in vload
xheader    header_out gate replica vdd  header
vheader    header_out dom  0
xdomain    dom 0  bench_domain
vload      dom load  0
xload      load 0  bench_load
venable    enable 0  {workload}
xworkload  dom 0 enable  bench_workload

* latched SCR stand-in, 100 to 135 mA for 400 ns
vlatch     latch_raw 0  pulse(0 {vdd} {t_latch} 5n 5n 400n 1)
rlatch_g   latch_raw latch_gate  1k
xnlatch    latch_drain latch_gate 0 0  sg13_hv_nmos  w=400u l=0.45u ng=40
rlatch     dom latch_drain  20

* ------------------------------------------------------------------------------
* Driver and its inputs
* ------------------------------------------------------------------------------

xdriver    cmp vsense vcoarse mask mask_b gate replica dom trip armed reclose vdd vdd_core 0  driver

* sense path for the coarse trip
* The header current stands in for the footer's, scaled by the footer ratio
* into the converter, so the latch stand-in reaches the coarse trip as it
* would in the guard. The ladder at code 0 gives the coarse reference.
bsense     isense 0  i = max(i(vheader), 0) * 1m
xconv      isense vsense reclose vdd 0  converter
xladder    vref 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vth vcoarse 0  ladder
csense     isense 0  30f
cvsense    vsense 0  70f
cvcoarse   vcoarse 0  50f

* comparator output, 200 ns pulse with 5 ns edges
vcmp       cmp_raw 0  pulse(0 {vdd} {t_trip} 5n 5n 200n 1)
rcmp       cmp_raw cmp  1k
ccmp       cmp 0  10f

* mask low from a shifter at 3.3 V levels
rmask      mask 0  1k
rmask_b    mask_b vdd  1k

* next-stage loads
ctrip      trip 0  10f
creclose   reclose 0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* power-up and soft start, settled at 10 mA, cut at t_trip, release
.options num_threads=1
* With the coarse trip in the driver, step limits of 4 and 5 ns stopped runs
* with 'timestep too small' at node vdd. 3 ns and KLU carry the bench.
.option method=gear reltol=1e-4 klu
.save v(cmp) v(gate) v(dom) v(trip) v(reclose) i(vheader) i(vload) v(vdd) v(xdriver.start) v(xdriver.coarse)
.tran 1n 12u 0 3n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* header drop at 10 mA, settled
.meas tran drop_mv    find par('(v(vdd) - v(dom))*1e3') at='t_latch - 50n'

* cut, with the SCR stand-in across the domain
* The one-shot starts on cmp or on the coarse trip, whichever comes first.
.meas tran t_cmp      when v(cmp)='vdd/2' rise=1 from=1u
.meas tran t_cmp_fall when v(cmp)='vdd/2' fall=1 from=1u
.meas tran t_start    when v(xdriver.start)='vdd/2' rise=1 from='t_latch'
.meas tran lead_ns    param='(t_cmp - t_start)*1e9'
.meas tran latch_a    find i(vheader) when v(xdriver.start)='vdd/2' rise=1 from='t_latch'
.meas tran latch_ma   param='latch_a*1e3'
.meas tran t_cut      when i(vheader)=1m fall=1 from='t_latch'
.meas tran cut_ns     param='(t_cut - t_start)*1e9'

* off-time, counted to the gate leaving vdd
.meas tran t_release  when v(gate)='0.9*vdd' fall=1 from='t_trip+50n'
.meas tran off_us     param='(t_release - t_cmp)*1e6'
.meas tran hold_us    param='(t_release - t_cmp_fall)*1e6'

* release
.meas tran t_conduct  when i(vheader)=1m rise=1 from='t_trip+50n'
.meas tran dead_ns    param='(t_conduct - t_release)*1e9'
.meas tran t_20       when v(dom)='0.2*vdd' rise=1 from='t_trip+300n'
.meas tran t_80       when v(dom)='0.8*vdd' rise=1 from='t_trip+300n'
.meas tran ramp_v_per_us param='0.6*vdd/(t_80 - t_20)*1e-6'
.meas tran t_flag     when v(trip)='vdd_core/2' rise=1 from='t_latch'
.meas tran t_95       when v(dom)='0.95*vdd' rise=1 from='t_trip+300n'
.meas tran recover_us param='(t_95 - t_flag)*1e6'
* inrush counts the workload too, where it runs
.meas tran inrush_a   max par('i(vheader)-i(vload)') from='t_trip+300n' to=12u
.meas tran inrush_ma  param='inrush_a*1e3'
.meas tran peak_a     max i(vheader) from='t_trip+300n' to=12u
.meas tran peak_ma    param='peak_a*1e3'
.meas tran settled_a  max i(vheader) from=11.6u to=12u
.meas tran settled_ma param='settled_a*1e3'
.meas tran coarse_release_v max v(xdriver.coarse) from='t_trip+300n' to=12u
.meas tran t_final    when v(reclose)='vdd/2' fall=1 from='t_trip+300n'
.meas tran final_us   param='(t_final - t_flag)*1e6'

.end
