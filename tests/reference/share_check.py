#!/usr/bin/env python3
# Shares and contribution ratios calculated a second time

import argparse
import copy
import math
import sys
import time

from reference_tools import (REPOSITORY, InputError, SelfTest, Tally, parse_scope_options, read_json, read_scope, verdict)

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


# Variance of each drawn device at one point: every finger draws its own mismatch
def drawn_variances(sensitivity, edge, kind, i, j, where):
    slopes = field(edge, f"{kind}_slope_ns", where)
    variances = {}
    for index, drawn in enumerate(field(sensitivity, "classes", where)):
        slope = slopes[i][j][index]
        if not isinstance(slope, (int, float)) or not math.isfinite(slope):
            raise InputError(f"{where}: slope of {drawn['name']} at {i},{j} is not a finite number")
        variances[drawn["name"]] = len(field(drawn, "devices", where)) * slope ** 2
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
                total = sum(abs(lines[name]) for name in local)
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


def compare(scope_path):
    started = time.monotonic()
    tally = Tally()
    try:
        cells, corners = read_scope(scope_path)
        for cell in cells:
            for corner in corners:
                folder = REPOSITORY / "build" / "cells" / cell / corner
                label = f"{cell} {corner}"
                check_shares(read_json(folder / "sensitivity.json"), read_json(folder / "sigma.json"), tally, label)
                check_ratios(read_json(folder / "regression.json"), tally, label)
    except (InputError, KeyError, IndexError, TypeError) as failure:
        print(f"share check: cannot run: {failure!r}")
        return 1
    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("share check")


# Canned files: two classes, one of two fingers, on a 3 by 3 grid whose corners all differ
def canned():
    slopes = lambda a, b: [[[a + 0.1 * i + 0.01 * j, b - 0.05 * i + 0.02 * j] for j in range(3)] for i in range(3)]
    sensitivity = {"classes": [{"name": "X0", "devices": ["X0"]}, {"name": "X3", "devices": ["X3", "X4"]}],
                   "arcs": [{"from": "A", "to": "X", "edges": {
                       "rise": {"delay_slope_ns": slopes(0.3, 0.2), "transition_slope_ns": slopes(0.1, 0.4)},
                       "fall": {"delay_slope_ns": slopes(0.5, 0.1), "transition_slope_ns": slopes(0.2, 0.2)}}}]}
    edges = {}
    for edge_name, edge in sensitivity["arcs"][0]["edges"].items():
        edges[edge_name] = {}
        for kind in ("delay", "transition"):
            sigma_table = [[0.0] * 3 for _ in range(3)]
            shares = {"X0": [[0.0] * 3 for _ in range(3)], "X3": [[0.0] * 3 for _ in range(3)]}
            for i in range(3):
                for j in range(3):
                    first, second = edge[f"{kind}_slope_ns"][i][j]
                    variances = {"X0": first ** 2, "X3": 2 * second ** 2}
                    total = sum(variances.values())
                    sigma_table[i][j] = math.sqrt(total)
                    for name in variances:
                        shares[name][i][j] = variances[name] / total
            edges[edge_name][f"{kind}_sigma_ns"] = sigma_table
            edges[edge_name][f"{kind}_shares"] = shares
    sigma = {"profile": PROFILE, "slew_ns": [0.1, 0.2, 0.4], "load_pf": [0.01, 0.02, 0.05],
             "arcs": [{"from": "A", "to": "X", "edges": edges}]}
    # By hand: vth:X1 on 10 + 2 k + 0.5 k^3 gives (20 + 17) / 10 = 3.7, vth:X2 on 10 - k + 0.1 k^3 gives -0.66,
    # so the ratios are 3.7 / 4.36 and 0.66 / 4.36; the width takes no ratio
    response = lambda slope, cubic: [[k, 10 + slope * k + cubic * k ** 3] for k in (-2, -1, 1, 2)]
    parameters = [{"name": "vth:X1", "judged": True, "fit_runs_ns": response(2, 0.5), "linear_ns": 3.7, "ratio": 3.7 / 4.36},
                  {"name": "vth:X2", "judged": True, "fit_runs_ns": response(-1, 0.1), "linear_ns": -0.66, "ratio": 0.66 / 4.36},
                  {"name": "idsat:X1", "judged": True, "fit_runs_ns": response(5, 0), "linear_ns": 5.0, "ratio": 0.0}]
    regression = {"arcs": {"0": {"from": "A", "to": "X", "edges": {"rise": [
        {"point": "middle", "delay": {"nominal_ns": 10.0, "parameters": parameters}}]}}}}
    return sensitivity, sigma, regression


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
                                (3.7 / 9.36, 0.66 / 9.36, 5 / 9.36)):
        parameter["ratio"] = ratio
    test.check("a width step in the ratio fails", not passes(sensitivity, sigma, width_in_ratio))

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
