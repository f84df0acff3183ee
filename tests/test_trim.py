# ------------------------------------------------------------------------------
# test_trim.py  trim search decisions and the ta bench figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tdc import spice, ta, trim


def linear(start=7.0, step=0.06):
    return lambda code: start + step * code


def recorded(model, target):
    """The gains in the order that the search asks for them."""
    order = []

    def measure(code):
        order.append((code, model(code)))
        return model(code)

    code, _ = trim.search(measure, target)
    return code, order


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

def test_binary_search_finds_nearest_below():
    # 33 gives 8.98 and 34 gives 9.04, so 33 is nearer 9.0
    code, gains = trim.search(linear(), 9.0)
    assert code == 33
    assert [32, 48, 40, 36, 34, 33] == list(gains)[:6]


def test_walk_moves_up_when_the_next_code_is_nearer():
    # the bisection stops at 33 (8.98 <= 9.035), but 34 (9.04) is nearer
    code, gains = trim.search(linear(), 9.035)
    assert code == 34
    assert 35 in gains


def test_walk_moves_down_past_a_dip():
    def dipped(code):
        return linear()(code) - (0.12 if code == 32 else 0.0)
    # 32 reads 8.80, so the bisection keeps it, but 31 (8.86) is nearer 8.87
    code, gains = trim.search(dipped, 8.87)
    assert code == 31
    assert {30, 31, 32, 33} <= set(gains)


@pytest.mark.parametrize("target, end", [(6.5, 0), (11.0, 63)])
def test_end_code_fails(target, end):
    with pytest.raises(trim.TrimError, match=f"end code {end}"):
        trim.search(linear(), target)


def test_falling_gain_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 11.0 - 0.06 * code, 9.0)


# ------------------------------------------------------------------------------
# replay of the session record
# ------------------------------------------------------------------------------

def test_replay_accepts_the_search_order():
    code, order = recorded(linear(), 9.035)
    assert trim.decide(order, 9.035)[0] == code == 34


def test_replay_rejects_a_different_order():
    _, order = recorded(linear(), 9.0)
    order[1], order[2] = order[2], order[1]
    with pytest.raises(trim.TrimError, match="order"):
        trim.decide(order, 9.0)


def test_replay_rejects_a_missing_code():
    _, order = recorded(linear(), 9.0)
    with pytest.raises(trim.TrimError, match="never simulated"):
        trim.decide(order[:-1], 9.0)


def test_replay_rejects_a_gain_that_is_not_finite():
    _, order = recorded(linear(), 9.0)
    order[3] = (order[3][0], math.nan)
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.decide(order, 9.0)


def session(target=9.0, t_c=60e-12, model=linear()):
    code, order = recorded(model, target)
    return code, {
        "trim_t_c": [t_c], "trim_t_f": [target * t_c / 16], "trim_target": [target],
        "trim_trial": [float(c) for c, _ in order], "trim_trial_gain": [g for _, g in order],
        "trim_code": [float(code)],
    }


def test_read_returns_code_and_neighbours():
    code, found = session()
    result = trim.read(found)
    assert result.code == code == 33
    assert result.neighbour(-1) == pytest.approx(8.92)
    assert result.neighbour(1) == pytest.approx(9.04)
    assert result.t_f == pytest.approx(33.75e-12)


def test_read_rejects_a_session_choice_that_differs():
    _, found = session()
    found["trim_code"] = [34.0]
    with pytest.raises(trim.TrimError, match="session chose"):
        trim.read(found)


def test_read_rejects_swapped_stage_delays():
    _, found = session()
    found["trim_t_c"], found["trim_t_f"] = found["trim_t_f"], found["trim_t_c"]
    with pytest.raises(trim.TrimError, match="plausible"):
        trim.read(found)


def test_read_rejects_garbled_record():
    _, found = session()
    found["trim_trial"][2] = 40.5
    with pytest.raises(trim.TrimError, match="whole"):
        trim.read(found)
    _, found = session()
    del found["trim_trial_gain"][-1]
    with pytest.raises(trim.TrimError, match="holds"):
        trim.read(found)


# ------------------------------------------------------------------------------
# ta bench figures
# ------------------------------------------------------------------------------

def sweep_values(t_c=60e-12, alpha=3.0, tau=12.0, charge=1.0e-12):
    x = np.arange(-6, 7) * 0.1 * t_c
    dout = tau * t_c * np.log((alpha * t_c + x) / (alpha * t_c - x))
    _, found = session(t_c=t_c)
    found.update({"sweep_x": list(x), "sweep_d": list(dout), "sweep_charge": [-13 * charge]})
    return found


def test_bench_figures_from_the_ideal_law():
    found = sweep_values()
    values = ta.figures(found, trim.read(found))
    assert values["gain_err_pct"] == pytest.approx(2.52, abs=0.02)
    assert values["gain"] == pytest.approx(8.0756, rel=1e-4)
    assert values["alpha_ps"] == pytest.approx(180.0, rel=1e-4)
    assert values["tau_ps"] == pytest.approx(720.0, rel=1e-4)
    assert values["gain_1"] == pytest.approx(values["gain_12"])
    # 1 pC a conversion at 32 MHz
    assert values["idd_ua"] == pytest.approx(32.0)
    assert values["trim_code"] == 33


def test_bench_fails_on_a_short_sweep():
    found = sweep_values()
    found["sweep_d"] = found["sweep_d"][:-1]
    with pytest.raises(Exception, match="12 outputs"):
        ta.figures(found, trim.read(found))


def test_search_with_given_delays_drops_the_chains(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = trim.deck(tmp_path, delays=(65e-12, 33e-12))
    assert "xc1 " not in text and "xf1 " not in text and "xta " in text
    assert "let t_c = 6.500000e-11" in text and "let t_f = 3.300000e-11" in text
    full = trim.deck(tmp_path)
    assert "xc1 " in full and "meas tran coarse" in full


def test_swapped_stage_delays_fail():
    assert trim.stages({"trim_t_c": [65e-12], "trim_t_f": [33e-12]}) == (65e-12, 33e-12)
    with pytest.raises(trim.TrimError):
        trim.stages({"trim_t_c": [33e-12], "trim_t_f": [65e-12]})
    with pytest.raises(spice.SimulationError):
        trim.stages({"trim_t_c": [65e-12]})


def test_sweep_deck_holds_the_found_code_and_no_search(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    result = trim.Trim(code=37, t_c=65.384e-12, t_f=33.1e-12, target=8.1)
    text = ta.sweep_deck(tmp_path, result)
    assert "let code = 37" in text and "let t_c = 6.538400e-11" in text
    assert "binary search" not in text and "trim_trial" not in text
    assert text.count("print sweep_x") == len(ta.POINTS)
    assert f"tran {ta.STEP} " in text
