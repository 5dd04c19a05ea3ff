# ------------------------------------------------------------------------------
# test_line.py   line bench measurements on synthetic edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lubin import line

PERIOD = 200e-12
VDD = 0.7


def square(time, rises, highs, edge=4e-12):
    """Trapezoid wave with half-supply crossings at each rise and rise + high."""
    wave = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + high - edge / 2)) / edge, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def test_launch_delays_pairs_from_the_end():
    launches = 1e-9 + PERIOD * np.arange(6)
    delays = np.array([450, 450, 430, 430, 410, 410]) * 1e-12
    # Two power-up edges ahead of the paired ones are left out
    tiles = np.concatenate([[0.1e-9, 0.3e-9], launches + delays])
    assert line.launch_delays(launches, tiles, PERIOD) == pytest.approx(delays)


def test_launch_delays_fails_on_a_lost_edge():
    launches = 1e-9 + PERIOD * np.arange(6)
    tiles = launches + 450e-12
    with pytest.raises(ValueError, match="lost or added"):
        line.launch_delays(launches, np.concatenate([[1.1e-9], np.delete(tiles, 2)]), PERIOD)


def test_launch_delays_fails_on_too_few_edges():
    with pytest.raises(ValueError, match="only"):
        line.launch_delays([1e-9, 1.2e-9], [1.4e-9], PERIOD)


def test_nearest_delays_follows_the_expected_delay_across_a_period():
    launches = np.array([1.2e-9, 1.4e-9])
    tiles = np.array([1.43e-9, 1.63e-9, 1.83e-9])
    # Each tile edge is 230 ps after one launch and 430 ps after the one before it
    assert line.nearest_delays(launches, tiles, 440e-12, PERIOD) == pytest.approx([430e-12, 430e-12])
    assert line.nearest_delays(launches, tiles, 225e-12, PERIOD) == pytest.approx([230e-12, 230e-12])


def test_nearest_delays_fails_far_from_every_edge():
    with pytest.raises(ValueError, match="quarter period"):
        line.nearest_delays([1e-9], [1.5e-9, 1.7e-9], 100e-12, PERIOD)


# ------------------------------------------------------------------------------
# Coarse span
# ------------------------------------------------------------------------------

def test_spare_steps_known_answer():
    # 18 codes of 20 ps: 0.55 of 312.5 ps (171.9 ps) takes 9 steps, which leaves 4 at each end
    delays = 300 + 20 * np.arange(18)
    span = line.spare_steps(delays, 312.5)
    assert span["steps"] == 9
    assert span["spare"] == 4


def test_spare_steps_picks_the_best_placement():
    steps = np.full(17, 12.0)
    steps[10:] = 30.0
    delays = np.concatenate([[0.0], np.cumsum(steps)])
    assert line.spare_steps(delays, 200.0)["steps"] == 4
    assert line.spare_steps(delays[::-1] * -1 + delays[-1], 200.0)["steps"] == 4


def test_spare_steps_short_line_is_negative():
    assert line.spare_steps(10 * np.arange(18), 312.5)["spare"] == -1


def test_spare_steps_fails_on_falling_delays():
    with pytest.raises(ValueError, match="do not rise"):
        line.spare_steps(300 - 20 * np.arange(18), 312.5)


def test_inner_span_from_code_one_to_sixteen():
    delays = 100 + 12.5 * np.arange(18)
    assert line.inner_span(delays) == pytest.approx(15 * 12.5)


# ------------------------------------------------------------------------------
# Fine span
# ------------------------------------------------------------------------------

def fine_law(low=0.3, high=1.0):
    steps = np.linspace(low, high, 127)
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_codes_for_span_counts_from_each_end():
    delays = np.arange(128) * 0.5
    assert line.codes_for_span(delays, 10.0) == (20, 20)
    up, down = line.codes_for_span(fine_law(), 18.0)
    assert up > down


def test_codes_for_span_out_of_reach_counts_every_code():
    assert line.codes_for_span(np.arange(128) * 0.1, 20.0) == (128, 128)
    assert line.overlap_codes(np.arange(128) * 0.1, 20.0) == -1


def test_overlap_codes_takes_the_smaller_end():
    delays = fine_law()
    up, down = line.codes_for_span(delays, 18.0)
    assert line.overlap_codes(delays, 18.0) == 127 - up
    assert line.overlap_codes(-delays[::-1], 18.0) == 127 - up


def test_step_figures_known_answer():
    figures = line.step_figures(fine_law(0.25, 1.0))
    assert figures["largest"] == pytest.approx(1.0)
    assert figures["smallest"] == pytest.approx(0.25)
    assert figures["span"] == pytest.approx(127 * 0.625)


def test_local_step_is_the_mean_nearby():
    assert line.local_step(np.arange(128) * 0.7, 64) == pytest.approx(0.7)
    assert line.local_step(np.arange(128) * 0.7, 0) == pytest.approx(0.7)


def test_fine_curves_fail_on_garbled_input():
    with pytest.raises(ValueError):
        line.step_figures([1.0])
    with pytest.raises(ValueError):
        line.codes_for_span([0.0, np.nan, 2.0], 1.0)


# ------------------------------------------------------------------------------
# Duty capture
# ------------------------------------------------------------------------------

def test_needed_delta_by_polarity():
    assert line.needed_delta(0.45, 312.5, 3.0, True) == pytest.approx(-3.0)
    assert line.needed_delta(0.45, 312.5, 3.0, False) == pytest.approx(-31.25 - 3.0)
    assert line.needed_delta(0.55, 312.5, -2.0, False) == pytest.approx(31.25 + 2.0)


def test_reachable_delta_uses_the_inner_window_ends():
    codes = np.arange(128) * 0.5
    lowest, highest = line.reachable_delta(codes, codes, 20, 30)
    # fall 0 against rise 97, and fall 127 against rise 20
    assert lowest == pytest.approx(-97 * 0.5)
    assert highest == pytest.approx((127 - 20) * 0.5)


def test_reachable_delta_fails_on_a_window_past_the_span():
    codes = np.arange(128) * 0.5
    with pytest.raises(ValueError, match="window"):
        line.reachable_delta(codes, codes, 0, 30)


def test_capture_duty_inverting_known_answer():
    # 312.5 ps, dist 5 ps: 45 % needs -36.25 ps and 55 % needs +26.25 ps
    low, high = line.capture_duty(-40.0, 30.0, 312.5, 5.0, False)
    assert low == pytest.approx(50 * (1 - 35 / 312.5))
    assert high == pytest.approx(50 * (1 + 35 / 312.5))
    assert low < 45 < 55 < high


def test_capture_duty_follower_all_or_nothing():
    assert line.capture_duty(-40.0, 30.0, 200.0, 5.0, True) == (0.0, 100.0)
    assert line.capture_duty(-4.0, 30.0, 200.0, 5.0, True) is None


def test_fall_code_for_lands_on_the_delta():
    codes = np.arange(128) * 0.5
    code, miss = line.fall_code_for(codes, codes, 64, -10.0)
    assert code == 44
    assert miss == pytest.approx(0.0)
    code, miss = line.fall_code_for(codes, codes, 10, -10.0)
    assert code == 0
    assert miss == pytest.approx(5.0)


# ------------------------------------------------------------------------------
# Runts and edge errors
# ------------------------------------------------------------------------------

def test_runts_finds_a_short_phase_in_the_window_only():
    time = np.arange(0, 2e-9, 0.5e-12)
    rises = [0.2e-9, 0.4e-9, 0.6e-9, 1.0e-9, 1.2e-9]
    highs = [90e-12, 90e-12, 30e-12, 90e-12, 90e-12]
    wave = square(time, rises, highs)
    found = line.runts(time, wave, VDD / 2, 90e-12, 0.1e-9, 1.9e-9)
    assert found == pytest.approx([0.6e-9], abs=1e-12)
    assert line.runts(time, wave, VDD / 2, 90e-12, 0.9e-9, 1.9e-9).size == 0


def test_runts_counts_low_phases_too():
    time = np.arange(0, 1.5e-9, 0.5e-12)
    wave = square(time, [0.2e-9, 0.33e-9, 0.6e-9], [110e-12, 110e-12, 110e-12])
    found = line.runts(time, wave, VDD / 2, 90e-12, 0.1e-9, 1.4e-9)
    assert found == pytest.approx([0.31e-9], abs=1e-12)


def test_runts_fails_without_a_whole_phase():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(ValueError):
        line.runts(time, np.zeros_like(time), VDD / 2, 90e-12, 0.1e-9, 0.9e-9)


def test_worst_error_keeps_sign_in_both_orders():
    assert line.worst_error([101.0, 98.5, 100.2], 100.0, 0.5) == pytest.approx(-3.0)
    assert line.worst_error([98.5, 101.0, 100.2][::-1], 100.0, 0.5) == pytest.approx(-3.0)
    assert line.worst_error([101.6, 99.0], 100.0, 0.5) == pytest.approx(3.2)


def test_worst_error_fails_on_empty_or_bad_step():
    with pytest.raises(ValueError):
        line.worst_error([], 100.0, 0.5)
    with pytest.raises(ValueError):
        line.worst_error([100.0], 100.0, 0.0)


def test_per_mv_sign_and_scale():
    assert line.per_mv(460.0, 469.2, 7.0) == pytest.approx(9.2 / 7)
    with pytest.raises(ValueError):
        line.per_mv(460.0, 469.2, 0.0)


def test_settled_value_agrees_or_fails():
    assert line.settled_value([400e-12, 400.2e-12, 400.1e-12], "x") == pytest.approx(400.1e-12)
    with pytest.raises(ValueError, match="no edge"):
        line.settled_value([], "x")
    with pytest.raises(ValueError, match="spread"):
        line.settled_value([400e-12, 402e-12], "x")


# ------------------------------------------------------------------------------
# Controller walks
# ------------------------------------------------------------------------------

def test_walk_steps_sixteen_codes_then_lands():
    assert line.walk(20, 64) == 36
    assert line.walk(60, 64) == 64
    assert line.walk(100, 30) == 84
    assert line.walk(40, 30) == 30


def test_reload_walks_fall_to_rise_before_the_flip():
    start = {"pol": 1, "coarse": 9, "rise": 64, "fall": 20}
    target = {"pol": 0, "coarse": 6, "rise": 70, "fall": 60}
    states = line.reload_walk(start, target)
    flip = next(index for index, state in enumerate(states) if state["pol"] == 0)
    assert states[flip - 1]["fall"] == states[flip - 1]["rise"] == 64
    assert all(state["rise"] == 64 for state in states[:flip + 1])
    assert [state["coarse"] for state in states[:3]] == [8, 7, 6]
    assert states[-1] == target


def test_reload_in_fallback_keeps_fall_on_rise():
    start = {"pol": 0, "coarse": 4, "rise": 20, "fall": 20}
    states = line.reload_walk(start, {"pol": 0, "coarse": 4, "rise": 60, "fall": 0}, fallback=True)
    assert all(state["fall"] == state["rise"] for state in states)
    assert states[-1]["rise"] == 60


# ------------------------------------------------------------------------------
# Coarse line timing
# ------------------------------------------------------------------------------

def test_forward_lags_follow_the_edge_unit_by_unit():
    launch = 1e-9
    segments = [np.array([launch + lag - PERIOD, launch + lag, launch + lag + PERIOD]) for lag in (30e-12, 40e-12, 51e-12)]
    assert line.forward_lags(launch, segments, PERIOD) == pytest.approx([30e-12, 40e-12, 51e-12])


def test_forward_lags_fail_on_a_missing_unit():
    with pytest.raises(ValueError, match="segment 2"):
        line.forward_lags(1e-9, [np.array([1.03e-9]), np.array([0.5e-9])], PERIOD)


def test_turn_units_from_the_last_segment_reached():
    launches = np.array([1e-9, 1.2e-9, 1.4e-9])
    lags = [30e-12, 40e-12, 50e-12]
    # The first launch reaches units 1 to 3, the second units 1 and 2, the third unit 1 only
    segments = [launches + 30e-12, launches[:2] + 40e-12, launches[:1] + 50e-12]
    assert list(line.turn_units(launches, lags, segments, PERIOD)) == [3, 2, 1]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_codes_drive_only_changed_pins_with_ten_ps_edges():
    codes = line.Codes(VDD, 0, 3, 64, 64)
    codes.set(1e-9, coarse=4, rise=65)
    text = codes.sources()
    assert "vcoarse3 coarse3 0 pwl( 0 0 1e-09 0 1.01e-09 0.7 )" in text
    assert "vcoarse5 coarse5 0 0" in text
    # Rise code 64 to 65 moves line 64 alone, a PMOS leg, which goes high
    assert "vrise_t64 rise_t64 0 pwl( 0 0 1e-09 0 1.01e-09 0.7 )" in text
    assert "vrise_t63 rise_t63 0 0" in text and "vrise_t65 rise_t65 0 0.7" in text
    assert "vfall_t0 fall_t0 0 0" in text and "vfall_t1 fall_t1 0 0.7" in text


def test_codes_refuse_changes_out_of_order_or_range():
    codes = line.Codes(VDD, 0, 3, 64, 64)
    codes.set(1e-9, rise=1)
    with pytest.raises(ValueError):
        codes.set(0.5e-9, rise=2)
    with pytest.raises(ValueError):
        codes.set(2e-9, coarse=18)


def test_reference_edges_at_half_supply():
    reference = line.Reference(VDD, start=100e-12)
    reference.add(5e9, 0.45, 2)
    assert reference.rise(1) == pytest.approx(100e-12 + PERIOD + 7.5e-12)
    assert reference.fall(1) - reference.rise(1) == pytest.approx(90e-12)
    with pytest.raises(ValueError):
        reference.add(5e9, 0.05)


def test_padded_stop_lands_between_steps():
    assert line.padded(4.8e-9, 2e-12) == pytest.approx(4.801e-9)
    assert line.padded(4.8001e-9, 2e-12) == pytest.approx(4.803e-9)


def test_line_deck_whole_and_cut(tmp_path):
    class Corner:
        name, vdd = "tt_test", VDD
        header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    Corner.header.write_text("* header\n")
    Corner.netlist.write_text("* cells\n")
    reference = line.Reference(VDD)
    reference.add(5e9, 0.5, 2)
    codes = line.Codes(VDD, 0, 0, 64, 64)
    whole = line.line_deck("t", Corner, reference, codes, 1e-9, 2e-12)
    cut = line.line_deck("t", Corner, reference, codes, 1e-9, 2e-12, units=1)
    assert "coarse_line" in whole and "coarse_line.sp" in whole
    assert "xunit0 line_in vdd coarse0 cseg1 coarse_out vdd 0 coarse_unit" in cut
    for text in (whole, cut):
        assert "ctile tile 0 {40f*cap_scale}" in text
        assert "rref ref_source ref 200" in text
        assert "tran 2e-12 1.001e-09 0 2e-12 uic" in text


def test_cut_line_chains_units_and_ties_the_last_return():
    text = line.cut_line(3).splitlines()
    assert text[0] == "xunit0 line_in cret1 coarse0 cseg1 coarse_out vdd 0 coarse_unit"
    assert text[1] == "xunit1 cseg1 cret2 coarse1 cseg2 cret1 vdd 0 coarse_unit"
    assert text[2] == "xunit2 cseg2 vdd coarse2 cseg3 cret2 vdd 0 coarse_unit"
    with pytest.raises(ValueError):
        line.cut_line(18)


def test_line_deck_fails_without_its_inputs(tmp_path):
    class Corner:
        name, vdd = "tt_test", VDD
        header, netlist = tmp_path / "missing.sp", tmp_path / "cells.sp"
    with pytest.raises(FileNotFoundError):
        line.line_deck("t", Corner, line.Reference(VDD), line.Codes(VDD, 0, 0, 0, 0), 1e-9, 2e-12)
