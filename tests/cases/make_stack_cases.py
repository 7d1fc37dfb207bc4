#!/usr/bin/env python3
# Synthetic stack sweeps for the fit tests

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
CAPACITANCE_F = 10e-15
DRIVE_IDSAT_A = 100e-6
PREFACTOR_S_A = 20e-12 * 1e-3
WIDTHS_UM = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 1.00]
SERIES_PER_UM_A = 130e-6
HELD_OUT = (2, 5)


# Build one sweep from known factors: T = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q)
def sweep(series_factor, drive_factor, exponent, fixed_s, load_factor):
    def point(series):
        rs, rd = 1 / (series_factor * series), 1 / (drive_factor * DRIVE_IDSAT_A)
        total = (rs ** exponent + rd ** exponent) ** (1 / exponent)
        delay = fixed_s + PREFACTOR_S_A * total
        series_share = rs ** exponent / (rs ** exponent + rd ** exponent)
        share = PREFACTOR_S_A * total / delay
        return delay, -share * series_share / series, -share * (1 - series_share) / DRIVE_IDSAT_A

    points = []
    for index, width in enumerate(WIDTHS_UM):
        series = SERIES_PER_UM_A * width
        delay, a_series, a_drive = point(series)
        points.append({
            "w_um": width,
            "series_idsat_a": series,
            "drive_idsat_a": DRIVE_IDSAT_A,
            "delay_s": delay,
            "a_series_per_a": a_series,
            "a_drive_per_a": a_drive,
            "a_load_per_f": 1 / (load_factor * CAPACITANCE_F),
            "held_out": index in HELD_OUT,
        })
    return {
        "generated_by": "tests/cases/make_stack_cases.py",
        "factors": {"series": series_factor, "drive": drive_factor, "exponent": exponent, "fixed_s": fixed_s,
                    "load": load_factor},
        "reference_w_um": WIDTHS_UM[-1],
        "capacitance_f": CAPACITANCE_F,
        "prefactor_s_a": PREFACTOR_S_A,
        "sweep": points,
    }


# Write both orders of the current factors, one with the thesis's sum of resistances and no fixed part
def main():
    cases = {
        "stack_fit_series_strong.json": sweep(1.5, 1.0, 1.2, 20e-12, 2.7),
        "stack_fit_drive_strong.json": sweep(0.7, 1.1, 1.0, 0.0, 4.0),
    }

    # Damage copies for the reader's refusals
    missing = json.loads(json.dumps(cases["stack_fit_series_strong.json"]))
    del missing["sweep"][3]["a_drive_per_a"]
    cases["stack_fit_missing_field.json"] = missing
    garbled = json.loads(json.dumps(cases["stack_fit_series_strong.json"]))
    garbled["sweep"][4]["delay_s"] = "3.1e-10 s"
    cases["stack_fit_garbled.json"] = garbled

    # Stack records as the stage writes them, one within the limit and one 5.1% off in a drive coefficient
    def record(a_drive_error, verdict):
        row = {"w_um": 1.625, "ratio_error": 0.003, "delay_error": -0.001, "delay_difference_s": -0.3e-12,
               "a_series_error": 0.002, "a_drive_error": a_drive_error, "a_load_error": 0.0007}
        return {"generated_by": "tests/cases/make_stack_cases.py", "cell": "nokit_buf_1", "corner": "tt",
                "stacks": [{"name": "X2+X0", "verdict": verdict, "misses": [] if verdict == "modelled" else ["a drive +5.1% at 1.625 um"],
                            "held_out": [row, dict(row, w_um=2.375, a_drive_error=0.01)]}]}

    cases["stack_record_modelled.json"] = record(0.049, "modelled")
    cases["stack_record_miss.json"] = record(0.051, "miss")
    cases["stack_record_false_verdict.json"] = record(0.051, "modelled")
    no_error = record(0.049, "modelled")
    del no_error["stacks"][0]["held_out"][1]["a_drive_error"]
    cases["stack_record_missing_field.json"] = no_error
    garbled_record = record(0.049, "modelled")
    garbled_record["stacks"][0]["held_out"][0]["delay_error"] = "0.1%"
    cases["stack_record_garbled.json"] = garbled_record
    unfitted = {"generated_by": "tests/cases/make_stack_cases.py", "cell": "nokit_buf_1", "corner": "ff",
                "stacks": [{"name": "X2+X0", "verdict": "miss", "held_out": [],
                            "misses": ["cannot be fitted: sweep point at 2.875 um: the delay must fall as either current rises"]}]}
    cases["stack_record_unfitted.json"] = unfitted
    cases["stack_record_empty.json"] = dict(unfitted, stacks=[dict(unfitted["stacks"][0], misses=[])])

    for name, case in cases.items():
        (HERE / name).write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
