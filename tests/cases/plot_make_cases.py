#!/usr/bin/env python3
# Synthetic inputs for the plot_shares.py self-test

import copy
import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "lpflow_isobufsrc_1"
SLEWS_NS = [0.01, 0.16, 1.5]
LOADS_PF = [0.0005, 0.011, 0.033, 0.068]
MIDDLE = (1, 2)
CORNER = (2, 3)

DEVICES = [
    ("X0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, "a_74_47", "a_74_47 pull-up of the output stage (X), in series with X2"),
    ("X1", "sky130_fd_pr__pfet_01v8_hvt", 0.42, "A", "A pull-up of the input inverter (A to a_74_47)"),
    ("X2", "sky130_fd_pr__pfet_01v8_hvt", 1.0, "SLEEP", "SLEEP header of the output stage, in series with X0"),
    ("X3", "sky130_fd_pr__nfet_01v8", 0.65, "SLEEP", "SLEEP pull-down of the output stage (X)"),
    ("X4", "sky130_fd_pr__nfet_01v8", 0.42, "A", "A pull-down of the input inverter (A to a_74_47)"),
    ("X5", "sky130_fd_pr__nfet_01v8", 0.65, "a_74_47", "a_74_47 pull-down of the output stage (X)"),
]


# Shares that move from the middle profile to the corner profile across the grid
def shares(middle, corner, order):
    weights = {}
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            blend = min(1.0, (row + column) / (MIDDLE[0] + MIDDLE[1])) if (row, column) != CORNER else None
            for device in order:
                value = corner[device] if blend is None else (1 - blend) * 0.5 * (middle[device] + corner[device]) + blend * middle[device]
                weights.setdefault(device, [[0.0] * len(LOADS_PF) for _ in SLEWS_NS])[row][column] = round(value, 6)

            # Close each point to exactly 1 through its greatest share, so no share turns negative
            greatest = max(order, key=lambda device: weights[device][row][column])
            rest = math.fsum(weights[device][row][column] for device in order if device != greatest)
            weights[greatest][row][column] = 1 - rest
    return {device: weights[device] for device in order}


def sigma(base_ns, slope_ns):
    return [[round(base_ns + slope_ns * (slew + 20 * load), 9) for load in LOADS_PF] for slew in SLEWS_NS]


def edge(delay_middle, delay_corner, order, delay_base, transition_base):
    transition_middle = {device: delay_corner[device] for device in order}
    return {
        "delay_sigma_ns": sigma(delay_base, 0.004),
        "transition_sigma_ns": sigma(transition_base, 0.006),
        "delay_shares": shares(delay_middle, delay_corner, order),
        "transition_shares": shares(transition_middle, delay_corner, order),
        "delay_top_device": max(order, key=lambda device: delay_middle[device]),
        "transition_top_device": max(order, key=lambda device: delay_corner[device]),
    }


def good():
    names = [device[0] for device in DEVICES]
    rise = edge({"X0": 0.30, "X1": 0.01, "X2": 0.20, "X3": 0.0, "X4": 0.48, "X5": 0.01},
                {"X0": 0.55, "X1": 0.0, "X2": 0.40, "X3": 0.0, "X4": 0.04, "X5": 0.01}, names, 0.004, 0.003)
    fall = edge({"X0": 0.0, "X1": 0.52, "X2": 0.0, "X3": 0.01, "X4": 0.02, "X5": 0.45},
                {"X0": 0.0, "X1": 0.10, "X2": 0.0, "X3": 0.02, "X4": 0.01, "X5": 0.87}, names[::-1], 0.003, 0.002)
    sleep = edge({"X0": 0.0, "X1": 0.0, "X2": 0.0, "X3": 0.97, "X4": 0.0, "X5": 0.03},
                 {"X0": 0.0, "X1": 0.0, "X2": 0.0, "X3": 0.99, "X4": 0.0, "X5": 0.01}, names, 0.002, 0.002)

    # Put one point just inside the sum tolerance
    rise["delay_shares"]["X4"][0][0] -= 5e-7

    # Give one point no variance
    sleep["transition_sigma_ns"][MIDDLE[0]][MIDDLE[1]] = 0.0
    for values in sleep["transition_shares"].values():
        values[MIDDLE[0]][MIDDLE[1]] = 0.0

    return {
        "cell": "sky130_fd_sc_hd__" + CELL, "corner": "tt", "profile": "kit_mismatch",
        "slew_ns": SLEWS_NS, "load_pf": LOADS_PF,
        "drawn_devices": [{"name": name, "instances": [name], "model": model, "w_um": width, "l_um": 0.15, "fingers": 1,
                           "gate": gate, "role": role} for name, model, width, gate, role in DEVICES],
        "arcs": [{"from": "A", "to": "X", "edges": {"rise": rise, "fall": fall}},
                 {"from": "SLEEP", "to": "X", "edges": {"fall": sleep}}],
    }


def write_sigma(case, sigma):
    path = HERE / case / CELL / "tt" / "sigma.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = sigma if isinstance(sigma, str) else json.dumps(sigma, indent=1) + "\n"
    path.write_text(text)


def main():
    base = good()
    write_sigma("plot_good", base)
    write_sigma("plot_garbled", (json.dumps(base, indent=1))[:3000])

    # Transpose one shares table
    case = copy.deepcopy(base)
    values = case["arcs"][0]["edges"]["rise"]["delay_shares"]["X3"]
    case["arcs"][0]["edges"]["rise"]["delay_shares"]["X3"] = [list(column) for column in zip(*values)]
    write_sigma("plot_shape", case)

    # Name a device absent from drawn_devices
    case = copy.deepcopy(base)
    fall = case["arcs"][0]["edges"]["fall"]
    for kind in ("delay_shares", "transition_shares"):
        fall[kind] = {("X9" if device == "X3" else device): values for device, values in fall[kind].items()}
    write_sigma("plot_unknown_device", case)

    # Push one sum just past the tolerance
    case = copy.deepcopy(base)
    case["arcs"][1]["edges"]["fall"]["delay_shares"]["X5"][MIDDLE[0]][MIDDLE[1]] += 2e-6
    write_sigma("plot_sum", case)

    case = copy.deepcopy(base)
    case["arcs"] = []
    write_sigma("plot_no_arcs", case)

    case = copy.deepcopy(base)
    case["cell"] = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
    write_sigma("plot_wrong_cell", case)

    # Place spec rows at the outer bin edges (0.70 and 1.30) and near 1
    rows = {"A_X_rise_delay_mid": (6.99, 10.0), "A_X_rise_delay_off": (7.0, 10.0), "A_X_rise_transition_mid": (9.8, 10.0),
            "A_X_fall_delay_mid": (10.2, 10.0), "A_X_fall_delay_off": (10.4, 10.0),
            "SLEEP_X_fall_delay_mid": (12.99, 10.0), "SLEEP_X_fall_delay_off": (13.0, 10.0)}
    model = {}
    figures = {}
    for name, (model_ps, monte_carlo_ps) in rows.items():
        row = f"{CELL}_tt_{name}"
        model[row] = {"load_ff": 33.0, "max_ps": model_ps * 1.25, "min_ps": model_ps * 0.8333, "sigma_ps": model_ps, "slew_ps": 160.0}
        figures["spec." + row] = monte_carlo_ps
    figures["liberty.cells"] = 2
    write = lambda name, value: (HERE / name).write_text(json.dumps(value, indent=1, sort_keys=True) + "\n")  # noqa: E731
    write("plot_model.json", model)
    write("plot_model_empty.json", {})
    write("plot_report.json", {"verdict": "PASS", "figures": figures})
    write("plot_report_missing_row.json", {"verdict": "PASS", "figures": {key: value for key, value in figures.items()
                                                                         if not key.endswith("A_X_rise_delay_mid")}})
    last = sorted(model)[-1]
    write("plot_report_zero.json", {"verdict": "PASS", "figures": {**figures, "spec." + last: 0.0}})
    (HERE / "plot_report_garbled.json").write_text(json.dumps({"figures": figures}, indent=1)[:200])

    # Write the scopes
    (HERE / "plot_scope.toml").write_text(f'cells = ["{CELL}"]\ncorners = ["tt"]\nprofile = "kit_mismatch"\n')
    (HERE / "plot_scope_missing.toml").write_text(f'cells = ["{CELL}"]\ncorners = ["tt", "ss"]\nprofile = "kit_mismatch"\n')
    (HERE / "plot_scope_garbled.toml").write_text(f'cells = ["{CELL}"\ncorners = ["tt"]\n')
    print("plot cases written")


if __name__ == "__main__":
    main()
