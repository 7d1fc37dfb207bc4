#!/usr/bin/env python3
# Gate centres of a kit cell read from GDS by KLayout

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

from reference_tools import InputError, SelfTest

POLY = (66, 20)
DIFF = (65, 20)
NWELL = (64, 20)


# Read the layout and find the cell
def read_cell(gds, cell):
    if db is None:
        raise InputError(f"the klayout module is missing from {sys.executable}; run this with $PYTHON_EXE")
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{gds} is not a layout KLayout can read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"{gds} holds no cell {cell}")
    return layout, top


# Shapes of one layer, flattened and merged
def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# Gate regions: poly over transistor diffusion (tap is another layer)
def find_gates(layout, top):
    dbu = layout.dbu
    poly = flat_region(layout, top, POLY)
    diff = flat_region(layout, top, DIFF)
    nwell = flat_region(layout, top, NWELL)
    poly_outline = poly.edges()

    gates = []
    for polygon in (poly & diff).merged().each():
        gate = db.Region(polygon)
        box = polygon.bbox()

        # Source and drain edges are where the gate outline runs along the poly outline
        channel_edges = gate.edges() & poly_outline
        width = channel_edges.length() / 2 * dbu
        if width <= 0:
            raise InputError(f"{top.name}: the gate at {box} has no edge along the poly, so its width is unknown")
        length = polygon.area() * dbu * dbu / width
        well = "n" if not gate.overlapping(nwell).is_empty() else "p"
        gates.append({"x": round((box.left + box.right) / 2 * dbu, 6), "y": round((box.bottom + box.top) / 2 * dbu, 6),
                      "w_um": round(width, 6), "l_um": round(length, 6), "well": well})
    gates.sort(key=lambda gate: (gate["x"], gate["y"]))
    return gates


def write_gates(gds, cell, out):
    print(f"gds_gates: reading {gds}")
    layout, top = read_cell(gds, cell)
    gates = find_gates(layout, top)
    print(f"gds_gates: {cell} has {len(gates)} gates")
    for gate in gates:
        print(f"  ({gate['x']:.4f}, {gate['y']:.4f}) um, W {gate['w_um']:g} um, L {gate['l_um']:g} um, {gate['well']} well")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({"cell": cell, "unit": "um", "source": str(gds), "gates": gates}, indent=1) + "\n")
    print(f"gds_gates: wrote {out}")
    return gates


# Self-test layouts
def make_gds(path, cell, rectangles):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), (left, bottom, right, top_edge) in rectangles:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, top_edge))
    layout.write(str(path))


def self_test():
    if db is None:
        print(f"self-test: the klayout module is missing from {sys.executable}; run this with $PYTHON_EXE")
        return 1
    test = SelfTest(InputError)
    script = Path(__file__).resolve()

    def gates_of(path, cell):
        return find_gates(*read_cell(path, cell))

    def close(gate, x, y, w, l, well):
        values = (gate["x"], gate["y"], gate["w_um"], gate["l_um"])
        return all(abs(a - b) < 1e-9 for a, b in zip(values, (x, y, w, l))) and gate["well"] == well

    with tempfile.TemporaryDirectory(prefix="gds_gates_") as folder:
        folder = Path(folder)

        # A vertical poly across diffusion, and across a tap that makes no gate
        one = folder / "one.gds"
        make_gds(one, "one", [(POLY, (1000, -200, 1150, 2600)), (DIFF, (700, 0, 1500, 1300)),
                              ((65, 44), (700, 1800, 1500, 2200))])
        gates = gates_of(one, "one")
        print(f"  one gate: {gates}")
        test.check("a gate at known coordinates", len(gates) == 1 and close(gates[0], 1.075, 0.65, 1.3, 0.15, "p"))

        # A horizontal poly in nwell and a vertical one outside, written in both orders
        vertical = [(POLY, (400, -200, 550, 620)), (DIFF, (100, 0, 900, 420))]
        horizontal = [(NWELL, (2000, 1000, 4000, 3000)), (POLY, (2300, 2000, 3600, 2150)), (DIFF, (2500, 1500, 3500, 2600))]
        expected = [(0.475, 0.21, 0.42, 0.15, "p"), (3.0, 2.075, 1.0, 0.15, "n")]
        for label, rectangles in (("vertical first", vertical + horizontal), ("horizontal first", horizontal + vertical)):
            path = folder / f"{label.replace(' ', '_')}.gds"
            make_gds(path, "two", rectangles)
            gates = gates_of(path, "two")
            print(f"  {label}: {gates}")
            test.check(f"two gates at unequal positions, {label}",
                       len(gates) == 2 and all(close(gate, *want) for gate, want in zip(gates, expected)))

        # The command writes its JSON
        out = folder / "written" / "gates.json"
        result = subprocess.run([sys.executable, str(script), "--gds", str(one), "--cell", "one", "--out", str(out)],
                                capture_output=True, text=True)
        written = json.loads(out.read_text()) if out.is_file() else {}
        test.check("the command writes the gates",
                   result.returncode == 0 and written.get("cell") == "one" and written.get("unit") == "um"
                   and written.get("source") == str(one) and len(written.get("gates", [])) == 1)

        # Refused inputs, each through the command too
        garbled = folder / "garbled.gds"
        garbled.write_bytes(b"this is not a GDS stream\n" * 4)
        truncated = folder / "truncated.gds"
        truncated.write_bytes(one.read_bytes()[:one.stat().st_size // 2])
        for label, gds, cell in (("a missing file", folder / "missing.gds", "one"),
                                 ("a garbled file", garbled, "one"),
                                 ("a truncated file", truncated, "one"),
                                 ("a missing cell", one, "nokit_cell")):
            refused = test.refused(read_cell, gds, cell)
            result = subprocess.run([sys.executable, str(script), "--gds", str(gds), "--cell", cell,
                                     "--out", str(folder / "refused.json")], capture_output=True, text=True)
            named = str(gds) in result.stdout and (cell in result.stdout or label != "a missing cell")
            print(f"  exit {result.returncode}: {result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ''}")
            test.check(f"{label} is refused and named", refused and result.returncode != 0 and named
                       and not (folder / "refused.json").exists())
    return test.finish()


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Write the centre, W, L and well of every gate (poly over diffusion) "
                                                 "of one GDS cell, flattened, in um.")
    parser.add_argument("--gds")
    parser.add_argument("--cell")
    parser.add_argument("--out")
    parser.add_argument("--self-test", action="store_true")
    arguments = parser.parse_args()
    if arguments.self_test:
        return self_test()
    if not (arguments.gds and arguments.cell and arguments.out):
        parser.error("--gds, --cell and --out are required")
    try:
        write_gates(arguments.gds, arguments.cell, arguments.out)
    except InputError as error:
        print(f"gds_gates: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
