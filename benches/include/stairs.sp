* ------------------------------------------------------------------------------
* stairs.sp    locating ramp and DC steps for the static trip
* ------------------------------------------------------------------------------

* out is extra domain load in mA, as a voltage, for the deck to add to its own.
* From tlocate it starts at from_ma and climbs at rate mA/us until the trip
* flag rises, where it stops. At tback it falls by back mA, and from tstair it
* climbs in steps of step mA every dwell, so the last milliamperes before the
* trip are crossed in settled DC steps. A step is added only while the flag
* is low, so the load stops one step past the trip. At tend out returns to 0.
*
* Both integrators hold a charge on 1 pF. Their 1 Tohm leak moves a held level
* by less than 1e-4 of itself in 30 us, and gives the nodes a DC path.
.subckt bench_stairs out trip vdd_core
+ tlocate=10u from_ma=10 rate=8 tback=14u back=4.2 tstair=15.5u step=0.25 dwell=0.4u steps=19 tend=24u

* windows, 0 to 1 V with 10 ns edges
vwindow  window 0  pwl(0 0 {tlocate} 0 {tlocate+10n} 1 {tend} 1 {tend+10n} 0)
vlocate  locate 0  pwl(0 0 {tlocate} 0 {tlocate+10n} 1 {tback} 1 {tback+10n} 0)
vback    backed 0  pwl(0 0 {tback} 0 {tback+10n} 1)

* 1 while the flag is low
bquiet   quiet 0  v = 0.5 * (1 - tanh((v(trip) - 0.5 * v(vdd_core)) / 0.05))

* locating ramp, rate mA/us on 1 pF is rate uA
blevel   0 level  i = {rate} * 1u * v(locate) * v(quiet)
clevel   level 0  1p
rlevel   level 0  1T

* steps, one 10 ns tick each, step mA on 1 pF
vtick    tick 0  pulse(0 1 {tstair} 5n 5n 5n {dwell} {steps})
bstep    0 stairs  i = {step} * 0.1m * v(tick) * v(quiet)
cstep    stairs 0  1p
rstep    stairs 0  1T

bout     out 0  v = v(window) * ({from_ma} + v(level) - {back} * v(backed) + v(stairs))
.ends bench_stairs
