# ------------------------------------------------------------------------------
# linefit.py  transfer figures from converted intervals
# ------------------------------------------------------------------------------
"""Range, mean LSB and fit error of the whole converter from sampled conversions.

A sample is one conversion: the interval at the pins (ps), the code and the
three flags. Samples are sorted by the converter's own flag boundaries, t_unr and
t_ovr, which the bench reads from the tap and stop times of the same run.
"""

import dataclasses
import math

FULL_SCALE = 255
SPEC_SPAN_PS = (0.0, 420.0)


@dataclasses.dataclass
class Sample:
    interval_ps: float   # None for a period with no stop edge
    code: int
    valid: bool
    ovr: bool
    unr: bool


@dataclasses.dataclass
class Transfer:
    range_ps: float
    lsb_ps: float
    fit_err_lsb: float
    offset: float        # code of the fitted line at 0 ps
    slope: float         # codes per ps
    worst: str           # which sample set fit_err_lsb


def _finite(value, what):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{what} is missing or not finite")
    return float(value)


def fit_line(points):
    """Least-squares line through (x, y) points: returns (offset, slope)."""
    if len(points) < 3:
        raise ValueError(f"a line needs at least 3 points, got {len(points)}")
    xs = [_finite(x, "x") for x, _ in points]
    ys = [_finite(y, "y") for _, y in points]
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("all points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def assess(samples, t_unr, t_ovr, guard_ps):
    """Figures of one transfer run.

    Samples whose interval lies inside [t_unr, t_ovr] by more than guard_ps must
    convert unflagged and lie on one line; those beyond t_ovr by more than
    guard_ps, and periods with no stop, must give ovr and full scale. Inside the
    guard band either is accepted. A sample that breaks its rule counts with its
    distance from what it should have given, so fit_err_lsb shows it.
    """
    t_unr, t_ovr = _finite(t_unr, "t_unr"), _finite(t_ovr, "t_ovr")
    if t_ovr <= t_unr:
        raise ValueError(f"t_ovr ({t_ovr:.1f} ps) is not above t_unr ({t_unr:.1f} ps)")
    if not samples:
        raise ValueError("no samples")

    inside = [s for s in samples if s.interval_ps is not None and t_unr + guard_ps < s.interval_ps < t_ovr - guard_ps]
    inside_ids = {id(s) for s in inside}
    good = [s for s in inside if s.valid and not s.ovr and not s.unr]
    offset, slope = fit_line([(s.interval_ps, s.code) for s in good])
    if slope <= 0:
        raise ValueError(f"codes fall as the interval grows (slope {slope:.4f} codes/ps)")

    worst, label = 0.0, "none"

    def count(distance, text):
        nonlocal worst, label
        if distance > worst:
            worst, label = distance, text

    for s in samples:
        if not s.valid:
            count(math.inf, f"invalid code at {s.interval_ps} ps")
            continue
        line = None if s.interval_ps is None else offset + slope * s.interval_ps
        if id(s) in inside_ids:
            flagged = s.ovr or s.unr
            count(abs(s.code - line) if not flagged else max(abs(s.code - line), 1e3), f"{s.interval_ps:.1f} ps in range")
        elif s.interval_ps is None or s.interval_ps >= t_ovr + guard_ps:
            miss = abs(s.code - FULL_SCALE) + (0 if s.ovr else 1e3)
            count(miss, "missing stop" if s.interval_ps is None else f"{s.interval_ps:.1f} ps over range")
        elif s.interval_ps <= t_unr - guard_ps:
            count(abs(s.code) + (0 if s.unr else 1e3), f"{s.interval_ps:.1f} ps under range")
        else:
            count(min(abs(s.code - line), abs(s.code - FULL_SCALE), abs(s.code)), f"{s.interval_ps:.1f} ps at a flag boundary")

    low, high = SPEC_SPAN_PS
    span = t_ovr - max(t_unr, low)
    flagged_in_span = [s for s in samples if s.interval_ps is not None and low <= s.interval_ps <= high
                       and (s.ovr or s.unr or not s.valid)]
    if flagged_in_span:
        span = min(span, min(s.interval_ps for s in flagged_in_span) - low)
    return Transfer(range_ps=span, lsb_ps=1.0 / slope, fit_err_lsb=worst, offset=offset, slope=slope, worst=label)
