"""Measurements of the benches' records: reading them, settling time and THD."""

import cmath
import math
from pathlib import Path


class MeasureError(ValueError):
    pass


# records

def wrdata_rows(path, columns, names):
    """The rows of a wrdata file as floats, each with exactly `columns` values (named in `names` for errors)."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path} does not hold the columns {names}")
    try:
        return [[float(x) for x in row] for row in rows]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


# settling

def final_value(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if not window:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return sum(window) / len(window)


def settle_time(times, values, edge, stop, final, band):
    """Time from the edge until the waveform last enters final +- band, before stop."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("times and values differ in length or are too short")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("times do not rise")
    window = [k for k, t in enumerate(times) if edge <= t <= stop]
    outside = [k for k in window if abs(values[k] - final) > band]
    if not window or outside and outside[-1] == window[-1]:
        raise MeasureError("the waveform is outside the band at the end of its window")
    if not outside:
        raise MeasureError("the waveform never leaves the band after the edge")
    k = outside[-1]
    e0, e1 = abs(values[k] - final) - band, abs(values[k + 1] - final) - band
    return times[k] + (times[k + 1] - times[k]) * e0 / (e0 - e1) - edge


def step_settling(times, values, steps, window, band):
    """Worst settling over steps given as (edge, end of its plateau); each final value is the mean over the
    last `window` of the plateau."""
    worst = None
    for edge, end in steps:
        final = final_value(times, values, end - window, end)
        took = settle_time(times, values, edge, end, final, band)
        worst = took if worst is None else max(worst, took)
    if worst is None:
        raise MeasureError("no step given")
    return worst


# distortion

def harmonic(samples, periods, order):
    n = len(samples)
    return 2.0 / n * sum(v * cmath.exp(-2j * math.pi * order * periods * k / n) for k, v in enumerate(samples))


def thd_dbc(samples, periods, highest=10):
    """THD of a record holding exactly `periods` periods, from harmonics 2 to `highest`."""
    if len(samples) < 4 * periods * highest:
        raise MeasureError("the record is too short for the harmonics asked")
    if any(not math.isfinite(v) for v in samples):
        raise MeasureError("the record holds a non-finite sample")
    fundamental = abs(harmonic(samples, periods, 1)) ** 2
    if fundamental == 0:
        raise MeasureError("the record has no fundamental")
    rest = sum(abs(harmonic(samples, periods, k)) ** 2 for k in range(2, highest + 1))
    return 10 * math.log10(max(rest, 1e-30) / fundamental)


def periods_thd(times, values, start, period, periods):
    """THD over `periods` periods from `start`, on a uniform grid that may or may not close on the first point."""
    if len(times) < 2 or len(times) != len(values):
        raise MeasureError("times and values differ in length or are too short")
    spacing = times[1] - times[0]
    stop = start + periods * period
    samples = [v for t, v in zip(times, values) if start - spacing / 2 <= t < stop - spacing / 2]
    if spacing <= 0 or abs(times[0] - start) > spacing / 2 or len(samples) != round(periods * period / spacing):
        raise MeasureError(f"the record spans {times[0]:g} to {times[-1]:g} in {len(samples)} samples, "
                           f"not {periods} periods of {period:g} from {start:g}")
    return thd_dbc(samples, periods)
