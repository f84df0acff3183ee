# ------------------------------------------------------------------------------
# test_tree.py  residue tree path offsets
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tdc import spice, tree

CASES = Path(__file__).parent / "cases"


def test_one_late_path_in_lsb():
    # offsets 1 ps and one of 3 ps: mean 1.1667 ps, worst 1.8333 ps, LSB 4 ps
    paths = [301e-12] * 5 + [303e-12] + [301e-12] * 6
    mean, deviation = tree.path_offsets(paths, [300e-12] * 12, 64e-12)
    assert mean == pytest.approx(14 / 12 * 1e-12, rel=1e-9)
    assert deviation == pytest.approx((3 - 14 / 12) / 4, rel=1e-9)


def test_early_path_and_either_order():
    paths = [301e-12] * 11 + [297e-12]
    dummies = [300e-12] * 12
    _, forward = tree.path_offsets(paths, dummies, 64e-12)
    _, backward = tree.path_offsets(paths[::-1], dummies, 64e-12)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(((11 - 3) / 12 + 3) / 4, rel=1e-9)


def test_dummy_is_subtracted_per_path():
    # a late dummy in the slot of the late path cancels it
    paths = [301e-12] * 5 + [303e-12] + [301e-12] * 6
    dummies = [300e-12] * 5 + [302e-12] + [300e-12] * 6
    mean, deviation = tree.path_offsets(paths, dummies, 64e-12)
    assert mean == pytest.approx(1e-12, rel=1e-9)
    assert deviation == pytest.approx(0, abs=1e-9)


def test_doubled_step_halves_the_deviation():
    paths = [301e-12] * 5 + [303e-12] + [301e-12] * 6
    _, deviation = tree.path_offsets(paths, [300e-12] * 12, 64e-12)
    assert tree.path_offsets(paths, [300e-12] * 12, 128e-12)[1] == pytest.approx(deviation / 2)


@pytest.mark.parametrize("paths, dummies, t_c", [
    ([300e-12] * 11, [300e-12] * 12, 64e-12),
    ([300e-12] * 12, [300e-12] * 13, 64e-12),
    ([300e-12] * 11 + [-1e-12], [300e-12] * 12, 64e-12),
    ([300e-12] * 11 + [3.0], [300e-12] * 12, 64e-12),
    ([300e-12] * 12, [300e-12] * 12, 0.0),
])
def test_missing_or_garbled_delays_fail(paths, dummies, t_c):
    with pytest.raises(ValueError):
        tree.path_offsets(paths, dummies, t_c)


def test_figures_from_a_log():
    result = tree.figures((CASES / "tree_synthetic.log").read_text())
    assert result["path5_ps"] == pytest.approx(3.0, rel=1e-6)
    assert result["path0_ps"] == pytest.approx(1.0, rel=1e-6)
    assert result["mean_offset_ps"] == pytest.approx(14 / 12, rel=1e-6)
    assert result["path_dev_lsb"] == pytest.approx((3 - 14 / 12) / 4, rel=1e-6)
    assert result["edge_ps"] == pytest.approx(60, rel=1e-6)
    assert result["t_c_ps"] == pytest.approx(64, rel=1e-6)
    # 15.6 pC over 13 slots, 10 nA for the rest of a 31.25 ns period
    expected = (15.6e-12 / 13 + 10e-9 * (31.25e-9 - tree.SLOT)) / 31.25e-9
    assert result["idd_ua"] == pytest.approx(expected * 1e6, rel=1e-6)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        tree.figures((CASES / "tree_garbled.log").read_text())


@pytest.mark.parametrize("name", ["dummy3", "t_c", "q_tree", "edge11"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in (CASES / "tree_synthetic.log").read_text().splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(spice.SimulationError):
        tree.figures(text)


def test_failed_measure_fails():
    text = (CASES / "tree_synthetic.log").read_text().replace("path2 = 3.0100000000e-10", "path2 = failed")
    with pytest.raises(spice.SimulationError):
        tree.figures(text)


def test_selection_is_thermometer_and_sf_follows_the_stop():
    # in the slot of path 4, c1..c4 are set and sf rises late on taps 0..4 only
    slot = tree.ORDER.index(4)
    start = slot * tree.SLOT * 1e9

    def level(kind, bit, time):
        steps = [step for step in tree.bit_levels(kind, bit) if step[0] <= time]
        return steps[-1][1]

    assert [level("c", bit, start + 1.0) for bit in range(1, 12)] == [1] * 4 + [0] * 7
    assert [level("sf", bit, start + 0.5) for bit in range(12)] == [0] * 5 + [1] * 7
    assert [level("sf", bit, start + 1.9) for bit in range(12)] == [1] * 12


def test_residue_left_high_fails():
    text = (CASES / "tree_synthetic.log").read_text().replace("rest_b6              =  1.100000e-03", "rest_b6              =  9.000000e-01")
    with pytest.raises(ValueError):
        tree.figures(text)


def test_events_stay_inside_their_slot():
    slot_ns = tree.SLOT * 1e9
    assert tree.FIRST_RISE < tree.FIRST_FALL < tree.SECOND_RISE < tree.START_FALL < slot_ns
    assert tree.RESIDUE_RISE < tree.RESIDUE_FALL < slot_ns
    for bit in range(tree.PATHS):
        for kind in ("c", "sf"):
            times = [time for time, _ in tree.bit_levels(kind, bit)]
            assert all((time % slot_ns) < slot_ns - 1.0 for time in times[1:])
