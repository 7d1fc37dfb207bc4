#!/usr/bin/env python3
# Spatial Monte Carlo benches

import argparse
import json
import math
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liberty_reader import Table, float_of, only, read_library_file, read_table
from reference_tools import (REPOSITORY, InputError, SelfTest, Tally, display, field, nodeset_line, number, read_entries,
                             read_json, read_scope, read_subcircuit, read_toml, stored_state, verdict)

LIBRARY_PREFIX = "sky130_fd_sc_hd__"
PROFILE = "spatial_study"
SAMPLES = 200
EDGES = ("rise", "fall")
OPTIONS = ".option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
UNIT_UM = {"um": 1.0, "nm": 1e-3}
KNOWN_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
                "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt",
                "sky130_fd_pr__special_pfet_01v8_hvt")

# Pairing of Magic devices with KLayout gates
PAIRING_LIMIT_UM = 0.010
# Coordinates are decimal micrometres, so a gate exactly 10 nm away can compute as 10.000000000000002 nm.
# The slack is a millionth of a nanometre.
PAIRING_SLACK_UM = 1e-9

# Covariance bounds, relative to the largest entry. The deck prints 17 digits, so its factor reproduces the matrix
# to rounding; the rounding allowance keeps a difference of exactly 1e-3 inside the bound.
MODEL_RELATIVE = 1e-3
DECK_RELATIVE = 1e-12
ROUNDING = 1e-9
# An eigenvalue of E below this share of the largest is taken as rounding of a semidefinite matrix
EIGEN_FLOOR = 1e-9

# Study files
SIGMA_KEY = "covariance_v2"


@dataclass
class Tree:
    build: Path
    study: Path
    placement: Path
    profile: Path
    kit: Path
    output: Path

    def netlist(self, cell):
        return self.build / "netlists" / f"{cell}.spice"

    def cell_file(self, cell, name):
        return self.build / "cells" / cell / name

    def corner_file(self, cell, corner, name):
        return self.build / "cells" / cell / corner / name

    def gates(self, cell):
        return self.placement / cell / "gds_gates.json"

    def placed(self, cell):
        return self.placement / cell / "placement.json"

    def liberty(self, cell, corner):
        return self.study / corner / f"{cell}.lib"

    def model_sigma(self, cell, corner):
        return self.study / "cells" / cell / corner / "sigma.json"

    def bench(self, cell, corner, stored=None):
        suffix = "".join(f"_{pin.lower()}{level}" for pin, level in sorted((stored or {}).items()))
        return f"spatial_{cell}_{corner}" + (f"_stored{suffix}" if suffix else "")

    def deck(self, bench):
        return self.output / "benches" / f"{bench}.sp"

    def spec(self):
        return self.output / "signoff" / "spatial_spec.toml"

    def model(self):
        return self.output / "signoff" / "spatial_model.json"


def repository_path(path):
    path = Path(path)
    return path if path.is_absolute() else REPOSITORY / path


def written_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


# Profile and kit
def read_profile(path):
    profile = read_toml(path)
    where = display(path)
    ratio = number(field(profile, "correlated_ratio", where), f"{where} correlated_ratio")
    length = number(field(profile, "lambda_um", where), f"{where} lambda_um")
    if ratio < 0:
        raise InputError(f"{where}: correlated_ratio {ratio:g} is negative")
    if length <= 0:
        raise InputError(f"{where}: lambda_um {length:g} is not positive")
    return ratio, length


def read_kit(path, corner):
    kit = read_toml(path)
    where = display(path)
    corners = field(kit, "corner", where)
    table = field(corners, corner, f"{where} corner")
    vdd = number(field(table, "vdd", f"{where} corner.{corner}"), f"{where} corner.{corner}.vdd")
    if vdd <= 0:
        raise InputError(f"{where}: vdd of {corner} is not positive")
    supplies = field(kit, "supplies", where)
    if not isinstance(supplies, dict):
        raise InputError(f"{where}: supplies is not a table")
    return vdd, supplies


# Netlist instances in netlist order
def read_instances(path, cell_name):
    _, statements = read_subcircuit(path, cell_name)
    instances = []
    for statement in statements:
        words = statement.split()
        if len(words) < 6 or words[5] not in KNOWN_MODELS:
            raise InputError(f"{display(path)}: {words[0]} is not a device line of a known model")
        instances.append((words[0], words[5]))
    if not instances:
        raise InputError(f"{display(path)}: {cell_name} has no devices")
    return instances


def inner_device(instance, model):
    return f"m.xdut.{instance.lower()}.m{model.lower()}"


# Placement files
def unit_scale(document, where):
    unit = field(document, "unit", where)
    if unit not in UNIT_UM:
        raise InputError(f"{where}: unit {unit!r} is neither um nor nm")
    return UNIT_UM[unit]


def coordinates(item, scale, where):
    return (number(field(item, "x", where), f"{where} x") * scale, number(field(item, "y", where), f"{where} y") * scale)


def read_gates(path):
    where = display(path)
    document = read_json(path)
    scale = unit_scale(document, where)
    gates = field(document, "gates", where)
    if not isinstance(gates, list) or not gates:
        raise InputError(f"{where}: gates is not a list of gates")
    return [coordinates(gate, scale, f"{where} gate {index}") for index, gate in enumerate(gates)]


def read_placement(path):
    where = display(path)
    document = read_json(path)
    scale = unit_scale(document, where)
    devices = field(document, "devices", where)
    if not isinstance(devices, list) or not devices:
        raise InputError(f"{where}: devices is not a list of devices")
    placed = {}
    for index, device in enumerate(devices):
        name = field(device, "name", f"{where} device {index}")
        if not isinstance(name, str) or not name:
            raise InputError(f"{where}: device {index} has no name")
        if name in placed:
            raise InputError(f"{where}: {name} is listed twice")
        placed[name] = coordinates(device, scale, f"{where} {name}")
    return placed


# Name each KLayout gate by the nearest Magic device
def pair_gates(placed, gates, placement_where, gates_where):
    if len(placed) != len(gates):
        raise InputError(f"{gates_where} holds {len(gates)} gates and {placement_where} {len(placed)} devices")
    owners = {}
    paired = {}
    for name, (x, y) in placed.items():
        distances = [math.hypot(x - gate_x, y - gate_y) for gate_x, gate_y in gates]
        nearest = min(range(len(gates)), key=distances.__getitem__)
        if distances[nearest] > PAIRING_LIMIT_UM + PAIRING_SLACK_UM:
            raise InputError(f"{name} of {placement_where} is {distances[nearest] * 1e3:.4g} nm from the nearest gate "
                             f"of {gates_where}, more than {PAIRING_LIMIT_UM * 1e3:g} nm")
        if nearest in owners:
            raise InputError(f"{name} and {owners[nearest]} of {placement_where} are both nearest to gate {nearest} "
                             f"of {gates_where}")
        owners[nearest] = name
        paired[name] = gates[nearest]
    return paired


# Independent sigma of each instance: volts of delvto, or a model card parameter's own unit for NAME:VARIABLE
def read_mismatch(path, names):
    where = display(path)
    entries = read_entries(read_json(path), where)
    delvto, card, owner = {}, {}, {}
    for entry in entries:
        for device in entry.devices:
            if owner.setdefault(device, entry.owner) != entry.owner:
                raise InputError(f"{where}: {device} is in two classes")
            if entry.on_card:
                card[f"{device}:{entry.variable}"] = abs(entry.step)
            elif device in delvto:
                raise InputError(f"{where}: {device} has two delvto entries")
            else:
                delvto[device] = abs(entry.step)
    if set(owner) != set(names):
        raise InputError(f"{where}: the classes hold {sorted(owner)}, the netlist {sorted(names)}")
    return delvto, card


# Correlated component
def correlation(points, length_um):
    array = np.asarray(points, dtype=float)
    distance = np.hypot(array[:, None, 0] - array[None, :, 0], array[:, None, 1] - array[None, :, 1])
    return np.exp(-distance / length_um)


def injected_covariance(correlated_sigma, matrix):
    sigma = np.asarray(correlated_sigma, dtype=float)
    return sigma[:, None] * matrix * sigma[None, :]


# Factor of diag(c) E diag(c) as diag(c) times a factor of E
def factor(correlated_sigma, matrix):
    try:
        root = np.linalg.cholesky(matrix)
        method = "Cholesky"
    except np.linalg.LinAlgError:
        values, vectors = np.linalg.eigh(matrix)
        if values.min() < -EIGEN_FLOOR * values.max():
            raise InputError(f"the correlation matrix has eigenvalue {values.min():.3g}, so it is not semidefinite")
        root = vectors * np.sqrt(np.clip(values, 0.0, None))
        method = "eigen-decomposition"
    return np.asarray(correlated_sigma, dtype=float)[:, None] * root, method


# The correlated part goes on the delvto draws alone; a model card's parameters keep the kit's own draw only
@dataclass
class Injection:
    names: list
    models: list
    independent: np.ndarray
    correlated: np.ndarray
    centres: list
    covariance: np.ndarray
    factor: np.ndarray
    method: str
    card: dict


def build_injection(tree, cell, corner, ratio, length_um):
    cell_name = LIBRARY_PREFIX + cell
    instances = read_instances(tree.netlist(cell), cell_name)
    placed = read_placement(tree.placed(cell))
    if set(placed) != {name for name, _ in instances}:
        raise InputError(f"{display(tree.placed(cell))} lists {sorted(placed)}, {display(tree.netlist(cell))} "
                         f"{sorted(name for name, _ in instances)}")
    paired = pair_gates(placed, read_gates(tree.gates(cell)), display(tree.placed(cell)), display(tree.gates(cell)))
    delvto, card = read_mismatch(tree.corner_file(cell, corner, "sensitivity.json"), [name for name, _ in instances])
    drawn = [(name, model) for name, model in instances if name in delvto]
    if not drawn:
        raise InputError(f"{display(tree.corner_file(cell, corner, 'sensitivity.json'))}: no delvto draw to correlate")
    names = [name for name, _ in drawn]
    independent = np.array([delvto[name] for name in names])
    correlated = ratio * independent
    centres = [paired[name] for name in names]
    matrix = correlation(centres, length_um)
    lower, method = factor(correlated, matrix)
    return Injection(names, [model for _, model in drawn], independent, correlated, centres,
                     injected_covariance(correlated, matrix), lower, method, card)


# Study library: thresholds and the sigma tables of every timing group
def read_study_liberty(path, cell_name):
    where = display(path)
    library = read_library_file(path)
    derate = float_of(library.simple.get("slew_derate_from_library", "1"), f"{where} slew_derate_from_library")
    if derate != 1.0:
        raise InputError(f"{where}: slew_derate_from_library is {derate:g}; only 1 is handled")
    thresholds = {}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if name not in library.simple:
            raise InputError(f"{where}: no {name}")
        thresholds[name] = float_of(library.simple[name], f"{where} {name}")
    cell = only(library.children("cell", cell_name), f"cell {cell_name}", where)
    timings = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            related = timing.simple.get("related_pin")
            if not related:
                raise InputError(f"{where}: a timing group of pin {pin.arguments} has no related_pin")
            # A latch's setup, hold and pulse width are constraints, not arcs
            if timing.simple.get("timing_type", "combinational").strip('"') in CONSTRAINT_TIMING_TYPES:
                continue
            label = f"{where} {pin.arguments[0]} from {related}"
            tables = {}
            for edge in EDGES:
                for kind in (f"ocv_sigma_cell_{edge}", f"ocv_sigma_{edge}_transition"):
                    if timing.children(kind):
                        tables[kind] = read_table(library, timing, kind, label)
            timings.append((related, pin.arguments[0], tables))
    if not timings:
        raise InputError(f"{where}: {cell_name} has no timing group")
    return thresholds, timings


# The middle point and the table corners of greatest and least sigma; ties go to the first corner
def bench_points(table, where):
    n, m = len(table.slews), len(table.loads)
    corners = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1)]
    values = [table.values[i][j] for i, j in corners]
    greatest = corners[values.index(max(values))]
    least = corners[values.index(min(values))]
    if greatest == least:
        raise InputError(f"{where}: the four table corners hold equal sigma, so none is greatest or least")
    return [("mid", n // 2, m // 2), ("greatest", *greatest), ("least", *least)]


def sigma_bounds_ps(sigma_ps, where):
    if not sigma_ps > 0:
        raise InputError(f"{where}: a sigma row needs a positive model sigma, not {sigma_ps:g} ps")
    low = min(sigma_ps / 1.2, sigma_ps - 0.5)
    high = max(sigma_ps / 0.8, sigma_ps + 0.5)
    return max(low, 0.0), high


def spice_number(value):
    return f"{value:.10g}"


CONSTRAINT_TIMING_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width", "recovery_rising",
                           "recovery_falling", "removal_rising", "removal_falling"}


def find_arc(arcs, source, output, where):
    for arc in field(arcs, "arcs", where):
        if field(arc, "from", where) == source and field(arc, "to", where) == output:
            return arc
    raise InputError(f"{where}: no arc {source} to {output}, which the study library has")


def grid(table, key, slews, loads, where):
    values = field(table, key, where)
    if not isinstance(values, list) or len(values) != len(slews) or not all(
            isinstance(row, list) and len(row) == len(loads) for row in values):
        raise InputError(f"{where}: {key} is not {len(slews)} rows of {len(loads)}")
    return values


def same_axis(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first, second))


# Deck lines that draw the correlated offsets and add them to each delvto
def offset_lines(injection, trace):
    lines = [f"* Correlated delvto offsets z = L n in volts, L by {injection.method} of the study covariance"]
    names = [name.lower() for name in injection.names]
    for name in names:
        lines.append(f"let n_{name} = sgauss(0)")
    for row, name in enumerate(names):
        terms = [f"{value:.17g} * n_{names[column]}" for column, value in enumerate(injection.factor[row]) if value != 0]
        text = " + ".join(terms).replace("+ -", "- ") or "0"
        lines.append(f"let z_{name} = {text}")
    for name, model in zip(names, injection.models):
        device = inner_device(name, model)
        if trace:
            lines.append(f"let kit_dv_{name} = @{device}[delvto]")
            lines.append(f"print n_{name}\nprint z_{name}\nprint kit_dv_{name}")
        lines.append(f"let dv_{name} = @{device}[delvto] + z_{name}")
        lines.append(f"alter @{device}[delvto] = $&dv_{name}")
        if trace:
            lines.append(f"let new_dv_{name} = @{device}[delvto]\nprint new_dv_{name}")
    return lines


# Decks and spec rows of one cell and corner. A point whose side state stores a level goes to a deck of that
# stored level, because the .nodeset line that holds it is part of the netlist and serves every point of a deck.
def make_bench(tree, cell, corner, ratio, length_um, edges_in_scope, trace=False):
    cell_name = LIBRARY_PREFIX + cell
    vdd, supplies = read_kit(tree.kit, corner)
    injection = build_injection(tree, cell, corner, ratio, length_um)
    ports, _ = read_subcircuit(tree.netlist(cell), cell_name)
    arcs_path = tree.cell_file(cell, "arcs.json")
    arcs = read_json(arcs_path)
    arcs_where = display(arcs_path)
    nldm_path = tree.corner_file(cell, corner, "nldm.json")
    nldm = read_json(nldm_path)
    nldm_where = display(nldm_path)
    liberty_path = tree.liberty(cell, corner)
    thresholds, timings = read_study_liberty(liberty_path, cell_name)
    slews = [number(value, f"{nldm_where} slew_ns") for value in field(nldm, "slew_ns", nldm_where)]
    loads = [number(value, f"{nldm_where} load_pf") for value in field(nldm, "load_pf", nldm_where)]
    print(f"{cell} {corner}: {len(injection.names)} instances take the correlated part, {len(injection.card)} model card "
          f"draws take the kit's alone, factor by {injection.method}, {len(timings)} timing groups in "
          f"{display(liberty_path)}", flush=True)

    # Sources, the cell and its loads
    head = []
    for port in ports:
        role = supplies.get(port)
        if role is not None:
            head.append(f"v_{port.lower()} {port.lower()} 0 {'{vdd}' if role in ('power', 'nwell') else '0'}")
    for pin in field(arcs, "inputs", arcs_where):
        head.append(f"v_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)")
    head.append(f"xdut {' '.join(port.lower() for port in ports)} {cell_name}")
    for pin in field(arcs, "outputs", arcs_where):
        head.append(f"c_{pin.lower()} {pin.lower()} 0 1f")
    head.append(OPTIONS)

    # Three points of every arc and output edge, each in the deck of its stored level
    decks = {}
    for related, output, tables in timings:
        arc = find_arc(arcs, related, output, arcs_where)
        nldm_arc = None
        for candidate in field(nldm, "arcs", nldm_where):
            if candidate.get("from") == related and candidate.get("to") == output:
                nldm_arc = candidate
        if nldm_arc is None:
            raise InputError(f"{nldm_where}: no arc {related} to {output}")
        states = field(arc, "side_states", arcs_where)
        for edge in EDGES:
            delay_kind, transition_kind = f"ocv_sigma_cell_{edge}", f"ocv_sigma_{edge}_transition"
            if delay_kind not in tables and edge not in edges_in_scope:
                continue
            label = f"{display(liberty_path)} {output} from {related}"
            for kind in (delay_kind, transition_kind):
                if kind not in tables:
                    raise InputError(f"{label}: no {kind}")
            delay_sigma, transition_sigma = tables[delay_kind], tables[transition_kind]
            for table in (delay_sigma, transition_sigma):
                if not same_axis(table.slews, slews) or not same_axis(table.loads, loads):
                    raise InputError(f"{label}: the index differs from the grid of {nldm_where}")
            edge_table = field(field(nldm_arc, "edges", nldm_where), edge, f"{nldm_where} {related} to {output}")
            output_rise = edge == "rise"
            for point, i, j in bench_points(delay_sigma, f"{label} {delay_kind}"):
                where = f"{nldm_where} {related} to {output} {edge}"
                state_index = grid(edge_table, "state", slews, loads, where)[i][j]
                if not isinstance(state_index, int) or not 0 <= state_index < len(states):
                    raise InputError(f"{where}: state {state_index!r} at {i},{j} is not a side state of {arcs_where}")
                state = states[state_index]
                levels = field(state, "levels", arcs_where)
                stored, nodesets = stored_state(state, f"{arcs_where} {related} to {output} state {state_index}")
                bench = tree.bench(cell, corner, stored)
                deck, rows = decks.setdefault(bench, ([], []))
                if not deck:
                    deck += [f"* Spatial Monte Carlo sigma bench of {cell_name} at {corner}, profile {PROFILE}"
                             + (f", {', '.join(f'{pin}={level}' for pin, level in sorted(stored.items()))} stored" if stored else "")
                             + ", generated by tests/reference/spatial_bench.py"] + head
                    if nodesets:
                        deck.append(nodeset_line(nodesets, ports, vdd))
                    deck.append(".control")
                    deck += offset_lines(injection, trace)
                input_rise = output_rise if field(state, "sense", arcs_where) > 0 else not output_rise
                slew = delay_sigma.slews[i] * 1e-9
                load = delay_sigma.loads[j] * 1e-12
                share = ((thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
                         if input_rise else
                         (thresholds["slew_upper_threshold_pct_fall"] - thresholds["slew_lower_threshold_pct_fall"])) / 100
                ramp = slew / share
                delay = max(number(grid(edge_table, "delay_ns", slews, loads, where)[i][j], f"{where} delay_ns"), 0.0) * 1e-9
                transition = number(grid(edge_table, "transition_ns", slews, loads, where)[i][j], f"{where} transition_ns") * 1e-9
                stop = 20e-12 + ramp + 3 * (delay + 2 * transition) + 100e-12
                source, sink = related.lower(), output.lower()
                base = f"{source}_{sink}_{edge}"
                state_label = ",".join(f"{pin}={level}" for pin, level in sorted(levels.items())) or "no side input"
                state_label += "".join(f",{pin}={level} stored" for pin, level in sorted(stored.items()))

                deck.append(f"* {related} to {output} {edge} at {point}, state {state_label}")
                deck.append("destroy all")
                for pin, level in sorted(levels.items()):
                    value = spice_number(vdd if level else 0.0)
                    deck.append(f"alter @v_{pin.lower()}[pulse] = [ {value} {value} 0 1p 1p 1 2 ]")
                deck.append(f"alter @v_{source}[pulse] = [ {spice_number(0.0 if input_rise else vdd)} "
                            f"{spice_number(vdd if input_rise else 0.0)} 20p {spice_number(ramp)} {spice_number(ramp)} 1 2 ]")
                deck.append(f"alter c_{sink} = {spice_number(load)}")
                deck.append(f"tran {spice_number(stop / 200)} {spice_number(stop)} 0 {spice_number(stop / 20)}")
                input_middle = vdd * thresholds["input_threshold_pct_rise" if input_rise else "input_threshold_pct_fall"] / 100
                output_middle = vdd * thresholds["output_threshold_pct_rise" if output_rise else "output_threshold_pct_fall"] / 100
                low = vdd * thresholds["slew_lower_threshold_pct_rise" if output_rise else "slew_lower_threshold_pct_fall"] / 100
                high = vdd * thresholds["slew_upper_threshold_pct_rise" if output_rise else "slew_upper_threshold_pct_fall"] / 100
                way_in, way_out = ("rise=1" if input_rise else "fall=1"), ("rise=1" if output_rise else "fall=1")
                deck.append(f"meas tran md trig v({source}) val={spice_number(input_middle)} {way_in} "
                            f"targ v({sink}) val={spice_number(output_middle)} {way_out}")
                first, last = (low, high) if output_rise else (high, low)
                deck.append(f"meas tran mt trig v({sink}) val={spice_number(first)} {way_out} "
                            f"targ v({sink}) val={spice_number(last)} {way_out}")
                delay_name, transition_name = f"{base}_delay_spatial_{point}", f"{base}_transition_spatial_{point}"
                deck.append(f"let {delay_name} = md * 1e12\nlet {transition_name} = mt * 1e12")
                deck.append(f"print {delay_name}\nprint {transition_name}")

                for kind, table, measure in (("delay", delay_sigma, delay_name),
                                             ("transition", transition_sigma, transition_name)):
                    sigma_ps = table.values[i][j] * 1e3
                    name = f"{cell}_{corner}_{related}_{output}_{edge}_{kind}_spatial_{point}"
                    low_bound, high_bound = sigma_bounds_ps(sigma_ps, f"{label} {kind} at {point}")
                    rows.append({"name": name, "figure": f"{bench}.{measure}", "kind": kind, "point": point,
                                 "related": related, "output": output, "edge": edge, "corner": corner,
                                 "sigma_ps": sigma_ps, "min_ps": low_bound, "max_ps": high_bound,
                                 "slew_ps": slew * 1e12, "load_ff": load * 1e15, "slew_index": i, "load_index": j})

    if not decks:
        raise InputError(f"{display(liberty_path)}: no arc edge to measure")
    benches = []
    for bench, (deck, rows) in sorted(decks.items()):
        if trace:
            for name, model in zip(injection.names, injection.models):
                deck.append(f"let end_dv_{name.lower()} = @{inner_device(name, model)}[delvto]\nprint end_dv_{name.lower()}")
        deck += [".endc", ".end"]
        benches.append((bench, "\n".join(deck) + "\n", rows))
    return benches, injection


POINT_WORDS = {"mid": "the middle grid point", "greatest": "the table corner of greatest delay sigma",
               "least": "the table corner of least delay sigma"}


def spec_text(benches):
    text = ["# Generated by tests/reference/spatial_bench.py from the spatial_study library; do not edit"]
    for bench, deck, rows in benches:
        for row in rows:
            text += ["", "[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"', 'statistic = "sigma"',
                     f"samples = {SAMPLES}", f"min = {row['min_ps']:.6g}", f"max = {row['max_ps']:.6g}", 'unit = "ps"',
                     f'corners = ["{row["corner"]}"]',
                     'reason = "the spatial_study library of this corner is the one whose sigma the row checks"',
                     f'about = "{row["kind"]} sigma of {row["related"]} to {row["output"]} {row["edge"]} under the '
                     f'spatial_study profile at {POINT_WORDS[row["point"]]}, {row["slew_ps"]:.5g} ps and '
                     f'{row["load_ff"]:.5g} fF, against the study ocv_sigma table ({row["sigma_ps"]:.4g} ps)"']
        text += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    return "\n".join(text) + "\n"


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def generate(tree, cells, corners, edges_in_scope, trace=False):
    ratio, length_um = read_profile(tree.profile)
    print(f"profile {display(tree.profile)}: correlated_ratio {ratio:g}, lambda {length_um:g} um", flush=True)
    benches = []
    model = {}
    for corner in corners:
        for cell in cells:
            started = time.monotonic()
            made, _ = make_bench(tree, cell, corner, ratio, length_um, edges_in_scope, trace)
            for bench, deck, rows in made:
                path = tree.deck(bench)
                write_atomic(path, deck)
                benches.append((bench, written_path(path), rows))
                for row in rows:
                    model[row["name"]] = {key: row[key] for key in ("sigma_ps", "min_ps", "max_ps", "slew_ps", "load_ff")}
                    print(f"  {row['name']}: model {row['sigma_ps']:.4g} ps, rows {row['min_ps']:.4g} to "
                          f"{row['max_ps']:.4g} ps", flush=True)
                print(f"{cell} {corner}: {len(rows)} rows, {display(path)} written", flush=True)
            print(f"{cell} {corner}: {len(made)} decks in {time.monotonic() - started:.1f} s", flush=True)
    write_atomic(tree.spec(), spec_text(benches))
    write_atomic(tree.model(), json.dumps(model, indent=1, sort_keys=True) + "\n")
    print(f"spatial benches: {len(model)} sigma rows in {display(tree.spec())}, model in {display(tree.model())}")
    return 0


# Read the factor back from a written deck
def read_deck_factor(path):
    where = display(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{where} is missing: run tests/reference/spatial_bench.py --scope first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{where} is garbled: {error}") from None
    normals, rows, altered = [], {}, []
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0] == "let" and words[1].startswith("n_") and words[3] == "sgauss(0)":
            normals.append(words[1][2:])
        elif len(words) >= 4 and words[0] == "let" and words[1].startswith("z_") and words[2] == "=":
            expression = line.split("=", 1)[1].strip()
            terms = {}
            if expression != "0":
                for term in expression.replace(" - ", " + -").split(" + "):
                    parts = term.split(" * ")
                    if len(parts) != 2 or not parts[1].startswith("n_"):
                        raise InputError(f"{where}: cannot read the offset line {line!r}")
                    terms[parts[1][2:]] = float_of(parts[0], where)
            rows[words[1][2:]] = terms
        elif len(words) == 4 and words[0] == "alter" and words[1].endswith("[delvto]") and words[3].startswith("$&dv_"):
            altered.append(words[3][5:])
    if not normals or set(rows) != set(normals) or sorted(altered) != sorted(normals):
        raise InputError(f"{where}: the draws ({len(normals)}), offsets ({len(rows)}) and altered devices "
                         f"({len(altered)}) do not name the same instances")
    lower = np.zeros((len(normals), len(normals)))
    for row, name in enumerate(normals):
        for normal, value in rows[name].items():
            if normal not in normals:
                raise InputError(f"{where}: z_{name} uses n_{normal}, which the deck does not draw")
            lower[row, normals.index(normal)] = value
    return normals, lower


def read_model_covariance(path, names):
    where = display(path)
    document = read_json(path)
    profile = field(document, "profile", where)
    if profile != PROFILE:
        raise InputError(f"{where}: profile {profile!r}, not {PROFILE}")
    devices = field(document, "devices", where)
    matrix = field(document, SIGMA_KEY, where)
    if not isinstance(devices, list) or sorted(devices) != sorted(names):
        raise InputError(f"{where}: devices {devices} are not the netlist's {sorted(names)}")
    if (not isinstance(matrix, list) or len(matrix) != len(devices)
            or not all(isinstance(row, list) and len(row) == len(devices) for row in matrix)):
        raise InputError(f"{where}: {SIGMA_KEY} is not a {len(devices)} by {len(devices)} matrix")
    values = np.array([[number(value, f"{where} {SIGMA_KEY}") for value in row] for row in matrix])
    order = [devices.index(name) for name in names]
    return values[np.ix_(order, order)]


# Largest difference relative to the reference's largest entry
def compare_matrices(mine, reference, bound):
    difference = float(np.abs(mine - reference).max())
    scale = float(np.abs(reference).max())
    return difference, scale, difference <= bound * scale * (1 + ROUNDING)


# The benches of one cell and corner that the spec names, whatever stored level each holds
def spec_benches(tree, cell, corner):
    spec = read_toml(tree.spec())
    base = tree.bench(cell, corner)
    listed = spec.get("bench", [])
    if not isinstance(listed, list) or not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in listed):
        raise InputError(f"{display(tree.spec())}: bench is not a list of named benches")
    names = [item["name"] for item in listed if item["name"] == base or item["name"].startswith(base + "_stored_")]
    if not names:
        raise InputError(f"{display(tree.spec())} has no bench of {cell} at {corner}: run tests/reference/spatial_bench.py --scope first")
    return names


def check_covariance(tree, cells, corners):
    tally = Tally()
    try:
        ratio, length_um = read_profile(tree.profile)
        for corner in corners:
            for cell in cells:
                label = f"{cell} {corner}"
                injection = build_injection(tree, cell, corner, ratio, length_um)
                names = [name.lower() for name in injection.names]
                for bench in spec_benches(tree, cell, corner):
                    deck_names, deck_factor = read_deck_factor(tree.deck(bench))
                    if sorted(deck_names) != sorted(names):
                        raise InputError(f"{display(tree.deck(bench))} draws for {deck_names}, the delvto instances are {names}")
                    order = [deck_names.index(name) for name in names]
                    deck_factor = deck_factor[np.ix_(order, order)]
                    injected = deck_factor @ deck_factor.T
                    difference, scale, passed = compare_matrices(injected, injection.covariance, DECK_RELATIVE)
                    tally.record(passed, f"{label}: L L^T of {display(tree.deck(bench))} against diag(c) E diag(c) "
                                         f"from the inputs, largest difference {difference:.3g} V^2 of {scale:.3g}, "
                                         f"{verdict(passed)}")
                model = read_model_covariance(tree.model_sigma(cell, corner), injection.names + sorted(injection.card))
                count = len(injection.names)
                total = injection.covariance + np.diag(injection.independent ** 2)
                difference, scale, passed = compare_matrices(total, model[:count, :count], MODEL_RELATIVE)
                tally.record(passed, f"{label}: injected plus diag(m^2) against {SIGMA_KEY} of "
                                     f"{display(tree.model_sigma(cell, corner))}, largest difference {difference:.3g} V^2, "
                                     f"{difference / scale:.3g} of the largest entry {scale:.3g} V^2, {verdict(passed)}")
                if injection.card:
                    passed, worst = card_rows_pass(model, count, [injection.card[name] for name in sorted(injection.card)])
                    tally.record(passed, f"{label}: {len(injection.card)} model card draws in {SIGMA_KEY} hold their own "
                                         f"variance and no covariance, the kit's draw alone, largest difference {worst:.3g} "
                                         f"of the variance or of the product of sigmas, {verdict(passed)}")
    except InputError as failure:
        print(f"spatial covariance check: cannot run: {failure}")
        return 1
    except (KeyError, IndexError, TypeError) as failure:
        print(f"spatial covariance check: cannot run: {failure!r}")
        return 1
    return tally.finish("spatial covariance check")


# Rows of a model covariance after the first `start` for model card draws of the given sigmas: each holds its own
# variance within the model bound and no covariance with any other draw, relative to the product of both sigmas
def card_rows_pass(model, start, sigmas):
    sigma = np.sqrt(np.abs(np.diag(model)))
    worst = 0.0
    for offset, expected in enumerate(sigmas):
        row = start + offset
        worst = max(worst, abs(model[row, row] - expected ** 2) / expected ** 2)
        for column in range(len(model)):
            if column != row:
                scale = sigma[row] * sigma[column]
                worst = max(worst, abs(model[row, column]) / scale if scale > 0 else (0.0 if model[row, column] == 0 else math.inf),
                            abs(model[column, row]) / scale if scale > 0 else (0.0 if model[column, row] == 0 else math.inf))
    return worst <= MODEL_RELATIVE * (1 + ROUNDING), worst


# Self-test
CASE = REPOSITORY / "tests" / "cases" / "spatial_bench_case"
CASE_CELL = "spatial_case"
# The case by hand: gates at (0, 0), (1, 0) and (0, 2) um, m = 10, 20 and 30 mV, c = m, lambda = 1 um, so
# C01 = 0.01 * 0.02 * exp(-1), C02 = 0.01 * 0.03 * exp(-2) and C12 = 0.02 * 0.03 * exp(-sqrt 5)
HAND_COVARIANCE = [[1.0e-4, 7.357588823e-05, 4.060058497e-05],
                   [7.357588823e-05, 4.0e-4, 6.412675540e-05],
                   [4.060058497e-05, 6.412675540e-05, 9.0e-4]]
HAND_RELATIVE = 1e-9


def case_tree(root):
    return Tree(build=root, study=root / "study", placement=root / "cells", profile=root / "profile.toml",
                kit=root / "kit.toml", output=root / "out")


# Turn the case into the latch's form: X3, a special_nfet_01v8 beside X2 whose card draws vth0 and voff, and a second
# side state of A to Y that stores Y at 1 through the nodesets of Y and n1, taken by the fall edge
def latch_case(tree):
    netlist = tree.netlist(CASE_CELL)
    netlist.write_text(netlist.read_text().replace(".ends", "X3 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n.ends"))
    placement = read_json(tree.placed(CASE_CELL))
    placement["devices"].append({"name": "X3", "model": "sky130_fd_pr__special_nfet_01v8", "w_um": 0.36, "l_um": 0.15, "x": 2000, "y": 0})
    tree.placed(CASE_CELL).write_text(json.dumps(placement))
    gates = read_json(tree.gates(CASE_CELL))
    gates["gates"].append({"x": 2.0, "y": 0.0, "w_um": 0.36, "l_um": 0.15, "well": "pwell"})
    tree.gates(CASE_CELL).write_text(json.dumps(gates))
    sensitivity = read_json(tree.corner_file(CASE_CELL, "tt", "sensitivity.json"))
    for variable, step in (("vth0", 0.014), ("voff", -0.03)):
        sensitivity["classes"].append({"name": f"X3:{variable}", "class": "X3", "variable": variable, "devices": ["X3"],
                                       "model": "sky130_fd_pr__special_nfet_01v8", "step": step, "on_model_card": True})
    tree.corner_file(CASE_CELL, "tt", "sensitivity.json").write_text(json.dumps(sensitivity))
    sigma = read_json(tree.model_sigma(CASE_CELL, "tt"))
    sigma["devices"] += ["X3:vth0", "X3:voff"]
    sigma[SIGMA_KEY] = [row + [0.0, 0.0] for row in sigma[SIGMA_KEY]] + [[0.0, 0.0, 0.0, 0.014 ** 2, 0.0], [0.0] * 4 + [0.03 ** 2]]
    tree.model_sigma(CASE_CELL, "tt").write_text(json.dumps(sigma))
    arcs = read_json(tree.cell_file(CASE_CELL, "arcs.json"))
    arcs["arcs"][0]["side_states"].append({"levels": {}, "sense": -1, "stored": {"Y": 1}, "nodesets": {"Y": 1, "n1": 0}})
    tree.cell_file(CASE_CELL, "arcs.json").write_text(json.dumps(arcs))
    nldm = read_json(tree.corner_file(CASE_CELL, "tt", "nldm.json"))
    nldm["arcs"][0]["edges"]["fall"]["state"] = [[1] * 3 for _ in range(3)]
    tree.corner_file(CASE_CELL, "tt", "nldm.json").write_text(json.dumps(nldm))
    return tree


def self_test():
    test = SelfTest(InputError)
    hand = np.array(HAND_COVARIANCE)

    def close(first, second, relative=HAND_RELATIVE):
        return bool(np.abs(np.asarray(first) - np.asarray(second)).max() <= relative * np.abs(second).max())

    def refused_naming(name, action, *arguments):
        try:
            action(*arguments)
        except InputError as error:
            print(f"  refused: {error}")
            return name in str(error)
        return False

    # Injected matrix by hand, in both device orders
    centres = [(0.0, 0.0), (1.0, 0.0), (0.0, 2.0)]
    sigma = np.array([0.01, 0.02, 0.03])
    forward = injected_covariance(sigma, correlation(centres, 1.0))
    test.check("injected matrix equals diag(c) E diag(c) by hand", close(forward, hand))
    reverse = injected_covariance(sigma[::-1], correlation(centres[::-1], 1.0))
    test.check("reversed device order gives the reversed hand matrix", close(reverse, hand[::-1, ::-1]))
    half = injected_covariance(0.5 * sigma, correlation(centres, 1.0))
    test.check("correlated ratio 0.5 gives a quarter of the hand matrix", close(half, hand / 4))
    lower, method = factor(sigma, correlation(centres, 1.0))
    test.check(f"L L^T reproduces the matrix ({method})", close(lower @ lower.T, forward, 1e-12))
    lower, method = factor(sigma[::-1], correlation(centres[::-1], 1.0))
    test.check(f"L L^T reproduces it in reversed order ({method})", close(lower @ lower.T, reverse, 1e-12))
    coincident = correlation([(0.0, 0.0), (0.0, 0.0), (1.0, 0.0)], 1.0)
    lower, method = factor(sigma, coincident)
    test.check(f"semidefinite E falls back to an eigen factor ({method})",
               method == "eigen-decomposition" and close(lower @ lower.T, injected_covariance(sigma, coincident), 1e-12))
    test.check("an indefinite E fails", test.refused(factor, sigma[:2], np.array([[1.0, 2.0], [2.0, 1.0]])))

    # Factor with negative entries written to a deck and read back
    with tempfile.TemporaryDirectory(prefix="spatial_bench_") as scratch:
        names = ["X0", "X1", "X2"]
        models = ["sky130_fd_pr__nfet_01v8"] * 3
        signed = Injection(names, models, sigma, sigma, centres, None, lower, method, {})
        path = Path(scratch) / "deck.sp"
        path.write_text("\n".join(offset_lines(signed, False)) + "\n")
        read_names, read_lower = read_deck_factor(path)
        test.check("a factor with negative entries reads back from the deck",
                   bool((lower < 0).any()) and read_names == ["x0", "x1", "x2"] and close(read_lower, lower, 1e-15))

    # No coupling as lambda goes to 0
    tight = injected_covariance(sigma, correlation(centres, 1e-4))
    test.check("lambda towards 0 leaves no coupling between distinct devices",
               bool(np.all(tight[~np.eye(3, dtype=bool)] == 0)) and close(np.diag(tight), sigma ** 2))

    # Nearest-gate pairing
    gates = [(0.0, 0.0), (1.0, 0.0)]
    test.check("pairing passes at exactly 10 nm",
               pair_gates({"X0": (0.006, 0.008), "X1": (1.0, -0.01)}, gates, "placed", "gates")["X1"] == (1.0, 0.0))
    test.check("pairing fails past 10 nm, naming the instance",
               refused_naming("X1", pair_gates, {"X0": (0.0, 0.0), "X1": (1.0, 0.0101)}, gates, "placed", "gates"))
    # Both gates lie within 10 nm of both devices, 3 nm and 9 nm away
    near = [(0.5, 0.003), (0.5, 0.009)]
    close_pair = {"X0": (0.5, 0.0), "X1": (0.5, 0.012)}
    test.check("the nearer of two gates is taken",
               pair_gates(close_pair, near, "p", "g") == {"X0": (0.5, 0.003), "X1": (0.5, 0.009)})
    test.check("the nearer of two gates is taken in the other order",
               pair_gates(close_pair, near[::-1], "p", "g") == {"X0": (0.5, 0.003), "X1": (0.5, 0.009)})
    test.check("two devices on one gate fail",
               refused_naming("X1", pair_gates, {"X0": (0.0, 0.004), "X1": (0.0, -0.004)}, [(0.0, 0.0), (5.0, 0.0)], "p", "g"))
    test.check("unequal counts fail", test.refused(pair_gates, {"X0": (0.0, 0.0)}, gates, "p", "g"))

    # Greatest and least table corners, in both orders
    table = Table([0.1, 0.2, 0.4], [0.01, 0.02, 0.05], [[2, 6, 1], [5, 5, 5], [4, 7, 9]])
    test.check("greatest and least corners are picked",
               bench_points(table, "t") == [("mid", 1, 1), ("greatest", 2, 2), ("least", 0, 2)])
    mirrored = Table(table.slews, table.loads, [row[::-1] for row in table.values[::-1]])
    test.check("they are picked in the mirrored table",
               bench_points(mirrored, "t") == [("mid", 1, 1), ("greatest", 0, 0), ("least", 2, 0)])
    test.check("a flat set of corners fails", test.refused(bench_points, Table([1, 2], [1, 2], [[3, 3], [3, 3]]), "t"))

    # Row bounds at and past each switch of the formula
    test.check("bounds at 3 ps", np.allclose(sigma_bounds_ps(3.0, "b"), (2.5, 3.75)))
    test.check("bounds past 3 ps", np.allclose(sigma_bounds_ps(3.6, "b"), (3.0, 4.5)))
    test.check("bounds at 2 ps", np.allclose(sigma_bounds_ps(2.0, "b"), (1.5, 2.5)))
    test.check("bounds past 2 ps", np.allclose(sigma_bounds_ps(2.4, "b"), (1.9, 3.0)))
    test.check("bounds stop at 0", np.allclose(sigma_bounds_ps(0.3, "b"), (0.0, 0.8)))
    test.check("zero sigma fails", test.refused(sigma_bounds_ps, 0.0, "b"))

    with tempfile.TemporaryDirectory(prefix="spatial_bench_") as scratch:
        def fresh():
            root = Path(scratch) / "case"
            if root.exists():
                shutil.rmtree(root)
            shutil.copytree(CASE, root)
            return case_tree(root)

        def run(tree):
            return generate(tree, [CASE_CELL], ["tt"], set(EDGES))

        # The case cell end to end
        tree = fresh()
        run(tree)
        names, lower = read_deck_factor(tree.deck(tree.bench(CASE_CELL, "tt")))
        deck = tree.deck(tree.bench(CASE_CELL, "tt")).read_text()
        spec = read_toml(tree.spec())
        model = read_json(tree.model())
        test.check("the deck draws one normal per instance", names == ["x0", "x1", "x2"] and deck.count("sgauss(0)") == 3)
        test.check("the deck's factor reproduces the hand matrix", close(lower @ lower.T, hand))
        test.check("the deck alters each inner device",
                   all(f"alter @{device}[delvto] = $&dv_{name}" in deck for name, device in
                       (("x0", "m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt"), ("x1", "m.xdut.x1.msky130_fd_pr__nfet_01v8"),
                        ("x2", "m.xdut.x2.msky130_fd_pr__nfet_01v8"))))
        test.check("the offsets come before the first point", deck.index("alter @m.xdut") < deck.index("destroy all"))
        test.check("twelve rows and one bench", len(spec.get("spec", [])) == 12 and len(spec.get("bench", [])) == 1)
        rise = model.get("spatial_case_tt_A_Y_rise_delay_spatial_greatest", {})
        fall = model.get("spatial_case_tt_A_Y_fall_delay_spatial_greatest", {})
        test.check("rise delay sigma is greatest at the last slew and load",
                   math.isclose(rise.get("slew_ps", 0), 500) and math.isclose(rise.get("load_ff", 0), 20))
        test.check("fall delay sigma is greatest at the last slew and first load",
                   math.isclose(fall.get("slew_ps", 0), 500) and math.isclose(fall.get("load_ff", 0), 1))
        middle = model.get("spatial_case_tt_A_Y_rise_delay_spatial_mid", {})
        test.check("the middle row carries the written sigma and its bounds",
                   np.allclose([middle.get(key, 0) for key in ("sigma_ps", "min_ps", "max_ps")], [5.0, 5 / 1.2, 6.25]))
        test.check("the rise measures start from a falling input", "alter @v_a[pulse] = [ 1.8 0 20p" in deck)

        # Covariance check on the case
        test.check("check passes on the hand model", check_covariance(tree, [CASE_CELL], ["tt"]) == 0)
        sigma_path = tree.model_sigma(CASE_CELL, "tt")
        original = read_json(sigma_path)

        def with_model(change):
            document = read_json(sigma_path)
            change(document)
            sigma_path.write_text(json.dumps(document))
            result = check_covariance(tree, [CASE_CELL], ["tt"])
            sigma_path.write_text(json.dumps(original))
            return result

        largest = max(max(row) for row in original[SIGMA_KEY])

        def shift(share):
            def change(document):
                document[SIGMA_KEY][0][1] += share * largest
                document[SIGMA_KEY][1][0] += share * largest
            return change

        def permute(document):
            order = [2, 0, 1]
            document["devices"] = [document["devices"][i] for i in order]
            document[SIGMA_KEY] = [[document[SIGMA_KEY][i][j] for j in order] for i in order]

        test.check("a difference of exactly 1e-3 of the largest entry passes", with_model(shift(1e-3)) == 0)
        test.check("a difference of 1.01e-3 fails", with_model(shift(1.01e-3)) == 1)
        test.check("the model in another device order passes", with_model(permute) == 0)
        test.check("a missing covariance key fails", with_model(lambda document: document.pop(SIGMA_KEY)) == 1)
        test.check("another device list fails", with_model(lambda document: document.update(devices=["X0", "X1", "X9"])) == 1)
        sigma_path.unlink()
        test.check("a missing sigma.json fails", check_covariance(tree, [CASE_CELL], ["tt"]) == 1)

        # The latch form: a model card device and a stored level on the fall edge
        tree = latch_case(fresh())
        run(tree)
        spec = read_toml(tree.spec())
        stored_bench = tree.bench(CASE_CELL, "tt", {"Y": 1})
        benches = sorted(item.get("name") for item in spec.get("bench", []))
        test.check("a stored level gets a bench of its own",
                   benches == sorted([tree.bench(CASE_CELL, "tt"), stored_bench]) and stored_bench.endswith("_stored_y1"))
        plain, stored = (tree.deck(name).read_text() for name in (tree.bench(CASE_CELL, "tt"), stored_bench))
        test.check("the stored deck holds its level by the nodesets of arcs.json, a port at top level and an inner net under xdut",
                   ".nodeset v(y)=1.8 v(xdut.n1)=0\n" in stored and ".nodeset" not in plain)
        test.check("the nodesets stand before the control section", stored.index(".nodeset") < stored.index(".control"))
        figures = {row.get("name"): row.get("figure", "") for row in spec.get("spec", [])}
        test.check("the fall rows read the stored bench and the rise rows the other",
                   all(figures[name].startswith(stored_bench + ".") == ("_fall_" in name) for name in figures)
                   and len(figures) == 12)
        test.check("the model card device draws no correlated offset and is never altered",
                   all("n_x3" not in text and "m.xdut.x3" not in text for text in (plain, stored))
                   and all(text.count("sgauss(0)") == 3 for text in (plain, stored)))
        test.check("the covariance check passes with the card draws apart", check_covariance(tree, [CASE_CELL], ["tt"]) == 0)
        sigma_path = tree.model_sigma(CASE_CELL, "tt")
        original = read_json(sigma_path)
        card_row = original["devices"].index("X3:vth0")

        def card_change(row, column, value):
            def change(document):
                document[SIGMA_KEY][row][column] = value
                document[SIGMA_KEY][column][row] = value
            return change

        vth0 = 0.014
        test.check("a card draw's variance 0.1% off passes", with_model(card_change(card_row, card_row, vth0 ** 2 * 1.000999)) == 0)
        test.check("a card draw's variance 0.11% off fails", with_model(card_change(card_row, card_row, vth0 ** 2 * 1.0011)) == 1)
        test.check("a card draw with a correlated part fails",
                   with_model(card_change(card_row, 2, 0.01 * vth0 * math.sqrt(original[SIGMA_KEY][2][2]))) == 1)
        test.check("a card draw missing from the model fails", with_model(
            lambda document: document.update(devices=[name for name in document["devices"] if name != "X3:voff"],
                                              **{SIGMA_KEY: [row[:4] for row in document[SIGMA_KEY][:4]]})) == 1)
        altered = stored.replace("let n_x2 = sgauss(0)", "let n_x2 = sgauss(0)\nlet n_x3 = sgauss(0)")
        tree.deck(stored_bench).write_text(altered.replace("let z_x2 =", "let z_x3 = 0.001 * n_x3\nalter @m.xdut.x3.msky130_fd_pr__special_nfet_01v8[delvto] = $&dv_x3\nlet z_x2 =", 1))
        test.check("a stored deck that offsets the card device fails", check_covariance(tree, [CASE_CELL], ["tt"]) == 1)
        tree = latch_case(fresh())
        arcs = read_json(tree.cell_file(CASE_CELL, "arcs.json"))
        del arcs["arcs"][0]["side_states"][1]["nodesets"]
        tree.cell_file(CASE_CELL, "arcs.json").write_text(json.dumps(arcs))
        test.check("a stored level without its nodesets fails naming arcs.json", refused_naming("arcs.json", run, tree))

        # Missing and garbled inputs name their file
        inputs = {"gds_gates.json": lambda tree: tree.gates(CASE_CELL),
                  "placement.json": lambda tree: tree.placed(CASE_CELL),
                  "sensitivity.json": lambda tree: tree.corner_file(CASE_CELL, "tt", "sensitivity.json"),
                  f"{CASE_CELL}.lib": lambda tree: tree.liberty(CASE_CELL, "tt"),
                  "profile.toml": lambda tree: tree.profile}
        for name, locate in inputs.items():
            tree = fresh()
            locate(tree).unlink()
            test.check(f"a missing {name} fails naming it", refused_naming(name, run, tree))
            tree = fresh()
            text = locate(tree).read_text()
            locate(tree).write_text(text[: len(text) // 2])
            test.check(f"a garbled {name} fails naming it", refused_naming(name, run, tree))
        tree = fresh()
        gates = read_json(tree.gates(CASE_CELL))
        del gates["gates"][1]["y"]
        tree.gates(CASE_CELL).write_text(json.dumps(gates))
        test.check("a gate without y fails naming the file", refused_naming("gds_gates.json", run, tree))
        tree = fresh()
        tree.profile.write_text("correlated_ratio = 1\nlambda_um = 0\n")
        test.check("lambda 0 fails naming the profile", refused_naming("profile.toml", run, tree))
    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Write the spatial_study Monte Carlo benches and their spec rows, "
                                                 "or check the covariance they inject against the model's.")
    parser.add_argument("--scope")
    parser.add_argument("--self-test", action="store_true")
    parser.add_argument("--check-covariance", action="store_true")
    parser.add_argument("--trace", action="store_true", help="print each draw, offset and delvto in the deck")
    parser.add_argument("--build", default="build")
    parser.add_argument("--study", default="build/study/spatial_study")
    parser.add_argument("--placement", help="folder of CELL/gds_gates.json and CELL/placement.json (BUILD/cells)")
    parser.add_argument("--profile", default="config/variation/spatial_study.toml")
    parser.add_argument("--kit", default="config/kit.toml")
    parser.add_argument("--output", default="build")
    arguments = parser.parse_args()
    if arguments.self_test:
        return self_test()
    if arguments.scope is None:
        parser.error("--scope is required")
    try:
        cells, corners = read_scope(repository_path(arguments.scope))
        scope = read_toml(repository_path(arguments.scope))
        edges = scope.get("output_edges", list(EDGES))
        if not isinstance(edges, list) or not set(edges) <= set(EDGES):
            raise InputError(f"{arguments.scope}: output_edges must list rise and fall only")
    except InputError as failure:
        print(f"spatial benches: cannot run: {failure}")
        return 1
    build = repository_path(arguments.build)
    tree = Tree(build=build, study=repository_path(arguments.study),
                placement=repository_path(arguments.placement) if arguments.placement else build / "cells",
                profile=repository_path(arguments.profile), kit=repository_path(arguments.kit),
                output=repository_path(arguments.output))
    if arguments.check_covariance:
        return check_covariance(tree, cells, corners)
    try:
        return generate(tree, cells, corners, set(edges), arguments.trace)
    except InputError as failure:
        print(f"spatial benches: cannot run: {failure}")
        return 1
    except (KeyError, IndexError, TypeError) as failure:
        print(f"spatial benches: cannot run: {failure!r}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
