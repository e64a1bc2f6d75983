# DELIS

DELIS is a latch-up current self-stop guard for the 3.3 V interface domain of
an inference accelerator, on IHP SG13G2. The domain returns to ground through
an NMOS footer whose sense fingers carry one thousandth of its current. When
a parasitic SCR latches and that current crosses a calibrated threshold, the
guard opens the PMOS header within tens of nanoseconds, holds it open for
about 1 us while the 1 nF domain capacitor discharges into the SCR, and then
recloses softly, so the domain resets itself with no host action. At boot a
SystemVerilog controller searches the threshold code that sits just above the
domain's own switching current, with the header masked on. A coarse trip on
the unfiltered sense current, near 68 mA at tt, cuts a latch that begins
during that search, and the controller then searches again.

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

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_hv
MOS devices, rppd resistors and cmim capacitors, in `cells/`. The top cell
`cells/delis.sp` only wires them. The calibration logic is in `rtl/` and runs
inside ngspice through d_cosim with Icarus.

The datasheet, with the pins, the electrical characteristics, the timing,
the calibration sequence, the layout, the model's use and the limits, is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The table gives the figures of `signoff run signoff/delis.toml` at commit
333f5b2, in this checkout on 8 cores. The footer, OTA, converter, comparator
and header simulate from their extracted layouts. The ladder, driver and
level shifters, and the wires between the blocks, are still the schematic
with estimated loads, so signoff labels every row of the whole guard "on the
schematic". The model, logic and flow rows come from their own command
benches. That run ended SIGNOFF OPEN: its only failure is one of the 20 trip
seeds at tt, which stopped in the simulator, and it stands in
`signoff/pending`. Both planted faults of the guard's configuration were
caught.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function (latch events cleared, of two) | at least 2 | 2 | 2 | 2 | 2 | met |
| latch_stop (ns) | at most 1000 | 70.4 | 89.7 | 84.6 | 55.9 | met |
| latch_stop_fast (ns, stretch) | at most 300 | 70.4 | 89.7 | 84.6 | 55.9 | met |
| recovery (us) | at most 5 | 1.79 | 2.24 | 2.36 | 1.46 | met |
| no_false_trip (openings in 100 cycles) | at most 0 | 0 | 0 | 0 | 0 | met |
| normal_drop (mV at 10 mA) | at most 120 | 41.4 | 46.1 | 66.3 | 41.7 | met |
| threshold (mA, calibrated) | 22 to 45 | 24.7 | 23.0 | 22.7 | 24.9 | met |
| threshold_mismatch (mA, 20 seeds at tt) | 22 to 45 | 23.6 to 25.3 in 19 seeds | | | | seed 2 stopped, pending |
| threshold_uncalibrated (mA, code 16, reported) | none | 34.7 | 32.2 | 31.6 | 37.4 | reported |
| threshold_uncalibrated_mismatch (mA, 20 seeds at tt, reported) | none | 27.9 to 38.4 in 19 seeds | | | | seed 2 stopped, listed |
| quiescent (uA, zero load) | at most 50 | 26.1 | | | | met |
| scr_latched (mA, 3.0 and 3.6 V) | 60 to 150 | 105.7, 135.0 | | | | met |
| scr_latches (mA) | at least 60 | 120.3 | 99.2 | 101.6 | 141.1 | met |
| scr_holding (V, stretch) | 1.7 to 2.1 | 1.62 | | | | missed |
| sense_loop_margin (deg, 2 to 45 mA) | at least 45 | 84.5 to 97.8 over all corners | | | | met |
| model_agreement (%, trip time against the transistors) | at most 20 | 0.46 | | | | met |
| model_repeated (events cleared by the model, of ten) | at least 10 | 10 | | | | met |
| logic_bench (failures) | at most 0 | 0 | | | | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | | met |
| flow_routed (route violations) | at most 0 | 0 | | | | met |
| flow_slack_slow (ns, 5% derate) | at least 0 | 0.29 | | | | met |
| flow_slack_fast (ns, 5% derate) | at least 0 | 0.09 | | | | met |
| recovery_busy (us, own row) | at most 5 | 1.86 | 2.27 | 2.39 | 1.49 | met |
| reclose_busy (trips, own row) | at most 0 | 0 | 0 | 0 | 0 | met |
| core_first_trip (mA, vdd_core 3 and 7 us ahead, own row) | 22 to 45 | 24.7 | 23.0 | 22.7 | 24.9 | met |
| event_latched (mA of SCR current before the cut, own row) | at least 60 | 87.0 | 62.0 | 77.6 | 113.9 | met |
| crest_margin (mV, own row, reported) | none | 27.3 | 14.6 | 20.4 | 11.0 | reported |

The model and logic rows run once, the model with the parameters of tt; the
flow times its slow and fast corners itself. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives these figures with their
conditions.

## Margins

The table gives each row's worst value, where it occurs and its margin to
the limit, from the sign-off runs of commit 333f5b2 (the guard) and be43296
(the drawn blocks), and from `make mismatch` at commit be43296
(`build/records/mismatch.txt`), which holds the trip bench's 20 seeds at
ss_hot and ff_hot. Since be43296 the trip bench's measurements have moved
into shared includes; its figures at the four corners are unchanged.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| latch_stop | at most 1000 ns | 89.7 ns | ss_cold | 910 ns |
| recovery | at most 5 us | 2.36 us | ss_hot | 2.64 us |
| recovery_busy | at most 5 us | 2.39 us | ss_hot | 2.61 us |
| no_false_trip | at most 0 | 0 | every corner | none to spare |
| normal_drop | at most 120 mV | 66.3 mV | ss_hot | 53.7 mV |
| threshold | 22 to 45 mA | 22.7 mA | ss_hot | 0.7 mA |
| threshold over mismatch | 22 to 45 mA | 22.02 mA | ss_hot, seed 2 (20 seeds from 22.02 to 23.46 mA; ff_hot 24.44 to 26.44 mA) | 0.02 mA |
| quiescent | at most 50 uA | 26.1 uA | tt | 23.9 uA |
| scr_latches | at least 60 mA | 99.2 mA | ss_cold | 39.2 mA |
| event_latched | at least 60 mA | 62.0 mA | ss_cold | 2.0 mA |
| sense_loop_margin | at least 45 deg | 84.5 deg | ss_hot, 45 mA | 39.5 deg |
| drawn_loop_margin | at least 45 deg | 84.5 deg | ss_hot, 45 mA | 39.5 deg |
| drawn_drop | at most 120 mV | 66.2 mV | ss_hot | 53.8 mV |
| model_agreement | at most 20 % | 0.46 % | tt | 19.5 points |
| flow_slack_slow | at least 0 ns | 0.29 ns | slow, hold | 0.29 ns |
| flow_slack_fast | at least 0 ns | 0.09 ns | fast, hold | 0.09 ns |
| crest margin (reported) | none | -5.6 mV | tt, seed 19 (ss_hot down to -4.7 mV, ff_hot to -1.3 mV) | |

The crest margin is the calibrated tap minus the boot workload's crest at
the comparator input. It is negative in some seeds: the calibration keeps
the lowest code at which the comparator does not resolve the 20 ns pulses,
plus two, so a crest above the tap is not a trip. The guard bench, which
counts openings in 100 workload cycles, runs at the four corners without
mismatch.

## Bench times

Each guard and trip run takes one thread. In the sign-off run of commit
333f5b2, with the runs that signoff starts at once on 8 cores, the guard
and trip benches took these times, from the writing of each run's deck to
the last write of its log:

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| guard (s) | 278 | 284 | 280 | 267 |
| trip (s) | 228 | 225 | 205 | 240 |

The 20 trip seeds at tt took 236 to 307 s each, and seed 2 stopped after
53 s. The spec check took 1269 s and the whole run 22 min 41 s.

`.ci/run` in a fresh clone of commit fc22cbc, with an empty HOME, took
1329 s (22 minutes) on 8 cores, alone on the machine. It ran the project's
six tests (all passed), ended with SIGNOFF PASS for the drawn blocks and
SIGNOFF OPEN for the guard, whose only failure is the trip seed in
`signoff/pending`, caught all four planted faults and exited 0. The clone
has no shared lock beside it, so both runs printed the lock as N/A there.

## Drawn blocks

`layout/draw.py` draws the footer, OTA, converter and comparator of the core
and the header unit array as separate cells into `build/gds`, from the kit's
PCells, and `signoff/drawn.toml` holds them to the kit's DRC deck, LVS and a
capacitance-only extraction. The core's cells are not yet placed into one
cell, so the wires between blocks keep their estimated loads in
`cells/delis.sp`. Magic extracts each footer and header finger as its own
device, and `layout/merge_fingers.py` merges equal fingers before the
benches run (design notes 7.1). The figures below are from
`signoff run signoff/drawn.toml` at commit be43296, which ended SIGNOFF PASS
with both planted faults caught.

| cell | area (um2) |
|---|---|
| footer, 2000 fingers with 2 sense fingers at the centroid | 8371.1 |
| OTA | 2941.2 |
| converter | 3637.3 |
| comparator | 3406.6 |
| core, the four cells above | 18356.2 |
| header unit array, 18 units and the replica | 2632.3 |

The same run gives these rows of the drawn blocks.

| row | limit | worst | where |
|---|---|---|---|
| drawn_loop_margin (deg, 2, 10 and 45 mA) | at least 45 | 84.5 | ss_hot, 45 mA |
| drawn_drop (mV at 10 mA DC) | at most 120 | 66.2 | ss_hot |
| header_area (um2, reported) | none | 2632.3 | |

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

Four more are listed in `signoff/delis.toml`: the calibration adding one
code to the lowest clean code instead of two, and a restarted search that
keeps the bits of the abandoned one, which the logic_bench row catches; the
one-shot's timer resistor ten times longer, which moves the off-time that
the model takes and fails the model_repeated row; and the coarse trip's leg
as wide as the converter's whole mirror diode, which brings the coarse trip
down to about 28 mA and fails the coarse_trip row.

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
