#!/usr/bin/env python3
"""THD of the full-swing record that bench/swing.sp writes: the last two periods of 10 kHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

START, PERIOD, PERIODS = 100e-6, 100e-6, 2


def read(path):
    table = measure.wrdata_rows(path, 2, "time vod")
    return [row[0] for row in table], [row[1] for row in table]


def thd(times, vod):
    """THD over exactly PERIODS periods from START."""
    return measure.periods_thd(times, vod, START, PERIOD, PERIODS)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    times, vod = read(folder / "swing.txt")
    print(f"swing_thd_dbc = {thd(times, vod):.6g}")
    print(f"swing_vod_ppd = {max(vod) - min(vod):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        print(f"swing failed: {error}", file=sys.stderr)
        sys.exit(1)
