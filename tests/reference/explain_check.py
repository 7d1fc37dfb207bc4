#!/usr/bin/env python3
# etch-sigma explain against sigma.json and the written Liberty

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty_reader import Table, interpolate, read_arc
from reference_tools import (REPOSITORY, InputError, SelfTest, Tally, display, read_entries, read_json, read_scope, stored_state,
                             verdict, within)

LIBRARY_PREFIX = "sky130_fd_sc_hd__"
CELL = "lpflow_isobufsrc_1"
CORNER = "tt"
EXPLAIN = REPOSITORY / "build" / "cmake" / "etch-sigma"
RUN_LIMIT_S = 60

# Bounds as relative share and floor: explain prints six significant digits and shares to four decimals
FIGURE_BOUND = (2e-5, 1e-9)
SHARE_BOUND = (0.0, 6e-5)

# Report patterns
QUANTITY_ROW = re.compile(r"^(cell_(rise|fall)|(rise|fall)_transition)\s+(\S+)\s+(\S+)$")
SHARE_TITLE = re.compile(r"^Share of the (delay|transition) variance by drawn device$")
SHARE_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\d\.\d{4})\s+(\S+)\s+")
STATE_LINE = re.compile(r"^(\S+) to (\S+) is a (\w+) arc, and its (rise|fall) edge is taken in side state (\S+( stored)?)\.$")
SPLIT_LINE = re.compile(r"^(\S+)'s share splits among the parameters its model card draws: (.+)\.$")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None


@dataclass
class Printed:
    figures: dict
    shares: dict
    splits: dict        # kind: device: variable: share
    state: tuple        # (timing type, side state) of an edge-triggered arc, else None


# Parse the printed figures of one explanation
def read_explanation(text, edge, where):
    figures = {}
    shares = {"delay": {}, "transition": {}}
    splits = {"delay": {}, "transition": {}}
    state = None
    section = None
    for line in text.splitlines():
        quantity = QUANTITY_ROW.match(line)
        title = SHARE_TITLE.match(line)
        row = SHARE_ROW.match(line)
        split = SPLIT_LINE.match(line)
        stated = STATE_LINE.match(line)
        if quantity:
            figures[quantity.group(1)] = (number(quantity.group(4), where), number(quantity.group(5), where))
        elif title:
            section = title.group(1)
        elif stated:
            if stated.group(4) != edge:
                raise InputError(f"{where}: the state line is of the {stated.group(4)} edge")
            state = (stated.group(3), stated.group(5))
        elif split and section:
            parts = {}
            for part in split.group(2).split(", "):
                words = part.split()
                if len(words) != 2:
                    raise InputError(f"{where}: cannot read {part!r} in the split of {split.group(1)}")
                parts[words[0]] = number(words[1], where)
            splits[section][split.group(1)] = parts
        elif row and section:
            shares[section][row.group(2)] = number(row.group(3), where)
    for name in (f"cell_{edge}", f"{edge}_transition"):
        if name not in figures:
            raise InputError(f"{where}: no {name} row")
    for kind, table in shares.items():
        if not table:
            raise InputError(f"{where}: no {kind} shares")
    return Printed(figures, shares, splits, state)


def run_explain(cell, pin, output, edge, slew, load, binary=EXPLAIN):
    command = [str(binary), "explain", cell, pin, output, edge, "--slew", repr(slew), "--load", repr(load), "--corner", CORNER]
    try:
        done = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise InputError(f"etch-sigma explain did not run: {failure}") from None
    if done.returncode != 0:
        raise InputError(f"etch-sigma explain {pin} {output} {edge} failed: {done.stderr.strip()}")
    return done.stdout


# Shares from sigma.json at one point, by bilinear variance
def hand_shares(edge_sigma, kind, slews, loads, slew, load, where):
    sigma = edge_sigma[f"{kind}_sigma_ns"]
    variances = {}
    for device, table in edge_sigma[f"{kind}_shares"].items():
        values = [[table[i][j] * sigma[i][j] ** 2 for j in range(len(loads))] for i in range(len(slews))]
        variances[device] = interpolate(Table(slews, loads, values), slew, load, where)
    total = sum(variances.values())
    return {device: (value / total if total > 0 else 0.0) for device, value in variances.items()}


# Each card device's share split by its parameters' own variances, by hand interpolation of sensitivity.json
def hand_splits(sensitivity, arc_slopes, expected, kind, slews, loads, slew, load, where):
    splits = {}
    entries = read_entries(sensitivity, f"{where} sensitivity.json")
    slopes = arc_slopes[f"{kind}_slope_ns"]
    owners = {}
    for index, entry in enumerate(entries):
        if entry.on_card:
            owners.setdefault(entry.owner, []).append((index, entry))
    for owner, listed in owners.items():
        variances = {}
        for index, entry in listed:
            values = [[len(entry.devices) * slopes[i][j][index] ** 2 for j in range(len(loads))] for i in range(len(slews))]
            variances[entry.variable] = interpolate(Table(slews, loads, values), slew, load, where)
        total = sum(variances.values())
        splits[owner] = {variable: (expected[owner] * value / total if total > 0 else 0.0) for variable, value in variances.items()}
    return splits


# The side state that serves an edge of an edge-triggered arc, as (timing type, label), or None for a combinational arc
def serving_state(arc, edge, where):
    timing_type = arc.get("timing_type", "combinational")
    if timing_type == "combinational":
        return None
    serving = []
    for index, state in enumerate(arc["side_states"]):
        stored, _ = stored_state(state, f"{where} side state {index}")
        rises = (state["sense"] > 0) == (edge == "rise")
        if rises == (timing_type == "rising_edge"):
            levels = [f"{pin}={level}" for pin, level in sorted(state["levels"].items())]
            serving.append(",".join(levels + [f"{pin}={level} stored" for pin, level in sorted(stored.items())]))
    if len(serving) != 1:
        raise InputError(f"{where}: {len(serving)} side states serve the {edge} edge, not one")
    return timing_type, serving[0]


# Compare one explanation with its references
def judge(printed, tables, edge_sigma, slews, loads, slew, load, edge, tally, label, splits=None, state=None):
    figures, shares = printed.figures, printed.shares
    on_grid = slew in slews and load in loads
    kind_of = {f"cell_{edge}": "delay", f"{edge}_transition": "transition"}
    for name, (mean, sigma) in figures.items():
        kind = kind_of[name]
        sigma_name = f"ocv_sigma_cell_{edge}" if kind == "delay" else f"ocv_sigma_{edge}_transition"
        liberty_mean = interpolate(tables[name], slew, load, label)
        liberty_sigma = interpolate(tables[sigma_name], slew, load, label)
        json_sigma = interpolate(Table(slews, loads, edge_sigma[f"{kind}_sigma_ns"]), slew, load, label)
        source = "Liberty value" if on_grid else "hand interpolation of the Liberty"
        for what, reported, reference in ((f"{name} mean", mean, liberty_mean), (f"{name} sigma", sigma, liberty_sigma),
                                          (f"{name} sigma against sigma.json", sigma, json_sigma)):
            passed = within(reported, reference, FIGURE_BOUND)
            tally.record(passed, f"{label} {what}: explain {reported:.6g}, {source if 'json' not in what else 'sigma.json'} "
                                 f"{reference:.6g}, {verdict(passed)}")
    for kind in ("delay", "transition"):
        expected = hand_shares(edge_sigma, kind, slews, loads, slew, load, label)
        if set(expected) != set(shares[kind]):
            tally.record(False, f"{label} {kind} shares: explain names {sorted(shares[kind])}, sigma.json {sorted(expected)}, MISS")
            continue
        worst = max(abs(shares[kind][device] - expected[device]) for device in expected)
        top_printed = max(shares[kind], key=shares[kind].get)
        top_expected = max(expected, key=expected.get)
        passed = worst <= SHARE_BOUND[1] and top_printed == top_expected
        tally.record(passed, f"{label} {kind} shares: largest difference {worst:.2g} from sigma.json"
                             f"{'' if on_grid else ' by hand interpolation'}, top {top_printed} against {top_expected}, {verdict(passed)}")

        # A card device's share by its parameters
        wanted = splits[kind] if splits else {}
        if set(wanted) != set(printed.splits[kind]) or any(set(wanted[name]) != set(printed.splits[kind][name]) for name in wanted):
            tally.record(False, f"{label} {kind} card splits: explain gives {printed.splits[kind]}, sensitivity.json "
                                f"{sorted(wanted)}, MISS")
        elif wanted:
            worst = max(abs(printed.splits[kind][name][variable] - wanted[name][variable])
                        for name in wanted for variable in wanted[name])
            passed = worst <= SHARE_BOUND[1]
            tally.record(passed, f"{label} {kind} shares of {len(wanted)} card device{'s' if len(wanted) > 1 else ''} by parameter: largest difference "
                                 f"{worst:.2g} from sensitivity.json by hand interpolation, {verdict(passed)}")

    # The side state of an edge-triggered arc, with its stored level
    if state is not None or printed.state is not None:
        passed = printed.state == state
        tally.record(passed, f"{label} side state: explain {printed.state}, arcs.json {state}, {verdict(passed, 'same')}")


def compare(cells, binary=EXPLAIN):
    started = time.monotonic()
    tally = Tally()
    try:
        for cell in cells:
            folder = REPOSITORY / "build" / "cells" / cell / CORNER
            sigma = read_json(folder / "sigma.json")
            sensitivity = read_json(folder / "sensitivity.json")
            arcs = read_json(folder.parent / "arcs.json")
            liberty_path = REPOSITORY / "build" / "lib" / CORNER / f"{cell}.lib"
            if not liberty_path.is_file():
                raise InputError(f"{display(liberty_path)} not found: run the liberty stage first")
            liberty_text = liberty_path.read_text()
            slews, loads = sigma["slew_ns"], sigma["load_pf"]
            middle_i, middle_j = len(slews) // 2, len(loads) // 2
            # A grid point, and a point off the grid in both axes in the last interval
            points = [(slews[middle_i], loads[middle_j]),
                      (slews[-2] + 0.3 * (slews[-1] - slews[-2]), loads[-2] + 0.7 * (loads[-1] - loads[-2]))]
            print(f"{cell} {CORNER}: {len(sigma['arcs'])} arcs, each edge at {len(points)} points")
            for arc in sigma["arcs"]:
                tables = read_arc(liberty_text, LIBRARY_PREFIX + cell, arc["from"], arc["to"], display(liberty_path))
                arc_states = [item for item in arcs["arcs"] if (item["from"], item["to"]) == (arc["from"], arc["to"])]
                arc_slopes = [item for item in sensitivity["arcs"] if (item["from"], item["to"]) == (arc["from"], arc["to"])]
                if len(arc_states) != 1 or len(arc_slopes) != 1:
                    raise InputError(f"{cell}: arcs.json and sensitivity.json do not hold {arc['from']} to {arc['to']} once each")
                for edge, edge_sigma in arc["edges"].items():
                    state = serving_state(arc_states[0], edge, f"build/cells/{cell}/arcs.json {arc['from']} to {arc['to']}")
                    for slew, load in points:
                        label = f"{cell} {CORNER} {arc['from']} to {arc['to']} {edge} at {slew:g} ns, {load:g} pF"
                        printed = read_explanation(run_explain(cell, arc["from"], arc["to"], edge, slew, load, binary), edge, label)
                        splits = {kind: hand_splits(sensitivity, arc_slopes[0]["edges"][edge],
                                                    hand_shares(edge_sigma, kind, slews, loads, slew, load, label),
                                                    kind, slews, loads, slew, load, label)
                                  for kind in ("delay", "transition")}
                        judge(printed, tables, edge_sigma, slews, loads, slew, load, edge, tally, label, splits, state)
    except (InputError, KeyError, IndexError, TypeError) as failure:
        print(f"explain check: cannot run: {failure!r}")
        return 1
    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("explain check")


CANNED = """sky130_fd_sc_hd__lpflow_isobufsrc_1 tt, A to X rise, at input slew 0.2 ns and load 0.02 pF (a grid point), profile kit_mismatch

Quantity                    Mean            Sigma
cell_rise                   0.16            0.006
rise_transition             0.1             0.003
Times in ns; sigma as in ocv_sigma_cell_rise and ocv_sigma_rise_transition.

Share of the delay variance by drawn device
Rank  Device  Share     Model                         W um    L um    Fingers  Gate        Role
1     X0      0.6500    sky130_fd_pr__pfet_01v8_hvt   1       0.15    1        a_74_47     inverted A pull-up
2     X3      0.3500    sky130_fd_pr__nfet_01v8       0.65    0.15    2        SLEEP       SLEEP pull-down

Share of the transition variance by drawn device
Rank  Device  Share     Model                         W um    L um    Fingers  Gate        Role
1     X3      0.5500    sky130_fd_pr__nfet_01v8       0.65    0.15    2        SLEEP       SLEEP pull-down
2     X0      0.4500    sky130_fd_pr__pfet_01v8_hvt   1       0.15    1        a_74_47     inverted A pull-up
"""


def self_test():
    test = SelfTest(InputError)
    slews, loads = [0.1, 0.2, 0.4], [0.01, 0.02, 0.05]
    delay = [[0.10, 0.13, 0.21], [0.12, 0.16, 0.25], [0.17, 0.22, 0.33]]
    tables = {"cell_rise": Table(slews, loads, delay), "ocv_sigma_cell_rise": Table(slews, loads, [[0.004, 0.005, 0.008], [0.0045, 0.006, 0.0095], [0.006, 0.0078, 0.012]]),
              "rise_transition": Table(slews, loads, [[0.05, 0.08, 0.16], [0.06, 0.10, 0.19], [0.09, 0.13, 0.24]]),
              "ocv_sigma_rise_transition": Table(slews, loads, [[0.002, 0.0026, 0.004], [0.0023, 0.003, 0.0049], [0.003, 0.0039, 0.0061]])}
    edge_sigma = {"delay_sigma_ns": tables["ocv_sigma_cell_rise"].values, "transition_sigma_ns": tables["ocv_sigma_rise_transition"].values,
                  "delay_shares": {"X0": [[0.8, 0.7, 0.6], [0.75, 0.65, 0.4], [0.7, 0.5, 0.3]],
                                   "X3": [[0.2, 0.3, 0.4], [0.25, 0.35, 0.6], [0.3, 0.5, 0.7]]},
                  "transition_shares": {"X0": [[0.3, 0.4, 0.5], [0.35, 0.45, 0.55], [0.4, 0.6, 0.9]],
                                        "X3": [[0.7, 0.6, 0.5], [0.65, 0.55, 0.45], [0.6, 0.4, 0.1]]}}

    def verdicts(text, slew=0.2, load=0.02):
        tally = Tally()
        judge(read_explanation(text, "rise", "canned"), tables, edge_sigma, slews, loads, slew, load, "rise", tally, "  canned")
        return tally.passed == tally.total

    test.check("canned grid point passes", verdicts(CANNED))
    test.check("doubled sigma fails", not verdicts(CANNED.replace("0.006\n", "0.012\n")))
    test.check("mean of the other table fails", not verdicts(CANNED.replace("0.16 ", "0.10 ")))
    test.check("swapped top device fails", not verdicts(CANNED.replace("0.6500", "0.3500", 1).replace("0.3500    sky130_fd_pr__nfet", "0.6500    sky130_fd_pr__nfet", 1)))
    # Off the grid: slew 0.35 ns and load 0.03 pF by hand give delay 0.24 and sigma 0.0086917 (0.75 and 1/3 of the way)
    off = CANNED.replace("0.16            0.006", "0.24            0.00869167").replace("0.1             0.003", "0.1575          0.00438333")
    off = off.replace("0.6500", "0.4118").replace("0.3500", "0.5882")
    off = off.replace("1     X3      0.5500", "1     X3      0.2792").replace("2     X0      0.4500", "2     X0      0.7208")
    test.check("hand interpolation off the grid passes", verdicts(off, 0.35, 0.03))
    test.check("grid value off the grid fails", not verdicts(CANNED, 0.35, 0.03))
    test.check("missing transition row fails", test.refused(read_explanation, CANNED.replace("rise_transition ", "rise_slew "), "rise", "canned"))
    test.check("missing share section fails", test.refused(read_explanation, CANNED.split("Share of the transition")[0], "rise", "canned"))
    test.check("garbled number fails", test.refused(read_explanation, CANNED.replace("0.006\n", "0.0x6\n"), "rise", "canned"))
    test.check("point outside the table fails", test.refused(hand_shares, edge_sigma, "delay", slews, loads, 0.41, 0.02, "canned"))

    # The latch form: an edge-triggered arc names its serving state with the stored level, and X3, a card device whose
    # vth0 slope is sqrt 3 times its toxe slope everywhere, splits its share 3 to 1
    ratio = 3 ** 0.5
    slopes = [[[0.002, 0.001 * ratio * (1 + i + j), 0.001 * (1 + i + j)] for j in range(3)] for i in range(3)]
    sensitivity = {"classes": [{"name": "X0", "devices": ["X0"], "delvto_step_v": -0.017},
                               {"name": "X3:vth0", "class": "X3", "variable": "vth0", "devices": ["X3"], "step": 0.0144, "on_model_card": True},
                               {"name": "X3:toxe", "class": "X3", "variable": "toxe", "devices": ["X3"], "step": 6.1e-11, "on_model_card": True}]}
    arc_slopes = {"delay_slope_ns": slopes, "transition_slope_ns": slopes}
    stored_arc = {"from": "A", "to": "X", "timing_type": "rising_edge", "side_states": [
        {"levels": {"SLEEP": 0}, "sense": 1, "stored": {"X": 0}, "nodesets": {"X": 0}},
        {"levels": {"SLEEP": 1}, "sense": -1, "stored": {"X": 1}, "nodesets": {"X": 1}}]}
    state = serving_state(stored_arc, "rise", "canned")
    test.check("the rise of a rising_edge arc is served by the state of positive sense", state == ("rising_edge", "SLEEP=0,X=0 stored"))
    test.check("its fall by the other", serving_state(stored_arc, "fall", "canned") == ("rising_edge", "SLEEP=1,X=1 stored"))
    test.check("a combinational arc names no state", serving_state(dict(stored_arc, timing_type="combinational"), "rise", "canned") is None)
    both = dict(stored_arc, side_states=[stored_arc["side_states"][0]] * 2)
    test.check("two states serving one edge fail", test.refused(serving_state, both, "rise", "canned"))
    latch = CANNED.replace("profile kit_mismatch\n", "profile kit_mismatch\nA to X is a rising_edge arc, and its rise edge is taken "
                                                      "in side state SLEEP=0,X=0 stored.\n")
    latch = latch.replace("\n\nShare of the transition", "\nX3's share splits among the parameters its model card draws: vth0 0.2625, "
                                                         "toxe 0.0875.\n\nShare of the transition")
    latch += "X3's share splits among the parameters its model card draws: vth0 0.4125, toxe 0.1375.\n"

    def latch_verdicts(text, wanted=state, slew=0.2, load=0.02):
        tally = Tally()
        splits = {kind: hand_splits(sensitivity, arc_slopes, hand_shares(edge_sigma, kind, slews, loads, slew, load, "canned"),
                                    kind, slews, loads, slew, load, "canned") for kind in ("delay", "transition")}
        judge(read_explanation(text, "rise", "canned"), tables, edge_sigma, slews, loads, slew, load, "rise", tally, "  canned",
              splits, wanted)
        return tally.passed == tally.total

    test.check("canned latch point passes", latch_verdicts(latch))
    test.check("the other stored level fails", not latch_verdicts(latch.replace("X=0 stored.", "X=1 stored.")))
    test.check("a missing state line fails", not latch_verdicts(CANNED.replace("\n\nShare of the transition", "\nX3's share splits among "
                                                                          "the parameters its model card draws: vth0 0.2625, toxe 0.0875."
                                                                          "\n\nShare of the transition") +
                                                            "X3's share splits among the parameters its model card draws: vth0 0.4125, "
                                                            "toxe 0.1375.\n"))
    test.check("a state line on a combinational arc fails", not latch_verdicts(latch, None))
    test.check("the split swapped between vth0 and toxe fails", not latch_verdicts(latch.replace("vth0 0.2625, toxe 0.0875",
                                                                                                 "vth0 0.0875, toxe 0.2625")))
    test.check("a split left out fails", not latch_verdicts(latch.replace("vth0 0.4125, toxe 0.1375", "vth0 0.55")))
    test.check("a garbled split fails", test.refused(read_explanation, latch.replace("vth0 0.2625,", "vth0 0.2625 V,"), "rise", "canned"))
    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Compare etch-sigma explain with sigma.json, sensitivity.json, arcs.json and "
                                                 "the written Liberty.")
    parser.add_argument("--scope", help=f"check every cell of the scope at {CORNER}, not {CELL} alone")
    parser.add_argument("--binary", type=Path, default=EXPLAIN, help="the etch-sigma to run (build/cmake/etch-sigma)")
    parser.add_argument("--self-test", action="store_true")
    arguments = parser.parse_args()
    if arguments.self_test:
        return self_test()
    try:
        cells = read_scope(REPOSITORY / arguments.scope)[0] if arguments.scope else [CELL]
    except InputError as failure:
        print(f"explain check: cannot run: {failure}")
        return 1
    return compare(cells, arguments.binary)


if __name__ == "__main__":
    sys.exit(main())
