* drift.sp    boot workload at a code calibrated at another corner

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* code is set by the caller to the code that calibration reached at another
* corner. The guard powers up at that code with mask low, and the boot workload
* then runs for 100 cycles on the 10 mA load.
.param code     = 16
.param twork_on = 8u
.param tstop    = {twork_on + 10.2u}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes
+ b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
+ b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)} bmask=0

xdut     vdd 0 vdd_dom vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start={twork_on} cycles=100
ctrip    trip 0  20f
carmed   armed 0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
.csparam twork_on = {twork_on}
.csparam tstop = {tstop}
.save v(trip) v(armed)

.control
set num_threads=1
tran 2n $&tstop 0 10n

* the guard must be armed before the workload starts
let missing  = -1e30
let armed_at = missing
meas tran armed_at find v(armed) at=$&twork_on
if (armed_at ne missing) & (armed_at > 0.6)
  let topen_from = twork_on
  let topen_to   = tstop
  .include $ROOT/benches/include/measure_openings.sp
else
  echo "drift bench: the guard was not armed when the workload began, so opens is not reported"
end
.endc
.end
