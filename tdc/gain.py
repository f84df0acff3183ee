# ------------------------------------------------------------------------------
# gain.py  time-amplifier gain, gain error and latch-law fit
# ------------------------------------------------------------------------------
"""Gain figures of the time amplifier from a sweep of its input interval.

x is the input interval t(in_b) - t(in_a) and d the output interval t(out_b) - t(out_a),
both in the same unit. The ideal latch law is d = tau ln((alpha + x) / (alpha - x)) + offset.
"""

import math

POINTS = 13


class GainError(ValueError):
    """A sweep that is missing, garbled or gives no positive gain."""


# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

def _checked(x, d, points=None):
    if x is None or d is None:
        raise GainError("the sweep is missing")
    x = [float(value) for value in x]
    d = [float(value) for value in d]
    if len(x) != len(d):
        raise GainError(f"{len(x)} input points but {len(d)} output points")
    if len(x) < 3:
        raise GainError("at least 3 points are needed")
    if points is not None and len(x) != points:
        raise GainError(f"expected {points} points, got {len(x)}")
    if not all(math.isfinite(value) for value in x + d):
        raise GainError("an interval is not finite")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise GainError("input intervals must rise strictly")
    return x, d


# ------------------------------------------------------------------------------
# straight line and incremental gains
# ------------------------------------------------------------------------------

def line(x, d):
    """Least-squares slope and intercept of d against x."""
    x, d = _checked(x, d)
    n = len(x)
    mean_x = sum(x) / n
    mean_d = sum(d) / n
    sxx = sum((a - mean_x) ** 2 for a in x)
    sxd = sum((a - mean_x) * (b - mean_d) for a, b in zip(x, d))
    slope = sxd / sxx
    return slope, mean_d - slope * mean_x


def incremental(x, d):
    """Gain of each step between neighbouring points."""
    x, d = _checked(x, d)
    return [(d[i + 1] - d[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]


def gain_error_pct(x, d):
    """Largest deviation of an incremental gain from the best-line slope, in percent."""
    slope, _ = line(x, d)
    if slope <= 0:
        raise GainError(f"slope {slope:g} is not positive")
    return max(abs(g - slope) for g in incremental(x, d)) / slope * 100


# ------------------------------------------------------------------------------
# latch-law fit
# ------------------------------------------------------------------------------

def _law_fit(x, d, alpha):
    """tau, offset and squared residual of the law at one alpha (linear in tau and offset)."""
    shape = [math.log((alpha + a) / (alpha - a)) for a in x]
    n = len(x)
    mean_s = sum(shape) / n
    mean_d = sum(d) / n
    sss = sum((s - mean_s) ** 2 for s in shape)
    tau = sum((s - mean_s) * (b - mean_d) for s, b in zip(shape, d)) / sss
    offset = mean_d - tau * mean_s
    residual = sum((b - tau * s - offset) ** 2 for s, b in zip(shape, d))
    return tau, offset, residual


def fit_law(x, d, iterations=200):
    """alpha, tau and offset of d = tau ln((alpha + x) / (alpha - x)) + offset.

    alpha is searched on a log scale from just above the largest |x| to 1000 times it. A
    transfer with no measurable curvature returns the upper end of that range.
    """
    x, d = _checked(x, d)
    span = max(abs(a) for a in x)
    low, high = math.log(span * 1.0001), math.log(span * 1000)

    # coarse scan, then golden section around the best point
    grid = [low + (high - low) * i / 60 for i in range(61)]
    costs = [_law_fit(x, d, math.exp(g))[2] for g in grid]
    best = min(range(len(grid)), key=costs.__getitem__)
    a, b = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        c, e = b - ratio * (b - a), a + ratio * (b - a)
        if _law_fit(x, d, math.exp(c))[2] < _law_fit(x, d, math.exp(e))[2]:
            b = e
        else:
            a = c
        if b - a < 1e-9:
            break
    alpha = math.exp((a + b) / 2)
    tau, offset, _ = _law_fit(x, d, alpha)
    return alpha, tau, offset


# ------------------------------------------------------------------------------
# summary
# ------------------------------------------------------------------------------

def analyse(x, d, points=POINTS):
    """Every gain figure of one sweep, for the ta bench."""
    x, d = _checked(x, d, points)
    slope, intercept = line(x, d)
    alpha, tau, offset = fit_law(x, d)
    return {
        "slope": slope,
        "gains": incremental(x, d),
        "gain_err_pct": gain_error_pct(x, d),
        "intercept": intercept,
        "alpha": alpha,
        "tau": tau,
        "offset": offset,
    }
