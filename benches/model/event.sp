* event.sp    one latch event on the whole guard at a fixed code

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The supply ramps in 2 us and the guard soft-starts through one off-time and
* release, settled before 14 us even with an off-time of 10 us. code is given
* by the run script. Only the stop time is compared, so the run ends 500 ns
* after the trigger, before the release. Run into the release, this deck
* stopped with 'timestep too small' in the SCR's pnp at ff_hot.
.param tlatch = 14u
.param tstop  = {tlatch + 500n}

* substrate trigger of the guard bench, about 43 mA for 90 ns
.param vtrig = 5
.param ttrig = 90n
.param rtrig = 100

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes
+ b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
+ b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)} bmask=0

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
ctrip    trip 0  5f
carmed   armed 0  5f

* bench SCR and its substrate trigger
xscr     vdd_dom scr_cathode nwell psub 0  bench_scr
vscr     scr_cathode vss_dom  0
vtrigger trigger_src 0  pwl(0 0 {tlatch} 0 {tlatch+5n} {vtrig} {tlatch+ttrig} {vtrig} {tlatch+ttrig+5n} 0)
rtrigger trigger_src psub  {rtrig}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The guard bench's options with reltol=1e-4: at 1e-3 this deck stopped with
* 'timestep too small' in the SCR's pnp 47 ns into the trigger at tt, code 9.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11
.csparam tlatch = {tlatch}
.csparam tstop = {tstop}
.save v(trip) i(vheader) i(vscr)

.control
set num_threads=1
tran 2n $&tstop

let ihdr = i(vheader)

* settled before the event
let tfrom = tlatch - 200n
meas tran ibefore avg ihdr from=$&tfrom to=$&tlatch
meas tran tripped max v(trip) from=$&tfrom to=$&tlatch

* stop time, as in the guard bench
meas tran tcut when ihdr=1m fall=1 from=$&tlatch
let stop_ns = (tcut - tlatch) * 1e9
meas tran ilatch max i(vscr) from=$&tlatch to=$&tcut
let scr_ma = ilatch * 1e3
let before_ma = ibefore * 1e3

if tripped < 0.3
  echo "before_ma = $&before_ma"
  echo "scr_ma = $&scr_ma"
  echo "stop_ns = $&stop_ns"
else
  echo "event bench: the guard was tripped before the event"
end
.endc
.end
