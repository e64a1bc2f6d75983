.. ----------------------------------------------------------------------------
.. design_review.rst    review findings of the plan and their fixes
.. ----------------------------------------------------------------------------

======================
DELIS design review
======================

1 Findings
==========

The plan was read against the specification by readings that had no part in
it, before any design work. Each reading worked concrete cases by hand and
reported only faults that it could show with a failing case. A second reading
of the plan added case S1. Nothing in either review was simulated. The table
below gives each finding with the fix taken and the bench or run that covers
it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single current-limited gate pull-down, sized for 3 V/us through the
       header's own overlap, leaves 0.8 to 1.9 us of dead time and a triode
       tail of up to 3.4 us, so recovery takes 5.3 to 8.4 us at ss.
     - serious
     - Three-step release in the driver: a fast pull to a replica level set
       by one header unit, a 10 uA ramp into a 1.8 pF cmim Miller capacitor,
       and a strong pull-down once the gate leaves the Miller plateau.
     - reclose bench at tt, ss_cold, ss_hot and ff_hot (section 4); recovery
       and function rows of the guard bench at every corner
   * - R2
     - With no workload no trial trips, the search ends at code 0 and the
       result (code 3) trips below 18 mA, yet done rises. The old fail exit to
       code 31 trips above 45 mA.
     - serious
     - A search with no trip sets fail and keeps code 16 with mask 0. Code 31
       is used only when code 31 or the final trial trips. The trip bench
       calibrates under the boot workload with the 1 nF domain.
     - Icarus testbench cases "no trip" and "every code trips"; threshold
       rows at every corner and over 20 seeds
   * - R3
     - With vdd up and vdd_core at 0 each cross-coupled shifter is in an
       arbitrary state, so mask can read 1 and two select lines can both be
       high.
     - serious
     - Each level shifter has ratioed keepers that set the reset pattern
       (code 16, mask 0) during the vdd ramp, and the driver qualifies mask
       with a vdd_core-present detector.
     - powerup bench at ss_cold and ff_hot (section 4)
   * - R4
     - A fixed 20-cycle wait can read a stale trip from the previous trial,
       which in the final trial sends the result to code 31.
     - moderate
     - Each trial waits at least 16 cycles and then until the synchronised
       trip has been low for 4 cycles; 30 cycles count as a trip.
     - Icarus testbench case with a 1.7 us stale trip before every code
       change; guard bench calibration at ss_hot
   * - R5
     - A 60 ns filter plus the rest of the path puts the boot crest near
       21 mA and the calibrated trip near 22.2 mA at ss_hot.
     - moderate
     - 40 ns filter; the whole sense path is held near 80 ns.
     - threshold and threshold_mismatch rows
   * - R6
     - A flat extraction with 2000 footer fingers makes the guard and trip
       runs 20 to 50 minutes long.
     - moderate
     - One trip run on the extracted core is timed before the layout key is
       set; the footer may be drawn as a few multi-finger devices.
     - the extracted footer's fingers are merged before simulation (design
       notes 7.1); run times in the README
   * - R7
     - With the OTA input wells at their sources the output-side input device
       falls into triode with its gate near 0 V.
     - note
     - The input pair's wells go to vdd.
     - loop bench at every corner
   * - R8
     - A bench SCR with silicon-like temperature behaviour does not latch at
       -40 C and 3.0 V once its emitter resistance keeps 3.6 V under 150 mA.
     - moderate
     - The latched current is held at tt across supply, a separate row asks
       for a latch at every corner, and the on-resistance sits outside the
       regenerative loop.
     - scr_latched and scr_latches rows of the scr bench
   * - S1
     - After a cut at ff_hot the domain resumes its workload while the header
       recloses. 8 mA of inrush on top of the workload's filtered crest
       exceeds the two or three steps of margin, so the guard trips again
       without end.
     - serious
     - The converter lowers its gain to 0.75 while the driver's reclose
       signal is high, so the threshold rises by a third during the release
       and stays below 45 mA.
     - own rows recovery_busy and reclose_busy (third event of the guard
       bench, with the boot workload running) at every corner; reclose bench
       with the workload at the four corners

2 Review of the first cut
=========================

The first cut, every block on transistors with estimated wire loads, was
read as netlists and waveforms and its benches were rerun in a fresh clone.
The table gives each finding, the fix taken here and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The guard bench at ss_cold took 16.5 minutes alone and timed out in a
       clean-clone CI, against about 9 minutes at the other corners.
     - serious
     - ``rshunt=1e12`` against the slow cold factoring (design notes 6.6),
       Gear at ``reltol=1e-3``, shorter schedules with every event, the
       calibration and the 100 workload cycles kept, and the extracted
       fingers merged (7.1).
     - bench times per corner in the README
   * - F2
     - The SCR was triggered into the p-substrate, whose resistor returned
       to vss_dom, so the trigger current itself passed the footer.
     - serious
     - The substrate resistor returns to bench ground. The scr bench and the
       guard's second event draw a pulse out of the n-well into a source at
       bench ground behind 150 ohm, with no current between pulses (4.4,
       4.5). The guard bench prints the SCR's own current before each cut.
     - scr_latched and scr_latches rows; own row event_latched at every
       corner
   * - F3
     - The margin between the boot workload's crest at the comparator and the
       calibrated tap was about 35 mV at tt and was shown nowhere.
     - moderate
     - The guard and trip benches print the crest margin.
     - own row crest_margin at every corner; mismatch run at ss_hot and
       ff_hot; margins table in the README
   * - F4
     - During the off-time the domain swings to about -0.35 V at tt, because
       the bench SCR's stored charge keeps conducting. A real domain's n-well
       diodes clamp it near -0.6 V.
     - note
     - A bench property, stated in the datasheet.
     - datasheet, section 9 (limits); the model holds its domain at 0 V
   * - F5
     - The loop bench's comment named a 1 nF domain while the bench placed
       10 pF.
     - note
     - The loop bench carries the 1 nF domain of the guard.
     - loop bench
   * - F6
     - With vdd_core and reset ahead of vdd the trip flag read 1 while vdd
       was down, and the calibration ended at code 27 (50.4 mA at tt) with
       done 1 and fail 0.
     - serious
     - The trip flag reads 0 without vdd, and the logic starts its search
       only once the guard reports itself armed.
     - Icarus testbench case; own row core_first_trip with vdd_core and
       reset 3 and 7 us ahead of vdd at every corner

3 Review of the drawn core, the model and the flow
==================================================

The third review read the drawn core, the model and the flow at commit
039058a, with its benches rerun. The table gives its findings, the fix taken
here and what covers each. G4 and G5 are left for the drawing of the whole
guard.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The threshold rows read the load at the first rise of the trip flag
       on a 4 mA/us ramp, which reads about 0.5 mA above the static trip,
       and the guard hiccupped through the ramp. Seed 2 at tt was never
       measured, and the ss_hot seeds were not in sign-off.
     - serious
     - The trip, core-first and search-latch benches hold the header on
       with a bench-forced mask while the trip flag runs, locate the trip
       with a fast ramp, step back 6 mA and climb in DC steps of 0.25 mA
       held 0.4 us each (design notes 9.1, 9.2). The figure is the load at
       the first step that raises the flag, less half a step.
     - threshold, threshold_mismatch and threshold_uncalibrated rows; own
       row threshold_mismatch_ss_hot (20 seeds at ss_hot); measure tests of
       ``tests/measure``
   * - G2
     - The comparator needed 44 to 68 ns at 12 mV overdrive, so the
       calibration kept a code about two codes below the workload's crest,
       and the two added codes put the tap at the crest (crest margin down
       to -5.6 mV).
     - serious
     - A four-stage comparator with resistor-loaded preamplifiers and a
       steered hysteresis current (design notes 2.5 to 2.10). Its drawing
       still carries 15 to 33 fF of wiring a node, and a compact drawing
       that resolves the crest 14 mV past the tap was set aside because
       its flip stopped the benches (2.11, 2.12). The check trial repeats
       the kept code before the margin is added.
     - own rows crest_margin (every corner) and
       crest_margin_mismatch_ss_hot (20 seeds); comparator bench
       (crest_excess_mv); ``make mismatch`` and ``make drift``
   * - G3
     - A latch that began while mask was high was not cut, and the search
       ended at code 31 with fail set. A single glitch in one watch window
       could leave a code up to 16 too high with fail clear.
     - serious
     - A coarse trip in the driver on the unfiltered sense current, about
       68 mA at tt, that mask cannot hold off. A real cut takes armed low,
       and the controller abandons the search, waits for the guard and
       searches again. A check trial and a final trial catch a spurious
       trip, and a clean check or a tripping final trial starts the search
       again, at most twice.
     - own rows search_latch_stop and search_latch_trip (n-well trigger
       8 us into the search, every corner); own rows coarse_trip,
       coarse_cut and coarse_quiet; latch and glitch cases of the logic
       bench around the model; spurious-trip cases of the Icarus
       testbench; planted faults wide_coarse_leg and restart_keeps_bits
   * - G4
     - The footer's Metal3 straps are in no simulated view, an error of
       order 10 % in the sense ratio.
     - moderate
     - Left for the drawing of the whole guard.
     - signoff/pending
   * - G5
     - The ladder, driver and level shifters are schematic, so every guard
       row is judged on the schematic with estimated wires.
     - note
     - Left for the drawing of the whole guard.
     - signoff labels of the guard rows

4 Review of the threshold with margin
=====================================

The fourth review read the landing of commit b272aff and reran its CI in a
fresh clone, with a weaker bench SCR card in the search-latch bench. The
table gives its findings, the fix taken here and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The comparator had three pair stages, a fourth gain stage and an
       inverter on rhigh loads, not the two-stage block of the guard.
     - serious
     - Two gain stages and an output inverter on rppd loads, with the
       hysteresis switched in once the first stage has tripped, so the
       rising point stays at the tap (design notes 10.2). The cell is
       redrawn, and its bench drives it through the tap's 100 kohm and the
       filter's 40 kohm and 1 pF.
     - comparator bench at every corner (delays at 10, 20 and 50 mV,
       hysteresis, crest excess); own row comparator_hysteresis on the
       extracted view in ``signoff/drawn.toml``
   * - H2
     - The coarse trip ran from 53.9 to 85.1 mA over the corners, and a
       70 mA latch at ff_hot in the search was cut only after 32 us.
     - serious
     - A PMOS pair in the driver compares vsense with a fixed point of the
       ladder half a code below tap 15, so the coarse threshold follows the
       converter's gain (design notes 10.3). A weak bench SCR card latches
       at 60 to 70 mA with the header closed, and the search-latch bench
       runs it at every corner (design notes 10.5, 10.7).
     - own rows coarse_trip (50 to 65 mA), coarse_quiet, scr_weak_latched
       and search_latch_stop; planted fault coarse_wrong_tap
   * - H3
     - The calibrated trip sat 0.21 mA above the 22 mA floor over the
       ss_hot seeds, because two codes were only 2.5 mA there, and the
       comparator's and driver's biases followed vdd.
     - serious
     - The converter's gain is 10 mV/mA and the ladder's code 36 mV, so two
       codes are about 7 mA (design notes 10.1). A bias cell that holds vref
       across an rppd resistor is built, but it is not yet wired to the
       comparator, OTA and driver, whose decks stopped in the simulator with
       it (design notes 11.7, 11.8). The wiring stands in the pending list.
     - own rows calibrated_trip_band and calibrated_trip_band_mismatch_ss_hot
       (24 to 40 mA), the bias bench's rows on the cell alone; ``make
       mismatch`` at tt
   * - H4
     - Three failure exits left code 31, whose trip lies above 45 mA, and
       the datasheet did not say what the host must do with fail.
     - moderate
     - Every failure exit leaves code 10, the reset code, and settles at it
       before mask falls (design notes 9.12). The datasheet gives each
       exit's code, its trip and the host's action, and the current that
       the footer cannot see.
     - logic bench cases for each exit (``tests/logic.sh``)
   * - H5
     - The datasheet described earlier circuits and an earlier run.
     - moderate
     - The README takes its figures from the clean-clone CI run of commit
       2a6100c where that run gave them, and names the ``signoff sim`` runs
       that stand in elsewhere. The plots are rerun on the shipped cells.
       The datasheet's figures and the crossings are not yet redone, and
       stand in the pending list.
     - the runs named in each document
   * - H6
     - CI took 46 min, and the sense loop margin did not cover the latch
       range.
     - note
     - The loop bench also runs at 100 and 150 mA. The bench times are
       recorded in the README. CI is not shortened, and its time stands in
       the pending list.
     - own row sense_loop_margin_latch; bench-time table
   * - H7
     - The datasheet gave the earlier circuit's calibrated trip as the
       guard's.
     - moderate
     - Table 4.2 and section 9 give the shipped cells' trip and seeds, each
       with its run, and name the model defaults the earlier circuit's.
     - the runs named there

5 Recorded runs
===============

Most records below were made on earlier circuits, and each names its
commit. For this landing, ``make crossings`` ran at commit f3feea6, with the
bias cell wired in, so its figures are not those of the shipped cells. Of
its 28 runs, 24 met their rows or had none. The misses were the quiescent
current at ff_hot_low (50.6 uA, whose limit applies at typical only), the
load bench at ss_cold, which stopped in the supply ramp (section 11.7 of the
design notes), and the weak SCR card at ss_cold (86.0 mA) and ff_wcs_cold
(89.7 mA), which cannot latch below its holding current at -40 C. ``make
mismatch`` ran the 20 tt seeds on the shipped cells at the trip bench's old
tolerance, with 16 ending at 28.19 to 31.28 mA and four stopping in the
simulator (design notes 11.9), and was stopped before its ss_hot and ff_hot
seeds. ``make plots`` ran at commit 2a6100c on the shipped cells, and the
datasheet's PNGs are its output. ``make drift``, ``make reclose`` and ``make
powerup`` were not rerun. These reruns stand in the pending list.

The reclose and powerup benches have no rows. ``make reclose`` and
``make powerup`` run them and write their figures to ``build/records``. The
figures below are from the schematic.

The reclose bench drives the driver and header alone, with the 1 nF domain, a
10 mA load and a 100 to 135 mA stand-in latch during the cut. Recovery is
counted from the trip flag to the domain at 95% of vdd. The last column is the
peak header current during the release with the boot workload running
(``workload=1``), against about 50 mA once settled. These figures are from
``make reclose`` at commit 82fc1d9.

.. list-table::
   :header-rows: 1

   * - corner
     - cut (ns)
     - off-time (us)
     - dead time (ns)
     - ramp (V/us)
     - recovery (us)
     - inrush (mA)
     - peak with workload (mA)
   * - tt
     - 1.97
     - 0.98
     - 89
     - 4.69
     - 1.92
     - 4.78
     - 49.7
   * - ss_cold
     - 2.05
     - 1.13
     - 124
     - 3.41
     - 2.31
     - 3.47
     - 55.6
   * - ss_hot
     - 2.91
     - 1.23
     - 138
     - 3.39
     - 2.50
     - 3.49
     - 48.6
   * - ff_hot
     - 2.10
     - 0.88
     - 38
     - 6.33
     - 1.62
     - 6.47
     - 50.8

The powerup bench holds vdd_core at 0 for 15 us while vdd ramps, and triggers
the SCR at 10 us, so the guard runs on the unpowered reset pattern of its level
shifters alone. Recovery is counted here from the cut, because the trip flag
has no supply. The after column is the header current once the domain is back,
which is the 10 mA load alone when the SCR has let go. These figures are from
``make powerup`` at commit 82fc1d9 with the Makefile's powerup recipe mended
(the circuits and benches unchanged).

.. list-table::
   :header-rows: 1

   * - corner
     - shifter outputs off their rail
     - cut (ns)
     - recovery (us)
     - after (mA)
   * - ss_cold
     - 0
     - 49.4
     - 2.36
     - 10.0
   * - ff_hot
     - 0
     - 35.5
     - 1.54
     - 10.1

Crossed corners
---------------

``make crossings`` runs the short benches once, with no mismatch, at the
crossings of the specification's ranges. ss_cold is the slow and cold corner
of the sign-off (ss, -40 C, 3.0 V, wcs passives). The other three are added
in ``build/records/crossings.toml`` as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - temperature (C)
     - vdd (V)
     - vdd_core (V)
     - res, cap and hbt
   * - ff_hot_low
     - ff
     - 125
     - 3.0
     - 1.08
     - bcs
   * - ss_bcs_hot
     - ss
     - 125
     - 3.0
     - 1.08
     - bcs
   * - ff_wcs_cold
     - ff
     - -40
     - 3.6
     - 1.32
     - wcs

The run at commit 8ccfe6e (footer, OTA, converter, comparator and header
extracted, the rest schematic) stopped three benches at ff_wcs_cold with
"timestep too small" during the supply ramp: idle, load and the scr case at
3.0 V. The idle bench then got a 10 ns step limit and the load and scr benches
``rshunt=1e12``, and those three benches passed at ff_wcs_cold. The shunt then
stopped the load bench at tt in the sign-off run, so the load bench went back
to its earlier form, which still stopped at ff_wcs_cold. With tighter
absolute tolerances (``abstol=1e-11``, ``vntol=1e-5``) it passes at
ff_wcs_cold with 28.1 mV, and at tt, ss_cold, ss_hot, ff_hot and the other
two crossings with the drops it had before (design notes 6.9). The other corners of the changed benches were not rerun
here, but ``signoff run`` holds them at the four sign-off corners. The figures
of the table are from these runs. The scr bench's holding voltage, a stretch
row, fell to 0.94 V at both hot crossings, which is a property of the bench
SCR's cards at 125 C.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
   * - quiescent (uA)
     - 20.6
     - 26.7
     - 24.3
     - 28.5
   * - normal drop at 10 mA (mV)
     - 46.1
     - 47.8
     - 66.3
     - 28.1
   * - sense loop margin, worst of 2, 10 and 45 mA (deg)
     - 85.1
     - 84.1
     - 83.7
     - 85.8
   * - comparator hysteresis (mV)
     - 19.7
     - 11.0
     - 14.8
     - 16.6
   * - comparator delay, 12 mV past its switching point (ns)
     - 61.5
     - 54.1
     - 67.8
     - 43.9
   * - SCR latched at 3.0 and 3.6 V (mA)
     - 99.2, 127.3
     - 111.4, 141.1
     - 101.6, 128.8
     - 106.9, 137.2
   * - SCR holding (V, stretch 1.7 to 2.1)
     - 2.08
     - 0.94
     - 0.95
     - 2.07
   * - reclose off-time (us)
     - 1.13
     - 0.89
     - 0.89
     - 1.07
   * - reclose ramp (V/us)
     - 3.67
     - 5.47
     - 5.22
     - 4.94
   * - reclose recovery (us)
     - 2.20
     - 1.64
     - 1.71
     - 1.96
   * - powerup cut with vdd_core at 0 (ns)
     - 71.4
     - 51.4
     - 56.5
     - 60.1
   * - powerup recovery from the cut (us)
     - 2.22
     - 1.57
     - 1.65
     - 1.94

Apart from the load bench's stop at ff_wcs_cold, no block stopped working at
a crossing, and every row held that these benches measure, the scr holding
stretch row aside. The powerup bench found
no shifter output off its rail at any crossing.

Mismatch of the trip
--------------------

The clean-clone run of commit ed32f8a ran the trip bench with the 20 fixed
seeds of the sign-off at tt and at ss_hot, on the drawn core. Every seed ran
to the end and met the threshold row. The crest margin is the calibrated tap
minus the boot workload's crest at the comparator input.

.. list-table::
   :header-rows: 1

   * - corner
     - calibrated trip (mA)
     - trip at code 16 (mA)
     - calibrated code
     - crest margin (mV)
   * - tt
     - 24.24 to 25.67
     - 27.28 to 40.28
     - 5 to 14
     - 31.9 to 72.3
   * - ss_hot
     - 22.21 to 23.24
     - 26.59 to 34.67
     - 7 to 13
     - 33.0 to 69.6

The 20 seeds at ff_hot (``make mismatch MISMATCH=ff_hot``) were not run for
this design. A first try ran together with ``make drift``, and the two
targets wrote build/records/records.toml at once and left it unreadable, so
neither ran. The file is now written to a temporary name and moved.

Drift of the calibrated code
----------------------------

``make drift`` in the clean clone of commit ed32f8a ran the boot workload for
100 cycles with a fixed code taken from a trip bench at another corner. The
trip bench calibrated to code 10 at ss_cold and at tt. Code 10 at ss_hot and
code 10 at ff_hot each gave no header opening in the 100 cycles
(``build/records/drift.txt``).
