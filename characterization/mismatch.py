#!/usr/bin/env python3
"""Mean and sigma of the block benches' mismatch samples, referred to IIN."""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def samples(folder, bench):
    runs = sorted((folder / bench).glob("*_sample_*"))
    if not runs:
        sys.exit(f"mismatch: no samples of {bench} in {folder}")
    return [read_figures(run / "run.log") for run in runs]


def quantity(runs, name, formula):
    try:
        values = [formula(run) for run in runs]
    except KeyError as error:
        sys.exit(f"mismatch: a sample lacks {error}")
    return name, statistics.mean(values), statistics.stdev(values), len(values)


def main(folder):
    folder = Path(folder)
    stage = samples(folder, "input_block")
    dac = samples(folder, "dac_block")

    # The loop balances -IIN/2 against the DAC's 5 uA halves on SUM1, so a unit's level error at
    # SUM1 counts twice at IIN, and the sum of its two levels is its offset at IIN.
    rows = [
        quantity(stage, "input stage offset at IIN (nA)", lambda r: r["offset_na"]),
        quantity(stage, "input stage gain error (%)", lambda r: 100 * (2 * abs(r["gain"]) - 1)),
        quantity(dac, "DAC unit 1 level, y = 1 (uA)", lambda r: r["sum1_y1_ua"]),
        quantity(dac, "DAC unit 1 level, y = 0 (uA)", lambda r: r["sum1_y0_ua"]),
        quantity(dac, "DAC unit 1 offset at IIN (nA)",
                 lambda r: 1000 * (r["sum1_y1_ua"] + r["sum1_y0_ua"])),
        quantity(dac, "DAC unit 1 gain error (%)",
                 lambda r: 100 * ((r["sum1_y1_ua"] - r["sum1_y0_ua"]) / 10 - 1)),
        quantity(dac, "DAC unit 2 offset at SUM2 (nA)",
                 lambda r: 1000 * (r["sum2_y1_ua"] + r["sum2_y0_ua"]) / 2),
        quantity(dac, "test DAC plus half (uA)", lambda r: r["test_up_ua"]),
        quantity(dac, "test DAC minus half (uA)", lambda r: r["test_down_ua"]),
    ]
    print("| Quantity | Mean | Sigma | Samples |")
    print("|---|---|---|---|")
    for name, mean, sigma, count in rows:
        print(f"| {name} | {mean:.4g} | {sigma:.4g} | {count} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/mismatch/spec")
