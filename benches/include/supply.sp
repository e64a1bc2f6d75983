* ------------------------------------------------------------------------------
* supply.sp    interface supply and domain of the benches
* ------------------------------------------------------------------------------

* interface supply, 1 ohm source resistance
* The ramp is long against the header gate's time constant, so the guard sees a
* board-like power-up and not a step. The pacing source drives nothing. Its
* edges put a breakpoint every 5 ns into the ramp, because with a 10 ns step
* limit the latches' power-up stopped some runs with 'timestep too small'.
.subckt bench_supply vdd tramp=2u
vsource  raw 0  pwl(0 0 {tramp} {vdd})
rsource  raw vdd  1
vpace    pace 0  pulse(0 1 0 5n 5n 5n 20n {tramp/20n+5})
.ends bench_supply

* domain decoupling, 1 nF
.subckt bench_domain vdd_dom vss_dom
cdomain  vdd_dom mid  1n
resr     mid vss_dom  50m
.ends bench_domain

* domain DC load
* The current folds back below 0.3 V, because an ideal sink would drive a
* collapsed domain negative.
.subckt bench_load vdd_dom vss_dom iload=10m
bload    vdd_dom vss_dom  i = {iload} * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)
.ends bench_load

* boot workload pulses, 40 mA for 20 ns every 100 ns
* enable is a 0 to 1 V control from the bench. The 2 ns edges are those of a
* switching I/O bank, and the same fold-back applies. A burst of cycles
* pulses from start sets no time steps outside it (0 runs for ever).
.subckt bench_workload vdd_dom vss_dom enable ipulse=40m start=0 cycles=0
vshape   shape 0  pulse(0 1 {start+50n} 2n 2n 18n 100n {cycles})
bpulse   vdd_dom vss_dom  i = {ipulse} * v(shape) * v(enable) * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)
.ends bench_workload
