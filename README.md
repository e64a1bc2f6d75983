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

The table gives the figures of `.ci/run` in a fresh clone of commit 2a6100c
with an empty HOME on 8 cores, read from the runs that `signoff run
signoff/delis.toml` left in `build/signoff/delis` while it was still
running. Its spec check of the guard ended FAIL, with 29 of 37 rows passed
in 2985 s, and its faults had not finished by the end of this landing. The footer,
OTA, converter, comparator and header simulate from their extracted
layouts, and the ladder, driver and level shifters, and the wires between
the blocks, are the schematic with estimated loads, so signoff labels every
row of the whole guard "on the schematic". The model, logic and flow rows
come from their own command benches.

That run is not a sign-off. Commit 8708b39 had set the trip bench to a
relative tolerance of 1e-3, and at that setting the trip bench stopped with
'timestep too small' on its nominal runs at tt and ss_cold and on 14 of its
20 tt seeds, and its nominal ff_hot run printed no trip. The bench is back at 5e-4 with KLU (design notes 11.9), where
the four nominal corners ran to the end in `signoff sim` and 16 of the 20 tt
seeds did in `make mismatch`. Rows marked with a commit come from
`signoff sim` of the named bench at that commit, on the same cells.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| function (latch events cleared, of two) | at least 2 | 2 | 2 | 2 | 2 |
| latch_stop (ns) | at most 1000 | 72.3 | 91.8 | 86.8 | 59.5 |
| recovery (us) | at most 5 | 1.79 | 2.23 | 2.35 | 1.45 |
| no_false_trip (openings in 100 cycles) | at most 0 | 0 | 0 | 0 | 0 |
| normal_drop (mV at 10 mA) | at most 120 | 41.4 | 46.1 | 66.3 | 41.7 |
| threshold (mA, calibrated, static; tt, ss_cold, ff_hot from 2c5d5a6) | 22 to 45 | 29.31 | 26.96 | 26.36 | 31.52 |
| threshold_mismatch (mA, 20 seeds at tt) | 22 to 45 | 16 of 20 at 28.19 to 31.28, 4 stopped (`make mismatch`, 5d7fb48) | | | |
| threshold_uncalibrated (mA, reset code 10, reported) | none | 40.27 (2c5d5a6) | 37.02 | 36.13 | 43.51 |
| quiescent (uA, zero load) | at most 50 | 43.06 | | | |
| scr_latched (mA, 3.0 and 3.6 V) | 60 to 150 | 105.7, 135.0 | | | |
| scr_latches (mA) | at least 60 | 120.4 | 99.2 | 101.6 | 141.1 |
| scr_holding (V, stretch) | 1.7 to 2.1 | 1.62 | | | |
| scr_weak_latched (mA, weak card, own row) | 60 to 70 | 65.7 | 86.0 (pending) | 65.1 | 64.9 |
| sense_loop_margin and sense_loop_margin_latch (deg, 2 to 150 mA) | at least 45 | 84.5 to 97.8 over all corners and currents | | | |
| model_agreement (%) | at most 20 | 4.37 | | | |
| model_repeated (events of ten) | at least 10 | 10 | | | |
| logic_bench, logic_reset | at most 0 | 0, 0 | | | |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | 0, 0.33 ns, 0.11 ns | | | |
| recovery_busy (us, own row) | at most 5 | 1.80 | 2.27 | 2.39 | 1.48 |
| reclose_busy (trips, own row) | at most 0 | 0 | 0 | 0 | 0 |
| core_first_trip (mA, 3 and 7 us lead, own row; ss_cold at 7 us and ff_hot at 3 us with the bias cell wired in) | 22 to 45 | 29.30, 29.30 | 30.15 (bias cell) | 26.36, 26.36 | 31.40 (bias cell) |
| event_latched (mA, own row) | at least 60 | 87.1 | 62.0 | 77.6 | 114.0 |
| calibrated_trip_band (mA, own row) | 24 to 40 | 29.31 | 26.96 | 26.36 | 31.52 |
| crest_margin (mV, own row) | at least 27 | 71.5 | 64.7 | 67.5 | 77.9 |
| search_latch_stop (ns, weak card, own row; tt at 64d487f, ss_cold and ff_hot at 2c5d5a6 on tap 15) | at most 1000 | 306 | 162 (stopped in the CI run at 13.1 us) | 199 | 308 (stopped in the CI run at 29.9 us) |
| coarse_trip (mA, own row) | 50 to 65 | 57.25 | 52.80 | 51.73 | 62.17 |
| coarse_cut (ns, own row) | at most 1000 | 73.3 | 76.5 | 86.9 | 72.8 |
| coarse_quiet (cuts, own row, 64d487f) | at most 0 | 0 | 0 | 0 | 0 |
| bias_loop_margin (deg, bias cell alone, own row) | at least 45 | 80.5 | 82.0 | 81.6 | 78.7 |
| bias_supply (%, bias cell alone, own row) | at most 3 | 1.38 | 1.51 | 1.21 | 1.22 |

The core-first figures marked "bias cell" come from runs with the bias cell
wired in, which has since been taken out (design notes 11.8), and stand
only as an indication. In the same run the search-latch bench stopped with
'timestep too small' at ss_cold and ff_hot, and 4 of the 20 ss_hot trip
seeds stopped as well. The planted faults of the guard's configuration had
not finished in that run by the end of this landing. On the coarse fault's patch, the coarse bench at tt
gave 29.2 mA (`signoff sim`), outside the coarse_trip row.

## Margins

The crest margin is the calibrated tap minus the boot workload's crest at
the comparator input. With 36 mV codes at 10 mV per mA, two codes are about
7 mA, and the calibrated trip sits at 26.4 to 31.5 mA over the four
corners, 2.4 mA above the 24 mA design band at the lowest (ss_hot). The
coarse trip keeps 1.7 mA to its 50 mA floor at ss_hot and 2.8 mA to its
65 mA ceiling at ff_hot. `make drift` was not rerun for this circuit.

## Bench times

Each run takes one thread, with the runs that signoff starts at once on 8
cores. In the CI run of 2a6100c the guard bench took 605 to 746 s a corner,
against 273 to 293 s on the four-stage comparator (ed32f8a), the trip
bench's tt seeds 43 to 518 s, the core-first runs 253 to 472 s, the load
bench 97 to 481 s and the model bench 402 s. The runs are longer with the
two-stage comparator than with the four-stage cell, so CI is further from
its 30 minute aim than before (pending list).

## Drawn blocks

`layout/draw.py` draws the footer, OTA, converter and comparator of the core
and the header unit array as separate cells into `build/gds`, from the kit's
PCells, and `signoff/drawn.toml` holds them to the kit's DRC deck, LVS and a
capacitance-only extraction. The core's cells are not yet placed into one
cell, so the wires between blocks keep their estimated loads in
`cells/delis.sp`. Magic extracts each footer and header finger as its own
device, and `layout/merge_fingers.py` merges equal fingers before the
benches run (design notes 7.1). The figures below are from
`signoff run signoff/drawn.toml` in the clean-clone CI run of commit 2a6100c,
which ended SIGNOFF PASS with both planted faults caught.

| cell | area (um2) |
|---|---|
| footer, 2000 fingers with 2 sense fingers at the centroid | 8371.1 |
| OTA | 2941.2 |
| converter | 2961.7 |
| comparator | 5935.7 |
| header unit array, 18 units and the replica | 2632.3 |

The same run gives these rows of the drawn blocks.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| drawn_loop_margin (deg, 2, 10 and 45 mA) | at least 45 | 93.9, 89.1, 84.9 | 93.2, 88.9, 85.1 | 94.1, 88.7, 84.5 | 97.8, 90.1, 84.7 |
| drawn_drop (mV at 10 mA DC) | at most 120 | 41.3 | 46.0 | 66.2 | 41.6 |
| comparator_hysteresis (mV, extracted comparator through the filter and the tap's source impedance, own row) | 10 to 30 | 17.65 | 14.45 | 19.38 | 21.63 |
| header_area (um2, reported) | none | 2632.3 | | | |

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
