* idle.sp    guard supply current at zero domain load

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes

xdut     vdd 0 vdd_dom vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
xdomain  vdd_dom vss_dom  bench_domain
ctrip    trip 0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The current is taken from a settled transient, because a failed operating
* point would silently turn into a transient one.
.option method=gear reltol=1e-4 klu
.save v(trip) i(v.xsupply.vsource) i(v.xcore.vcore) i(v.xcore.vrefsrc)

.control
set num_threads=1
* The step limit carries the run through the final gate pull-down at zero
* load, where the default step control stopped with 'timestep too small'.
* 20 ns was enough on the schematic but not on the drawn header. With the
* coarse trip in the driver, 10 ns stopped at node vdd at the end of the
* power-up hold, and KLU with 2.5 ns carries it.
tran 10n 14u 0 2.5n
meas tran ivdd  avg i(v.xsupply.vsource) from=12u to=14u
meas tran icore avg i(v.xcore.vcore)     from=12u to=14u
meas tran iref  avg i(v.xcore.vrefsrc)   from=12u to=14u
meas tran tripped max v(trip)             from=12u to=14u
let vdd_ua  = -ivdd * 1e6
let core_ua = -icore * 1e6
let ref_ua  = -iref * 1e6
let iq_ua = vdd_ua + core_ua + ref_ua
echo "vdd_ua = $&vdd_ua"
echo "core_ua = $&core_ua"
echo "ref_ua = $&ref_ua"
if tripped < 0.3
  echo "iq_ua = $&iq_ua"
else
  echo "idle bench: the guard was still tripped at the end of the run"
end
.endc
.end
