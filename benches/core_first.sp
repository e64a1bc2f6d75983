* core_first.sp    calibration with the logic supply and reset ahead of vdd

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/calibration.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* vdd_core comes up in 2 us and reset is released at 2.5 us. vdd follows
* lead later, so the logic runs for up to 7 us with the guard unpowered. The
* one-shot then holds the header off through its power-up hold and the soft
* release, and the logic must wait for armed. Calibration under the boot
* workload ends by 30 us, and a 4 mA/us ramp with the workload off takes the
* static trip at the calibrated code.
.param lead        = 3u
.param tcal_start  = 2.5u
.param tcal_check  = 31.5u
.param twork_off   = 32u
.param tramp_start = 32.5u
.param tramp_end   = 40.5u
.param tstop       = 41u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsource  raw 0  pwl(0 0  {lead} 0  {lead+2u} {vdd})
rsource  raw vdd  1
xcore    vdd_core vref  bench_core

xdut     vdd 0 vdd_dut vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
vheader  vdd_dut vdd_dom  0
xdomain  vdd_dom vss_dom  bench_domain

* ramped domain load, in mA as a control voltage
vramp    ramp 0  pwl(0 10  {tramp_start-100n} 10  {tramp_start} 16  {tramp_end} 48  {tramp_end+100n} 10)
bramp    vdd_dom vss_dom  i = 1m * v(ramp) * tanh(max(v(vdd_dom, vss_dom), 0) / 0.3)

* boot workload from the start, as the domain's I/O would run once powered
venable  enable 0  1
xwork    vdd_dom vss_dom enable  bench_workload start=0 cycles={floor(twork_off/100n+0.5)}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11
.csparam lead = {lead}
.csparam tcal_check = {tcal_check}
.csparam twork_off = {twork_off}
.csparam tramp_start = {tramp_start}
.csparam tramp_end = {tramp_end}
.csparam tstop = {tstop}
.save v(vdd) v(vdd_dom) v(vss_dom) v(trip) v(armed) v(mask) v(cal_done) v(cal_fail) v(ramp)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 2n $&tstop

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
let trip_report = 0
let trip_report = cal_clean * (tmask gt tarmed)
let ttrip_from  = tramp_start
let ttrip_to    = tramp_end
set trip_figure = trip_ma
.include $ROOT/benches/include/measure_trip.sp
if trip_report < 0.5
  echo "core_first bench: calibration did not end cleanly after the guard was armed, so the trip is not reported"
end
.endc
.end
