* search_latch.sp    latch in the middle of the calibration search

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/benches/include/stairs.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The logic searches under the boot workload with mask high, and the n-well
* trigger latches the SCR 8 us into the search. The guard must cut the latch
* through the mask, and the logic must start its search again and end in
* range. With the workload off, the bench then holds mask high and takes the
* static trip at the calibrated code in DC steps, as the trip bench does.
.param tcal_start = 5u
.param tlatch     = {tcal_start + 8u}
.param tcal_check = {tcal_start + 45u}
.param twork_off  = {tcal_check + 0.5u}
.param tforce_on  = {twork_off + 0.2u}
.param tcal       = {twork_off + 0.5u}
.param tcal_back  = {tcal + 4u}
.param tcal_stair = {tcal_back + 1.5u}
.param tcal_end   = {tcal_stair + 10.6u}
.param tstop      = {tcal_end}

* n-well trigger, about 78 mA for 35 ns
.param twell = 35n

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask_dut trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain

* mask, the logic's or the bench's, through 1 kohm like the logic's own
vforce   force 0  pwl(0 0  {tforce_on} 0  {tforce_on+10n} 1)
bmask    mask_in 0  v = max(v(mask), v(force) * v(vdd_core))
rmask    mask_in mask_dut  1k

* domain load, 10 mA plus the measurement, in mA as a control voltage
xcal     extra_cal trip vdd_core  bench_stairs  tlocate={tcal} from_ma=6 rate=8 tback={tcal_back}
+ back=6 tstair={tcal_stair} step=0.25 dwell=0.4u steps=26 tend={tcal_end}
bramp    ramp 0  v = 10 + v(extra_cal)
bload    vdd_dom vss_dom  i = 1m * v(ramp) * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)

* boot workload from the start, as the domain's I/O would run once powered
venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start=0 cycles={floor(twork_off/100n+0.5)}

* weak bench SCR, its cathode current and its n-well trigger
* The weak card latches at 60 to 70 mA, so with the 10 mA load the domain
* current sits only a few mA above the coarse trip.
xscr     vdd_dom scr_cathode nwell psub 0  bench_scr_weak
vscr     scr_cathode vss_dom  0
vdrive   drive 0  pwl(0 0  {tlatch} 0  {tlatch+5n} 1  {tlatch+twell} 1  {tlatch+twell+5n} 0)
xwell    nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A 2 ns step limit stopped the run on the DC steps after the search, and
* 10 ns carries it. The logic's outputs are delayed past the limit, because
* d_cosim cannot take back a step that an output change cuts short. On the
* weak SCR card, a relative tolerance of 1e-3 stopped runs at the pnp, and
* 5e-4, as in the trip bench, carries them.
.param cal_delay = 12n
.option method=gear reltol=5e-4 rshunt=1e12 gmin=1e-11 klu
.csparam tcal_start = {tcal_start}
.csparam tlatch = {tlatch}
.csparam tcal_check = {tcal_check}
.csparam twork_off = {twork_off}
.csparam tcal = {tcal}
.csparam tcal_back = {tcal_back}
.csparam tcal_stair = {tcal_stair}
.csparam tcal_end = {tcal_end}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) v(trip) v(armed) v(mask) v(cal_done) v(cal_fail) v(ramp) i(vheader) i(vscr)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 2n $&tstop 0 10n

* cut of the latch, through the mask
let missing = -1e30
let tcut    = missing
let ilatch  = missing
let mask_at = missing
meas tran mask_at find v(mask) at=$&tlatch
meas tran tcut when i(vheader)=1m fall=1 from=$&tlatch to=$&tcal_check
if tcut ne missing
  meas tran ilatch max i(vscr) from=$&tlatch to=tcut
end
if (mask_at eq missing) | (mask_at < 0.6)
  echo "search_latch bench: mask was not high at the trigger, so the latch did not fall in the search"
else
  if (tcut eq missing) | (ilatch eq missing)
    echo "search_latch bench: no header cut after the trigger, so stop_ns is not reported"
  else
    let stop_ns  = (tcut - tlatch) * 1e9
    let latch_ma = ilatch * 1e3
    echo "stop_ns = $&stop_ns"
    echo "latch_ma = $&latch_ma"
  end
end

* calibration
let tcal_from = tcal_check
let tcal_to   = twork_off
let tcal_at   = tcal_check
.include $ROOT/benches/include/measure_calibration.sp

* static trip at the calibrated code
let tlocate_from = tcal
let tlocate_to   = tcal_back
let tstair_from  = tcal_stair
let tstair_to    = tcal_end
let trip_step    = 0.25
let trip_report  = cal_clean
set trip_figure  = trip_ma
.include $ROOT/benches/include/measure_trip.sp
if cal_clean < 0.5
  echo "search_latch bench: calibration did not end cleanly, so the trip is not reported"
end
.endc
.end
