#!/usr/bin/env python3
# Model sigma over Monte Carlo sigma for every spec row
import argparse
import json
import subprocess
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--report", default="build/signoff/etch_sigma/report.json")
parser.add_argument("--model", default="build/signoff/spec_model.json")
parser.add_argument("--out", default="reports/sigma-ratio.md")
parser.add_argument("--command", default="build/cmake/etch-sigma run --scope scopes/ci.toml; signoff run signoff/etch_sigma.toml")
parser.add_argument("--commit", help="commit of the run, when report.json comes from another checkout (default: this one's HEAD)")
args = parser.parse_args()

# Read both sides
try:
    figures = json.loads(Path(args.report).read_text())["figures"]
    model = json.loads(Path(args.model).read_text())
except (OSError, KeyError, json.JSONDecodeError) as failure:
    sys.exit(f"sigma-ratio: cannot read the inputs: {failure}")
if not model:
    sys.exit("sigma-ratio: no spec rows in " + args.model)

# Pair each row with its Monte Carlo figure
rows = []
for name, entry in sorted(model.items()):
    figure = figures.get("spec." + name)
    if figure is None:
        sys.exit(f"sigma-ratio: report.json has no figure for row {name}")
    if not figure > 0:
        sys.exit(f"sigma-ratio: row {name} has a Monte Carlo sigma of {figure}")
    rows.append((name, entry["sigma_ps"], figure, entry["sigma_ps"] / figure, entry["min_ps"], entry["max_ps"]))
print(f"sigma-ratio: {len(rows)} rows")

# Bin the ratios
edges = [0.70 + 0.05 * k for k in range(13)]
counts = [0] * (len(edges) + 1)
for row in rows:
    counts[sum(row[3] >= edge for edge in edges)] += 1
labels = [f"below {edges[0]:.2f}"] + [f"{low:.2f} to {high:.2f}" for low, high in zip(edges, edges[1:])] + [f"{edges[-1]:.2f} and above"]

commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
lines = [
    "# Model sigma against Monte Carlo",
    "",
    f"Made by `python3 scripts/sigma_ratio_report.py` from report.json of `{args.command}` on commit {commit}. "
    "Each row is one spec row of build/signoff/spec.toml: the model's sigma, read from the written Liberty file, "
    "over the sigma of 200 Monte Carlo samples that signoff ran with the kit's mismatch models.",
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
