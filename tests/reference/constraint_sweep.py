#!/usr/bin/env python3
# Second measurement of the latch constraints by a fine skew sweep

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from reference_tools import (REPOSITORY, InputError, SelfTest, SimulationError, Tally, display, field, number,
                             parse_scope_options, read_json, read_kit_corner, read_scope, read_spiceinit, read_subcircuit,
                             read_toml, supply_levels)

# Rule and sweep
SETTLE = 0.1
PUSH_OUT = 0.1
GLITCH = 0.1
STEP_PS = 0.1
HALF_WINDOW_PS = 2.0
BOUND_PS = 0.5
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
START_NS = 0.05
GAP_NS = 1.0
SETTLE_NS = 1.0
TAIL_NS = 0.5
RUN_LIMIT_S = 600

HEADER_KEYS = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
               "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
               "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"]


# Thresholds from the kit's Liberty header, read up to the first cell
def read_thresholds(path):
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None
    header = text.split("cell (", 1)[0]
    values = {}
    for key in HEADER_KEYS:
        match = re.search(rf"\b{key}\s*:\s*([-0-9.eE+]+)\s*;", header)
        if not match:
            raise InputError(f"{path}: the header has no {key}")
        values[key] = float(match.group(1))
    derate = re.search(r"\bslew_derate_from_library\s*:\s*([-0-9.eE+]+)\s*;", header)
    if derate and float(derate.group(1)) != 1.0:
        raise InputError(f"{path}: slew_derate_from_library is {derate.group(1)}; only 1 is handled")
    return values


# Straight ramp: full time, start to its input-threshold crossing
def ramp(slew_ns, rise, thresholds):
    way = "rise" if rise else "fall"
    span = (thresholds[f"slew_upper_threshold_pct_{way}"] - thresholds[f"slew_lower_threshold_pct_{way}"]) / 100
    if span <= 0:
        raise InputError("the slew thresholds leave no span")
    full = slew_ns / span
    share = thresholds["input_threshold_pct_rise"] / 100 if rise else 1 - thresholds["input_threshold_pct_fall"] / 100
    return full, full * share


# Piecewise-linear points (ns, V) of D and the enable for one run, and the span the rule judges
def waveforms(kind, rise, enable_slew, data_slew, x, vdd, thresholds):
    old, new = (0.0, vdd) if rise else (vdd, 0.0)
    data_full, data_before = ramp(data_slew, rise, thresholds)
    close_full, close_before = ramp(enable_slew, False, thresholds)
    open_full, open_before = ramp(enable_slew, True, thresholds)
    # The closing crossing sits late enough for D to start after START_NS at a relaxed skew
    close_cross = START_NS + 2 * (data_full + close_full) + GAP_NS
    if kind == "setup":
        data_cross = close_cross - x
        enable = [(0, vdd), (close_cross - close_before, vdd), (close_cross - close_before + close_full, 0.0)]
        last = max(enable[-1][0], data_cross - data_before + data_full)
    elif kind == "hold":
        data_cross = close_cross + x
        enable = [(0, vdd), (close_cross - close_before, vdd), (close_cross - close_before + close_full, 0.0)]
        last = max(enable[-1][0], data_cross - data_before + data_full)
    else:
        # Close to store the old value, move D, then a pulse of width x
        enable = [(0, vdd), (START_NS, vdd), (START_NS + close_full, 0.0)]
        data_cross = START_NS + close_full + GAP_NS + data_before
        open_start = data_cross - data_before + data_full + GAP_NS
        open_cross = open_start + open_before
        close_start = open_cross + x - close_before
        enable.append((open_start, 0.0))
        if close_start > open_start + open_full:
            enable += [(open_start + open_full, vdd), (close_start, vdd)]
        else:
            peak = (1 + open_start / open_full + close_start / close_full) / (1 / open_full + 1 / close_full)
            enable.append((peak, vdd * (peak - open_start) / open_full))
        enable.append((close_start + close_full, 0.0))
        last = enable[-1][0]
    data_start = data_cross - data_before
    if data_start <= 0:
        raise InputError(f"{kind} at {x} ns moves D before the run starts")
    data = [(0, old), (data_start, old), (data_start + data_full, new)]
    end = last + SETTLE_NS + TAIL_NS
    judged = START_NS if kind == "hold" else last + SETTLE_NS
    return data, enable, judged, end


# Waveform measures
def crossings(time, values, level, rise):
    above = values >= level
    if rise:
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for k in found:
        a, b = values[k], values[k + 1]
        out.append(time[k] + (level - a) / (b - a) * (time[k + 1] - time[k]))
    return out


def level_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise SimulationError(f"the waveform ends at {time[-1]:.4g} s, before {at:.4g} s")
    return float(numpy.interp(at, time, values))


# The rule on one run's waveforms: (passes, delay in s or None)
def judge(kind, rise, vdd, time, q, trigger, trigger_level, trigger_rise, judged_s, end_s, relaxed_delay, thresholds):
    window = (time >= judged_s) & (time <= end_s)
    if not numpy.any(window):
        raise SimulationError("no sample in the judged span")
    end = level_at(time, q, end_s)
    low, high = float(numpy.min(q[window])), float(numpy.max(q[window]))
    band = SETTLE * vdd
    if kind == "hold":
        old = 0.0 if rise else vdd
        excursion = max(abs(high - old), abs(low - old))
        return abs(end - old) <= band and excursion <= GLITCH * vdd, None
    new = vdd if rise else 0.0
    stored = all(abs(value - new) <= band for value in (end, low, high))
    starts = crossings(time, trigger, trigger_level, trigger_rise)
    level = vdd * thresholds["output_threshold_pct_rise" if rise else "output_threshold_pct_fall"] / 100
    arrivals = crossings(time, q, level, rise)
    if not starts:
        raise SimulationError("the trigger input never crosses its threshold")
    if not arrivals:
        return False, None
    delay = arrivals[-1] - starts[0]
    if relaxed_delay is None:
        return stored, delay
    return stored and delay <= (1 + PUSH_OUT) * relaxed_delay, delay


# Boundary of a sweep of (x, passes) pairs: the gap between the last failing and the first passing x
def boundary(results):
    ordered = sorted(results)
    passes = [passed for _, passed in ordered]
    if not passes or passes[0] or not passes[-1]:
        raise InputError("the sweep window does not hold the boundary (it must fail at its low end and pass at its high end)")
    first = passes.index(True)
    if not all(passes[first:]):
        raise InputError("the rule is not monotone in the sweep window")
    return ordered[first - 1][0], ordered[first][0]


# Read what the sweep needs for one cell and corner
def load_latch(cell, corner):
    kit = read_toml(REPOSITORY / "config" / "kit.toml")
    config = read_toml(REPOSITORY / "config" / "cells" / f"{cell}.toml")
    latch = config.get("latch")
    if not isinstance(latch, dict):
        return None
    vdd, temp, models = read_kit_corner(kit, corner)
    liberty_name = field(field(field(kit, "corner", "config/kit.toml"), corner, "config/kit.toml corner"), "liberty",
                         f"config/kit.toml corner.{corner}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set, so the kit's Liberty header cannot be read")
    library = field(kit, "library", "config/kit.toml")
    liberty = Path(pdk_root) / field(kit, "pdk", "config/kit.toml") / "libs.ref" / library / "lib" / f"{library}__{liberty_name}.lib"
    full_name = f"{library}__{cell}"
    netlist = REPOSITORY / "build" / "netlists" / f"{cell}.spice"
    ports, _ = read_subcircuit(netlist, full_name)
    constraints_path = REPOSITORY / "build" / "cells" / cell / corner / "constraints.json"
    return {
        "cell": cell, "corner": corner, "full_name": full_name, "vdd": vdd, "temp": temp, "models": models,
        "netlist": netlist, "ports": ports, "supplies": supply_levels(kit, ports), "thresholds": read_thresholds(liberty),
        "data": field(latch, "data", f"config/cells/{cell}.toml latch"),
        "enable": field(latch, "enable", f"config/cells/{cell}.toml latch"),
        "output": field(latch, "output", f"config/cells/{cell}.toml latch"),
        "load_pf": number(field(latch, "constraint_load_pf", f"config/cells/{cell}.toml latch"), "constraint_load_pf"),
        "constraints": read_json(constraints_path), "constraints_path": constraints_path,
    }


def pwl(points):
    return " ".join(f"{time:.12g}n {volts:.8g}" for time, volts in points)


# One deck of runs, each writing its waveforms to a file of its own
def sweep_deck(latch, runs):
    lines = [f"* constraint sweep of {latch['full_name']} at {latch['corner']}", f".include {latch['models']}",
             f".temp {latch['temp']:g}", f".option {OPTIONS}", f".include {latch['netlist']}"]
    for port, high in latch["supplies"].items():
        lines.append(f"v_{port.lower()} {port.lower()} 0 {latch['vdd'] if high else 0:g}")
    data, enable, output = latch["data"].lower(), latch["enable"].lower(), latch["output"].lower()
    lines.append(f"v_{data} {data} 0 pwl(0 0 1n 0)")
    lines.append(f"v_{enable} {enable} 0 pwl(0 0 1n 0)")
    lines.append(f"xdut {' '.join(port.lower() for port in latch['ports'])} {latch['full_name']}")
    lines.append(f"cload {output} 0 {latch['load_pf']:g}p")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, run in enumerate(runs):
        stop = run["end"] + 0.01
        lines += ["destroy all", f"alter @v_{data}[pwl] = [ {pwl(run['data'])} ]",
                  f"alter @v_{enable}[pwl] = [ {pwl(run['enable'])} ]",
                  f"tran {stop / 200:.6g}n {stop:.12g}n 0 {stop / 20:.6g}n",
                  f"wrdata run{index}.txt v({output}) v({data}) v({enable})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, count):
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {RUN_LIMIT_S} s") from None
    problems = [line.strip() for line in result.stdout.splitlines()
                if re.search(r"error|failed!|could not find a valid modelname|circuit not parsed|timestep too small|"
                             r"no convergence|singular matrix", line, re.IGNORECASE)]
    if problems:
        raise SimulationError("ngspice reports: " + " | ".join(problems[:3]))
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode}")
    waves = []
    for index in range(count):
        path = folder / f"run{index}.txt"
        if not path.is_file():
            raise SimulationError(f"run {index} wrote no waveform")
        waves.append(check_waveform(path))
    return waves


def check_waveform(path):
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is a garbled waveform: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 10:
        raise SimulationError(f"{path.name} is a garbled waveform")
    return table


# Sweep one point and compare its boundary with the stage's value
def sweep_point(latch, kind, rise, enable_slew, data_slew, stage_ns, folder, tally):
    vdd, thresholds = latch["vdd"], latch["thresholds"]
    edge = "rise" if rise else "fall"
    label = f"{latch['cell']} {latch['corner']} {kind} {latch['data']} {edge} at {latch['enable']} {enable_slew:g} ns, {latch['data']} {data_slew:g} ns"
    close_full, _ = ramp(enable_slew, False, thresholds)
    data_full, _ = ramp(data_slew, rise, thresholds)
    relaxed_x = close_full + data_full + GAP_NS
    centre = round(stage_ns * 1e4) / 1e4
    steps = int(round(HALF_WINDOW_PS / STEP_PS))
    xs = [centre + k * STEP_PS * 1e-3 for k in range(-steps, steps + 1)]
    runs = []
    for x in [relaxed_x] + xs:
        data, enable, judged, end = waveforms(kind, rise, enable_slew, data_slew, x, vdd, thresholds)
        runs.append({"x": x, "data": data, "enable": enable, "judged": judged, "end": end})
    print(f"{label}: {len(runs)} runs, {STEP_PS:g} ps apart", flush=True)
    waves = simulate(folder, sweep_deck(latch, runs), len(runs))

    trigger_rise = rise if kind != "pulse" else True
    trigger_level = vdd * thresholds["input_threshold_pct_rise" if trigger_rise else "input_threshold_pct_fall"] / 100
    column = 2 if kind == "setup" else 3

    def verdict(index, relaxed_delay):
        table, run = waves[index], runs[index]
        return judge(kind, rise, vdd, table[:, 0], table[:, 1], table[:, column], trigger_level, trigger_rise,
                     run["judged"] * 1e-9, run["end"] * 1e-9, relaxed_delay, thresholds)

    relaxed_passes, relaxed_delay = verdict(0, None)
    if not relaxed_passes:
        raise SimulationError(f"{label}: the relaxed run does not hold Q where the rule asks")
    results = [(runs[k]["x"], verdict(k, relaxed_delay)[0]) for k in range(1, len(runs))]
    failing, passing = boundary(results)
    found = (failing + passing) / 2
    difference_ps = abs(found - stage_ns) * 1e3
    passed = difference_ps <= BOUND_PS
    tally.record(passed, f"{label}: sweep {failing * 1e3:.2f} to {passing * 1e3:.2f} ps, stage {stage_ns * 1e3:.3f} ps, "
                         f"{difference_ps:.3f} ps apart: {'within' if passed else 'MISS'} {BOUND_PS:g} ps")


def compare(scope_path):
    cells, corners = read_scope(scope_path)
    spiceinit = read_spiceinit()
    tally = Tally()
    for cell in cells:
        for corner in corners:
            latch = load_latch(cell, corner)
            if latch is None:
                continue
            constraints, where = latch["constraints"], display(latch["constraints_path"])
            slews = field(constraints, "slew_ns", where)
            if not isinstance(slews, list) or len(slews) < 1:
                raise InputError(f"{where}: slew_ns is not a list")
            middle = len(slews) // 2
            tables = {}
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    values = field(field(field(constraints, kind, where), edge, f"{where} {kind}"), "value_ns", f"{where} {kind} {edge}")
                    try:
                        tables[kind, edge] = number(values[middle][middle], f"{where} {kind} {edge} value_ns")
                    except (IndexError, TypeError):
                        raise InputError(f"{where}: {kind} {edge} value_ns has no middle point") from None
            pulse = field(constraints, "min_pulse_width", where)
            try:
                written = number(field(pulse, "value_ns", where)[middle], f"{where} min_pulse_width")
                by_edge = {edge: number(field(field(pulse, edge, where), "value_ns", where)[middle], f"{where} min_pulse_width {edge}")
                           for edge in ("rise", "fall")}
            except (IndexError, TypeError):
                raise InputError(f"{where}: min_pulse_width has no middle value") from None
            pulse_edge = "rise" if by_edge["rise"] >= by_edge["fall"] else "fall"
            if abs(by_edge[pulse_edge] - written) > 1e-12:
                tally.record(False, f"{where}: min_pulse_width {written} ns is not the greater of its data edges")
            with tempfile.TemporaryDirectory(prefix="constraint_sweep_") as scratch:
                folder = Path(scratch)
                (folder / ".spiceinit").write_text(spiceinit)
                middle_slew = number(slews[middle], "slew")
                sweep_point(latch, "setup", True, middle_slew, middle_slew, tables["setup", "rise"], folder, tally)
                sweep_point(latch, "hold", False, middle_slew, middle_slew, tables["hold", "fall"], folder, tally)
                sweep_point(latch, "pulse", pulse_edge == "rise", middle_slew, number(slews[0], "slew"), written, folder, tally)
    if tally.total == 0:
        raise InputError(f"{display(scope_path)} names no cell with a latch table")
    return tally.finish("constraint sweep")


# Synthetic waveforms for the self-test
def synthetic_run(kind, rise, vdd, delay_s, trigger_at_s, q_final, glitch=0.0):
    time = numpy.linspace(0, 6e-9, 6001)
    trigger = numpy.clip((time - (trigger_at_s - 0.25e-9)) / 0.5e-9, 0, 1) * vdd
    if not rise and kind == "setup":
        trigger = vdd - trigger
    old = 0.0 if rise else vdd
    if kind == "hold":
        q = old + (glitch if rise else -glitch) * numpy.exp(-((time - 2e-9) / 0.1e-9) ** 2)
        q[time > 3e-9] = q_final
        return time, q, trigger
    arrival = trigger_at_s + delay_s
    shape = numpy.clip((time - (arrival - 0.05e-9)) / 0.1e-9, 0, 1)
    q = old + (q_final - old) * shape
    return time, q, trigger


def self_test():
    test = SelfTest((InputError, SimulationError))
    thresholds = {key: 50.0 for key in HEADER_KEYS}
    thresholds.update({"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                       "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0})
    vdd = 1.8

    def verdict(kind, rise, delay, relaxed, final, glitch=0.0):
        time, q, trigger = synthetic_run(kind, rise, vdd, delay, 1e-9, final, glitch)
        trigger_rise = rise if kind == "setup" else True
        return judge(kind, rise, vdd, time, q, trigger, vdd / 2, trigger_rise, 4e-9 if kind != "hold" else 0.05e-9, 5.5e-9,
                     relaxed, thresholds)

    # Setup and pulse: 12% late fails, 8% late passes, capture alone never passes
    for kind in ("setup", "pulse"):
        for rise in (True, False):
            new = vdd if rise else 0.0
            test.check(f"{kind} {'rise' if rise else 'fall'} 12% late fails", not verdict(kind, rise, 336e-12, 300e-12, new)[0])
            test.check(f"{kind} {'rise' if rise else 'fall'} 8% late passes", verdict(kind, rise, 324e-12, 300e-12, new)[0])
    test.check("setup that never reaches the new level fails", not verdict("setup", True, 300e-12, 300e-12, 1.5)[0])
    test.check("relaxed delay read from the waveform", abs(verdict("setup", True, 300e-12, None, vdd)[1] - 300e-12) < 1e-15)

    # Hold: glitch just inside and just outside 10% of the swing, in both directions
    for rise in (True, False):
        old = 0.0 if rise else vdd
        test.check(f"hold {'rise' if rise else 'fall'} 9.9% glitch passes", verdict("hold", rise, 0, None, old, 0.099 * vdd)[0])
        test.check(f"hold {'rise' if rise else 'fall'} 10.1% glitch fails", not verdict("hold", rise, 0, None, old, 0.101 * vdd)[0])
        test.check(f"hold {'rise' if rise else 'fall'} with Q at the new level fails", not verdict("hold", rise, 0, None, vdd - old)[0])

    # Boundary of a sweep, in either order of the results
    results = [(x / 10, x >= 3) for x in range(-5, 6)]
    test.check("boundary between the last fail and the first pass", boundary(results) == (0.2, 0.3))
    test.check("boundary of reversed results", boundary(list(reversed(results))) == (0.2, 0.3))
    test.check("window without a failing end refused", test.refused(boundary, [(0.1, True), (0.2, True)]))
    test.check("window without a passing end refused", test.refused(boundary, [(0.1, False), (0.2, False)]))
    test.check("non-monotone window refused", test.refused(boundary, [(0.1, False), (0.2, True), (0.3, False), (0.4, True)]))

    # Skew and width of the waveforms, from their threshold crossings
    for kind, rise in (("setup", True), ("setup", False), ("hold", False)):
        data, enable, _, _ = waveforms(kind, rise, 0.5, 1.5, 0.0123, vdd, thresholds)
        d_time = numpy.array([point[0] for point in data])
        e_time = numpy.array([point[0] for point in enable])
        d_cross = crossings(d_time, numpy.array([point[1] for point in data]), vdd / 2, rise)[0]
        e_cross = crossings(e_time, numpy.array([point[1] for point in enable]), vdd / 2, False)[0]
        skew = e_cross - d_cross if kind == "setup" else d_cross - e_cross
        test.check(f"{kind} {'rise' if rise else 'fall'} skew is {skew:.6f} ns", abs(skew - 0.0123) < 1e-9)
    for width in (0.05, 0.3, 2.0):
        _, enable, _, _ = waveforms("pulse", True, 1.5, 0.01, width, vdd, thresholds)
        time = numpy.array([point[0] for point in enable[3:]])
        volts = numpy.array([point[1] for point in enable[3:]])
        measured = crossings(time, volts, vdd / 2, False)[0] - crossings(time, volts, vdd / 2, True)[0]
        test.check(f"pulse of {width} ns measures {measured:.6f} ns", abs(measured - width) < 1e-9)

    # Missing and garbled inputs
    with tempfile.TemporaryDirectory(prefix="constraint_sweep_test_") as scratch:
        folder = Path(scratch)
        test.check("missing constraints.json refused", test.refused(read_json, folder / "constraints.json"))
        (folder / "garbled.json").write_text('{"slew_ns": [0.01,')
        test.check("garbled constraints.json refused", test.refused(read_json, folder / "garbled.json"))
        (folder / "header.lib").write_text("library (x) {\n  input_threshold_pct_rise : 50;\n  cell (a) {\n")
        test.check("header without thresholds refused", test.refused(read_thresholds, folder / "header.lib"))
        test.check("missing Liberty refused", test.refused(read_thresholds, folder / "absent.lib"))
        (folder / "run0.txt").write_text("time v(q)\n0 0\n")
        test.check("garbled waveform refused", test.refused(lambda: check_waveform(folder / "run0.txt")))
    return test.finish()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scope", type=Path, help="scope whose latch cells to sweep")
    parser.add_argument("--self-test", action="store_true", help="check the rule, the boundary and the readers, then exit")
    arguments = parse_scope_options(parser)
    if arguments.self_test:
        return self_test()
    try:
        return compare(arguments.scope)
    except (InputError, SimulationError) as error:
        print(f"constraint sweep: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
