"""Measurements of the model, cm_step and swing benches: records, settling time, THD, the loop-gain fit and crossovers."""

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


# loop gain

def crossover(freqs, gains):
    """First frequency where |T| falls through 1, interpolated on log axes."""
    for k in range(1, len(freqs)):
        a, b = abs(gains[k - 1]), abs(gains[k])
        if a >= 1 > b:
            x = math.log(a) / (math.log(a) - math.log(b))
            return math.exp(math.log(freqs[k - 1]) + x * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    raise MeasureError("the loop gain never falls through unity")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise MeasureError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, n):
            factor = rows[r][col] / rows[col][col]
            rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    out = [0.0] * n
    for r in reversed(range(n)):
        out[r] = (rows[r][n] - sum(rows[r][c] * out[c] for c in range(r + 1, n))) / rows[r][r]
    return out


def fit_two_poles_one_zero(freqs, gains, top, iterations=12):
    """T(s) = T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) fitted below `top` by Sanathanan-Koerner iteration.
    Frequencies in Hz; z is negative for a zero in the right half-plane."""
    scale = 1e6
    points = [(1j * f / scale, g) for f, g in zip(freqs, gains) if f <= top]
    if len(points) < 8:
        raise MeasureError("too few points below the fit's top frequency")
    weights = [1.0] * len(points)
    for _ in range(iterations):
        # T (1 + a1 s + a2 s^2) = b0 + b1 s, linear in a1 a2 b0 b1
        normal = [[0.0] * 4 for _ in range(4)]
        right = [0.0] * 4
        for (s, t), w in zip(points, weights):
            row = [t * s / w, t * s * s / w, -1 / w, -s / w]
            target = -t / w
            for part in (lambda x: x.real, lambda x: x.imag):
                r = [part(x) for x in row]
                y = part(target)
                for i in range(4):
                    right[i] += r[i] * y
                    for j in range(4):
                        normal[i][j] += r[i] * r[j]
        a1, a2, b0, b1 = solve(normal, right)
        weights = [abs(1 + a1 * s + a2 * s * s) * abs(t) for s, t in points]
    roots = [(-a1 + sign * cmath.sqrt(a1 * a1 - 4 * a2)) / (2 * a2) for sign in (1, -1)]
    if any(abs(r.imag) > 1e-6 * abs(r) for r in roots):
        raise MeasureError("the fit found complex poles")
    if b1 == 0:
        raise MeasureError("the fit found no zero")
    p1, p2 = sorted(abs(r.real) * scale for r in roots)
    return {"t0": b0, "p1_hz": p1, "p2_hz": p2, "z_hz": b0 / b1 * scale}
