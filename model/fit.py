"""Loop-gain measurements of the model bench: crossovers and a fit of two poles and one zero."""

import cmath
import math


class FitError(ValueError):
    pass


def crossover(freqs, gains):
    """First frequency where |T| falls through 1, interpolated on log axes."""
    for k in range(1, len(freqs)):
        a, b = abs(gains[k - 1]), abs(gains[k])
        if a >= 1 > b:
            x = math.log(a) / (math.log(a) - math.log(b))
            return math.exp(math.log(freqs[k - 1]) + x * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    raise FitError("the loop gain never falls through unity")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FitError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, n):
            factor = rows[r][col] / rows[col][col]
            rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    out = [0.0] * n
    for r in reversed(range(n)):
        out[r] = (rows[r][n] - sum(rows[r][c] * out[c] for c in range(r + 1, n))) / rows[r][r]
    return out


def complex_least_squares(rows, targets):
    """Real unknowns x that best meet sum(row[i] x[i]) = target for complex rows and targets, real and imaginary
    parts alike, by the normal equations."""
    n = len(rows[0])
    normal = [[0.0] * n for _ in range(n)]
    right = [0.0] * n
    for row, target in zip(rows, targets):
        for part in (lambda x: x.real, lambda x: x.imag):
            r = [part(x) for x in row]
            y = part(target)
            for i in range(n):
                right[i] += r[i] * y
                for j in range(n):
                    normal[i][j] += r[i] * r[j]
    return solve(normal, right)


def poles(a1, a2):
    """Roots of 1 + a1 s + a2 s^2."""
    return [(-a1 + sign * cmath.sqrt(a1 * a1 - 4 * a2)) / (2 * a2) for sign in (1, -1)]


def fit_rational(freqs, gains, low, high, iterations=12):
    """(b0 + b1 s) / (1 + a1 s + a2 s^2) fitted between `low` and `high` by Sanathanan-Koerner iteration, with s in
    rad/s; returns (b0, b1, a1, a2). The poles may be complex."""
    scale = 2 * math.pi * 1e6
    points = [(1j * 2 * math.pi * f / scale, g) for f, g in zip(freqs, gains) if low <= f <= high]
    if len(points) < 8:
        raise FitError("too few points inside the fit's band")
    weights = [1.0] * len(points)
    for _ in range(iterations):
        # G (1 + a1 s + a2 s^2) = b0 + b1 s, linear in a1 a2 b0 b1
        weighted = list(zip(points, weights))
        a1, a2, b0, b1 = complex_least_squares([[g * s / w, g * s * s / w, -1 / w, -s / w] for (s, g), w in weighted],
                                               [-g / w for (s, g), w in weighted])
        weights = [abs(1 + a1 * s + a2 * s * s) * abs(g) for s, g in points]
    return b0, b1 / scale, a1 / scale, a2 / scale ** 2


def fit_two_poles_one_zero(freqs, gains, top):
    """T(s) = T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) fitted below `top`. Frequencies in Hz; z is negative for a
    zero in the right half-plane."""
    b0, b1, a1, a2 = fit_rational(freqs, gains, 0.0, top)
    roots = poles(a1, a2)
    if any(abs(r.imag) > 1e-6 * abs(r) for r in roots):
        raise FitError("the fit found complex poles")
    if b1 == 0:
        raise FitError("the fit found no zero")
    p1, p2 = sorted(abs(r.real) / (2 * math.pi) for r in roots)
    return {"t0": b0, "p1_hz": p1, "p2_hz": p2, "z_hz": b0 / b1 / (2 * math.pi)}


def bandwidth(freqs, gains):
    """First frequency where the response falls 3 dB below its value at the lowest frequency."""
    for k in range(1, len(freqs)):
        if abs(gains[k]) < abs(gains[0]) / math.sqrt(2):
            return freqs[k]
    raise FitError("the response never falls 3 dB")


def stable_rational(freqs, gains, low, high):
    """fit_rational with any pole in the right half-plane reflected into the left, and the numerator fitted again
    by linear least squares over the same band."""
    b0, b1, a1, a2 = fit_rational(freqs, gains, low, high)
    if a1 > 0 and a2 > 0:
        return b0, b1, a1, a2
    if a2 == 0:
        raise FitError("the fit found one pole where two were asked")
    roots = [complex(-abs(r.real), r.imag) for r in poles(a1, a2)]
    a2 = (1 / (roots[0] * roots[1])).real
    a1 = (-(roots[0] + roots[1]) / (roots[0] * roots[1])).real

    # G (1 + a1 s + a2 s^2) = b0 + b1 s with the denominator fixed: two unknowns
    band = [(2j * math.pi * f, g) for f, g in zip(freqs, gains) if low <= f <= high]
    b0, b1 = complex_least_squares([[1 + 0j, s] for s, _ in band], [g * (1 + a1 * s + a2 * s * s) for s, g in band])
    return b0, b1, a1, a2


def direct_term(freqs, closed, loop, ideal):
    """The direct transmission H0 of the closed loop H = (ideal T + H0) / (1 + T), from the closed loop and its loop
    gain at the same frequencies, fitted as (b0 + b1 s) / (1 + a1 s + a2 s^2) from a thirtieth of the closed loop's
    bandwidth up to it. Below that band H0 is the small difference of two large numbers, and above it the closed loop
    no longer matters to a step."""
    if len(closed) != len(freqs) or len(loop) != len(freqs):
        raise FitError("the closed loop and the loop gain are not on one frequency grid")
    direct = [h * (1 + t) - ideal * t for h, t in zip(closed, loop)]
    top = bandwidth(freqs, closed)
    return stable_rational(freqs, direct, top / 30, top)
