* trip.sp    static trip current before and after calibration

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/stairs.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The bench holds mask high around each measurement, so the header stays on
* and the trip flag alone shows the comparator. First the reset code, with the
* logic still in reset, then calibration under the boot workload with the
* logic driving mask, then the calibrated code with the workload off. Each
* measurement locates the trip on an 8 mA/us ramp, steps back 6 mA and
* climbs again in 0.25 mA steps of 0.4 us, about five settling times of the
* sense path. The ramp overshoots the trip by the path's lag, 3 mA with a
* slow comparator, so the steps still begin 3 mA under it. The bench lets go
* of mask only once the flag has been low for longer than an off-time.
.param step  = 0.25
.param dwell = 0.4u
.param steps = 26
.param back  = 6

.param tforce_on  = 6u
.param traw       = 6.5u
.param traw_back  = {traw + 4u}
.param traw_stair = {traw_back + 1.5u}
.param traw_end   = {traw_stair + steps*dwell + 0.2u}
.param tforce_off = {traw_end + 1.8u}
.param twork_on   = {tforce_off}
.param tcal_start = {twork_on + 0.5u}
.param tcal_check = {tcal_start + 25u}
.param twork_off  = {tcal_check + 0.5u}
.param tforce2_on = {twork_off + 0.2u}
.param tcal       = {twork_off + 0.5u}
.param tcal_back  = {tcal + 4u}
.param tcal_stair = {tcal_back + 1.5u}
.param tcal_end   = {tcal_stair + steps*dwell + 0.2u}
.param tstop      = {tcal_end}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask_dut trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain

* mask, the logic's or the bench's, through 1 kohm like the logic's own
vforce   force 0  pwl(0 0  {tforce_on} 0  {tforce_on+10n} 1  {tforce_off} 1  {tforce_off+10n} 0
+ {tforce2_on} 0  {tforce2_on+10n} 1)
bmask    mask_in 0  v = max(v(mask), v(force) * v(vdd_core))
rmask    mask_in mask_dut  1k

* domain load, 10 mA plus the two measurements, in mA as a control voltage
* It folds back below 0.3 V like the shared loads.
xraw     extra_raw trip vdd_core  bench_stairs  tlocate={traw} from_ma=10 rate=8 tback={traw_back}
+ back={back} tstair={traw_stair} step={step} dwell={dwell} steps={steps} tend={traw_end}
xcal     extra_cal trip vdd_core  bench_stairs  tlocate={tcal} from_ma=6 rate=8 tback={tcal_back}
+ back={back} tstair={tcal_stair} step={step} dwell={dwell} steps={steps} tend={tcal_end}
bramp    ramp 0  v = 10 + v(extra_raw) + v(extra_cal)
bload    vdd_dom vss_dom  i = 1m * v(ramp) * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)

venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start={twork_on} cycles={floor((twork_off-twork_on)/100n+0.5)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The 10 ns step limit lets the quiet steps run fast. The logic's outputs are
* delayed past it, because d_cosim cannot take back a step that an output
* change cuts short.
.param cal_delay = 12n
.option method=gear reltol=5e-4 rshunt=1e12 gmin=1e-11 klu
.csparam traw = {traw}
.csparam traw_back = {traw_back}
.csparam traw_stair = {traw_stair}
.csparam traw_end = {traw_end}
.csparam tcal_start = {tcal_start}
.csparam tcal_check = {tcal_check}
.csparam twork_off = {twork_off}
.csparam tcal = {tcal}
.csparam tcal_back = {tcal_back}
.csparam tcal_stair = {tcal_stair}
.csparam tcal_end = {tcal_end}
.csparam tstop = {tstop}
.csparam step = {step}
.save v(vdd_dom) v(vss_dom) v(trip) v(armed) v(cal_done) v(cal_fail) v(ramp) i(vheader) v(mask_dut)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.vsense) v(xdut.vth)

.control
set num_threads=1
tran 2n $&tstop 0 10n

* before calibration, at the reset code
let tlocate_from = traw
let tlocate_to   = traw_back
let tstair_from  = traw_stair
let tstair_to    = traw_end
let trip_step    = step
let trip_report  = 1
set trip_figure  = raw_ma
.include $ROOT/benches/include/measure_trip.sp

* calibration
let tcal_from = tcal_check
let tcal_to   = twork_off
let tcal_at   = tcal_check
.include $ROOT/benches/include/measure_calibration.sp

* crest of the workload at the comparator against the calibrated tap
let tcrest_from  = tcal_start + 2u
let tcrest_to    = twork_off
let ttap_from    = tcal_check
let ttap_to      = tcal_check
let crest_report = cal_clean
.include $ROOT/benches/include/measure_crest.sp

* after calibration
let tlocate_from = tcal
let tlocate_to   = tcal_back
let tstair_from  = tcal_stair
let tstair_to    = tcal_end
let trip_report  = cal_clean
set trip_figure  = trip_ma
.include $ROOT/benches/include/measure_trip.sp
if cal_clean < 0.5
  echo "trip bench: calibration did not end cleanly, so the calibrated trip is not reported"
end
.endc
.end
