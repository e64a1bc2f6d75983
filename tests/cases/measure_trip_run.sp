* ------------------------------------------------------------------------------
* measure_trip_run.sp    trip bench measures on the stand-in waveforms
* ------------------------------------------------------------------------------

* control lines, as after the trip bench's transient
set num_threads=1
tran 2n $&tstop

let tlocate_from = traw
let tlocate_to   = traw_back
let tstair_from  = traw_stair
let tstair_to    = traw_end
let trip_step    = step
let trip_report  = 1
set trip_figure  = raw_ma
.include ../../benches/include/measure_trip.sp

let tcal_from = tcal_check
let tcal_to   = twork_off
let tcal_at   = tcal_check
.include ../../benches/include/measure_calibration.sp

let tcrest_from  = tcal_start + 2u
let tcrest_to    = twork_off
let ttap_from    = tcal_check
let ttap_to      = tcal_check
let crest_report = cal_clean
.include ../../benches/include/measure_crest.sp

let tlocate_from = tcal
let tlocate_to   = tcal_back
let tstair_from  = tcal_stair
let tstair_to    = tcal_end
let trip_report  = cal_clean
set trip_figure  = trip_ma
.include ../../benches/include/measure_trip.sp
