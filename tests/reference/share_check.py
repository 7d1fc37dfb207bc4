#!/usr/bin/env python3
# Shares and contribution ratios calculated a second time

import argparse
import copy
import math
import sys
import tempfile
import time
from pathlib import Path

from reference_tools import (REPOSITORY, InputError, SelfTest, Tally, parse_scope_options, read_entries, read_json, read_scope,
                             read_toml, verdict)

PROFILE = "kit_mismatch"
# Bounds: the stored numbers round-trip, so only arithmetic order separates the two calculations. A slope under
# the floor comes from runs that repeat to the printed digit, where the two sums cancel differently.
SIGMA_RELATIVE = 1e-9
SHARE_ABSOLUTE = 1e-9
SLOPE_RELATIVE = 1e-9
SLOPE_FLOOR_NS = 1e-15


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise InputError(f"{where}: no {key}")
    return table[key]


# Variance of each drawn device at one point: every finger draws its own mismatch, and each random variable of a
# model card is an entry of its own, so a device sums its fingers and its variables
def drawn_variances(sensitivity, edge, kind, i, j, where):
    slopes = field(edge, f"{kind}_slope_ns", where)
    entries = read_entries(sensitivity, where)
    if len(slopes[i][j]) != len(entries):
        raise InputError(f"{where}: {len(slopes[i][j])} slopes at {i},{j} for {len(entries)} variation entries")
    variances = {}
    for index, entry in enumerate(entries):
        slope = slopes[i][j][index]
        if isinstance(slope, bool) or not isinstance(slope, (int, float)) or not math.isfinite(slope):
            raise InputError(f"{where}: slope of {entry.name} at {i},{j} is not a finite number")
        variances[entry.owner] = variances.get(entry.owner, 0.0) + len(entry.devices) * slope ** 2
    return variances


def check_shares(sensitivity, sigma, tally, label):
    if field(sigma, "profile", label) != PROFILE:
        raise InputError(f"{label}: sigma.json is under profile {sigma['profile']}, not {PROFILE}, whose R is the identity")
    n, m = len(field(sigma, "slew_ns", label)), len(field(sigma, "load_pf", label))
    points = {"middle": (n // 2, m // 2), "greatest corner": (n - 1, m - 1)}
    sigma_arcs = {(arc["from"], arc["to"]): arc for arc in field(sigma, "arcs", label)}
    for arc in field(sensitivity, "arcs", label):
        written = sigma_arcs.get((arc["from"], arc["to"]))
        if written is None:
            raise InputError(f"{label}: sigma.json has no arc {arc['from']} to {arc['to']}")
        for edge_name, edge in field(arc, "edges", label).items():
            written_edge = field(field(written, "edges", label), edge_name, label)
            for kind in ("delay", "transition"):
                for point_name, (i, j) in points.items():
                    where = f"{label} {arc['from']} to {arc['to']} {edge_name} {kind} at the {point_name}"
                    variances = drawn_variances(sensitivity, edge, kind, i, j, where)
                    total = sum(variances.values())
                    second_sigma = math.sqrt(total)
                    stored_sigma = field(written_edge, f"{kind}_sigma_ns", where)[i][j]
                    passed = abs(second_sigma - stored_sigma) <= SIGMA_RELATIVE * abs(stored_sigma)
                    tally.record(passed, f"{where}: sigma {second_sigma * 1e3:.6g} ps from the slopes, "
                                         f"{stored_sigma * 1e3:.6g} ps in sigma.json, {verdict(passed)}")
                    shares = field(written_edge, f"{kind}_shares", where)
                    if set(shares) != set(variances):
                        tally.record(False, f"{where}: sigma.json shares name {sorted(shares)}, the classes are "
                                            f"{sorted(variances)}, MISS")
                        continue
                    worst = max(abs((variances[name] / total if total > 0 else 0.0) - shares[name][i][j])
                                for name in variances)
                    passed = worst <= SHARE_ABSOLUTE
                    tally.record(passed, f"{where}: largest share difference {worst:.2g}, {verdict(passed)}")


def check_ratios(regression, tally, label):
    for arc in field(regression, "arcs", label).values():
        for edge_name, points in field(arc, "edges", label).items():
            for point in points:
                where = f"{label} {arc['from']} to {arc['to']} {edge_name} delay at {point['point']}"
                delay = field(point, "delay", where)
                nominal = field(delay, "nominal_ns", where)
                lines = {}
                for parameter in field(delay, "parameters", where):
                    runs = field(parameter, "fit_runs_ns", f"{where} {parameter['name']}")
                    if len(runs) < 2:
                        raise InputError(f"{where} {parameter['name']}: {len(runs)} fit runs")
                    spread = sum(k * k for k, _ in runs)
                    lines[parameter["name"]] = sum(k * (value - nominal) for k, value in runs) / spread
                local = {parameter["name"] for parameter in delay["parameters"]
                         if parameter["judged"] and parameter["name"].startswith("vth:")}
                total = sum(abs(lines[name]) for name in sorted(local))
                worst_slope, worst_ratio = 0.0, 0.0
                for parameter in delay["parameters"]:
                    name = parameter["name"]
                    stored = field(parameter, "linear_ns", where)
                    allowed = max(SLOPE_RELATIVE * abs(stored), SLOPE_FLOOR_NS)
                    worst_slope = max(worst_slope, abs(lines[name] - stored) / allowed)
                    expected = abs(lines[name]) / total if name in local and total > 0 else 0.0
                    worst_ratio = max(worst_ratio, abs(expected - field(parameter, "ratio", where)))
                passed = worst_slope <= 1 and worst_ratio <= SHARE_ABSOLUTE
                tally.record(passed, f"{where}: {len(lines)} straight lines from the fit runs, largest slope difference "
                                     f"{worst_slope:.2g} of its bound, largest ratio difference {worst_ratio:.2g}, {verdict(passed)}")


# Cells whose regression the scope runs: regression_cells, or every cell when it names none
def regression_cells(scope_path, cells):
    listed = read_toml(scope_path).get("regression_cells", cells)
    if not isinstance(listed, list) or not all(isinstance(cell, str) and cell in cells for cell in listed):
        raise InputError(f"{scope_path}: regression_cells must list cells of the scope")
    return listed


def compare(scope_path):
    started = time.monotonic()
    tally = Tally()
    try:
        cells, corners = read_scope(scope_path)
        regressed = regression_cells(scope_path, cells)
        for cell in cells:
            for corner in corners:
                folder = REPOSITORY / "build" / "cells" / cell / corner
                label = f"{cell} {corner}"
                check_shares(read_json(folder / "sensitivity.json"), read_json(folder / "sigma.json"), tally, label)
                if cell in regressed:
                    check_ratios(read_json(folder / "regression.json"), tally, label)
                else:
                    print(f"{label}: not in regression_cells of {scope_path}, so the scope runs no regression for it and its "
                          f"contribution ratios are not checked; its shares are")
    except (InputError, KeyError, IndexError, TypeError) as failure:
        print(f"share check: cannot run: {failure!r}")
        return 1
    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("share check")


# Canned files on a 3 by 3 grid whose corners all differ: X0 of one finger, X3 of two, and X5 whose model card draws
# vth0 and voff, each an entry of its own
def canned():
    slopes = lambda a, b, c, d: [[[a + 0.1 * i + 0.01 * j, b - 0.05 * i + 0.02 * j, c + 0.03 * i, d - 0.02 * j]
                                  for j in range(3)] for i in range(3)]
    delvto = lambda name, devices, step: {"name": name, "class": name, "variable": "delvto", "devices": devices,
                                          "step": step, "delvto_step_v": step, "on_model_card": False}
    sensitivity = {"classes": [delvto("X0", ["X0"], -0.02), delvto("X3", ["X3", "X4"], 0.03),
                               card("X5", "vth0", 0.014), card("X5", "voff", 0.03)],
                   "arcs": [{"from": "A", "to": "X", "edges": {
                       "rise": {"delay_slope_ns": slopes(0.3, 0.2, 0.15, 0.25), "transition_slope_ns": slopes(0.1, 0.4, 0.05, 0.1)},
                       "fall": {"delay_slope_ns": slopes(0.5, 0.1, 0.2, -0.1), "transition_slope_ns": slopes(0.2, 0.2, 0.1, 0.3)}}}]}
    edges = {}
    for edge_name, edge in sensitivity["arcs"][0]["edges"].items():
        edges[edge_name] = {}
        for kind in ("delay", "transition"):
            sigma_table = [[0.0] * 3 for _ in range(3)]
            shares = {name: [[0.0] * 3 for _ in range(3)] for name in ("X0", "X3", "X5")}
            for i in range(3):
                for j in range(3):
                    first, second, vth0, voff = edge[f"{kind}_slope_ns"][i][j]
                    variances = {"X0": first ** 2, "X3": 2 * second ** 2, "X5": vth0 ** 2 + voff ** 2}
                    total = sum(variances.values())
                    sigma_table[i][j] = math.sqrt(total)
                    for name in variances:
                        shares[name][i][j] = variances[name] / total
            edges[edge_name][f"{kind}_sigma_ns"] = sigma_table
            edges[edge_name][f"{kind}_shares"] = shares
    sigma = {"profile": PROFILE, "slew_ns": [0.1, 0.2, 0.4], "load_pf": [0.01, 0.02, 0.05],
             "arcs": [{"from": "A", "to": "X", "edges": edges}]}
    # By hand: vth:X1 on 10 + 2 k + 0.5 k^3 gives (20 + 17) / 10 = 3.7, vth:X2 on 10 - k + 0.1 k^3 gives -0.66 and
    # the card entry vth:X5:voff on 10 + 0.5 k gives 0.5, so the ratios are 3.7, 0.66 and 0.5 over 4.86; the width
    # takes no ratio
    response = lambda slope, cubic: [[k, 10 + slope * k + cubic * k ** 3] for k in (-2, -1, 1, 2)]
    parameters = [{"name": "vth:X1", "judged": True, "fit_runs_ns": response(2, 0.5), "linear_ns": 3.7, "ratio": 3.7 / 4.86},
                  {"name": "vth:X2", "judged": True, "fit_runs_ns": response(-1, 0.1), "linear_ns": -0.66, "ratio": 0.66 / 4.86},
                  {"name": "vth:X5:voff", "judged": True, "fit_runs_ns": response(0.5, 0), "linear_ns": 0.5, "ratio": 0.5 / 4.86},
                  {"name": "idsat:X1", "judged": True, "fit_runs_ns": response(5, 0), "linear_ns": 5.0, "ratio": 0.0}]
    regression = {"arcs": {"0": {"from": "A", "to": "X", "edges": {"rise": [
        {"point": "middle", "delay": {"nominal_ns": 10.0, "parameters": parameters}}]}}}}
    return sensitivity, sigma, regression


def card(owner, variable, step):
    return {"name": f"{owner}:{variable}", "class": owner, "variable": variable, "devices": [owner], "step": step,
            "on_model_card": True}


def self_test():
    test = SelfTest(InputError)

    def passes(sensitivity, sigma, regression):
        tally = Tally()
        check_shares(sensitivity, sigma, tally, "  canned")
        check_ratios(regression, tally, "  canned")
        return tally.total > 0 and tally.passed == tally.total

    sensitivity, sigma, regression = canned()
    test.check("canned files pass", passes(sensitivity, sigma, regression))

    doubled = copy.deepcopy(sigma)
    doubled["arcs"][0]["edges"]["rise"]["delay_sigma_ns"][1][1] *= 2
    test.check("a doubled sigma fails", not passes(sensitivity, doubled, regression))

    swapped = copy.deepcopy(sigma)
    edges = swapped["arcs"][0]["edges"]
    edges["rise"], edges["fall"] = edges["fall"], edges["rise"]
    test.check("rise and fall exchanged fail", not passes(sensitivity, swapped, regression))

    one_finger = copy.deepcopy(sensitivity)
    one_finger["classes"][1]["devices"] = ["X3"]
    test.check("fingers not counted fail", not passes(one_finger, sigma, regression))

    tangent = copy.deepcopy(regression)
    tangent["arcs"]["0"]["edges"]["rise"][0]["delay"]["parameters"][0]["linear_ns"] = 2.0
    test.check("the tangent in place of the line fails", not passes(sensitivity, sigma, tangent))

    width_in_ratio = copy.deepcopy(regression)
    for parameter, ratio in zip(width_in_ratio["arcs"]["0"]["edges"]["rise"][0]["delay"]["parameters"],
                                (3.7 / 9.86, 0.66 / 9.86, 0.5 / 9.86, 5 / 9.86)):
        parameter["ratio"] = ratio
    test.check("a width step in the ratio fails", not passes(sensitivity, sigma, width_in_ratio))

    card_left_out = copy.deepcopy(regression)
    for parameter, ratio in zip(card_left_out["arcs"]["0"]["edges"]["rise"][0]["delay"]["parameters"],
                                (3.7 / 4.36, 0.66 / 4.36, 0.0, 0.0)):
        parameter["ratio"] = ratio
    test.check("a card entry left out of the ratio fails", not passes(sensitivity, sigma, card_left_out))

    # A card device's variance sums its variables; one variable alone, or the variables as devices, fail
    one_variable = copy.deepcopy(sensitivity)
    for edge in one_variable["arcs"][0]["edges"].values():
        for kind in ("delay", "transition"):
            for row in edge[f"{kind}_slope_ns"]:
                for point in row:
                    point[3] = 0.0
    test.check("a card device counted by one variable fails", not passes(one_variable, sigma, regression))
    by_variable = copy.deepcopy(sigma)
    for edge in by_variable["arcs"][0]["edges"].values():
        for kind in ("delay", "transition"):
            shares = edge[f"{kind}_shares"]
            shares["X5:vth0"] = shares["X5:voff"] = [[value / 2 for value in row] for row in shares.pop("X5")]
    test.check("shares named by variable, not by drawn device, fail", not passes(sensitivity, by_variable, regression))
    no_step = copy.deepcopy(sensitivity)
    del no_step["classes"][2]["step"]
    test.check("a card entry without its step is refused", test.refused(check_shares, no_step, sigma, Tally(), "canned"))
    older = copy.deepcopy(sensitivity)
    older["classes"] = [{"name": "X0", "devices": ["X0"], "delvto_step_v": -0.02}, {"name": "X3", "devices": ["X3", "X4"], "delvto_step_v": 0.03},
                        card("X5", "vth0", 0.014), card("X5", "voff", 0.03)]
    test.check("delvto entries without class and variable, as written before card entries, pass", passes(older, sigma, regression))
    misnamed = copy.deepcopy(sensitivity)
    misnamed["classes"][3]["name"] = "X5"
    test.check("a card entry not named CLASS:VARIABLE is refused", test.refused(check_shares, misnamed, sigma, Tally(), "canned"))

    other_profile = copy.deepcopy(sigma)
    other_profile["profile"] = "spatial_study"
    test.check("another profile is refused", test.refused(check_shares, sensitivity, other_profile, Tally(), "canned"))

    no_shares = copy.deepcopy(sigma)
    del no_shares["arcs"][0]["edges"]["fall"]["transition_shares"]
    test.check("missing shares are refused", test.refused(check_shares, sensitivity, no_shares, Tally(), "canned"))

    no_runs = copy.deepcopy(regression)
    del no_runs["arcs"]["0"]["edges"]["rise"][0]["delay"]["parameters"][1]["fit_runs_ns"]
    test.check("missing fit runs are refused", test.refused(check_ratios, no_runs, Tally(), "canned"))

    garbled = copy.deepcopy(sensitivity)
    garbled["arcs"][0]["edges"]["rise"]["delay_slope_ns"][1][1][0] = "x"
    test.check("a garbled slope is refused", test.refused(check_shares, garbled, sigma, Tally(), "canned"))

    test.check("a missing file is refused", test.refused(read_json, REPOSITORY / "build" / "no_such_sigma.json"))

    # A scope's regression_cells, every cell by default
    with tempfile.TemporaryDirectory(prefix="share_check_") as folder:
        scope = Path(folder) / "scope.toml"
        scope.write_text('cells = ["a_1", "latch_1"]\ncorners = ["tt"]\nregression_cells = ["a_1"]\n')
        test.check("regression_cells leaves the latch out", regression_cells(scope, ["a_1", "latch_1"]) == ["a_1"])
        scope.write_text('cells = ["a_1", "latch_1"]\ncorners = ["tt"]\n')
        test.check("a scope without regression_cells regresses every cell", regression_cells(scope, ["a_1", "latch_1"]) == ["a_1", "latch_1"])
        scope.write_text('cells = ["a_1"]\ncorners = ["tt"]\nregression_cells = ["b_1"]\n')
        test.check("a regression cell outside the scope is refused", test.refused(regression_cells, scope, ["a_1"]))
        scope.write_text('cells = ["a_1"]\nregression_cells = \n')
        test.check("a garbled scope is refused", test.refused(regression_cells, scope, ["a_1"]))
    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Calculate each drawn device's share and each contribution ratio a "
                                                 "second time from sensitivity.json and regression.json.")
    parser.add_argument("--scope")
    parser.add_argument("--self-test", action="store_true")
    arguments = parse_scope_options(parser)
    return self_test() if arguments.self_test else compare(arguments.scope)


if __name__ == "__main__":
    sys.exit(main())
