# ------------------------------------------------------------------------------
# test_arbiter.py  regeneration fit and miss rate
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from tdc import arbiter, spice

CASES = Path(__file__).parent / "cases"


def synthetic(tau, base, sign=1, steps=(1e-12, 1e-13, 1e-14, 1e-15)):
    return [(sign * step, base - tau * math.log(step / 1e-12), float(sign)) for step in steps]


def test_known_tau_both_sides():
    rows = synthetic(20e-12, 300e-12) + synthetic(20e-12, 250e-12, -1)
    tau, intercepts = arbiter.fit(rows)
    assert tau == pytest.approx(20e-12, rel=1e-9)
    assert intercepts[1.0] - intercepts[-1.0] == pytest.approx(50e-12, rel=1e-9)


def test_tau_doubles_with_slope():
    tau, _ = arbiter.fit(synthetic(40e-12, 300e-12))
    assert tau == pytest.approx(40e-12, rel=1e-9)


def test_swapped_sign_fails():
    # resolution time that falls as dt shrinks is not regeneration
    rows = [(dt, 600e-12 - t_res, side) for dt, t_res, side in synthetic(20e-12, 300e-12)]
    with pytest.raises(ValueError):
        arbiter.fit(rows)


def test_miss_rate_known_answer():
    rows = synthetic(20e-12, 300e-12) + synthetic(20e-12, 250e-12, -1)
    tau, intercepts = arbiter.fit(rows)
    expected = 1e-12 * (math.exp(15) + math.exp(12.5)) / 70e-12 * math.exp(-40)
    assert arbiter.miss_rate(tau, intercepts, 800e-12, 70e-12) == pytest.approx(expected, rel=1e-6)


def test_window_sums_unequal_sides_in_either_order():
    first = arbiter.fit(synthetic(20e-12, 300e-12) + synthetic(20e-12, 250e-12, -1))
    second = arbiter.fit(synthetic(20e-12, 250e-12, -1) + synthetic(20e-12, 300e-12))
    expected = 1e-12 * (math.exp(15) + math.exp(12.5))
    assert arbiter.window(*first) == pytest.approx(expected, rel=1e-6)
    assert arbiter.window(*second) == pytest.approx(expected, rel=1e-6)


def test_one_side_is_doubled():
    tau, intercepts = arbiter.fit(synthetic(20e-12, 300e-12))
    assert arbiter.window(tau, intercepts) == pytest.approx(2e-12 * math.exp(15), rel=1e-6)


def test_wrong_side_fails():
    rows = synthetic(20e-12, 300e-12)
    rows[1] = (rows[1][0], rows[1][1], -1.0)
    with pytest.raises(spice.SimulationError):
        arbiter.points({"dt": [r[0] for r in rows], "t_res": [r[1] for r in rows], "side": [r[2] for r in rows]})


def test_log_gives_tau(capsys):
    assert arbiter.main(["--log", str(CASES / "arbiter_synthetic.log"), "--available-ps", "800", "--tc-ps", "70"]) == 0
    found = spice.values(capsys.readouterr().out)
    assert found["tau_ps"][0] == pytest.approx(20.0, rel=1e-3)
    assert found["miss_rate"][0] == pytest.approx(2.147e-13, rel=1e-3)


def test_garbled_log_fails():
    assert arbiter.main(["--log", str(CASES / "arbiter_garbled.log"), "--available-ps", "800", "--tc-ps", "70"]) == 1


def test_missing_figures_fail(tmp_path):
    text = (CASES / "arbiter_synthetic.log").read_text().splitlines()
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in text if not line.startswith("t_res")) + "\n")
    assert arbiter.main(["--log", str(short), "--available-ps", "800", "--tc-ps", "70"]) == 1
    assert arbiter.main(["--log", str(tmp_path / "absent.log"), "--available-ps", "800", "--tc-ps", "70"]) == 1


def test_unequal_points_fail():
    with pytest.raises(spice.SimulationError):
        arbiter.points({"dt": [1e-12, 1e-13], "t_res": [300e-12], "side": [1.0, 1.0]})


def test_available_time_is_w2_less_one_step():
    span, step = arbiter.available({"w2_s": [1.08e-9], "t_c_s": [60e-12]})
    assert span == pytest.approx(1.02e-9) and step == pytest.approx(60e-12)


def test_swapped_timing_figures_fail():
    with pytest.raises(spice.SimulationError):
        arbiter.available({"w2_s": [60e-12], "t_c_s": [1.08e-9]})


def test_missing_timing_figure_fails():
    with pytest.raises(spice.SimulationError):
        arbiter.available({"w2_s": [1.08e-9]})


def test_log_alone_needs_both_timing_figures():
    assert arbiter.main(["--log", str(CASES / "arbiter_synthetic.log")]) == 1
    assert arbiter.main(["--log", str(CASES / "arbiter_synthetic.log"), "--tc-ps", "70"]) == 1
