#!/usr/bin/env python3
# Model sigma over Monte Carlo sigma for every spec row
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

RATIO_EDGES = [0.70 + 0.05 * k for k in range(13)]


class RatioInputError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RatioInputError(f"{path}: cannot read it ({error.strerror})") from None
    try:
        return json.loads(text, parse_constant=reject_constant)
    except ValueError as error:
        raise RatioInputError(f"{path}: not valid JSON ({error})") from None


# Pair each spec row with its Monte Carlo figure: (name, model sigma, Monte Carlo sigma, ratio, low, high) in ps
def read_rows(report_path, model_path):
    report = read_json(report_path)
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise RatioInputError(f"{report_path}: has no figures")
    figures = report["figures"]
    model = read_json(model_path)
    if not isinstance(model, dict):
        raise RatioInputError(f"{model_path}: not a JSON object")
    if not model:
        raise RatioInputError(f"{model_path}: no spec rows")
    rows = []
    for name, entry in sorted(model.items()):
        if not isinstance(entry, dict) or not all(is_number(entry.get(key)) for key in ("sigma_ps", "min_ps", "max_ps")):
            raise RatioInputError(f"{model_path}: row {name} lacks sigma_ps, min_ps or max_ps")
        if entry["sigma_ps"] < 0:
            raise RatioInputError(f"{model_path}: row {name} has a negative sigma")
        figure = figures.get("spec." + name)
        if figure is None:
            raise RatioInputError(f"{report_path}: no figure for row {name}")
        if not is_number(figure) or not figure > 0:
            raise RatioInputError(f"{report_path}: row {name} has a Monte Carlo sigma of {figure!r}")
        rows.append((name, entry["sigma_ps"], figure, entry["sigma_ps"] / figure, entry["min_ps"], entry["max_ps"]))
    return rows


def ratio_bin(ratio):
    return sum(ratio >= edge for edge in RATIO_EDGES)


# Count the ratios in each bin, with the bins' labels
def ratio_bins(ratios):
    counts = [0] * (len(RATIO_EDGES) + 1)
    for ratio in ratios:
        counts[ratio_bin(ratio)] += 1
    labels = ([f"below {RATIO_EDGES[0]:.2f}"]
              + [f"{low:.2f} to {high:.2f}" for low, high in zip(RATIO_EDGES, RATIO_EDGES[1:])]
              + [f"{RATIO_EDGES[-1]:.2f} and above"])
    return labels, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", default="build/signoff/etch_sigma/report.json")
    parser.add_argument("--model", default="build/signoff/spec_model.json")
    parser.add_argument("--out", default="reports/sigma-ratio.md")
    parser.add_argument("--command", default="build/cmake/etch-sigma run --scope scopes/ci.toml; signoff run signoff/etch_sigma.toml")
    parser.add_argument("--about", default="Each row is one spec row of build/signoff/spec.toml: the model's sigma, read from the written Liberty file, "
                        "over the sigma of 200 Monte Carlo samples that signoff ran with the kit's mismatch models.",
                        help="the sentence that says what a row is")
    parser.add_argument("--commit", help="commit of the run, when report.json comes from another checkout (default: this one's HEAD)")
    args = parser.parse_args()

    # Read both sides
    try:
        rows = read_rows(args.report, args.model)
    except RatioInputError as failure:
        sys.exit(f"sigma-ratio: {failure}")
    print(f"sigma-ratio: {len(rows)} rows")
    labels, counts = ratio_bins([row[3] for row in rows])

    # Write the report
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    lines = [
        "# Model sigma against Monte Carlo",
        "",
        f"Made by `python3 scripts/sigma_ratio_report.py` from report.json of `{args.command}` on commit {commit}. " + args.about,
        "",
        "| Ratio | Rows | |",
        "|---|---|---|",
    ]
    for label, count in zip(labels, counts):
        lines.append(f"| {label} | {count} | {'#' * count} |")
    lines += ["", "| Row | Model (ps) | Monte Carlo (ps) | Ratio | Bound (ps) |", "|---|---|---|---|---|"]
    for name, sigma, figure, ratio, low, high in rows:
        lines.append(f"| {name} | {sigma:.3f} | {figure:.3f} | {ratio:.3f} | {low:.3f} to {high:.3f} |")
    ratios = sorted(row[3] for row in rows)
    lines += ["", f"Median ratio {ratios[len(ratios) // 2]:.3f}, least {ratios[0]:.3f}, greatest {ratios[-1]:.3f}, over {len(rows)} rows."]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"sigma-ratio: wrote {args.out}")


if __name__ == "__main__":
    main()
