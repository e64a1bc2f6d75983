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
raised to 1.2. With the sizes of 2.4 below, a scratch comparator bench gave
18 to 19 mV of hysteresis at tt, ss_hot and ff_hot.

2.3 Hysteresis of the split load
--------------------------------
For the layout the input pair was split into 4 um halves and each
cross-coupled and diode load into halves, drawn D1 C1 C2 D2 D2 C2 C1 D1. The
split devices have more edge per width, and a scratch comparator bench on the
drawn sizes gave 16.4 mV of hysteresis at tt, 19.7 mV at ss_cold, 14.8 mV at
ss_hot and 12.2 mV at ff_hot, against about 18 mV before. That is inside the
10 to 30 mV that the guard needs against noise on the sense node, so the
ratio was left at 1.2.

2.4 Too slow
------------
At 4 uA in the first stage, with 1 um devices, the delay at 10 mV overdrive
beyond the trip point was 74 ns at ss_cold and 128 ns at ss_hot. The tail and
second stage now run at 6 uA with 0.5 um devices, which gives 20 to 32 ns.

2.5 Crest missed by the cross-coupled load
------------------------------------------
The calibration must resolve the boot workload's filtered 20 ns crest, which
reaches the comparator as a pulse of about 30 ns. With the cross-coupled
load, even at a higher current, the off-side node sits near 0 V and a small
overdrive must slew it about 0.6 V with a fraction of a microampere. On a
crest stimulus (rise in 30 ns, 50 ns decay) the crest had to pass the tap by
32 to 40 mV before the output moved. The comparator now has resistor-loaded
preamplifiers with a small swing, and its hysteresis comes from a steered
current.

2.6 Diode loads left the pair in triode
---------------------------------------
NMOS diode loads with a high overdrive, tried for gain, held the first
stage's drains near 1.2 V, so with the tap at 0.5 V the input pair had about
20 mV across it. The loads are now resistors that hold the drains near 0.3 V.

2.7 Load capacitance of rppd
----------------------------
rppd loads of 75 kohm carried about 14 fF each and made the first stage lag
by about 2 ns. rhigh loads of the same value carry about 2.6 fF.

2.8 Where the hysteresis is steered from
----------------------------------------
Steering the hysteresis current from the last stage closed the loop through
the inverter and gave runt pulses (0.4 ns, 1.8 V at ff_hot). Steering from
the second stage's outputs left a loop gain below one, and the hysteresis
fell to 0.1 mV. Steering from o1 against f1 moved the switching points apart
unevenly (offset -2.6 mV, hysteresis 6.3 mV at ss_hot). The steering pair now
reads o1 against m2, the two sides of the mirror-loaded third stage.

2.9 Steering devices at the minimum length
------------------------------------------
With 0.4 um steering devices the steering tail node was so light that
ngspice stopped with 'timestep too small' at the flip. They are 1 um long.

2.10 Time-dependent source in the comparator bench
--------------------------------------------------
A behavioural source that switched the stimulus on time stopped the bench
with 'timestep too small'. The bench now stacks PWL and EXP sources and
selects the measurement with ``alterparam``.

2.11 Wiring of the drawing
--------------------------
The drawing of the four-stage comparator routes its internal nets through
the side channel on long Metal2 tracks, which adds 15 to 33 fF to each
internal node against 5 to 13 fF from the devices. On the comparator bench's
crest stimulus (rise in 30 ns, 50 ns decay) the extracted view needs 24 ns at
12 mV and a crest 34 mV past the tap at tt, against 14 mV on the schematic.
The boot workload's filtered crest is broader than that stimulus, and the
guard and trip benches on the extracted view still calibrate with a crest
margin of 40 to 56 mV at the corners (integration run of section 9.8).

2.12 Compact drawing set aside
------------------------------
A compact drawing kept the internal nets on local Metal2 runs with Metal3
risers, put the steering pair in the third stage's row, drew the second and
third stages with shared drains and raised their tails to 7.5 and 6 uA. Every
internal node then carried under about 8 fF of wiring, and the extracted
view needed a crest 14 mV past the tap at tt and 18 mV at ss_hot, with 28 uA
at tt. Removing the wiring from o1 and m2 alone had been worth 6 mV. In the
guard, trip and core-first benches, though, the fast regenerative flip of
the steering loop stopped most runs with 'timestep too small' (17 of 20 trip
seeds at tt, the guard at tt and ss_cold). 10 fF more on the steering tail
carried nine of ten seeds past their stop. The first drawing is kept until
the flip is made robust to simulate.

2.13 Spacing in the compact drawing
-----------------------------------
In the compact drawing a riser's via pad 0.145 um from a strip's via pad
left a Metal2 notch under the 0.21 um space rule, and a d2 run crossed the
d1 load's via stack (LVS short). Risers must stack on an existing pad or stay
a full pitch away. Neighbouring runs at 0.6 um pitch coupled o1 to m2 by
5.2 fF, so nets that swing against each other need an empty track between
them.

2.14 Offset over mismatch
-------------------------
On the compact drawing at ss_hot, 20 fixed seeds of a scratch offset bench
gave -11.6 to +9.7 mV (sigma 5.3 mV). A longer input pair raised the
hysteresis and the crest excess, and a wider one lowered the hysteresis and
the worst offset only by about 15 %. Neither was kept. The crest margin over
the sign-off seeds at ss_hot shows what the offset costs.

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

3.4 Event latch cleared in a race
---------------------------------
The coarse event latch was first cleared by the final latch alone. The
coarse output falls within about 20 ns of the cut, about when the cut command
resets the final latch, so the clear raced the set. The clear now needs hold
low as well.

3.5 Event latch set at power-up
-------------------------------
At ff_hot the event latch came up set in a coarse bench that held mask high
from the start at code 0. The guard then ran unmasked, the release's inrush
tripped code 0 and the release never ended. The bench now raises mask at
6 us, after the power-up release, as the logic does, and the quiet run holds
code 16 until then. A latch that powers up set is cleared by the first
completed release.

3.6 Reset switch too small for short pulses
-------------------------------------------
With the faster comparator a crest can give a cmp pulse of 5 ns. The 2 um
reset switch then left the timer at 1.29 V, and the off-time ran short. The
switch is 10 um in two fingers and empties the timer to within 8 mV in 5 ns
at tt and ss_cold.

3.7 Benches through the coarse section
--------------------------------------
With the coarse section in the driver, the coarse, idle and reclose benches
stopped with 'timestep too small' at node vdd at power-up, the cut, the end
of the one-shot or the release. Removing the section let them run, and an
ideal vdd source did too. A 10 pF decoupling capacitor, looser tolerances and
KLU alone did not. The cause is not found. KLU with a 2.5 ns step limit (coarse
and idle) or 3 ns (reclose and the model's coarse deck) carries them. The
coarse bench's loads also pass through 0 V smoothly, because the shared
loads' fold-back stopped it once a cut emptied the domain.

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

4.4 Trigger out of the n-well clamps the well
---------------------------------------------
The first n-well trigger was a source stepping to -2 V behind 33 ohm. It
held the well near 0.2 V, so the npn saturated and the trigger, not the SCR,
carried the anode current. In a guard-like deck at a fixed code the SCR
cathode carried only 38.9 mA before the cut at ss_cold, and at tt the run
stopped with "timestep too small" in the trigger diode. The trigger now
steps to -10 V behind 150 ohm for 35 ns. That is a current of about 65 mA
that leaves the well free to follow the SCR, and it ends before the guard
cuts. The same deck then gave 92.6, 69.4, 81.3 and 117 mA of SCR current
before the cut at tt, ss_cold, ss_hot and ff_hot.

4.5 Blocking diode of the n-well trigger
----------------------------------------
With the core drawn, the guard bench at tt stopped at 3.229 us with
"timestep too small" in the trigger's blocking diode, which idles 0.5 V
reversed while the boot workload pulses the domain. Neither a 1 ohm series
resistance in the diode nor a tighter truncation tolerance moved the stop,
and the run passed that time with the trigger removed. The trigger
is now a -9.2 V source behind 150 ohm whose conductance is scaled by the
0 to 1 V drive, so it still carries no current between pulses and about
78 mA in one, with no junction left idling.

5 Level shifter
===============

5.1 Conditional netlist lines
-----------------------------
The reset side of the level shifter was first chosen with ``.if`` inside the
subcircuit. ngspice honours that, but the sign-off tool moves dot lines to the
top of the subcircuit when it writes the cells, so both branches were
instantiated. The keeper sizes are now parameter expressions.


6.9 Load bench at the cold crossing
-----------------------------------
The load bench stopped with "timestep too small" at 1.87 us, on the node vdd
in the supply ramp, at ff MOS with wcs passives, -40 C and 3.6 V. Three
changes were run at that crossing on the bench alone (``signoff sim`` of
``build/records/crossings.toml``): a 10 ns step limit and ``gmin=1e-11``
stopped at the same time point, and ``reltol=1e-3`` carried it. An earlier
``rshunt=1e12`` had carried it too but stopped the bench at tt. The bench now
keeps ``reltol=1e-4`` and tightens ``abstol`` to 1e-11 and ``vntol`` to
1e-5. It then ran at tt, ss_cold, ss_hot, ff_hot and the three crossings with
the same drops as before (41.4 mV at tt, 28.1 mV at the cold crossing).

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

6.6 Slow matrix factoring at -40 C
----------------------------------
The guard bench at ss_cold took twice the time of the other corners for the
same number of time points. The matrix factor time was 88 s there against
13.9 s with ``rshunt=1e12``, with an unchanged step count. The cold leakage
of the off devices leaves matrix entries near the floating-point floor, and
the shunt conductance keeps them normal. The guard, trip and core_first
benches also run Gear integration at ``reltol=1e-3`` and shorter schedules.
A guard run at ``reltol=1e-4`` took 967 s and ended in a time reversal (6.8).
At 1e-3 the schematic guard bench at tt and ss_cold gave the same calibrated
code as the earlier runs at 1e-4.

6.7 No rounding function
------------------------
ngspice has no ``round()`` in brace expressions, and a deck that used it for
a cycle count failed to parse. The benches write ``floor(x + 0.5)``.

6.8 Time reversal in the Icarus shim
------------------------------------
d_cosim cannot take back a step. With a d_osc clock, and later with the
default 1 ns output delay, a logic output found more than 1 ns into a time
step made d_cosim shorten the step, and when ngspice shortened it again the
logic was asked for a time before its own. The shim then wrote "time
reversal" and the run was void. The clock is now a smooth function of time
read through the input bridge, and the output delay is 3 ns, longer than the
2 ns step limit, so every output is scheduled without cutting the step. Delays
of 5 and 10 ns stopped the trip bench at ss_cold at 16.189 us with "timestep
too small", while the logic was still in reset, and 2.5 and 3 ns ran. The
cause of that stop was not found.

With 3 ns, two of the 20 trip samples at tt (seeds 15 and 20) stopped in the
same way at 17.18 and 13.73 us, while the guard hiccupped on the first ramp
and the logic was in reset. Each stop repeated exactly when its deck was run
again. Rerun to the stop, seed 20 passed with the clock held low, with a 1 ns
delay or with ``reltol=1e-4``, and both seeds passed with trapezoidal
integration or ``reltol=5e-4``. A 1 ns delay brought back the time reversal
in the guard bench at tt. The trip bench now runs at ``reltol=5e-4``, and
the guard and core_first benches stay at 1e-3. In the next sign-off run seed
2 stopped in the same way at 14.67 us instead, which stands in the pending
list. These stops depend on the exact sequence of time steps, so a deck that
passes can stop after an unrelated change, and a rerun of the same deck
repeats its stop. Any such stop voids the run and fails the row.

The tolerances that carried the load bench at the cold crossing (6.9) were
tried on the trip bench as well (``signoff sim`` of seeds 1 and 2 and of the
nominal run at tt, on a copy of the deck). Seeds 1 and 2 then passed (25.12
and 24.35 mA), but the nominal run stopped at 3.22 us in the supply ramp, so
the trip bench keeps its tolerances and seed 2 stays listed.

The third attempt took the kink out of the bench loads. The DC load, the
workload and the trip bench's ramped load were clamped at 0 V with
``max(v, 0)``, and the stops fell while the guard hiccupped and the domain
swung about 0 V. A smooth maximum of 10 mV width in its place, first as
``0.01*ln(1+exp(v/0.01))``, stopped seed 2 at 17.09 us. Written as
``0.01*(max(v/0.01, 0) + ln(1 + exp(-|v|/0.01)))``, which never takes exp of
a large argument, it gave 24.72 mA in the nominal run (24.72 mA before), and
25.12 and 24.35 mA in seeds 1 and 2 (``signoff sim`` of the trip bench at tt
with two samples, on a copy of the deck). The clamped voltage exceeds the hard
clamp by at most 6.9 mV, at 0 V, where the 10 mA load then draws 0.23 mA
instead of none. In the whole sign-off run of commit 68ee0b6, with every bench
load on the smooth clamp, seed 2 passed, but the stops moved: the guard bench
at ss_cold stopped at 45.79 us in the bench SCR's pnp, the scr bench at tt at
26.73 us in the same pnp, the load bench at tt at 1.72 us at node vdd, and
seed 18 of the trip bench at 3.24 us. The benches are back on ``max(v, 0)``,
and seed 2 stays listed after three attempts.

The load bench stopped at ff_wcs_cold during the supply ramp ("trouble with
node vdd"). ``rshunt=1e12`` carried it through there but stopped it at tt at
1.72 us, where ``rshunt=1e10``, ``gmin=1e-11`` without the shunt or 100 pF
at the supply pin each passed. The bench is back without the shunt, which
passes at the four sign-off corners, and the crossing stays listed.

While the stop of 4.5 was chased, ``gmin=1e-11`` let the guard bench at tt
pass 3.229 us with the 1 ns delay but not with 3 ns. The gated trigger
removed the stop. The guard, trip and core_first benches keep
``gmin=1e-11``, about 30 pA a junction at 3 V, and every recorded run used
it.

7 Layout
========

7.1 Extracted footer too slow
-----------------------------
Magic writes each of the footer's 2052 fingers as its own device. A trip run
at tt on that netlist had not finished after 20 minutes. The footer is drawn
as before, and ``layout/merge_fingers.py`` writes the extraction with fingers
of equal nets and geometry merged into one device with a multiplier (5
devices for the footer, 4 for the header), keeping every wiring capacitor.
signoff holds that netlist to the schematic. A trip run on it takes about
3.5 minutes.

7.2 Crest margin on the drawn core
----------------------------------
On the drawn core the calibration ends one code lower than on the schematic at
tt and ss_cold (code 9 against 10), so the highest code that trips on the boot
workload is one lower there. The crest margin at ss_cold fell from 41 mV to
14.8 mV and the calibrated trip from 24.1 mA to 23.0 mA. No false trip was
seen in the 100 workload cycles at any corner, and the threshold row holds.
The margin is printed at every corner and over the mismatch seeds (README,
margins).

7.3 A compensation fault the loop bench cannot see
--------------------------------------------------
A planted fault that removed the OTA's compensation capacitor was meant to
fail the drawn loop margin. The extracted loop still had at least 76.3 degrees
without it. The planted circuit fault is instead a header drawn and netlisted
two units a row, which fails the drawn drop row at ss_hot.

7.4 Two drawings at once
------------------------
The kit's PCell library preprocesses a module into a fixed file in the
temporary folder and deletes it after loading. signoff builds both planted
faults at the same time, and in one clean-clone CI run the second drawing
found the file gone and stopped, so the fault's build failed. Each drawing now
runs with a temporary folder of its own.


8 Model, logic bench and measurements
=====================================

8.1 Event deck of the model bench at tt
---------------------------------------
The model bench's event deck, one latch event on the whole guard at code 9,
ran with the guard bench's options (``reltol=1e-3``). At tt it stopped with
'timestep too small' in the bench SCR's pnp 47 ns into the trigger, and the
stop time could not be measured. The same deck with ``reltol=1e-4`` passed
(transistor stop 50.02 ns); ``abstol=1e-11 vntol=1e-5`` and ``maxord=2``,
each tried alone on a copy of the deck, stopped at the same time. The deck runs 14.5 us, so
the tighter tolerance costs little; it now runs at ``reltol=1e-4`` at every
corner (``signoff sim`` of the model bench at tt: 0.46 % trip-time error,
10 events cleared).

8.2 Fingers merged across subcircuits
-------------------------------------
``layout/merge_fingers.py`` keyed each finger by nets and geometry alone, so
in a file with two subcircuits that use the same net names it would have
merged the fingers of the second into the first. Magic writes one
subcircuit a file for the footer and the header, so no run was wrong, but
the known-answer case with two cells in one file failed. The key now holds
the subcircuit, and a file whose ``.subckt`` and ``.ends`` lines do not pair
up is refused as cut off.

8.3 Planted logic fault voided the logic row
--------------------------------------------
The sign-off run of commit 68ee0b6 applied the one-code-margin fault and the
logic bench printed nothing: the behavioural testbench ends with ``$fatal``
when a case fails, and ``tests/logic.sh`` stopped on that exit status before
the model bench ran. The row then had no value, which signoff counts as an
error and not as the caught fault. The script now reads the behavioural
bench's failure count whatever its exit status, adds it to the model bench's,
and still stops when the bench exits without a count, or with a non-zero
status and a count of zero. On a copy with the fault applied it printed
514 failures (474 behavioural, 40 around the model).

9 Static trip and calibration search
====================================

9.1 Trip flag on a ramp read high
---------------------------------
The trip bench took the load at the first rise of the trip flag on a
4 mA/us ramp, with the guard free to cut. The comparator's delay at small
overdrive and the sense filter's lag both add to that figure, and every cut
reset the ramp's history. At tt the ramp gave 34.65 mA raw and 24.72 mA
calibrated, against 33.92 mA and about 24.0 mA from DC steps of 0.25 mA held
0.4 us each (``signoff sim`` of the trip bench at tt, commits 039058a and
3caedea). The bench now holds the header on with a bench-forced mask, finds
the trip with a fast locating ramp, steps back and climbs in DC steps. The
figure is the load at the first step that raises the flag, less half a step.

9.2 Locating ramp overshoot
---------------------------
With the first comparator, the 8 mA/us locating ramp overshot the static trip
by 3.1 mA raw and 3.5 to 3.6 mA calibrated at tt, so a 4.2 mA back step left
less than the 3 mA of stairs that the static method asks for. The back step
is now 6 mA. The measure refuses a figure whose stairs start less than 3 mA
below it.

9.3 Step limit and the Icarus shim
----------------------------------
The trip bench with a 10 ns step limit stopped with 'time reversal' at 24.0 us
at tt while the calibration model's delay was 3 ns. The calibration's delay
in the bench include is now a parameter, and the trip and core-first benches
set 12 ns, above the step limit. The run then took 121 s instead of 172 s with
the same figures. KLU alone took it to 156 s.

9.4 Tolerances of the static benches
------------------------------------
The core-first bench at ``reltol=1e-3`` with the 10 ns step limit stopped
with 'timestep too small' at 44.8 us and 43.8 us, with and without KLU. It
runs at ``reltol=5e-4``, as the trip bench does. The drift bench at
``reltol=1e-3`` stopped at 1.73 us on node vdd and runs with the load bench's
tolerances (``reltol=1e-4 abstol=1e-11 vntol=1e-5``). The guard bench with the
10 ns step limit, KLU and the 12 ns calibration delay stopped at 14.6 us in
the bench SCR's pnp, so it keeps its 2 ns step.

9.5 Dummy clock loads without parasitics
----------------------------------------
With the restarting search, CTS balanced the clock tree with two dummy load
cells (clkload0 and clkload1) whose outputs are left unconnected. The SPEF
has no net for them, so the slack bench found two unannotated drivers and
stopped at the slow corner. The flow now passes the script's own CTS
arguments with ``-dont_use_dummy_load`` added, and ``bash flow/run.sh``
routed the logic with no violation, 0.33 ns of slack at the slow corner and
0.11 ns at the fast one.

9.6 Power-up stops with the coarse trip
---------------------------------------
With the coarse trip in the driver, three of the 20 trip seeds at tt stopped
with 'timestep too small' during the supply ramp (0.51, 1.74 and 1.74 us),
and the load bench at ff_hot at 1.46 us at node vdd (``signoff run`` of the
integration clone). One stop fell on a clock edge of the logic at 0.85 V of
supply. The cause was not isolated. A 2.5 ns step limit carried the load
bench, and a source in the bench supply that only sets a breakpoint every
5 ns during the ramp carried all four runs past the ramp, so the benches
keep their 10 ns step limit after it.

9.7 SCR bench held closed by mask
---------------------------------
The scr bench held the header closed with mask while it took the bench
SCR's latched current. The coarse trip now cuts a latch under mask, so at
tt the bench cut its own latch and stopped in the SCR's pnp. The bench now
ties the header's gate to 0 V and returns the footer's sense fingers to its
drain, without the rest of the guard.

9.8 Integration run
-------------------
The new comparator in its first drawing, the driver with the coarse trip and
the restarting logic were first run together by ``signoff run`` of an
integration clone, stopped after the guard, trip, load, idle, scr and part of
the core-first benches. The guard met every row at the four corners with
crest margins of 55.7, 42.9, 48.8 and 39.9 mV at tt, ss_cold, ss_hot and
ff_hot. The trip bench gave a calibrated trip of 25.25, 23.46, 22.99 and
25.71 mA at the four corners. Of the 20 seeds at tt, 17 gave 24.30 to
25.67 mA with crest margins of 36.3 to 72.3 mV, seed 2 among them, and three
stopped during the supply ramp (9.6). The scr bench stopped (9.7), and the
load bench at ff_hot stopped (9.6).

9.9 Search-latch bench on the DC steps
--------------------------------------
With the guard bench's 2 ns step limit the search-latch bench at tt stopped
with 'timestep too small' on the DC steps of the static trip, 57 to 59 us
into the run, at ``reltol`` of 1e-3, 5e-4 and 1e-4, with a smaller ``gmin``,
and with the bench SCR switched off the domain after the search. The same
deck with a 10 ns step limit (5 ns also) ran to the end at ``reltol=1e-3``:
stop time 75.9 ns, calibrated code 10, static trip 25.25 mA.

9.10 Stops in the clean-clone run of ed32f8a
--------------------------------------------
``.ci/run`` of commit ed32f8a ran every bench without a stop but three. The
model's switch deck stopped at 14.9 us at node vdd, and now runs with KLU at
a 3 ns step limit (model bench at tt: 0.28 % trip-time error, ten events
cleared). The coarse bench's workload run at ff_hot stopped as the workload
began, with KLU at 2.5 ns. 2 ns carried it, and so did 2.5 ns without KLU.
The core-first bench with vdd 7 us late read the calibration at 31.5 us, before
the check trial had ended at ss_cold and ss_hot, so it now reads it at 36 us.

9.11 Switch deck with the long timer
------------------------------------
In the clean-clone run of bcfaaa4 every row was met, but with the planted
long-timer patch the model's switch deck stopped with 'timestep too small'
at 24.4 us at node vdd, at the final pull-down after the 8.7 us off-time, so
model_repeated had no value and the fault was not judged. The same deck on
the patch ran at a 2 ns step limit with KLU (off-time 8.70 us, final
pull-down 674 ns), and at 1 ns. The deck now runs at 2 ns.

9.12 Fallback code released on a stale quiet flag
-------------------------------------------------
With the failure exits moved to code 10, the release still let mask fall as
soon as the trip flag had been low for four cycles. That count was built at
the code of the last trial, and code 10 can be lower, so a workload above the
fallback threshold would show its trip only after mask had fallen. A bench
check that mask falls at least 16 cycles after the last code change failed 21
times in the behavioural bench (``tests/logic.sh``), in the exits for no trip,
a latch in every search, an armed flag that never returns and spurious trips
in every search. A failure exit now settles at the fallback code like a
trial, at least 16 cycles and then a quiet trip flag, at most 30 cycles,
before mask falls. The normal exit keeps its timing, because its final trial
already ran at the result.

9.13 Unmask allowance compared with the base workload
-----------------------------------------------------
The behavioural bench lets mask fall while the one-shot runs only at a
failure exit whose code trips on every pulse. It compared that code's
threshold with the base workload, so the two final-trial cases, whose
workload grows by 10 mA in the final trial, failed once the exit code was 10
(34 mA against thresholds of 25.9 and 31.8 mA). The bench now compares with
the workload present at the exit.

10 Threshold chain
==================

10.1 Calibrated trip on its floor
---------------------------------
The calibration keeps the lowest code whose tap the workload's crest does
not trip, less the comparator's crest excess e, and adds two codes. The
calibrated tap therefore lies between crest + 2s - e and crest + 3s - e,
where s is the code step, and the static trip is that tap over the sense
gain G. With s = 27.7 mV and G = 22.5 mV/mA at ss_hot, the two codes were
2.46 mA less e/G, so even a comparator with no excess could not lift the
trip from a crest of 20.8 mA to 24 mA. A larger s in volts was not
available, because the ladder already spanned 0.24 to 1.10 V of the 1.2 V
reference. The fix raises the code step in milliamperes instead: the
converter's gain is halved to 10 mV/mA (riv 10 kohm, rfilter 30 kohm, so the
filter stays at 40 kohm into 1 pF), and the string now spans 0.05 to 1.166 V
in 36 mV codes, about 3.6 mA of domain current. Two codes are then 6.4 mA
at ss_hot, so the trip sits 4 to 5 mA above the crest for e up to 20 mV,
and three codes less the excess stay below 40 mA at ff_hot.

In ``signoff sim`` of the trip bench at tt at commit b869606, with the
four-stage comparator still in place, the calibration ended at code 7 (tap
0.304 V) with the crest at 0.232 V, a crest margin of 71.4 mV and a static
trip of 29.73 mA. The 20 seeds gave 28.46 to 31.91 mA at codes 5 to 9. The
trip moves much less than the code, because an offset in the sense path
moves the crest and the trip alike.

10.2 Two-stage comparator
-------------------------
The four-stage cell on rhigh loads was not the block that the guard is built
from. The comparator now has two gain stages and an output inverter: a PMOS
pair at 8 uA on 168 um rppd loads, a PMOS pair at 5 uA whose NMOS mirrors
pull o1 from rail to rail, and an inverter whose weak NMOS puts its
switching point near 2 V. The hysteresis is switched, because xsteer feeds
about 1.2 uA into d2 only once o1 has fallen. The rising point therefore
stays at the tap and the whole hysteresis lies below it, where it costs the
crest margin nothing.

In ``signoff sim signoff/drawn.toml comparator`` on the extracted view at
commit 2c5d5a6 (the bench drives the cell through the filter's 40 kohm and
1 pF and the tap's 100 kohm), the results were:

.. list-table::
   :header-rows: 1

   * - corner
     - hysteresis (mV)
     - delay at 10, 20, 50 mV (ns)
     - crest excess (mV)
     - supply current (uA)
   * - tt
     - 17.7
     - 19.6, 14.6, 9.8
     - 33.8
     - 22.8
   * - ss_cold
     - 14.4
     - 20.3, 15.3, 10.6
     - 30.5
     - 17.6
   * - ff_hot
     - 21.6
     - 20.3, 15.1, 9.9
     - 38.1
     - 28.8

10.3 Coarse trip on the ladder
------------------------------
The coarse leg against a bias sink ran from 53.9 mA at ss_cold to 85.1 mA at
ff_hot, because the leg followed the converter's mirror and the sink
followed vdd and the rppd corner. A PMOS pair in the driver now compares
vsense with a fixed point of the ladder, so the coarse threshold is a fixed
voltage over the same sense gain as the calibrated trip. On tap 15 (0.59 V),
``signoff sim`` of the coarse bench at commit 2c5d5a6 gave a first cut of
the slow ramp at 59.1 mA (tt), 54.5 mA (ss_cold), 53.4 mA (ss_hot) and
64.2 mA (ff_hot). A latch of the weak card at tt then went uncut under mask
(section 10.7), so the reference moved half a code lower, to the middle of
unit 15 (0.572 V), which is split in two halves 0.28 um shorter than half a
unit for the extra resistor heads. The coarse bench with that point gave
57.3 mA (tt), 52.8 mA (ss_cold), 51.7 mA (ss_hot) and 62.2 mA (ff_hot), cut
a step to 100 mA under mask in 73 to 87 ns, and gave no cut in 100 workload
cycles at code 0 under mask at any corner. A whole code is about 3.6 mA, so
tap 14 would put ss_hot near 48 mA, below the row's 50 mA. The planted fault
coarse_wrong_tap moves the reference to the middle of unit 7, a slip of one
constant in the ladder's generator, and must fail the coarse row.

10.4 Coarse bench stopped at the mask edge with KLU
---------------------------------------------------
With the pair on the coarse tap, both runs of the coarse bench at ff_hot
stopped at 6.007 us with 'timestep too small' at the header's branch, while
the mask level shifter switched. The same deck without KLU, and with KLU at
a 0.5 ns step limit, ran past the edge. The bench now uses the default
sparse solver at the 2 ns limit, and all four corners reach their ends.

10.5 Weak bench SCR card at -40 C
---------------------------------
The weak card differs from the bench SCR only in its anode resistor, which
follows vdd and temperature so that the latched current stays near 65 mA.
At -40 C the card cannot latch below its holding current, about 78 mA (scr
bench at ss_cold, 78.2 mA at 3.0 V), because the well and substrate
resistors of the specification's SCR need a larger base-emitter drop there.
The card then latches at 86.0 mA (3.0 V) and 85.1 mA (3.6 V). Its own row
holds tt, ss_hot and ff_hot, and the cold corner stands in the pending list.
The search-latch bench runs the weak card at every corner all the same.

10.6 Search-latch stops on the weak card
----------------------------------------
With the weak card, the search-latch bench at a relative tolerance of 1e-3
stopped at the pnp with 'timestep too small': at 14.0 us at ff_hot (1 us
after the trigger), 27.4 us at tt and 2.2 us at ss_cold. Without KLU the
ff_hot run got to 29.8 us. At 5e-4, as in the trip bench, the runs reached their
ends: the latch was cut in 308 ns at ff_hot, 206 ns at ss_hot and 162 ns
at ss_cold, with trips of 31.5, 26.4 and 27.0 mA after the search.

10.7 Weak latch below the coarse trip at tt
-------------------------------------------
On the coarse point at tap 15, the search-latch bench at tt cut the weak
card's latch only when mask fell at the end of the search, 13.6 us after
the trigger. A run of the same deck that saved the supply and sense nodes
showed why. The card drew 75.5 mA through the header, of which the 10 mA
load and the card's cathode current of 40.3 mA returned through the footer,
and about 25 mA left through the substrate resistor to the bench's
substrate tie. vsense settled at 0.6025 V against a coarse reference of
0.592 V, inside the coarse pair's own offset, so the coarse trip never
fired. A latch's current through the substrate resistor is invisible to
the footer by construction, so the weak latch under the 10 mA load showed
as about 50 mA of footer current at tt. The reference moved half a code
lower (section 10.3), and the same bench at tt then cut the latch in 306 ns,
with a trip of 29.3 mA after the search.

11 Bias
=======

The bias cell (``cells/bias.sp``) was built to feed the comparator, the OTA
and the driver, and was then taken out of the guard again (section 11.8),
so the shipped blocks keep their own resistor bias. The cell and its bench
remain, with their rows. An amplifier on an NMOS pair holds ``ref`` at ``vref``
through an NMOS pass device, so 1 uA flows in a 1.2 Mohm rppd. A PMOS mirror
of that current gives 2 uA into the driver's NMOS diode, and an NMOS mirror
sinks 2 uA from each of the PMOS diodes of the comparator and the OTA. With
no current, ``fb`` sits at vss and the amplifier drives the pass gate high,
so the loop needs no start-up branch.

11.1 Bias currents that followed the supply
-------------------------------------------
Each of the three cells had its own rppd from its diode to a rail, so its
current was (vdd - Vgs)/R. A scratch ngspice deck of the comparator's branch
(2200 um rppd under its 2 um x 2 um PMOS diode, tt, the kit's corner
libraries) gave 1.79, 2.04 and 2.29 uA at 3.0, 3.3 and 3.6 V, a change of
24 % over the supply range, and the driver's branch 23 %. The bias cell's
current follows the rppd corner and temperature instead, as the converter's
gain does. What is left over supply comes from the output resistance of the
mirrors, whose drains follow vdd.

The bias bench opens the loop with a series source between ``ref`` and
``fb``, which is a gate, so the break is exact. Its figures are given in the
following table (``signoff sim signoff/delis.toml bias --corner C`` at commit
eab6b73, schematic). The change is the largest of the three outputs from 3.0
to 3.6 V against the value at 3.3 V.

.. list-table::
   :header-rows: 1

   * - corner
     - driver source (uA)
     - comparator and OTA sinks (uA)
     - change over supply (%)
     - phase margin (deg)
     - unity gain (MHz)
   * - tt
     - 2.014
     - 2.078
     - 1.38
     - 80.5
     - 2.66
   * - ss_hot
     - 1.792
     - 1.834
     - 1.21
     - 81.6
     - 1.81
   * - ff_hot
     - 2.200
     - 2.278
     - 1.22
     - 78.7
     - 2.90
   * - ss_cold
     - 1.843
     - 1.892
     - 1.51
     - 82.0
     - 2.33

Scratch ngspice decks of the cell before its estimated wire loads were added
covered tt, ss with wcs passives and ff with bcs passives, each at -40, 27
and 125 C. At 3.3 V they gave 1.79 to 2.26 uA from the driver source, 1.84
to 2.34 uA from the sinks and 79.4 to 82.5 degrees of margin. At tt the sinks
moved from 2.10 uA at -40 C to 2.03 uA at 125 C.

11.2 Bias bench measures lost
-----------------------------
The first bias bench printed empty supply figures. The DC sweep from 3.0 to
3.6 V in 50 mV steps ended just short of 3.6 V in floating point, so the
measures at 3.6 V failed, and the placeholders that were to catch a failed
measure had been set before the sweep, in the plot of the operating point,
which the sweep's new plot does not see. The sweep now runs from 2.95 to
3.65 V, and the placeholders are set after each analysis.

11.3 Bench stand-in in the supply current
-----------------------------------------
The cell benches feed ``pbias`` from a stand-in in
``benches/include/bias.sp``, an ideal 2 uA source into an NMOS mirror sized
as the bias cell's, so the sink falls to zero at zero volts. Its first version
drew the reference from vdd, which added 2 uA that the comparator does not
draw to the comparator bench's quiescent current. The reference now runs from
vss. The driver's benches feed its diode from an ideal 2 uA source on vdd,
which the driver's own resistor drew before.

11.4 Cells on the new bias
--------------------------
The drawn comparator at tt (``signoff sim signoff/drawn.toml comparator
--corner tt``, extracted) gave these figures at commit 2c5d5a6, with its own
resistor, and at eab6b73, on the stand-in: hysteresis 17.65 and 17.81 mV,
offset -10.50 and -10.56 mV, delays at 10, 20 and 50 mV of 19.60, 14.64 and
9.84 ns against 19.36, 14.47 and 9.72 ns, crest excess 33.75 and 33.48 mV,
quiescent current 22.79 and 23.14 uA. The sense loop's margin is 84.87
degrees at 45 mA and 81.68 degrees at 150 mA at tt, and 85.06 and 81.93
degrees at ss_cold (``signoff sim signoff/delis.toml loop``). The drawn loop
row gives 84.87 degrees at tt.

The guard bench at tt (``signoff sim signoff/delis.toml guard --corner tt``)
cleared both events at eab6b73 as at 2c5d5a6. The calibration ended at code 7
in both, with a crest margin of 70.3 mV against 71.5 mV, a stop of 70.97 ns
against 72.28 ns and a recovery of 1.78 us against 1.79 us. At ff_hot and
ss_hot, at fba1a7f, it also cleared both events at code 7, with crest margins
of 80.3 and 64.2 mV, stops of 60.2 and 83.1 ns and recoveries of 1.55 and
2.21 us. These two corners were not run at 2c5d5a6 for comparison.

At ss_cold, at 4444451, the guard bench stopped with "timestep too small" at
49.5 us in the bench SCR's pnp, between the first and second events, as it
had at 45.79 us in an earlier run (section 6.8). The first event was cleared,
with a crest margin of 96.1 mV, a stop of 63.1 ns and a recovery of 2.04 us,
but the run gives no figure for the rows. The calibrated tap was 0.338 V,
one code above the 0.302 V of 2c5d5a6, whose run at ss_cold cleared both
events at code 7 with a crest margin of 64.7 mV. The stop, and the code that
moved at ss_cold, are open.

The idle bench at tt gave 46.63 uA against 43.06 uA at 2c5d5a6 (``signoff
sim signoff/delis.toml idle --corner tt``, limit 50 uA). The bias cell's own
branches (reference, amplifier tail and sink reference, about 2.8 uA) and the
2 % higher bias of the comparator and the OTA at tt account for the rise.

11.5 Driver benches and the power-up
------------------------------------
The switch deck of the model bench first fed the driver's diode from an ideal
2 uA source on vdd. That source holds its current at any supply, so the
power-up hold began timing at 1.59 V of supply, against 2.05 V with the
driver's own resistor at 2c5d5a6 (``signoff sim signoff/delis.toml model
--corner tt``, figure vdd_on_v). The switch and reclose benches now hold the
bias cell itself, and the switch deck gives 2.30 V. The deck ramps vref
with vdd over 2 us, and the bias currents are vref over the rppd, so early in
the ramp they lag what the resistor gave. With vref held at 1.2 V, a scratch
DC sweep at tt gave 90 % of the driver's current at 2.04 V of supply. When
vref rises with vdd, the power-up hold therefore starts about 0.25 V later in
the supply ramp than before.

The coarse deck of the same bench stopped with "timestep too small" at node
vdd. On the 2 uA stand-in it stopped at 29.0 us, in the repeated cuts after
the slow ramp's trip, with the 3 ns step limit that carried it at 2c5d5a6. On
the bias cell it stopped at 3.06 us, at the current step. The deck keeps the
stand-in, because it times no power-up, and a 2.5 ns step limit with KLU
carries it. The model bench at tt then gave a model agreement of 6.11 %
(4.35 % at 2c5d5a6, limit 20 %), 10 of 10 repeated events, a coarse trip of
58.83 mA and a coarse delay of 71.16 ns.

The reclose bench at tt (``signoff sim build/records/records.toml reclose
--corner tt``, with the records configuration of ``make reclose``) gave a
release ramp of 5.17 V/us against 5.10 V/us at 2c5d5a6, a recovery of
1.825 us against 1.834 us and an off-time of 0.987 us against 0.988 us.

11.6 Bias without vref
----------------------
Every bias current is zero until ``vref`` is up. A scratch transient of the
bias cell at ss, wcs and -40 C, with vdd ramped to 3.0 V in 2 us, reached
1.8 uA 0.84 us after the ramp and overshot to 1.98 uA. With ``vref`` 10 us
late the outputs stayed at zero until it rose. The guard therefore needs
``vref`` with ``vdd``, as the ladder's thresholds did already. No whole-circuit bench with
``vref`` late has been run.

11.7 Solver stops on the bias cell
----------------------------------
With the bias cell in the guard (commits f3feea6 to the removal), four
decks stopped with 'timestep too small' that had run before it. Each was rerun from its own deck with one
option changed at a time, and the change that carried it was kept.

.. list-table::
   :header-rows: 1

   * - deck
     - stop
     - tried
     - kept
   * - guard bench, ss_cold
     - 49.5 us, the SCR's pnp, between the events
     - relative tolerance 5e-4
     - relative tolerance 5e-4, as the trip bench (both events cleared,
       stop 92.6 ns)
   * - trip bench, ss_cold
     - 37.7 us, in the calibration
     - no KLU, a 5 ns step limit, relative tolerance 2.5e-4 (30.16, 30.38
       and 30.15 mA)
     - no KLU (``signoff sim`` at ss_cold 30.16 mA, at tt 29.27 mA)
   * - model bench, coarse deck, tt
     - 5.26 us, node vdd, then 29.1 us in the repeated cuts after the
       ramp's trip
     - no KLU, 2 ns and 1 ns step limits, the coarse bench's tolerances
       with and without KLU, and a ramp that drops back to 10 mA once the
       one-shot has started
     - the drop-back, the coarse bench's tolerances and no KLU (57.0 mA,
       68.6 ns)
   * - load bench, ss_cold
     - 2.44 us, node vdd, in the power-up
     - a shunt resistance, KLU, a 5 ns step limit, a 1e-16 F shunt
       capacitance, the guard bench's options, trapezoidal integration
     - trapezoidal integration (46.1 mV)

The load deck at ff, wcs passives and -40 C, a crossing outside sign-off,
stopped at 4.18 us with trapezoidal integration and with the guard bench's
options, and ran with the old options. It stands as a miss in the crossing
records.

11.8 Bias cell taken out of the guard
-------------------------------------
After the changes of section 11.7, the load bench on the bias cell still
stopped at node vdd in the power-up, at 3.70 us at tt with the guard bench's
options and at 2.15 us at tt with trapezoidal integration, at the driver's
final pull-down of the soft release. The mismatch seeds of the trip bench
had not been run on the bias cell at all. The comparator, the OTA, the
driver, their drawings and their benches were therefore returned to their
resistor bias of commit 635f2bf, where the guard, trip, coarse and
search-latch benches had run at the corners of sections 10.2 to 10.7, and
the guard and trip decks went back to their options of that commit. The
supply dependence of about 24 % (section 11.1) stays, and the wiring of the
bias cell stands in the pending list.

The load bench at tt then stopped at 3.56 us with its old options on the
resistor bias too, at the same pull-down, so that stop came with the coarse
pair and the two-stage comparator and not with the bias cell. Trapezoidal
integration (41.4 mV) and a 2 ns step limit (41.4 mV) both carried it, and
the bench now uses trapezoidal integration. The model's coarse deck with the
drop-back ramp stopped at 33.1 us with KLU at 3 ns, and ran at 2.5 ns with
the coarse bench's tolerances, with and without KLU (57.0 mA, 69.2 ns). It
keeps the default solver. The model's comparator deck then stopped at
1.10 us in the supply ramp, and runs with the coarse bench's tolerances
(switching points 0.3722 and 0.3547 V, delays 12.8 and 17.1 ns), as it did
with trapezoidal integration.

11.9 Trip seeds on the two-stage comparator
-------------------------------------------
``make mismatch`` at commit 5d7fb48 ran the 20 seeds of the trip bench at tt
at a relative tolerance of 5e-4 with KLU. Sixteen ran to the end, with
calibrated trips of 28.19 to 31.28 mA, and seeds 1, 10, 13 and 20 stopped
with 'timestep too small', seed 1 at 10.56 us after the raw stair stepped
back, the others at 37.0 to 42.4 us in the calibration. The four were rerun
from their own decks. Without KLU, seeds 1, 10 and 20 stopped again, a 5 ns
step limit stopped seeds 10 and 20, and trapezoidal integration stopped
seeds 1, 10 and 20, while seed 13 ran with the first two. At a relative
tolerance of 1e-3 with KLU, as in the guard bench, seeds 1, 10 and 20 ran to
the end (29.25, 31.28 and 31.54 mA), and the trip bench was set to 1e-3 at
commit 8708b39 without rerunning the other seeds. In the clean-clone CI run
of commit 2a6100c that setting stopped the nominal runs at tt (10.56 us) and
ss_cold (31.9 us) and 14 of the 20 tt seeds, at 10.6 to 55.7 us, so
the trip bench went back to 5e-4 with KLU, where the four nominal corners
ran to the end (sections 10.3 to 10.7) and 16 of the 20 tt seeds did. The
stops follow the comparator's flips (the raw stair's step back and the
calibration's trials), and no solver setting tried carries every seed. The
threshold rows with seeds are therefore not met at this commit.
