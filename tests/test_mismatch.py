# ------------------------------------------------------------------------------
# test_mismatch.py  coarse stage deviation of one sample
# ------------------------------------------------------------------------------
import pytest

from tdc import mismatch


def test_one_long_stage_in_lsb():
    # 64 ps stages, one 4 ps long: mean 64.333 ps, LSB 4.0208 ps
    delays = [64e-12] * 11 + [68e-12]
    mean, deviation = mismatch.stage_deviation(delays)
    assert mean == pytest.approx(64.3333e-12, rel=1e-4)
    assert deviation == pytest.approx((68 - 64.3333) / (64.3333 / 16), rel=1e-4)


def test_worst_taken_in_both_orders_and_signs():
    short = [64e-12] * 11 + [60e-12]
    assert mismatch.stage_deviation(short)[1] == pytest.approx(mismatch.stage_deviation(short[::-1])[1])
    long_first = [66e-12] + [64e-12] * 10 + [63e-12]
    assert mismatch.stage_deviation(long_first)[1] == pytest.approx(mismatch.stage_deviation(long_first[::-1])[1])
    # the larger deviation wins whichever way it points
    assert mismatch.stage_deviation(long_first)[1] > (64.25 - 63) / (64.25 / 16) - 1e-9


def test_doubled_step_halves_the_deviation_in_lsb():
    delays = [64e-12] * 11 + [68e-12]
    doubled = [128e-12] * 11 + [132e-12]
    assert mismatch.stage_deviation(doubled)[1] == pytest.approx(mismatch.stage_deviation(delays)[1] / 2, rel=0.01)


@pytest.mark.parametrize("delays", [[64e-12] * 11, [64e-12] * 13, [64e-12] * 11 + [-1e-12], [64e-12] * 11 + [2e-9]])
def test_missing_or_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        mismatch.stage_deviation(delays)


def test_arbiter_device_shifts_take_tap_side_less_stop_side():
    lines = mismatch.device_lines("arb").splitlines()
    inputs = next(line for line in lines if line.startswith("let arb_input_dvth_mv"))
    assert inputs.index("xdut.xn1a.") < inputs.index(" - ") < inputs.index("xdut.xn2a.")
    cross = next(line for line in lines if line.startswith("let arb_cross_dvth_mv"))
    assert "nfet_01v8_lvt[delvto]" in cross and cross.index("xn1b") < cross.index("xn2b")
    assert cross.endswith("* 1000")
    assert "print arb_input_dvth_mv" in lines and "print arb_cross_dvth_mv" in lines


def test_fine_arbiter_has_no_device_shifts():
    assert mismatch.device_lines("farb") == ""
