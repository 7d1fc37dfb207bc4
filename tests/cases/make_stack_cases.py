#!/usr/bin/env python3
# Synthetic stack sweeps for the fit tests

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
CAPACITANCE_F = 10e-15
DRIVE_IDSAT_A = 100e-6
REFERENCE_DELAY_S = 300e-12
WIDTHS_UM = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 1.00]
SERIES_PER_UM_A = 130e-6
HELD_OUT = (2, 5)


# Build one sweep from known factors
def sweep(series_factor, drive_factor, load_factor, slope, intercept):
    def equation(series):
        return 1 / (series_factor * series) + 1 / (drive_factor * DRIVE_IDSAT_A)

    reference = equation(SERIES_PER_UM_A * WIDTHS_UM[-1])
    points = []
    for index, width in enumerate(WIDTHS_UM):
        series = SERIES_PER_UM_A * width
        ratio_equation = equation(series) / reference
        ratio = slope * ratio_equation + intercept
        scale = slope * ratio_equation / ratio
        total = series_factor * series + drive_factor * DRIVE_IDSAT_A
        points.append({
            "w_um": width,
            "series_idsat_a": series,
            "drive_idsat_a": DRIVE_IDSAT_A,
            "delay_s": REFERENCE_DELAY_S * ratio,
            "a_series_per_a": -scale * drive_factor * DRIVE_IDSAT_A / total / series,
            "a_drive_per_a": -scale * series_factor * series / total / DRIVE_IDSAT_A,
            "a_load_per_f": 1 / (load_factor * CAPACITANCE_F),
            "held_out": index in HELD_OUT,
        })
    return {
        "generated_by": "tests/cases/make_stack_cases.py",
        "factors": {"series_over_drive": series_factor / drive_factor, "load": load_factor,
                    "ratio_slope": slope, "ratio_intercept": intercept},
        "reference_w_um": WIDTHS_UM[-1],
        "capacitance_f": CAPACITANCE_F,
        "sweep": points,
    }


# Write both orders of the current factors. Every ratio is taken against the reference width, so a line that
# the model follows exactly passes through 1 there and its slope and intercept sum to 1.
def main():
    cases = {
        "stack_fit_series_strong.json": sweep(1.5, 1.0, 2.7, 2.50, -1.50),
        "stack_fit_drive_strong.json": sweep(1.0, 1.5, 4.0, 1.45, -0.45),
    }

    # Damage copies for the reader's refusals
    missing = json.loads(json.dumps(cases["stack_fit_series_strong.json"]))
    del missing["sweep"][3]["a_drive_per_a"]
    cases["stack_fit_missing_field.json"] = missing
    garbled = json.loads(json.dumps(cases["stack_fit_series_strong.json"]))
    garbled["sweep"][4]["delay_s"] = "3.1e-10 s"
    cases["stack_fit_garbled.json"] = garbled

    for name, case in cases.items():
        (HERE / name).write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
