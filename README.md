# DELIS

DELIS is a latch-up current self-stop guard for the 3.3 V interface domain of
an inference accelerator, on IHP SG13G2. The domain returns to ground through
an NMOS footer whose sense fingers carry one thousandth of its current. When
a parasitic SCR latches and that current crosses a calibrated threshold, the
guard opens the PMOS header within tens of nanoseconds, holds it open for
about 1 us while the 1 nF domain capacitor discharges into the SCR, and then
recloses softly, so the domain resets itself with no host action. At boot a
SystemVerilog controller searches the threshold code that sits just above the
domain's own switching current, with the header masked on. A coarse trip in
the driver compares the same filtered sense voltage with a fixed point of the
threshold ladder, half a code below tap 15, so it cuts near 57 mA of footer
current at tt whatever the code. It cuts a latch that begins during the
search, and the controller then searches again. The threshold chain runs at
10 mV per mA of domain current into 32 ladder taps of 36 mV. A bias cell
that would feed the comparator, the OTA and the driver from `vref` is built
and tested on its own, and is not yet wired into the guard.

```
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
```

The drawing leaves out the driver's coarse inputs, `vsense` and the
ladder's coarse point `vcoarse`. Every analog block is a
hand-written SPICE subcircuit on the kit's sg13_hv MOS devices, rppd
resistors and cmim capacitors, in `cells/`. The top cell `cells/delis.sp`
only wires them. The calibration logic is in `rtl/` and runs
inside ngspice through d_cosim with Icarus.

The datasheet, with the pins, the electrical characteristics, the timing,
the calibration sequence, the layout, the model's use and the limits, is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The table gives the figures of `signoff run signoff/delis.toml` in `.ci/run`
of commit ed32f8a, in a fresh clone with an empty HOME on 8 cores. That
commit predates the current threshold chain, comparator, coarse trip and
bias cell, so the figures are those of the earlier circuit. Rows added
since, and rows whose limit or condition has changed, carry no figure. The
footer, OTA, converter, comparator and header simulate from their extracted
layouts. The bias cell, ladder, driver and level shifters, and the wires
between the blocks, are still the schematic with estimated loads, so signoff
labels every row of the whole guard "on the schematic". The model, logic and flow
rows come from their own command benches. That run ended SIGNOFF FAIL on
three benches that stopped in the simulator or read too early: the model's
switch deck, the coarse bench's workload run at ff_hot and the core-first
bench with vdd 7 us late at ss_cold and ss_hot (design notes 9.10). Their
rows, marked below, are from `signoff sim` of the fixed benches at commit
b3d8fca and bcfaaa4 (model at tt, core-first at ss_cold and ss_hot with
lead 7u, coarse at the four corners).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical (latch events cleared at tt, of two) | at least 2 | 2 | | | | met |
| function (latch events cleared, of two) | at least 2 | 2 | 2 | 2 | 2 | met |
| latch_stop (ns) | at most 1000 | 74.8 | 95.2 | 89.8 | 59.0 | met |
| latch_stop_fast (ns, stretch) | at most 300 | 74.8 | 95.2 | 89.8 | 59.0 | met |
| recovery (us) | at most 5 | 1.83 | 2.28 | 2.40 | 1.49 | met |
| no_false_trip (openings in 100 cycles) | at most 0 | 0 | 0 | 0 | 0 | met |
| normal_drop (mV at 10 mA) | at most 120 | 41.4 | 46.1 | 66.3 | 41.7 | met |
| threshold (mA, calibrated, static) | 22 to 45 | 25.2 | 23.5 | 23.0 | 25.7 | met |
| threshold_mismatch (mA, 20 seeds at tt) | 22 to 45 | 24.24 to 25.67 | | | | met |
| threshold_uncalibrated (mA, reset code 10, reported) | none | | | | | not in that run |
| threshold_uncalibrated_mismatch (mA, reset code 10, 20 seeds at tt, reported) | none | | | | | not in that run |
| quiescent (uA, zero load) | at most 50 | 41.1 | | | | met |
| scr_latched (mA, 3.0 and 3.6 V) | 60 to 150 | 105.7, 135.0 | | | | met |
| scr_latches (mA) | at least 60 | 120.4 | 99.2 | 101.6 | 141.1 | met |
| scr_holding (V, stretch) | 1.7 to 2.1 | 1.62 | | | | missed |
| scr_weak_latched (mA, weak card, header held closed, own row) | 60 to 70 | | | | | not in that run |
| sense_loop_margin (deg, 2 to 45 mA) | at least 45 | 84.5 to 97.8 over all corners | | | | met |
| sense_loop_margin_latch (deg, 100 and 150 mA, own row) | at least 45 | | | | | not in that run |
| bias_loop_margin (deg, bias cell's reference loop, own row) | at least 45 | | | | | not in that run |
| bias_supply (%, largest bias change from 3.0 to 3.6 V, own row) | at most 3 | | | | | not in that run |
| model_agreement (%, trip time against the transistors) | at most 20 | 0.28 (b3d8fca) | | | | met |
| model_repeated (events cleared by the model, of ten) | at least 10 | 10 (b3d8fca) | | | | met |
| logic_bench (failures) | at most 0 | 0 | | | | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | | met |
| flow_routed (route violations) | at most 0 | 0 | | | | met |
| flow_slack_slow (ns, 5% derate) | at least 0 | 0.33 | | | | met |
| flow_slack_fast (ns, 5% derate) | at least 0 | 0.11 | | | | met |
| recovery_busy (us, own row) | at most 5 | 1.87 | 2.35 | 2.47 | 1.51 | met |
| reclose_busy (trips, own row) | at most 0 | 0 | 0 | 0 | 0 | met |
| core_first_trip (mA, vdd_core 3 and 7 us ahead, own row) | 22 to 45 | 25.2, 25.2 | 23.5, 23.5 (7 us: bcfaaa4) | 23.0, 23.0 (7 us: bcfaaa4) | 25.7, 25.7 | met |
| event_latched (mA of SCR current before the cut, own row) | at least 60 | 87.1 | 62.0 | 77.6 | 114.0 | met |
| threshold_mismatch_ss_hot (mA, 20 seeds at ss_hot, own row) | 22 to 45 | | | 22.21 to 23.24 | | met |
| calibrated_trip_band (mA, calibrated, static, own row) | 24 to 40 | | | | | not in that run |
| calibrated_trip_band_mismatch_ss_hot (mA, 20 seeds at ss_hot, own row) | 24 to 40 | | | | | not in that run |
| crest_margin (mV, own row) | at least 27 | 55.7 | 42.8 | 48.8 | 39.9 | met |
| crest_margin_mismatch_ss_hot (mV, 20 seeds at ss_hot, own row) | at least 27 | | | 33.0 to 69.6 | | met |
| search_latch_stop (ns, weak card triggered 8 us into the search, own row) | at most 1000 | | | | | not in that run |
| search_latch_trip (mA, static trip after that calibration, own row) | 22 to 45 | | | | | not in that run |
| coarse_trip (mA, slow ramp at code 31 under mask, own row) | 50 to 65 | | | | | not in that run |
| coarse_cut (ns, 10 to 100 mA step under mask, own row, bcfaaa4) | at most 1000 | 62.9 | 49.1 | 58.1 | 121.5 | met |
| coarse_quiet (cuts in 100 workload cycles under mask, own row, bcfaaa4) | at most 0 | 0 | 0 | 0 | 0 | met |

The model and logic rows run once, the model with the parameters of tt; the
flow times its slow and fast corners itself. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives these figures with their
conditions. Two planted faults of the guard's configuration were caught in
that run (one_code_margin and restart_keeps_bits). signoff refused the other
two (long_timer and wide_coarse_leg), because their rows had no value without
the fault in that run. wide_coarse_leg went with the coarse leg it widened,
and coarse_wrong_tap stands in its place (the faults are listed under
Drawn blocks below).

## Margins

The table gives each row's worst value, where it occurs and its margin to
the limit, from the same runs.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| latch_stop | at most 1000 ns | 95.2 ns | ss_cold | 905 ns |
| recovery | at most 5 us | 2.40 us | ss_hot | 2.60 us |
| recovery_busy | at most 5 us | 2.47 us | ss_hot | 2.53 us |
| no_false_trip | at most 0 | 0 | every corner | none to spare |
| normal_drop | at most 120 mV | 66.3 mV | ss_hot | 53.7 mV |
| threshold | 22 to 45 mA | 23.0 mA | ss_hot | 1.0 mA |
| threshold over mismatch | 22 to 45 mA | 22.21 mA | ss_hot, seed 19 (tt seeds 24.24 to 25.67 mA) | 0.21 mA |
| calibrated_trip_band (own row added since) | 24 to 40 mA | 22.21 mA | ss_hot seeds 22.21 to 23.24 mA and ss_cold 23.5 mA below 24; tt 25.2, ff_hot 25.7, tt seeds 24.24 to 25.67 | missed at ss_hot and ss_cold by up to 1.8 mA |
| crest_margin | at least 27 mV | 39.9 mV | ff_hot | 12.9 mV |
| crest margin over mismatch | at least 27 mV | 31.9 mV | tt, seed 18 (ss_hot seeds 33.0 to 69.6 mV) | 4.9 mV |
| search_latch_stop, weak card | at most 1000 ns | | | |
| search_latch_trip, weak card | 22 to 45 mA | | | |
| coarse_trip | 50 to 65 mA | | | |
| quiescent | at most 50 uA | 41.1 uA | tt | 8.9 uA |
| scr_latches | at least 60 mA | 99.2 mA | ss_cold | 39.2 mA |
| event_latched | at least 60 mA | 62.0 mA | ss_cold | 2.0 mA |
| sense_loop_margin | at least 45 deg | 84.5 deg | ss_hot, 45 mA | 39.5 deg |
| model_agreement | at most 20 % | 0.28 % | tt | 19.7 points |
| flow_slack_slow | at least 0 ns | 0.33 ns | slow, hold | 0.33 ns |
| flow_slack_fast | at least 0 ns | 0.11 ns | fast, hold | 0.11 ns |

The crest margin is the calibrated tap minus the boot workload's crest at
the comparator input. In that run the calibrated trip missed the 24 to
40 mA design band at ss_cold and ss_hot, where the sense gain and the
27.7 mV ladder left 23.0 to 23.5 mA two codes above the workload's crest.
The threshold chain has since moved to 10 mV per mA and 36 mV codes, so
two codes are about 6.4 mA at ss_hot (design notes, section 10.1), and the
band is an own row of sign-off. `make drift` in the same clone applied the
code calibrated at ss_cold (10) at ss_hot and the code calibrated at tt (10)
at ff_hot, and neither opened the header in 100 workload cycles
(`doc/design_review.rst`, section 4). The 20 seeds at ff_hot of
`make mismatch` were not run for this design and stand in
`signoff/pending`.

## Bench times

Each run takes one thread. In the clean-clone run of commit ed32f8a, with
the runs that signoff starts at once on 8 cores, the benches took these
times, from the writing of each run's deck to the last write of its log:

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| guard (s) | 291 | 284 | 273 | 293 |
| trip (s) | 252 | 237 | 203 | 232 |
| core_first (s, lead 3 and 7 us) | 283, 277 | 263, 249 | 228, 198 | 235, 221 |
| search_latch (s) | 281 | 266 | 253 | 303 |
| coarse (s) | 146 | 147 | 147 | 223 |

The 20 trip seeds took 201 to 329 s each at tt and 188 to 249 s at ss_hot.
The spec check took 2099 s, and `.ci/run` took 41 min 53 s in all, which
misses the 30 minute aim: 44 trip runs and 8 core-first runs each spend
about two thirds of their time in the calibration under the boot workload,
which they must simulate.

## Drawn blocks

`layout/draw.py` draws the footer, OTA, converter and comparator of the core
and the header unit array as separate cells into `build/gds`, from the kit's
PCells, and `signoff/drawn.toml` holds them to the kit's DRC deck, LVS and a
capacitance-only extraction. The core's cells are not yet placed into one
cell, so the wires between blocks keep their estimated loads in
`cells/delis.sp`. Magic extracts each footer and header finger as its own
device, and `layout/merge_fingers.py` merges equal fingers before the
benches run (design notes 7.1). The figures below are from
`signoff run signoff/drawn.toml` in the clean-clone run of commit ed32f8a,
which ended SIGNOFF PASS with both planted faults caught.

| cell | area (um2) |
|---|---|
| footer, 2000 fingers with 2 sense fingers at the centroid | 8371.1 |
| OTA | 2941.2 |
| converter | 3637.3 |
| comparator | 5996.2 |
| core, the four cells above | 20945.8 |
| header unit array, 18 units and the replica | 2632.3 |

The converter, OTA and comparator have been redrawn since that run, for the
new converter gain, the two-stage comparator and the bias cell, so their
areas differ. Section 7.1 of the datasheet gives the areas of the LVS check
at commit eab6b73.

The same run gives these rows of the drawn blocks.

| row | limit | worst | where |
|---|---|---|---|
| drawn_loop_margin (deg, 2, 10 and 45 mA) | at least 45 | 84.5 | ss_hot, 45 mA |
| drawn_drop (mV at 10 mA DC) | at most 120 | 66.2 | ss_hot |
| header_area (um2, reported) | none | 2632.3 | |
| comparator_hysteresis (mV, extracted comparator through the filter and the tap's source impedance, own row) | 10 to 30 | | not in that run |

The drawn core, from `doc/plot_layout.py`:

![drawn core cells](doc/core_layout.png)

`make rules` measures LU.b (every part of an N+ area outside a well within
20 um of a substrate tie) and the wide-metal spacing rules on every drawn
cell with the project's own scripts in `layout/rules`, which the tests check
on small layouts of their own.

Two planted faults are listed in `signoff/drawn.toml`, each a patch in
`tests/faults` that `signoff run` applies to a copy: an OTA tap ring drawn
without contacts, which LVS of the OTA catches, and a header of two units a
row in the schematic and the drawing, which the drawn_drop row catches at
ss_hot.

Four more are listed in `signoff/delis.toml`. They are given in the
following table.

| fault | change | caught by |
|---|---|---|
| one_code_margin | the calibration adds one code to the lowest clean code instead of two | logic_bench |
| restart_keeps_bits | a restarted search keeps the bits of the abandoned one | logic_bench |
| long_timer | the one-shot's timer resistor is ten times longer, so the domain comes back later than the 5 us that the model bench allows | model_repeated |
| coarse_wrong_tap | the ladder's generator takes the coarse point from the middle of unit 7 instead of unit 15, 0.28 V instead of 0.57 V, so the coarse trip fires at about half its current | coarse_trip, below its 50 mA |

## Commands

The main job, the guard bench at typical with the logic calibrating the
threshold:

    make guard

The tests, the project's own followed by the whole sign-off of the drawn
blocks and of the guard (this is what CI runs):

    make check

The recorded runs write their figures into `build/records`:

| target | runs |
|---|---|
| `make crossings` | loop, load, comparator, reclose, powerup, scr and idle once at the crossed corners |
| `make mismatch` | 20 seeds of the trip bench at tt, ss_hot and ff_hot (`MISMATCH=ff_hot` for one corner) |
| `make drift` | the boot workload for 100 cycles at ss_hot with the code calibrated at ss_cold, and at ff_hot with the code calibrated at tt |
| `make reclose`, `make powerup` | the reclose and powerup benches at their corners |

`doc/design_review.rst` quotes them, with the commit that made each figure.

The model, the logic and the datasheet have targets of their own:

| target | runs |
|---|---|
| `make model` | the model bench at tt: block decks on the transistors, the model in Icarus |
| `make logic` | the calibration logic's Icarus benches, around a behavioural guard and around the model |
| `make flow` | the calibration logic through the kit's stock OpenROAD flow, and its slack at the slow and fast corners |
| `make plots` | the plot benches at tt and the datasheet's PNG plots from them (`doc/plot_datasheet.py`) |

## Tools

The project needs these, as installed on the design machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the calibration logic, in d_cosim and in its testbench |
| KLayout's Python module (`$PYTHON_EXE`) | the layout script, the rule scripts and the layout plot |
| Magic and netgen | extraction and LVS, run by `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models, PCells and the DRC deck |
| OpenROAD with its flow scripts (`$FLOW_HOME`) and OpenSTA | the calibration logic's flow and slack |
| GNU make, Python 3, sed, awk, xargs | build, the ladder generator, the finger merge and the model bench |
| matplotlib 3.9.2 from PyPI, in a venv under `build/` | the datasheet plots only (`make plots`), not CI |

`signoff run` ends SIGNOFF OPEN while rows stand in `signoff/pending`, which
CI prints first. That is not a sign-off.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file, the top cell and the ladder's generator |
| `benches/` | plain ngspice decks and their shared includes; the model's block decks in `benches/model`, the datasheet's in `benches/plots` |
| `rtl/` | calibration controller and its d_cosim wrapper |
| `model/` | the real-number model of the guard, its SCR and the model bench's command |
| `flow/` | the OpenROAD flow settings of the calibration logic and its slack script |
| `layout/` | the drawing script, the finger merge and the own rule scripts |
| `signoff/` | configurations, the locked limits copies, the pending list |
| `doc/` | datasheet, design review, design notes, the PNG plots and their generators |
| `tests/` | the logic testbenches, the d_cosim smoke test, the rule script, measurement and finger-merge tests with their cases, planted faults and the test runner |
