* measure_guard_cal_fail.sp    guard measures, calibration ended with fail

.include measure_guard_waves.sp

.param fail = 1.2

.control
.include measure_guard_run.sp
.endc
.end
