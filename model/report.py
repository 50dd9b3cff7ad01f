"""Error budget at every corner"""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]

# Rows: label, unit and how to read each from a corner's budget
ROWS = [
    ("settling, model", "ns", lambda b: b["settle_model_ns"]),
    ("settling, transistors", "ns", lambda b: b["settle_transistor_ns"]),
    ("model error", "%", lambda b: b["settle_error_pct"]),
    ("settling, one slew rate and mid-rail loop", "ns", lambda b: b["settle_single_rate_ns"]),
    ("GBW at 1.3 V", "MHz", lambda b: b["final_ugf_mhz"]),
    ("phase margin at 1.3 V", "deg", lambda b: b["final_phase_margin_deg"]),
    ("Miller integrator at 1.3 V", "MHz", lambda b: b["miller_integrator_mhz"]),
    ("slew rate up, mid-rail", "V/us", lambda b: b["slew_rise_v_per_us"]),
    ("slew rate down, mid-rail", "V/us", lambda b: b["slew_fall_v_per_us"]),
    ("slew time 0.3 V to 1.3 V", "ns", lambda b: b["slew_time_ns"]),
    ("Miller capacitance, mid-rail", "pF", lambda b: b["miller_cap_pf"]),
    ("charge of the input step", "pC", lambda b: b["step_charge_pc"]),
    ("systematic offset, mid-rail", "mV", lambda b: b["offset_mid_mv"]),
    ("gain error at 0.1 V", "mV", lambda b: b["gain_error_mv"]["100"]),
    ("gain error at 1.3 V", "mV", lambda b: b["gain_error_mv"]["1300"]),
    ("gain error at VDD-0.1 V", "mV", lambda b: b["gain_error_mv"][str(round(b["vdd"] * 1000) - 100)]),
    ("supply rejection, 10 kHz", "dB", lambda b: b["ripple_rejection_db"]["10k"]),
    ("supply rejection, 500 kHz", "dB", lambda b: b["ripple_rejection_db"]["500k"]),
    ("output within 1 mV, from", "V", lambda b: b["swing_low_v"]),
    ("output within 1 mV, to", "V", lambda b: b["swing_high_v"]),
    ("output noise, 1 kHz to 10 MHz", "uV", lambda b: b["noise_uv"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.report", description="Error budget of the model bench's runs.")
    parser.add_argument("runs", help="folder with one run folder per corner, each holding budget.json")
    arguments = parser.parse_args(argv)

    budgets = {}
    for corner in CORNERS:
        path = Path(arguments.runs) / corner / "budget.json"
        try:
            budgets[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            print(f"model.report: error: {path}: {error}", file=sys.stderr)
            return 1

    width = max(len(label) + len(unit) + 3 for label, unit, _ in ROWS)
    print(f"{'figure':<{width}}" + "".join(f"{corner:>10}" for corner in CORNERS))
    for label, unit, read in ROWS:
        try:
            values = [read(budgets[corner]) for corner in CORNERS]
        except KeyError as error:
            print(f"model.report: error: budget has no {error} for '{label}'", file=sys.stderr)
            return 1
        print(f"{label + ' (' + unit + ')':<{width}}" + "".join(f"{value:>10.4g}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
