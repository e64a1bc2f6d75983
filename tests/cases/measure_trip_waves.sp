* ------------------------------------------------------------------------------
* measure_trip_waves.sp    stand-in trip bench waveforms for the measure tests
* ------------------------------------------------------------------------------

* Every edge is a PWL corner, so each crossing lands on a known time. A case
* deck sets its own values after this include, because the last .param wins.

* ------------------------------------------------------------------------------
* Schedule, as in the trip bench
* ------------------------------------------------------------------------------
.param traw       = 6u
.param traw_back  = 10u
.param traw_stair = 11.5u
.param traw_end   = 22.1u
.param twork_on   = 24u
.param tcal_start = 24.5u
.param tcal_check = 45.5u
.param twork_off  = 46u
.param tcal       = 46.5u
.param tcal_back  = 50.5u
.param tcal_stair = 52u
.param tcal_end   = 62.6u
.param tstop      = 62.6u
.param step       = 0.25

* load where the steps begin, and the flag's level on the locating ramp and on
* the steps of each measurement (0 leaves no edge)
.param raw_start   = 30
.param raw_locate  = 1.2
.param raw_high    = 1.2
.param trip_locate = 1.2
.param trip_high   = 1.2

* flag still high when the calibrated steps begin
.param tcal_quiet = 51u

* reset code 16 until tcode, then code 22 (10110); done rises at tdone
.param tcode = 38u
.param tdone = 40u
.param fail  = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Load in mA. The locating ramps climb at 8 mA/us from 20 and 16 mA and stop
* at 36 and 27 mA. The steps begin at raw_start and 21 mA, and the flag rises
* on the step to 34.25 and 25 mA, so the figures are 34.125 and 24.875 mA.
vramp    ramp 0  pwl(0 10  {traw} 10  {traw+10n} 20  8.01u 36  {traw_back} 36  {traw_back+10n} {raw_start}
+ 14.7u {raw_start}  14.71u 34.25  {traw_end} 34.25  {traw_end+10n} 10
+ {tcal} 10  {tcal+10n} 16  47.885u 27  {tcal_back} 27  {tcal_back+10n} 21
+ 58u 21  58.01u 25  {tcal_end} 25)

* trip flag: power-up pulse, the raw locate and step edges, two pulses during
* calibration, the calibrated locate and step edges
vtrip    trip 0  pwl(0 0
+ 3u 0 3.002u 1.2 4u 1.2 4.002u 0
+ 8.01u 0 8.012u {raw_locate} 11u {raw_locate} 11.002u 0
+ 14.75u 0 14.752u {raw_high} 23u {raw_high} 23.002u 0
+ 30u 0 30.002u 1.2 31u 1.2 31.002u 0
+ 33u 0 33.002u 1.2 34u 1.2 34.002u 0
+ 47.885u 0 47.887u {trip_locate} {tcal_quiet} {trip_locate} {tcal_quiet+2n} 0
+ 58.05u 0 58.052u {trip_high} {tcal_end} {trip_high})

* calibration flags and code
vdone    cal_done 0  pwl(0 0 {tdone} 0 {tdone+1n} 1.2)
vfail    cal_fail 0  pwl(0 0 {tdone} 0 {tdone+1n} {fail})
vcode4   code4 0  1.2
vcode3   code3 0  0
vcode2   code2 0  pwl(0 0 {tcode} 0 {tcode+1n} 1.2)
vcode1   code1 0  pwl(0 0 {tcode} 0 {tcode+1n} 1.2)
vcode0   code0 0  0

* comparator input: crest 0.70 V during calibration, higher outside it
* tap 0.73 V at the check, other values before and after it
vsense   sense 0  pwl(0 0.5 15u 0.5 15.01u 0.95 15.02u 0.5
+ 35u 0.5 35.01u 0.70 35.02u 0.5 55u 0.5 55.01u 0.9 55.02u 0.5)
vtap     tap 0  pwl(0 0.6 38u 0.6 38.001u 0.73 45.8u 0.73 45.801u 0.75)
xdut     sense tap  stand_in

.subckt stand_in sense_in tap_in
esense   vsense 0  sense_in 0  1
etap     vth 0  tap_in 0  1
.ends stand_in

.csparam traw       = {traw}
.csparam traw_back  = {traw_back}
.csparam traw_stair = {traw_stair}
.csparam traw_end   = {traw_end}
.csparam tcal_start = {tcal_start}
.csparam tcal_check = {tcal_check}
.csparam twork_off  = {twork_off}
.csparam tcal       = {tcal}
.csparam tcal_back  = {tcal_back}
.csparam tcal_stair = {tcal_stair}
.csparam tcal_end   = {tcal_end}
.csparam tstop      = {tstop}
.csparam step       = {step}
