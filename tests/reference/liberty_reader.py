#!/usr/bin/env python3
# Liberty reader for the reference checks

import math
import re
from dataclasses import dataclass

from reference_tools import InputError, display

@dataclass
class Table:
    slews: list
    loads: list
    values: list


# Liberty reader
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
PUNCTUATION = set("(){}:;,")


@dataclass
class Group:
    kind: str
    arguments: list
    simple: dict
    complex: dict
    groups: list

    def children(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments == [argument])]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


# Parse Liberty text into groups
def parse_liberty(text, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\s*\n", " ", text)
    tokens = LIBERTY_TOKEN.findall(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise InputError(f"{where}: ends inside a statement")
        token = tokens[position]
        if expected is not None and token != expected:
            raise InputError(f"{where}: {expected!r} expected, {token!r} found")
        position += 1
        return token

    def arguments():
        values = []
        while tokens[position:position + 1] != [")"]:
            token = take()
            if token in PUNCTUATION - {","}:
                raise InputError(f"{where}: {token!r} inside an argument list")
            if token != ",":
                values.append(unquote(token))
        take(")")
        return values

    def group(kind, group_arguments):
        body = Group(kind, group_arguments, {}, {}, [])
        while True:
            name = take()
            if name == "}":
                return body
            if name in PUNCTUATION:
                raise InputError(f"{where}: {name!r} where a name belongs")
            separator = take()
            if separator == ":":
                words = []
                while tokens[position:position + 1] != [";"]:
                    words.append(unquote(take()))
                take(";")
                if len(words) != 1:
                    raise InputError(f"{where}: {name} holds {len(words)} values")
                body.simple[name] = words[0]
            elif separator == "(":
                values = arguments()
                follower = take()
                if follower == "{":
                    body.groups.append(group(name, values))
                elif follower == ";":
                    body.complex.setdefault(name, []).append(values)
                else:
                    raise InputError(f"{where}: {name}(...) ends with {follower!r}")
            else:
                raise InputError(f"{where}: {name} is followed by {separator!r}")

    kind = take()
    take("(")
    root_arguments = arguments()
    take("{")
    root = group(kind, root_arguments)
    if position != len(tokens):
        raise InputError(f"{where}: text after the library group")
    return root


def only(groups, what, where):
    if len(groups) != 1:
        raise InputError(f"{where}: {len(groups)} {what} groups, not 1")
    return groups[0]


def float_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def axis(group, name, where):
    entries = group.complex.get(name)
    if not entries or len(entries) != 1 or len(entries[0]) != 1:
        raise InputError(f"{where}: no single {name}")
    values = [float_of(word, f"{where} {name}") for word in entries[0][0].split(",")]
    if len(values) < 2 or any(low >= high for low, high in zip(values, values[1:])):
        raise InputError(f"{where}: {name} does not rise over two or more points")
    return values


# Read one table of the arc
def read_table(library, timing, kind, where):
    where = f"{where} {kind}"
    table = only(timing.children(kind), kind, where)
    sigma_type = table.simple.get("sigma_type", "early_and_late")
    if sigma_type != "early_and_late":
        raise InputError(f"{where}: sigma_type {sigma_type} is not early_and_late")
    if len(table.arguments) != 1:
        raise InputError(f"{where}: names no single template")
    template = only(library.children("lu_table_template", table.arguments[0]), f"template {table.arguments[0]}", where)
    variables = (template.simple.get("variable_1"), template.simple.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise InputError(f"{where}: template {template.arguments} has variables {variables}, "
                         "not input_net_transition and total_output_net_capacitance")
    slews = axis(table, "index_1", where)
    loads = axis(table, "index_2", where)
    rows = table.complex.get("values")
    if not rows or len(rows) != 1 or len(rows[0]) != len(slews):
        raise InputError(f"{where}: values does not hold {len(slews)} rows")
    values = []
    for number_row, text in enumerate(rows[0]):
        row = [float_of(word, f"{where} values") for word in text.split(",")]
        if len(row) != len(loads):
            raise InputError(f"{where}: values row {number_row + 1} holds {len(row)} numbers, not {len(loads)}")
        values.append(row)
    return Table(slews, loads, values)


# Parse a library in ns and pF, the units the checks compare in
def read_library(text, where):
    library = parse_liberty(text, where)
    if library is None or library.kind != "library":
        raise InputError(f"{where}: no library group")
    if library.simple.get("time_unit") != "1ns":
        raise InputError(f"{where}: time_unit is {library.simple.get('time_unit')}, not 1ns")
    capacitance = library.complex.get("capacitive_load_unit")
    if (not capacitance or len(capacitance[0]) != 2 or float_of(capacitance[0][0], where) != 1.0
            or capacitance[0][1].lower() != "pf"):
        raise InputError(f"{where}: capacitive_load_unit is {capacitance}, not 1 pF")
    return library


def read_library_file(path):
    where = display(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{where} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{where} is garbled: {error}") from None
    return read_library(text, where)


# Read the mean and sigma tables of one arc
def read_arc(text, cell_name, related_pin, output_pin, where):
    library = read_library(text, where)
    cell = only(library.children("cell", cell_name), f"cell {cell_name}", where)
    pin = only(cell.children("pin", output_pin), f"pin {output_pin}", where)
    arcs = [timing for timing in pin.children("timing") if timing.simple.get("related_pin") == related_pin]
    timing = only(arcs, f"timing from {related_pin}", where)
    where = f"{where} {output_pin} from {related_pin}"
    return {kind: read_table(library, timing, kind, where)
            for kind in ("cell_rise", "cell_fall", "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "rise_transition",
                         "fall_transition", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")}


# Interpolate a table at one slew and load
def interpolate(table, slew, load, where):
    def bracket(points, value, name):
        if not points[0] <= value <= points[-1]:
            raise InputError(f"{where}: {name} {value:g} is outside {points[0]:g} to {points[-1]:g}")
        index = min(max(i for i, point in enumerate(points) if point <= value), len(points) - 2)
        return index, (value - points[index]) / (points[index + 1] - points[index])

    row, across = bracket(table.slews, slew, "slew")
    column, down = bracket(table.loads, load, "load")
    low = table.values[row][column] + down * (table.values[row][column + 1] - table.values[row][column])
    high = table.values[row + 1][column] + down * (table.values[row + 1][column + 1] - table.values[row + 1][column])
    return low + across * (high - low)
