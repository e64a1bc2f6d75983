* core_first.sp    calibration with the logic supply and reset ahead of vdd

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/stairs.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* vdd_core comes up in 2 us and reset is released at 2.5 us. vdd follows
* lead later, so the logic runs for up to 7 us with the guard unpowered. The
* one-shot then holds the header off through its power-up hold and the soft
* release, and the logic must wait for armed. Calibration under the boot
* workload ends by 35 us. With the workload off, the bench then holds mask
* high and takes the static trip at the calibrated code in DC steps, as the
* trip bench does.
.param lead       = 3u
.param tcal_start = 2.5u
.param tcal_check = 36u
.param twork_off  = 36.5u
.param tforce_on  = {twork_off + 0.2u}
.param tcal       = {twork_off + 0.5u}
.param tcal_back  = {tcal + 4u}
.param tcal_stair = {tcal_back + 1.5u}
.param tcal_end   = {tcal_stair + 10.6u}
.param tstop      = {tcal_end}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsource  raw 0  pwl(0 0  {lead} 0  {lead+2u} {vdd})
rsource  raw vdd  1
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

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The 10 ns step limit lets the quiet steps run fast. The logic's outputs are
* delayed past it, because d_cosim cannot take back a step that an output
* change cuts short.
.param cal_delay = 12n
.option method=gear reltol=5e-4 rshunt=1e12 gmin=1e-11 klu
.csparam lead = {lead}
.csparam tcal_check = {tcal_check}
.csparam twork_off = {twork_off}
.csparam tcal = {tcal}
.csparam tcal_back = {tcal_back}
.csparam tcal_stair = {tcal_stair}
.csparam tcal_end = {tcal_end}
.csparam tstop = {tstop}
.save v(vdd) v(vdd_dom) v(vss_dom) v(trip) v(armed) v(mask) v(cal_done) v(cal_fail) v(ramp)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 2n $&tstop 0 10n

* nothing moves before vdd
meas tran trip_early max v(trip) from=0 to=$&lead
meas tran mask_early max v(mask) from=0 to=$&lead
meas tran tarmed when v(armed)=0.6 rise=1
meas tran tmask when v(mask)=0.6 rise=1
let armed_us = tarmed * 1e6
echo "armed_us = $&armed_us"
echo "trip_before_vdd = $&trip_early"

* calibration
let tcal_from = tcal_check
let tcal_to   = twork_off
let tcal_at   = tcal_check
.include $ROOT/benches/include/measure_calibration.sp

* static trip at the calibrated code
* 0 stays where tarmed or tmask was not measured, because a let that
* fails keeps what its vector held before
let trip_report  = 0
let trip_report  = cal_clean * (tmask gt tarmed)
let tlocate_from = tcal
let tlocate_to   = tcal_back
let tstair_from  = tcal_stair
let tstair_to    = tcal_end
let trip_step    = 0.25
set trip_figure  = trip_ma
.include $ROOT/benches/include/measure_trip.sp
if trip_report < 0.5
  echo "core_first bench: calibration did not end cleanly after the guard was armed, so the trip is not reported"
end
.endc
.end
