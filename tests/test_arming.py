# ------------------------------------------------------------------------------
# test_arming.py  arming sweep arithmetic
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from tdc import arming, spice
from tdc.arming import Point

CASES = Path(__file__).parent / "cases"
LATENCY = 500.0
DCO_PS = 417.0

# references 15 ps either side of an arming point at -60 ps, 4 ps a code
TAKEN_REF = (-45.0, 10)
NEXT_REF = (-75.0, 10 + round((-75.0 + DCO_PS + 45.0) / 4.0))


# ------------------------------------------------------------------------------
# edge taken or left
# ------------------------------------------------------------------------------

def test_edge_taken_and_next_edge():
    assert arming.is_taken(-20.0 + LATENCY, -20.0, LATENCY)
    assert not arming.is_taken(-20.0 + DCO_PS + LATENCY, -20.0, LATENCY)


def test_late_hovering_capture_counts_as_taken_up_to_half_a_period():
    assert arming.is_taken(-20.0 + LATENCY + 200.0, -20.0, LATENCY)
    assert not arming.is_taken(-20.0 + LATENCY + 215.0, -20.0, LATENCY)


def test_latency_must_be_positive():
    with pytest.raises(ValueError):
        arming.is_taken(100.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------

def test_refine_spans_the_switch():
    phases = [-70.0, -60.0, -50.0, -40.0]
    finer = arming.refine(phases, [False, False, True, True], 1.25)
    assert min(finer) >= -60.0 and max(finer) <= -50.0
    assert finer[1] - finer[0] == pytest.approx(1.25)
    assert len(finer) == 9


def test_refine_fails_without_a_single_switch():
    with pytest.raises(ValueError):
        arming.refine([0.0, 1.0, 2.0], [True, True, True], 0.2)
    with pytest.raises(ValueError):
        arming.refine([0.0, 1.0, 2.0], [True, False, False], 0.2)
    with pytest.raises(ValueError):
        arming.refine([0.0, 1.0, 2.0, 3.0], [False, True, False, True], 0.2)


def test_refine_needs_rising_phases_and_matching_outcomes():
    with pytest.raises(ValueError):
        arming.refine([2.0, 1.0], [False, True], 0.2)
    with pytest.raises(ValueError):
        arming.refine([1.0, 2.0, 3.0], [False, True], 0.2)


# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------

def test_expected_codes_from_references():
    this_edge, next_edge, lsb = arming.expected_codes(-60.0, TAKEN_REF, NEXT_REF)
    assert lsb == pytest.approx((-75.0 + DCO_PS + 45.0) / (NEXT_REF[1] - TAKEN_REF[1]))
    assert this_edge == pytest.approx(10 - 15.0 / lsb)
    assert next_edge == pytest.approx(NEXT_REF[1] + 15.0 / lsb)


def test_swapped_references_fail():
    with pytest.raises(ValueError):
        arming.expected_codes(-60.0, NEXT_REF, TAKEN_REF)


def test_judge_counts_wrong_and_flagged():
    _, next_edge, _ = arming.expected_codes(-60.0, TAKEN_REF, NEXT_REF)
    points = [
        Point(-60.0, 6, True, False, False),                     # this edge
        Point(-60.0, round(next_edge), True, False, False),      # next edge
        Point(-60.0, 40, True, False, False),                    # between: wrong
        Point(-60.0, 40, False, False, False),                   # flagged by valid
        Point(-60.0, 255, True, True, False),                    # flagged by ovr
    ]
    assert arming.judge(points, TAKEN_REF, NEXT_REF) == (1, 2)


def test_judge_wrong_either_side():
    this_edge, next_edge, _ = arming.expected_codes(-60.0, TAKEN_REF, NEXT_REF)
    low = Point(-60.0, round(this_edge) - 3, True, False, False)
    high = Point(-60.0, round(next_edge) + 3, True, False, False)
    assert arming.judge([low], TAKEN_REF, NEXT_REF) == (1, 0)
    assert arming.judge([high], TAKEN_REF, NEXT_REF) == (1, 0)


# ------------------------------------------------------------------------------
# simulator output
# ------------------------------------------------------------------------------

def test_level_delays_from_log():
    text = (CASES / "arming_front.log").read_text()
    delays = arming.level_delays(spice.values(text), 2)
    assert delays == pytest.approx([465.0, 867.5])


def test_garbled_log_fails():
    text = (CASES / "arming_front_garbled.log").read_text()
    with pytest.raises(spice.SimulationError):
        arming.level_delays(spice.values(text), 2)
