#!/usr/bin/env python3
# Kit median report from signoff's reference tables

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

LIMIT_PCT = 10.0
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# A latch's setup, hold and pulse width: signoff's reference check leaves them out of the median, and so does this report
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
LIBRARY_PREFIX = "sky130_fd_sc_hd__"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class InputError(Exception):
    pass


# Read one corner's reference table
def read_entries(path, constraints=None):
    if not path.is_file():
        raise InputError(f"{path} not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise InputError(f"{path}: header {reader.fieldnames} is not {','.join(COLUMNS)}")
        entries = []
        for line, row in enumerate(reader, start=2):
            if row["table"] in CONSTRAINT_TABLES:
                if constraints is not None:
                    constraints.append((row["cell"], row["timing_type"], row["table"]))
                continue
            if row["table"] not in DELAY_TABLES + TRANSITION_TABLES:
                raise InputError(f"{path}:{line}: table {row['table']!r} is neither a delay nor a transition")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise InputError(f"{path}:{line}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise InputError(f"{path}:{line}: own_ps {own} and kit_ps {kit} must be finite, kit_ps not zero")
            if not row["timing_type"]:
                raise InputError(f"{path}:{line}: the timing_type is empty")
            entries.append((row["cell"], row["table"], (own - kit) / abs(kit) * 100, row["timing_type"]))
    if not entries:
        raise InputError(f"{path} holds no entries")
    return entries


# Median of the unsigned errors and of the signed ones
def medians(errors):
    return statistics.median(abs(value) for value in errors), statistics.median(errors)


def summarise(entries):
    cells = {}
    for cell, table, error, _ in entries:
        cells.setdefault(cell, {"delay": [], "transition": []})["delay" if table in DELAY_TABLES else "transition"].append(error)
    return cells


# Each timing type of a cell that has more than one, such as a latch's combinational data arc and its enable's
# rising_edge arc, by name and its entries
def timing_types(entries, cell):
    types = {}
    for name, table, error, timing_type in entries:
        if name == cell:
            types.setdefault(timing_type, {"delay": [], "transition": []})["delay" if table in DELAY_TABLES else "transition"].append(error)
    return types if len(types) > 1 else {}


def row(name, delay, transition):
    every = delay + transition
    unsigned, signed = medians(every)
    parts = [name, str(len(every))]
    for group in (delay, transition):
        parts.append(f"{medians(group)[0]:.2f}%" if group else "none")
    parts += [f"{unsigned:.2f}%", f"{signed:+.2f}%"]
    return "| " + " | ".join(parts) + " |", unsigned


def write_report(csv_paths, run, out, subsets=()):
    lines = [
        "# Kit median",
        "",
        f"Made by `python3 scripts/kit_median_report.py`. Each written cell's own ngspice tables against the kit's, over "
        f"every entry that signoff's reference check compares (models/reference.CORNER.csv of {run}). The error of an entry is (own - kit) / kit. The reference "
        f"check judges the median of its absolute value over the whole library of a corner, at most {LIMIT_PCT:g}%; "
        f"the cells' own medians are given beside it, delays (cell_rise, cell_fall) and transitions apart. The signed "
        f"median shows whether ngspice is slower (positive) or faster than the kit's tables.",
    ]
    over = []
    for corner, path in csv_paths:
        constraints = []
        entries = read_entries(path, constraints)
        cells = summarise(entries)
        lines += ["", f"## {corner}", "",
                  "| Cell | Entries | Delays, median | Transitions, median | All, median | All, signed median |",
                  "|---|---|---|---|---|---|"]
        for cell in sorted(cells):
            text, unsigned = row(cell.replace(LIBRARY_PREFIX, ""), cells[cell]["delay"], cells[cell]["transition"])
            lines.append(text)
            for timing_type, groups in sorted(timing_types(entries, cell).items()):
                lines.append(row(f"{cell.replace(LIBRARY_PREFIX, '')}, {timing_type} arcs", groups["delay"], groups["transition"])[0])
            if unsigned > LIMIT_PCT:
                over.append((corner, cell, unsigned))
        every_delay = [error for cell in cells.values() for error in cell["delay"]]
        every_transition = [error for cell in cells.values() for error in cell["transition"]]
        text, library = row("library", every_delay, every_transition)
        lines.append(text.replace("| library |", "| **library** |"))
        lines += ["", f"The library's median is {library:.2f}%, "
                      f"{'within' if library <= LIMIT_PCT else 'above'} the {LIMIT_PCT:g}% limit."]
        if constraints:
            kinds = sorted({timing_type for _, timing_type, _ in constraints})
            lines.append(f"The {len(constraints)} constraint entries of the table ({', '.join(kinds)}) are left out of every median "
                         f"here, as signoff's reference check leaves them out, because setup, hold and pulse width are defined "
                         f"differently from one characteriser to another.")
        # Libraries of fewer cells, such as a scope's sample, from the same entries
        for label, names in subsets:
            chosen = [error for cell, _, error, _ in entries if cell.replace(LIBRARY_PREFIX, "") in names]
            missing = [name for name in names if LIBRARY_PREFIX + name not in cells]
            if missing:
                raise InputError(f"{label}: {', '.join(missing)} has no entries at {corner}")
            value = medians(chosen)[0]
            lines.append(f"The library of {label} ({', '.join(names)}) has a median of {value:.2f}% over {len(chosen)} "
                         f"entries, {'within' if value <= LIMIT_PCT else 'above'} the limit.")
    lines += [""]
    if over:
        lines.append("Cells whose own median is above the limit (each stays in the library while the library's median "
                     "meets it):")
        lines.append("")
        lines += [f"- {cell.replace(LIBRARY_PREFIX, '')} at {corner}: {value:.2f}%" for corner, cell, value in over]
    else:
        lines.append(f"Every cell's own median is within {LIMIT_PCT:g}%.")
    lines.append("")
    out.write_text("\n".join(lines))
    print(f"kit median: wrote {out}")


# Check the reader and the medians
def self_test(folder):
    passed = failed = 0

    def check(label, condition):
        nonlocal passed, failed
        print(f"self-test {label}: {'pass' if condition else 'FAIL'}")
        passed, failed = passed + bool(condition), failed + (not condition)

    header = ",".join(COLUMNS) + "\n"
    good = folder / "good.csv"
    # Errors +10%, -20%, +5% and +30%: unsigned median 15%, signed median +7.5%
    good.write_text(header + "c_1,A-X,combinational,cell_rise,0 0,110,100\n"
                             "c_1,A-X,combinational,cell_fall,0 0,80,100\n"
                             "c_1,A-X,combinational,rise_transition,0 0,105,100\n"
                             "c_2,A-X,combinational,fall_transition,0 0,130,100\n")
    entries = read_entries(good)
    unsigned, signed = medians([error for _, _, error, _ in entries])
    check("unsigned median of +10, -20, +5 and +30% is 15%", math.isclose(unsigned, 15.0))
    check("signed median of the same is +7.5%", math.isclose(signed, 7.5))
    cells = summarise(entries)
    check("c_1 has two delays and one transition", len(cells["c_1"]["delay"]) == 2 and len(cells["c_1"]["transition"]) == 1)
    check("a cell of one timing type gets no rows by type", timing_types(entries, "c_1") == {})

    # A latch: its data arc is combinational and its enable's arc rising_edge, so each gets a row of its own
    latch = folder / "latch.csv"
    latch.write_text(header + "l_1,D-Q@SLEEP_B,combinational,cell_rise,0 0,104,100\n"
                              "l_1,D-Q@SLEEP_B,combinational,rise_transition,0 0,108,100\n"
                              "l_1,SLEEP_B-Q,rising_edge,cell_rise,0 0,97,100\n"
                              "l_1,SLEEP_B-Q,rising_edge,cell_fall,0 0,102,100\n"
                              "c_2,A-X,combinational,cell_rise,0 0,110,100\n")
    types = timing_types(read_entries(latch), "l_1")
    check("the latch's entries split by timing type", sorted(types) == ["combinational", "rising_edge"]
          and types["rising_edge"]["delay"] == [-3.0, 2.0] and types["combinational"]["transition"] == [8.0])
    report = folder / "latch.md"
    write_report([("tt", latch)], "the self-test", report)
    text = report.read_text()
    check("the report gives the latch's rising_edge arcs a row with their median of 2.5%",
          "| l_1, rising_edge arcs | 2 | 2.50% | none | 2.50% | -0.50% |" in text)
    check("the report gives the latch's combinational arcs a row", "| l_1, combinational arcs | 2 | 4.00% | 8.00% | 6.00% | +6.00% |" in text)
    check("the other cell has no rows by type", "c_2, " not in text)

    # Setup and hold rows are counted apart and never enter a median, as in signoff's reference check
    constrained = folder / "constrained.csv"
    constrained.write_text(header + "l_1,D-Q@SLEEP_B,combinational,cell_rise,0 0,104,100\n"
                                    "l_1,D@SLEEP_B,setup_falling,rise_constraint,0 0,300,100\n"
                                    "l_1,D@SLEEP_B,hold_falling,fall_constraint,0 0,10,100\n")
    left_out = []
    kept = read_entries(constrained, left_out)
    check("constraint rows stay out of the entries", [error for _, _, error, _ in kept] == [4.0])
    check("constraint rows are counted with their timing types",
          sorted(kind for _, kind, _ in left_out) == ["hold_falling", "setup_falling"])
    write_report([("tt", constrained)], "the self-test", report)
    check("the report says how many constraint entries it left out", "The 2 constraint entries" in report.read_text())

    for label, text in [("a missing column", "cell,arc,table,index,own_ps,kit_ps\n"),
                        ("an empty timing type", header + "c_1,A-X,,cell_rise,0 0,100,90\n"),
                        ("a value that is not a number", header + "c_1,A-X,combinational,cell_rise,0 0,fast,100\n"),
                        ("a kit value of zero", header + "c_1,A-X,combinational,cell_rise,0 0,100,0\n"),
                        ("an unknown table", header + "c_1,A-X,combinational,cell_power,0 0,100,90\n"),
                        ("no entries", header)]:
        broken = folder / "broken.csv"
        broken.write_text(text)
        try:
            read_entries(broken)
            check(f"{label} is refused", False)
        except InputError as error:
            print(f"  refused: {error}")
            check(f"{label} is refused", True)
    try:
        read_entries(folder / "absent.csv")
        check("a missing file is refused", False)
    except InputError:
        check("a missing file is refused", True)
    print(f"self-test: {passed} of {passed + failed} checks pass")
    return 1 if failed else 0


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Write reports/kit-median.md from signoff's reference tables.")
    parser.add_argument("--csv", nargs="*", default=[], metavar="CORNER=PATH", help="models/reference.CORNER.csv of a run")
    parser.add_argument("--run", help="the run that made the tables, e.g. 'signoff run on commit abc1234, full scope'")
    parser.add_argument("--out", type=Path, default=Path("reports/kit-median.md"))
    parser.add_argument("--subset", nargs="*", default=[], metavar="LABEL=CELL,CELL",
                        help="a library of fewer cells whose median is given too, e.g. 'the CI scope=lpflow_isobufsrc_1,...'")
    parser.add_argument("--self-test", action="store_true", help="check the reader and the medians, then exit")
    arguments = parser.parse_args()
    if arguments.self_test:
        import tempfile
        with tempfile.TemporaryDirectory(prefix="kit_median_") as folder:
            return self_test(Path(folder))
    if not arguments.csv or not arguments.run:
        parser.error("--csv and --run are needed")
    try:
        pairs = []
        for item in arguments.csv:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise InputError(f"--csv {item!r} is not CORNER=PATH")
            pairs.append((corner, Path(path)))
        subsets = []
        for item in arguments.subset:
            label, _, names = item.partition("=")
            if not label or not names:
                raise InputError(f"--subset {item!r} is not LABEL=CELL,CELL")
            subsets.append((label, names.split(",")))
        write_report(pairs, arguments.run, arguments.out, subsets)
    except InputError as error:
        print(f"kit median: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
