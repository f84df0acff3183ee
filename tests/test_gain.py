# ------------------------------------------------------------------------------
# test_gain.py  gain figures against the ideal latch law
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tdc import gain

T_C = 58.0
X = np.arange(-6, 7) * 0.1 * T_C


def law(alpha, tau, offset=0.0, x=X):
    return tau * np.log((alpha + x) / (alpha - x)) + offset


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_alpha_two_steps_gives_end_error():
    assert gain.gain_error_pct(X, law(2 * T_C, 12 * T_C)) == pytest.approx(5.90, abs=0.02)


def test_alpha_three_steps_gives_end_error():
    assert gain.gain_error_pct(X, law(3 * T_C, 12 * T_C)) == pytest.approx(2.52, abs=0.02)


def test_slope_and_steps_of_the_law():
    figures = gain.analyse(X, law(3 * T_C, 12 * T_C))
    # 2 tau / alpha at the centre, a little more over the whole window
    assert figures["slope"] == pytest.approx(8.0756, rel=1e-4)
    assert len(figures["gains"]) == 12
    assert figures["gains"][0] == pytest.approx(figures["gains"][-1], rel=1e-9)
    assert figures["gains"][5] < figures["slope"] < figures["gains"][0]


def test_doubled_tau_doubles_gain_but_not_error():
    single = gain.analyse(X, law(3 * T_C, 6 * T_C))
    double = gain.analyse(X, law(3 * T_C, 12 * T_C))
    assert double["slope"] == pytest.approx(2 * single["slope"], rel=1e-9)
    assert double["gain_err_pct"] == pytest.approx(single["gain_err_pct"], rel=1e-9)
    assert single["slope"] == pytest.approx(4.0378, rel=1e-4)


def test_fit_recovers_alpha_tau_offset():
    alpha, tau, offset = gain.fit_law(X, law(2.7 * T_C, 11 * T_C, offset=-4.5))
    assert alpha == pytest.approx(2.7 * T_C, rel=1e-4)
    assert tau == pytest.approx(11 * T_C, rel=1e-4)
    assert offset == pytest.approx(-4.5, abs=1e-3)


# ------------------------------------------------------------------------------
# worst step in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_step_at_either_end(first, last):
    dout = 8.0 * X
    dout[0] -= first
    dout[-1] += last
    figures = gain.analyse(X, dout)
    worst = max(abs(g - figures["slope"]) for g in figures["gains"]) / figures["slope"] * 100
    assert figures["gain_err_pct"] == pytest.approx(worst, rel=1e-12)
    end = 0 if first > last else -1
    assert abs(figures["gains"][end] - figures["slope"]) / figures["slope"] * 100 == pytest.approx(worst)


# ------------------------------------------------------------------------------
# wrong sign and bad input
# ------------------------------------------------------------------------------

def test_swapped_outputs_fail():
    with pytest.raises(gain.GainError, match="not positive"):
        gain.gain_error_pct(X, -law(3 * T_C, 12 * T_C))


def test_swapped_inputs_fail():
    with pytest.raises(gain.GainError, match="rise"):
        gain.analyse(X[::-1], law(3 * T_C, 12 * T_C))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_point_not_finite_fails(bad):
    dout = law(3 * T_C, 12 * T_C)
    dout[4] = bad
    with pytest.raises(gain.GainError, match="not finite"):
        gain.analyse(X, dout)


def test_missing_point_fails():
    with pytest.raises(gain.GainError, match="points"):
        gain.analyse(X, law(3 * T_C, 12 * T_C)[:-1])
    with pytest.raises(gain.GainError, match="missing"):
        gain.analyse(X, None)
    with pytest.raises(gain.GainError, match="at least"):
        gain.analyse(X[:2], law(3 * T_C, 12 * T_C)[:2])
