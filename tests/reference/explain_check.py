#!/usr/bin/env python3
# etch-sigma explain against sigma.json and the written Liberty

import argparse
import re
import subprocess
import sys
import time

from liberty_reader import Table, interpolate, read_arc
from reference_tools import REPOSITORY, InputError, SelfTest, Tally, display, read_json, verdict, within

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


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None


# Parse the printed figures of one explanation
def read_explanation(text, edge, where):
    figures = {}
    shares = {"delay": {}, "transition": {}}
    section = None
    for line in text.splitlines():
        quantity = QUANTITY_ROW.match(line)
        title = SHARE_TITLE.match(line)
        row = SHARE_ROW.match(line)
        if quantity:
            figures[quantity.group(1)] = (number(quantity.group(4), where), number(quantity.group(5), where))
        elif title:
            section = title.group(1)
        elif row and section:
            shares[section][row.group(2)] = number(row.group(3), where)
    for name in (f"cell_{edge}", f"{edge}_transition"):
        if name not in figures:
            raise InputError(f"{where}: no {name} row")
    for kind, table in shares.items():
        if not table:
            raise InputError(f"{where}: no {kind} shares")
    return figures, shares


def run_explain(pin, output, edge, slew, load):
    command = [str(EXPLAIN), "explain", CELL, pin, output, edge, "--slew", repr(slew), "--load", repr(load), "--corner", CORNER]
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


# Compare one explanation with its references
def judge(printed, tables, edge_sigma, slews, loads, slew, load, edge, tally, label):
    figures, shares = printed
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


def compare():
    started = time.monotonic()
    tally = Tally()
    try:
        folder = REPOSITORY / "build" / "cells" / CELL / CORNER
        sigma = read_json(folder / "sigma.json")
        liberty_path = REPOSITORY / "build" / "lib" / CORNER / f"{CELL}.lib"
        if not liberty_path.is_file():
            raise InputError(f"{display(liberty_path)} not found: run the liberty stage first")
        liberty_text = liberty_path.read_text()
        slews, loads = sigma["slew_ns"], sigma["load_pf"]
        middle_i, middle_j = len(slews) // 2, len(loads) // 2
        # A grid point, and a point off the grid in both axes in the last interval
        points = [(slews[middle_i], loads[middle_j]),
                  (slews[-2] + 0.3 * (slews[-1] - slews[-2]), loads[-2] + 0.7 * (loads[-1] - loads[-2]))]
        for arc in sigma["arcs"]:
            tables = read_arc(liberty_text, LIBRARY_PREFIX + CELL, arc["from"], arc["to"], display(liberty_path))
            for edge, edge_sigma in arc["edges"].items():
                for slew, load in points:
                    label = f"{CELL} {CORNER} {arc['from']} to {arc['to']} {edge} at {slew:g} ns, {load:g} pF"
                    printed = read_explanation(run_explain(arc["from"], arc["to"], edge, slew, load), edge, label)
                    judge(printed, tables, edge_sigma, slews, loads, slew, load, edge, tally, label)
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
    return test.finish()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--self-test", action="store_true")
    arguments = parser.parse_args()
    return self_test() if arguments.self_test else compare()


if __name__ == "__main__":
    sys.exit(main())
