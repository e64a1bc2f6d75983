.. ----------------------------------------------------------------------------
.. datasheet.rst    DELIS latch-up guard datasheet
.. ----------------------------------------------------------------------------

=========================================
DELIS latch-up current self-stop guard
=========================================

1 Description
=============

DELIS guards a 3.3 V interface domain against latch-up on IHP SG13G2. The
domain is fed through a PMOS header from ``vdd`` and returns to ``vss``
through an NMOS footer. Sense fingers beside the footer's main fingers carry
one thousandth of the domain current. When a parasitic SCR latches and the
filtered sense current crosses a calibrated threshold, the guard opens the
header within about 100 ns, holds it open for about 1 us while the 1 nF
domain capacitor discharges into the SCR, and then recloses it softly. The
SCR loses its holding current while the header is open, so the domain comes
back without any action from the host. A latch that persists is cut again
on every reclose.

At boot a small controller in the 1.2 V logic (``rtl/calibration.sv``)
searches the lowest threshold code that does not trip on the domain's own
switching current, adds two codes and holds the result. The threshold then
sits just above the domain's normal activity. During the search mask holds
the header on, and a coarse trip in the driver cuts a latch all the same. It
compares the same filtered sense voltage with a fixed point of the ladder, so
it fires near 57 mA of domain current at tt whatever the code.

2 Block diagram
===============

The signal path is drawn below. Every analog block is a SPICE subcircuit of
its own on the kit's sg13_hv devices, rppd resistors and cmim capacitors.
The drawing leaves out one connection. The driver's coarse pair also takes
``vsense`` and the ladder's coarse point ``vcoarse``.

::

  vdd ──┬──────────────────────────────────────────────────────────────┐
        │                                                              │
      header ◄── gate ── driver ◄── cmp ── comparator ◄── vth ── ladder ◄── vref
        │                │  │ └── reclose ──┐   ▲                    ▲
     vdd_dom      mask ──┘  └── trip        │   │ vsense             │ sel, sel_b
     domain, 1 nF                │          ▼   │                    │
     vss_dom ──┐                 ▼        converter ◄── isense   level shifters
               │        calibration logic                │           ▲
             footer ── sense ── ota + pass device ───────┘           │
               │                       └──────────── code[4:0], mask ┘
  vss ─────────┘

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - block
     - function
   * - footer
     - 2000 main and 2 sense fingers of sg13_hv_nmos, gates at ``vdd``
   * - ota
     - holds the sense drain at the footer drain through an NMOS pass device
   * - converter
     - mirrors the sense current 1:1 into a 10 kohm rppd (10 mV per mA of
       domain current) and filters it through 30 kohm and 1 pF (40 ns). A
       shunt lowers the gain to 0.75 from the cut to the final pull-down.
   * - ladder
     - rppd string from ``vref`` with 32 taps at 0.05 V + k x 36 mV and a
       five-level NMOS tree decoder. A fixed coarse point half a code below
       tap 15 (0.572 V) feeds the driver.
   * - comparator
     - PMOS input pair at 8 uA on rppd loads, a second PMOS pair at 5 uA
       with NMOS mirror loads, and an output inverter. About 1.2 uA is
       switched into the first stage once the comparator has tripped, which
       places the hysteresis below the rising point.
   * - driver
     - gate pull-up, RC one-shot of about 1 us, three-step soft release,
       mask qualification, coarse trip, and trip and armed flags on
       ``vdd_core``. The coarse trip is a PMOS pair that compares
       ``vsense`` with the ladder's coarse point and lifts mask.
   * - header
     - 18 units of 100 um sg13_hv_pmos and one diode-connected replica unit
   * - level_shifter
     - 1.2 V to ``vdd``, settles to code 10 and mask 0 without ``vdd_core``

3 Pins
======

The pins of the top cell ``delis`` are listed below. Logic levels at 1.2 V
are those of the calibration controller.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 50

   * - pin
     - direction
     - level
     - function
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
     - interface supply
   * - ``vss``
     - supply
     - 0 V
     - ground
   * - ``vdd_dom``
     - output
     - ``vdd``
     - guarded domain supply, header drain
   * - ``vss_dom``
     - input
     - near 0 V
     - guarded domain ground, footer drain
   * - ``vref``
     - input
     - 1.2 V
     - reference of the threshold ladder
   * - ``vdd_core``
     - supply
     - 1.08 to 1.32 V
     - logic supply of the level shifters and flags
   * - ``code4`` to ``code0``
     - input
     - 1.2 V
     - threshold code, 0 is the lowest threshold
   * - ``mask``
     - input
     - 1.2 V
     - 1 holds the header on, except after a coarse trip; the one-shot and
       the trip flag still run
   * - ``trip``
     - output
     - 1.2 V
     - 1 while the one-shot holds the header off; 0 without ``vdd``
   * - ``armed``
     - output
     - 1.2 V
     - 1 once the header is fully on (or masked on); 0 from a real cut to
       the end of its soft release, and without ``vdd``

The controller's own pins are listed below. It runs from the 10 MHz chip
clock with an asynchronous active-low reset.

.. list-table::
   :header-rows: 1
   :widths: 16 12 58

   * - pin
     - direction
     - function
   * - ``clk``
     - input
     - 10 MHz clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - ``trip``, ``armed``
     - input
     - flags of the guard, each through two flip-flops
   * - ``code[4:0]``, ``mask``
     - output
     - to the guard's level shifters (after reset: code 10, mask 0)
   * - ``done``
     - output
     - 1 once the calibration has ended, with or without success
   * - ``fail``
     - output
     - 1 when the calibration found no usable code (section 5)

4 Electrical characteristics
============================

4.1 Conditions and sources
--------------------------

The corners are those of the specification:

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 14 14

   * - corner
     - process
     - ``vdd``
     - temperature
     - ``vdd_core``
     - resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - 1.2 V
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - 1.08 V
     - wcs
   * - ss_hot
     - ss
     - 3.0 V
     - 125 C
     - 1.08 V
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 125 C
     - 1.32 V
     - bcs

``vref`` is 1.2 V at every corner. Every figure in 4.2 to 4.4 is from
``signoff run signoff/delis.toml`` in the clean-clone CI run of commit
ed32f8a (core-first with vdd 7 us late at ss_cold and ss_hot from ``signoff
sim`` at bcfaaa4). Those commits predate the current
threshold chain, comparator and coarse trip, so the figures are
those of the earlier circuit, and rows added since, or whose condition has
changed, carry no figure. The calibrated trip of 4.2 and the seed figures
under its table are the exception. They are of the shipped cells, from the
runs named there. The benches run on transistors: the footer, OTA,
converter, comparator and header from their extracted layouts (capacitance
only, fingers merged), and the ladder, the driver and the
level shifters from the schematic with estimated wire loads. signoff labels
such mixed figures "on the schematic". The calibration logic runs as RTL in
Icarus inside ngspice. Each figure is from the named bench of
``benches/``. The plots are drawn by ``make plots`` from the plot benches of
``benches/plots`` at tt, on the same views; the committed PNGs are from its
run at commit 27e9eb5.

4.2 Guard
---------

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 8 8 8 8 8 8

   * - parameter
     - condition
     - limit
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - bench
   * - latch events cut and recovered
     - two events after calibration
     - at least 2
     - events
     - 2
     - 2
     - 2
     - 2
     - guard
   * - latch stop
     - trigger to header current below 1 mA, 10 mA load
     - at most 1000 (stretch 300)
     - ns
     - 74.8
     - 95.2
     - 89.8
     - 59.0
     - guard
   * - recovery
     - trip to domain at 95 % of vdd
     - at most 5
     - us
     - 1.83
     - 2.28
     - 2.40
     - 1.49
     - guard
   * - recovery with the workload running
     - as above, boot workload on
     - at most 5
     - us
     - 1.87
     - 2.35
     - 2.47
     - 1.51
     - guard
   * - trips after the reclose
     - reclose onto the boot workload
     - at most 0
     - trips
     - 0
     - 0
     - 0
     - 0
     - guard
   * - false openings
     - 100 cycles of the boot workload after calibration
     - at most 0
     - openings
     - 0
     - 0
     - 0
     - 0
     - guard
   * - SCR current before the cut
     - least of three events
     - at least 60
     - mA
     - 87.1
     - 62.0
     - 77.6
     - 114.0
     - guard
   * - crest margin
     - calibrated tap less the workload's crest at the comparator
     - at least 27
     - mV
     - 55.7
     - 42.8
     - 48.8
     - 39.9
     - guard
   * - drop
     - header and footer at 10 mA DC
     - at most 120
     - mV
     - 41.4
     - 46.1
     - 66.3
     - 41.7
     - load
   * - trip current, calibrated
     - static, after calibration, header masked, DC steps of 0.25 mA
       (ss_hot from the clean-clone CI run of 2a6100c, the other corners
       from ``signoff sim`` at 2c5d5a6)
     - 22 to 45
     - mA
     - 29.31
     - 26.96
     - 26.36
     - 31.52
     - trip
   * - trip current, vdd_core first
     - vdd_core and reset 3 and 7 us ahead of vdd
     - 22 to 45
     - mA
     - 25.2
     - 23.5
     - 23.0
     - 25.7
     - core_first
   * - trip current, reset code 10
     - before calibration, also the fallback code
     - reported
     - mA
     -
     -
     -
     -
     - trip
   * - trip current, design band
     - as the calibrated trip, and over 20 seeds at ss_hot
     - 24 to 40
     - mA
     -
     -
     -
     -
     - trip
   * - quiescent current
     - zero domain load
     - at most 50
     - uA
     - 41.1
     -
     -
     -
     - idle
   * - sense loop phase margin
     - 2, 10 and 45 mA domain current
     - at least 45
     - deg
     - 84.9
     - 85.1
     - 84.5
     - 84.7
     - loop
   * - sense loop phase margin, latch
     - 100 and 150 mA domain current
     - at least 45
     - deg
     -
     -
     -
     -
     - loop
   * - coarse trip
     - first cut of a slow load ramp, code 31, mask 1
     - 50 to 65
     - mA
     -
     -
     -
     -
     - coarse
   * - coarse cut
     - step from 10 to 100 mA, mask 1, to header current below 1 mA
     - at most 1000
     - ns
     -
     -
     -
     -
     - coarse
   * - coarse cuts on the workload
     - 100 cycles of the boot workload, code 0, mask 1
     - at most 0
     - cuts
     -
     -
     -
     -
     - coarse
   * - latch stop in the search
     - weak SCR card triggered 8 us into the calibration search
     - at most 1000
     - ns
     -
     -
     -
     -
     - search_latch
   * - trip current after that search
     - static, at the code the search ends with
     - 22 to 45
     - mA
     -
     -
     -
     -
     - search_latch

Of the 20 fixed mismatch seeds of the trip bench at tt (``make mismatch``
at commit 5d7fb48), 16 gave a calibrated trip of 28.19 to 31.28 mA, and
seeds 1, 10, 13 and 20 stopped in the simulator before their figure.

The coarse trip is a fixed voltage, the ladder's coarse point of 0.572 V,
over the same sense gain as the calibrated trip, so it follows the converter
and not the code. The search-latch bench triggers the weak bench SCR card
(section 4.3) 8 us into the search, which leaves the latch just above the
coarse trip with the 10 mA load.

The static trip against the code, at tt, from DC sweeps of the sense path
and of the ladder taps (``make plots``; the comparator's offset and
hysteresis are not included):

.. image:: threshold.png
   :width: 100%

The drop across the header and the footer against the domain current, DC at
tt (``make plots``):

.. image:: drop.png
   :width: 100%

4.3 Bench SCR
-------------

The benches' SCR (``benches/include/scr.sp``) stands in for the parasitic
one: a vertical pnp and a lateral npn on Gummel-Poon cards of the bench's
own, with 15 ohm well and 25 ohm substrate resistors, triggered by a current
pulse out of its n-well. The substrate resistor returns to a substrate tie
at bench ground, not through the footer. A weak card (``bench_scr_weak``)
differs only in its anode resistor, which follows ``vdd`` and temperature so
that the latched current stays at 60 to 70 mA. At -40 C it cannot latch
below its holding current of about 78 mA (design notes, section 10.5), so
its row leaves out ss_cold, which stands in ``signoff/pending``. The SCR's
figures are conditions of the guard's figures, not properties of the guard.

.. list-table::
   :header-rows: 1
   :widths: 36 16 10 38

   * - parameter
     - limit
     - unit
     - figure
   * - current latched, header held closed
     - 60 to 150
     - mA
     - 105.7 at 3.0 V and 135.0 at 3.6 V, tt
   * - current latched at every corner
     - at least 60
     - mA
     - 120.3 tt, 99.2 ss_cold, 101.6 ss_hot, 141.1 ff_hot
   * - holding voltage (stretch)
     - 1.7 to 2.1
     - V
     - 1.62 at tt, missed
   * - weak card current latched, header held closed, tt, ss_hot and
       ff_hot
     - 60 to 70
     - mA
     -

4.4 Model, logic and flow
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 44 16 12 28

   * - parameter
     - limit
     - figure
     - source
   * - model trip time against the transistors, tt
     - at most 20 %
     - 0.28 % (b3d8fca)
     - model bench (section 8)
   * - repeated latch events cleared by the model
     - at least 10
     - 10
     - model bench
   * - failures of the calibration benches
     - at most 0
     - 0
     - logic bench, around a behavioural guard and around the model
   * - outputs unknown after reset
     - at most 0
     - 0
     - logic bench
   * - route violations
     - at most 0
     - 0
     - flow bench (section 7.2)
   * - worst setup or hold slack, slow, 5 % derate
     - at least 0
     - 0.33 ns
     - flow bench
   * - worst setup or hold slack, fast, 5 % derate
     - at least 0
     - 0.11 ns
     - flow bench

5 Calibration sequence
======================

After reset the controller drives code 10 with mask 0, the same pattern
that the level shifters settle to without ``vdd_core``. It waits until the
guard reports itself armed, so a power-up hold of the one-shot is never read
as a trip. It then sets mask to 1, which holds the header on whatever the
comparator does, and runs a successive approximation over the five code
bits from code 16 while the domain runs its boot workload (10 mA DC and
40 mA pulses of 20 ns every 100 ns).

Each trial sets the code and waits at least 16 clock cycles, and then until
the synchronised trip has been low for four cycles. A wait that reaches 30
cycles counts as a trip. The trial then watches ten cycles, that is ten
workload pulses, and a trial that sees a trip keeps its bit. After the five
bits a check trial repeats the highest code that tripped, and it must trip
again. The result is that code plus three (the lowest clean code plus two),
at most 31. A final trial at the result must stay clean before mask returns
to 0 and done rises. Mask falls only while the one-shot is idle, so
unmasking never moves the header. The calibration takes at most 24 us from
armed.

A single spurious trip can only add a kept bit, and the code kept then no
longer trips, so a clean check trial, or a final trial that trips, starts
the search again from the top bit. A latch during the search is cut by the
driver's coarse trip, which mask cannot hold off, once the footer carries
more than about 57 mA at tt, and a real cut takes ``armed`` low. The controller then abandons the search, sets code 31 and
waits up to 10 us for ``armed`` and a quiet trip flag before it searches
again. At most two searches are repeated. Each costs about 20 us.

A calibration that finds no usable code ends with the fallback code 10,
mask 0, done 1 and fail 1. The fallback code can be lower than the code of
the last trial, so the controller holds mask for a settle at code 10 (at
least 16 cycles and then a quiet trip flag, at most 30 cycles) before it
releases it. The static trip of code 10 is estimated at about 36 mA at
ss_hot, 40 mA at tt and 43 mA at ff_hot from the ladder tap (0.41 V) and
the sense gain (10 mV per mA of domain current). Code 10 is also the reset
code, so the trip bench reports its static trip before calibration
(section 4.2). The coarse trip stays active at every code and under mask.

The exits of the calibration are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 6 14 46

   * - exit
     - code
     - fail
     - static trip
     - cause
   * - normal
     - lowest clean + 2
     - 0
     - calibrated (section 4.2)
     - threshold just above the boot workload
   * - no trial tripped
     - 10
     - 1
     - about 36 to 43 mA
     - the workload was absent, or below the threshold of code 1
   * - code 31 trips
     - 10
     - 1
     - about 36 to 43 mA
     - the workload is above every threshold
   * - third search would be needed
     - 10
     - 1
     - about 36 to 43 mA
     - a clean check trial or a final trial that trips in every search
       (spurious trips, or a workload that grew)
   * - latch in every search
     - 10
     - 1
     - about 36 to 43 mA
     - a latch in each of the three searches
   * - guard not armed again after a latch
     - 10
     - 1
     - about 36 to 43 mA
     - the latch persisted through 10 us of retries

With fail at 1 the guard still protects the domain at the fallback threshold
and with the coarse trip. The host should treat fail as a report, not as an
unguarded domain. The actions it can take are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - exit
     - action of the host
   * - no trial tripped
     - check that the boot workload ran during the calibration, then reset
       the controller with the workload running to calibrate again
   * - code 31 trips
     - find the load that exceeds every threshold before a new calibration,
       because a workload above the fallback threshold is cut on every pulse
   * - third search would be needed, latch in every search, guard not armed
       again
     - log the event and reset the controller with the boot workload running
       to calibrate again. Repeated failures point to latch-up in the domain.

6 Timing
========

6.1 A latch event
-----------------

The plot below is a latch event on the whole guard at tt, with the threshold
at code 9 and 10 mA of load (the plot bench of ``make plots``). The bench
SCR is triggered by a current pulse out of its n-well at 2 us. It latches,
the filtered sense voltage crosses the tap, the comparator rises and the
driver pulls the header's gate to ``vdd``. The domain capacitor then
discharges into the SCR, whose current falls below its holding current, and
after the off-time the header recloses through the soft release.

.. image:: latch_event.png
   :width: 100%

The release alone, from the end of the hold to the final pull-down of the
header's gate, is drawn below: a dead time, a ramp of the domain held by the
driver's Miller capacitor, and the final step once the domain is near
``vdd``.

.. image:: release.png
   :width: 100%

The intervals of an event at tt are listed below. The block intervals are
those that the model bench takes from its block decks at tt on the drawn core
and header (``signoff sim`` of the model bench at tt, commit b3d8fca); the
guard's own figures are from the guard bench (section 4).

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - interval
     - tt
     - source
   * - trigger to header current below 1 mA, code 9
     - 52.4 ns
     - model bench, event deck on the transistors
   * - trigger to header current below 1 mA, calibrated code
     - 74.8 ns
     - guard bench, latch_stop
   * - comparator rise to header current below 1 mA
     - 2.1 ns
     - model bench, switch deck
   * - comparator fall to the end of the hold (off-time)
     - 0.77 us
     - model bench, switch deck
   * - end of the hold to header conduction (dead time)
     - 0.23 us
     - model bench, switch deck
   * - domain ramp of the soft release
     - 5.1 V/us
     - model bench, switch deck
   * - domain at 95 % of ``vdd`` to the final pull-down
     - 0.67 us
     - model bench, switch deck
   * - trigger to domain back within 5 % of its level
     - 1.83 us
     - guard bench, recovery

6.2 Calibration
---------------

The plot below is the calibration at tt from the plot bench: ``vdd_core``
and reset come first, ``vdd`` ramps, the controller waits for ``armed`` and
then runs its trials under the boot workload. The code settles, mask falls
and done rises at 22.7 us of the bench.

.. image:: calibration.png
   :width: 100%

The controller's time is set by its 10 MHz clock and the trip flag, not
by the analog blocks; section 5 gives its bound.

7 Layout and area
=================

7.1 Analog cells
----------------

``layout/draw.py`` draws the footer, OTA, converter and comparator of the
core, and the header unit array, as separate cells from the kit's PCells.
The footer's two sense fingers sit at the centroid of its array with dummy
fingers at its edges. The OTA input pair, the converter's mirror and the
comparator's input pair are common-centroid or interdigitated, and the
comparator's two first-stage loads sit side by side with the same length and
orientation. P+
rings to ``vss`` surround the NMOS and N+ rings to ``vdd`` the PMOS. The
header is a unit array of its own, to be placed beside the domain's supply
rail outside the core. The areas are those of the LVS check of the drawn
blocks (``signoff run signoff/drawn.toml --only lvs`` at commit eab6b73),
after the bias resistors left the OTA and the comparator.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - cell
     - area (um²)
   * - footer, 2000 fingers and 2 sense fingers
     - 8371.1
   * - OTA
     - 923.5
   * - converter
     - 2961.7
   * - comparator
     - 3103.5
   * - core, the four cells above
     - 15359.7
   * - header, 18 units and the replica
     - 2632.3

The ladder, the driver and the level shifters are not drawn
yet, and the core's cells are not placed into one cell; the wires between the
blocks are estimated loads in ``cells/delis.sp`` (section 9).

.. image:: core_layout.png
   :width: 100%

7.2 Calibration logic
---------------------

``flow/run.sh`` takes ``rtl/calibration.sv`` through the kit's stock OpenROAD
flow for ihp-sg13g2 and times the routed netlist with OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's Liberty, with
5 % derates.

The routed block of the clean-clone CI run of commit ed32f8a has a die of
140 x 140 um, 345 cells of which 46 are flip-flops, and 5116.6 um² of cells
(47.9 % of the core). The detailed route has no violations. With one SPEF of
typical RC read at both corners, the worst slack is the hold slack, 0.33 ns
at the slow corner and 0.11 ns at the fast; the setup slack is 78.7 ns at
the slow corner, with a 100 ns clock.

8 Model
=======

8.1 Use
-------

``model/delis_model.sv`` is a real-number SystemVerilog model of the guard
for the chip's logic simulations. It runs in Icarus (``iverilog -g2012``)
with a fixed time step of 0.25 ns and needs ``model/scr_model.sv`` only when
the bench SCR is used. Its ports are:

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - port
     - type
     - meaning
   * - ``vdd``
     - real in
     - interface supply at the bench source, V; it may ramp
   * - ``core_on``
     - logic in
     - ``vdd_core`` present; without it the code is 10 and mask 0
   * - ``code[4:0]``, ``mask``
     - logic in
     - from the calibration controller
   * - ``load_ma``, ``workload_ma``
     - real in
     - resistive load and switching current, mA at full supply
   * - ``scr_trigger``
     - logic in
     - trigger pulse into the model's SCR
   * - ``trip``, ``armed``
     - logic out
     - the guard's flags, 0 without ``vdd`` or ``core_on``
   * - ``v_domain``
     - real out
     - domain voltage, V
   * - ``i_header_ma``, ``i_scr_ma``
     - real out
     - header and SCR current, mA
   * - ``v_sense``
     - real out
     - filtered sense voltage at the comparator input, V

8.2 Equations
-------------

Each 0.25 ns step integrates the 1 nF domain. While the header is fully on,
the supply reaches it through ``R_SUPPLY + R_HEADER + R_FOOTER``; the
resistive load draws ``load_ma * v_domain / 3.3 V``, the workload
``workload_ma * tanh(v_domain / 0.3 V)``, and the SCR, once triggered,
follows its latched line of ``SCR_HOLD_V`` and ``SCR_RON`` and lets go
``SCR_STORAGE`` after its current falls below ``SCR_HOLD_MA``. The domain is
held at or above 0 V.

The sense voltage is ``SENSE_OFFSET + SENSE_GAIN * i_footer`` with the
header fully on, and ``RECLOSE_OFFSET + RECLOSE_GAIN * i_footer`` from the
cut to the final pull-down, delayed by ``SENSE_DELAY`` and filtered with
``SENSE_TAU``. The tap at code ``n`` is ``TAP_LOW + n * TAP_STEP``. The
comparator decides at the tap plus ``CMP_OFFSET`` and half of ``CMP_HYST``
when rising, less half when falling, and follows its decision after
``CMP_RISE`` or ``CMP_FALL`` (an inertial delay). The header opens ``CUT``
after the comparator rises, stays open until ``OFFTIME`` after it falls
(and for ``OFFTIME`` after ``vdd`` passes ``VDD_ON`` at power-up), then
waits ``DEAD``, carries the domain up at ``RAMP``, and closes fully
``FINAL`` after the domain reaches 95 % of ``vdd``. Mask holds the header on
while the one-shot and the trip flag still run. The footer current, delayed
by ``COARSE_NS``, also starts the one-shot above ``COARSE_MA``, and such a
coarse event lifts mask until the next full close. ``trip`` is the hold of
the one-shot, and ``armed`` the final pull-down, which a trip under mask
leaves set.

The coarse term stands in for the driver's coarse pair, which compares the
filtered sense voltage with the ladder's coarse point. The coarse deck
measures the footer current and the delay at which the pair starts the
one-shot, and the model takes the two as ``COARSE_MA`` and ``COARSE_NS``.

8.3 Parameters
--------------

The command bench ``model`` (``model/run.py``) simulates the ladder,
sense, comparator, coarse, switch and SCR decks of ``benches/model`` on the
corner's netlist, with the drawn core and header, fits each parameter, runs
the model, and compares its trip time with one latch event on the whole
guard (the event deck) at the same corner and code 9. The defaults in
``model/delis_model.sv`` are its figures at tt (``signoff sim`` of the model
bench at tt, commit b3d8fca). They describe the circuit of that commit,
with the converter at 20 mV per mA, the ladder in 27.7 mV codes, the
four-stage comparator and the coarse leg on the unfiltered sense current. The bench fits the current circuit's
set at each corner, runs the model with it and prints it.

.. list-table::
   :header-rows: 1
   :widths: 18 14 50 12

   * - parameter
     - tt
     - meaning
     - deck
   * - ``TAP_LOW``
     - 0.2402 V
     - ladder tap at code 0
     - ladder
   * - ``TAP_STEP``
     - 27.71 mV
     - ladder step per code
     - ladder
   * - ``SENSE_GAIN``
     - 19.51 mV/mA
     - sense voltage per mA of domain current
     - sense
   * - ``SENSE_OFFSET``
     - 28.6 mV
     - sense voltage at zero current
     - sense
   * - ``RECLOSE_GAIN``
     - 14.68 mV/mA
     - sense gain from the cut to the final pull-down
     - sense
   * - ``RECLOSE_OFFSET``
     - 21.9 mV
     - sense offset from the cut to the final pull-down
     - sense
   * - ``SENSE_DELAY``
     - 9.2 ns
     - pure delay of the sense path
     - sense
   * - ``SENSE_TAU``
     - 55.1 ns
     - time constant of the sense path
     - sense
   * - ``CMP_OFFSET``
     - 1.37 mV
     - middle of the switching points less the tap
     - comparator
   * - ``CMP_HYST``
     - 12.1 mV
     - rising less falling switching point
     - comparator
   * - ``CMP_RISE``
     - 17.9 ns
     - comparator delay, rising
     - comparator
   * - ``CMP_FALL``
     - 61.7 ns
     - comparator delay, falling
     - comparator
   * - ``COARSE_MA``
     - 69.7 mA
     - footer current of the coarse trip
     - coarse
   * - ``COARSE_NS``
     - 67.9 ns
     - footer current step past ``COARSE_MA`` to the one-shot
     - coarse
   * - ``CUT``
     - 2.11 ns
     - comparator rise to header current below 1 mA
     - switch
   * - ``OFFTIME``
     - 771 ns
     - comparator fall to the end of the hold
     - switch
   * - ``DEAD``
     - 230 ns
     - end of the hold to header conduction
     - switch
   * - ``RAMP``
     - 5.08 V/us
     - domain ramp of the soft release
     - switch
   * - ``FINAL``
     - 674 ns
     - domain at 95 % of vdd to the final pull-down
     - switch
   * - ``VDD_ON``
     - 1.60 V
     - supply at which the power-up hold starts
     - switch
   * - ``R_HEADER``
     - 2.63 ohm
     - header fully on
     - switch
   * - ``R_FOOTER``
     - 1.51 ohm
     - footer
     - switch
   * - ``SCR_REGEN``
     - 9.9 ns
     - trigger to half the latched current
     - scr
   * - ``SCR_HOLD_V``
     - 1.73 V
     - lowest voltage of the latched line
     - scr
   * - ``SCR_HOLD_MA``
     - 33.3 mA
     - current at SCR_HOLD_V
     - scr
   * - ``SCR_RON``
     - 18.0 ohm
     - slope of the latched line
     - scr
   * - ``SCR_STORAGE``
     - 224 ns
     - below the holding current before it lets go
     - scr

At tt the model cuts the header 52.50 ns after the trigger against
52.35 ns on the transistors (0.28 % apart; the limit is
20 %), and clears all ten of ten repeated latch events (the same run).

8.4 Logic bench
---------------

``tests/calibration_model_tb.sv`` runs ``rtl/calibration.sv`` around the
model and checks the calibrated code against the lowest clean code found by
probing the model at each code, at workload pulses from 16 to 48 mA, with
``vdd_core`` and reset 3 and 7 us ahead of ``vdd``, with pulses of 72 mA
above the coarse trip, with a latch early, midway and late in the search,
and with a spurious trip in the first watch. It also runs each failure exit
of section 5 and expects code 10 with fail 1: no workload, pulses above
every threshold, a latch in every search, and a 45 mA DC load in every
final trial. It runs once with the model's off-time
and once with the off-time's upper bound, which leaves a stale trip for the
controller to wait out. ``make logic`` runs it; it prints
``logic.failures``.

9 Limits
========

The guard is used within these limits, each found by a bench of this
project.

- **Threshold margin at the slow hot corner.** The calibrated trip is lowest
  at ss_hot, 26.36 mA against the lower limit of 22 mA, in the clean-clone
  CI runs of commits 2a6100c and f07aa71. Over the 20 mismatch seeds at
  ss_hot it is 25.83 to 28.50 mA, inside the design band of 24 to 40 mA,
  in the run of f07aa71, where every seed ran. The calibration adds two
  codes of 36 mV, about 3.6 mA of domain current each, to the lowest clean
  code, so the trip follows the boot workload rather than a fixed current.
- **Threshold over mismatch at tt.** Four of the 20 mismatch seeds of the
  trip bench at tt stop in the simulator before their figure (section 4.2),
  so their threshold is unknown.
- **Latched current at the cut.** The bench SCR carries 62.0 mA just before
  the cut at ss_cold, close to its 60 mA bound; a weaker latch reaches the
  threshold later or not at all. The guard cuts on current, so a latch
  below the calibrated threshold is not cut.
- **Holding voltage of the bench SCR.** The bench SCR holds at 1.62 V at tt
  against the 1.7 to 2.1 V of the specification's stretch goal. It is a
  bench part, not part of the guard.
- **Negative domain swing.** During the off-time the bench domain swings to
  about -0.35 V at tt, because the bench SCR's stored charge keeps
  conducting after the header opens. A real domain's n-well diodes clamp it
  near -0.6 V. The model holds the domain at 0 V instead.
- **Power-up.** The one-shot holds the header open for its off-time once
  ``vdd`` is high enough for the driver's bias, and ``trip`` reads 1
  meanwhile. The controller waits for ``armed``, so it
  never reads this as a trip. Other logic reading ``trip`` must do the
  same.
- **Current outside the footer.** The sense fingers see only the current
  that returns from the domain through the footer. Current that leaves the
  domain by another path is not sensed: a trigger's own current into
  another ground, and the current of the SCR's substrate resistor into the
  chip's substrate. The guard therefore trips on, and cuts, the latch's
  anode-to-cathode current that returns through the footer and not those
  currents, and a latch whose current leaves mostly by the other paths is
  cut later or not at all. In the search-latch bench at tt the header
  carried about 75 mA with the weak card latched and the 10 mA load, and
  about 25 mA of it left through the card's substrate resistor to the
  substrate tie, so the footer saw about 50 mA (design notes, section
  10.7).
- **Mask.** While mask is 1 the comparator cannot open the header. Only the
  coarse trip, near 57 mA of footer current at tt, cuts under mask, so a
  latch during the calibration that leaves less than that in the footer is
  cut only when mask falls at the end of the search.
- **Views.** The footer, OTA, converter, comparator and header simulate from
  their extracted layouts. The ladder, the driver and the
  level shifters are schematic, and the wires between the blocks estimated
  loads, until they are drawn.
- **Model.** The model has no mismatch, and it carries one corner's
  parameters at a time. The defaults are the tt figures of an earlier
  circuit (section 8.3), and the model bench prints the set of the shipped
  cells at each corner. It steps at a fixed 0.25 ns, so edges shorter than
  that are not resolved.
