#!/usr/bin/env python3
# Spatial sigma calculated a second time
"""Calculate every sigma of a study profile's Liberty files again, at every grid point, from sensitivity.json and
the KLayout gate centres with NumPy, and compare it with the written table within 0.1%."""

import argparse
import copy
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from liberty_reader import only, read_library_file, read_table
from reference_tools import (REPOSITORY, InputError, SelfTest, display, field, number, parse_scope_options, read_entries,
                             read_json, read_scope, read_toml)
from spatial_bench import (LIBRARY_PREFIX, correlation, injected_covariance, pair_gates, read_gates, read_placement,
                           read_profile)

# Relative bound of the written sigma against this calculation
BOUND = 1e-3
KINDS = {"delay": "ocv_sigma_cell_{edge}", "transition": "ocv_sigma_{edge}_transition"}


# Covariance of the instances' draws: independent mismatch plus the correlated part over distance, which a study
# puts on delvto draws alone, so a model card's parameter keeps its own variance and no covariance
def draw_covariance(centres, mismatch, on_card, ratio, length_um):
    mismatch = np.asarray(mismatch, dtype=float)
    delvto = [index for index, card in enumerate(on_card) if not card]
    covariance = np.diag(mismatch ** 2)
    if delvto:
        part = injected_covariance(ratio * mismatch[delvto], correlation([centres[index] for index in delvto], length_um))
        covariance[np.ix_(delvto, delvto)] += part
    return covariance


# Sigma of every point of one edge table: slopes per unit of each random variable through the covariance
def sigma_grid(slopes, class_of, steps, covariance, where, flipped=None):
    grid = np.asarray(slopes, dtype=float)
    if grid.ndim != 3 or grid.shape[2] != len(steps) or not np.all(np.isfinite(grid)):
        raise InputError(f"{where}: slopes are not a finite slew by load by class table")
    per_volt = grid[:, :, class_of] / np.asarray(steps)[class_of]
    if flipped is not None:
        per_volt[:, :, flipped] *= -1
    return np.sqrt(np.einsum("abi,ij,abj->ab", per_volt, covariance, per_volt))


# Every arc of one cell and corner: recalculated tables, keyed by (from, to, edge, kind)
def recompute_cell(sensitivity, named, ratio, length_um, where, flipped=None):
    try:
        entries = read_entries(sensitivity, f"{where} sensitivity.json")
        instances, fingers, class_of, on_card = [], [], [], []
        for index, entry in enumerate(entries):
            for device in entry.devices:
                instances.append(f"{device}:{entry.variable}" if entry.on_card else device)
                fingers.append(device)
                class_of.append(index)
                on_card.append(entry.on_card)
        steps = [entry.step for entry in entries]
        if not all(math.isfinite(step) for step in steps):
            raise InputError(f"{where}: a variation entry has no finite step")
        missing = [name for name, card in zip(fingers, on_card) if not card and name not in named]
        if missing:
            raise InputError(f"{where}: no gate centre for {', '.join(missing)}")
        if flipped is not None and not 0 <= flipped < len(instances):
            raise InputError(f"{where}: no instance {flipped} to flip")
        centres = [named.get(name, (0.0, 0.0)) for name in fingers]
        covariance = draw_covariance(centres, [abs(steps[c]) for c in class_of], on_card, ratio, length_um)
        tables = {}
        for arc in sensitivity["arcs"]:
            for edge, data in arc["edges"].items():
                for kind in KINDS:
                    label = f"{where} {arc['from']} to {arc['to']} {edge} {kind}"
                    tables[(arc["from"], arc["to"], edge, kind)] = sigma_grid(data[f"{kind}_slope_ns"], class_of, steps, covariance,
                                                                              label, flipped)
        return tables, [float(value) for value in sensitivity["slew_ns"]], [float(value) for value in sensitivity["load_pf"]], instances
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{where}: sensitivity.json is garbled: {error!r}") from None


# Written sigma tables of one cell from a study Liberty file
def written_tables(path, cell_name, keys, where):
    library = read_library_file(path)
    cell = only(library.children("cell", cell_name), f"cell {cell_name}", display(path))
    tables = {}
    for source, output, edge, kind in keys:
        pin = only(cell.children("pin", output), f"pin {output}", display(path))
        timing = only([group for group in pin.children("timing") if group.simple.get("related_pin") == source],
                      f"timing from {source}", display(path))
        tables[(source, output, edge, kind)] = read_table(library, timing, KINDS[kind].format(edge=edge), f"{where} {output} from {source}")
    return tables


# Compare every point; returns the misses as lines naming arc and point
def compare(recomputed, written, slews, loads, arcs, where):
    misses, points, worst = [], 0, 0.0
    for key in arcs:
        table, second = written[key], recomputed[key]
        if [round(value, 9) for value in table.slews] != [round(value, 9) for value in slews] or \
                [round(value, 9) for value in table.loads] != [round(value, 9) for value in loads]:
            raise InputError(f"{where} {key[0]} to {key[1]} {key[2]} {key[3]}: the Liberty index is not the sensitivity grid")
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                value, expected = table.values[i][j], float(second[i, j])
                error = abs(value - expected) / expected if expected > 0 else (0.0 if value == 0 else math.inf)
                points += 1
                worst = max(worst, error)
                if not error <= BOUND:
                    misses.append(f"{where} {key[0]} to {key[1]} {key[2]} {key[3]} at slew {slew:g} ns, load {load:g} pF: "
                                  f"written {value * 1e3:.6g} ps, recomputed {expected * 1e3:.6g} ps ({error * 100:.4g}%)")
    return misses, points, worst


# Indices of the greatest and least of a table's four corners
def corner_order(table):
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    return int(np.argmax(corners)), int(np.argmin(corners))


# Each table under a sign flip of each instance in turn: whether its greatest and least corners swap, and the
# largest relative change of any point
def sign_flip_survey(sensitivity, named, ratio, length_um, where):
    tables, _, _, instances = recompute_cell(sensitivity, named, ratio, length_um, where)
    survey = {key: [] for key in tables}
    for index, name in enumerate(instances):
        flipped, _, _, _ = recompute_cell(sensitivity, named, ratio, length_um, where, index)
        for key, table in tables.items():
            greatest, least = corner_order(table)
            swapped = corner_order(flipped[key]) == (least, greatest)
            change = float(np.max(np.abs(flipped[key] / table - 1)))
            survey[key].append((name, swapped, change))
    return survey


def flip_report(scope_path, profile_name=None):
    scope = read_toml(REPOSITORY / scope_path)
    cells, corners = read_scope(REPOSITORY / scope_path)
    build = REPOSITORY / "build"
    swaps = 0
    for profile in [profile_name] if profile_name else scope.get("study_profiles", []):
        ratio, length_um = read_profile(REPOSITORY / "config" / "variation" / f"{profile}.toml")
        for cell in cells:
            placement, gates = build / "cells" / cell / "placement.json", build / "cells" / cell / "gds_gates.json"
            named = pair_gates(read_placement(placement), read_gates(gates), display(placement), display(gates))
            for corner in corners:
                where = f"{cell} {corner} {profile}"
                survey = sign_flip_survey(read_json(build / "cells" / cell / corner / "sensitivity.json"), named, ratio, length_um, where)
                for key, flips in survey.items():
                    name, _, change = max(flips, key=lambda flip: flip[2])
                    swapping = [flip[0] for flip in flips if flip[1]]
                    swaps += len(swapping)
                    print(f"{where} {key[0]} to {key[1]} {key[2]} {key[3]}: largest change {change * 100:.2f}% from {name}; "
                          f"corners swap under {', '.join(swapping) if swapping else 'no flip'}")
    print(f"sign flips: {swaps} flips swap a table's greatest and least corners")
    return 0


# Correlated ratio of the scope's own profile, which must be 0
def own_profile(path):
    ratio = number(field(read_toml(path), "correlated_ratio", display(path)), f"{display(path)} correlated_ratio")
    if ratio != 0:
        raise InputError(f"{display(path)}: the scope's own profile has correlated_ratio {ratio:g}, not 0")
    return ratio


def check(scope_path, only_arc=None, profile_name=None):
    scope = read_toml(REPOSITORY / scope_path if not Path(scope_path).is_absolute() else Path(scope_path))
    cells, corners = read_scope(REPOSITORY / scope_path if not Path(scope_path).is_absolute() else Path(scope_path))
    profiles = [profile_name] if profile_name else scope.get("study_profiles", [])
    if not profiles:
        raise InputError(f"{scope_path} names no study profile, so there is no spatial sigma to recalculate")
    wanted = only_arc.split() if only_arc else None
    if wanted and len(wanted) != 4:
        raise InputError(f"--arc takes CELL FROM TO EDGE, not {only_arc!r}")
    build = REPOSITORY / "build"
    misses, points, checked = [], 0, 0
    for profile in profiles:
        # The scope's own profile has no correlated part (R = I), and its sigma is the library's in build/lib
        own = profile == scope.get("profile")
        path = REPOSITORY / "config" / "variation" / f"{profile}.toml"
        ratio, length_um = (own_profile(path), 1.0) if own else read_profile(path)
        if ratio <= 0 and not own:
            raise InputError(f"{profile} has no correlated part, so it is no spatial profile")
        for cell in cells:
            if wanted and cell != wanted[0]:
                continue
            placement = build / "cells" / cell / "placement.json"
            gates = build / "cells" / cell / "gds_gates.json"
            named = pair_gates(read_placement(placement), read_gates(gates), display(placement), display(gates))
            for corner in corners:
                where = f"{cell} {corner} {profile}"
                start = time.monotonic()
                sensitivity = read_json(build / "cells" / cell / corner / "sensitivity.json")
                recomputed, slews, loads, _ = recompute_cell(sensitivity, named, ratio, length_um, where)
                arcs = [key for key in recomputed
                        if not wanted or (key[0], key[1], key[2]) == (wanted[1], wanted[2], wanted[3])]
                if not arcs:
                    raise InputError(f"{where}: no arc {' '.join(wanted[1:])} in sensitivity.json")
                library = build / "lib" / corner / f"{cell}.lib" if own else build / "study" / profile / corner / f"{cell}.lib"
                written = written_tables(library, LIBRARY_PREFIX + cell, arcs, where)
                found, count, worst = compare(recomputed, written, slews, loads, arcs, where)
                misses += found
                points += count
                checked += 1
                print(f"{where}: {len(arcs)} tables, {count} points, largest difference {worst * 100:.3g}% "
                      f"({'MISS' if found else 'within'} {BOUND * 100:g}%), {time.monotonic() - start:.2f} s")
    for line in misses:
        print(f"MISS {line}")
    print(f"recompute_sigma: {points - len(misses)} of {points} points within {BOUND * 100:g}% in {checked} cell corners")
    return 0 if points and not misses else 1


def self_test():
    test = SelfTest(InputError)

    # Hand case: slopes 3 ps and -2 ps per sigma, steps 0.05 V and -0.02 V, gates 1 um apart, c = m and lambda 1 um,
    # so s = (4.242641, 2.828427) ps and sigma^2 = 18 + 8 + 2 (12)(exp(-1) / 2) = 30.414553 ps^2
    sensitivity = {"slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02],
                   "classes": [{"name": "X0", "devices": ["X0"], "delvto_step_v": 0.05},
                               {"name": "X1", "devices": ["X1"], "delvto_step_v": -0.02}],
                   "arcs": [{"from": "A", "to": "Y", "edges": {"fall": {
                       "delay_slope_ns": [[[0.003, -0.002]] * 2] * 2,
                       "transition_slope_ns": [[[0.001, 0.001]] * 2] * 2}}}]}
    named = {"X0": (1.0, 0.5), "X1": (1.0, 1.5)}
    tables, slews, loads, _ = recompute_cell(sensitivity, named, 1.0, 1.0, "hand")
    hand = math.sqrt(30.414553) * 1e-3
    test.check("hand case of two gates 1 um apart", abs(tables[("A", "Y", "fall", "delay")][0, 1] - hand) < 1e-9)
    # Transition: both slopes per volt are 0.02 and -0.05 ns/V, s = (1.414214, -1.414214) ps, sigma^2 = 4 - 4 exp(-1) / 2
    test.check("hand case with opposite signs", abs(tables[("A", "Y", "fall", "transition")][1, 0] - math.sqrt(4 - 2 * math.exp(-1)) * 1e-3) < 1e-9)

    # Card entries of X2, vth0 (1 ps a sigma) and toxe (0.5 ps), beside X0 but drawn apart from every delvto, add 1.25 ps^2
    # and no correlated part, and need no gate centre
    with_card = dict(copy.deepcopy(sensitivity), classes=sensitivity["classes"] + [
        {"name": "X2:vth0", "class": "X2", "variable": "vth0", "devices": ["X2"], "step": 0.014, "on_model_card": True},
        {"name": "X2:toxe", "class": "X2", "variable": "toxe", "devices": ["X2"], "step": 6e-11, "on_model_card": True}])
    for edge in with_card["arcs"][0]["edges"].values():
        edge["delay_slope_ns"] = [[[0.003, -0.002, 0.001, -0.0005]] * 2] * 2
        edge["transition_slope_ns"] = [[[0.001, 0.001, 0.0, 0.0]] * 2] * 2
    card_tables, _, _, card_instances = recompute_cell(with_card, named, 1.0, 1.0, "card")
    test.check("card entries add their own variance and no correlated part",
               abs(card_tables[("A", "Y", "fall", "delay")][1, 1] - math.sqrt(30.414553 + 1.25) * 1e-3) < 1e-9)
    test.check("card entries are instances of their own", card_instances == ["X0", "X1", "X2:vth0", "X2:toxe"])
    covariance = draw_covariance([(1.0, 0.5), (1.0, 0.5)], [0.05, 0.014], [False, True], 1.0, 1.0)
    test.check("a card draw at a delvto draw's centre keeps no covariance with it", covariance[0, 1] == 0 and covariance[1, 0] == 0)
    test.check("a delvto draw keeps its correlated part beside a card draw", math.isclose(covariance[0, 0], 2 * 0.05 ** 2))
    misnamed = dict(with_card, classes=with_card["classes"][:2] + [dict(with_card["classes"][2], name="X2")] + with_card["classes"][3:])
    test.check("a card entry not named CLASS:VARIABLE fails", test.refused(recompute_cell, misnamed, named, 1.0, 1.0, "card"))

    # A flip that swaps corners: two devices on one spot (E = 1, so Sigma = [[2, 1], [1, 2]] V^2 with unit steps) give
    # 6 V^2 at slopes (1, 1) and 2 V^2 at (1, -1); flipping the second device exchanges them
    swapping = {"slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02],
                "classes": [{"name": "X0", "devices": ["X0"], "delvto_step_v": 1.0},
                            {"name": "X1", "devices": ["X1"], "delvto_step_v": 1.0}],
                "arcs": [{"from": "A", "to": "Y", "edges": {"fall": {
                    "delay_slope_ns": [[[1.0, 1.0], [1.1, 0.0]], [[1.2, 0.0], [1.0, -1.0]]],
                    "transition_slope_ns": [[[1.0, 0.1], [1.3, 0.0]], [[1.1, 0.0], [1.05, 0.0]]]}}}]}
    together = {"X0": (0.0, 0.0), "X1": (0.0, 0.0)}
    survey = sign_flip_survey(swapping, together, 1.0, 1.0, "hand")
    test.check("corners (0, 0) and (n, m) read 6 and 2 V^2", corner_order(recompute_cell(swapping, together, 1.0, 1.0, "hand")[0][("A", "Y", "fall", "delay")]) == (0, 3))
    test.check("flipping X1 swaps the greatest and least corners", survey[("A", "Y", "fall", "delay")][1][:2] == ("X1", True))
    test.check("flipping X0 swaps them too", survey[("A", "Y", "fall", "delay")][0][1])
    # Transition corners read 2.22, 3.38, 2.42 and 2.205 V^2; flipping X1 takes the first to 1.82, the least, while
    # the greatest stays
    test.check("a flip that moves the least corner only swaps nothing", not survey[("A", "Y", "fall", "transition")][1][1])
    test.check("an instance that is not there fails", test.refused(recompute_cell, swapping, together, 1.0, 1.0, "hand", 2))

    # Fingers of one class each take their own centre
    fingers = dict(sensitivity, classes=[{"name": "X0", "devices": ["X0", "X2"], "delvto_step_v": 0.05},
                                         {"name": "X1", "devices": ["X1"], "delvto_step_v": -0.02}])
    with_finger, _, _, _ = recompute_cell(fingers, dict(named, X2=(3.0, 0.5)), 1.0, 1.0, "fingers")
    test.check("a finger adds its own variance", with_finger[("A", "Y", "fall", "delay")][0, 0] > tables[("A", "Y", "fall", "delay")][0, 0])
    test.check("a finger without a centre fails", test.refused(recompute_cell, fingers, named, 1.0, 1.0, "fingers"))

    # Written tables just inside and just past the bound
    class Written:
        def __init__(self, scale):
            self.slews, self.loads = slews, loads
            self.values = [[float(value) * scale for value in row] for row in tables[("A", "Y", "fall", "delay")]]
    key = [("A", "Y", "fall", "delay")]
    for scale, passes, label in ((1.0009, True, "0.09% high passes"), (1.0011, False, "0.11% high fails"),
                                 (0.9989, False, "0.11% low fails"), (2.0, False, "a factor of 2 fails")):
        misses, _, _ = compare(tables, {key[0]: Written(scale)}, slews, loads, key, "hand")
        test.check(label, (not misses) == passes)
    shifted = Written(1.0)
    shifted.loads = [0.01, 0.03]
    test.check("another load index fails", test.refused(compare, tables, {key[0]: shifted}, slews, loads, key, "hand"))

    # Missing and garbled inputs
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "own.toml").write_text("correlated_ratio = 0\n")
        test.check("the scope's own profile at correlated_ratio 0 is read", own_profile(folder / "own.toml") == 0)
        (folder / "own.toml").write_text("correlated_ratio = 1e-9\n")
        test.check("the scope's own profile with a correlated part fails", test.refused(own_profile, folder / "own.toml"))
        (folder / "own.toml").write_text("correlated_ratio = \n")
        test.check("a garbled own profile fails naming it", test.refused(own_profile, folder / "own.toml"))
        test.check("a missing Liberty file fails", test.refused(written_tables, folder / "none.lib", "nokit_cell", key, "hand"))
        (folder / "garbled.lib").write_text("library (nokit) { cell (\"nokit_cell\") { pin (Y) { timing ( {")
        test.check("a garbled Liberty file fails", test.refused(written_tables, folder / "garbled.lib", "nokit_cell", key, "hand"))
    garbled = dict(sensitivity, arcs=[{"from": "A", "to": "Y", "edges": {"fall": {"delay_slope_ns": [[[0.003]]]}}}])
    test.check("garbled slopes fail", test.refused(recompute_cell, garbled, named, 1.0, 1.0, "hand"))
    test.check("sensitivity without classes fails", test.refused(recompute_cell, {"arcs": []}, named, 1.0, 1.0, "hand"))
    return test.finish()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scope")
    parser.add_argument("--arc", help="only CELL FROM TO EDGE, such as 'lpflow_isobufsrc_1 A X rise'")
    parser.add_argument("--profile", help="one study profile, or the scope's own profile for the library in build/lib "
                                          "(default: the scope's study_profiles)")
    parser.add_argument("--sign-flips", action="store_true", help="survey each table under a sign flip of each instance")
    parser.add_argument("--self-test", action="store_true")
    arguments = parse_scope_options(parser)
    try:
        if arguments.self_test:
            return self_test()
        if arguments.sign_flips:
            return flip_report(arguments.scope, arguments.profile)
        return check(arguments.scope, arguments.arc, arguments.profile)
    except InputError as error:
        print(f"recompute_sigma: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
