# ------------------------------------------------------------------------------
# test_ta_mismatch.py  held-trim gain deviation and sample sweep
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from tdc import spice, ta_mismatch, trim

CASES = Path(__file__).parent / "cases"


def found(name):
    return spice.values((CASES / name).read_text())


# ------------------------------------------------------------------------------
# deviation against the nominal gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sample, nominal, expected", [(9.09, 9.0, 1.0), (9.0, 9.09, -0.990099), (4.5, 9.0, -50.0)])
def test_deviation_known_answer_both_signs(sample, nominal, expected):
    assert ta_mismatch.deviation_pct(sample, nominal) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("sample, nominal", [(None, 9.0), (9.0, None), (float("nan"), 9.0), (9.0, 0.0), (-9.0, 9.0)])
def test_deviation_without_a_valid_gain_fails(sample, nominal):
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.deviation_pct(sample, nominal)


# ------------------------------------------------------------------------------
# sample pair read from a session log
# ------------------------------------------------------------------------------

def test_pair_known_answer():
    # d = 8 x + 5 ps at x = -30 ps and +30 ps
    figures = ta_mismatch.pair_figures(found("ta_mismatch_pair.log"))
    assert figures["gain"] == pytest.approx(8.0, rel=1e-6)
    assert figures["offset_ps"] == pytest.approx(5.0, abs=1e-6)
    assert figures["offset_in_ps"] == pytest.approx(-0.625, abs=1e-6)


def test_pair_gain_is_not_halved_or_doubled_by_the_input_step():
    doubled = {"pair_x": [-60e-12, 60e-12], "pair_d": [-475e-12, 485e-12]}
    assert ta_mismatch.pair_figures(doubled)["gain"] == pytest.approx(8.0, rel=1e-6)


def test_pair_with_swapped_outputs_fails():
    swapped = {"pair_x": [-30e-12, 30e-12], "pair_d": [245e-12, -235e-12]}
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.pair_figures(swapped)


def test_pair_with_inputs_in_the_wrong_order_fails():
    reversed_inputs = {"pair_x": [30e-12, -30e-12], "pair_d": [-235e-12, 245e-12]}
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.pair_figures(reversed_inputs)


def test_pair_missing_a_conversion_fails():
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.pair_figures(found("ta_mismatch_pair_short.log"))


def test_pair_missing_entirely_or_unresolved_fails():
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.pair_figures({})
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.pair_figures({"pair_x": [-30e-12, 30e-12], "pair_d": [-235e-12, math.nan]})


def test_nominal_gain_is_the_searched_gain_of_the_held_code():
    result = trim.Trim(code=22, t_c=65e-12, t_f=33e-12, target=8.1, gains={21: 8.05, 22: 8.12, 23: 8.19})
    assert ta_mismatch.nominal_gain(result) == 8.12
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.nominal_gain(trim.Trim(code=22, t_c=65e-12, t_f=33e-12, target=8.1, gains={21: 8.05}))


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def test_nominal_deck_switches_mismatch_off_after_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt_mm\n.option seed=3 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = ta_mismatch.nominal_deck(tmp_path).splitlines()
    copy = tmp_path / "header_nominal.spice"
    assert f".include {copy}" in lines and f".include {header}" not in lines
    assert copy.read_text().splitlines() == [".lib kit tt_mm", ".temp 27", ta_mismatch.NOMINAL]


def test_nominal_decks_of_two_samples_are_the_same_run(tmp_path, monkeypatch):
    decks = []
    for seed in (1, 2):
        folder = tmp_path / f"sample_{seed}"
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* tt sample {seed}\n.lib {spice.KIT_LIB} tt_mm\n.option seed={seed}\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        netlist = folder / "cells.spice"
        netlist.write_text(".subckt cell a b\n.ends cell\n")
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        decks.append(spice.expanded(ta_mismatch.nominal_deck(folder)))
    assert decks[0] == decks[1]


def test_sample_deck_holds_the_code_and_keeps_mismatch(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt_mm\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = ta_mismatch.sample_deck(tmp_path, 27, 60e-12)
    assert ta_mismatch.NOMINAL not in text
    assert "let code = 27" in text
    assert "let t_c = 6.000000e-11" in text
    assert text.count("print pair_x") == 2 and text.count("print pair_d") == 2


@pytest.mark.parametrize("code, t_c", [(64, 60e-12), (-1, 60e-12), (27, 0.0), (27, 2e-9)])
def test_sample_deck_out_of_range_fails(tmp_path, code, t_c):
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.sample_deck(tmp_path, code, t_c)


# ------------------------------------------------------------------------------
# spread over seeds
# ------------------------------------------------------------------------------

def test_spread_known_answer_in_both_orders():
    # mean 2, sample sigma 1
    assert ta_mismatch.spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))
    assert ta_mismatch.spread([3.0, 1.0, 2.0]) == pytest.approx((2.0, 1.0))
    assert ta_mismatch.spread([-0.5, 0.5]) == pytest.approx((0.0, math.sqrt(0.5)))


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, float("nan")], [1.0, 2.0, 1.0]])
def test_spread_without_distinct_samples_fails(samples):
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.spread(samples)


@pytest.mark.parametrize("text, expected", [("1-8", [1, 2, 3, 4, 5, 6, 7, 8]), ("3,1", [3, 1]), ("5", [5])])
def test_seed_list(text, expected):
    assert ta_mismatch.seeds(text) == expected


@pytest.mark.parametrize("text", ["", "a-b", "0-3", "8-1", "1,,2"])
def test_seed_list_garbled_fails(text):
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.seeds(text)


def test_nominal_deck_takes_a_given_header(tmp_path):
    header = tmp_path / "seed_header.spice"
    header.write_text(".lib kit tt_mm\n")
    lines = ta_mismatch.nominal_deck(tmp_path, header).splitlines()
    copy = tmp_path / "header_nominal.spice"
    assert f".include {copy}" in lines
    assert copy.read_text().splitlines() == [".lib kit tt_mm", ta_mismatch.NOMINAL]
    assert sum(line.startswith(".include") and "header" in line for line in lines) == 1
