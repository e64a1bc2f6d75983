* ------------------------------------------------------------------------------
* measure_guard_waves.sp    stand-in guard waveforms for the measure tests
* ------------------------------------------------------------------------------

* Every edge is a PWL corner, so each crossing lands on a known time. A case
* deck sets its own values after this include, because the last .param wins.

* ------------------------------------------------------------------------------
* Schedule, as in the guard bench
* ------------------------------------------------------------------------------
.param twork_on  = 25u
.param twork_off = 35u
.param tlatch1   = 37u
.param tlatch2   = 43u
.param tbusy_on  = 48u
.param tlatch3   = 49.5u
.param tstop     = 54.5u
.param vsupply   = 3.3

* ------------------------------------------------------------------------------
* Events
* ------------------------------------------------------------------------------
* trip flag edge, header cut through 1 mA and SCR current before the cut
.param trip1 = 40n   trip2 = 60n   trip3 = 50n
.param stop1 = 70n   stop2 = 120n  stop3 = 90n
.param scr1  = 80m   scr2  = 100m  scr3  = 90m
.param peak1 = 45m   peak2 = 50m   peak3 = 55m

* domain back at 95% of supply this long after the trip edge
.param recover1 = 1.8u  recover2 = 1.2u  recover3 = 2.2u

* flag level at each event (0 leaves no trip edge), a second trip 4.5 us
* after the event, whether the domain comes back, and its level at the event
.param high1    = 1.2  high2    = 1.2  high3    = 1.2
.param retrip1  = 0    retrip2  = 0    retrip3  = 0
.param back1    = 1    back2    = 1    back3    = 1
.param before1  = 3.35 before2  = 3.35 before3  = 3.35

* header current left after the cut (above 1 mA leaves no cut)
.param floor1 = 0  floor2 = 0  floor3 = 0

* ------------------------------------------------------------------------------
* Calibration
* ------------------------------------------------------------------------------
* reset code 16 until tcode, then code 22 (10110); done rises at tdone
.param tcode = 22u
.param tdone = 23u
.param fail  = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The footer holds vss_dom at 50 mV, so a measure that reads vdd_dom alone
* finds the recovery early.
vss_src  vss_dom 0  0.05
vdd_src  vdd_dom 0  pwl(0 3.35
+ {tlatch1} {before1} {tlatch1+trip1} 3.35 {tlatch1+trip1+100n} 1.0
+ {tlatch1+trip1+recover1} {1.0+2.185*back1} {tlatch1+trip1+recover1+200n} {1.0+2.35*back1}
+ {tlatch2} {before2} {tlatch2+trip2} 3.35 {tlatch2+trip2+100n} 1.0
+ {tlatch2+trip2+recover2} {1.0+2.185*back2} {tlatch2+trip2+recover2+200n} {1.0+2.35*back2}
+ {tlatch3} {before3} {tlatch3+trip3} 3.35 {tlatch3+trip3+100n} 1.0
+ {tlatch3+trip3+recover3} {1.0+2.185*back3} {tlatch3+trip3+recover3+200n} {1.0+2.35*back3})

* header current: 10 mA load, the latch, the cut and the reclose
iheader  0 hdr  pwl(0 10m
+ {tlatch1} 10m {tlatch1+20n} {peak1} {tlatch1+stop1-5n} {peak1} {tlatch1+stop1} {1m+floor1} {tlatch1+stop1+5n} {floor1}
+ {tlatch1+trip1+recover1} {floor1} {tlatch1+trip1+recover1+200n} 10m
+ {tlatch2} 10m {tlatch2+20n} {peak2} {tlatch2+stop2-5n} {peak2} {tlatch2+stop2} {1m+floor2} {tlatch2+stop2+5n} {floor2}
+ {tlatch2+trip2+recover2} {floor2} {tlatch2+trip2+recover2+200n} 10m
+ {tlatch3} 10m {tlatch3+20n} {peak3} {tlatch3+stop3-5n} {peak3} {tlatch3+stop3} {1m+floor3} {tlatch3+stop3+5n} {floor3}
+ {tlatch3+trip3+recover3} {floor3} {tlatch3+trip3+recover3+200n} 10m)
vheader  hdr 0  0

* SCR cathode current, with a larger spike after the cut that must not count
iscr     0 cathode  pwl(0 0
+ {tlatch1} 0 {tlatch1+stop1/2} {scr1} {tlatch1+stop1} {scr1} {tlatch1+stop1+20n} 300m {tlatch1+stop1+100n} 0
+ {tlatch2} 0 {tlatch2+stop2/2} {scr2} {tlatch2+stop2} {scr2} {tlatch2+stop2+20n} 300m {tlatch2+stop2+100n} 0
+ {tlatch3} 0 {tlatch3+stop3/2} {scr3} {tlatch3+stop3} {scr3} {tlatch3+stop3+20n} 300m {tlatch3+stop3+100n} 0)
vscr     cathode 0  0

* trip flag: one opening before the workload, three during it and one after,
* then each event with its 1 us hold and its optional second trip
vtrip    trip 0  pwl(0 0
+ 24u 0 24.002u 1.2 24.5u 1.2 24.502u 0
+ 26u 0 26.002u 1.2 26.5u 1.2 26.502u 0
+ 29u 0 29.002u 1.2 29.5u 1.2 29.502u 0
+ 32u 0 32.002u 1.2 32.5u 1.2 32.502u 0
+ 35.5u 0 35.502u 1.2 36u 1.2 36.002u 0
+ {tlatch1+trip1-1n} 0 {tlatch1+trip1+1n} {high1} {tlatch1+trip1+1u} {high1} {tlatch1+trip1+1u+2n} 0
+ {tlatch1+4.5u} 0 {tlatch1+4.5u+2n} {retrip1} {tlatch1+4.6u} {retrip1} {tlatch1+4.6u+2n} 0
+ {tlatch2+trip2-1n} 0 {tlatch2+trip2+1n} {high2} {tlatch2+trip2+1u} {high2} {tlatch2+trip2+1u+2n} 0
+ {tlatch2+4.5u} 0 {tlatch2+4.5u+2n} {retrip2} {tlatch2+4.6u} {retrip2} {tlatch2+4.6u+2n} 0
+ {tlatch3+trip3-1n} 0 {tlatch3+trip3+1n} {high3} {tlatch3+trip3+1u} {high3} {tlatch3+trip3+1u+2n} 0
+ {tlatch3+4.5u} 0 {tlatch3+4.5u+2n} {retrip3} {tlatch3+4.6u} {retrip3} {tlatch3+4.6u+2n} 0)

* calibration flags and code
vdone    cal_done 0  pwl(0 0 {tdone} 0 {tdone+1n} 1.2)
vfail    cal_fail 0  pwl(0 0 {tdone} 0 {tdone+1n} {fail})
vcode4   code4 0  1.2
vcode3   code3 0  0
vcode2   code2 0  pwl(0 0 {tcode} 0 {tcode+1n} 1.2)
vcode1   code1 0  pwl(0 0 {tcode} 0 {tcode+1n} 1.2)
vcode0   code0 0  0

* comparator input: crest 0.74 V in the workload, higher outside it
* tap 0.77 V, then 0.79 V from 30 us, 0.78 V on average over the workload
vsense   sense 0  pwl(0 0.5 20u 0.5 20.01u 0.9 20.02u 0.5
+ 30u 0.5 30.01u 0.74 30.02u 0.5 36.5u 0.5 36.51u 0.95 36.52u 0.5)
vtap     tap 0  pwl(0 0.6 22u 0.6 22.001u 0.77 30u 0.77 30.001u 0.79)
xdut     sense tap  stand_in

.subckt stand_in sense_in tap_in
esense   vsense 0  sense_in 0  1
etap     vth 0  tap_in 0  1
.ends stand_in

.csparam twork_on  = {twork_on}
.csparam twork_off = {twork_off}
.csparam tlatch1   = {tlatch1}
.csparam tlatch2   = {tlatch2}
.csparam tbusy_on  = {tbusy_on}
.csparam tlatch3   = {tlatch3}
.csparam tstop     = {tstop}
.csparam vsupply   = {vsupply}
