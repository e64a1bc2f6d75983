.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
DELIS design notes
=====================

Each entry is a failure met while the first cut was designed, with its cause
and its fix. Figures are from the schematic, at the corner named, in the bench
named.

1 Sense path
============

1.1 Loop slower than the filter
-------------------------------
The first OTA carried a 0.3 pF cmim on the pass gate. The loop bench gave a
unity-gain frequency of 5.6 MHz at 45 mA and 1.5 MHz at 2 mA (tt), so the loop
alone was as slow as the blanking filter. The phase margin was near 90 degrees,
so the capacitor was cut to the smallest cmim (7 um x 7 um). The loop now
crosses at 9 to 17 MHz with 85 to 98 degrees of margin at tt, ss_cold and
ff_hot.

1.2 Filter pole set by two resistors
------------------------------------
The first converter had a 40 kohm filter resistor into 1 pF. The 20 kohm
current-to-voltage resistor is in series with it, so the pole was at 60 ns.
The filter resistor is now 20 kohm, which gives 40 ns with the mirror's
output resistance in parallel.

2 Comparator
============

2.1 Systematic offset of 32 mV
------------------------------
The second-stage device ran at a lower current density than the first-stage
diode, so the output switched only once the first stage was well unbalanced.
The gain device is now sized to the diode's current density, and the offset
at tt is under 1 mV.

2.2 No hysteresis
-----------------
With the cross-coupled load at half the diode width the positive feedback is
weaker than the diodes, and the stage has no hysteresis at all. The ratio was
raised to 1.2. With the sizes of 2.3 below, a scratch comparator bench gave
18 to 19 mV of hysteresis at tt, ss_hot and ff_hot.

2.3 Too slow
------------
At 4 uA in the first stage, with 1 um devices, the delay at 10 mV overdrive
beyond the trip point was 74 ns at ss_cold and 128 ns at ss_hot. The tail and
second stage now run at 6 uA with 0.5 um devices, which gives 20 to 32 ns.

3 Driver and header
===================

3.1 Off-time too short
----------------------
The first timer gave 0.80 us at tt and 0.73 us at ff_hot, counted from the
comparator's rising edge, because it had been sized from the falling edge. The
timing resistor went from 756 um to 990 um, which gives 0.88 to 1.23 us over
the four corners in the reclose bench.

3.2 Ramp near its lower bound
-----------------------------
A 2.0 pF Miller capacitor gave 3.1 V/us at ss_cold and ss_hot. The header's
own gate-drain overlap adds about 0.3 pF, and the ramp current is lowest at
3.0 V with wcs rppd. The Miller capacitor is now 1.8 pF, which gives 3.4 V/us
at ss and 6.3 V/us at ff_hot.

3.3 Stand-in latch too weak
---------------------------
The first reclose bench loaded the domain with 30 ohm through a 200 um NMOS
to stand in for a latched SCR. That drew only about 75 mA. It is now 20 ohm
through 400 um, which draws 100 to 135 mA before the cut.

4 Bench SCR
===========

4.1 Holding current too high
----------------------------
With IS of 1e-13 the bench SCR held at 83 mA at 27 C and 98 mA at -40 C,
because the 15 and 25 ohm resistors need Vbe/R of current before either
transistor conducts. IS was raised to 3e-10 (pnp) and 3e-11 (npn).

4.2 Latch again after a short off-time
--------------------------------------
With TR of 1 us the SCR latched again after 0.7 us at 125 C, where beta and the
stored-charge lifetime are highest. TR of 200 ns and 400 ns clears the charge
within 0.4 us at every corner.

4.3 No latch at ss_cold
-----------------------
The series resistor was first set to 21 ohm with 0.1 ohm stand-ins for the
header and footer. The real cells measure about 5 ohm together at 100 mA, and
with them the SCR no longer latched at ss_cold. The resistor is now 16 ohm.
The holding voltage at tt is then 1.68 V, just under the 1.7 V of the
stretch row. Emitter resistance in the cards instead of the series resistor
stopped the latch even at 27 C.

5 Level shifter
===============

5.1 Conditional netlist lines
-----------------------------
The reset side of the level shifter was first chosen with ``.if`` inside the
subcircuit. ngspice honours that, but the sign-off tool moves dot lines to the
top of the subcircuit when it writes the cells, so both branches were
instantiated. The keeper sizes are now parameter expressions.

6 Calibration logic and benches
===============================

6.1 Path of the logic image
---------------------------
Plain ngspice leaves ``$ROOT`` in a ``.model`` line unexpanded and lowercases
quoted strings. The include names the logic as
``$ROOT/build/rtl/calibration_cosim.vvp``, which the sign-off tool resolves.
The smoke test places its own model card with a relative path ahead of the
include, because the first card wins.

6.2 Missing logic image
-----------------------
With the image missing, ngspice sometimes hung at zero CPU. Every target that
runs a deck with the logic now depends on the build rule.

6.3 Comparison in the control language
--------------------------------------
``let x = v(a) > 0.6`` writes ``v(a)`` into a file named ``0.6``. The benches
use ``gt`` and ``lt`` in vector expressions.

6.4 Step control at zero load
-----------------------------
The idle bench stopped with "timestep too small" at the final gate pull-down
of the power-up release, with no load on the domain. A 20 ns step limit
carries it through.

6.5 Parameters in the control section
-------------------------------------
Brace expressions are not evaluated in ``.control`` lines, so the first
benches ran a transient of zero length. The schedules are passed with
``.csparam``.
