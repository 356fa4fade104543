#!/usr/bin/env python3
"""Recovery after each source-CM edge of bench/cm_step.sp, from the waveform it writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# edges at their 50% points, each with the end of its plateau, in seconds
EDGES = {"rise": (20.005e-6, 24e-6), "fall": (24.005e-6, 28e-6)}
BAND = 0.2e-3
WINDOW = 0.2e-6


def read(path):
    table = measure.wrdata_rows(path, 4, "time vod time ocm")
    return [row[0] for row in table], [row[1] for row in table], [row[3] for row in table]


def figures(times, vod, ocm):
    found = {}
    error = excursion = 0.0
    for name, (edge, end) in EDGES.items():
        if times[-1] < end:
            raise measure.MeasureError(f"the record ends at {times[-1]:g} s, before the {name} plateau does")
        final = measure.final_value(times, vod, end - WINDOW, end)
        found[f"cm_step_{name}_ns"] = 1e9 * measure.settle_time(times, vod, edge, end, final, BAND)
        window = [k for k, t in enumerate(times) if edge <= t <= end]
        error = max(error, max(abs(vod[k] - final) for k in window))
        excursion = max(excursion, max(abs(ocm[k]) for k in window))
    found["cm_step_ns"] = max(found["cm_step_rise_ns"], found["cm_step_fall_ns"])
    found["cm_step_error_mv"] = 1e3 * error
    found["cm_step_ocm_mv"] = 1e3 * excursion
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(*read(folder / "cm_step.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        print(f"cm_step failed: {error}", file=sys.stderr)
        sys.exit(1)
