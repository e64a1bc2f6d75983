# DELIS

DELIS is a latch-up current self-stop guard for the 3.3 V interface domain of
an inference accelerator, on IHP SG13G2. The domain returns to ground through
an NMOS footer whose sense fingers carry one thousandth of its current. When
a parasitic SCR latches and that current crosses a calibrated threshold, the
guard opens the PMOS header within tens of nanoseconds, holds it open for
about 1 us while the 1 nF domain capacitor discharges into the SCR, and then
recloses softly, so the domain resets itself with no host action. At boot a
SystemVerilog controller searches the threshold code that sits just above the
domain's own switching current.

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

## Results

The table gives the first cut's figures. Every figure comes from the
schematic, with estimated wire loads, in one `make check` (the project's tests
and `signoff run signoff/delis.toml`) of commit 82fc1d9 on 8 cores, in a fresh
clone (report in `build/signoff/delis/report.json`).
No block is drawn or modelled yet. That run ended SIGNOFF OPEN, because the
model, the logic bench around it and the flow are not built (see
`signoff/pending`).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function (latch events cleared, of two) | at least 2 | 2 | 2 | 2 | 2 | met |
| latch_stop (ns) | at most 1000 | 36.4 | 43.6 | 41.5 | 31.6 | met |
| latch_stop_fast (ns, stretch) | at most 300 | 36.4 | 43.6 | 41.5 | 31.6 | met |
| recovery (us) | at most 5 | 1.91 | 2.37 | 2.50 | 1.56 | met |
| no_false_trip (openings in 100 cycles) | at most 0 | 0 | 0 | 0 | 0 | met |
| normal_drop (mV at 10 mA) | at most 120 | 41.4 | 46.1 | 66.3 | 41.7 | met |
| threshold (mA, calibrated) | 22 to 45 | 24.6 | 24.1 | 23.8 | 26.5 | met |
| threshold_mismatch (mA, 20 seeds at tt) | 22 to 45 | 24.3 to 25.8 | | | | met |
| threshold_uncalibrated (mA, code 16, reported) | none | 34.6 | 32.0 | 31.4 | 37.5 | reported |
| threshold_uncalibrated_mismatch (mA, 20 seeds at tt) | none | 27.8 to 41.5 | | | | reported |
| quiescent (uA, zero load) | at most 50 | 26.2 | | | | met |
| scr_latched (mA, 3.0 and 3.6 V) | 60 to 150 | 104.1, 133.4 | | | | met |
| scr_latches (mA) | at least 60 | 118.8 | 97.6 | 99.7 | 139.3 | met |
| scr_holding (V, stretch) | 1.7 to 2.1 | 1.68 | | | | missed |
| sense_loop_margin (deg, 2 to 45 mA) | at least 45 | 84.9 to 94.1 | 85.1 to 93.4 | 84.6 to 94.3 | 84.6 to 98.0 | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | | met |
| recovery_busy (us, own row) | at most 5 | 1.98 | 2.40 | 2.59 | 1.59 | met |
| reclose_busy (trips, own row) | at most 0 | 0 | 0 | 0 | 0 | met |
| model_agreement, model_repeated, logic_bench | | | | | | not built |
| flow_routed, flow_slack_slow, flow_slack_fast | | | | | | not built |

Wall time on 8 cores: 30 minutes for `make check` in that run (1778 s, of
which the spec check took 1776 s), against a target of 30 minutes; a
single-threaded `make reclose` shared the cores for part of it at low
priority. `.ci/run` adds only its tool checks to this. The 20-seed threshold
run of the trip bench takes most of the time.

## Commands

The main job, the guard bench at typical with the logic calibrating the
threshold:

    make guard

The tests, the project's own followed by the whole sign-off (this is what CI
runs):

    make check

`make reclose` and `make powerup` run the two recorded benches at their
corners into `build/records`.

## Tools

The project needs these, as installed on the design machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the calibration logic, in d_cosim and in its testbench |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models |
| GNU make, Python 3 | build and the ladder generator |

`signoff run` ends SIGNOFF OPEN while rows stand in `signoff/pending`, which
CI prints first. That is not a sign-off.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file, the top cell and the ladder's generator |
| `benches/` | plain ngspice decks and their shared includes |
| `rtl/` | calibration controller and its d_cosim wrapper |
| `signoff/` | configuration, the locked limits copy, the pending list |
| `doc/` | design review and design notes |
| `tests/` | the logic testbench, the d_cosim smoke test and the test runner |
