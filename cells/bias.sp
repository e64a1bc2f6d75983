* ------------------------------------------------------------------------------
* bias.sp    bias currents from vref, independent of vdd
* ------------------------------------------------------------------------------

.subckt bias vref ref fb cmp_bias ota_bias drv_bias vdd vss

* ------------------------------------------------------------------------------
* Reference loop, vref across 1.2 Mohm
* ------------------------------------------------------------------------------
* The amplifier holds ref at vref, so the pass device carries vref over an
* rppd resistor, 1 uA at typical. It follows the resistor corner as the
* converter's gain does, and not the supply. The top cell joins ref to fb,
* so the loop bench can open the loop at a gate.
xrref      ref vss vss            rppd          w=0.5u l=2363u          ; 4726 squares
xpass      drain gate ref vss     sg13_hv_nmos  w=2u l=1u               ; saturated down to vdd 3.0 V

* amplifier, NMOS pair on a resistor tail
* The tail carries vref less a gate-source drop over 600 kohm, about 0.8 uA.
* Its current only sets the loop's bandwidth. With no reference current, fb
* sits at vss and the amplifier drives gate high, so the loop starts without
* a start-up branch.
xin_ref    mir vref tail vss      sg13_hv_nmos  w=4u l=2u               ; long for offset
xin_fb     gate fb tail vss       sg13_hv_nmos  w=4u l=2u
xrtail     tail vss vss           rppd          w=0.5u l=1181u          ; half of xrref
xload_d    mir mir vdd vdd        sg13_hv_pmos  w=2u l=2u
xload_o    gate mir vdd vdd       sg13_hv_pmos  w=2u l=2u

* compensation, dominant pole at the pass gate
xcomp      gate vss               cap_cmim      w=15u l=15u             ; about 80 degrees of margin

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* PMOS mirror of the reference current
xpdiode    drain drain vdd vdd    sg13_hv_pmos  w=2u l=2u
xpdrv      drv_bias drain vdd vdd sg13_hv_pmos  w=4u l=2u ng=2          ; 2 uA into the driver's diode
xpsink     nbias drain vdd vdd    sg13_hv_pmos  w=2u l=2u               ; 1 uA into the sink diode

* NMOS sinks for the comparator's and the OTA's PMOS diodes, 2 uA each
xndiode    nbias nbias vss vss    sg13_hv_nmos  w=2u l=4u
xncmp      cmp_bias nbias vss vss sg13_hv_nmos  w=4u l=4u ng=2          ; 2:1
xnota      ota_bias nbias vss vss sg13_hv_nmos  w=4u l=4u ng=2          ; 2:1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ref      ref vss       5f
cw_gate     gate vss      5f
cw_drain    drain vss     5f
cw_nbias    nbias vss     5f
cw_mir      mir vss       5f
cw_tail     tail vss      5f

.ends bias
