#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    finger merge on small extracted netlists
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
WORK  = ROOT / "build" / "tests" / "merge_fingers"

SYMMETRIC = {"ad": "95f", "as": "95f", "pd": "0.88u", "ps": "0.88u", "w": "0.5u", "l": "0.45u", "pre_layout": "0"}
failures = []


def check(condition, case, text):
    if not condition:
        failures.append(f"{case}: {text}")


def merge(case, *arguments):
    """Run the merge on tests/cases/CASE.spice; returns exit code, output text or None, and the log."""
    target = WORK / f"{case}.spice"
    if not arguments:
        arguments = (CASES / f"{case}.spice", target)
    done = subprocess.run([sys.executable, ROOT / "layout" / "merge_fingers.py", *arguments],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, target.read_text() if target.exists() else None, done.stdout + done.stderr


def cells(text):
    """{subcircuit: [(nets, model, parameters, m)]} and {subcircuit: [other lines]}."""
    devices, others, name = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            devices[name], others[name] = [], [line]
        elif words[0].lower().startswith("x"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            count = int(parameters.pop("m", "1"))
            devices[name].append((tuple(words[1:5]), words[5], tuple(sorted(parameters.items())), count))
        else:
            others[name].append(line)
    return devices, others


def width(value):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def expect_merge(case, fingers, wanted):
    """Merge CASE and compare each subcircuit's devices, in any order, with wanted."""
    code, text, log = merge(case)
    check(code == 0, case, f"exit {code}: {log.strip()}")
    if code or text is None:
        return
    check(f"{fingers} fingers into {sum(map(len, wanted.values()))} devices" in log, case, f"summary line '{log.strip()}'")
    source_devices, source_others = cells((CASES / f"{case}.spice").read_text())
    devices, others = cells(text)
    check(list(devices) == list(wanted), case, f"subcircuits {list(devices)}, expected {list(wanted)}")
    for name, expected in wanted.items():
        found = sorted(devices.get(name, []))
        expected = sorted((nets, model, tuple(sorted(parameters.items())), count) for nets, model, parameters, count in expected)
        check(found == expected, case, f"{name} holds {found}, expected {expected}")
        check(others.get(name) == source_others[name], case, f"{name}: lines other than devices changed")
        drawn = sum(width(dict(parameters)["w"]) for _, _, parameters, _ in source_devices[name])
        merged = sum(width(dict(parameters)["w"]) * count for _, _, parameters, count in devices.get(name, []))
        check(abs(drawn - merged) < 1e-12, case, f"{name}: width {merged:g} after the merge, {drawn:g} before")


def expect_failure(case, *arguments):
    code, text, log = merge(case, *arguments)
    check(code != 0, case, f"passed on an input that must fail: {log.strip()}")
    check(text is None, case, "wrote an output on an input that must fail")


shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)

# ------------------------------------------------------------------------------
# Merged answers
# ------------------------------------------------------------------------------
edge = SYMMETRIC | {"as": "0.17p", "ps": "1.68u"}
expect_merge("merge_array", 7, {"array": [
    (("drain", "gate", "source", "body"), "sg13_hv_nmos", SYMMETRIC, 3),
    (("drain", "gate", "source", "body"), "sg13_hv_nmos", edge, 2),
    (("body", "body", "body", "body"), "sg13_hv_nmos", SYMMETRIC, 2),
]})

expect_merge("merge_two_cells", 5, {
    "first":  [(("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC, 2)],
    "second": [(("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC, 3)],
})

# ------------------------------------------------------------------------------
# Fingers that must stay apart
# ------------------------------------------------------------------------------
# The last two are mirror images of each other's drain side, so they differ.
expect_merge("merge_distinct", 9, {"distinct": [
    (("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC, 1),
    (("a", "b", "e", "d"), "sg13_hv_nmos", SYMMETRIC, 1),
    (("a", "e", "c", "d"), "sg13_hv_nmos", SYMMETRIC, 1),
    (("a", "b", "c", "e"), "sg13_hv_nmos", SYMMETRIC, 1),
    (("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC | {"l": "0.9u"}, 1),
    (("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC | {"w": "1u"}, 1),
    (("a", "b", "c", "d"), "sg13_hv_pmos", SYMMETRIC, 1),
    (("a", "b", "c", "d"), "sg13_hv_nmos", SYMMETRIC | {"ad": "0.17p", "pd": "1.68u"}, 1),
    (("a", "b", "c", "d"), "sg13_hv_nmos", edge, 1),
]})

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
for case in ("merge_garbled_no_subckt", "merge_garbled_truncated", "merge_garbled_continuation",
             "merge_garbled_parameter", "merge_garbled_multiplied", "merge_garbled_nets"):
    expect_failure(case)
expect_failure("merge_missing", CASES / "merge_missing.spice", WORK / "merge_missing.spice")
expect_failure("merge_one_argument", CASES / "merge_array.spice")

for failure in failures:
    print(f"FAIL  {failure}")
print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
