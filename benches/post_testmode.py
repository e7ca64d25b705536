#!/usr/bin/env python3
"""COUNT and DONE timing of a testmode run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newsid import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    fields = (folder / "count.txt").read_text().split()
    if len(fields) != 9:
        raise measure.MeasurementError(f"count.txt holds {len(fields)} fields, expected 9")
    done_cycles = float(fields[0])
    count = measure.decode_count([float(value) for value in fields[1:]], vdd)
    measure.check_done_timing(done_cycles)
    print(f"count = {count}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, ValueError, OSError) as error:
        sys.exit(f"post_testmode: {error}")
