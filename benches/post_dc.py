#!/usr/bin/env python3
"""Bitstream mean error of a modulator_dc run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newsid import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = measure.read_columns(folder / "bits.txt", ["bs", "lat", "clear", "iin"])
    iin = float(waves["iin"][-1])
    bits = measure.bits_after_clear(time, waves["bs"], waves["lat"], waves["clear"], vdd)
    mean = measure.window_mean(bits)
    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error_pct = {measure.mean_error_pct(mean, iin):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"post_dc: {error}")
