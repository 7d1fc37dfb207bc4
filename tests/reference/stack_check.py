#!/usr/bin/env python3
# Second calculation of the stack model

import argparse
import copy
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from reference_tools import (FAILURE_LINE, REPOSITORY, TRANSIENT_FAILURE_LINE, InputError, Ngspice, SelfTest,
                             SimulationError, Tally, display, field, number, numbers, parse_scope_options, read_json,
                             read_kit_corner, read_scope, supply_levels, read_spiceinit, read_subcircuit, read_toml, scratch_folder,
                             verdict, within)

LIBRARY_PREFIX = "sky130_fd_sc_hd__"
MODEL_PREFIX = "sky130_fd_pr__"

# Bounds as relative share and floor
HAND_BOUND = (0.001, 0.0)
FIT_BOUND = (0.001, 0.0)
# The intercept sits near 1 - slope, so it takes the slope's 0.1% of a unit ratio as its floor.
INTERCEPT_BOUND = (0.001, 0.001)
ERROR_BOUND = (0.0, 0.001)
# T0 takes 0.1% of itself or 0.01 ps
FIXED_BOUND = (0.001, 1e-14)
# The specification's limit on points that a fit never saw, and the floor for a delay
HELD_OUT_LIMIT = 0.05
HELD_OUT_DELAY_FLOOR_S = 2e-12
FIT_ITERATIONS = 100
DELAY_BOUND = (0.01, 0.0)
COEFFICIENT_BOUND = (0.10, 0.0)

# Matching
GRID_MATCH = 1e-6
WIDTH_MATCH_UM = 1e-9
BIN_EDGE_UM = 1e-3

# Stimulus and integration
RAMP_START_NS = 0.02
SLEW_SHARE = 0.6
SETTLE_NS = 0.1
WINDOW_DELAYS = 4
OPTIONS = "method=gear reltol=1e-6 abstol=1e-14 chgtol=1e-17"
LONGEST_STEP_NS = 0.0005
PRINTED_POINTS = 1000
WIDTH_STEP = 0.02
SWING = (0.1, 0.9)
RUN_LIMIT_S = 600

# Simulators
NGSPICE = Ngspice(TRANSIENT_FAILURE_LINE, RUN_LIMIT_S)
NGSPICE_DC = Ngspice(FAILURE_LINE, RUN_LIMIT_S)


@dataclass
class Group:
    devices: list
    model: str
    w_um: float
    l_um: float
    bin_w_um: tuple

    @property
    def pmos(self):
        return "pfet" in self.model


@dataclass
class Point:
    w_um: float
    series_idsat: float
    drive_idsat: float
    delay: float
    a_series: float
    a_drive: float
    a_load: float
    held_out: bool
    difference: str = "central"


@dataclass
class Edge:
    source: str
    to: str
    output_rise: bool
    input_rise: bool
    state: str
    slew_ns: float
    load_pf: float


@dataclass
class Stack:
    name: str
    series: Group
    drive: Group
    node: str
    pmos: bool
    series_on_top: bool
    modelled: Edge
    capacitance: float
    drawn: dict
    log_form: object
    reference_w_um: float
    sweep: list
    fit: dict
    held_out: list
    verdict: str = "modelled"


@dataclass
class Device:
    vp: float
    idsat: float


@dataclass
class Fit:
    series_factor: float
    drive_factor: float
    exponent: float
    fixed_s: float
    prefactor: float
    load_factor: float = 0.0
    slope: float = 0.0
    intercept: float = 0.0


@dataclass
class Cell:
    name: str
    corner: str
    vdd: float
    temp: float
    supplies: dict
    models: Path
    netlist: Path
    ports: list
    widths: dict
    arcs: dict
    stack: Stack

    @property
    def label(self):
        return f"{self.name} {self.corner}"


# Write a bound as text
def bound_text(bound):
    relative, floor = bound
    parts = ([f"{relative * 100:g}%"] if relative else []) + ([f"{floor:g}"] if floor else [])
    return " or ".join(parts)


# Print one comparison
def report(tally, label, second, reported, bound, scale=1.0, unit="", note=""):
    passed = within(second, reported, bound)
    off = f"{(second - reported) / abs(reported) * 100:+.4f}%" if reported else f"{second - reported:+.3g}"
    tally.record(passed, f"{label}: second {second * scale:.6g}{unit}, stack.json {reported * scale:.6g}{unit}, "
                         f"off {off}, bound {bound_text(bound)}{note}: {verdict(passed)}")


# Input readers
def text(value, where):
    if not isinstance(value, str) or not value:
        raise InputError(f"{where}: {value!r} is not a name")
    return value


def flag(value, where):
    if not isinstance(value, bool):
        raise InputError(f"{where}: {value!r} is not true or false")
    return value


def listed(value, where):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where}: not a list or empty")
    return value


def choice(value, options, where):
    if value not in options:
        raise InputError(f"{where}: {value!r} is not one of {', '.join(options)}")
    return value


# Read one device group
def read_group(data, where):
    devices = listed(field(data, "devices", where), f"{where} devices")
    devices = [text(device, f"{where} devices") for device in devices]
    model = text(field(data, "model", where), f"{where} model")
    if not model.startswith(MODEL_PREFIX):
        raise InputError(f"{where}: model {model} is not a {MODEL_PREFIX} model")
    sizes = numbers(data, ("w_um", "l_um"), where)
    edges = listed(field(data, "bin_w_um", where), f"{where} bin_w_um")
    if len(edges) != 2:
        raise InputError(f"{where}: bin_w_um holds {len(edges)} widths, not 2")
    low, high = (number(value, f"{where} bin_w_um") for value in edges)
    if min(sizes.values()) <= 0 or not low - BIN_EDGE_UM <= sizes["w_um"] <= high + BIN_EDGE_UM:
        raise InputError(f"{where}: W {sizes['w_um']:g} um, L {sizes['l_um']:g} um is not a size inside card "
                         f"{low:g} to {high:g} um")
    return Group(devices, model, sizes["w_um"], sizes["l_um"], (low, high))


# Read one sweep point
def read_point(data, where):
    values = numbers(data, ("w_um", "series_idsat_a", "drive_idsat_a", "delay_s", "a_series_per_a", "a_drive_per_a",
                            "a_load_per_f"), where)
    point = Point(values["w_um"], values["series_idsat_a"], values["drive_idsat_a"], values["delay_s"],
                  values["a_series_per_a"], values["a_drive_per_a"], values["a_load_per_f"],
                  flag(field(data, "held_out", where), f"{where} held_out"),
                  choice(field(data, "difference", where), ("central", "one-sided"), f"{where} difference"))
    if min(point.w_um, point.series_idsat, point.drive_idsat, point.delay, point.a_load) <= 0:
        raise InputError(f"{where}: width, currents, delay and a_load must be positive")
    if point.a_series >= 0 or point.a_drive >= 0:
        raise InputError(f"{where}: a_series {point.a_series:g} and a_drive {point.a_drive:g} per A must be negative")
    return point


# Read the modelled edge and its side state label
def read_modelled(stack, where):
    modelled = field(stack, "modelled", where)
    where_modelled = f"{where} modelled"
    source = text(field(modelled, "from", where_modelled), f"{where_modelled} from")
    to = text(field(modelled, "to", where_modelled), f"{where_modelled} to")
    output_edge = choice(field(modelled, "output_edge", where_modelled), ("rise", "fall"), f"{where_modelled} output_edge")
    sizes = numbers(modelled, ("slew_ns", "load_pf"), where_modelled)
    if sizes["slew_ns"] <= 0 or sizes["load_pf"] < 0:
        raise InputError(f"{where_modelled}: slew or load out of range")

    # Find the edge entry it came from
    found = []
    for index, edge in enumerate(listed(field(stack, "edges", where), f"{where} edges")):
        where_edge = f"{where} edges {index}"
        if (field(edge, "from", where_edge), field(edge, "to", where_edge), field(edge, "output_edge", where_edge)) == (
                source, to, output_edge):
            found.append(edge)
    if not found:
        raise InputError(f"{where}: no entry of edges is the modelled {source} to {to} {output_edge}")
    edge = found[0]
    input_edge = choice(field(edge, "input_edge", f"{where} edge"), ("rise", "fall"), f"{where} edge input_edge")
    state = text(field(edge, "state", f"{where} edge"), f"{where} edge state")
    return Edge(source, to, output_edge == "rise", input_edge == "rise", state, sizes["slew_ns"], sizes["load_pf"])


# Read the first stack of a stack.json
def read_stack(data, where):
    stacks = field(data, "stacks", where)
    if not isinstance(stacks, list):
        raise InputError(f"{where}: stacks is not a list")
    if not stacks:
        return None
    stack = stacks[0]
    where = f"{where} stack 0"
    name = text(field(stack, "name", where), f"{where} name")
    series = read_group(field(stack, "series", where), f"{where} series")
    drive = read_group(field(stack, "drive", where), f"{where} drive")
    if series.pmos != drive.pmos:
        raise InputError(f"{where}: series {series.model} and drive {drive.model} are not of one type")
    pulls = choice(field(stack, "pulls", where), ("up", "down"), f"{where} pulls")
    if (pulls == "up") != series.pmos:
        raise InputError(f"{where}: a stack of {series.model} cannot pull {pulls}")
    top = choice(field(stack, "top", where), ("series", "drive"), f"{where} top")

    # Read the drawn figures
    drawn_where = f"{where} drawn"
    drawn_table = field(stack, "drawn", where)
    drawn = numbers(drawn_table, ("alpha", "a0", "saturation_form_s", "simulated_s", "a_series_equation_per_a",
                                  "a_drive_equation_per_a", "a_series_simulated_per_a"), drawn_where)
    log_form = field(drawn_table, "log_form_s", drawn_where)
    if isinstance(log_form, str):
        if not log_form.startswith("not applicable"):
            raise InputError(f"{drawn_where}: log_form_s reads {log_form!r}")
    else:
        log_form = number(log_form, f"{drawn_where} log_form_s")
    if drawn["simulated_s"] <= 0:
        raise InputError(f"{drawn_where}: simulated_s is not positive")

    capacitance = number(field(field(stack, "capacitance_f", where), "total", f"{where} capacitance_f"),
                         f"{where} capacitance_f total")
    if capacitance <= 0:
        raise InputError(f"{where}: capacitance_f total is not positive")
    sweep = [read_point(item, f"{where} sweep {index}")
             for index, item in enumerate(listed(field(stack, "sweep", where), f"{where} sweep"))]
    fit = numbers(field(stack, "fit", where), ("series_factor", "drive_factor", "exponent", "fixed_s", "prefactor_s_a",
                                                "load_factor", "ratio_slope", "ratio_intercept"), f"{where} fit")
    held_out = [numbers(row, ("w_um", "ratio_model", "delay_model_s", "a_series_model", "a_drive_model", "a_load_model",
                              "ratio_error", "delay_error", "a_series_error", "a_drive_error", "a_load_error"),
                        f"{where} held_out {index}")
                for index, row in enumerate(listed(field(stack, "held_out", where), f"{where} held_out"))]
    stack_verdict = choice(field(stack, "verdict", where), ("modelled", "miss"), f"{where} verdict")
    return Stack(name, series, drive, text(field(stack, "node", where), f"{where} node"), series.pmos, top == "series",
                 read_modelled(stack, where), capacitance, drawn, log_form,
                 number(field(stack, "reference_w_um", where), f"{where} reference_w_um"), sweep, fit, held_out,
                 stack_verdict)


# Read the width on each device line
def read_device_widths(path, devices):
    widths = {}
    for statement in devices:
        words = statement.split()
        found = [word[2:] for word in words if word.lower().startswith("w=")]
        if len(found) != 1:
            raise InputError(f"{display(path)}: device line {statement!r} has {len(found)} w= entries")
        try:
            widths[words[0].upper()] = float(found[0])
        except ValueError:
            raise InputError(f"{display(path)}: width {found[0]!r} of {words[0]} is not a number") from None
    return widths


# Read one cell's stack at one corner
def load_cell(name, corner, kit):
    cell_dir = REPOSITORY / "build" / "cells" / name
    vdd, temp, models = read_kit_corner(kit, corner)

    # Read stack.json against the kit's corner
    path = cell_dir / corner / "stack.json"
    data = read_json(path)
    where = display(path)
    if field(data, "cell", where) != LIBRARY_PREFIX + name or field(data, "corner", where) != corner:
        raise InputError(f"{where} describes {data['cell']} at {data['corner']}")
    for key, value in (("vdd_v", vdd), ("temp_c", temp)):
        if number(field(data, key, where), f"{where} {key}") != value:
            raise InputError(f"{where}: {key} {data[key]} differs from config/kit.toml's {value:g}")
    stack = read_stack(data, where)

    netlist = REPOSITORY / "build" / "netlists" / f"{name}.spice"
    ports, devices = read_subcircuit(netlist, LIBRARY_PREFIX + name)
    widths = read_device_widths(netlist, devices)
    arcs = read_json(cell_dir / "arcs.json")
    supplies = supply_levels(kit, ports)
    cell = Cell(name, corner, vdd, temp, supplies, models, netlist, ports, widths, arcs, stack)
    if stack is None:
        return cell

    # Match the stack to the netlist
    for group in (stack.series, stack.drive):
        for device in group.devices:
            if device.upper() not in widths:
                raise InputError(f"{display(netlist)} has no device {device}")
            if abs(widths[device.upper()] - group.w_um) > WIDTH_MATCH_UM:
                raise InputError(f"{device} is {widths[device.upper()]:g} um wide in the netlist, "
                                 f"{group.w_um:g} um in stack.json")
    return cell


# Read one device table at the corner
def table_device(cell, group):
    name = f"{group.model[len(MODEL_PREFIX):]}_w{group.w_um:g}_l{group.l_um:g}"
    path = REPOSITORY / "build" / "devices" / f"{name}.json"
    where = display(path)
    data = read_json(path)
    corners = field(data, "corners", where)
    quantities = field(corners, cell.corner, f"{where} corners")
    if number(field(quantities, "vdd_v", where), f"{where} vdd_v") != cell.vdd:
        raise InputError(f"{where}: corner {cell.corner} is at {quantities['vdd_v']} V, config/kit.toml at {cell.vdd:g} V")

    # Take Idsat at the corner temperature
    idsat_table = field(quantities, "idsat_a", f"{where} {cell.corner}")
    if field(idsat_table, "axes", f"{where} idsat_a") != ["temp_c"]:
        raise InputError(f"{where}: idsat_a axes are {idsat_table['axes']!r}")
    temp_index = grid_index(field(idsat_table, "temp_c", f"{where} idsat_a"), cell.temp, f"{where} idsat_a temp_c")
    idsat_values = listed(field(idsat_table, "values", f"{where} idsat_a"), f"{where} idsat_a values")
    idsat = number(idsat_values[temp_index] if temp_index < len(idsat_values) else None, f"{where} idsat_a")

    # Take Vth at the corner temperature and VDS = VDD
    vth_table = field(quantities, "vth_v", f"{where} {cell.corner}")
    if field(vth_table, "axes", f"{where} vth_v") != ["temp_c", "vds_v"]:
        raise InputError(f"{where}: vth_v axes are {vth_table['axes']!r}")
    vth_temp = grid_index(field(vth_table, "temp_c", f"{where} vth_v"), cell.temp, f"{where} vth_v temp_c")
    vds_index = grid_index(field(vth_table, "vds_v", f"{where} vth_v"), cell.vdd, f"{where} vth_v vds_v")
    rows = listed(field(vth_table, "values", f"{where} vth_v"), f"{where} vth_v values")
    row = rows[vth_temp] if vth_temp < len(rows) else None
    if not isinstance(row, list) or vds_index >= len(row):
        raise InputError(f"{where}: vth_v values do not cover the axes")
    vth = number(row[vds_index], f"{where} vth_v")
    if idsat <= 0:
        raise InputError(f"{where}: idsat_a {idsat:g} is not positive")
    return name, idsat, vth


def grid_index(values, wanted, where):
    values = [number(value, where) for value in listed(values, where)]
    found = [index for index, value in enumerate(values) if abs(value - wanted) <= GRID_MATCH]
    if len(found) != 1:
        raise InputError(f"{where}: {wanted:g} is not on the grid")
    return found[0]


# Stack model, section 3.2 of the thesis
def pinch_off_alpha(top, bottom):
    top_resistance = top.vp / top.idsat
    bottom_resistance = bottom.vp / bottom.idsat
    return top_resistance / (top_resistance + bottom_resistance)


def log_form_applies(alpha, top, vdd):
    return top.vp > 0.9 * (1 - alpha / 2) * vdd


def log_form_delay(capacitance, alpha, top, vdd):
    k = 1 - alpha / 2
    beta = 2 * top.idsat / top.vp ** 2
    return capacitance / (alpha * beta * top.vp) * math.log(9 * (top.vp - 0.1 * k * vdd) / (top.vp - 0.9 * k * vdd))


def integral_coefficient(vp, vdd):
    if vp <= 0.45 * vdd:
        raise InputError(f"A0 needs Vp above 0.45 VDD, but Vp is {vp:g} V")
    return vdd / vp * math.log(9 * (vp - 0.05 * vdd) / (vp - 0.45 * vdd))


def saturation_form_delay(capacitance, vdd, top, series_idsat, drive_idsat):
    return (integral_coefficient(top.vp, vdd) * capacitance * top.vp ** 2 / (2 * vdd)
            * (series_idsat + drive_idsat) / (series_idsat * drive_idsat))


def relative_coefficients(series_idsat, drive_idsat, series_factor=1.0, drive_factor=1.0):
    series = series_factor * series_idsat
    drive = drive_factor * drive_idsat
    return -drive / (series + drive) / series_idsat, -series / (series + drive) / drive_idsat


# Compare the model at the drawn widths
# Read both groups from the device tables at the drawn widths
def drawn_devices(cell, quiet=True):
    stack = cell.stack
    devices = {}
    for role, group in (("series", stack.series), ("drive", stack.drive)):
        name, idsat, vth = table_device(cell, group)
        devices[role] = Device(cell.vdd - vth, len(group.devices) * idsat)
        if not quiet:
            print(f"{cell.label}: {role} {' '.join(group.devices)} from {name}: Idsat {idsat * 1e6:.4f} uA x "
                  f"{len(group.devices)}, Vth {vth:.5f} V, Vp {cell.vdd - vth:.5f} V")
    series, drive = devices["series"], devices["drive"]
    if min(series.vp, series.idsat, drive.vp, drive.idsat) <= 0:
        raise InputError("alpha needs positive Vp and Idsat of both groups")
    return series, drive, series if stack.series_on_top else drive


def check_hand(cell, tally):
    stack = cell.stack
    vdd = cell.vdd
    series, drive, top = drawn_devices(cell, quiet=False)
    bottom = drive if top is series else series
    label = f"{cell.label} {stack.name} drawn"
    drawn = stack.drawn

    # Compute alpha and the delay forms
    alpha = pinch_off_alpha(top, bottom)
    report(tally, f"{label} alpha", alpha, drawn["alpha"], HAND_BOUND)
    report(tally, f"{label} A0", integral_coefficient(top.vp, vdd), drawn["a0"], HAND_BOUND)
    applies = log_form_applies(alpha, top, vdd)
    limit = 0.9 * (1 - alpha / 2) * vdd
    if applies and not isinstance(stack.log_form, str):
        report(tally, f"{label} log form", log_form_delay(stack.capacitance, alpha, top, vdd), stack.log_form, HAND_BOUND,
               1e12, " ps")
    else:
        passed = not applies and isinstance(stack.log_form, str)
        ours = "applies" if applies else f"not applicable, Vp {top.vp:.5g} V <= 0.9 k VDD {limit:.5g} V"
        theirs = "not applicable" if isinstance(stack.log_form, str) else f"{stack.log_form * 1e12:.6g} ps"
        tally.record(passed, f"{label} log form: second {ours}, stack.json {theirs}: {verdict(passed, 'agree')}")
    report(tally, f"{label} saturation form",
           saturation_form_delay(stack.capacitance, vdd, top, series.idsat, drive.idsat), drawn["saturation_form_s"],
           HAND_BOUND, 1e12, " ps")

    # Compute the equation coefficients
    a_series, a_drive = relative_coefficients(series.idsat, drive.idsat)
    report(tally, f"{label} a series, equation", a_series, drawn["a_series_equation_per_a"], HAND_BOUND, 1e-3, " /mA")
    report(tally, f"{label} a drive, equation", a_drive, drawn["a_drive_equation_per_a"], HAND_BOUND, 1e-3, " /mA")


# Solve a least-squares problem
def least_squares(columns, target):
    design = numpy.column_stack([numpy.asarray(column, dtype=float) for column in columns])
    solution, _, rank, _ = numpy.linalg.lstsq(design, numpy.asarray(target, dtype=float), rcond=None)
    if rank < len(columns):
        raise InputError("the least-squares design is rank deficient")
    return [float(value) for value in solution]


def saturation_prefactor(capacitance, vdd, top):
    return integral_coefficient(top.vp, vdd) * capacitance * top.vp ** 2 / (2 * vdd)


# Delay and coefficients of T = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q); complex values pass through
def model_values(series_factor, drive_factor, exponent, fixed_s, prefactor, series_idsat, drive_idsat):
    series_power = (1 / (series_factor * series_idsat)) ** exponent
    drive_power = (1 / (drive_factor * drive_idsat)) ** exponent
    total = prefactor * (series_power + drive_power) ** (1 / exponent)
    delay = fixed_s + total
    share = total / delay
    series_share = series_power / (series_power + drive_power)
    return delay, -share * series_share / series_idsat, -share * (1 - series_share) / drive_idsat


def reference_point(sweep, reference_w_um):
    found = [point for point in sweep if abs(point.w_um - reference_w_um) < WIDTH_MATCH_UM]
    if len(found) != 1:
        raise InputError(f"the sweep has {len(found)} points at the reference width {reference_w_um:g} um, not 1")
    if found[0].held_out:
        raise InputError(f"the reference width {reference_w_um:g} um is held out")
    return found[0]


# Fit the factors, q and T0 over the points kept in, by Gauss-Newton with complex-step derivatives
def fit_sweep(sweep, reference_w_um, capacitance, prefactor):
    used = [point for point in sweep if not point.held_out]
    if len(used) < 3:
        raise InputError(f"the fit needs three points that are not held out, not {len(used)}")
    reference = reference_point(sweep, reference_w_um)
    if prefactor <= 0 or capacitance <= 0:
        raise InputError("the fit needs a positive K and capacitance")

    def residuals(parameters):
        series_factor, drive_factor, exponent = (numpy.exp(value) for value in parameters[:3])
        out = []
        for point in used:
            delay, a_series, a_drive = model_values(series_factor, drive_factor, exponent,
                                                    parameters[3] * reference.delay, prefactor,
                                                    point.series_idsat, point.drive_idsat)
            out += [(delay - point.delay) / point.delay, (a_series - point.a_series) / point.a_series,
                    (a_drive - point.a_drive) / point.a_drive]
        return numpy.array(out)

    # Start from the thesis's sum, where K / f_s = -a_s T I_s^2 and K / f_d = -a_d T I_d^2 at every point
    series_inverse = sum(-point.a_series * point.delay * point.series_idsat ** 2 for point in used) / len(used)
    drive_inverse = sum(-point.a_drive * point.delay * point.drive_idsat ** 2 for point in used) / len(used)
    fixed = sum(point.delay - series_inverse / point.series_idsat - drive_inverse / point.drive_idsat
                for point in used) / len(used)
    parameters = numpy.array([math.log(prefactor / series_inverse), math.log(prefactor / drive_inverse), 0.0,
                              fixed / reference.delay])
    cost = float(residuals(parameters) @ residuals(parameters))
    step_size = 1e-20
    for iteration in range(1, FIT_ITERATIONS + 1):
        jacobian = numpy.column_stack([
            residuals(parameters + 1j * step_size * numpy.eye(4)[column]).imag / step_size for column in range(4)])
        step = numpy.linalg.lstsq(jacobian, -residuals(parameters), rcond=None)[0]

        # Halve the step until the cost falls
        shrink = 1.0
        while shrink > 1e-6:
            trial = parameters + shrink * step
            trial_cost = float(residuals(trial) @ residuals(trial))
            if numpy.isfinite(trial_cost) and trial_cost <= cost:
                break
            shrink /= 2
        else:
            trial, trial_cost = parameters, cost
        done = cost - trial_cost <= 1e-14 * cost or numpy.max(numpy.abs(shrink * step)) < 1e-11
        parameters, cost = trial, trial_cost
        if done:
            break
    else:
        raise InputError(f"the fit did not converge in {FIT_ITERATIONS} iterations")

    series_factor, drive_factor, exponent = (float(numpy.exp(value)) for value in parameters[:3])
    fit = Fit(series_factor, drive_factor, exponent, float(parameters[3]) * reference.delay, prefactor)

    # Fit the load factor
    (gain,) = least_squares([[1 / capacitance] * len(used)], [point.a_load for point in used])
    fit.load_factor = 1 / gain

    # Take the mean-ratio line at the reference width
    reference_delay = model_values(fit.series_factor, fit.drive_factor, fit.exponent, fit.fixed_s, fit.prefactor,
                                   reference.series_idsat, reference.drive_idsat)[0]
    fit.intercept = fit.fixed_s / reference_delay
    fit.slope = 1 - fit.intercept
    return fit


# Predict one held-out width
def predict(fit, point, reference, capacitance):
    def at(item):
        return model_values(fit.series_factor, fit.drive_factor, fit.exponent, fit.fixed_s, fit.prefactor,
                            item.series_idsat, item.drive_idsat)

    delay, a_series, a_drive = at(point)
    reference_delay = at(reference)[0]
    if delay <= 0 or reference_delay <= 0:
        raise InputError(f"the fitted model gives a delay of {delay:g} s at {point.w_um:g} um")
    return {"ratio": delay / reference_delay, "delay": delay, "a_series": a_series, "a_drive": a_drive,
            "a_load": 1 / (fit.load_factor * capacitance)}


# Judge one held-out width against the limit
def held_out_within(errors, delay_difference_s):
    coefficients = all(abs(errors[key]) <= HELD_OUT_LIMIT for key in ("ratio", "a_series", "a_drive", "a_load"))
    delay = abs(errors["delay"]) <= HELD_OUT_LIMIT or abs(delay_difference_s) <= HELD_OUT_DELAY_FLOOR_S
    return coefficients and delay


# Compare the fit and the held-out model
def check_fit(cell, tally):
    stack = cell.stack
    label = f"{cell.label} {stack.name} fit"
    kept = sum(not point.held_out for point in stack.sweep)
    series, drive, top = drawn_devices(cell)
    prefactor = saturation_prefactor(stack.capacitance, cell.vdd, top)
    report(tally, f"{label} K", prefactor, stack.fit["prefactor_s_a"], HAND_BOUND, 1e15, " ps mA")
    print(f"{cell.label}: fitting over {kept} of {len(stack.sweep)} sweep widths")
    fit = fit_sweep(stack.sweep, stack.reference_w_um, stack.capacitance, prefactor)
    report(tally, f"{label} series factor", fit.series_factor, stack.fit["series_factor"], FIT_BOUND)
    report(tally, f"{label} drive factor", fit.drive_factor, stack.fit["drive_factor"], FIT_BOUND)
    report(tally, f"{label} exponent q", fit.exponent, stack.fit["exponent"], FIT_BOUND)
    report(tally, f"{label} fixed part T0", fit.fixed_s, stack.fit["fixed_s"], FIXED_BOUND, 1e12, " ps")
    report(tally, f"{label} load factor", fit.load_factor, stack.fit["load_factor"], FIT_BOUND)
    report(tally, f"{label} ratio slope", fit.slope, stack.fit["ratio_slope"], FIT_BOUND)
    report(tally, f"{label} ratio intercept", fit.intercept, stack.fit["ratio_intercept"], INTERCEPT_BOUND)

    # Match the held-out rows to the sweep
    held = [point for point in stack.sweep if point.held_out]
    rows = {row["w_um"]: row for row in stack.held_out}
    if sorted(rows) != sorted(point.w_um for point in held):
        raise InputError(f"held_out rows at {sorted(rows)} um, held-out sweep points at {sorted(p.w_um for p in held)} um")
    reference = reference_point(stack.sweep, stack.reference_w_um)

    # Predict each held-out width
    modelled = True
    for point in held:
        row = rows[point.w_um]
        model = predict(fit, point, reference, stack.capacitance)
        simulated = {"ratio": point.delay / reference.delay, "delay": point.delay, "a_series": point.a_series,
                     "a_drive": point.a_drive, "a_load": point.a_load}
        errors = {}
        for key, scale, unit in (("ratio", 1.0, ""), ("delay", 1e12, " ps"), ("a_series", 1e-3, " /mA"),
                                 ("a_drive", 1e-3, " /mA"), ("a_load", 1e-15, " /fF")):
            errors[key] = (model[key] - simulated[key]) / simulated[key]
            model_key = "delay_model_s" if key == "delay" else f"{key}_model"
            reported_error = row[f"{key}_error"]
            model_passed = within(model[key], row[model_key], FIT_BOUND)
            error_passed = within(errors[key], reported_error, ERROR_BOUND)
            tally.record(model_passed and error_passed,
                         f"{cell.label} {stack.name} held out {point.w_um:g} um {key.replace('_', ' ')}: model second "
                         f"{model[key] * scale:.6g}{unit}, stack.json {row[model_key] * scale:.6g}{unit}, bound "
                         f"{bound_text(FIT_BOUND)}; error second {errors[key] * 100:+.4f}%, stack.json "
                         f"{reported_error * 100:+.4f}%, bound {ERROR_BOUND[1] * 100:g} percentage point: "
                         f"{verdict(model_passed and error_passed)}")
        modelled = modelled and held_out_within(errors, model["delay"] - point.delay)

    # Judge the stack a second time
    second = "modelled" if modelled else "miss"
    tally.record(second == stack.verdict, f"{cell.label} {stack.name} verdict against the {HELD_OUT_LIMIT * 100:g}% limit: "
                                          f"second {second}, stack.json {stack.verdict}: "
                                          f"{verdict(second == stack.verdict, 'agree')}")


# Find the side state of the modelled edge
def modelled_holds(cell):
    edge = cell.stack.modelled
    arcs = listed(field(cell.arcs, "arcs", "arcs.json"), "arcs.json arcs")
    matching = [arc for arc in arcs if isinstance(arc, dict) and arc.get("from") == edge.source and arc.get("to") == edge.to]
    if len(matching) != 1:
        raise InputError(f"arcs.json has {len(matching)} arcs from {edge.source} to {edge.to}, not 1")
    where = f"arcs.json arc {edge.source} to {edge.to}"
    for state in listed(field(matching[0], "side_states", where), f"{where} side_states"):
        levels = field(state, "levels", where)
        if not isinstance(levels, dict):
            raise InputError(f"{where}: levels is not a table")
        levels = {pin: int(number(level, f"{where} level of {pin}")) for pin, level in levels.items()}
        state_label = ",".join(f"{pin}={levels[pin]}" for pin in sorted(levels)) or "none"
        if state_label != edge.state:
            continue
        sense = number(field(state, "sense", where), f"{where} sense")
        if sense == 0 or (sense > 0) != (edge.input_rise == edge.output_rise):
            raise InputError(f"{where}: sense {sense:g} does not turn input {'rise' if edge.input_rise else 'fall'} "
                             f"into output {'rise' if edge.output_rise else 'fall'}")
        inputs = listed(field(cell.arcs, "inputs", "arcs.json"), "arcs.json inputs")
        outputs = listed(field(cell.arcs, "outputs", "arcs.json"), "arcs.json outputs")
        if set(levels) != set(inputs) - {edge.source}:
            others = sorted(set(inputs) - {edge.source})
            raise InputError(f"{where}: side state holds {sorted(levels)}, the other inputs are {others}")
        if sorted(cell.ports) != sorted(inputs + outputs + list(cell.supplies)):
            raise InputError(f"ports {' '.join(cell.ports)} are not the inputs, outputs and supplies")
        return {pin: bool(level) for pin, level in levels.items()}
    raise InputError(f"{where}: no side state {edge.state}")


# Write the transient deck
def transient_deck(cell, netlist, holds, title, window_ns):
    stack = cell.stack
    edge = stack.modelled
    vdd = cell.vdd
    ramp_ns = edge.slew_ns / SLEW_SHARE
    low, high = (0.0, vdd) if edge.input_rise else (vdd, 0.0)
    lines = [
        f"* {title}",
        f".include {cell.models}",
        f".include {netlist}",
        f".temp {cell.temp:g}",
        f".option {OPTIONS}",
        "",
    ]

    # Drive supplies and inputs
    for port, level in cell.supplies.items():
        lines.append(f"vsupply_{port.lower()} {port.lower()} 0 {vdd if level else 0:g}")
    for pin, level in holds.items():
        lines.append(f"vhold_{pin.lower()} {pin.lower()} 0 {vdd if level else 0:g}")
    lines.append(f"vdrive {edge.source.lower()} 0 pwl(0 {low:g} {RAMP_START_NS:.9g}n {low:g} "
                 f"{RAMP_START_NS + ramp_ns:.9g}n {high:g})")

    # Place cell and load
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {LIBRARY_PREFIX}{cell.name}")
    lines.append(f"cload {edge.to.lower()} 0 {edge.load_pf:.9g}p")

    # Measure the pulled node's swing
    node = stack.node.lower() if stack.node in cell.ports else f"xdut.{stack.node.lower()}"
    start, end = (SWING[0], SWING[1]) if stack.pmos else (SWING[1], SWING[0])
    way = "rise=1" if stack.pmos else "fall=1"
    lines += [
        "",
        ".control",
        f"tran {window_ns / PRINTED_POINTS:.9g}n {window_ns:.9g}n 0 {LONGEST_STEP_NS:.9g}n",
        f"meas tran swing trig v({node}) val={start * vdd:.9g} {way} targ v({node}) val={end * vdd:.9g} {way}",
        "print swing",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Write the Idsat deck of one group
def idsat_deck(cell, group, widths):
    vdd = cell.vdd
    # Bias at |VGS| = |VDS| = VDD
    drain, gate, source = (0.0, 0.0, vdd) if group.pmos else (vdd, vdd, 0.0)
    lines = [
        f"* Idsat of {group.model} at {len(widths)} widths, {cell.corner}",
        f".include {cell.models}",
        f".temp {cell.temp:g}",
        f"vdrain drain 0 {drain:g}",
        f"vgate gate 0 {gate:g}",
        f"vsource source 0 {source:g}",
    ]
    for index, width in enumerate(widths):
        lines.append(f"vmeter{index} drain d{index} 0")
        lines.append(f"xm{index} d{index} gate source source {group.model} w={width:.9g} l={group.l_um:g}")
    lines += [".control", "op"]
    for index in range(len(widths)):
        lines += [f"let idsat{index} = abs(i(vmeter{index}))", f"print idsat{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Write the netlist with the series group at another width
def stepped_netlist(cell, devices, w_um, path):
    lines = cell.netlist.read_text().splitlines()
    wanted = {device.upper() for device in devices}
    changed = dict.fromkeys(wanted, 0)
    owner = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.startswith("+"):
            owner = stripped.split()[0].upper()
        if owner in wanted:
            lines[index], count = re.subn(r"(?i)(?<=\s)w=\S+", f"w={w_um:.9g}", line)
            changed[owner] += count
    missed = [device for device, count in changed.items() if count != 1]
    if missed:
        raise InputError(f"{display(cell.netlist)}: cannot set the width of {' '.join(missed)}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Choose the width step inside the model card
def width_step(group):
    low, high = group.bin_w_um
    # Step inward at the card's edge: past it another card serves the width, and its jump in Idsat and delay
    # would swamp the 2% step.
    wider = group.w_um * (1 + WIDTH_STEP)
    if wider < high - BIN_EDGE_UM:
        return wider, "widened"
    narrower = group.w_um * (1 - WIDTH_STEP)
    if narrower > low + BIN_EDGE_UM:
        return narrower, "narrowed"
    raise InputError(f"{group.model}: no 2% width step fits inside card {low:g} to {high:g} um")


# Simulate the drawn and stepped widths again
def check_simulation(cell, folder, tally):
    stack = cell.stack
    edge = stack.modelled
    label = f"{cell.label} {stack.name}"
    delay_label = f"{label} drawn delay, {'rise' if stack.pmos else 'fall'} of {stack.node} 10% to 90%"
    coefficient_label = f"{label} drawn a series, simulated"
    try:
        holds = modelled_holds(cell)
        stepped_w, direction = width_step(stack.series)
        reference = reference_point(stack.sweep, stack.reference_w_um)
    except InputError as error:
        tally.record(False, f"{delay_label}: MISS, garbled input: {error}")
        tally.record(False, f"{coefficient_label}: MISS, garbled input: {error}")
        return
    window_ns = (RAMP_START_NS + edge.slew_ns / SLEW_SHARE + WINDOW_DELAYS * stack.drawn["simulated_s"] * 1e9
                 + SETTLE_NS)
    state = ", ".join(f"{pin}={int(level)}" for pin, level in holds.items())
    where = (f"{edge.source} {'rise' if edge.input_rise else 'fall'} at {edge.slew_ns * 1e3:g} ps slew, {state}, "
             f"load {edge.load_pf * 1e3:g} fF on {edge.to}")

    # Simulate the drawn widths
    delays = {}
    try:
        print(f"{cell.label}: simulating {stack.name} drawn, {where}, window {window_ns:.3f} ns")
        deck = transient_deck(cell, cell.netlist, holds, f"{label} drawn, second simulation", window_ns)
        delays["drawn"] = NGSPICE.simulate(folder, deck, ["swing"])["swing"]
        report(tally, delay_label, delays["drawn"], stack.drawn["simulated_s"], DELAY_BOUND, 1e12, " ps")
    except SimulationError as error:
        tally.record(False, f"{delay_label}: MISS, {error}")
        tally.record(False, f"{coefficient_label}: MISS, no drawn delay")
        return

    # Simulate the stepped series width
    try:
        devices = " ".join(stack.series.devices)
        print(f"{cell.label}: simulating {stack.name} with {devices} {direction} 2% to {stepped_w:.6g} um")
        netlist = stepped_netlist(cell, stack.series.devices, stepped_w, folder / f"{cell.name}_stepped.spice")
        deck = transient_deck(cell, netlist, holds, f"{label} series at {stepped_w:.6g} um, second simulation", window_ns)
        delays["stepped"] = NGSPICE.simulate(folder, deck, ["swing"])["swing"]

        # Simulate the series Idsat at both widths
        print(f"{cell.label}: simulating Idsat of {stack.series.model} at {stack.series.w_um:g} and {stepped_w:.6g} um")
        deck = idsat_deck(cell, stack.series, [stack.series.w_um, stepped_w])
        currents = NGSPICE_DC.simulate(folder, deck, ["idsat0", "idsat1"])
        count = len(stack.series.devices)
        drawn_idsat, stepped_idsat = count * currents["idsat0"], count * currents["idsat1"]
        print(f"{cell.label}: series Idsat {drawn_idsat * 1e6:.4f} uA drawn (width deck {reference.series_idsat * 1e6:.4f} uA), "
              f"{stepped_idsat * 1e6:.4f} uA stepped; swing {delays['drawn'] * 1e12:.4f} ps drawn, "
              f"{delays['stepped'] * 1e12:.4f} ps stepped")
    except (InputError, SimulationError) as error:
        tally.record(False, f"{coefficient_label}: MISS, {error}")
        return
    if stepped_idsat == drawn_idsat:
        tally.record(False, f"{coefficient_label}: MISS, the 2% step leaves Idsat at {drawn_idsat:g} A")
        return
    second = (delays["stepped"] - delays["drawn"]) / (stepped_idsat - drawn_idsat) / delays["drawn"]
    report(tally, coefficient_label, second, stack.drawn["a_series_simulated_per_a"], COEFFICIENT_BOUND, 1e-3, " /mA",
           f", one-sided ({direction} 2%) against the stage's {reference.difference} difference")


# A latch's stacks are found but not modelled; that stands only while signoff/pending gives the reason in its
# plan:stack:CELL row, and the stack stage then writes no stack.json for the cell
def latch_exemption(name, corner, pending_text, stack_json_exists):
    key = f"plan:stack:{name}"
    rows = [line.split(None, 1) for line in pending_text.splitlines() if line.split(None, 1)[:1] == [key]]
    reason = rows[0][1].strip() if len(rows) == 1 and len(rows[0]) == 2 else ""
    if len(rows) != 1 or not reason:
        return False, (f"{name} {corner}: MISS, a latch's stacks are not modelled, but signoff/pending has "
                       f"{len(rows)} {key} rows{' and none gives a reason' if len(rows) == 1 else ''}")
    if stack_json_exists:
        return False, f"{name} {corner}: MISS, the latch is left out of the stack model ({key}) but stack.json was written for it"
    return True, (f"{name} {corner}: a latch, whose stack model is not fitted, so no stack figure of it is checked; "
                  f"signoff/pending {key} gives the reason: {reason}")


def is_latch(name):
    return isinstance(read_toml(REPOSITORY / "config" / "cells" / f"{name}.toml").get("latch"), dict)


# Check every cell of the scope
def compare(scope_path):
    started = time.monotonic()
    cells, corners = read_scope(scope_path)
    corner = corners[0]
    kit = read_toml(REPOSITORY / "config" / "kit.toml")
    spiceinit = read_spiceinit()
    print(f"scope {display(scope_path)}: cells {', '.join(cells)}; corner {corner}")
    tally = Tally()
    stacks = 0

    with scratch_folder("stack_check_", spiceinit) as folder:
        for name in cells:
            try:
                if is_latch(name):
                    pending = REPOSITORY / "signoff" / "pending"
                    try:
                        pending_text = pending.read_text()
                    except OSError as error:
                        raise InputError(f"cannot read signoff/pending: {error}") from None
                    tally.record(*latch_exemption(name, corner, pending_text,
                                                  (REPOSITORY / "build" / "cells" / name / corner / "stack.json").exists()))
                    continue
                cell = load_cell(name, corner, kit)
            except InputError as error:
                tally.record(False, f"{name} {corner}: MISS, cannot read the inputs: {error}")
                continue
            if cell.stack is None:
                print(f"{cell.label}: stack.json lists no SLEEP-gated stack")
                continue
            stacks += 1
            stack = cell.stack
            print(f"{cell.label}: stack {stack.name}, series {' '.join(stack.series.devices)}, drive "
                  f"{' '.join(stack.drive.devices)}, pulls {stack.node} {'up' if stack.pmos else 'down'}")
            for check in (check_hand, check_fit):
                try:
                    check(cell, tally)
                except InputError as error:
                    tally.record(False, f"{cell.label} {stack.name}: MISS, garbled input: {error}")
            check_simulation(cell, folder, tally)

    if not stacks:
        tally.record(False, f"scope {display(scope_path)} at {corner}: MISS, no cell has a modelled stack in stack.json, so "
                            "the stack model is not checked on this scope")
    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("stack check")


# Make a sweep from known factors
def synthetic_stack(series_factor, drive_factor, exponent, fixed_s, load_factor):
    capacitance = 6e-15
    drive_idsat = 1.2e-4
    prefactor = 20e-15
    reference_w = 1.0
    widths = [0.6 + 0.4 * index / 7 for index in range(8)]
    held = {2, 5}

    # Place each width on the known model
    sweep = []
    for index, width in enumerate(widths):
        point = Point(width, 1.3e-4 * width, drive_idsat, 0.0, 0.0, 0.0, 1 / (load_factor * capacitance), index in held)
        point.delay, point.a_series, point.a_drive = model_values(series_factor, drive_factor, exponent, fixed_s, prefactor,
                                                                  point.series_idsat, point.drive_idsat)
        sweep.append(point)

    # Write it as stack.json holds it
    group = {"devices": ["X2"], "model": "sky130_fd_pr__pfet_01v8_hvt", "w_um": reference_w, "l_um": 0.15,
             "bin_w_um": [0.55, 1.0]}
    rows = []
    for point in sweep:
        if point.held_out:
            row = {"w_um": point.w_um, "delay_model_s": 1.0}
            for key in ("ratio", "delay", "a_series", "a_drive", "a_load"):
                row.setdefault(f"{key}_model", 1.0)
                row[f"{key}_error"] = 0.0
            rows.append(row)
    stack = {
        "name": "X2+X0", "series": group, "drive": dict(group, devices=["X0"]), "node": "X", "pulls": "up", "top": "drive",
        "modelled": {"from": "A", "to": "X", "output_edge": "rise", "slew_ns": 0.01, "load_pf": 0.006},
        "edges": [{"from": "A", "to": "X", "output_edge": "rise", "input_edge": "rise", "state": "SLEEP=0"}],
        "capacitance_f": {"wiring": 0.0, "load": capacitance, "gates": 0.0, "total": capacitance},
        "drawn": {"alpha": 0.5, "a0": 6.4, "log_form_s": "not applicable: Vp3 is below 0.9 k VDD",
                  "saturation_form_s": 3e-10, "simulated_s": 4e-10, "a_series_equation_per_a": -3700.0,
                  "a_drive_equation_per_a": -3700.0, "a_series_simulated_per_a": -4100.0},
        "reference_w_um": reference_w,
        "sweep": [{"w_um": point.w_um, "series_idsat_a": point.series_idsat, "drive_idsat_a": point.drive_idsat,
                   "delay_s": point.delay, "a_series_per_a": point.a_series, "a_drive_per_a": point.a_drive,
                   "a_load_per_f": point.a_load, "held_out": point.held_out, "difference": "central"} for point in sweep],
        "fit": {"series_factor": series_factor, "drive_factor": drive_factor, "exponent": exponent, "fixed_s": fixed_s,
                "prefactor_s_a": prefactor, "load_factor": load_factor, "ratio_slope": 1.0, "ratio_intercept": 0.0},
        "held_out": rows,
        "verdict": "modelled",
    }
    return {"stacks": [stack]}, capacitance, prefactor


# Check the bounds, the model, the fit and the readers
def self_test():
    test = SelfTest((InputError, SimulationError))
    where = "synthetic stack.json"

    # Test the bounds either side
    cases = [
        ("hand 0.1% above", 1.00099, 1.0, HAND_BOUND, True),
        ("hand 0.1% above, past", 1.00101, 1.0, HAND_BOUND, False),
        ("hand 0.1% below", 0.99901, 1.0, HAND_BOUND, True),
        ("hand 0.1% below, past", 0.99899, 1.0, HAND_BOUND, False),
        ("hand 0.1% of -3700 /mA", -3703.6, -3700.0, HAND_BOUND, True),
        ("hand 0.1% of -3700 /mA, past", -3703.8, -3700.0, HAND_BOUND, False),
        ("fit 0.1% above", 1.50149, 1.5, FIT_BOUND, True),
        ("fit 0.1% above, past", 1.50151, 1.5, FIT_BOUND, False),
        ("fit 0.1% below", 1.49851, 1.5, FIT_BOUND, True),
        ("fit 0.1% below, past", 1.49849, 1.5, FIT_BOUND, False),
        ("intercept 0.1% of -1.4", -1.40139, -1.4, INTERCEPT_BOUND, True),
        ("intercept 0.1% of -1.4, past", -1.40141, -1.4, INTERCEPT_BOUND, False),
        ("intercept 0.1% of -1.4 below", -1.39861, -1.4, INTERCEPT_BOUND, True),
        ("intercept 0.1% of -1.4 below, past", -1.39859, -1.4, INTERCEPT_BOUND, False),
        ("intercept 0.001 floor at 0.05", 0.05099, 0.05, INTERCEPT_BOUND, True),
        ("intercept 0.001 floor at 0.05, past", 0.05101, 0.05, INTERCEPT_BOUND, False),
        ("intercept 0.001 floor at 0.05 below", 0.04901, 0.05, INTERCEPT_BOUND, True),
        ("intercept 0.001 floor at 0.05 below, past", 0.04899, 0.05, INTERCEPT_BOUND, False),
        ("T0 0.1% of 12.5 ps", 12.5124e-12, 12.5e-12, FIXED_BOUND, True),
        ("T0 0.1% of 12.5 ps, past", 12.5126e-12, 12.5e-12, FIXED_BOUND, False),
        ("T0 0.1% of 12.5 ps below", 12.4876e-12, 12.5e-12, FIXED_BOUND, True),
        ("T0 0.1% of 12.5 ps below, past", 12.4874e-12, 12.5e-12, FIXED_BOUND, False),
        ("T0 0.01 ps floor at 0", 0.0099e-12, 0.0, FIXED_BOUND, True),
        ("T0 0.01 ps floor at 0, past", -0.0101e-12, 0.0, FIXED_BOUND, False),
        ("error 0.1 point above", 0.0009, -0.0000999, ERROR_BOUND, True),
        ("error 0.1 point above, past", 0.0009002, -0.0000999, ERROR_BOUND, False),
        ("error 0.1 point below", -0.0010998, -0.0000999, ERROR_BOUND, True),
        ("error 0.1 point below, past", -0.0011, -0.0000999, ERROR_BOUND, False),
        ("delay 1% of 401 ps", 404.99e-12, 401e-12, DELAY_BOUND, True),
        ("delay 1% of 401 ps, past", 405.02e-12, 401e-12, DELAY_BOUND, False),
        ("delay 1% of 401 ps below", 396.999e-12, 401e-12, DELAY_BOUND, True),
        ("delay 1% of 401 ps below, past", 396.98e-12, 401e-12, DELAY_BOUND, False),
        ("a series 10% of -4100 /mA", -4509.0, -4100.0, COEFFICIENT_BOUND, True),
        ("a series 10% of -4100 /mA, past", -4511.0, -4100.0, COEFFICIENT_BOUND, False),
        ("a series 10% of -4100 /mA below", -3691.0, -4100.0, COEFFICIENT_BOUND, True),
        ("a series 10% of -4100 /mA below, past", -3689.0, -4100.0, COEFFICIENT_BOUND, False),
    ]
    for label, second, reported, bound, expected in cases:
        test.check(f"{label} {'within' if expected else 'misses'}", within(second, reported, bound) == expected)

    # Check the model on equal devices
    same = Device(1.03, 1.3e-4)
    test.check("alpha of two equal devices is 0.5", math.isclose(pinch_off_alpha(same, same), 0.5, rel_tol=1e-12))
    test.check("log form does not apply at Vp 1.03 V, alpha 0.5, VDD 1.8 V", not log_form_applies(0.5, same, 1.8))
    test.check("log form applies at Vp 1.5 V, alpha 0.5, VDD 1.8 V", log_form_applies(0.5, Device(1.5, 1.3e-4), 1.8))
    a_series, a_drive = relative_coefficients(0.9e-4, 1.3e-4)
    test.check("a_s I_s + a_d I_d is -1", math.isclose(a_series * 0.9e-4 + a_drive * 1.3e-4, -1.0, rel_tol=1e-12))
    test.check("A0 below 0.45 VDD is refused", test.refused(integral_coefficient, 0.8, 1.8))
    steep = Device(1.5, 1.3e-4)
    beta = 2 * steep.idsat / steep.vp ** 2
    test.check("log form at alpha 1 is A0 C / (beta VDD)",
               math.isclose(log_form_delay(6e-15, 1.0, steep, 1.8), integral_coefficient(1.5, 1.8) * 6e-15 / (beta * 1.8),
                            rel_tol=1e-12))

    # Check the model at one point: q = 1, T0 = 5 ps, K = 20 ps mA, f_s I_s = 0.1 mA, f_d I_d = 0.2 mA
    delay, a_series, a_drive = model_values(0.5, 2.0, 1.0, 5e-12, 20e-15, 0.2e-3, 0.1e-3)
    test.check("model delay by hand is 5 + 20 (10 + 5) = 305 ps", math.isclose(delay, 305e-12, rel_tol=1e-12))
    test.check("model a series by hand is -(300 / 305) (10 / 15) / 0.2 mA",
               math.isclose(a_series, -(300 / 305) * (10 / 15) / 0.2e-3, rel_tol=1e-12))
    test.check("model a drive by hand is -(300 / 305) (5 / 15) / 0.1 mA",
               math.isclose(a_drive, -(300 / 305) * (5 / 15) / 0.1e-3, rel_tol=1e-12))
    delay = model_values(0.5, 2.0, 2.0, 5e-12, 20e-15, 0.2e-3, 0.1e-3)[0]
    test.check("q = 2 combines 10 and 5 /mA as their root sum square",
               math.isclose(delay, 5e-12 + 20e-12 * math.sqrt(125), rel_tol=1e-12))

    # Recover the factors from synthetic sweeps
    for truth in ((1.5, 1.0, 1.2, 20e-12, 2.7), (0.7, 1.1, 1.0, 0.0, 4.0)):
        series_factor, drive_factor, exponent, fixed_s, load_factor = truth
        data, capacitance, prefactor = synthetic_stack(*truth)
        stack = read_stack(data, where)
        fit = fit_sweep(stack.sweep, stack.reference_w_um, capacitance, prefactor)
        print(f"  truth {truth}: fitted f_s {fit.series_factor:.9f}, f_d {fit.drive_factor:.9f}, q {fit.exponent:.9f}, "
              f"T0 {fit.fixed_s * 1e12:.6f} ps, load {fit.load_factor:.9f}")
        test.check(f"factors {series_factor} and {drive_factor} are recovered",
                   math.isclose(fit.series_factor, series_factor, rel_tol=1e-6)
                   and math.isclose(fit.drive_factor, drive_factor, rel_tol=1e-6))
        test.check(f"q {exponent} and T0 {fixed_s * 1e12:g} ps are recovered",
                   math.isclose(fit.exponent, exponent, rel_tol=1e-6) and abs(fit.fixed_s - fixed_s) < 1e-17)
        test.check(f"load factor {load_factor} is recovered", math.isclose(fit.load_factor, load_factor, rel_tol=1e-9))
        test.check("slope and intercept sum to 1", math.isclose(fit.slope + fit.intercept, 1.0, rel_tol=1e-12))

        # Predict the held-out widths
        reference = reference_point(stack.sweep, stack.reference_w_um)
        for point in (point for point in stack.sweep if point.held_out):
            model = predict(fit, point, reference, capacitance)
            exact = (math.isclose(model["ratio"], point.delay / reference.delay, rel_tol=1e-6)
                     and math.isclose(model["delay"], point.delay, rel_tol=1e-6)
                     and math.isclose(model["a_series"], point.a_series, rel_tol=1e-6)
                     and math.isclose(model["a_drive"], point.a_drive, rel_tol=1e-6)
                     and math.isclose(model["a_load"], point.a_load, rel_tol=1e-9))
            test.check(f"held-out {point.w_um:g} um is predicted with factors {series_factor} and {drive_factor}", exact)

    # Judge the limit either side, in both signs
    for sign in (1, -1):
        for key in ("ratio", "a_series", "a_drive", "a_load"):
            errors = dict.fromkeys(("ratio", "delay", "a_series", "a_drive", "a_load"), 0.0)
            errors[key] = sign * 0.0499
            test.check(f"{key} {sign * 4.99:+g}% is within", held_out_within(errors, 0.0))
            errors[key] = sign * 0.0501
            test.check(f"{key} {sign * 5.01:+g}% misses", not held_out_within(errors, 0.0))
        errors = dict.fromkeys(("ratio", "delay", "a_series", "a_drive", "a_load"), 0.0)
        errors["delay"] = sign * 0.063
        test.check(f"delay {sign * 6.3:+g}% and {sign * 1.9:+g} ps is within", held_out_within(errors, sign * 1.9e-12))
        errors["delay"] = sign * 0.07
        test.check(f"delay {sign * 7:+g}% and {sign * 2.1:+g} ps misses", not held_out_within(errors, sign * 2.1e-12))

    # Refuse garbled stack.json
    data = synthetic_stack(1.5, 1.0, 1.2, 20e-12, 2.7)[0]
    test.check("well-formed synthetic stack.json is read", read_stack(data, where) is not None)
    test.check("stack.json with no stacks gives none", read_stack({"stacks": []}, where) is None)
    garbles = [
        ("missing drawn alpha", lambda stack: stack["drawn"].pop("alpha")),
        ("missing sweep delay_s", lambda stack: stack["sweep"][3].pop("delay_s")),
        ("missing fit", lambda stack: stack.pop("fit")),
        ("missing modelled slew_ns", lambda stack: stack["modelled"].pop("slew_ns")),
        ("string for the fit series_factor", lambda stack: stack["fit"].update(series_factor="1.5")),
        ("string for capacitance_f total", lambda stack: stack["capacitance_f"].update(total="6 fF")),
        ("string for a sweep a_series_per_a", lambda stack: stack["sweep"][0].update(a_series_per_a="fast")),
        ("string for held_out", lambda stack: stack["sweep"][1].update(held_out="no")),
        ("missing fit exponent", lambda stack: stack["fit"].pop("exponent")),
        ("missing held-out delay error", lambda stack: stack["held_out"][0].pop("delay_error")),
        ("missing verdict", lambda stack: stack.pop("verdict")),
        ("verdict that is neither modelled nor miss", lambda stack: stack.update(verdict="pass")),
        ("log form text that is not a reason", lambda stack: stack["drawn"].update(log_form_s="n/a")),
        ("stacks that is not a list", None),
    ]
    for label, garble in garbles:
        broken = copy.deepcopy(data)
        if garble is None:
            broken["stacks"] = "X2+X0"
        else:
            garble(broken["stacks"][0])
        test.check(f"{label} is refused", test.refused(read_stack, broken, where))

    # A latch is left out only with a reasoned pending row and no stack.json
    pending = "# rows\nplan:stack:nokit_latch_1  the model is not fitted for a latch\nplan:cells:nokit_inv_1  not yet\n"
    test.check("a latch with its pending row and no stack.json passes", latch_exemption("nokit_latch_1", "tt", pending, False)[0])
    test.check("a latch without a pending row fails",
               not latch_exemption("nokit_latch_1", "tt", "plan:stack:nokit_buf_1/X2+X0/tt  a drive off\n", False)[0])
    test.check("a pending row without a reason fails", not latch_exemption("nokit_latch_1", "tt", "plan:stack:nokit_latch_1\n", False)[0])
    test.check("a pending row of another cell with the latch's name as prefix fails",
               not latch_exemption("nokit_latch_1", "tt", "plan:stack:nokit_latch_10  another cell\n", False)[0])
    test.check("two pending rows fail", not latch_exemption("nokit_latch_1", "tt", pending + pending, False)[0])
    test.check("a stack.json written for the latch fails", not latch_exemption("nokit_latch_1", "tt", pending, True)[0])

    # Read a canned ngspice log
    canned = "\n".join([
        "Circuit: * lpflow_isobufsrc_1 tt X2+X0 drawn, second simulation",
        "swing               =  4.042969e-10 targ=  5.267578e-10 trig=  1.224609e-10",
        "swing = 4.042969e-10",
    ])
    test.check("swing value line is taken", NGSPICE.read_log(canned, 0, ["swing"]) == {"swing": 4.042969e-10})
    test.check("failed! line fails", test.refused(NGSPICE.read_log, canned + "\nmeas swing failed!", 0, ["swing"]))

    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Calculate and simulate each kind of stack report figure again.")
    parser.add_argument("--scope", type=Path, help="scope TOML file with its cells and corners")
    parser.add_argument("--self-test", action="store_true",
                        help="check the bounds, the model, the fit and the readers, then exit")
    arguments = parse_scope_options(parser)

    if arguments.self_test:
        return self_test()
    try:
        return compare(arguments.scope)
    except InputError as error:
        print(f"stack check: {error}")
        print("stack check: 0 of 0 within bounds")
        return 1


if __name__ == "__main__":
    sys.exit(main())
