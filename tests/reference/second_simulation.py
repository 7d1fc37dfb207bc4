#!/usr/bin/env python3
# Second simulation at the grid middle

import argparse
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from liberty_reader import float_of, read_library_file
from reference_tools import (REPOSITORY, TRANSIENT_FAILURE_LINE, Entry, InputError, Ngspice, SelfTest, SimulationError, Tally,
                             allowed, display, field, model_card, nodeset_line, number, parse_scope_options, read_entries,
                             read_json, read_kit_corner, read_scope, read_spiceinit, read_subcircuit, read_toml,
                             scratch_folder, stored_state, supply_levels, verdict, within)

LIBRARY_PREFIX = "sky130_fd_sc_hd__"
PROFILE = "kit_mismatch"

# Bounds as relative share and floor
CAPACITANCE_BOUND = (0.02, 0.0)
DELAY_BOUND = (0.01, 0.001)
SLOPE_BOUND = (0.02, 0.00005)
# A held-off class's slope over the root sum of squares of the stepped classes' slopes
HELD_OFF_LIMIT = 0.01

# Stimulus and integration
RAMP_START_NS = 0.02
SLEW_SHARE = 0.6
SETTLE_NS = 0.1
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
STEPS_PER_WINDOW = 50
PRINTED_POINTS = 1000
RUN_LIMIT_S = 600
# Fingers of the class that is stepped one by one
FINGER_COUNT = 4
# The greatest load puts the slowest output transition within this share of max_transition
MAX_LOAD_SHARE = 0.02
HEADER_ATTRIBUTES = ("default_max_transition", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")

# Simulator
NGSPICE = Ngspice(TRANSIENT_FAILURE_LINE, RUN_LIMIT_S)


@dataclass
class Cell:
    name: str
    corner: str
    vdd: float
    temp: float
    models: Path
    netlist: Path
    ports: list
    supplies: dict
    device_models: dict
    device_sizes: dict
    arcs: dict
    nldm: dict
    sensitivity: dict
    sigma: dict
    entries: list

    @property
    def label(self):
        return f"{self.name} {self.corner}"


# One sigma step of one random variable on one device: delvto of the inner BSIM4 instance, or a parameter of the
# instance's own copy of its model card (card names that copy, such as sky130_fd_pr__special_nfet_01v8__model.1)
@dataclass
class Shift:
    device: str
    model: str
    delta: float
    parameter: str = "delvto"
    card: str = ""

    @property
    def target(self):
        if self.card:
            return f"@xdut.{self.device.lower()}:{self.card}[{self.parameter}]"
        return f"@m.xdut.{self.device.lower()}.m{self.model.lower()}[delvto]"

    @property
    def words(self):
        if self.card:
            return f"{self.parameter} {'plus' if self.delta >= 0 else 'minus'} {abs(self.delta):.4g}"
        return f"delvto {'plus' if self.delta >= 0 else 'minus'} {abs(self.delta) * 1e3:.2f} mV"


@dataclass
class Stimulus:
    pin: str
    rising: bool
    slew_ns: float
    holds: dict
    output: str
    load_pf: float
    window_ns: float
    nodesets: dict = None


# Input readers
def mapping(value, where):
    if not isinstance(value, dict) or not value:
        raise InputError(f"{where}: not a table")
    return value


def entry(items, index, where):
    if not isinstance(items, list) or not 0 <= index < len(items):
        raise InputError(f"{where}: no entry {index}")
    return items[index]


def grid_value(table, i, j, where):
    return entry(entry(table, i, where), j, where)


def table_point(table, key, i, j, where):
    return number(grid_value(field(table, key, where), i, j, f"{where} {key}"), f"{where} {key}")


def axis(table, key, where):
    values = field(table, key, where)
    if not isinstance(values, list) or not values:
        raise InputError(f"{where}: {key} is empty or not a list")
    values = [number(value, f"{where} {key}") for value in values]
    if any(value <= 0 for value in values):
        raise InputError(f"{where}: {key} holds a value that is not positive")
    return values


# Read the model on each device line
def read_device_models(path, devices):
    device_models = {}
    for statement in devices:
        plain = [word for word in statement.split() if "=" not in word]
        if len(plain) < 3:
            raise InputError(f"{display(path)}: cannot read device line {statement!r}")
        device_models[plain[0].upper()] = plain[-1]
    return device_models


# Read W and L in um on each device line
def read_device_sizes(path, devices):
    sizes = {}
    for statement in devices:
        words = statement.split()
        found = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        try:
            sizes[words[0].upper()] = (float(found["w"]), float(found["l"]))
        except (KeyError, ValueError):
            raise InputError(f"{display(path)}: device line {statement!r} has no numeric w= and l=") from None
    return sizes


# Check that the stage files agree
def check_arcs(cell, files):
    arcs = field(cell.arcs, "arcs", "arcs.json")
    if not isinstance(arcs, list) or not arcs:
        raise InputError("arcs.json: no arcs")
    for label, data in files.items():
        listed = field(data, "arcs", label)
        if not isinstance(listed, list) or len(listed) != len(arcs):
            raise InputError(f"{label}: {len(listed) if isinstance(listed, list) else 'no'} arcs, arcs.json has {len(arcs)}")
        for index, (ours, theirs) in enumerate(zip(arcs, listed)):
            pair = (field(ours, "from", "arcs.json"), field(ours, "to", "arcs.json"))
            if pair != (field(theirs, "from", label), field(theirs, "to", label)):
                raise InputError(f"{label}: arc {index} is not {pair[0]} to {pair[1]} as in arcs.json")
    for label in ("sensitivity.json", "sigma.json"):
        for key in ("slew_ns", "load_pf"):
            if axis(files[label], key, label) != axis(cell.nldm, key, "nldm.json"):
                raise InputError(f"{label}: {key} differs from nldm.json")


# Read one cell at one corner
def load_cell(name, corner, kit):
    cell_dir = REPOSITORY / "build" / "cells" / name
    corner_dir = cell_dir / corner
    vdd, temp, models = read_kit_corner(kit, corner)

    netlist = REPOSITORY / "build" / "netlists" / f"{name}.spice"
    ports, devices = read_subcircuit(netlist, LIBRARY_PREFIX + name)
    device_models = read_device_models(netlist, devices)
    device_sizes = read_device_sizes(netlist, devices)

    # Drive each supply port from its own source, power and nwell at VDD
    supplies = supply_levels(kit, ports)
    sensitivity = read_json(corner_dir / "sensitivity.json")
    cell = Cell(name, corner, vdd, temp, models, netlist, ports, supplies, device_models, device_sizes,
                read_json(cell_dir / "arcs.json"), read_json(corner_dir / "nldm.json"), sensitivity,
                read_json(corner_dir / "sigma.json"), read_entries(sensitivity, display(corner_dir / "sensitivity.json")))
    if field(cell.arcs, "cell", "arcs.json") != LIBRARY_PREFIX + name:
        raise InputError(f"arcs.json describes {cell.arcs['cell']}, not {LIBRARY_PREFIX + name}")

    # Match ports to pins and supplies
    pins = []
    for key in ("inputs", "outputs"):
        listed = field(cell.arcs, key, "arcs.json")
        if not isinstance(listed, list) or not listed or not all(isinstance(pin, str) for pin in listed):
            raise InputError(f"arcs.json: {key} must be a list of pin names")
        pins += listed
    if sorted(ports) != sorted(pins + list(supplies)):
        raise InputError(f"ports {' '.join(ports)} are not the inputs, outputs and supplies {', '.join(supplies)}")

    check_arcs(cell, {"nldm.json": cell.nldm, "sensitivity.json": cell.sensitivity, "sigma.json": cell.sigma})
    return cell


# Write the deck
def deck_text(cell, title, stimulus, measures, shift=None):
    vdd = cell.vdd
    ramp_ns = stimulus.slew_ns / SLEW_SHARE
    low, high = (0.0, vdd) if stimulus.rising else (vdd, 0.0)
    longest_ns = stimulus.window_ns / STEPS_PER_WINDOW
    lines = [
        f"* {title}",
        f".include {cell.models}",
        f".include {cell.netlist}",
        f".temp {cell.temp:g}",
        f".option {OPTIONS}",
        "",
    ]

    # Drive supplies and inputs
    for port in cell.ports:
        if port in cell.supplies:
            lines.append(f"vsupply_{port.lower()} {port.lower()} 0 {vdd if cell.supplies[port] else 0:g}")
    for pin, level in stimulus.holds.items():
        lines.append(f"vhold_{pin.lower()} {pin.lower()} 0 {vdd if level else 0:g}")
    lines.append(f"vdrive {stimulus.pin.lower()} 0 pwl(0 {low:g} {RAMP_START_NS:.9g}n {low:g} "
                 f"{RAMP_START_NS + ramp_ns:.9g}n {high:g})")
    # A latch's stored level, set as the stages set it
    if stimulus.nodesets:
        lines.append(nodeset_line(stimulus.nodesets, cell.ports, vdd))

    # Place cell and load
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {LIBRARY_PREFIX}{cell.name}")
    lines.append(f"cload {stimulus.output.lower()} 0 {stimulus.load_pf:.9g}p")

    # Step delvto and simulate
    lines += ["", ".control"]
    if shift is not None:
        # Read the value back after the change, so that a step that did not reach the device is caught.
        lines += [
            f"let nominal = {shift.target}",
            f"let shifted = nominal {'+' if shift.delta >= 0 else '-'} {abs(shift.delta):.12g}",
            f"{'altermod' if shift.card else 'alter'} {shift.target} = shifted",
            f"let applied = {shift.target}",
            "print nominal",
            "print applied",
        ]
    lines.append(f"tran {stimulus.window_ns / PRINTED_POINTS:.9g}n {stimulus.window_ns:.9g}n 0 {longest_ns:.9g}n")
    for name, text in measures:
        lines += [f"meas tran {name} {text}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Find a side state, with the nets that hold its stored level
def side_state(arc, index, where):
    states = field(arc, "side_states", where)
    state = entry(states, index, f"{where} side_states")
    levels = field(state, "levels", where)
    sense = number(field(state, "sense", where), f"{where} sense")
    if not isinstance(levels, dict) or sense == 0:
        raise InputError(f"{where}: side state {index} is garbled")
    _, nodesets = stored_state(state, f"{where} side state {index}")
    return {pin: bool(number(level, f"{where} level of {pin}")) for pin, level in levels.items()}, sense, nodesets


def check_holds(cell, pin, holds, where):
    expected = set(cell.arcs["inputs"]) - {pin}
    if set(holds) != expected:
        raise InputError(f"{where}: side state holds {sorted(holds)}, the other inputs are {sorted(expected)}")


# Set up a pin's runs
def pin_setup(cell, pin, i, j):
    found = [index for index, arc in enumerate(cell.arcs["arcs"]) if arc["from"] == pin]
    if not found:
        raise InputError(f"arcs.json has no arc from {pin}")
    arc = cell.arcs["arcs"][found[0]]
    where = f"arcs.json arc {pin} to {arc['to']}"
    holds, _, nodesets = side_state(arc, 0, where)
    check_holds(cell, pin, holds, where)
    edges = mapping(field(cell.nldm["arcs"][found[0]], "edges", "nldm.json"), f"nldm.json arc {pin} edges")
    settle_ns = max(table_point(table, "delay_ns", i, j, f"nldm.json {pin} {edge}")
                    + table_point(table, "transition_ns", i, j, f"nldm.json {pin} {edge}")
                    for edge, table in edges.items())
    return holds, arc["to"], max(settle_ns, 0.0), nodesets


# Compare pin capacitance
def check_capacitance(cell, folder, tally):
    slew_ns = axis(cell.nldm, "slew_ns", "nldm.json")
    load_pf = axis(cell.nldm, "load_pf", "nldm.json")
    i, j = len(slew_ns) // 2, len(load_pf) // 2
    pins = field(cell.nldm, "pins", "nldm.json")

    for pin in cell.arcs["inputs"]:
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            label = f"{cell.label} pin {pin} {edge} capacitance"
            try:
                holds, output, settle_ns, nodesets = pin_setup(cell, pin, i, j)
                reported = number(field(field(pins, pin, "nldm.json pins"), f"{edge}_capacitance_pf", f"nldm.json pin {pin}"),
                                  f"nldm.json pin {pin}")
                window_ns = RAMP_START_NS + slew_ns[i] / SLEW_SHARE + 2 * settle_ns + SETTLE_NS
                stimulus = Stimulus(pin, rising, slew_ns[i], holds, output, load_pf[j], window_ns, nodesets)

                # Integrate the source current
                print(f"{cell.label}: simulating pin {pin} {'rising' if rising else 'falling'}, "
                      f"slew {slew_ns[i]:g} ns, load {load_pf[j]:g} pF, window {window_ns:.3f} ns"
                      + (f", {stored_words(nodesets)}" if nodesets else ""))
                deck = deck_text(cell, f"{label}, second simulation", stimulus,
                                 [("charge", f"integ i(vdrive) from=0 to={window_ns:.9g}n")])
                charge = NGSPICE.simulate(folder, deck, ["charge"])["charge"]
            except (InputError, SimulationError) as error:
                tally.record(False, f"{label}: MISS, {error}")
                continue

            second = abs(charge) / cell.vdd * 1e12
            passed = within(second, reported, CAPACITANCE_BOUND)
            off = (second - reported) / reported * 100 if reported else math.inf
            tally.record(passed, f"{label}: second {second * 1e3:.4f} fF, nldm.json {reported * 1e3:.4f} fF, "
                                 f"off {off:+.3f}%, bound 2%: {verdict(passed)}")


def stored_words(nodesets):
    return "held by .nodeset " + " ".join(f"{net}={level}" for net, level in sorted(nodesets.items()))


# The step of one variation entry on one of its devices
def entry_shift(cell, entry, device, sign):
    model = cell.device_models.get(device.upper())
    if entry.model and model != entry.model:
        raise InputError(f"{device} is {model} in the netlist, {entry.model} in sensitivity.json")
    card = ""
    if entry.on_card:
        w_um, l_um = cell.device_sizes[device.upper()]
        card = model_card(cell.models, model, w_um, l_um)
    return Shift(device, model, sign * entry.step, entry.variable, card)


# Simulate one entry's step on one device either way and return the central difference of the delay in ns
def step_slope(cell, folder, stimulus, measures, title, entry, device):
    delays = {}
    for sign, word in ((1, "plus"), (-1, "minus")):
        shift = entry_shift(cell, entry, device, sign)
        print(f"{cell.label}: simulating {title}, {device} {shift.words}")
        deck = deck_text(cell, f"{title}, {device} {entry.variable} {word} one sigma, second simulation", stimulus, measures, shift)
        values = NGSPICE.simulate(folder, deck, ["nominal", "applied", "delay"])
        if not math.isclose(values["applied"] - values["nominal"], shift.delta, rel_tol=1e-6,
                            abs_tol=0.0 if shift.card else 1e-12):
            raise SimulationError(f"{shift.target} reads {values['applied']:g}, not {values['nominal']:g} "
                                  f"{'+' if sign > 0 else '-'} {abs(entry.step):g}")
        delays[sign] = values["delay"] * 1e9
    return (delays[1] - delays[-1]) / 2


# Root of each drawn device's variance at one point: its fingers and its random variables summed
def device_roots(entries, slopes):
    variances = {}
    for entry, slope in zip(entries, slopes):
        variances[entry.owner] = variances.get(entry.owner, 0.0) + len(entry.devices) * slope * slope
    return {owner: math.sqrt(value) for owner, value in variances.items()}


# Compare delay and slope of one arc and output edge at the middle point, with the side state that the table took
# there and that state's stored level
def check_arc(cell, folder, tally, index=0, edge="rise"):
    slew_ns = axis(cell.nldm, "slew_ns", "nldm.json")
    load_pf = axis(cell.nldm, "load_pf", "nldm.json")
    i, j = len(slew_ns) // 2, len(load_pf) // 2
    arc = entry(cell.arcs["arcs"], index, "arcs.json arcs")
    name = f"{cell.label} {arc['from']}->{arc['to']} {edge}"
    where = f"at slew {slew_ns[i]:g} ns, load {load_pf[j]:g} pF"
    at = f"arc {index} {edge}"

    # Take the table point and its side state
    table = field(field(cell.nldm["arcs"][index], "edges", "nldm.json"), edge, f"nldm.json arc {index}")
    delay_ns = table_point(table, "delay_ns", i, j, f"nldm.json {at}")
    transition_ns = table_point(table, "transition_ns", i, j, f"nldm.json {at}")
    state = int(table_point(table, "state", i, j, f"nldm.json {at}"))
    holds, sense, nodesets = side_state(arc, state, f"arcs.json arc {arc['from']} to {arc['to']}")
    check_holds(cell, arc["from"], holds, f"arcs.json arc {arc['from']} to {arc['to']}")
    output_rises = edge == "rise"
    rising = output_rises == (sense > 0)
    if nodesets:
        print(f"{name}: side state {state} stores its level, {stored_words(nodesets)}")

    # The window holds the ramp and twice the table's delay and transition, so the output settles inside it.
    window_ns = RAMP_START_NS + slew_ns[i] / SLEW_SHARE + 2 * (max(delay_ns, 0.0) + transition_ns) + SETTLE_NS
    stimulus = Stimulus(arc["from"], rising, slew_ns[i], holds, arc["to"], load_pf[j], window_ns, nodesets)
    half = cell.vdd / 2
    measures = [("delay", f"trig v({arc['from'].lower()}) val={half:g} {'rise' if rising else 'fall'}=1 "
                          f"targ v({arc['to'].lower()}) val={half:g} {edge}=1")]

    # Find the top device and its entries, one for each random variable its model draws
    sigma_edge = field(field(cell.sigma["arcs"][index], "edges", "sigma.json"), edge, f"sigma.json {at}")
    top = field(sigma_edge, "delay_top_device", f"sigma.json {at}")
    if not isinstance(top, str):
        raise InputError(f"sigma.json: delay_top_device {top!r} is not a device name")
    entries = cell.entries
    owners = [place for place, item in enumerate(entries) if item.owner == top]
    if not owners:
        raise InputError(f"sensitivity.json: {top} is in no class")
    sensitivity_edge = field(field(cell.sensitivity["arcs"][index], "edges", "sensitivity.json"), edge, f"sensitivity.json {at}")
    slopes = grid_value(field(sensitivity_edge, "delay_slope_ns", "sensitivity.json"), i, j, "sensitivity.json delay_slope_ns")
    if not isinstance(slopes, list) or len(slopes) != len(entries):
        raise InputError("sensitivity.json: the slopes at the middle point do not match the classes")
    slopes = [number(slope, "sensitivity.json delay_slope_ns") for slope in slopes]

    # Simulate the nominal delay
    print(f"{cell.label}: simulating {arc['from']}->{arc['to']} {edge}, nominal, {where}, window {window_ns:.3f} ns")
    try:
        deck = deck_text(cell, f"{name} delay {where}, second simulation", stimulus, measures)
        second = NGSPICE.simulate(folder, deck, ["delay"])["delay"] * 1e9
        passed = within(second, delay_ns, DELAY_BOUND)
        tally.record(passed, f"{name} delay {where}: second {second * 1e3:.3f} ps, nldm.json {delay_ns * 1e3:.3f} ps, "
                             f"off {(second - delay_ns) * 1e3:+.3f} ps, bound {allowed(delay_ns, DELAY_BOUND) * 1e3:.3f} ps: "
                             f"{verdict(passed)}")
    except SimulationError as error:
        tally.record(False, f"{name} delay {where}: MISS, {error}")

    # Step each random variable of the top device either way, and of the model card device with the most variance
    # when the top device is none, so that every arc steps a card parameter where the cell has one
    # A step is signed so that adding it raises |Vth|, such as delvto_step_v, which is negative for a PMOS.
    roots = device_roots(entries, slopes)
    stepped = list(owners)
    card_roots = [(roots[item.owner], item.owner) for item in entries if item.on_card and item.owner != top]
    if card_roots and not entries[owners[0]].on_card:
        card_device = max(card_roots)[1]
        print(f"{name}: {card_device} has the most variance of the model card devices, so its card parameters are stepped too")
        stepped += [place for place, item in enumerate(entries) if item.owner == card_device]
    for owner in stepped:
        item = entries[owner]
        reported_slope = slopes[owner]
        try:
            second = step_slope(cell, folder, stimulus, measures, f"{arc['from']}->{arc['to']} {edge}", item, item.devices[0])
            passed = within(second, reported_slope, SLOPE_BOUND)
            tally.record(passed, f"{name} delay slope of {item.name}: second {second * 1e3:.4f} ps, sensitivity.json "
                                 f"{reported_slope * 1e3:.4f} ps, off {(second - reported_slope) * 1e3:+.4f} ps, bound "
                                 f"{allowed(reported_slope, SLOPE_BOUND) * 1e3:.4f} ps: {verdict(passed)}")
        except (InputError, SimulationError) as error:
            tally.record(False, f"{name} delay slope of {item.name}: MISS, {error}")

    # A held-off class is written with a zero slope; simulate it here
    held_checked = check_held_off(cell, folder, tally, name, stimulus, measures, sensitivity_edge, slopes, i, j, at)

    # Check the largest drawn device under the kit profile
    others = [(value, owner) for owner, value in roots.items() if owner != top]
    runner_up = max(others, default=(0.0, "none"))
    profile = cell.sigma.get("profile")
    passed = profile == PROFILE and roots[top] >= runner_up[0]
    note = "" if profile == PROFILE else f", but sigma.json is under profile {profile!r}, not {PROFILE}"
    variables = [entries[owner].variable for owner in owners]
    what = f"{len(variables)} variables ({', '.join(variables)})" if len(variables) > 1 else variables[0]
    tally.record(passed, f"{name} delay top device {top}: root of its variance {roots[top] * 1e3:.4f} ps from {what}, largest "
                         f"other {runner_up[0] * 1e3:.4f} ps ({runner_up[1]}), fingers and variables summed{note}: "
                         f"{'largest' if passed else 'MISS'}")
    return held_checked


# Whether a held-off slope stays within the limit's share of the stepped slopes' root sum of squares
def held_off_passes(slope, stepped, limit=HELD_OFF_LIMIT):
    root = math.sqrt(sum(value * value for value in stepped))
    if root == 0:
        return slope == 0
    return abs(slope) / root <= limit


# Simulate each held-off entry of the arc's edge at the middle point and compare with sensitivity.json
def check_held_off(cell, folder, tally, name, stimulus, measures, sensitivity_edge, slopes, i, j, at):
    entries = field(sensitivity_edge, "held_off", f"sensitivity.json {at}")
    if not isinstance(entries, list):
        raise InputError(f"sensitivity.json: held_off of {at} is not a list")
    if not entries:
        print(f"{name}: no class is held off on this arc, so no held-off class is simulated here")
        return False
    here = [item for item in entries
            if field(item, "check_slew_index", "held_off") == i and field(item, "check_load_index", "held_off") == j]
    if not here or not field(here[0], "classes", "held_off"):
        tally.record(False, f"{name} held-off classes: MISS, sensitivity.json holds held-off classes but checks none at "
                            f"the middle point, so there is nothing to simulate on this arc")
        return True
    names = [item.name for item in cell.entries]
    for item in field(here[0], "classes", "held_off"):
        held = field(item, "class", "held_off class")
        reported = number(field(item, "delay_slope_ns", "held_off class"), f"held-off delay slope of {held}")
        if names.count(held) != 1:
            raise InputError(f"sensitivity.json: held-off entry {held} is listed {names.count(held)} times, not once")
        owner = names.index(held)
        stepped = [slope for index, slope in enumerate(slopes) if index != owner]
        try:
            second = step_slope(cell, folder, stimulus, measures, f"{name}, held-off", cell.entries[owner],
                                cell.entries[owner].devices[0])
            root = math.sqrt(sum(value * value for value in stepped))
            share = f"{abs(second) / root * 100 if root else 0:.3f}% of the stepped slopes' root sum of squares ({root * 1e3:.3f} ps)"
            # A class past the limit must have been stepped at every point, and one within it must not
            everywhere = field(item, "stepped_everywhere", "held_off class")
            if not isinstance(everywhere, bool):
                raise InputError(f"sensitivity.json: stepped_everywhere of {held} is not true or false")
            passed = within(second, reported, SLOPE_BOUND) and held_off_passes(second, stepped) != everywhere
            rule = "past the limit, so stepped at every point" if everywhere else f"limit {HELD_OFF_LIMIT * 100:g}%"
            tally.record(passed, f"{name} held-off {held}: second slope {second * 1e3:.5f} ps, sensitivity.json "
                                 f"{reported * 1e3:.5f} ps, {share}, {rule}: {verdict(passed)}")
        except SimulationError as error:
            tally.record(False, f"{name} held-off {held}: MISS, {error}")
    return True


# Arcs other than the first whose side states store a level, with each output edge that the sensitivity stage ran
def stored_arc_edges(cell):
    found = []
    for index, arc in enumerate(cell.arcs["arcs"]):
        where = f"arcs.json arc {arc.get('from')} to {arc.get('to')}"
        states = field(arc, "side_states", where)
        if index == 0 or not any(stored_state(state, where)[0] for state in states):
            continue
        edges = mapping(field(cell.sensitivity["arcs"][index], "edges", "sensitivity.json"), f"sensitivity.json arc {index} edges")
        found += [(index, edge) for edge in ("rise", "fall") if edge in edges]
    return found


# Whether the fingers' root sum of squares matches the class slope counted once for every finger
def fingers_pass(finger_slopes, class_slope):
    root = math.sqrt(sum(slope * slope for slope in finger_slopes))
    return within(root, math.sqrt(len(finger_slopes)) * abs(class_slope), SLOPE_BOUND)


# Step each finger of a class of four alone, and compare with the class's slope counted for every finger
def check_fingers(cell, folder, tally):
    found = [index for index, item in enumerate(cell.entries) if len(item.devices) == FINGER_COUNT]
    if not found:
        largest = max(len(item.devices) for item in cell.entries)
        print(f"{cell.label}: no class of {FINGER_COUNT} fingers (the largest holds {largest}), so no finger is stepped alone "
              f"on this cell")
        return False
    index = found[0]
    owner = cell.entries[index]
    name = owner.name
    fingers = owner.devices
    slew_ns = axis(cell.nldm, "slew_ns", "nldm.json")
    load_pf = axis(cell.nldm, "load_pf", "nldm.json")
    i, j = len(slew_ns) // 2, len(load_pf) // 2

    # Take the output edge of the first arc on which the class moves the delay most
    arc = cell.arcs["arcs"][0]
    sensitivity_edges = mapping(field(cell.sensitivity["arcs"][0], "edges", "sensitivity.json"), "sensitivity.json arc 0 edges")
    slopes = {}
    for edge, data in sensitivity_edges.items():
        at = grid_value(field(data, "delay_slope_ns", f"sensitivity.json arc 0 {edge}"), i, j, "sensitivity.json delay_slope_ns")
        if not isinstance(at, list) or len(at) != len(cell.entries):
            raise InputError(f"sensitivity.json: the {edge} slopes at the middle point do not match the classes")
        slopes[edge] = number(at[index], f"sensitivity.json {edge} slope of {name}")
    edge = max(sorted(slopes), key=lambda item: abs(slopes[item]))
    table = field(field(cell.nldm["arcs"][0], "edges", "nldm.json"), edge, "nldm.json arc 0")
    delay_ns = table_point(table, "delay_ns", i, j, f"nldm.json arc 0 {edge}")
    transition_ns = table_point(table, "transition_ns", i, j, f"nldm.json arc 0 {edge}")
    state = int(table_point(table, "state", i, j, f"nldm.json arc 0 {edge}"))
    holds, sense, nodesets = side_state(arc, state, f"arcs.json arc {arc['from']} to {arc['to']}")
    check_holds(cell, arc["from"], holds, f"arcs.json arc {arc['from']} to {arc['to']}")
    output_rises = edge == "rise"
    input_rises = output_rises == (sense > 0)
    window_ns = RAMP_START_NS + slew_ns[i] / SLEW_SHARE + 2 * (max(delay_ns, 0.0) + transition_ns) + SETTLE_NS
    stimulus = Stimulus(arc["from"], input_rises, slew_ns[i], holds, arc["to"], load_pf[j], window_ns, nodesets)
    half = cell.vdd / 2
    measures = [("delay", f"trig v({arc['from'].lower()}) val={half:g} {'rise' if input_rises else 'fall'}=1 "
                          f"targ v({arc['to'].lower()}) val={half:g} {edge}=1")]
    label = f"{cell.label} {arc['from']}->{arc['to']} {edge} class {name} of {FINGER_COUNT} fingers"

    # Step every finger alone either way
    finger_slopes = []
    try:
        for finger in fingers:
            slope = step_slope(cell, folder, stimulus, measures, f"{arc['from']}->{arc['to']} {edge}, finger", owner, finger)
            finger_slopes.append(slope)
            passed = within(slope, slopes[edge], SLOPE_BOUND)
            tally.record(passed, f"{label}: {finger} alone {slope * 1e3:.4f} ps, class slope in sensitivity.json "
                                 f"{slopes[edge] * 1e3:.4f} ps, bound {allowed(slopes[edge], SLOPE_BOUND) * 1e3:.4f} ps: "
                                 f"{verdict(passed)}")
    except SimulationError as error:
        tally.record(False, f"{label}: MISS, {error}")
        return True
    root = math.sqrt(sum(slope * slope for slope in finger_slopes))
    counted = math.sqrt(len(finger_slopes)) * abs(slopes[edge])
    passed = fingers_pass(finger_slopes, slopes[edge])
    tally.record(passed, f"{label}: root sum of squares of the fingers stepped alone {root * 1e3:.4f} ps, class slope "
                         f"counted for each finger (sqrt {len(finger_slopes)} x {abs(slopes[edge]) * 1e3:.4f} ps) "
                         f"{counted * 1e3:.4f} ps, bound {allowed(counted, SLOPE_BOUND) * 1e3:.4f} ps: {verdict(passed)}")
    return True


# Read the header attributes that the max-load check needs from the cell's written library, which copies the kit's
def read_header(name, corner):
    path = REPOSITORY / "build" / "lib" / corner / f"{name}.lib"
    library = read_library_file(path)
    values = {}
    for key in HEADER_ATTRIBUTES:
        if key not in library.simple:
            raise InputError(f"{display(path)}: the header lacks {key}")
        values[key] = float_of(library.simple[key], f"{display(path)} {key}")
    return values


# Whether a transition lies within the share of max_transition
def max_load_passes(transition_ns, max_transition_ns, share=MAX_LOAD_SHARE):
    return abs(transition_ns - max_transition_ns) <= share * max_transition_ns


# Simulate the slowest output transition at the greatest slew and load, where it should reach max_transition
def check_max_load(cell, folder, tally, header):
    slew_ns = axis(cell.nldm, "slew_ns", "nldm.json")
    load_pf = axis(cell.nldm, "load_pf", "nldm.json")
    i, j = len(slew_ns) - 1, len(load_pf) - 1
    slowest = None
    for index, arc_table in enumerate(field(cell.nldm, "arcs", "nldm.json")):
        for edge, table in mapping(field(arc_table, "edges", "nldm.json"), f"nldm.json arc {index} edges").items():
            value = table_point(table, "transition_ns", i, j, f"nldm.json arc {index} {edge}")
            if slowest is None or value > slowest[0]:
                slowest = (value, index, edge, table)
    reported, index, edge, table = slowest
    arc = cell.arcs["arcs"][index]
    state = int(table_point(table, "state", i, j, f"nldm.json arc {index} {edge}"))
    holds, sense, nodesets = side_state(arc, state, f"arcs.json arc {arc['from']} to {arc['to']}")
    check_holds(cell, arc["from"], holds, f"arcs.json arc {arc['from']} to {arc['to']}")
    delay_ns = table_point(table, "delay_ns", i, j, f"nldm.json arc {index} {edge}")
    output_rises = edge == "rise"
    input_rises = output_rises == (sense > 0)
    window_ns = RAMP_START_NS + slew_ns[i] / SLEW_SHARE + 2 * (max(delay_ns, 0.0) + reported) + SETTLE_NS
    stimulus = Stimulus(arc["from"], input_rises, slew_ns[i], holds, arc["to"], load_pf[j], window_ns, nodesets)
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100 * cell.vdd
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100 * cell.vdd
    first, second = (lower, upper) if output_rises else (upper, lower)
    out = arc["to"].lower()
    measures = [("transition", f"trig v({out}) val={first:g} {edge}=1 targ v({out}) val={second:g} {edge}=1")]
    label = f"{cell.label} {arc['from']}->{arc['to']} {edge} transition at {slew_ns[i]:g} ns and {load_pf[j]:g} pF"
    print(f"{cell.label}: simulating the slowest transition at the greatest slew and load, {arc['from']}->{arc['to']} {edge}")
    try:
        deck = deck_text(cell, f"{label}, second simulation", stimulus, measures)
        second_ns = NGSPICE.simulate(folder, deck, ["transition"])["transition"] * 1e9
    except SimulationError as error:
        tally.record(False, f"{label}: MISS, {error}")
        return
    limit = header["default_max_transition"]
    passed = within(second_ns, reported, DELAY_BOUND) and max_load_passes(second_ns, limit)
    tally.record(passed, f"{label}: second {second_ns * 1e3:.2f} ps, nldm.json {reported * 1e3:.2f} ps, max_transition "
                         f"{limit * 1e3:.0f} ps within {MAX_LOAD_SHARE * 100:g}%, so {load_pf[j]:g} pF is the "
                         f"max_capacitance: {verdict(passed)}")


# Check every cell of the scope
def compare(scope_path):
    started = time.monotonic()
    cells, corners = read_scope(scope_path)
    kit = read_toml(REPOSITORY / "config" / "kit.toml")
    spiceinit = read_spiceinit()
    print(f"scope {display(scope_path)}: cells {', '.join(cells)}; corners {', '.join(corners)}")
    tally = Tally()

    fingered = held = 0
    with scratch_folder("second_simulation_", spiceinit) as folder:
        for name in cells:
            for corner in corners:
                # Read all of a cell's inputs before simulating, so that its checks see one build.
                try:
                    cell = load_cell(name, corner, kit)
                except InputError as error:
                    tally.record(False, f"{name} {corner}: MISS, cannot read the inputs: {error}")
                    continue
                print(f"{cell.label}: read {display(cell.netlist)} and build/cells/{name}/{corner}")
                try:
                    check_capacitance(cell, folder, tally)
                    held += bool(check_arc(cell, folder, tally))
                    # An arc whose side states store a level, a latch's enable, is simulated on each output edge
                    # with the state that serves that edge
                    for index, edge in stored_arc_edges(cell):
                        arc = cell.arcs["arcs"][index]
                        print(f"{cell.label}: {arc['from']}->{arc['to']} is a {arc.get('timing_type', 'combinational')} arc "
                              f"whose side states store {arc['to']}, simulated at its {edge} edge")
                        held += bool(check_arc(cell, folder, tally, index, edge))
                    fingered += check_fingers(cell, folder, tally)
                    cell_file = read_toml(REPOSITORY / "config" / "cells" / f"{name}.toml")
                    if cell_file.get("max_load_corner") == corner:
                        check_max_load(cell, folder, tally, read_header(name, corner))
                except InputError as error:
                    tally.record(False, f"{cell.label}: MISS, garbled input: {error}")
    if not held:
        tally.record(False, f"scope {display(scope_path)}: MISS, no cell has a held-off class to simulate")
    if not fingered:
        tally.record(False, f"scope {display(scope_path)}: MISS, no cell has a class of {FINGER_COUNT} fingers to step one by one")

    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("second simulation")


# Check the log reader and the bounds
def self_test():
    test = SelfTest((SimulationError, InputError))
    read_log = NGSPICE.read_log

    # Read a canned ngspice log
    canned = "\n".join([
        "Note: Compatibility modes selected: hs a",
        "Circuit: * canned deck",
        "No. of Data Rows : 552",
        "delay               =  3.067578e-10 targ=  5.767578e-10 trig=  2.700000e-10",
        "charge              =  -2.88397e-15 from=  0.00000e+00 to=  2.00000e-09",
        "width = 1.23e-10",
        "Note: Simulation executed from .control section",
    ])
    test.check("value line is taken", read_log(canned, 0, ["width"]) == {"width": 1.23e-10})
    test.check("value line is taken beside a meas line",
               read_log(canned + "\ndelay = 3.0675780000e-10", 0, ["delay"]) == {"delay": 3.067578e-10})
    test.check("meas line with targ= is not taken", test.refused(read_log, canned, 0, ["delay"]))
    test.check("meas line with from= is not taken", test.refused(read_log, canned, 0, ["charge"]))
    test.check("Error: line fails", test.refused(read_log, canned + "\nError: no such vector delay", 0, ["width"]))
    test.check("failed! line fails", test.refused(read_log, canned + "\nmeas delay failed!", 0, ["width"]))
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2e-10", "Warning: singular matrix:  check node x",
                 "Note: No convergence", "could not find a valid modelname", "ERROR: circuit not parsed."):
        test.check(f"{line!r} fails", test.refused(read_log, canned + "\n" + line, 0, ["width"]))
    test.check("non-zero exit fails", test.refused(read_log, canned, 1, ["width"]))
    test.check("value that is not a number fails", test.refused(read_log, "width = nan", 0, ["width"]))

    # Test the bounds either side
    cases = [
        ("capacitance 2% above", 1.0199, 1.0, CAPACITANCE_BOUND, True),
        ("capacitance 2% above, past", 1.0201, 1.0, CAPACITANCE_BOUND, False),
        ("capacitance 2% below", 0.9801, 1.0, CAPACITANCE_BOUND, True),
        ("capacitance 2% below, past", 0.9799, 1.0, CAPACITANCE_BOUND, False),
        ("delay 1% of 200 ps", 0.20199, 0.2, DELAY_BOUND, True),
        ("delay 1% of 200 ps, past", 0.20201, 0.2, DELAY_BOUND, False),
        ("delay 1% of 200 ps below", 0.19801, 0.2, DELAY_BOUND, True),
        ("delay 1% of 200 ps below, past", 0.19799, 0.2, DELAY_BOUND, False),
        ("delay 1 ps floor at 50 ps", 0.05099, 0.05, DELAY_BOUND, True),
        ("delay 1 ps floor at 50 ps, past", 0.05101, 0.05, DELAY_BOUND, False),
        ("slope 2% of 5 ps", 0.0050999, 0.005, SLOPE_BOUND, True),
        ("slope 2% of 5 ps, past", 0.0051001, 0.005, SLOPE_BOUND, False),
        ("slope 2% of -5 ps", -0.0050999, -0.005, SLOPE_BOUND, True),
        ("slope 2% of -5 ps, past", -0.0051001, -0.005, SLOPE_BOUND, False),
        ("slope 0.05 ps floor at 1 ps", 0.00104999, 0.001, SLOPE_BOUND, True),
        ("slope 0.05 ps floor at 1 ps, past", 0.00105001, 0.001, SLOPE_BOUND, False),
        ("slope 0.05 ps floor at 1 ps below", 0.00095001, 0.001, SLOPE_BOUND, True),
        ("slope 0.05 ps floor at 1 ps below, past", 0.00094999, 0.001, SLOPE_BOUND, False),
    ]
    for label, second, reported, bound, expected in cases:
        test.check(f"{label} {'within' if expected else 'misses'}", within(second, reported, bound) == expected)

    # Held-off limit: stepped slopes 3 and -4 ps give 5 ps, so 1% is 0.05 ps either way
    for label, slope, stepped, expected in [
        ("held-off just inside", 0.0000499, [0.003, -0.004], True),
        ("held-off just past", 0.0000501, [0.003, -0.004], False),
        ("held-off negative just past", -0.0000501, [-0.004, 0.003], False),
        ("held-off zero against zero stepped", 0.0, [0.0, 0.0], True),
        ("held-off nonzero against zero stepped", 1e-12, [0.0, 0.0], False),
    ]:
        test.check(f"{label} {'passes' if expected else 'fails'}", held_off_passes(slope, stepped) == expected)

    # Max load: 2% of 1.5 ns is 30 ps
    for label, transition, expected in [("1.529 ns", 1.529, True), ("1.531 ns", 1.531, False), ("1.471 ns", 1.471, True),
                                        ("1.469 ns", 1.469, False)]:
        test.check(f"transition {label} against max_transition 1.5 ns {'passes' if expected else 'fails'}",
                   max_load_passes(transition, 1.5) == expected)

    # Latch forms: a card parameter stepped by altermod, a stored level held by nodesets
    cell = Cell("nokit_latch", "tt", 1.8, 25.0, Path("models.spice"), Path("nokit_latch.spice"),
                ["D", "SLEEP_B", "VGND", "VPWR", "Q"], {"VGND": False, "VPWR": True},
                {"X3": "sky130_fd_pr__special_nfet_01v8", "X5": "sky130_fd_pr__nfet_01v8"}, {"X3": (0.36, 0.15), "X5": (0.65, 0.15)},
                {}, {}, {}, {}, [])
    stimulus = Stimulus("SLEEP_B", True, 0.1, {"D": True}, "Q", 0.01, 1.0, {"Q": 0, "a_476_47": 1})
    card = Shift("X3", "sky130_fd_pr__special_nfet_01v8", 0.0144, "vth0", "sky130_fd_pr__special_nfet_01v8__model.1")
    deck = deck_text(cell, "canned", stimulus, [("delay", "trig v(sleep_b) val=0.9 rise=1 targ v(q) val=0.9 rise=1")], card)
    test.check("a card parameter is stepped by altermod on the instance's own card and read back",
               "altermod @xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1[vth0] = shifted" in deck
               and "let applied = @xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1[vth0]" in deck)
    delvto = Shift("X5", "sky130_fd_pr__nfet_01v8", -0.02)
    deck_delvto = deck_text(cell, "canned", stimulus, [], delvto)
    test.check("a delvto step stays an alter of the inner device",
               "alter @m.xdut.x5.msky130_fd_pr__nfet_01v8[delvto] = shifted" in deck_delvto and "altermod" not in deck_delvto)
    test.check("a stored level is held by nodesets before the control section, a port at top level and an inner net under xdut",
               ".nodeset v(q)=0 v(xdut.a_476_47)=1.8\n" in deck and deck.index(".nodeset") < deck.index(".control"))
    plain = Stimulus("D", True, 0.1, {"SLEEP_B": True}, "Q", 0.01, 1.0)
    test.check("a state without a stored level has no nodeset", ".nodeset" not in deck_text(cell, "canned", plain, []))
    latch_arc = {"from": "SLEEP_B", "to": "Q", "side_states": [
        {"levels": {"D": 0}, "sense": -1, "stored": {"Q": 1}, "nodesets": {"Q": 1, "a_476_47": 0}},
        {"levels": {"D": 1}, "sense": 1, "stored": {"Q": 0}, "nodesets": {"Q": 0, "a_476_47": 1}}]}
    test.check("the state that serves the rise edge holds its own nodesets",
               side_state(latch_arc, 1, "canned") == ({"D": True}, 1.0, {"Q": 0, "a_476_47": 1}))
    broken = {"from": "SLEEP_B", "to": "Q", "side_states": [{"levels": {"D": 0}, "sense": -1, "stored": {"Q": 1}}]}
    test.check("a stored level without its nodesets is refused", test.refused(side_state, broken, 0, "canned"))
    clashing = {"from": "SLEEP_B", "to": "Q", "side_states": [{"levels": {"D": 0}, "sense": -1, "stored": {"Q": 1},
                                                                "nodesets": {"Q": 0}}]}
    test.check("nodesets that contradict the stored level are refused", test.refused(side_state, clashing, 0, "canned"))

    # A drawn device's variance sums its fingers and its card variables, either way round
    entries = [Entry("X3:vth0", "X3", "vth0", ["X3"], "", 0.0144, True), Entry("X3:voff", "X3", "voff", ["X3"], "", 0.03, True),
               Entry("X5", "X5", "delvto", ["X5", "X6"], "", 0.02, False)]
    roots = device_roots(entries, [0.003, 0.004, 0.0036])
    test.check("a card device of 3 and 4 ps has 5 ps, two fingers of 3.6 ps have 5.09 ps",
               math.isclose(roots["X3"], 0.005) and math.isclose(roots["X5"], 0.0036 * math.sqrt(2)))
    roots = device_roots(entries[::-1], [0.0036, 0.004, 0.003])
    test.check("the same in the other order", math.isclose(roots["X3"], 0.005) and math.isclose(roots["X5"], 0.0036 * math.sqrt(2)))

    # The card of a binned model: of the cards that serve a size the one read last, a top-level card serving to
    # 1e-3 um past either end and a card inside a subcircuit from its min to just short of its max
    with tempfile.TemporaryDirectory(prefix="second_simulation_") as folder:
        models = Path(folder) / "models.spice"
        lower = ".model nokit_fet__model.0 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7\n+ level = 54\n"
        upper = ".model nokit_fet__model.1 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7\n+ level = 54\n"
        (Path(folder) / "cards.spice").write_text(lower + upper)
        models.write_text(".include cards.spice\n")
        test.check("W 0.36 um binds to the card that begins there", model_card(models, "nokit_fet", 0.36, 0.15) == "nokit_fet__model.0")
        test.check("W 0.39 um on the shared edge binds to the top-level card read last",
                   model_card(models, "nokit_fet", 0.39, 0.15) == "nokit_fet__model.1")
        test.check("W 0.3889 um, past 1e-3 um below the shared edge, binds to the card that ends there",
                   model_card(models, "nokit_fet", 0.3889, 0.15) == "nokit_fet__model.0")
        test.check("W 0.3891 um, within it, binds to the card read last", model_card(models, "nokit_fet", 0.3891, 0.15) == "nokit_fet__model.1")
        test.check("W 0.4209 um, within 1e-3 um of the last card's end, binds to it",
                   model_card(models, "nokit_fet", 0.4209, 0.15) == "nokit_fet__model.1")
        test.check("W 0.4211 um, past it, binds to none", test.refused(model_card, models, "nokit_fet", 0.4211, 0.15))
        (Path(folder) / "cards.spice").write_text(upper + lower)
        test.check("W 0.39 um binds to the top-level card read last in the other order too",
                   model_card(models, "nokit_fet", 0.39, 0.15) == "nokit_fet__model.0")
        (Path(folder) / "cards.spice").write_text(".subckt nokit_fet d g s b\n" + upper + lower + ".ends nokit_fet\n")
        test.check("inside a subcircuit W 0.39 um binds to the card that begins there, whatever the order",
                   model_card(models, "nokit_fet", 0.39, 0.15) == "nokit_fet__model.1")
        test.check("inside a subcircuit W 0.3899 um binds to the card that ends at 0.39",
                   model_card(models, "nokit_fet", 0.3899, 0.15) == "nokit_fet__model.0")
        test.check("inside a subcircuit W 0.42 um binds to none", test.refused(model_card, models, "nokit_fet", 0.42, 0.15))
        test.check("a model without cards is refused naming the file", test.refused(model_card, models, "nokit_other", 0.4, 0.15))
        (Path(folder) / "cards.spice").write_text(".model nokit_fet__model.0 nmos\n+ lmin = 1.5e-07 wmin = 3.6e-07\n")
        test.check("a card without its limits is refused", test.refused(model_card, models, "nokit_fet", 0.36, 0.15))

    # Fingers: four equal slopes of 2 ps give 4 ps; the bound is 2% of it
    test.check("four fingers of 2 ps match a class slope of 2 ps", fingers_pass([0.002] * 4, 0.002))
    test.check("four fingers of 2 ps match a class slope of -2 ps", fingers_pass([0.002] * 4, -0.002))
    test.check("four fingers of 2 ps against 4.1 ps counted once for each finger miss", not fingers_pass([0.002] * 4, 0.00205))
    test.check("one finger of 4 ps and three of 0 against 2 ps for each: root 4 ps matches", fingers_pass([0.004, 0, 0, 0], 0.002))
    test.check("fingers counted once (2 ps) against their root sum of squares (4 ps) miss", not fingers_pass([0.002] * 4, 0.001))

    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Simulate each reported figure again at the middle grid point.")
    parser.add_argument("--scope", type=Path, help="scope TOML file with its cells and corners")
    parser.add_argument("--self-test", action="store_true", help="check the log reader and the bounds, then exit")
    arguments = parse_scope_options(parser)

    if arguments.self_test:
        return self_test()
    try:
        return compare(arguments.scope)
    except InputError as error:
        print(f"second simulation: {error}")
        print("second simulation: 0 of 0 within bounds")
        return 1


if __name__ == "__main__":
    sys.exit(main())
