* ------------------------------------------------------------------------------
* scr.sp    parasitic SCR of the domain for latch-up benches
* ------------------------------------------------------------------------------
* Structure after "Minimise Latch-Up Sensitivities in Automotive ICs", section
* "Predicting latch-up threshold": a vertical pnp and a lateral npn with 15 ohm
* well and 25 ohm substrate resistors.
*
* Port trigger is the p-substrate (npn base). Drive it from a 0 to 5 V pulse
* through 100 ohm for 80 to 100 ns, which injects about 43 mA. At -40 C the SCR
* needs about 33 mA for 100 ns or 38 mA for 50 ns, because the npn needs about
* 0.8 V across the 25 ohm substrate resistor. The 100 ohm stays across that
* resistor after the pulse and raises the holding current a little.

.subckt bench_scr vdd_dom vss_dom trigger

* on-resistance of the latched path
* It feeds the well resistor and the pnp emitter together, so it sits outside
* the regenerative loop. As emitter resistance in the cards it would raise the
* holding current until the SCR no longer latches at -40 C. The value is set
* with the header and footer cells in series (about 5 ohm at 100 mA). A larger
* value raises the holding voltage but loses the latch at -40 C and 3.0 V.
ranode   vdd_dom anode    16

* well and substrate resistors
rwell    nwell   anode    15
rsub     trigger vss_dom  25

* bipolars (collector base emitter)
qpnp     trigger nwell   anode    scr_pnp
qnpn     nwell   trigger vss_dom  scr_npn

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
