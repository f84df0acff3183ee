# ------------------------------------------------------------------------------
# test_residue.py  residue offset arithmetic and stop placement
# ------------------------------------------------------------------------------

import math

import pytest

from tdc import converter, residue, spice

T_C = 60e-12
SUPPLY = 1.8


def conversion_values(k=1, j=5, r=20e-12, x=-10e-12, taps_from=0.5e-9):
    """Probe values of one conversion whose tap j leads stop_level by r."""
    found = {f"k{k}_tap{i}": [taps_from + i * T_C] for i in range(residue.TAPS)}
    found |= {f"k{k}_c{i}": [SUPPLY if i <= j else 0.0] for i in range(residue.TAPS)}
    found[f"k{k}_stop_level"] = [taps_from + j * T_C + r]
    found[f"k{k}_residue_a"] = [2.0e-9]
    found[f"k{k}_residue_b"] = [2.0e-9 + x]
    return found


# ------------------------------------------------------------------------------
# offset
# ------------------------------------------------------------------------------

def test_centred_residue_has_no_offset():
    shift, codes = residue.offset(T_C / 2, 0.0, T_C)
    assert shift == pytest.approx(0.0, abs=1e-18)
    assert codes == pytest.approx(0.0, abs=1e-9)


def test_offset_in_fine_codes():
    # x 7.5 ps late at t_c = 60 ps is two fine codes
    shift, codes = residue.offset(20e-12, 20e-12 - 30e-12 + 7.5e-12, T_C)
    assert shift == pytest.approx(7.5e-12)
    assert codes == pytest.approx(2.0)


def test_swapped_residues_change_the_sign():
    late = residue.offset(20e-12, 5e-12, T_C)[1]
    early = residue.offset(20e-12, -25e-12, T_C)[1]
    assert late == pytest.approx(4.0)
    assert early == pytest.approx(-4.0)


@pytest.mark.parametrize("r, x, t_c", [(math.nan, 0.0, T_C), (0.0, math.inf, T_C), (0.0, 0.0, 0.0)])
def test_bad_figures_fail(r, x, t_c):
    with pytest.raises(ValueError):
        residue.offset(r, x, t_c)


# ------------------------------------------------------------------------------
# one conversion from its probes
# ------------------------------------------------------------------------------

def test_conversion_reads_tap_and_residues():
    j, r, x, t_c = residue.conversion(conversion_values(j=5, r=20e-12, x=-10e-12), 1, SUPPLY)
    assert j == 5
    assert r == pytest.approx(20e-12)
    assert x == pytest.approx(-10e-12)
    assert t_c == pytest.approx(T_C)
    assert residue.offset(r, x, t_c)[0] == pytest.approx(0.0, abs=1e-15)


def test_conversion_follows_the_passed_tap():
    found = conversion_values(j=7, r=45e-12, x=15e-12)
    j, r, _, _ = residue.conversion(found, 1, SUPPLY)
    assert (j, round(r * 1e12, 6)) == (7, 45.0)


def test_missing_probe_fails():
    found = conversion_values()
    del found["k1_residue_b"]
    with pytest.raises(spice.SimulationError):
        residue.conversion(found, 1, SUPPLY)


def test_failed_probe_fails():
    found = conversion_values()
    found["k1_stop_level"] = [math.nan]
    with pytest.raises(spice.SimulationError):
        residue.conversion(found, 1, SUPPLY)


def test_residue_from_the_wrong_edge_fails():
    found = conversion_values(x=15e-9)
    with pytest.raises(spice.SimulationError):
        residue.conversion(found, 1, SUPPLY)


def test_out_of_range_conversion_fails():
    found = conversion_values()
    found["k1_c0"] = [0.0]
    with pytest.raises(spice.SimulationError):
        residue.conversion(found, 1, SUPPLY)


# ------------------------------------------------------------------------------
# stop placement and printed figures
# ------------------------------------------------------------------------------

def test_stops_cover_one_step_after_the_target_tap():
    taps = [0.46e-9 + i * T_C for i in range(residue.TAPS)]
    j, intervals = residue.stop_intervals(taps, 0.8e-9, 0.3e-9, T_C)
    latency = 0.5e-9
    placed = [(interval * 1e-12 + latency - taps[j]) / T_C for interval in intervals]
    assert j == residue.TARGET_TAP
    assert placed == pytest.approx(residue.FRACTIONS)


def test_stops_move_to_a_tap_inside_the_dco_period():
    taps = [0.46e-9 + i * T_C for i in range(residue.TAPS)]
    j, intervals = residue.stop_intervals(taps, 0.6e-9, 0.3e-9, T_C)
    assert j == 3
    assert 30 < min(intervals) and max(intervals) < 417 - 30


def test_no_tap_inside_the_dco_period_fails():
    taps = [0.46e-9 + i * T_C for i in range(residue.TAPS)]
    with pytest.raises(ValueError):
        residue.stop_intervals(taps, 0.4e-9, 0.3e-9, T_C)


@pytest.mark.parametrize("lows", [(-0.05, -0.09), (-0.09, -0.05)])
def test_figures_average_and_flag_the_lowest_level(lows):
    found = {}
    for k, (r, x, low) in enumerate([(10e-12, -20e-12, lows[0]), (40e-12, 10e-12 + 3e-12, lows[1])], start=1):
        found |= conversion_values(k=k, r=r, x=x)
        found[f"k{k}_low"] = [low]
        found[f"k{k}_tap0_second"] = [0.5e-9 + 1.1e-9]
    found["front_conv"] = [-40e-6]
    values = residue.figures(found, 2, SUPPLY)
    assert values["offset_ps"] == pytest.approx(1.5)
    assert values["offset_lsb"] == pytest.approx(0.4)
    assert values["offset_lsb_spread"] == pytest.approx(0.8)
    assert values["residue_low_mv"] == pytest.approx(-90.0)
    assert values["front_idd_ua"] == pytest.approx(40.0)
    assert "front_pd_ua" not in values
    assert values["w2_ps"] == pytest.approx(1100.0)


def test_arming_lead_from_path_and_arming_time():
    found = {"k0_armed": [converter.start(0) + 0.16e-9], "k0_s_n": [converter.start(0) + 0.3e-9 + 0.22e-9]}
    assert residue.arming_lead(found, 0, 300.0) == pytest.approx(60e-12)
    found["k0_armed"] = [converter.start(0) + 0.25e-9]
    assert residue.arming_lead(found, 0, 300.0) == pytest.approx(-30e-12)
    del found["k0_s_n"]
    with pytest.raises(spice.SimulationError):
        residue.arming_lead(found, 0, 300.0)


# ------------------------------------------------------------------------------
# offset tap by tap
# ------------------------------------------------------------------------------

def test_tap_intervals_place_mid_step():
    taps = [0.5e-9 + i * T_C for i in range(residue.TAPS)]
    intervals = residue.tap_intervals(taps, 300e-12, T_C, [3, 11])
    assert intervals == pytest.approx([410.0, 890.0])


@pytest.mark.parametrize("chosen", [[0], [12], [-1]])
def test_tap_intervals_refuse_early_or_missing_steps(chosen):
    taps = [0.2e-9 + i * T_C for i in range(residue.TAPS)]
    with pytest.raises(ValueError):
        residue.tap_intervals(taps, 300e-12, T_C, chosen)


def tap_values(j=7, second_after=1.2e-9, sf_before=0.3e-9):
    found = conversion_values(j=j, r=20e-12, x=-12e-12)
    first = found[f"k1_tap{j}"][0]
    found[f"k1_second{j}"] = [first + second_after]
    found[f"k1_sf{j}"] = [first + second_after - sf_before]
    found["k1_stop"] = [found["k1_stop_level"][0] - 450e-12]
    found["k1_stop_residue"] = [found["k1_stop_level"][0] + 1.1e-9]
    found["k1_residue_a"] = [first + second_after + 400e-12]
    found["k1_residue_b"] = [found["k1_residue_a"][0] - 12e-12]
    return found


def test_tap_figures_known_answers():
    row = residue.tap_figures(tap_values(), 1, SUPPLY)
    assert row["tap"] == 7
    assert row["w2_ps"] == pytest.approx(1200.0)
    assert row["sf_margin_ps"] == pytest.approx(300.0)
    assert row["path_a_ps"] == pytest.approx(400.0)
    assert row["latency_ps"] == pytest.approx(450.0)
    assert row["replica_ps"] == pytest.approx(1100.0)
    assert row["offset_ps"] == pytest.approx(-12.0 - 20.0 + 30.0)


def test_late_sf_gives_negative_margin():
    assert residue.tap_figures(tap_values(sf_before=-40e-12), 1, SUPPLY)["sf_margin_ps"] == pytest.approx(-40.0)


def test_tap_figures_missing_second_edge_fails():
    found = tap_values()
    del found["k1_second7"]
    with pytest.raises(spice.SimulationError):
        residue.tap_figures(found, 1, SUPPLY)


# ------------------------------------------------------------------------------
# W2 pair spread
# ------------------------------------------------------------------------------

def test_pair_spread_of_known_samples():
    from tdc import residue_pair
    mean, sigma = residue_pair.spread([(1000.0, 998.0), (1001.0, 1003.0), (999.0, 999.0)])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.0)


def test_pair_repeated_sample_fails():
    from tdc import residue_pair
    with pytest.raises(ValueError):
        residue_pair.spread([(1000.0, 998.0), (1000.0, 998.0), (999.0, 999.0)])
