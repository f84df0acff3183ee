# ------------------------------------------------------------------------------
# test_linefit.py  transfer figures on made-up conversions
# ------------------------------------------------------------------------------

import math

import pytest

from tdc.linefit import Sample, assess, fit_line

LSB = 4.4


def ideal(interval, offset=16):
    return Sample(interval, max(0, round(offset + interval / LSB)), True, False, False)


def over(interval):
    return Sample(interval, 255, True, True, False)


def run(samples, t_unr=-90.0, t_ovr=600.0):
    return assess(samples, t_unr, t_ovr, guard_ps=30.0)


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_ideal_line():
    samples = [ideal(t) for t in (0, 50, 130, 210, 290, 370, 420, 500)] + [over(700), over(900), Sample(None, 255, True, True, False)]
    result = run(samples)
    assert result.lsb_ps == pytest.approx(LSB, rel=0.01)
    assert result.fit_err_lsb <= 0.5
    assert result.range_ps == pytest.approx(600.0)


def test_half_the_slope_doubles_the_lsb():
    samples = [Sample(t, round(16 + t / (2 * LSB)), True, False, False) for t in (0, 100, 200, 300, 400, 500)]
    assert run(samples).lsb_ps == pytest.approx(2 * LSB, rel=0.02)


def test_range_starts_at_zero_when_unr_is_below():
    samples = [ideal(t) for t in (0, 100, 200, 300, 400)]
    assert run(samples, t_unr=-90.0, t_ovr=560.0).range_ps == pytest.approx(560.0)
    assert run(samples, t_unr=20.0, t_ovr=560.0).range_ps == pytest.approx(540.0)


def test_flagged_sample_in_spec_span_cuts_the_range():
    samples = [ideal(t) for t in (50, 100, 200, 300, 400)] + [Sample(0.0, 0, True, False, True)]
    result = run(samples, t_unr=-90.0)
    assert result.range_ps == pytest.approx(0.0)
    assert result.fit_err_lsb >= 1e3


# ------------------------------------------------------------------------------
# the worst sample, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_distance_in_either_order(order):
    base = [ideal(t) for t in (0, 100, 200, 300, 400, 500)]
    low, high = Sample(150.0, ideal(150).code + 2, True, False, False), Sample(250.0, ideal(250).code + 5, True, False, False)
    result = run(base + [low, high][::order])
    assert 4.0 < result.fit_err_lsb < 5.5
    assert result.worst.startswith("250.0")


def test_missed_over_range_flag_is_caught():
    samples = [ideal(t) for t in (0, 100, 200, 300, 400)] + [Sample(800.0, 150, True, False, False)]
    assert run(samples).fit_err_lsb >= 1e3


def test_over_range_code_without_full_scale_is_caught():
    samples = [ideal(t) for t in (0, 100, 200, 300, 400)] + [Sample(800.0, 200, True, True, False)]
    assert run(samples).fit_err_lsb == pytest.approx(55)


def test_invalid_code_is_caught():
    samples = [ideal(t) for t in (0, 100, 200, 300, 400)] + [Sample(250.0, 73, False, False, False)]
    assert math.isinf(run(samples).fit_err_lsb)


# ------------------------------------------------------------------------------
# sign and garbage
# ------------------------------------------------------------------------------

def test_falling_codes_fail():
    samples = [Sample(t, round(200 - t / LSB), True, False, False) for t in (0, 100, 200, 300, 400)]
    with pytest.raises(ValueError, match="fall"):
        run(samples)


def test_swapped_boundaries_fail():
    with pytest.raises(ValueError):
        run([ideal(t) for t in (0, 100, 200, 300)], t_unr=600.0, t_ovr=-90.0)


def test_missing_and_garbled_input_fail():
    with pytest.raises(ValueError):
        run([])
    with pytest.raises(ValueError):
        run([ideal(0), ideal(100)])
    with pytest.raises(ValueError):
        run([ideal(t) for t in (0, 100, 200)] + [Sample(float("nan"), 3, True, False, False)], t_ovr=float("nan"))
    with pytest.raises(ValueError):
        fit_line([(0, 1), (1, float("nan")), (2, 3)])
