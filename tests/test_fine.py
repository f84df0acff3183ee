# ------------------------------------------------------------------------------
# test_fine.py  fine block bench decks and readers
# ------------------------------------------------------------------------------

import statistics

import pytest

from tdc import fine, spice


def found_of(text):
    return spice.values(text)


# ------------------------------------------------------------------------------
# supply current
# ------------------------------------------------------------------------------

def test_power_reads_both_blocks_and_every_code():
    text = "fine_line_ua = 38.5\nfine_arb_ua = 12.25\n" + "".join(f"code{i} = {4 * i}\n" for i in range(5))
    line, arb, codes = fine.read_power(found_of(text))
    assert (line, arb) == (38.5, 12.25)
    assert codes == [0, 4, 8, 12, 16]


def test_power_fails_on_a_missing_code():
    text = "fine_line_ua = 38.5\nfine_arb_ua = 12.25\n" + "".join(f"code{i} = 1\n" for i in range(4))
    with pytest.raises(spice.SimulationError):
        fine.read_power(found_of(text))


def test_power_fails_on_a_current_of_the_wrong_sign():
    text = "fine_line_ua = -38.5\nfine_arb_ua = 12.25\n" + "".join(f"code{i} = 1\n" for i in range(5))
    with pytest.raises(fine.FineError):
        fine.read_power(found_of(text))


def test_power_deck_averages_after_the_first_period_and_spreads_the_lead(tmp_path):
    deck = fine.power_deck(tmp_path)
    stop = len(fine.LEADS) * fine.REF
    assert f"integ i(vline) from={fine.REF:.6e} to={stop:.6e}" in deck
    assert f"/ {stop - fine.REF:.6e}" in deck
    # amp_b leads amp_a by 450 ps in the second period
    rise_a = fine.REF + fine.AMP_RISE
    assert f"{rise_a * 1e12:.4f}p 0" in deck.split("vsa")[1].splitlines()[0]
    assert f"{(rise_a + 450e-12) * 1e12:.4f}p 0" in deck.split("vsb")[1].splitlines()[0]
    assert f"{(fine.REF + fine.CLEAR_RISE) * 1e12:.4f}p 0" in deck.split("vsc")[1].splitlines()[0]


# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------

def sample_text(stage, offsets, bracket=1e-15, skew=fine.CENTER):
    lines = [f"stage_delay = {stage + 1e-13 * index}" for index in range(fine.CHAIN - 4)]
    for offset in offsets:
        lines += [f"arb_offset = {offset}", f"arb_bracket = {bracket}", f"arb_skew = {skew}"]
    return "\n".join(lines) + "\n"


def test_match_reads_a_sample():
    stages, offsets = fine.read_match(found_of(sample_text(40e-12, [1e-12, -2e-12, 0.5e-12, 0])))
    assert len(stages) == fine.CHAIN - 4
    assert offsets == [1e-12, -2e-12, 0.5e-12, 0]


def test_match_fails_when_the_search_did_not_close():
    with pytest.raises(fine.FineError):
        fine.read_match(found_of(sample_text(40e-12, [1e-12] * fine.COPIES, bracket=5e-12)))


def test_match_fails_on_a_skew_at_the_search_edge():
    with pytest.raises(fine.FineError):
        fine.read_match(found_of(sample_text(40e-12, [1e-12] * fine.COPIES, skew=fine.CENTER - 0.99 * fine.SPAN)))


def test_match_fails_on_a_missing_offset():
    with pytest.raises(fine.FineError):
        fine.read_match(found_of(sample_text(40e-12, [1e-12] * (fine.COPIES - 1))))


def test_summary_pools_samples():
    first = ([40e-12, 42e-12], [1e-12, -1e-12])
    second = ([38e-12, 40e-12], [2e-12, 0.0])
    result = fine.summary([first, second])
    assert result["t_f_mean_ps"] == pytest.approx(40.0)
    assert result["t_f_sigma_ps"] == pytest.approx(statistics.stdev([40, 42, 38, 40]))
    assert result["arb_offset_mean_ps"] == pytest.approx(0.5)
    assert result["arb_offset_sigma_ps"] == pytest.approx(statistics.stdev([1, -1, 2, 0]))


def test_summary_refuses_equal_samples():
    same = ([40e-12], [1e-12])
    with pytest.raises(fine.FineError):
        fine.summary([same, same])


def test_match_deck_searches_every_copy(tmp_path):
    deck = fine.match_deck(tmp_path, 3)
    for copy in range(fine.COPIES):
        assert f"alter @vt{copy}[pwl] = tap_edge{copy}" in deck
        assert f"xarb{copy} tap{copy} sample low f{copy}" in deck
    assert "_mm" in (tmp_path / f"header_{spice.corner()}.spice").read_text()
