#!/usr/bin/python3
# Device share and sigma ratio plots
import argparse
import contextlib
import io
import json
import math
import re
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from sigma_ratio_report import RatioInputError, ratio_bin, ratio_bins, read_rows  # noqa: E402

CASES = ROOT / "tests" / "cases"
PREFIX = "sky130_fd_sc_hd__"
SHARE_TOLERANCE = 1e-6
KINDS = ("delay", "transition")
EDGE_NAMES = ("rise", "fall")
DPI = 100


class InputError(Exception):
    pass


def fail(path, message):
    raise InputError(f"{path}: {message}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(path, f"cannot read it ({error.strerror})")
    try:
        return json.loads(text, parse_constant=reject_constant)
    except ValueError as error:
        fail(path, f"not valid JSON ({error})")


def read_scope(path):
    try:
        scope = tomllib.loads(Path(path).read_text())
    except OSError as error:
        fail(path, f"cannot read it ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not valid TOML ({error})")
    for key in ("cells", "corners"):
        names = scope.get(key)
        if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
            fail(path, f"{key} must be a list of names")
    return scope["cells"], scope["corners"]


# Shares file checks

def axis_values(path, sigma, key):
    values = sigma.get(key)
    if not isinstance(values, list) or not values or not all(is_number(value) and value >= 0 for value in values):
        fail(path, f"{key} must be a list of numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        fail(path, f"{key} is not increasing")
    return values


def table(path, where, value, rows, columns):
    if not (isinstance(value, list) and len(value) == rows
            and all(isinstance(row, list) and len(row) == columns for row in value)):
        fail(path, f"{where} is not a {rows} x {columns} table (slew_ns by load_pf)")
    for row in value:
        for entry in row:
            if not is_number(entry) or entry < 0:
                fail(path, f"{where} holds {entry!r}, which is not a number of at least 0")
    return value


def check_kind(path, where, edge, kind, slews, loads, roles):
    sigma = table(path, f"{where} {kind}_sigma_ns", edge.get(f"{kind}_sigma_ns"), len(slews), len(loads))
    shares = edge.get(f"{kind}_shares")
    if not isinstance(shares, dict) or not shares:
        fail(path, f"{where} has no {kind}_shares")
    for device, values in shares.items():
        if device not in roles:
            fail(path, f"{where} {kind}_shares names {device}, which is not in drawn_devices")
        table(path, f"{where} {kind}_shares of {device}", values, len(slews), len(loads))

    # Check that every point sums to 1, or to 0 where the sigma is 0
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            total = math.fsum(values[row][column] for values in shares.values())
            point = f"slew {slew:g} ns, load {load:g} pF"
            if sigma[row][column] == 0:
                if total != 0:
                    fail(path, f"{where} {kind} shares at {point} sum to {total!r} where the sigma is 0")
            elif abs(total - 1) > SHARE_TOLERANCE:
                fail(path, f"{where} {kind} shares at {point} sum to {total!r}, not 1 within {SHARE_TOLERANCE:g}")
    return {"sigma_ns": sigma, "shares": shares}


def read_sigma(path, cell, corner):
    sigma = read_json(path)
    if not isinstance(sigma, dict):
        fail(path, "not a JSON object")
    if sigma.get("cell") != PREFIX + cell:
        fail(path, f"cell is {sigma.get('cell')!r}, expected {PREFIX + cell}")
    if sigma.get("corner") != corner:
        fail(path, f"corner is {sigma.get('corner')!r}, expected {corner}")
    slews = axis_values(path, sigma, "slew_ns")
    loads = axis_values(path, sigma, "load_pf")

    # Read the drawn devices and their roles
    devices = sigma.get("drawn_devices")
    if not isinstance(devices, list) or not devices:
        fail(path, "drawn_devices is missing or empty")
    roles = {}
    for device in devices:
        if not isinstance(device, dict) or not isinstance(device.get("name"), str) or not isinstance(device.get("role"), str):
            fail(path, f"drawn_devices entry {device!r} needs a name and a role")
        if device["name"] in roles:
            fail(path, f"drawn_devices names {device['name']} twice")
        variables = device.get("variables", ["delvto"])
        if not isinstance(variables, list) or not variables or not all(isinstance(name, str) and name for name in variables):
            fail(path, f"drawn_devices entry {device['name']} has variables {variables!r}, not a list of names")
        roles[device["name"]] = device["role"]
        # A device whose model card draws several parameters says so in its label
        if variables != ["delvto"]:
            roles[device["name"]] += f" (card: {', '.join(variables)})"

    # Check every arc and edge
    arcs = sigma.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        fail(path, "no arcs")
    plots = []
    for arc in arcs:
        if not isinstance(arc, dict) or not isinstance(arc.get("from"), str) or not isinstance(arc.get("to"), str):
            fail(path, f"arc {arc!r} needs from and to pins")
        edges = arc.get("edges")
        if not isinstance(edges, dict) or not edges:
            fail(path, f"arc {arc['from']} to {arc['to']} has no edges")
        for edge_name, edge in edges.items():
            where = f"arc {arc['from']} to {arc['to']} {edge_name}"
            if edge_name not in EDGE_NAMES or not isinstance(edge, dict):
                fail(path, f"{where} is not a rise or fall edge")
            kinds = {kind: check_kind(path, where, edge, kind, slews, loads, roles) for kind in KINDS}
            if set(kinds["delay"]["shares"]) != set(kinds["transition"]["shares"]):
                fail(path, f"{where} delay_shares and transition_shares name different devices")
            plots.append({"cell": cell, "corner": corner, "from": arc["from"], "to": arc["to"], "edge": edge_name,
                          "kinds": kinds, "roles": roles, "slews": slews, "loads": loads, "path": path})
    return plots


def read_all_sigma(scope_path, cells_folder):
    cells, corners = read_scope(scope_path)
    plots = []
    for cell in cells:
        for corner in corners:
            plots += read_sigma(Path(cells_folder) / cell / corner / "sigma.json", cell, corner)
    names = [file_name(plot) for plot in plots]
    for name in names:
        if names.count(name) > 1:
            fail(scope_path, f"two arcs would both write {name}")
    return plots


# Ranking and points

def rank(shares, row, column):
    return sorted(((values[row][column], device) for device, values in shares.items()),
                  key=lambda item: (-item[0], item[1]))


# Ranked shares at a point, or None where the sigma is 0
def ranked_point(plot, kind, row, column):
    if plot["kinds"][kind]["sigma_ns"][row][column] == 0:
        return None
    return rank(plot["kinds"][kind]["shares"], row, column)


def points(plot):
    rows, columns = len(plot["slews"]), len(plot["loads"])
    return [("middle point", rows // 2, columns // 2), ("greatest slew and load", rows - 1, columns - 1)]


def file_name(plot):
    return f"{plot['cell']}_{plot['corner']}_{plot['from']}_{plot['to']}_{plot['edge']}.png"


# Drawing

def save_small(figure, path):
    # Quantise to a palette because the full-colour PNG of a text-heavy figure is several times larger
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def footer(figure, text):
    width = int(figure.get_figwidth() * 16)
    figure.supxlabel(textwrap.fill(text, width), fontsize=7, x=0.01, ha="left")


def draw_panel(axis, plot, kind, label, row, column):
    sigma_ps = plot["kinds"][kind]["sigma_ns"][row][column] * 1000
    slew, load = plot["slews"][row], plot["loads"][column]
    axis.set_title(f"{kind.capitalize()}, {label}: slew {slew:g} ns, load {load:g} pF\n"
                   f"{kind} sigma {sigma_ps:.3f} ps", fontsize=9)
    ranked = ranked_point(plot, kind, row, column)
    if ranked is None:
        axis.text(0.5, 0.5, "no variance", ha="center", va="center", transform=axis.transAxes, fontsize=10)
        axis.set_xticks([])
        axis.set_yticks([])
        return

    positions = range(len(ranked))
    values = [share for share, _ in ranked]
    labels = [f"{device}  " + "\n".join(textwrap.wrap(plot["roles"][device], 46) or ["(no role)"])
              for _, device in ranked]
    axis.barh(positions, values, color=["#b2182b"] + ["#4a6fa5"] * (len(ranked) - 1))
    axis.set_yticks(list(positions), labels=labels, fontsize=7)
    axis.invert_yaxis()
    axis.set_xlim(0, 1.18)
    axis.set_xticks([0, 0.25, 0.5, 0.75, 1.0])
    axis.tick_params(axis="x", labelsize=7)
    axis.set_xlabel("share of the variance", fontsize=8)
    for position, value in zip(positions, values):
        text = "below 0.1%" if 0 < value < 0.0005 else f"{100 * value:.1f}%"
        axis.text(value + 0.01, position, text, va="center", fontsize=7)


def draw_shares(plot, folder, run):
    count = len(plot["kinds"]["delay"]["shares"])
    height = 1.4 + 2 * (0.9 + 0.36 * count)
    figure, axes = plt.subplots(2, 2, figsize=(13, height), layout="constrained")
    figure.suptitle(f"{PREFIX}{plot['cell']}, corner {plot['corner']}, arc {plot['from']} to {plot['to']}, "
                    f"output {plot['edge']}", fontsize=11)
    for kind_row, kind in enumerate(KINDS):
        for point_column, (label, row, column) in enumerate(points(plot)):
            draw_panel(axes[kind_row][point_column], plot, kind, label, row, column)
    footer(figure, f"Run: {run}. Read from {plot['path']}.")
    path = Path(folder) / file_name(plot)
    save_small(figure, path)
    return path


def ranking_note(plot):
    notes = []
    for kind in KINDS:
        for label, row, column in points(plot):
            ranked = ranked_point(plot, kind, row, column)
            if ranked is None:
                notes.append(f"{kind} {label} no variance")
            else:
                share, device = ranked[0]
                notes.append(f"{kind} {label} {device} {100 * share:.1f}%")
    return ", ".join(notes)


# Sigma ratio

def read_ratios(report_path, model_path):
    try:
        return [row[3] for row in read_rows(report_path, model_path)]
    except RatioInputError as error:
        raise InputError(str(error)) from None


def draw_ratios(ratios, folder, run, report_path, model_path):
    labels, counts = ratio_bins(ratios)
    figure, axis = plt.subplots(figsize=(10, 5.2), layout="constrained")
    positions = range(len(counts))
    axis.bar(positions, counts, color="#4a6fa5")
    axis.set_xticks(list(positions), labels=labels, rotation=45, ha="right", fontsize=8)
    axis.set_xlabel("model sigma / Monte Carlo sigma", fontsize=9)
    axis.set_ylabel("spec rows", fontsize=9)
    axis.yaxis.get_major_locator().set_params(integer=True)
    for position, count in zip(positions, counts):
        if count:
            axis.text(position, count, str(count), ha="center", va="bottom", fontsize=8)

    # Mark ratio 1 at the left side of the bin that holds it
    unity = ratio_bin(1.0) - 0.5
    axis.axvline(unity, color="#b2182b", linestyle="--", linewidth=1)
    axis.text(unity + 0.08, 0.97, "ratio 1", color="#b2182b", fontsize=8, va="top", transform=axis.get_xaxis_transform())
    axis.set_title("Model sigma over Monte Carlo sigma, every spec row", fontsize=11)

    ordered = sorted(ratios)
    footer(figure, f"{len(ratios)} spec rows, median ratio {ordered[len(ordered) // 2]:.3f}, least {ordered[0]:.3f}, "
                   f"greatest {ordered[-1]:.3f}. Run: {run}. Read from {report_path} and {model_path}.")
    path = Path(folder) / "sigma-ratio.png"
    save_small(figure, path)
    return path


# Whole run

def plot_all(args):
    # Read and check every input before any file is written
    plots = read_all_sigma(args.scope, args.cells) if args.only in (None, "shares") else []
    ratios = read_ratios(args.report, args.model) if args.only in (None, "ratio") else None

    # Draw into the output folder
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for plot in plots:
        path = draw_shares(plot, folder, args.run)
        print(f"plot-shares: wrote {path} ({ranking_note(plot)})", flush=True)
    if ratios is not None:
        path = draw_ratios(ratios, folder, args.run, args.report, args.model)
        print(f"plot-shares: wrote {path} ({len(ratios)} spec rows)", flush=True)
    print(f"plot-shares: {len(plots) + (ratios is not None)} plots in {folder}")


# Self-test on the synthetic cases

def self_test():
    passed = failed = 0

    def check(name, condition, detail=""):
        nonlocal passed, failed
        passed += bool(condition)
        failed += not condition
        print(f"{'PASS' if condition else 'FAIL'} {name}" + (f": {detail}" if detail and not condition else ""),
              flush=True)

    # Rank unequal shares in both key orders
    grid = lambda value: [[value]]  # noqa: E731
    for shares, top in (({"X1": grid(0.7), "X2": grid(0.3)}, "X1"), ({"X2": grid(0.3), "X1": grid(0.7)}, "X1"),
                        ({"X1": grid(0.3), "X2": grid(0.7)}, "X2"), ({"X2": grid(0.7), "X1": grid(0.3)}, "X2")):
        order = list(shares)
        check(f"rank {order[0]} {shares[order[0]][0][0]}, {order[1]} {shares[order[1]][0][0]} puts {top} first",
              rank(shares, 0, 0)[0][1] == top)

    # A card device's label names the parameters its card draws, and a garbled list is refused naming the file
    with tempfile.TemporaryDirectory() as folder:
        source = CASES / "plot_good" / "lpflow_isobufsrc_1" / "tt" / "sigma.json"
        sigma = json.loads(source.read_text())
        sigma["drawn_devices"][0]["variables"] = ["vth0", "voff", "toxe"]
        card_path = Path(folder) / "sigma.json"
        card_path.write_text(json.dumps(sigma))
        plots = read_sigma(card_path, "lpflow_isobufsrc_1", "tt")
        name, role = sigma["drawn_devices"][0]["name"], sigma["drawn_devices"][0]["role"]
        check("a card device's label names vth0, voff and toxe", plots[0]["roles"][name] == f"{role} (card: vth0, voff, toxe)",
              plots[0]["roles"][name])
        other = sigma["drawn_devices"][1]["name"]
        check("a delvto device's label is its role alone", plots[0]["roles"][other] == sigma["drawn_devices"][1]["role"])
        sigma["drawn_devices"][0]["variables"] = "vth0"
        card_path.write_text(json.dumps(sigma))
        try:
            read_sigma(card_path, "lpflow_isobufsrc_1", "tt")
            check("variables that are not a list are refused naming the file", False)
        except InputError as error:
            check("variables that are not a list are refused naming the file", str(card_path) in str(error), str(error))

    # Compare bins and counts with the Markdown report
    labels, counts = ratio_bins(read_ratios(CASES / "plot_report.json", CASES / "plot_model.json"))
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sigma_ratio_report.py"),
                                 "--report", str(CASES / "plot_report.json"), "--model", str(CASES / "plot_model.json"),
                                 "--out", f"{folder}/ratio.md", "--commit", "selftest"],
                                capture_output=True, text=True)
        markdown = Path(f"{folder}/ratio.md").read_text() if result.returncode == 0 else ""
    table_rows = re.findall(r"^\| ([a-z0-9. ]+) \| (\d+) \|", markdown, re.MULTILINE)
    check("sigma_ratio_report.py bins the ratio case", result.returncode == 0, result.stderr.strip())
    check("bins and counts match sigma_ratio_report.py", table_rows == [(label, str(count)) for label, count in zip(labels, counts)],
          f"{table_rows} against {list(zip(labels, counts))}")
    check("ratio 1 is marked beside the bin 1.00 to 1.05", labels[ratio_bin(1.0)] == "1.00 to 1.05", labels[ratio_bin(1.0)])
    check("ratio case has rows just either side of 0.70 and 1.30", counts[0] == 1 and counts[1] == 1 and counts[-1] == 1 and counts[-2] == 1,
          str(counts))

    def arguments(out, scope="plot_scope.toml", cells="plot_good", report="plot_report.json", model="plot_model.json"):
        return ["--scope", str(CASES / scope), "--cells", str(CASES / cells), "--report", str(CASES / report),
                "--model", str(CASES / model), "--out", str(out), "--run", "self-test"]

    def run(out, **change):
        return subprocess.run([sys.executable, str(Path(__file__).resolve())] + arguments(out, **change),
                              capture_output=True, text=True, timeout=300)

    # Run a failing case in this process to spare the matplotlib import of a new interpreter
    def run_here(out, **change):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            # A crash counts as a failed check, because only a clean refusal passes
            try:
                code = main(arguments(out, **change))
            except Exception as error:
                code = f"crash {error!r}"
                print(f"crash {error!r}", file=errors)
        return subprocess.CompletedProcess([], code, output.getvalue(), errors.getvalue())

    with tempfile.TemporaryDirectory() as folder:
        # Draw the good case
        out = Path(folder) / "good"
        result = run(out)
        check("good case runs", result.returncode == 0, result.stderr.strip())
        expected = {"lpflow_isobufsrc_1_tt_A_X_rise.png", "lpflow_isobufsrc_1_tt_A_X_fall.png",
                    "lpflow_isobufsrc_1_tt_SLEEP_X_fall.png", "sigma-ratio.png"}
        written = {path.name for path in out.glob("*.png")} if out.is_dir() else set()
        check("good case writes the four PNGs", written == expected, f"wrote {sorted(written)}")
        for name in sorted(written):
            data = (out / name).read_bytes()
            check(f"{name} is a PNG under 150 kB", data.startswith(b"\x89PNG") and 5_000 < len(data) < 150_000,
                  f"{len(data)} bytes")

        # Check the leaders, which the case stores after other devices
        for line in ("lpflow_isobufsrc_1_tt_A_X_rise.png (delay middle point X4 48.0%, delay greatest slew and load X0 55.0%",
                     "lpflow_isobufsrc_1_tt_A_X_fall.png (delay middle point X1 52.0%",
                     "transition middle point no variance"):
            check(f"good case reports {line}", line in result.stdout, result.stdout)

        # Expect each failing case to name its file and write nothing
        failing = [
            ("missing sigma.json", {"scope": "plot_scope_missing.toml"}, "plot_good/lpflow_isobufsrc_1/ss/sigma.json"),
            ("garbled sigma.json", {"cells": "plot_garbled"}, "plot_garbled/lpflow_isobufsrc_1/tt/sigma.json"),
            ("shares table of the wrong shape", {"cells": "plot_shape"}, "3 x 4 table"),
            ("device not in drawn_devices", {"cells": "plot_unknown_device"}, "X9, which is not in drawn_devices"),
            ("shares just past 1e-6 from 1", {"cells": "plot_sum"}, "not 1 within 1e-06"),
            ("no arcs", {"cells": "plot_no_arcs"}, "plot_no_arcs/lpflow_isobufsrc_1/tt/sigma.json: no arcs"),
            ("sigma.json of another cell", {"cells": "plot_wrong_cell"}, "expected sky130_fd_sc_hd__lpflow_isobufsrc_1"),
            ("garbled scope", {"scope": "plot_scope_garbled.toml"}, "plot_scope_garbled.toml: not valid TOML"),
            ("missing report.json", {"report": "plot_report_absent.json"}, "plot_report_absent.json: cannot read it"),
            ("garbled report.json", {"report": "plot_report_garbled.json"}, "plot_report_garbled.json: not valid JSON"),
            ("report.json without a row", {"report": "plot_report_missing_row.json"}, "no figure for row lpflow_isobufsrc_1_tt_A_X_rise_delay_mid"),
            ("Monte Carlo sigma of 0", {"report": "plot_report_zero.json"}, "Monte Carlo sigma of 0"),
            ("no spec rows", {"model": "plot_model_empty.json"}, "plot_model_empty.json: no spec rows"),
        ]
        for index, (name, change, message) in enumerate(failing):
            out = Path(folder) / f"failing{index}"
            result = (run if index == 0 else run_here)(out, **change)
            written = list(out.glob("*")) if out.exists() else []
            check(f"{name} fails", result.returncode != 0 and message in result.stderr and not written,
                  f"exit {result.returncode}, {len(written)} files, stderr {result.stderr.strip()!r}")

    print(f"plot-shares self-test: {passed} passed, {failed} failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot device shares of the sigma and the model over Monte Carlo sigma ratio")
    parser.add_argument("--scope", default="scopes/full.toml")
    parser.add_argument("--cells", default="build/cells", help="folder holding CELL/CORNER/sigma.json")
    parser.add_argument("--report", default="build/signoff/etch_sigma/report.json")
    parser.add_argument("--model", default="build/signoff/spec_model.json")
    parser.add_argument("--out", default="reports/plots")
    parser.add_argument("--run", help="the run the inputs came from, printed in every figure")
    parser.add_argument("--only", choices=["shares", "ratio"], help="draw only the share plots or only the ratio histogram")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args(argv)
    if args.self_test:
        return self_test()
    if not args.run:
        parser.error("--run must name the run the inputs came from")
    try:
        plot_all(args)
    except InputError as error:
        print(f"plot-shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
