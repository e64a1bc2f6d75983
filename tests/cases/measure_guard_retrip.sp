* measure_guard_retrip.sp    guard measures, trips after the second and third events

.include measure_guard_waves.sp

.param retrip2 = 1.2  retrip3 = 1.2
.param scr2    = 65m

.control
.include measure_guard_run.sp
.endc
.end
