# ------------------------------------------------------------------------------
# test_wake_power.py  wake-up and supply-current arithmetic
# ------------------------------------------------------------------------------
import pytest

from tdc import converter, power, spice, wakeup


# ------------------------------------------------------------------------------
# wake-up
# ------------------------------------------------------------------------------

def test_wake_time_is_release_to_valid():
    assert wakeup.wake_time_ns(100.5e-9, 22.25e-9) == pytest.approx(78.25, abs=1e-9)


def test_wake_time_before_release_fails():
    # swapped edges give a negative time, which must not pass a lone maximum
    with pytest.raises(spice.SimulationError):
        wakeup.wake_time_ns(22.25e-9, 100.5e-9)


def test_first_valid_skips_codes_read_before_the_release():
    outputs = [(10, True, False, False), (11, False, False, False), (40, True, False, False), (41, True, False, False)]
    released = converter.read_time(0) + 1e-9
    assert wakeup.first_valid(outputs, released) == 2
    assert wakeup.first_valid(outputs, 0.0) == 0
    assert wakeup.first_valid([(0, False, False, False)] * 3, 0.0) is None


def test_summary_takes_the_slower_case_in_both_orders():
    slow, fast = (81.0, 40, 40, False), (62.0, 40, 41, False)
    for results in ({"a": slow, "b": fast}, {"b": fast, "a": slow}):
        values = wakeup.summary(results)
        assert values["wake_ns"] == 81.0
        assert values["wake_errors"] == 0


def test_summary_fails_a_wrong_first_code_or_a_kept_code():
    values = wakeup.summary({"pd_late": (60.0, 40, 45, False)})
    assert values["wake_errors"] == 1 and values["wake_ns"] > 100
    values = wakeup.summary({"pd_late": (60.0, 40, 40, True)})
    assert values["wake_errors"] == 1 and values["wake_ns"] > 100


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        wakeup.summary({})


# ------------------------------------------------------------------------------
# supply current
# ------------------------------------------------------------------------------

def measured(span, analog, logic, blocks):
    found = {f"ia_{span}": [analog], f"id_{span}": [logic]}
    found |= {f"ib_{span}_{group}": [value] for group, value in zip(power.GROUPS, blocks)}
    return found


def test_supply_sources_give_positive_load_current():
    blocks = [10e-6, 20e-6, 5e-6, 4e-6, 60e-6, 30e-6, 25e-6]
    values = power.figures(measured("conv", -154e-6, -40e-6, blocks), ["conv"])
    assert values["idd_analog_ua"] == pytest.approx(154.0)
    assert values["idd_logic_ua"] == pytest.approx(40.0)
    assert values["idd_ua"] == pytest.approx(194.0)
    assert values["idd_ta_core_ua"] == pytest.approx(60.0)
    assert values["idd_front_ua"] == pytest.approx(10.0)


def test_power_down_figures_have_their_own_names():
    values = power.figures(measured("pd", -1.5e-6, -0.5e-6, [0.2e-6] * 7), ["pd"])
    assert values["ipd_ua"] == pytest.approx(2.0)
    assert "idd_ua" not in values


def test_a_supply_that_delivers_current_reads_negative():
    # a supply source with a positive current takes charge back; the figure must
    # show it as negative so that it can never pass as a small load
    values = power.figures(measured("pd", 1.0e-6, -0.5e-6, [0.0] * 7), ["pd"])
    assert values["ipd_ua"] == pytest.approx(-0.5)


def test_missing_block_current_fails():
    found = measured("conv", -154e-6, -40e-6, [1e-6] * 7)
    del found["ib_conv_fdl"]
    with pytest.raises(spice.SimulationError):
        power.figures(found, ["conv"])
