# ------------------------------------------------------------------------------
# test_ta_mismatch.py  held-trim gain deviation and sample sweep
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from tdc import spice, ta_mismatch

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
# sweep read from a session log
# ------------------------------------------------------------------------------

def test_sweep_of_the_ideal_law():
    # alpha 3 t_c, tau 12 t_c and 5 ps at the output
    figures = ta_mismatch.sweep_figures(found("ta_mismatch_law.log"))
    assert figures["gain"] == pytest.approx(8.0756, rel=1e-4)
    assert figures["offset_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["offset_in_ps"] == pytest.approx(-5.0 / 8.0756, rel=1e-3)
    assert figures["gain_err_pct"] == pytest.approx(2.52, abs=0.02)


def test_sweep_missing_a_point_fails():
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.sweep_figures(found("ta_mismatch_short.log"))


def test_sweep_missing_entirely_fails():
    with pytest.raises(ta_mismatch.MismatchError):
        ta_mismatch.sweep_figures({})


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def test_nominal_deck_switches_mismatch_off_after_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt_mm\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = ta_mismatch.nominal_deck(tmp_path).splitlines()
    place = lines.index(f".include {header}")
    assert lines[place + 1] == ta_mismatch.NOMINAL


def test_sample_deck_holds_the_code_and_keeps_mismatch(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit tt_mm\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = ta_mismatch.sample_deck(tmp_path, 27, 60e-12)
    assert ta_mismatch.NOMINAL not in text
    assert "let code = 27" in text
    assert "let t_c = 6.000000e-11" in text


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
    place = lines.index(f".include {header}")
    assert lines[place + 1] == ta_mismatch.NOMINAL
    assert sum(line.startswith(".include") and "header" in line for line in lines) == 1
