#!/usr/bin/env python3
# Device tables against ngspice

import argparse
import math
import sys
import time
from dataclasses import dataclass

from reference_tools import (FAILURE_LINE, REPOSITORY, SPICEINIT, InputError, Ngspice, SelfTest, SimulationError,
                             Tally, display, field, model_card, number, read_json, read_toml, scratch_folder, verdict)

DEVICE_DIR = REPOSITORY / "build" / "devices"
MODEL_DIR = REPOSITORY / "build" / "models"
MODEL_PREFIX = "sky130_fd_pr__"
SIMULATED_CORNER = "tt"

# Bounds
IDSAT_SHARE = 0.005
VTH_BOUND_V = 0.005
LEAKAGE_SHARE = 1e-6
LOW_VDS_V = 0.05

# Threshold current per square
THRESHOLD_CURRENT_A = 100e-9

# Random variables: the steps' root sum of squares over the 2,000-instance sigma, as the devices stage judges it, and
# how close the ratios written in variables_check must come to that calculation
VARIABLES_TOLERANCE = 0.05
RATIO_BOUND = 1e-9
# A card parameter's changes simulated again: 2% of the change, or 0.1 mV and 0.5% of sigma(Idsat)
CHANGE_SHARE = 0.02
VTH_CHANGE_FLOOR_V = 1e-4
IDSAT_CHANGE_FLOOR_SHARE = 0.005
VTH_SWEEP_STEP_V = 0.002

# Grid matching
GRID_MATCH_V = 1e-6
TEMP_MATCH_C = 1e-9

# Simulator
RUN_LIMIT_S = 120
NGSPICE = Ngspice(FAILURE_LINE, RUN_LIMIT_S)

# Table layouts
TABLE_AXES = {
    "id_a": ["temp_c", "vds_v", "vgs_v"],
    "cgg_f": ["temp_c", "vds_v", "vgs_v"],
    "vth_v": ["temp_c", "vds_v"],
    "idsat_a": ["temp_c"],
}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vds: list
    vgs: list
    current: list
    capacitance: list
    vth_vds: list
    vth: list
    idsat: float
    variables: list = None
    check: dict = None
    sigma_vth: float = 0.0
    sigma_idsat: float = 0.0


@dataclass
class Variable:
    name: str
    on_card: bool
    step: float
    vth_change: float
    idsat_change: float


@dataclass
class Device:
    name: str
    model: str
    width_um: float
    length_um: float
    pmos: bool
    corners: dict

    @property
    def threshold_current(self):
        return THRESHOLD_CURRENT_A * self.width_um / self.length_um


# Bound functions
def idsat_within(second, table):
    return abs(second - table) <= IDSAT_SHARE * abs(table)


def vth_within(second, table):
    return abs(second - table) <= VTH_BOUND_V


def lowered(vth_low_vds, vth_vdd):
    return vth_low_vds > vth_vdd


def into_drain(current, pmos):
    return current < 0 if pmos else current > 0


def leakage_within(largest, idsat):
    return largest < LEAKAGE_SHARE * idsat


def rising(column, floor):
    # Below the floor the drain's leakage (GIDL) can fall as the gate opens, so only steps above it must rise.
    return column[-1] > column[0] and all(high > low for low, high in zip(column, column[1:]) if high > floor)


def positive(values):
    return all(value > 0 for value in values)


# Interpolate log(Id) across the crossing
def log_crossing(voltages, currents, target):
    # Take the first grid step that reaches the target from below, as the 2 mV sweep's meas does.
    for k in range(1, len(currents)):
        if currents[k] < target:
            continue
        low, high = currents[k - 1], currents[k]
        if low <= 0 or low >= target:
            return None
        share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
        return voltages[k - 1] + share * (voltages[k] - voltages[k - 1])
    return None


# Input readers
def axis(table, key, where):
    values = field(table, key, where)
    if not isinstance(values, list) or not values:
        raise InputError(f"{where}: {key} is empty or not a list")
    values = [number(value, f"{where} {key}") for value in values]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise InputError(f"{where}: {key} does not rise")
    return values


def shaped(values, sizes, where):
    if not sizes:
        return number(values, where)
    if not isinstance(values, list) or len(values) != sizes[0]:
        found = len(values) if isinstance(values, list) else "no list"
        raise InputError(f"{where}: {found} entries where the axes give {sizes[0]}")
    return [shaped(value, sizes[1:], where) for value in values]


def grid_index(values, wanted, where):
    found = [index for index, value in enumerate(values) if abs(value - wanted) <= GRID_MATCH_V]
    if len(found) != 1:
        raise InputError(f"{where}: {wanted:g} V is not on the grid")
    return found[0]


# Read one table at one temperature
def table_at(data, key, temp, where):
    where = f"{where} {key}"
    table = field(data, key, where)
    if field(table, "axes", where) != TABLE_AXES[key]:
        raise InputError(f"{where}: axes are {table['axes']!r}, not {TABLE_AXES[key]!r}")
    axes = [axis(table, name, where) for name in TABLE_AXES[key]]
    values = shaped(field(table, "values", where), [len(values) for values in axes], f"{where} values")
    found = [index for index, value in enumerate(axes[0]) if abs(value - temp) <= TEMP_MATCH_C]
    if len(found) != 1:
        raise InputError(f"{where}: no table at the corner's {temp:g} C")
    return axes[1:], values[found[0]]


# Read one corner
def read_corner(name, data, where):
    where = f"{where} corner {name}"
    if not isinstance(data, dict):
        raise InputError(f"{where}: not a table")
    vdd = number(field(data, "vdd_v", where), f"{where} vdd_v")
    temp = number(field(data, "corner_temp_c", where), f"{where} corner_temp_c")
    if vdd <= 0:
        raise InputError(f"{where}: vdd_v is not positive")

    # Keep only the corner's own temperature, at which every check is made.
    (vds, vgs), current = table_at(data, "id_a", temp, where)
    _, capacitance = table_at(data, "cgg_f", temp, where)
    (vth_vds,), vth = table_at(data, "vth_v", temp, where)
    _, idsat = table_at(data, "idsat_a", temp, where)

    # Find the grid points the checks read
    for label, values in (("id_a vds_v", vds), ("id_a vgs_v", vgs), ("vth_v vds_v", vth_vds)):
        grid_index(values, vdd, f"{where} {label}")
    grid_index(vgs, 0.0, f"{where} id_a vgs_v")
    grid_index(vth_vds, LOW_VDS_V, f"{where} vth_v vds_v")
    corner = Corner(name, vdd, temp, vds, vgs, current, capacitance, vth_vds, vth, idsat)

    # Random variables, at the corners of the mismatch decks
    if "random_variables" in data:
        corner.variables = read_variables(data["random_variables"], where)
        check = field(data, "variables_check", where)
        ratios = {key: number(field(check, key, f"{where} variables_check"), f"{where} variables_check {key}")
                  for key in ("sigma_vth_ratio", "sigma_idsat_ratio")}
        if not isinstance(field(check, "passes", f"{where} variables_check"), bool):
            raise InputError(f"{where}: variables_check passes is not true or false")
        corner.check = dict(ratios, passes=check["passes"])
        corner.sigma_vth = number(field(data, "sigma_vth_v", where), f"{where} sigma_vth_v")
        corner.sigma_idsat = number(field(data, "sigma_idsat_a", where), f"{where} sigma_idsat_a")
        if corner.sigma_vth <= 0 or corner.sigma_idsat <= 0:
            raise InputError(f"{where}: sigma_vth_v and sigma_idsat_a must be positive")
    return corner


def read_variables(listed, where):
    if not isinstance(listed, list) or not listed:
        raise InputError(f"{where}: random_variables is not a list of variables")
    variables = []
    for index, item in enumerate(listed):
        at = f"{where} random variable {index}"
        name = field(item, "name", at)
        on_card = field(item, "model", at)
        if not isinstance(name, str) or not name or not isinstance(on_card, bool) or on_card != (name != "delvto"):
            raise InputError(f"{at}: name {name!r} with model {on_card!r} is garbled")
        values = {key: number(field(item, key, at), f"{at} {key}") for key in ("step", "vth_change_v", "idsat_change_a")}
        if values["step"] == 0:
            raise InputError(f"{at}: the step of {name} is zero")
        variables.append(Variable(name, on_card, values["step"], values["vth_change_v"], values["idsat_change_a"]))
    if len({variable.name for variable in variables}) != len(variables):
        raise InputError(f"{where}: random_variables names a variable twice")
    return variables


# Read one device file
def read_device(path):
    where = display(path)
    data = read_json(path)

    model = field(data, "model", where)
    if not isinstance(model, str) or not model.startswith(MODEL_PREFIX):
        raise InputError(f"{where}: model {model!r} is not a {MODEL_PREFIX} model")
    width = number(field(data, "w_um", where), f"{where} w_um")
    length = number(field(data, "l_um", where), f"{where} l_um")
    pmos = field(data, "pmos", where)
    if width <= 0 or length <= 0:
        raise InputError(f"{where}: W or L is not positive")
    if not isinstance(pmos, bool):
        raise InputError(f"{where}: pmos is {pmos!r}, not true or false")

    # Match the name to model and size
    name = f"{model[len(MODEL_PREFIX):]}_w{width:g}_l{length:g}"
    if path.stem != name:
        raise InputError(f"{where} holds {name}")
    if pmos != ("pfet" in model):
        raise InputError(f"{where}: pmos is {pmos} for {model}")

    corners = field(data, "corners", where)
    if not isinstance(corners, dict) or not corners:
        raise InputError(f"{where}: no corners")
    corners = {corner: read_corner(corner, values, where) for corner, values in corners.items()}
    return Device(name, model, width, length, pmos, corners)


# Title, models, bias sources and the instance xm of one device deck; PMOS runs with source and body at VDD
def device_lines(device, corner, models, title, drain, gate, source):
    return [title, f".include {models}", f".temp {corner.temp:g}", f"vdrain supply 0 {drain:g}", "vmeter supply drain 0",
            f"vgate gate 0 {gate:g}", f"vsource source 0 {source:g}", f"vbody body 0 {source:g}",
            f"xm drain gate source body {device.model} w={device.width_um:g} l={device.length_um:g}"]


# Write the Idsat deck
def deck_text(device, corner, models):
    vdd = corner.vdd
    # The PMOS runs with source and body at VDD and gate and drain at 0, not with the tables' negative
    # voltages, so that a sign slip in the tables' bias cannot repeat here.
    drain, gate, source = (0.0, 0.0, vdd) if device.pmos else (vdd, vdd, 0.0)
    title = f"* Idsat of {device.name} at {corner.name}, {corner.temp:g} C"
    lines = device_lines(device, corner, models, title, drain, gate, source) + [
        ".control",
        "op",
        "let current = i(vmeter)",
        "print current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def label(device, corner):
    return f"{device.name} {corner.name} {corner.temp:g} C"


# Simulate Idsat again
def check_idsat(device, corner, folder, tally):
    name = f"{label(device, corner)} Idsat"
    models = MODEL_DIR / f"{corner.name}.spice"
    print(f"{label(device, corner)}: simulating Idsat at |VGS| = |VDS| = {corner.vdd:g} V")
    try:
        if not models.is_file():
            raise SimulationError(f"{display(models)} is missing")
        current = NGSPICE.simulate(folder, deck_text(device, corner, models), ["current"])["current"]
    except SimulationError as error:
        tally.record(False, f"{name}: MISS, {error}")
        return

    # Check the direction through the meter as well, because a symmetric device gives the same |Id|
    # with drain and source swapped.
    second = abs(current)
    direction = into_drain(current, device.pmos)
    passed = direction and idsat_within(second, corner.idsat)
    flow = "into" if current > 0 else "out of" if current < 0 else "at"
    kind, expected = ("PMOS", "out of") if device.pmos else ("NMOS", "into")
    note = "" if direction else f", but {kind} current flows {expected} the drain"
    off = (second - corner.idsat) / corner.idsat * 100 if corner.idsat else math.inf
    tally.record(passed, f"{name}: ngspice {second * 1e6:.4f} uA {flow} the drain, idsat_a {corner.idsat * 1e6:.4f} uA, "
                         f"off {off:+.4f}%, bound {IDSAT_SHARE * 100:g}%{note}: {verdict(passed)}")


# Rebuild Vth from the 50 mV grid
def check_threshold(device, corner, tally):
    target = device.threshold_current
    column = corner.current[grid_index(corner.vds, corner.vdd, "id_a vds_v")]
    table_vdd = corner.vth[grid_index(corner.vth_vds, corner.vdd, "vth_v vds_v")]
    table_low = corner.vth[grid_index(corner.vth_vds, LOW_VDS_V, "vth_v vds_v")]

    # Interpolate at VDD
    name = f"{label(device, corner)} Vth at |VDS| {corner.vdd:g} V"
    crossing = log_crossing(corner.vgs, column, target)
    if crossing is None:
        tally.record(False, f"{name}: MISS, id_a does not rise through {target * 1e9:.1f} nA between two grid points")
    else:
        passed = vth_within(crossing, table_vdd)
        tally.record(passed, f"{name}: from id_a {crossing:.4f} V, vth_v {table_vdd:.4f} V, "
                             f"off {(crossing - table_vdd) * 1e3:+.2f} mV, bound {VTH_BOUND_V * 1e3:g} mV: "
                             f"{verdict(passed)}")

    # Compare low and high VDS
    passed = lowered(table_low, table_vdd)
    tally.record(passed, f"{label(device, corner)} drain-induced lowering: vth_v {table_low:.4f} V at |VDS| "
                         f"{LOW_VDS_V:g} V, {table_vdd:.4f} V at {corner.vdd:g} V: {verdict(passed, 'lower at VDD')}")


# Check the shape of the tables
def check_shape(device, corner, tally):
    # Bound the off current
    name = label(device, corner)
    off_column = grid_index(corner.vgs, 0.0, "id_a vgs_v")
    largest = max(row[off_column] for row in corner.current)
    passed = leakage_within(largest, corner.idsat)
    tally.record(passed, f"{name} off current: largest id_a at VGS 0 {largest:.3e} A, {LEAKAGE_SHARE:g} Idsat "
                         f"{LEAKAGE_SHARE * corner.idsat:.3e} A: {verdict(passed, 'below')}")

    # Follow Id along VGS
    column = corner.current[grid_index(corner.vds, corner.vdd, "id_a vds_v")]
    steps = [high - low for low, high in zip(column, column[1:])]
    smallest = min(range(len(steps)), key=steps.__getitem__)
    passed = rising(column, LEAKAGE_SHARE * corner.idsat)
    tally.record(passed, f"{name} id_a along VGS at |VDS| {corner.vdd:g} V: smallest step {steps[smallest]:.3e} A "
                         f"from VGS {corner.vgs[smallest]:g} to {corner.vgs[smallest + 1]:g} V: "
                         f"{verdict(passed, 'rising above the leakage floor')}")

    # Check the sign of Cgg
    values = [value for row in corner.capacitance for value in row]
    passed = positive(values)
    tally.record(passed, f"{name} cgg_f: smallest {min(values):.3e} F: {verdict(passed, 'positive')}")


# The root sum of squares of the steps' changes over the 2,000-instance sigmas, and whether both lie within 5%
def variables_ratios(variables, sigma_vth, sigma_idsat):
    vth = math.sqrt(sum(variable.vth_change ** 2 for variable in variables)) / sigma_vth
    idsat = math.sqrt(sum(variable.idsat_change ** 2 for variable in variables)) / sigma_idsat
    return vth, idsat, abs(vth - 1) <= VARIABLES_TOLERANCE and abs(idsat - 1) <= VARIABLES_TOLERANCE


# Check each corner's random variables against config/kit.toml and its variables_check against the steps
def check_variables(device, corner, listed, tally):
    name = f"{label(device, corner)} random variables"
    expected = listed.get(device.model, ["delvto"])
    found = [variable.name for variable in corner.variables]
    vth, idsat, passes = variables_ratios(corner.variables, corner.sigma_vth, corner.sigma_idsat)
    same = (math.isclose(vth, corner.check["sigma_vth_ratio"], rel_tol=RATIO_BOUND)
            and math.isclose(idsat, corner.check["sigma_idsat_ratio"], rel_tol=RATIO_BOUND) and passes == corner.check["passes"])
    passed = sorted(found) == sorted(expected) and same and passes
    tally.record(passed, f"{name}: {', '.join(found)} (config/kit.toml: {', '.join(expected)}); steps' root sum of squares "
                         f"over sigma(Vth) {vth:.4f} and over sigma(Idsat) {idsat:.4f}, variables_check "
                         f"{corner.check['sigma_vth_ratio']:.4f} and {corner.check['sigma_idsat_ratio']:.4f}, each within "
                         f"{VARIABLES_TOLERANCE * 100:g}% of 1: {verdict(passed)}")


# Whether a simulated change matches the file's, to the share or the floor
def change_within(second, reported, floor):
    return abs(second - reported) <= max(CHANGE_SHARE * abs(reported), floor)


# The Idsat and the constant-current Vth deck of a card device with one parameter stepped on the instance's own card
def variable_deck(device, corner, models, card, variable, sign):
    vdd = corner.vdd
    drain, gate, source = (0.0, 0.0, vdd) if device.pmos else (vdd, vdd, 0.0)
    target = f"@xm:{card}[{variable.name}]"
    title = f"* {device.name} at {corner.name}, {variable.name} {'plus' if sign > 0 else 'minus'} one sigma"
    lines = device_lines(device, corner, models, title, drain, gate, source) + [
        ".control",
        f"let nominal = {target}",
        f"let shifted = nominal {'+' if sign * variable.step >= 0 else '-'} {abs(variable.step):.12g}",
        f"altermod {target} = shifted",
        f"let applied = {target}",
        "print nominal",
        "print applied",
        "op",
        "let current = i(vmeter)",
        "print current",
        f"dc vgate {0 if not device.pmos else vdd:g} {vdd if not device.pmos else 0:g} "
        f"{VTH_SWEEP_STEP_V if not device.pmos else -VTH_SWEEP_STEP_V:g}",
        f"meas dc crossing when i(vmeter)={'-' if device.pmos else ''}{device.threshold_current:.9g}",
        "print crossing",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Step each card parameter of a device either way and compare the changes of Vth and Idsat with the device file
def check_card_steps(device, corner, folder, tally):
    models = MODEL_DIR / f"{corner.name}.spice"
    try:
        if not models.is_file():
            raise SimulationError(f"{display(models)} is missing")
        card = model_card(models, device.model, device.width_um, device.length_um)
    except (InputError, SimulationError) as error:
        tally.record(False, f"{label(device, corner)} card parameters: MISS, {error}")
        return
    for variable in corner.variables:
        name = f"{label(device, corner)} {variable.name} on {card}"
        print(f"{label(device, corner)}: simulating {variable.name} plus and minus {abs(variable.step):.6g}")
        try:
            values = {}
            for sign in (1, -1):
                found = NGSPICE.simulate(folder, variable_deck(device, corner, models, card, variable, sign),
                                         ["nominal", "applied", "current", "crossing"])
                if not math.isclose(found["applied"] - found["nominal"], sign * variable.step, rel_tol=1e-6):
                    raise SimulationError(f"{variable.name} of {card} reads {found['applied']:g}, not stepped from "
                                          f"{found['nominal']:g}")
                values[sign] = found
        except SimulationError as error:
            tally.record(False, f"{name}: MISS, {error}")
            continue
        # Vth is a magnitude and Idsat the drain current's, as the device file stores them
        vth = (abs(values[1]["crossing"] - (corner.vdd if device.pmos else 0)) -
               abs(values[-1]["crossing"] - (corner.vdd if device.pmos else 0))) / 2
        idsat = (abs(values[1]["current"]) - abs(values[-1]["current"])) / 2
        passed = (change_within(vth, variable.vth_change, VTH_CHANGE_FLOOR_V)
                  and change_within(idsat, variable.idsat_change, IDSAT_CHANGE_FLOOR_SHARE * corner.sigma_idsat))
        tally.record(passed, f"{name}: Vth change {vth * 1e3:+.3f} mV against {variable.vth_change * 1e3:+.3f} mV, Idsat change "
                             f"{idsat * 1e6:+.4f} uA against {variable.idsat_change * 1e6:+.4f} uA, bound "
                             f"{CHANGE_SHARE * 100:g}% or {VTH_CHANGE_FLOOR_V * 1e3:g} mV and "
                             f"{IDSAT_CHANGE_FLOOR_SHARE * corner.sigma_idsat * 1e6:.4f} uA: {verdict(passed)}")


# Models that config/kit.toml lists as drawing on their own card, with their parameters
def card_models():
    kit = read_toml(REPOSITORY / "config" / "kit.toml")
    listed = kit.get("card_mismatch", {})
    if not isinstance(listed, dict) or not all(isinstance(names, list) and names for names in listed.values()):
        raise InputError("config/kit.toml: card_mismatch must list each model's parameters")
    return listed


# Pick one device of a kind
def first_device(devices, pmos):
    for device in devices:
        if device.pmos == pmos and SIMULATED_CORNER in device.corners:
            return device
    return None


# Check every device file
def compare():
    started = time.monotonic()
    paths = sorted(DEVICE_DIR.glob("*.json"))
    print(f"{display(DEVICE_DIR)}: {len(paths)} device files")
    if not paths:
        print("device check: no device file")
        print("device check: 0 of 0 within bounds")
        return 1
    tally = Tally()

    # Read every file
    devices = []
    for path in paths:
        try:
            device = read_device(path)
        except InputError as error:
            tally.record(False, f"{error}: MISS")
            continue
        devices.append(device)
        print(f"{device.name}: read corners {', '.join(device.corners)}")

    # Check shapes
    for device in devices:
        for corner in device.corners.values():
            check_shape(device, corner, tally)

    # Check thresholds and Idsat
    try:
        spiceinit = SPICEINIT.read_text()
    except OSError as error:
        spiceinit = None
        tally.record(False, f"decks/spiceinit: MISS, cannot read it: {error}")
    with scratch_folder("device_check_", spiceinit) as folder:
        for pmos in (False, True):
            device = first_device(devices, pmos)
            if device is None:
                tally.record(False, f"no {'PMOS' if pmos else 'NMOS'} device file with a {SIMULATED_CORNER} corner: MISS")
                continue
            corner = device.corners[SIMULATED_CORNER]
            check_threshold(device, corner, tally)
            if spiceinit is not None:
                check_idsat(device, corner, folder, tally)

        # Random variables of every device, and each card model's parameters stepped again on one device
        try:
            listed = card_models()
        except InputError as error:
            tally.record(False, f"{error}: MISS")
            listed = {}
        described = 0
        for device in devices:
            for corner in device.corners.values():
                if corner.variables is not None:
                    described += 1
                    check_variables(device, corner, listed, tally)
        if not described:
            print("no device file lists random variables, so the steps of the mismatch model are not checked")
        for model in sorted(listed):
            simulated = [device for device in devices if device.model == model and SIMULATED_CORNER in device.corners
                         and device.corners[SIMULATED_CORNER].variables is not None]
            if not simulated:
                print(f"{model}: no device file of it with random variables at {SIMULATED_CORNER}, so its card is not stepped")
                continue
            print(f"{model} draws {', '.join(listed[model])} on its own card; {simulated[0].name} is stepped again")
            if spiceinit is not None:
                check_card_steps(simulated[0], simulated[0].corners[SIMULATED_CORNER], folder, tally)

    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("device check")


# Check interpolation, log reader and bounds
def self_test():
    test = SelfTest((SimulationError, InputError))
    read_log = NGSPICE.read_log

    # Cross a made-up exponential
    slope_v = 0.09
    start_a = 1e-12
    target_a = 280e-9
    exact = slope_v * math.log(target_a / start_a)
    voltages = [k * 0.05 for k in range(37)]
    currents = [start_a * math.exp(voltage / slope_v) for voltage in voltages]
    estimate = log_crossing(voltages, currents, target_a)
    print(f"  exponential: crossing {estimate:.9f} V, exact {exact:.9f} V")
    test.check("exponential crossing is exact", abs(estimate - exact) < 1e-9)
    test.check("crossing on a grid point is that point",
               abs(log_crossing(voltages, currents, currents[14]) - voltages[14]) < 1e-12)
    test.check("curve above the target at the first point has no crossing",
               log_crossing(voltages, currents, currents[0] / 2) is None)
    test.check("curve below the target throughout has no crossing",
               log_crossing(voltages, currents, currents[-1] * 2) is None)
    test.check("zero current at the lower bracket point has no crossing",
               log_crossing([0.0, 0.05, 0.1], [1e-12, 0.0, 1e-6], 1e-8) is None)

    # Read a canned ngspice log
    canned = "\n".join([
        "Note: Compatibility modes selected: hs a",
        "Circuit: * Idsat of nfet_01v8_w0.42_l0.15 at tt, 25 C",
        "option SCALE: Scale is set to 1e-06 for instance and model parameters",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1",
        "current = 1.8541234567e-04",
        "Note: Simulation executed from .control section",
    ])
    test.check("value line is taken", read_log(canned, 0, ["current"]) == {"current": 1.8541234567e-04})
    test.check("Error: line fails", test.refused(read_log, canned + "\nError: no such vector current", 0, ["current"]))
    for line in ("op simulation failed!", "could not find a valid modelname", "Error: circuit not parsed."):
        test.check(f"{line!r} fails", test.refused(read_log, canned + "\n" + line, 0, ["current"]))
    test.check("non-zero exit fails", test.refused(read_log, canned, 1, ["current"]))
    test.check("missing value fails", test.refused(read_log, canned, 0, ["charge"]))
    test.check("value that is not a number fails", test.refused(read_log, "current = nan", 0, ["current"]))

    # Test the bounds either side
    cases = [
        ("Idsat 0.5% above", idsat_within(1.00499e-4, 1e-4), True),
        ("Idsat 0.5% above, past", idsat_within(1.00501e-4, 1e-4), False),
        ("Idsat 0.5% below", idsat_within(0.99501e-4, 1e-4), True),
        ("Idsat 0.5% below, past", idsat_within(0.99499e-4, 1e-4), False),
        ("Vth 5 mV above", vth_within(0.6049, 0.6), True),
        ("Vth 5 mV above, past", vth_within(0.6051, 0.6), False),
        ("Vth 5 mV below", vth_within(0.5951, 0.6), True),
        ("Vth 5 mV below, past", vth_within(0.5949, 0.6), False),
        ("Vth 0.1 mV higher at low VDS", lowered(0.6001, 0.6), True),
        ("Vth equal at low VDS", lowered(0.6, 0.6), False),
        ("Vth 0.1 mV lower at low VDS", lowered(0.5999, 0.6), False),
        ("NMOS current into the drain", into_drain(1e-4, False), True),
        ("NMOS current out of the drain", into_drain(-1e-4, False), False),
        ("PMOS current out of the drain", into_drain(-1e-4, True), True),
        ("PMOS current into the drain", into_drain(1e-4, True), False),
        ("off current just below 1e-6 Idsat", leakage_within(0.99e-10, 1e-4), True),
        ("off current just above 1e-6 Idsat", leakage_within(1.01e-10, 1e-4), False),
        ("Id rising at every step", rising([1e-12, 2e-12, 1e-9, 1e-4], 1e-10), True),
        ("Id falling below the floor", rising([2e-12, 1e-12, 1e-9, 1e-4], 1e-10), True),
        ("Id flat above the floor", rising([1e-12, 1e-9, 1e-9, 1e-4], 1e-10), False),
        ("Id falling above the floor", rising([1e-12, 2e-9, 1e-9, 1e-4], 1e-10), False),
        ("Id ending below its start", rising([2e-12, 1e-12, 1e-12, 1e-12], 1e-10), False),
        ("Cgg smallest 1e-20 F", positive([1e-20, 2e-16]), True),
        ("Cgg with a zero", positive([0.0, 2e-16]), False),
        ("Cgg with a negative", positive([-1e-20, 2e-16]), False),
    ]
    for name, judged, expected in cases:
        test.check(f"{name} {'within' if expected else 'misses'}", judged == expected)

    # Random variables: card steps of 14.75, 25.14 and 14.03 mV against a sigma(Vth) of 32.77 mV give 0.98714, and
    # Idsat changes of 3.556 and 4.547 uA against 5.804 uA give 0.99455
    card = [Variable("vth0", True, 0.0144, 0.01475, -3.556e-6), Variable("voff", True, 0.0301, 0.02514, 0.0),
            Variable("toxe", True, 6.1e-11, 0.01403, -4.547e-6)]
    vth, idsat, passes = variables_ratios(card, 0.03277, 5.804e-6)
    test.check("card steps against the 2,000-instance sigmas by hand", math.isclose(vth, 0.98714, rel_tol=1e-5)
               and math.isclose(idsat, 0.99455, rel_tol=1e-5) and passes)
    one = lambda change, idsat_change=1e-6: [Variable("delvto", False, 0.02, change, idsat_change)]
    for name, variables, expected in [("Vth 4.99% high", one(0.010499), True), ("Vth 5.01% high", one(0.010501), False),
                                      ("Vth 4.99% low", one(0.009501), True), ("Vth 5.01% low", one(0.009499), False),
                                      ("Idsat 5.01% low", one(0.01, 0.9499e-6), False)]:
        test.check(f"one delvto step, {name} of sigma, {'passes' if expected else 'fails'}",
                   variables_ratios(variables, 0.01, 1e-6)[2] == expected)
    test.check("a delvto variable marked as a card parameter is refused",
               test.refused(read_variables, [{"name": "delvto", "model": True, "step": 0.02, "vth_change_v": 0.01,
                                              "idsat_change_a": 1e-6}], "canned"))
    test.check("a card parameter without its Idsat change is refused",
               test.refused(read_variables, [{"name": "vth0", "model": True, "step": 0.0144, "vth_change_v": 0.01}], "canned"))
    test.check("a variable listed twice is refused",
               test.refused(read_variables, [{"name": "vth0", "model": True, "step": 0.01, "vth_change_v": 0.01,
                                              "idsat_change_a": 0.0}] * 2, "canned"))
    device = Device("nokit_fet_w0.36_l0.15", "sky130_fd_pr__nokit_fet", 0.36, 0.15, False, {})
    corner = Corner("tt", 1.8, 25.0, [], [], [], [], [], [], 1e-4, card, {"sigma_vth_ratio": vth, "sigma_idsat_ratio": idsat,
                                                                         "passes": True}, 0.03277, 5.804e-6)
    for name, listed, check, expected in [
            ("the card's variables as config/kit.toml lists them pass", {"sky130_fd_pr__nokit_fet": ["vth0", "voff", "toxe"]}, {}, True),
            ("a card model that config/kit.toml does not list fails", {}, {}, False),
            ("a variable config/kit.toml lists and the file lacks fails", {"sky130_fd_pr__nokit_fet": ["vth0", "voff", "toxe", "nfactor"]}, {}, False),
            ("a written ratio that differs from the steps fails", {"sky130_fd_pr__nokit_fet": ["vth0", "voff", "toxe"]},
             {"sigma_vth_ratio": vth * 1.001}, False),
            ("a written verdict that differs fails", {"sky130_fd_pr__nokit_fet": ["vth0", "voff", "toxe"]}, {"passes": False}, False)]:
        tally = Tally()
        corner.check = dict({"sigma_vth_ratio": vth, "sigma_idsat_ratio": idsat, "passes": True}, **check)
        check_variables(device, corner, listed, tally)
        test.check(name, (tally.passed == tally.total == 1) == expected)
    for name, judged, expected in [
            ("a Vth change 1.99% off passes", change_within(0.010199, 0.01, VTH_CHANGE_FLOOR_V), True),
            ("a Vth change 2.1% off fails", change_within(0.01021, 0.01, VTH_CHANGE_FLOOR_V), False),
            ("a Vth change of 0.09 mV against 0 passes on the floor", change_within(0.00009, 0.0, VTH_CHANGE_FLOOR_V), True),
            ("a Vth change of 0.11 mV against 0 fails", change_within(-0.00011, 0.0, VTH_CHANGE_FLOOR_V), False)]:
        test.check(name, judged == expected)

    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Check the device tables in build/devices against ngspice and themselves.")
    parser.add_argument("--self-test", action="store_true",
                        help="check the interpolation, the log reader and the bounds without ngspice, then exit")
    arguments = parser.parse_args()

    if arguments.self_test:
        return self_test()
    return compare()


if __name__ == "__main__":
    sys.exit(main())
