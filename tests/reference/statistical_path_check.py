#!/usr/bin/env python3
# OpenSTA statistical path against the written Liberty

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

from liberty_reader import Table, float_of, interpolate, read_arc
from reference_tools import REPOSITORY, InputError, SelfTest, Tally, display, verdict, within

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
INSTANCE = "iso"
RELATED_PIN = "A"
OUTPUT_PIN = "X"
RECIPE = REPOSITORY / "tcl" / "statistical_path.tcl"
WRITTEN_FOLDER = REPOSITORY / "build" / "lib" / "tt"
WRITTEN_LIBERTY = WRITTEN_FOLDER / "lpflow_isobufsrc_1.lib"
STA = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit"]
RUN_LIMIT_S = 120

# Bound as relative share of the hand value and floor in ns
# The floor is one unit of the sixth decimal that the recipe prints.
BOUND = (0.005, 1e-6)

# Report patterns
PROBLEM_LINE = re.compile(r"\b(Error|Warning)\b")
MODE_LINE = re.compile(r"^statistical_path: pocv mode (\S+), quantile (\S+)$")
UNIT_LINE = re.compile(r"^\s*(time|capacitance) (\S+)$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (\S+)$")
CELL_ROW = re.compile(r"^([\^v]) (\S+)/(\S+) \((\S+)\)$")
NUMERIC_COLUMNS = ("Cap", "Slew", "Delay", "Variation", "Time")


@dataclass
class Row:
    values: dict
    description: str


@dataclass
class Stage:
    path_type: str
    rise: bool
    slew: float
    load: float
    delay: float
    output_slew: float
    sigma: float | None


@dataclass
class Run:
    problems: list
    mode: str
    quantile: float
    stages: list


# Split a report row into its columns
def read_row(line, ends, time_end, where):
    values = {}
    for match in re.finditer(r"\S+", line[:time_end]):
        column = ends.get(match.end())
        if column is None or column in values:
            raise InputError(f"{where}: {match.group()!r} stands in no column: {line.strip()}")
        values[column] = float_of(match.group(), f"{where} {column}")
    description = line[time_end:].strip()
    if not description:
        raise InputError(f"{where}: row without a description: {line.strip()}")
    return Row(values, description)


# Read one path of report_checks
def read_path(lines, where):
    path_types = [match.group(1) for match in map(PATH_TYPE_LINE.match, lines) if match]
    if len(path_types) != 1 or path_types[0] not in ("max", "min"):
        raise InputError(f"{where}: no single Path Type of max or min")
    path_type = path_types[0]
    where = f"{where} {path_type} path"
    headers = [number for number, line in enumerate(lines) if line.rstrip().endswith("Description")]
    if len(headers) != 1:
        raise InputError(f"{where}: no single column header")
    header = lines[headers[0]]
    labels = {match.group(): match.end() for match in re.finditer(r"\S+", header)}
    if "Variation" not in labels:
        raise InputError(f"{where}: no Variation column, so the statistical mode was off")
    if any(label not in labels for label in NUMERIC_COLUMNS):
        raise InputError(f"{where}: header {header.strip()!r} lacks one of {', '.join(NUMERIC_COLUMNS)}")
    ends = {labels[label]: label for label in NUMERIC_COLUMNS}
    rules = [number for number, line in enumerate(lines) if line.startswith("---")]
    if len(rules) < 2 or rules[0] != headers[0] + 1:
        raise InputError(f"{where}: the path table is not closed")
    rows = [read_row(line, ends, labels["Time"], where) for line in lines[rules[0] + 1:rules[1]]]

    # Find the arc's input and output rows
    places = {}
    for number, row in enumerate(rows):
        match = CELL_ROW.match(row.description)
        if match and match.group(2) == INSTANCE and match.group(4) == CELL:
            places.setdefault(match.group(3), []).append(number)
    others = [row.description for row in rows
              if (match := CELL_ROW.match(row.description)) and (match.group(2), match.group(4)) != (INSTANCE, CELL)]
    if others:
        raise InputError(f"{where}: the path times other cells: {'; '.join(others)}")
    if [len(places.get(pin, [])) for pin in (RELATED_PIN, OUTPUT_PIN)] != [1, 1]:
        raise InputError(f"{where}: no single {INSTANCE}/{RELATED_PIN} and {INSTANCE}/{OUTPUT_PIN} row of {CELL}")
    source, target = places[RELATED_PIN][0], places[OUTPUT_PIN][0]
    between = rows[source + 1:target]
    if len(between) > 1 or any(row.description != "sigma" or set(row.values) != {"Variation"} for row in between):
        raise InputError(f"{where}: rows between {INSTANCE}/{RELATED_PIN} and {INSTANCE}/{OUTPUT_PIN} "
                         "are not one sigma line")
    needed = (("Slew", rows[source]), ("Cap", rows[target]), ("Delay", rows[target]), ("Slew", rows[target]))
    for column, row in needed:
        if column not in row.values:
            raise InputError(f"{where}: {row.description} has no {column}")
    rise = rows[target].description.startswith("^")
    sigma = between[0].values["Variation"] if between else None
    return Stage(path_type, rise, rows[source].values["Slew"], rows[target].values["Cap"],
                 rows[target].values["Delay"], rows[target].values["Slew"], sigma)


# Read the whole output of one recipe run
def read_run(text, where):
    lines = text.splitlines()
    problems = [line.strip() for line in lines if PROBLEM_LINE.search(line)]
    modes = [match for match in map(MODE_LINE.match, lines) if match]
    if len(modes) != 1:
        raise InputError(f"{where}: no single pocv mode line")
    mode = modes[0].group(1)
    quantile = float_of(modes[0].group(2), f"{where} quantile")
    units = dict(match.groups() for match in map(UNIT_LINE.match, lines) if match)
    if units != {"time": "1ns", "capacitance": "1pF"}:
        raise InputError(f"{where}: report units are {units or 'missing'}, not 1ns and 1pF")
    starts = [number for number, line in enumerate(lines) if line.startswith("Startpoint:")]
    stages = [read_path(lines[start:stop], where) for start, stop in zip(starts, starts[1:] + [len(lines)])]
    if sorted(stage.path_type for stage in stages) != ["max", "min"]:
        raise InputError(f"{where}: report holds paths {[stage.path_type for stage in stages]}, not one max and one min")
    return Run(problems, mode, quantile, stages)


# Run the recipe once
def run_recipe(order, folder):
    command = STA + [str(RECIPE)]
    # Drop the recipe's own settings so that it reads build/lib/tt at its default point
    environment = {name: value for name, value in os.environ.items() if not name.startswith("ETCH_")}
    environment["ETCH_LIBERTY_ORDER"] = order
    print(f"running ETCH_LIBERTY_ORDER={order} {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise InputError("sta is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"sta ran longer than {RUN_LIMIT_S} s") from None
    return result.returncode, result.stdout


# Judge the run with the written library read last
def judge_written(run, code, tables, tally, label="written last"):
    tally.record(code == 0, f"{label}: sta exit code {code}: {verdict(code == 0, 'pass')}")
    tally.record(not run.problems, f"{label}: {len(run.problems)} error or warning lines: "
                                   f"{verdict(not run.problems, 'pass')}")
    tally.record(run.mode == "normal" and run.quantile > 0,
                 f"{label}: pocv mode {run.mode}, quantile {run.quantile:g}: "
                 f"{verdict(run.mode == 'normal' and run.quantile > 0, 'pass')}")
    for stage in run.stages:
        edge = "rise" if stage.rise else "fall"
        where = f"{label} {stage.path_type} path, {edge} at slew {stage.slew:g} ns, load {stage.load:g} pF"
        sigma = interpolate(tables[f"ocv_sigma_cell_{edge}"], stage.slew, stage.load, where)
        mean = interpolate(tables[f"cell_{edge}"], stage.slew, stage.load, where)
        passed = stage.sigma is not None and stage.sigma > 0 and within(stage.sigma, sigma, BOUND)
        shown = "missing" if stage.sigma is None else f"{stage.sigma:.6f} ns"
        tally.record(passed, f"{where}: sigma {shown}, ocv_sigma_cell_{edge} by hand {sigma:.6f} ns: "
                             f"{verdict(passed)}")
        sign = 1.0 if stage.path_type == "max" else -1.0
        expected = mean + sign * run.quantile * sigma
        passed = within(stage.delay, expected, BOUND)
        tally.record(passed, f"{where}: delay {stage.delay:.6f} ns, cell_{edge} {mean:.6f} "
                             f"{'+' if sign > 0 else '-'} {run.quantile:g} sigma = {expected:.6f} ns: {verdict(passed)}")

        # Compare the output slew with the transition tables
        transition = interpolate(tables[f"{edge}_transition"], stage.slew, stage.load, where)
        spread = interpolate(tables[f"ocv_sigma_{edge}_transition"], stage.slew, stage.load, where)
        expected = transition + sign * run.quantile * spread
        passed = within(stage.output_slew, expected, BOUND)
        tally.record(passed, f"{where}: output slew {stage.output_slew:.6f} ns, {edge}_transition {transition:.6f} "
                             f"{'+' if sign > 0 else '-'} {run.quantile:g} x {spread:.6f} = {expected:.6f} ns: "
                             f"{verdict(passed)}")


# Judge the run with the kit's library read last
def judge_kit_last(run, code, tally, label="kit last"):
    tally.record(code == 0, f"{label}: sta exit code {code}: {verdict(code == 0, 'pass')}")
    tally.record(not run.problems, f"{label}: {len(run.problems)} error or warning lines: "
                                   f"{verdict(not run.problems, 'pass')}")
    for stage in run.stages:
        passed = stage.sigma is None or stage.sigma == 0.0
        shown = "missing" if stage.sigma is None else f"{stage.sigma:.6f} ns"
        tally.record(passed, f"{label} {stage.path_type} path: sigma {shown}, zero or missing expected: "
                             f"{verdict(passed, 'pass')}")


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(f"{display(path)} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{display(path)} is garbled: {error}") from None


# Run the recipe in both orders and judge it
def compare():
    started = time.monotonic()
    tally = Tally()
    print(f"bound: {BOUND[0] * 100:g}% of the hand value or {BOUND[1]:g} ns, whichever is larger")
    try:
        if not WRITTEN_FOLDER.is_dir() or not list(WRITTEN_FOLDER.glob("*.lib")):
            raise InputError(f"{display(WRITTEN_FOLDER)} holds no written Liberty; run etch-sigma liberty first")
        read_text(RECIPE)

        # The recipe reads every written library and times the isolation buffer's A to X alone
        others = sorted(path.name for path in WRITTEN_FOLDER.glob("*.lib") if path != WRITTEN_LIBERTY)
        for name in others:
            print(f"{display(WRITTEN_FOLDER / name)}: read by the recipe but not timed, because the design of tcl/iso_path.v holds "
                  f"{CELL} alone; a warning or error from reading it still fails the check")
        if not WRITTEN_LIBERTY.is_file():
            raise InputError(f"{display(WRITTEN_LIBERTY)} is missing, and the recipe times {CELL}'s {RELATED_PIN} to "
                             f"{OUTPUT_PIN} alone, so none of {', '.join(others)} can stand in for it")
        tables = read_arc(read_text(WRITTEN_LIBERTY), CELL, RELATED_PIN, OUTPUT_PIN, display(WRITTEN_LIBERTY))
        for order in ("written_last", "kit_last"):
            code, text = run_recipe(order, REPOSITORY)
            for line in text.splitlines():
                if PROBLEM_LINE.search(line):
                    print(f"  sta: {line.strip()}")
            if code != 0:
                raise InputError(f"sta exited with code {code} with the order {order}")
            run = read_run(text, order)
            if order == "written_last":
                judge_written(run, code, tables, tally)
            else:
                judge_kit_last(run, code, tally)
    except InputError as error:
        tally.record(False, f"cannot check: {error}")
    print(f"finished in {time.monotonic() - started:.1f} s")
    return tally.finish("statistical path check")


# Canned output of the recipe
CANNED = """\
statistical_path: pocv mode normal, quantile 3.0
statistical_path: read_liberty kit.lib
statistical_path: read_liberty lpflow_isobufsrc_1.lib
 time 1ns
 capacitance 1pF
 resistance 1kohm
statistical_path: order written_last, input slew 0.1 ns, output load 0.01 pF
Startpoint: A (input port)
Endpoint: X (output port)
Path Group: unconstrained
Path Type: min

        Cap        Slew       Delay   Variation        Time   Description
--------------------------------------------------------------------------------------------------
                           0.000000                0.000000 v input external delay
   0.001602    0.100000    0.000000                0.000000 v A (in)
               0.100000    0.000000                0.000000 v iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)
                                       0.005135               sigma
   0.010000    0.057806    0.176322                0.176322 v iso/X (sky130_fd_sc_hd__lpflow_isobufsrc_1)
               0.063924    0.000000                0.176322 v X (out)
                                                   0.176322   data arrival time
--------------------------------------------------------------------------------------------------
(Path is unconstrained)


Startpoint: A (input port)
Endpoint: X (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay   Variation        Time   Description
--------------------------------------------------------------------------------------------------
                           0.000000                0.000000 ^ input external delay
   0.001602    0.100000    0.000000                0.000000 ^ A (in)
               0.100000    0.000000                0.000000 ^ iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)
                                       0.007134               sigma
   0.010000    0.263970    0.279111                0.279111 ^ iso/X (sky130_fd_sc_hd__lpflow_isobufsrc_1)
               0.251847    0.000000                0.279111 ^ X (out)
                                                   0.279111   data arrival time
--------------------------------------------------------------------------------------------------
(Path is unconstrained)

"""

# The written tables of the arc around the canned point, slew 0.08 to 0.16 ns and load 0.0055 to 0.011 pF
CANNED_LIBERTY = """\
library ("canned") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("etch_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.08, 0.16");
        index_2("0.0055, 0.011");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "SLEEP";
                cell_rise ("etch_2x2") {
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("1, 1", "1, 1");
                }
            }
            timing () {
                related_pin : "A";
                /* canned comment */
                cell_rise ("etch_2x2") {
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.1836515, 0.2686083", \\
                    "0.2019042, 0.2867898");
                }
                ocv_sigma_cell_rise ("etch_2x2") {
                  sigma_type : "early_and_late";
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.0054841307, 0.0063287518", \\
                    "0.0095885766, 0.010101896");
                }
                cell_fall ("etch_2x2") {
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.164129, 0.186399", \\
                    "0.2015889, 0.2239165");
                }
                ocv_sigma_cell_fall ("etch_2x2") {
                  sigma_type : "early_and_late";
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.0045851566, 0.0051616134", \\
                    "0.0049190542, 0.0054691994");
                }
                rise_transition ("etch_2x2") {
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.1582448, 0.2726542", \\
                    "0.1583303, 0.2726075");
                }
                ocv_sigma_rise_transition ("etch_2x2") {
                  sigma_type : "early_and_late";
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.0024756009, 0.0043902645", \\
                    "0.0024596333, 0.0043878044");
                }
                fall_transition ("etch_2x2") {
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.04618224, 0.06784125", \\
                    "0.04631137, 0.06791568");
                }
                ocv_sigma_fall_transition ("etch_2x2") {
                  sigma_type : "early_and_late";
                  index_1("0.08, 0.16");
                  index_2("0.0055, 0.011");
                  values("0.0012795522, 0.0022104963", \\
                    "0.0012683169, 0.0022039366");
                }
            }
        }
    }
}
"""

MAX_SIGMA_LINE = "                                       0.007134               sigma"
MIN_SIGMA_LINE = "                                       0.005135               sigma"
MAX_INPUT_ROW = "               0.100000    0.000000                0.000000 ^ iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)"

# Made-up buffer stage ahead of the isolation buffer
BUFFER_ROWS = """\
               0.100000    0.000000                0.000000 ^ drive/A (sky130_fd_sc_hd__buf_1)
                                       0.000000               sigma
   0.001602    0.050000    0.080000                0.080000 ^ drive/X (sky130_fd_sc_hd__buf_1)
               0.050000    0.000000                0.080000 ^ iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)"""


# Tally that prints only its misses
class QuietTally(Tally):
    def record(self, passed, line):
        self.total += 1
        self.passed += passed
        if not passed:
            print(line)


# Judge canned text as the check judges a run
def judged(run_text, liberty_text=CANNED_LIBERTY, code=0, kit_last=False):
    tally = QuietTally()
    run = read_run(run_text, "canned")
    if kit_last:
        judge_kit_last(run, code, tally, "  canned kit last")
    else:
        judge_written(run, code, read_arc(liberty_text, CELL, RELATED_PIN, OUTPUT_PIN, "canned liberty"), tally, "  canned")
    return tally.total > 0 and tally.passed == tally.total


# Check the readers, the interpolation and the bounds
def self_test():
    test = SelfTest(InputError)

    # Interpolate a plane exactly
    plane = Table([0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 5.0], [3.0, 7.0], [7.0, 11.0]])
    test.check("grid point is its value", interpolate(plane, 1.0, 2.0, "plane") == 7.0)
    test.check("plane between points is exact", abs(interpolate(plane, 2.0, 1.0, "plane") - 7.0) < 1e-12)
    test.check("last corner is its value", interpolate(plane, 3.0, 2.0, "plane") == 11.0)
    test.check("slew past the last point fails", test.refused(interpolate, plane, 3.001, 1.0, "plane"))
    test.check("load below the first point fails", test.refused(interpolate, plane, 1.0, -0.001, "plane"))

    # Test the bound either side
    cases = [
        ("sigma 0.499% above", within(0.00500 * 1.00499, 0.00500, BOUND), True),
        ("sigma 0.501% above, past", within(0.00500 * 1.00501, 0.00500, BOUND), False),
        ("sigma 0.499% below", within(0.00500 * 0.99501, 0.00500, BOUND), True),
        ("sigma 0.501% below, past", within(0.00500 * 0.99499, 0.00500, BOUND), False),
        ("small sigma 0.99e-6 ns above", within(1e-5 + 0.99e-6, 1e-5, BOUND), True),
        ("small sigma 1.01e-6 ns above, past", within(1e-5 + 1.01e-6, 1e-5, BOUND), False),
        ("small sigma 1.01e-6 ns below, past", within(1e-5 - 1.01e-6, 1e-5, BOUND), False),
    ]
    for name, passed, expected in cases:
        test.check(f"{name} {'within' if expected else 'misses'}", passed == expected)

    # Judge the canned run
    tables = read_arc(CANNED_LIBERTY, CELL, RELATED_PIN, OUTPUT_PIN, "canned liberty")
    sigma_rise = interpolate(tables["ocv_sigma_cell_rise"], 0.100000, 0.01, "canned")
    sigma_fall = interpolate(tables["ocv_sigma_cell_fall"], 0.100000, 0.01, "canned")
    delay_rise = interpolate(tables["cell_rise"], 0.100000, 0.01, "canned") + 3 * sigma_rise
    delay_fall = interpolate(tables["cell_fall"], 0.100000, 0.01, "canned") + 3 * sigma_fall
    print(f"  canned point: rise sigma {sigma_rise:.7f} ns, fall sigma {sigma_fall:.7f} ns by hand")
    test.check("canned run passes", judged(CANNED))
    test.check("canned run with the kit read last fails", not judged(CANNED, kit_last=True))
    for factor, expected in ((1.0045, True), (1.0055, False), (0.9955, True), (0.9945, False)):
        changed = CANNED.replace(MAX_SIGMA_LINE, MAX_SIGMA_LINE.replace("0.007134", f"{sigma_rise * factor:.6f}"))
        test.check(f"max sigma times {factor} {'passes' if expected else 'fails'}", judged(changed) == expected)
    for factor, expected in ((1.0045, True), (1.0055, False), (0.9955, True), (0.9945, False)):
        changed = CANNED.replace("0.279111    ", f"{delay_rise * factor:.6f}    ")
        test.check(f"max delay times {factor} {'passes' if expected else 'fails'}", judged(changed) == expected)
    test.check("min delay with the sigma added fails", not judged(CANNED.replace("0.176322    ", f"{delay_fall:.6f}    ")))
    slew_rise = (interpolate(tables["rise_transition"], 0.100000, 0.01, "canned")
                 + 3 * interpolate(tables["ocv_sigma_rise_transition"], 0.100000, 0.01, "canned"))
    for factor, expected in ((1.0045, True), (1.0055, False), (0.9955, True), (0.9945, False)):
        changed = CANNED.replace("    0.263970    ", f"    {slew_rise * factor:.6f}    ")
        test.check(f"max output slew times {factor} {'passes' if expected else 'fails'}", judged(changed) == expected)
    test.check("min output slew from the SLEEP arc fails", not judged(CANNED.replace("    0.057806    ", "    0.046980    ")))
    test.check("non-zero exit fails", not judged(CANNED, code=1))
    test.check("Warning line fails", not judged(CANNED + "Warning: canned warning\n"))
    # OpenSTA's warning when a latch read from the kit and from a written library has unlike timing groups
    latch_warning = ("Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 D -> Q timing "
                     "group Latch D to Q not found in cell etch_sigma_lpflow_inputisolatch_1_tt_025C_1v80/"
                     "sky130_fd_sc_hd__lpflow_inputisolatch_1.\n")
    test.check("a warning on a written latch that the path does not time fails", not judged(latch_warning + CANNED))
    test.check("Error line fails", not judged(CANNED + "Error: canned error\n"))
    test.check("zero sigma fails", not judged(CANNED.replace(MAX_SIGMA_LINE, MAX_SIGMA_LINE.replace("0.007134", "0.000000"))))
    test.check("missing sigma line fails", not judged(CANNED.replace(MAX_SIGMA_LINE + "\n", "")))
    test.check("scalar mode fails", not judged(CANNED.replace("pocv mode normal", "pocv mode scalar")))

    # Tell the edges apart, each with the other's sigma
    swapped = (CANNED.replace(MAX_SIGMA_LINE, MAX_SIGMA_LINE.replace("0.007134", "0.005135"))
               .replace(MIN_SIGMA_LINE, MIN_SIGMA_LINE.replace("0.005135", "0.007134")))
    test.check("rise and fall sigma exchanged fails", not judged(swapped))
    exchanged = CANNED_LIBERTY.replace("ocv_sigma_cell_rise", "ocv_sigma_cell_swap").replace(
        "ocv_sigma_cell_fall", "ocv_sigma_cell_rise").replace("ocv_sigma_cell_swap", "ocv_sigma_cell_fall")
    test.check("rise and fall tables exchanged fails", not judged(CANNED, exchanged))

    # Judge the kit read last
    zero = (CANNED.replace(MAX_SIGMA_LINE, MAX_SIGMA_LINE.replace("0.007134", "0.000000"))
            .replace(MIN_SIGMA_LINE, MIN_SIGMA_LINE.replace("0.005135", "0.000000")))
    test.check("kit last with zero sigma passes", judged(zero, kit_last=True))
    test.check("kit last with the sigma lines missing passes",
               judged(CANNED.replace(MAX_SIGMA_LINE + "\n", "").replace(MIN_SIGMA_LINE + "\n", ""), kit_last=True))
    one_left = CANNED.replace(MIN_SIGMA_LINE, MIN_SIGMA_LINE.replace("0.005135", "0.000000"))
    test.check("kit last with one sigma left fails", not judged(one_left, kit_last=True))
    smallest = zero.replace(MAX_SIGMA_LINE.replace("0.007134", "0.000000"), MAX_SIGMA_LINE.replace("0.007134", "0.000001"))
    test.check("kit last with a sigma of 0.000001 ns fails", not judged(smallest, kit_last=True))
    test.check("kit last with a non-zero exit fails", not judged(zero, code=1, kit_last=True))

    # Refuse garbled or missing output
    refusals = [
        ("garbled sigma", CANNED.replace("0.007134", "0.00x789")),
        ("number off its column", CANNED.replace("   0.010000    0.263970", "  0.010000     0.263970")),
        ("no Variation column", CANNED.replace("Variation", "Varied")),
        ("no pocv mode line", CANNED.replace("statistical_path: pocv mode normal, quantile 3.0\n", "")),
        ("no units", CANNED.replace(" time 1ns\n", "")),
        ("time in ps", CANNED.replace(" time 1ns", " time 1ps")),
        ("only one path", CANNED[:CANNED.index("Startpoint: A (input port)\nEndpoint: X (output port)\n"
                                               "Path Group: unconstrained\nPath Type: max")]),
        ("path through another cell", CANNED.replace("lpflow_isobufsrc_1)", "buf_1)")),
        ("buffer ahead of the isolation buffer", CANNED.replace(MAX_INPUT_ROW, BUFFER_ROWS)),
        ("no path at all", CANNED[:CANNED.index("Startpoint")]),
        ("empty output", ""),
        ("unclosed path table", CANNED[:CANNED.rindex("-" * 20)].rstrip("-\n")),
    ]
    for name, text in refusals:
        test.check(f"{name} fails", test.refused(read_run, text, "canned"))
    arc_part = 'related_pin : "A"'
    before_arc, after_arc = CANNED_LIBERTY.split(arc_part)
    liberty_refusals = [
        ("short values row", CANNED_LIBERTY.replace('"0.0054841307, 0.0063287518"', '"0.0054841307"')),
        ("garbled value", CANNED_LIBERTY.replace("0.0095885766", "0.0O95885766")),
        ("missing sigma table", CANNED_LIBERTY.replace("ocv_sigma_cell_fall", "ocv_sigma_fall_transition")),
        ("no arc from A", CANNED_LIBERTY.replace('related_pin : "A"', 'related_pin : "B"')),
        ("exchanged template variables", CANNED_LIBERTY.replace(
            '"input_net_transition"', '"slew"').replace(
            '"total_output_net_capacitance"', '"input_net_transition"').replace(
            '"slew"', '"total_output_net_capacitance"')),
        ("separate early sigma", CANNED_LIBERTY.replace('sigma_type : "early_and_late"', 'sigma_type : "early"', 1)),
        ("falling index", arc_part.join((before_arc, after_arc.replace('index_1("0.08, 0.16")',
                                                                       'index_1("0.16, 0.08")', 1)))),
        ("time in ps", CANNED_LIBERTY.replace('time_unit : "1ns"', 'time_unit : "1ps"')),
        ("unbalanced braces", CANNED_LIBERTY.rstrip().rstrip("}")),
        ("empty file", ""),
    ]
    for name, text in liberty_refusals:
        test.check(f"Liberty with {name} fails", test.refused(read_arc, text, CELL, RELATED_PIN, OUTPUT_PIN, "canned liberty"))

    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(
        description="Run tcl/statistical_path.tcl in OpenSTA with the written library read last and with the "
                    "kit's read last, and compare the path's sigma with the written ocv_sigma_cell tables.")
    parser.add_argument("--self-test", action="store_true",
                        help="check the readers, the interpolation and the bounds without OpenSTA, then exit")
    arguments = parser.parse_args()
    if arguments.self_test:
        return self_test()
    return compare()


if __name__ == "__main__":
    sys.exit(main())
