* measure_guard_cal_window.sp    guard measures, calibration read past the end of the run

.include measure_guard_waves.sp

.param twork_on = 55u

.control
.include measure_guard_run.sp
.endc
.end
