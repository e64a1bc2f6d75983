* ------------------------------------------------------------------------------
* measure_trip_waves.sp    stand-in trip bench waveforms for the measure tests
* ------------------------------------------------------------------------------

* Every edge is a PWL corner, so each crossing lands on a known time. A case
* deck sets its own values after this include, because the last .param wins.

* ------------------------------------------------------------------------------
* Schedule, as in the trip bench
* ------------------------------------------------------------------------------
.param traw_start  = 6u
.param traw_end    = 15u
.param twork_on    = 17.5u
.param tcal_start  = 18u
.param tcal_check  = 37.5u
.param twork_off   = 38u
.param tramp_start = 38.5u
.param tramp_end   = 46.5u
.param tstop       = 47u

* flag level at the first edge of each ramp (0 leaves no trip edge)
.param raw_high  = 1.2
.param trip_high = 1.2

* reset code 16 until tcode, then code 22 (10110); done rises at tdone
.param tcode = 29u
.param tdone = 30u
.param fail  = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* load ramps of the trip bench, 4 mA/us from 16 mA
vramp    ramp 0  pwl(0 10  {traw_start-100n} 10  {traw_start} 16  {traw_end} 52  {traw_end+100n} 10
+ {tramp_start-100n} 10  {tramp_start} 16  {tramp_end} 48  {tramp_end+100n} 10)

* trip flag: power-up pulse, first ramp at 34 mA and its hiccup, two pulses
* during calibration, second ramp at 24.8 mA and a later pulse
vtrip    trip 0  pwl(0 0
+ 3u 0 3.002u 1.2 4u 1.2 4.002u 0
+ 10.499u 0 10.501u {raw_high} 11.5u {raw_high} 11.502u 0
+ 12.5u 0 12.502u {raw_high} 13.5u {raw_high} 13.502u 0
+ 20u 0 20.002u 1.2 21u 1.2 21.002u 0
+ 22u 0 22.002u 1.2 23u 1.2 23.002u 0
+ 40.699u 0 40.701u {trip_high} 41.7u {trip_high} 41.702u 0
+ 43u 0 43.002u {trip_high} 44u {trip_high} 44.002u 0)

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
+ 25u 0.5 25.01u 0.70 25.02u 0.5 40u 0.5 40.01u 0.9 40.02u 0.5)
vtap     tap 0  pwl(0 0.6 29u 0.6 29.001u 0.73 37.8u 0.73 37.801u 0.75)
xdut     sense tap  stand_in

.subckt stand_in sense_in tap_in
esense   vsense 0  sense_in 0  1
etap     vth 0  tap_in 0  1
.ends stand_in

.csparam traw_start  = {traw_start}
.csparam traw_end    = {traw_end}
.csparam tcal_start  = {tcal_start}
.csparam twork_on    = {twork_on}
.csparam twork_off   = {twork_off}
.csparam tcal_check  = {tcal_check}
.csparam tramp_start = {tramp_start}
.csparam tramp_end   = {tramp_end}
.csparam tstop       = {tstop}
