# ------------------------------------------------------------------------------
# test_converter.py  stimulus and decoding of the whole-converter benches
# ------------------------------------------------------------------------------

import re

import pytest

from tdc import converter, power
from tdc.converter import Period


# ------------------------------------------------------------------------------
# coarse decode, the same search as the tree and the logic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ones", range(1, 13))
def test_thermometer_gives_its_last_tap(ones):
    c = [True] * ones + [False] * (13 - ones)
    assert converter.coarse_index(c) == ones - 1


def test_bubble_follows_the_search_not_the_count():
    # taps 0 to 4 and a stray 7: the search tests c6 first and stays low
    c = [True] * 5 + [False, False, True] + [False] * 5
    assert converter.coarse_index(c) == 4
    # a stray 6 takes the upper half, as the tree does
    c = [True] * 3 + [False] * 3 + [True] + [False] * 6
    assert converter.coarse_index(c) == 6


def test_read_core_counts_fine_bits_and_flags():
    found = {f"core0_c{i}": [1.8 if i < 4 else 0.0] for i in range(13)}
    found |= {f"core0_f{i}": [1.8 if i in (0, 1, 2, 5) else 0.1] for i in range(32)}
    assert converter.read_core(found, 0, 1.8) == (3, 4, False, False)
    found["core0_c0"] = [0.0]
    assert converter.read_core(found, 0, 1.8)[2] is True


def test_read_outputs_weights_the_bits():
    found = {f"out2_dout{i}": [1.8 if i in (0, 3, 7) else 0.0] for i in range(8)}
    found |= {"out2_valid": [1.7], "out2_ovr": [0.05], "out2_unr": [0.0]}
    assert converter.read_outputs(found, 2, 1.8) == (1 + 8 + 128, True, False, False)
    del found["out2_unr"]
    with pytest.raises(Exception):
        converter.read_outputs(found, 2, 1.8)


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

def times(pwl):
    return [float(value) for value in re.findall(r"(\S+) (?:\{vdd\}|0\.0|0)", pwl[4:-1])]


def test_single_stop_lands_at_its_interval():
    pwl = converter.stop_pwl([Period("none"), Period("single", 250.0)])
    assert times(pwl)[1] == pytest.approx(converter.start(1) + 250e-12)


def test_running_dco_keeps_its_period_and_rising_times():
    periods = [Period("run", 100.0), Period("run", 300.0)]
    edges = times(converter.stop_pwl(periods))
    assert edges == sorted(edges)
    rises = edges[1::4]
    steps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert min(steps) > 0
    assert sum(abs(step - converter.DCO_PERIOD) < 1e-15 for step in steps) >= len(steps) - 2
    assert any(abs(rise - (converter.start(1) + 300e-12)) < 1e-15 for rise in rises)


def test_unknown_period_kind_fails():
    with pytest.raises(ValueError):
        converter.stop_pwl([Period("late", 10.0)])


def test_pwl_times_must_rise():
    with pytest.raises(ValueError):
        converter._pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])


def test_trim_code_out_of_range_fails():
    assert sum(line.startswith('vtrim') and '{vdd}' in line for line in converter.trim_sources(63)) == 6
    assert sum('{vdd}' in line for line in converter.trim_sources(5)) == 2
    with pytest.raises(ValueError):
        converter.trim_sources(64)


def test_saves_lists_every_probe_once_and_needs_one():
    line = converter.saves(["meas tran a when v(x.y)=0.9", "meas tran b avg i(vdda) from=0 to=1", "meas tran c find v(x.y) at=1"])
    assert line == "save v(x.y) i(vdda)"
    with pytest.raises(ValueError):
        converter.saves(["tran 1p 1n"])


# ------------------------------------------------------------------------------
# power bench, split supplies
# ------------------------------------------------------------------------------

def test_split_core_gives_every_block_its_supply():
    text = power.split_core()
    instances = [line for line in text.split("\n") if line.startswith("x")]
    assert instances
    for line in instances:
        kind = line.split()[-1]
        group = power.MEMBERS.get(kind, kind)
        assert f" vdd_{group} vss {kind}" in line
    assert any(line.endswith("vdd_cmux vss cmux_gate") for line in instances)
    assert re.search(r"(?m)^\.subckt tdc_core_split .* vdd_front .* vdd_farb vss$", text)


# ------------------------------------------------------------------------------
# transfer plan
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, over", [("tt", 5), ("ss_hot", 3)])
def test_transfer_plan_holds_every_case(monkeypatch, corner, over):
    from tdc import transfer
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    periods = transfer.plan(60.0)
    kinds = [period.kind for period in periods]
    assert kinds.count("none") == 1 and kinds.count("before") == 1
    inside = sorted(p.interval_ps for p in periods if p.kind in ("dco", "single") and p.interval_ps < 500)
    assert inside == [0, 70, 150, 200, 230, 300, 380, 420]
    beyond = sorted(p.interval_ps for p in periods if p.kind == "single" and p.interval_ps >= 500)
    assert len(beyond) == over and beyond[0] == pytest.approx(10.5 * 60 + 0.5 * 60)


def test_transfer_runs_follow_each_missing_stop_with_a_good_one(monkeypatch):
    from tdc import transfer
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    periods = transfer.plan(60.0)
    for run in (periods[0::transfer.CHUNKS], periods[1::transfer.CHUNKS]):
        for k, period in enumerate(run[:-1]):
            if period.kind in ("none", "before"):
                assert run[k + 1].kind == "dco"


def test_coarse_step_spans_twelve_taps():
    from tdc import transfer
    assert transfer.coarse_step(-113.0, 643.0) == pytest.approx(63.0)
    with pytest.raises(ValueError):
        transfer.coarse_step(643.0, -113.0)


def test_only_periods_past_the_end_tap_or_without_a_stop_skip_the_grid(monkeypatch):
    from tdc import transfer
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    periods = transfer.plan(60.0)
    idle = transfer.coarse_only(periods, 60.0)
    kinds = sorted((periods[k].kind, periods[k].interval_ps) for k in idle)
    assert kinds == [("before", 0.0), ("none", 0.0), ("single", 750.0), ("single", 990.0),
                     ("single", 1230.0), ("single", 1530.0)]
    assert not transfer.coarse_only(periods, 120.0) & {k for k, p in enumerate(periods) if p.kind == "single" and p.interval_ps < 1500}
