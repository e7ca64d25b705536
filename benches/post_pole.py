#!/usr/bin/env python3
"""Worst pole error of an integrator_pole run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newsid import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    samples = measure.read_pole_samples(folder / "pole_samples.txt")
    worst, per_key = measure.pole_error_pct(samples)
    for (integrator, state), error in sorted(per_key.items()):
        if state == 0:
            level = "zero"
        else:
            sign = "minus" if state < 0 else "plus"
            level = f"{sign}_{abs(state) * 1e6:.1f}ua".replace(".", "p")
        name = f"pole_error_int{integrator}_{level}_pct"
        print(f"{name} = {error:.4f}")
    print(f"pole_error_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ValueError) as error:
        sys.exit(f"post_pole: {error}")
