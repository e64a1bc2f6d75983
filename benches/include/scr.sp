* ------------------------------------------------------------------------------
* scr.sp    parasitic SCR of the domain for latch-up benches
* ------------------------------------------------------------------------------
* Structure after "Minimise Latch-Up Sensitivities in Automotive ICs", section
* "Predicting latch-up threshold": a vertical pnp and a lateral npn with 15 ohm
* well and 25 ohm substrate resistors.
*
* Ports nwell and psub are the n-well (pnp base) and the local p-substrate
* (npn base). The substrate resistor returns to tie, the substrate contact at
* bench ground, so a trigger's own current never passes the footer.
*
* Two triggers are used. bench_well_trigger draws a pulse of about 78 mA out
* of the n-well through 150 ohm into a source at bench ground, for 35 ns. It pulls the well a base-emitter drop below the anode through the
* 15 ohm well resistor. A substrate trigger drives psub from a 0 to 5 V pulse
* through 100 ohm for 90 ns, about 43 mA.

.subckt bench_scr vdd_dom vss_dom nwell psub tie ranode=16 tc1=0 tc2=0

* on-resistance of the latched path
* It feeds the well resistor and the pnp emitter together, so it sits outside
* the regenerative loop. As emitter resistance in the cards it would raise the
* holding current until the SCR no longer latches at -40 C. The value is set
* with the header and footer cells in series (about 5 ohm at 100 mA). A larger
* value raises the holding voltage but loses the latch at -40 C and 3.0 V.
ranode   vdd_dom anode    {ranode}  tc1={tc1}  tc2={tc2}

* well and substrate resistors
rwell    nwell   anode    15
rsub     psub    tie      25

* bipolars (collector base emitter)
qpnp     psub    nwell   anode    scr_pnp
qnpn     nwell   psub    vss_dom  scr_npn

* Gummel-Poon cards
* IS is that of a wide well edge and keeps the holding current near 60 mA at
* 27 C. XTI, EG and XTB are those of silicon. TR sets the stored charge after
* a cut, so that a 1 us off-time clears the SCR at 125 C with margin.
.model scr_pnp pnp (is=3e-10  bf=50  br=1  nf=1  vaf=50  ikf=0.5  rb=2  rc=1
+                   cje=2p    cjc=5p  tf=2n  tr=200n
+                   xtb=1.5   eg=1.11  xti=3  tnom=27)
.model scr_npn npn (is=3e-11  bf=20  br=1  nf=1  vaf=50  ikf=0.5  rb=2  rc=1
+                   cje=2p    cjc=5p  tf=5n  tr=400n
+                   xtb=1.5   eg=1.11  xti=3  tnom=27)

.ends bench_scr

* weak card, latched at 60 to 70 mA with the header closed
* Only the anode resistor differs. It follows vdd and the temperature, so the
* latched current stays near 65 mA from 3.0 to 3.6 V at 27 and 125 C. At
* -40 C the holding current is about 78 mA, because the well and substrate
* resistors need a larger base-emitter drop there, so no anode resistor
* latches it below that. The card then latches at about 84 mA, just above
* its holding current.
.subckt bench_scr_weak vdd_dom vss_dom nwell psub tie
xscr     vdd_dom vss_dom nwell psub tie  bench_scr
+        ranode={35 + 19.3 * (vdd - 3.3)}  tc1=3.2e-3  tc2=-2.6e-5
.ends bench_scr_weak

* n-well trigger
* drive is a 0 to 1 V control from the bench that connects a -9.2 V source
* behind 150 ohm to the well, so no current flows between pulses. In a pulse
* that is about 78 mA out of a well near 2.6 V. It must not hold the well
* down: a stiff source clamps the well, saturates the npn and takes the anode
* current itself, so the SCR would not latch by its own gain. A pulse of 35 ns
* ends before the guard cuts, and the current that the guard sees after it is
* the SCR's own.
* The connection is a conductance scaled by drive, not a diode: a blocking
* diode idling 0.5 V reversed stopped the guard bench with "timestep too
* small" at tt (design notes 4.5).
.subckt bench_well_trigger nwell drive
bsource  nwell 0  i = v(drive) * (v(nwell) + 9.2) / 150
.ends bench_well_trigger
