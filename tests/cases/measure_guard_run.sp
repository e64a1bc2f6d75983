* ------------------------------------------------------------------------------
* measure_guard_run.sp    guard bench measures on the stand-in waveforms
* ------------------------------------------------------------------------------

* control lines, as after the guard bench's transient
set num_threads=1
tran 2n $&tstop

let tcal_from = twork_on - 1u
let tcal_to   = twork_on
let tcal_at   = twork_on - 100n
.include ../../benches/include/measure_calibration.sp

let topen_from = twork_on
let topen_to   = twork_off
.include ../../benches/include/measure_openings.sp

let tcrest_from  = twork_on
let tcrest_to    = twork_off
let ttap_from    = twork_on
let ttap_to      = twork_off
let crest_report = 1
.include ../../benches/include/measure_crest.sp

.include ../../benches/include/measure_events.sp
