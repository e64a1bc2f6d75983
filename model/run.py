#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    model parameters from block decks, model against transistors
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"

# Code 9 is used by the transistors and the model alike. Its static trip is
# about 36.5 mA at tt (model bench at commit 5d7fb48), two codes above the code 7
# that the guard bench reaches by calibration at tt.
EVENT_CODE = 9

# Limits by count: a run past these is a failure, not a result.
NGSPICE_MINUTES = 10
ICARUS_MINUTES = 5
PARALLEL_RUNS = 2

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURE = re.compile(r"(?i)\berror\b|timestep too small|aborted|interrupted|\bfailed\b|"
                     r"no such|unable to open|undefined")
VALUE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class RunFailed(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise RunFailed(f"{name} is not set; the script runs under signoff")
    return value


def spiceinit(folder):
    pdk = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (pdk / name).is_file():
            raise RunFailed(f"OSDI model {pdk / name} is missing")
        lines.append(f"osdi {pdk / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def simulate(folder, name, parameters, expected):
    """Run one deck of benches/model with the corner's header and netlist.

    Returns {name: [values]} of its echoed figures; every expected name must
    be there with numbers only, and the log must hold no error.
    """
    body = (DECKS / f"{name}.sp").read_text().split("\n")
    lines = [body[0],
             f".include {setting('SIGNOFF_HEADER')}",
             f".include {setting('SIGNOFF_NETLIST')}"]
    lines += [f".param {key} = {value}" for key, value in parameters.items()]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT,
                                  timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"{name} deck ran past {NGSPICE_MINUTES} minutes; see {log}")
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit code {done.returncode}"
        raise RunFailed(f"{name} deck failed: {shown}; see {log}")

    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(number(match[2]))
    for key in expected:
        if key not in found or None in found[key]:
            raise RunFailed(f"{name} deck printed no number for {key}; see {log}")
    return found


def ladder_taps(folder):
    text = (folder / "ladder.log").read_text()
    taps = {}
    for match in re.finditer(r"(?m)^code (\d+) tap (\S+)$", text):
        value = number(match[2])
        if value is None:
            raise RunFailed(f"ladder deck printed tap {match[2]} at code {match[1]}")
        taps[int(match[1])] = value
    if sorted(taps) != list(range(32)):
        raise RunFailed("ladder deck did not print a tap for each of the 32 codes")
    return [taps[code] for code in range(32)]


def line_fit(points):
    """Least-squares line through (x, y) points: (intercept, slope, largest residual)."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - intercept - slope * x) for x, y in points)
    return intercept, slope, residual


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def block_parameters(folder, pool):
    first = {
        "scr": pool.submit(simulate, folder, "scr", {}, [
            "latched_current", "latched_voltage", "regen_ns", "hold_voltage",
            "hold_current", "storage_ns"]),
        "ladder": pool.submit(simulate, folder, "ladder", {}, []),
    }
    scr = {key: values[-1] for key, values in first["scr"].result().items()}
    first["ladder"].result()
    taps = ladder_taps(folder)

    second = {
        "sense": pool.submit(simulate, folder, "sense",
                             {"istep": scr["latched_current"], "vcross": taps[EVENT_CODE]}, [
            "vsense_10", "vsense_20", "vsense_30", "vsense_40", "vsense_reclose_10",
            "vsense_reclose_30", "rise05_ns", "rise25_ns", "slope_rise_v_per_us",
            "slope_fall_v_per_us"]),
        "switch": pool.submit(simulate, folder, "switch", {}, [
            "header_drop", "footer_drop", "header_current", "cut_ns", "off_us", "vdd_on",
            "ramp_v_per_us", "dead_ns", "final_ns"]),
        "coarse": pool.submit(simulate, folder, "coarse",
                              {"istep": scr["latched_current"]}, ["coarse_ma", "coarse_ns"]),
    }
    sense = {key: values[-1] for key, values in second["sense"].result().items()}
    switch = {key: values[-1] for key, values in second["switch"].result().items()}
    coarse = {key: values[-1] for key, values in second["coarse"].result().items()}
    for key in ("slope_rise_v_per_us", "slope_fall_v_per_us"):
        if sense[key] <= 0:
            raise RunFailed(f"sense deck gave a slope of {sense[key]} V/us")

    comparator = pool.submit(simulate, folder, "comparator", {
        "code": EVENT_CODE, "vcenter": taps[EVENT_CODE],
        "slope_rise": sense["slope_rise_v_per_us"], "slope_fall": sense["slope_fall_v_per_us"]},
        ["vrise", "vfall", "tap", "delay_rise_ns", "delay_fall_ns"])
    event = pool.submit(simulate, folder, "event", {"code": EVENT_CODE}, ["stop_ns"])
    comparator = {key: values[-1] for key, values in comparator.result().items()}
    transistor_stop_ns = event.result()["stop_ns"][-1]

    # threshold chain
    tap_low, tap_step, tap_error = line_fit(list(enumerate(taps)))
    gain_points = [(current, sense[f"vsense_{current}"]) for current in (10, 20, 30, 40)]
    sense_offset, sense_gain, _ = line_fit(gain_points)
    reclose_gain = (sense["vsense_reclose_30"] - sense["vsense_reclose_10"]) / 20
    reclose_offset = sense["vsense_reclose_10"] - 10 * reclose_gain
    cmp_offset = (comparator["vrise"] + comparator["vfall"]) / 2 - comparator["tap"]
    cmp_hysteresis = comparator["vrise"] - comparator["vfall"]

    # sense step response, pure delay and first-order lag through the 5% and
    # 25% points of the swing
    tau = (sense["rise25_ns"] - sense["rise05_ns"]) / (math.log(1 / 0.75) - math.log(1 / 0.95))
    delay = sense["rise05_ns"] - tau * math.log(1 / 0.95)
    if tau <= 0 or delay < 0:
        raise RunFailed(f"sense step response gave tau {tau:.3f} ns and delay {delay:.3f} ns")

    # bench SCR, latched line through the holding point
    scr_ron = ((scr["latched_voltage"] - scr["hold_voltage"])
               / (scr["latched_current"] - scr["hold_current"]))
    if scr_ron <= 0:
        raise RunFailed(f"bench SCR gave an on-resistance of {scr_ron:.3f} ohm")

    current = switch["header_current"]
    parameters = {
        "VDD_FULL_V": float(setting("SIGNOFF_VDD")),
        "VDD_ON_V": switch["vdd_on"],
        "R_HEADER_OHM": switch["header_drop"] / current,
        "R_FOOTER_OHM": switch["footer_drop"] / current,
        "TAP_LOW_V": tap_low,
        "TAP_STEP_V": tap_step,
        "SENSE_GAIN_V_PER_MA": sense_gain,
        "SENSE_OFFSET_V": sense_offset,
        "RECLOSE_GAIN_V_PER_MA": reclose_gain,
        "RECLOSE_OFFSET_V": reclose_offset,
        "CMP_OFFSET_V": cmp_offset,
        "CMP_HYST_V": cmp_hysteresis,
        "SENSE_DELAY_NS": delay,
        "SENSE_TAU_NS": tau,
        "CMP_RISE_NS": comparator["delay_rise_ns"],
        "CMP_FALL_NS": comparator["delay_fall_ns"],
        "CUT_NS": switch["cut_ns"],
        "OFFTIME_NS": switch["off_us"] * 1e3,
        "DEAD_NS": switch["dead_ns"],
        "RAMP_V_PER_US": switch["ramp_v_per_us"],
        "FINAL_NS": switch["final_ns"],
        "COARSE_MA": coarse["coarse_ma"],
        "COARSE_NS": coarse["coarse_ns"],
        "SCR_REGEN_NS": scr["regen_ns"],
        "SCR_HOLD_V": scr["hold_voltage"],
        "SCR_HOLD_MA": scr["hold_current"] * 1e3,
        "SCR_RON_OHM": scr_ron,
        "SCR_STORAGE_NS": scr["storage_ns"],
    }
    for key, value in parameters.items():
        if not math.isfinite(value) or (value < 0 and key != "CMP_OFFSET_V"):
            raise RunFailed(f"parameter {key} came out as {value}")

    threshold_ma = ((tap_low + tap_step * EVENT_CODE + cmp_offset + cmp_hysteresis / 2
                     - sense_offset) / sense_gain)
    extra = {"tap_fit_error_mv": tap_error * 1e3, "threshold_ma": threshold_ma,
             "scr_latched_ma": scr["latched_current"] * 1e3}
    return parameters, extra, transistor_stop_ns


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def run_model(folder, parameters):
    listed = ", ".join(f".{key}({value:.6g})" for key, value in parameters.items())
    (folder / "params.svh").write_text(
        "// params.svh    model parameters of this corner\n"
        "// Written by model/run.py from the block decks of benches/model.\n\n"
        f"`define EVENT_CODE {EVENT_CODE}\n"
        f"`define SUPPLY_V {float(setting('SIGNOFF_VDD')):.6g}\n"
        f"`define MODEL_PARAMETERS {listed}\n")

    image = folder / "model_tb.vvp"
    sources = [MODEL / "scr_model.sv", MODEL / "delis_model.sv", MODEL / "model_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image)]
                              + [str(source) for source in sources],
                              capture_output=True, text=True, timeout=ICARUS_MINUTES * 60)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise RunFailed(f"iverilog failed or warned; see {folder / 'iverilog.log'}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=ICARUS_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"model testbench ran past {ICARUS_MINUTES} minutes")
    text = done.stdout + done.stderr
    (folder / "model_tb.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?i)fatal|error|warning", text):
        raise RunFailed(f"model testbench failed; see {folder / 'model_tb.log'}")

    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line.strip())
        if match:
            found[match[1]] = number(match[2])
    for key in ("model_stop_ns", "events_cleared"):
        if found.get(key) is None:
            raise RunFailed(f"model testbench printed no number for {key}")
    return found["model_stop_ns"], int(found["events_cleared"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        parameters, extra, transistor_stop_ns = block_parameters(folder, pool)
    model_stop_ns, cleared = run_model(folder, parameters)
    if transistor_stop_ns <= 0:
        raise RunFailed(f"transistor stop time of {transistor_stop_ns} ns")
    error_pct = abs(model_stop_ns - transistor_stop_ns) / transistor_stop_ns * 100

    figures = {
        "trip_error_pct": error_pct,
        "events_cleared": cleared,
        "transistor_stop_ns": transistor_stop_ns,
        "model_stop_ns": model_stop_ns,
        "event_code": EVENT_CODE,
        "threshold_ma": extra["threshold_ma"],
        "tap_low_mv": parameters["TAP_LOW_V"] * 1e3,
        "tap_step_mv": parameters["TAP_STEP_V"] * 1e3,
        "tap_fit_error_mv": extra["tap_fit_error_mv"],
        "sense_gain_mv_per_ma": parameters["SENSE_GAIN_V_PER_MA"] * 1e3,
        "sense_offset_mv": parameters["SENSE_OFFSET_V"] * 1e3,
        "reclose_gain_mv_per_ma": parameters["RECLOSE_GAIN_V_PER_MA"] * 1e3,
        "reclose_offset_mv": parameters["RECLOSE_OFFSET_V"] * 1e3,
        "cmp_offset_mv": parameters["CMP_OFFSET_V"] * 1e3,
        "cmp_hysteresis_mv": parameters["CMP_HYST_V"] * 1e3,
        "sense_delay_ns": parameters["SENSE_DELAY_NS"],
        "sense_tau_ns": parameters["SENSE_TAU_NS"],
        "cmp_rise_ns": parameters["CMP_RISE_NS"],
        "cmp_fall_ns": parameters["CMP_FALL_NS"],
        "cut_ns": parameters["CUT_NS"],
        "offtime_us": parameters["OFFTIME_NS"] / 1e3,
        "dead_ns": parameters["DEAD_NS"],
        "ramp_v_per_us": parameters["RAMP_V_PER_US"],
        "final_ns": parameters["FINAL_NS"],
        "coarse_ma": parameters["COARSE_MA"],
        "coarse_ns": parameters["COARSE_NS"],
        "vdd_on_v": parameters["VDD_ON_V"],
        "header_ohm": parameters["R_HEADER_OHM"],
        "footer_ohm": parameters["R_FOOTER_OHM"],
        "scr_latched_ma": extra["scr_latched_ma"],
        "scr_regen_ns": parameters["SCR_REGEN_NS"],
        "scr_hold_v": parameters["SCR_HOLD_V"],
        "scr_hold_ma": parameters["SCR_HOLD_MA"],
        "scr_ron_ohm": parameters["SCR_RON_OHM"],
        "scr_storage_ns": parameters["SCR_STORAGE_NS"],
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, OSError, subprocess.SubprocessError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
