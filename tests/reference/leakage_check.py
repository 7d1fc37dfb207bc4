#!/usr/bin/env python3
# Second simulation of leakage

import argparse
import math
import sys
import time
import dataclasses
from dataclasses import dataclass
from pathlib import Path

from reference_tools import (REPOSITORY, TRANSIENT_FAILURE_LINE, InputError, Ngspice, SelfTest, SimulationError, Tally,
                             allowed, display, field, number, parse_scope_options, read_json, read_kit_corner,
                             read_scope, read_spiceinit, read_subcircuit, read_supply_roles, read_toml, scratch_folder,
                             SUPPLY_HIGH, verdict, within)

LIBRARY_PREFIX = "sky130_fd_sc_hd__"

# Bound as relative share and floor
POWER_BOUND = (0.02, 0.0)

# The stage's own gmin and tolerances; the default gmin of 1 pS would add 1.8 pA across every reverse-biased junction
OPTIONS = "gmin=1e-18 abstol=1e-16 reltol=1e-6"
RUN_LIMIT_S = 300

# Simulator
NGSPICE = Ngspice(TRANSIENT_FAILURE_LINE, RUN_LIMIT_S)


@dataclass
class State:
    levels: dict
    when: str
    power_w: float
    stored: dict = dataclasses.field(default_factory=dict)

    @property
    def label(self):
        held = [f"{pin}={level} stored" for pin, level in sorted(self.stored.items())]
        return ",".join([f"{pin}={level}" for pin, level in sorted(self.levels.items())] + held)


# Latch pins from leakage.json, and the nets at a rail that hold each stored level from arcs.json
@dataclass
class Latch:
    output: str
    enable: str
    transparent: int
    storage: list = dataclasses.field(default_factory=list)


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
    inputs: list
    states: list
    latch: Latch = None

    @property
    def label(self):
        return f"{self.name} {self.corner}"


# Input readers
def when_of(levels, stored=None):
    terms = sorted(levels.items()) + sorted((stored or {}).items())
    return "&".join(("" if level else "!") + pin for pin, level in terms)


def is_level(value):
    return type(value) is int and value in (0, 1)


def read_latch(leakage, inputs, where):
    if "latch" not in leakage:
        return None
    item = leakage["latch"]
    output = field(item, "output", f"{where} latch")
    enable = field(item, "enable", f"{where} latch")
    transparent = field(item, "transparent", f"{where} latch")
    if not isinstance(output, str) or not isinstance(enable, str):
        raise InputError(f"{where}: latch output and enable must be pin names")
    if enable not in inputs:
        raise InputError(f"{where}: latch enable {enable} is not one of the inputs {', '.join(inputs)}")
    if output in inputs:
        raise InputError(f"{where}: latch output {output} is one of the inputs")
    if not is_level(transparent):
        raise InputError(f"{where}: latch transparent {transparent!r} is not 0 or 1")
    return Latch(output, enable, transparent)


# Read a state's stored level, which only a closed latch's state has, and then only of the output
def read_stored(item, levels, latch, label):
    stored = item.get("stored", {}) if isinstance(item, dict) else {}
    if not isinstance(stored, dict) or not all(is_level(level) for level in stored.values()):
        raise InputError(f"{label}: stored must map the output to 0 or 1")
    if latch is None:
        if stored:
            raise InputError(f"{label} stores {', '.join(stored)}, but the file describes no latch")
        return stored
    strangers = [pin for pin in stored if pin != latch.output]
    if strangers:
        raise InputError(f"{label}: stored names {', '.join(strangers)}, which is not the latch's output {latch.output}")
    if levels[latch.enable] == latch.transparent and stored:
        raise InputError(f"{label} stores a level of {latch.output}, but the latch is transparent")
    if levels[latch.enable] != latch.transparent and not stored:
        raise InputError(f"{label} stores no level of {latch.output}, but the latch is closed")
    return stored


def read_states(leakage, full_name, corner, where):
    if field(leakage, "cell", where) != full_name:
        raise InputError(f"{where} describes {leakage['cell']!r}, not {full_name}")
    if field(leakage, "corner", where) != corner:
        raise InputError(f"{where} is of corner {leakage['corner']!r}, not {corner}")
    inputs = field(leakage, "inputs", where)
    if not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs):
        raise InputError(f"{where}: inputs must be a list of pin names")
    latch = read_latch(leakage, inputs, where)

    # Every input vector once, or with a latch every closed one once with each stored level
    vectors = 2 ** len(inputs)
    count = vectors if latch is None else vectors // 2 * 3
    items = field(leakage, "states", where)
    if not isinstance(items, list) or len(items) != count:
        if latch is None:
            raise InputError(f"{where}: states must list each of the {vectors} input vectors")
        raise InputError(f"{where}: states must list each of the {vectors // 2} transparent vectors once and each of the "
                         f"{vectors // 2} closed vectors once with each stored level, {count} states")

    states, seen = [], set()
    for index, item in enumerate(items):
        label = f"{where} state {index}"
        levels = field(item, "levels", label)
        if not isinstance(levels, dict) or sorted(levels) != sorted(inputs):
            raise InputError(f"{label}: levels must name exactly the inputs {', '.join(inputs)}")
        if not all(is_level(level) for level in levels.values()):
            raise InputError(f"{label}: a level is not 0 or 1")
        stored = read_stored(item, levels, latch, label)
        when = field(item, "when", label)
        if when != when_of(levels, stored):
            raise InputError(f"{label}: when {when!r} is not that of its levels, {when_of(levels, stored)!r}")
        key = (tuple(sorted(levels.items())), tuple(sorted(stored.items())))
        if key in seen:
            raise InputError(f"{label} repeats the levels {when}")
        seen.add(key)
        power = number(field(item, "power_w", label), f"{label} power_w")
        if power <= 0:
            raise InputError(f"{label}: power_w {power!r} is not positive")
        states.append(State(levels, when, power, stored))
    return inputs, states, latch


# Read from arcs.json the nets that hold each stored level; its latch must be that of leakage.json
def read_storage(arcs, latch, where):
    item = field(arcs, "latch", where)
    for key, expected in [("output", latch.output), ("pin_enable", latch.enable), ("transparent", latch.transparent)]:
        if field(item, key, f"{where} latch") != expected:
            raise InputError(f"{where}: latch {key} {item[key]!r} is not {expected!r} as leakage.json gives it")
    storage = field(item, "storage", f"{where} latch")
    if not isinstance(storage, list) or len(storage) != 2:
        raise InputError(f"{where}: latch storage must list the nets of each stored level, 0 and 1")
    for level, nets in enumerate(storage):
        if not isinstance(nets, dict) or not all(isinstance(net, str) and is_level(value) for net, value in nets.items()):
            raise InputError(f"{where}: latch storage {level} must map nets to 0 or 1")
        if nets.get(latch.output) != level:
            raise InputError(f"{where}: latch storage {level} does not hold {latch.output} at {level}")
    return storage


# The state of greatest leakage; a tie keeps the first
def greatest_state(states):
    best = 0
    for index, state in enumerate(states):
        if state.power_w > states[best].power_w:
            best = index
    return best


# The greatest state, and for a latch also the greatest with each stored level, so that each nodeset is simulated
def chosen_states(states, latch):
    chosen = [(greatest_state(states), "the greatest")]
    if latch is not None:
        for level in (0, 1):
            held = [index for index, state in enumerate(states) if state.stored.get(latch.output) == level]
            best = held[greatest_state([states[index] for index in held])]
            if best not in [index for index, _ in chosen]:
                chosen.append((best, f"the greatest with {latch.output}={level} stored"))
    return chosen


# Read one cell at one corner
def load_cell(name, corner, kit):
    vdd, temp, models = read_kit_corner(kit, corner)
    supplies = read_supply_roles(kit)
    netlist = REPOSITORY / "build" / "netlists" / f"{name}.spice"
    ports, _ = read_subcircuit(netlist, LIBRARY_PREFIX + name)
    path = REPOSITORY / "build" / "cells" / name / corner / "leakage.json"
    inputs, states, latch = read_states(read_json(path), LIBRARY_PREFIX + name, corner, display(path))
    missing = [pin for pin in inputs if pin not in ports]
    if missing:
        raise InputError(f"{display(path)}: inputs {', '.join(missing)} are not ports of {display(netlist)}")
    held = {port: role for port, role in supplies.items() if port in ports}
    if not held:
        raise InputError(f"{display(netlist)}: no port of {LIBRARY_PREFIX + name} is a supply of config/kit.toml")
    if latch is not None:
        arcs = REPOSITORY / "build" / "cells" / name / "arcs.json"
        latch.storage = read_storage(read_json(arcs), latch, display(arcs))
        if latch.output not in ports:
            raise InputError(f"{display(path)}: latch output {latch.output} is not a port of {display(netlist)}")
    return Cell(name, corner, vdd, temp, models, netlist, ports, held, inputs, states, latch)


# Write the deck: one source per rail, and a zero-volt ammeter in series with every supply and input port
def deck_text(cell, state):
    lines = [
        f"* leakage of {LIBRARY_PREFIX}{cell.name} at {cell.corner}, state {state.label}, second simulation with ammeters",
        f".include {cell.models}",
        f".temp {cell.temp:g}",
        f".option {OPTIONS}",
        f".include {cell.netlist}",
        f"vrail_high rail_high 0 {cell.vdd:g}",
        "vrail_low rail_low 0 0",
    ]

    # Current through every meter flows from the rail into the cell
    high = {port: SUPPLY_HIGH[role] for port, role in cell.supplies.items()}
    high.update({pin: bool(level) for pin, level in state.levels.items()})
    for port, is_high in high.items():
        node = port.lower()
        if is_high:
            lines.append(f"vmeter_{node} rail_high {node} 0")
        else:
            lines.append(f"vmeter_{node} rail_low {node} 0")
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {LIBRARY_PREFIX}{cell.name}")

    # Hint the nets of a stored level to their rails, then print the output to see that it holds
    names = ["rail"] + [f"into_{port.lower()}" for port in high]
    held = ""
    if state.stored:
        hints = []
        for net, level in sorted(cell.latch.storage[state.stored[cell.latch.output]].items()):
            node = net.lower() if net in cell.ports else f"xdut.{net.lower()}"
            hints.append(f"v({node})={cell.vdd if level else 0:g}")
        lines.append(".nodeset " + " ".join(hints))
        held = f"let held = v({cell.latch.output.lower()})"
        names.append("held")

    lines += [".control", "op", "let rail = -i(vrail_high)", "print rail"]
    for port in high:
        lines += [f"let into_{port.lower()} = i(vmeter_{port.lower()})", f"print into_{port.lower()}"]
    if held:
        lines += [held, "print held"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# Check that a stored output sits within 10% of its rail
def holds(values, vdd, state):
    if not state.stored:
        return True
    (level,) = state.stored.values()
    return values["held"] > 0.9 * vdd if level else values["held"] < 0.1 * vdd


# Power from the high rail, less what its meters send into the high inputs
def second_power(values, vdd, state):
    to_inputs = sum(values[f"into_{pin.lower()}"] for pin, level in state.levels.items() if level)
    return vdd * (values["rail"] - to_inputs)


# Check every cell of the scope
def compare(scope_path):
    started = time.monotonic()
    cells, corners = read_scope(scope_path)
    kit = read_toml(REPOSITORY / "config" / "kit.toml")
    spiceinit = read_spiceinit()
    print(f"scope {display(scope_path)}: cells {', '.join(cells)}; corners {', '.join(corners)}")
    tally = Tally()

    with scratch_folder("leakage_check_", spiceinit) as folder:
        for name in cells:
            for corner in corners:
                try:
                    cell = load_cell(name, corner, kit)
                except InputError as error:
                    tally.record(False, f"{name} {corner}: MISS, cannot read the inputs: {error}")
                    continue
                for index, reason in chosen_states(cell.states, cell.latch):
                    state = cell.states[index]
                    label = f"{cell.label} leakage of {state.when}"
                    print(f"{cell.label}: simulating state {state.label}, {reason} of the {len(cell.states)} states in leakage.json")
                    try:
                        deck, names = deck_text(cell, state)
                        values = NGSPICE.simulate(folder, deck, names)
                    except SimulationError as error:
                        tally.record(False, f"{label}: MISS, {error}")
                        continue
                    if not holds(values, cell.vdd, state):
                        tally.record(False, f"{label}: MISS, {cell.latch.output} settles at {values['held']:.4g} V and does "
                                            f"not hold its stored level")
                        continue
                    second = second_power(values, cell.vdd, state)
                    off = (second - state.power_w) / state.power_w * 100
                    passed = within(second, state.power_w, POWER_BOUND)
                    tally.record(passed, f"{label}: second {second * 1e12:.5f} pW, leakage.json {state.power_w * 1e12:.5f} pW, "
                                         f"off {off:+.3f}%, bound 2%: {verdict(passed)}")

    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("leakage check")


# Check the readers, the choice of state, the deck and the bound
def self_test():
    test = SelfTest(InputError)
    full = LIBRARY_PREFIX + "lpflow_isobufsrc_1"
    good = read_json(REPOSITORY / "tests" / "cases" / "leakage_isobufsrc.json")

    # Read the small case
    inputs, states, latch = read_states(good, full, "tt", "case")
    test.check("case reads four states", inputs == ["A", "SLEEP"] and len(states) == 4 and latch is None)
    test.check("case greatest is A&!SLEEP", states[greatest_state(states)].when == "A&!SLEEP")

    # Refuse garbled and missing files
    test.check("garbled leakage.json refused",
               test.refused(read_json, REPOSITORY / "tests" / "cases" / "leakage_garbled.json"))
    test.check("missing leakage.json refused", test.refused(read_json, REPOSITORY / "tests" / "cases" / "leakage_none.json"))
    swapped = read_json(REPOSITORY / "tests" / "cases" / "leakage_when_swapped.json")
    test.check("swapped when refused", test.refused(read_states, swapped, full, "tt", "case"))

    def edited(change):
        copy = read_json(REPOSITORY / "tests" / "cases" / "leakage_isobufsrc.json")
        change(copy)
        return copy

    for label, change in [
        ("other cell", lambda d: d.update(cell=LIBRARY_PREFIX + "lpflow_isobufsrc_8")),
        ("other corner", lambda d: d.update(corner="ss")),
        ("no states", lambda d: d.pop("states")),
        ("a state left out", lambda d: d["states"].pop()),
        ("level 2", lambda d: d["states"][1]["levels"].update(SLEEP=2)),
        ("level true", lambda d: d["states"][1]["levels"].update(SLEEP=True)),
        ("level of an unknown pin", lambda d: d["states"][1]["levels"].update(B=0)),
        ("repeated levels", lambda d: d["states"][3].update(levels={"A": 0, "SLEEP": 0}, when="!A&!SLEEP")),
        ("power as text", lambda d: d["states"][2].update(power_w="2e-9")),
        ("negative power", lambda d: d["states"][2].update(power_w=-2e-9)),
        ("inputs not a list", lambda d: d.update(inputs="A SLEEP")),
        ("stored level without a latch", lambda d: d["states"][1].update(stored={"X": 1}, when="A&!SLEEP&X")),
    ]:
        test.check(f"{label} refused", test.refused(read_states, edited(change), full, "tt", "case"))

    # Read the latch case
    latch_full = LIBRARY_PREFIX + "lpflow_inputisolatch_1"
    latch_case = REPOSITORY / "tests" / "cases" / "leakage_latch.json"
    inputs, latch_states, latch = read_states(read_json(latch_case), latch_full, "tt", "latch case")
    test.check("latch case reads six states", inputs == ["D", "SLEEP_B"] and len(latch_states) == 6)
    test.check("latch case names Q and SLEEP_B", latch == Latch("Q", "SLEEP_B", 1))
    test.check("latch when names the stored level", [state.when for state in latch_states[:2]] == ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"])
    test.check("latch case simulates the greatest and the greatest with Q=1 stored",
               chosen_states(latch_states, latch) == [(2, "the greatest"), (3, "the greatest with Q=1 stored")])
    test.check("missing stored level refused",
               test.refused(read_states, read_json(REPOSITORY / "tests" / "cases" / "leakage_latch_missing_stored.json"),
                            latch_full, "tt", "latch case"))

    def latch_edited(change):
        copy = read_json(latch_case)
        change(copy)
        return copy

    for label, change in [
        ("stored level twice", lambda d: d["states"][2].update(stored={"Q": 1}, when="D&!SLEEP_B&Q")),
        ("same latch state twice", lambda d: d["states"].__setitem__(1, dict(d["states"][0]))),
        ("stored pin other than the output", lambda d: d["states"][0].update(stored={"QN": 0}, when="!D&!SLEEP_B&!QN")),
        ("stored input beside the output", lambda d: d["states"][3]["stored"].update(D=1)),
        ("stored level 2", lambda d: d["states"][3]["stored"].update(Q=2)),
        ("stored level while transparent", lambda d: d["states"][4].update(stored={"Q": 0}, when="!D&SLEEP_B&!Q")),
        ("no stored level while closed", lambda d: d["states"][1].pop("stored")),
        ("when without the stored level", lambda d: d["states"][1].update(when="!D&!SLEEP_B")),
        ("a transparent state left out", lambda d: d["states"].pop()),
        ("enable not an input", lambda d: d["latch"].update(enable="SLEEP")),
        ("output an input", lambda d: d["latch"].update(output="D")),
        ("transparent 2", lambda d: d["latch"].update(transparent=2)),
        ("latch without an output", lambda d: d["latch"].pop("output")),
    ]:
        test.check(f"latch {label} refused", test.refused(read_states, latch_edited(change), latch_full, "tt", "latch case"))

    # Storage nets from the arcs case
    arcs_case = REPOSITORY / "tests" / "cases" / "leakage_latch_arcs.json"
    storage = read_storage(read_json(arcs_case), latch, "arcs case")
    test.check("storage of each level read", storage[1] == {"Q": 1, "a_476_47": 0, "a_629_21": 1})

    def arcs_edited(change):
        copy = read_json(arcs_case)
        change(copy)
        return copy

    for label, change in [
        ("other output", lambda d: d["latch"].update(output="QN")),
        ("other enable", lambda d: d["latch"].update(pin_enable="D")),
        ("other transparent level", lambda d: d["latch"].update(transparent=0)),
        ("one storage level", lambda d: d["latch"]["storage"].pop()),
        ("storage levels swapped", lambda d: d["latch"]["storage"].reverse()),
        ("storage level 2", lambda d: d["latch"]["storage"][0].update(a_476_47=2)),
        ("no latch", lambda d: d.pop("latch")),
    ]:
        test.check(f"arcs {label} refused", test.refused(read_storage, arcs_edited(change), latch, "arcs case"))

    # Greatest state in both orders and a tie
    def powers(*values):
        return [State({"A": index}, "", value) for index, value in enumerate(values)]

    test.check("greatest last", greatest_state(powers(1e-12, 5e-12)) == 1)
    test.check("greatest first", greatest_state(powers(5e-12, 1e-12)) == 0)
    test.check("tie keeps the first", greatest_state(powers(2e-12, 4e-12, 4e-12)) == 1)

    # Deck of a hand case
    cell = Cell("lpflow_isobufsrc_1", "tt", 1.8, 25.0, Path("models.spice"), Path("cell.spice"),
                ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
                {"VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power"}, ["A", "SLEEP"], states)
    deck, names = deck_text(cell, states[1])
    lines = deck.splitlines()
    test.check("high supply metered from the rail", "vmeter_vpwr rail_high vpwr 0" in lines)
    test.check("ground metered to the rail", "vmeter_vgnd rail_low vgnd 0" in lines)
    test.check("high input metered from the rail", "vmeter_a rail_high a 0" in lines)
    test.check("low input metered to the rail", "vmeter_sleep rail_low sleep 0" in lines)
    test.check("output left to the cell", not any(line.startswith("vmeter_x") for line in lines))
    test.check("the stage's gmin", f".option {OPTIONS}" in lines)
    test.check("every meter printed", sorted(names) == sorted(["rail"] + [f"into_{p}" for p in ("vgnd", "vnb", "vpb", "vpwr", "a", "sleep")]))

    # Deck of a stored latch state: the nodeset of its level and the output printed
    latch.storage = storage
    latch_cell = Cell("lpflow_inputisolatch_1", "tt", 1.8, 25.0, Path("models.spice"), Path("cell.spice"),
                      ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                      {"VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power"}, ["D", "SLEEP_B"], latch_states, latch)
    deck, names = deck_text(latch_cell, latch_states[3])
    lines = deck.splitlines()
    test.check("stored level hinted by its nets", ".nodeset v(q)=1.8 v(xdut.a_476_47)=0 v(xdut.a_629_21)=1.8" in lines)
    test.check("stored output printed", "let held = v(q)" in lines and "held" in names)
    deck, names = deck_text(latch_cell, latch_states[2])
    test.check("other stored level hinted", ".nodeset v(q)=0 v(xdut.a_476_47)=1.8 v(xdut.a_629_21)=0" in deck.splitlines())
    deck, names = deck_text(latch_cell, latch_states[5])
    test.check("transparent state without nodeset", ".nodeset" not in deck and "held" not in names)

    # Stored output either side of 10% and 90% of a 1 V supply, where both limits are exact
    for label, held, state, expected in [
        ("1 above 90%", 0.9001, latch_states[3], True),
        ("1 exactly at 90%", 0.9, latch_states[3], False),
        ("1 between the rails", 0.42, latch_states[3], False),
        ("0 below 10%", 0.0999, latch_states[2], True),
        ("0 exactly at 10%", 0.1, latch_states[2], False),
        ("0 at the supply", 1.0, latch_states[2], False),
    ]:
        test.check(f"stored {label} {'holds' if expected else 'fails'}", holds({"held": held}, 1.0, state) == expected)
    test.check("transparent state needs no held output", holds({}, 1.0, latch_states[5]))

    # Read a canned ngspice log and form the power
    canned = "\n".join([
        "Note: Compatibility modes selected: hs a",
        "Circuit: * leakage of sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt, state A=1,SLEEP=0, second simulation with ammeters",
        "No. of Data Rows : 1",
        "rail = 2.5000000000e-12",
        "into_a = 5.0000000000e-13",
        "into_sleep = 0.0000000000e+00",
        "Note: Simulation executed from .control section",
    ])
    read_log = NGSPICE.read_log
    values = read_log(canned, 0, ["rail", "into_a", "into_sleep"])
    test.check("canned log read", values == {"rail": 2.5e-12, "into_a": 5e-13, "into_sleep": 0.0})
    test.check("power less the high input's current", math.isclose(second_power(values, 1.8, states[1]), 1.8 * 2e-12))
    simulation = SelfTest(SimulationError)
    test.check("Error: line fails", simulation.refused(read_log, canned + "\nError: no such vector i(vmeter_a)", 0, ["rail"]))
    test.check("no convergence fails", simulation.refused(read_log, canned + "\nNote: No convergence", 0, ["rail"]))
    test.check("missing value fails", simulation.refused(read_log, canned, 0, ["into_vpwr"]))
    test.check("non-zero exit fails", simulation.refused(read_log, canned, 1, ["rail"]))

    # Bound either side of 2%
    for label, second, reported, expected in [
        ("2% above", 1.0199, 1.0, True),
        ("2% above, past", 1.0201, 1.0, False),
        ("2% below", 0.9801, 1.0, True),
        ("2% below, past", 0.9799, 1.0, False),
        ("twice", 2.0, 1.0, False),
        ("half", 0.5, 1.0, False),
    ]:
        test.check(f"{label} {'within' if expected else 'misses'}", within(second, reported, POWER_BOUND) == expected)
    test.check("bound of 5 pW is 0.1 pW", math.isclose(allowed(5e-12, POWER_BOUND), 0.1e-12))

    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Simulate the state of greatest leakage of each cell again, with ammeters.")
    parser.add_argument("--scope", type=Path, help="scope TOML file with its cells and corners")
    parser.add_argument("--self-test", action="store_true", help="check the readers, the deck and the bound, then exit")
    arguments = parse_scope_options(parser)

    if arguments.self_test:
        return self_test()
    try:
        return compare(arguments.scope)
    except InputError as error:
        print(f"leakage check: {error}")
        print("leakage check: 0 of 0 within bounds")
        return 1


if __name__ == "__main__":
    sys.exit(main())
