* measure_guard_window.sp    guard measures, workload window past the end of the run

.include measure_guard_waves.sp

.param twork_off = 60u

.control
.include measure_guard_run.sp
.endc
.end
