#!/usr/bin/env python3
"""Table of the crossing runs' main figures, one column a crossing (make crossings)."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
CROSSINGS = ["ss_hot_low", "ff_cold_high", "ff_hot_low", "sf_low", "fs_low", "tt_rc_wcs", "tt_rc_bcs"]

DECISIONS = ["m5", "m1", "m0p2", "p0p2", "p1", "p5", "m0p2_after_p5", "p0p2_after_m5", "p8", "m8"]


# The comparator clears Y when IN is above REF, so Y is high for a negative input current.
def correct_decisions(f):
    return sum(int(f[f"decision_{name}"]) == int(name.startswith("m")) for name in DECISIONS)


FIGURES = {
    "bias_block": [
        ("bias start-up (us)", lambda f: f["startup_us"]),
        ("NMOS unit at 0.30 V (uA)", lambda f: f["n_unit_030_ua"]),
        ("PMOS unit at 0.20 V (uA)", lambda f: f["p_unit_020_ua"]),
    ],
    "input_block": [
        ("input gain", lambda f: f["gain"]),
        ("input offset at IIN (nA)", lambda f: f["offset_na"]),
        ("steering switch, worst (kohm)", lambda f: max(
            f[k] for k in ("connect_ron_m10_kohm", "connect_ron_m5_kohm", "connect_ron_p5_kohm",
                           "connect_ron_p10_kohm", "park_ron_m10_kohm", "park_ron_p10_kohm"))),
    ],
    "dac_block": [
        ("DAC level y = 1 (uA)", lambda f: f["sum1_y1_ua"]),
        ("DAC level y = 0 (uA)", lambda f: f["sum1_y0_ua"]),
        ("DAC settling to 0.1%, worst (ns)", lambda f: max(f["settle_rise_ns"], f["settle_fall_ns"])),
        ("test DAC plus / minus half (uA)", lambda f: (f["test_up_ua"], f["test_down_ua"])),
    ],
    "clock_block": [
        ("non-overlap gap, least (ns)", lambda f: min(f["gap_ph1_ph2_ns"], f["gap_ph2_ph1_ns"])),
        ("early-phase lead, least (ns)", lambda f: min(f["lead_ph1e_ns"], f["lead_ph2e_ns"])),
        ("LAT width (ns)", lambda f: f["lat_width_ns"]),
        ("phase pulses during CLEAR", lambda f: f["ph1_pulses_in_clear"] + f["ph2_pulses_in_clear"]),
    ],
    "comparator_block": [
        ("comparator decisions right, of 10", correct_decisions),
        ("LAT to Y, worst (ns)", lambda f: f["lat_to_y_ns"]),
    ],
    "compliance": [
        ("input-stage PMOS output, 0.30 / 0.45 V (nS)",
         lambda f: (f["in_p_gout_030_ns"], f["in_p_gout_045_ns"])),
        ("input-stage sink, 0.30 / 0.45 V (nS)", lambda f: (f["in_n_gout_030_ns"], f["in_n_gout_045_ns"])),
        ("DAC PMOS half, 0.30 / 0.45 V (nS)", lambda f: (f["dac_p_gout_030_ns"], f["dac_p_gout_045_ns"])),
        ("DAC NMOS half, 0.30 / 0.45 V (nS)", lambda f: (f["dac_n_gout_030_ns"], f["dac_n_gout_045_ns"])),
    ],
    "sink_stability": [
        ("sink booster phase margin (deg)", lambda f: f["sink_phase_margin_deg"]),
    ],
    "memcell_conductance": [
        ("M1 Vds - Vdsat at 38.6 uA (V)", lambda f: f["m1_sat_margin_v"]),
        ("held cell g/gm, worst (%)", lambda f: f["conductance_ratio_pct"]),
        ("output copy conductance, worst (nS)", lambda f: f["copy_conductance_ns"]),
    ],
    "memcell_settling": [
        ("memory-cell settling error (%)", lambda f: f["settling_error_pct"]),
    ],
    "integrator_settling": [
        ("integrator cell A settling error (%)", lambda f: f["settling_error_pct"]),
    ],
    "booster_stability": [
        ("memory booster phase margin (deg)", lambda f: f["phase_margin_deg"]),
    ],
    "hold_droop": [
        ("hold droop, state-dependent part (%)", lambda f: f["droop_pct"]),
        ("injection, state-dependent part (%)", lambda f: f["injection_gain_pct"]),
    ],
}


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def cell(value):
    if isinstance(value, tuple):
        return " / ".join(cell(part) for part in value)
    return f"{value:.4g}"


def main(folder):
    folder = Path(folder)
    print("| Figure | " + " | ".join(CROSSINGS) + " |")
    print("|---" * (len(CROSSINGS) + 1) + "|")
    missing = 0
    for bench, rows in FIGURES.items():
        for label, formula in rows:
            cells = []
            for crossing in CROSSINGS:
                log = folder / bench / crossing / "run.log"
                try:
                    cells.append(cell(formula(read_figures(log))))
                except (OSError, KeyError):
                    cells.append("no run")
                    missing += 1
            print(f"| {label} | " + " | ".join(cells) + " |")
    if missing:
        print(f"{missing} cells have no run", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings/spec")
