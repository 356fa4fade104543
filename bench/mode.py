#!/usr/bin/env python3
"""Settling after each G4 edge of bench/mode.sp, and whether the gain and output CM are right on each plateau."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# G4 edges at their 50% points, each with the end of its plateau, and the gain it selects, in seconds
EDGES = {"rise": (20.001e-6, 24e-6, 4), "fall": (24.001e-6, 28e-6, 2)}
BEFORE = (19.8e-6, 20e-6)
WINDOW = 0.2e-6
SHARE = 1e-3
GAIN_WINDOW = 0.05
OCM_LIMIT = 20e-3


def read(path):
    table = measure.wrdata_rows(path, 6, "time vod time ocm time vid")
    return [row[0] for row in table], [row[1] for row in table], [row[3] for row in table], [row[5] for row in table]


def figures(times, vod, ocm, vid):
    if times[-1] < max(end for _, end, _ in EDGES.values()):
        raise measure.MeasureError(f"the record ends at {times[-1]:g} s, before the last plateau does")
    found = {}
    right = True
    plateaus = [("g2_before", *BEFORE, 2)] + [(f"after_{name}", end - WINDOW, end, gain) for name, (_, end, gain) in EDGES.items()]
    for name, start, stop, nominal in plateaus:
        gain = measure.final_value(times, vod, start, stop) / measure.final_value(times, vid, start, stop)
        offset = measure.final_value(times, ocm, start, stop)
        found[f"gain_{name}"] = gain
        found[f"ocm_{name}_mv"] = 1e3 * offset
        right = right and abs(gain - nominal) <= GAIN_WINDOW * nominal and abs(offset) <= OCM_LIMIT
    for name, (edge, end, _) in EDGES.items():
        final = measure.final_value(times, vod, end - WINDOW, end)
        found[f"mode_{name}_ns"] = 1e9 * measure.settle_time(times, vod, edge, end, final, SHARE * abs(final))
    found["mode_ns"] = max(found["mode_rise_ns"], found["mode_fall_ns"])
    found["working"] = int(right)
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(*read(folder / "mode.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        print(f"mode failed: {error}", file=sys.stderr)
        sys.exit(1)
