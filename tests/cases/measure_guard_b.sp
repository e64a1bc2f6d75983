* measure_guard_b.sp    guard measures, the first two events swapped

.include measure_guard_waves.sp

.param stop1    = 120n  stop2    = 70n
.param recover1 = 1.2u  recover2 = 1.8u  recover3 = 2.6u
.param scr1     = 100m  scr2     = 90m   scr3     = 70m

.control
.include measure_guard_run.sp
.endc
.end
