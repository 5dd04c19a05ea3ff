# ------------------------------------------------------------------------------
# test_fine_line_records.py   measurements and schedules of the fine line records
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "fine_line_records",
    Path(__file__).resolve().parent.parent / "benches" / "blocks" / "fine_line_records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)

CASES  = Path(__file__).resolve().parent / "cases"
PS     = 1e-12
PERIOD = 200e-12
VDD    = 0.7


def delays_from(steps, start=300.0):
    return (start + np.concatenate([[0.0], np.cumsum(steps)])) * PS


def timing(line=100.0, longest=150.0):
    return records.Timing(5 * PS, {side: (line * PS, (line + 60) * PS) for side in records.SIDES}, longest * PS)


# ------------------------------------------------------------------------------
# Thermometer pins
# ------------------------------------------------------------------------------

def test_pin_levels_follow_the_leg_polarity():
    # rise: PMOS legs on even lines, fall: PMOS legs on odd lines
    assert records.pin_high("rise", 0, 1) and not records.pin_high("rise", 0, 0)
    assert records.pin_high("rise", 1, 1) and not records.pin_high("rise", 1, 2)
    assert not records.pin_high("fall", 0, 1) and records.pin_high("fall", 0, 0)
    assert records.pin_high("fall", 1, 2) and not records.pin_high("fall", 1, 1)
    with pytest.raises(ValueError):
        records.pin_high("rise", 127, 0)
    with pytest.raises(ValueError):
        records.pin_high("rise", 0, 128)


def test_a_move_toggles_only_the_lines_between_the_codes():
    schedule = records.Schedule(60, 64)
    schedule.move("rise", 400 * PS, 64)
    assert sorted(line for side, line in schedule.toggles if side == "rise") == [60, 61, 62, 63]
    assert [level for _, level in schedule.points("rise", 60)] == [False, False, False, True]
    assert [level for _, level in schedule.points("rise", 61)] == [False, True, True, False]
    assert schedule.points("rise", 60)[-1] == (pytest.approx(410 * PS), True)
    assert schedule.points("rise", 58) == [(0.0, False), (records.RAMP, True)]


def test_a_pin_moved_again_inside_its_edge_fails():
    schedule = records.Schedule(0, 64)
    schedule.move("rise", 400 * PS, 1)
    schedule.move("rise", 405 * PS, 0)
    with pytest.raises(ValueError, match="inside its last edge"):
        schedule.points("rise", 0)
    with pytest.raises(ValueError):
        records.Schedule(0, 64).move("fall", 400 * PS, 128)


def test_moves_land_on_the_whole_ps_grid():
    schedule = records.Schedule(0, 64)
    schedule.move("rise", 400.4 * PS, 1)
    assert schedule.moves[0][0] == pytest.approx(400 * PS)


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def test_a_step_is_timed_a_quarter_period_before_its_stage():
    moment = records.step_time(timing(), "rise", 10, 1)
    reach = 5 + 0.5 / 16 * (100 + 60 / 127)
    expected = records.source_edge("rise", 10) + (reach - 50 - 5) * PS
    assert moment == pytest.approx(expected)
    later = records.step_time(timing(), "fall", 10, 17)
    assert later - records.source_edge("fall", 10) == pytest.approx(
        (5 + 0.5 / 16 * (100 + 60 * 17 / 127) - 55) * PS)


def test_the_sweep_holds_the_other_code_at_64_and_steps_one_code_a_cycle():
    schedule, windows, power, stop = records.sweep_schedule(timing())
    assert len(windows) == 2 * records.CODES
    assert [window["code"] for window in windows[:3]] == [0, 1, 2]
    assert all(windows[index + 1]["cycle"] == windows[index]["cycle"] + 1 for index in range(127))
    assert windows[0]["other"] == windows[0]["cycle"]
    assert windows[128]["other"] == windows[128]["cycle"] + 1
    assert power[1] - power[0] == pytest.approx(records.POWER_CYCLES * PERIOD)
    assert power[1] < min(moment for moment, *_ in schedule.moves)
    assert stop > records.source_edge("rise", windows[-1]["other"])
    fall_moves = [move for move in schedule.moves if move[1] == "fall"]
    assert all(old == MIDDLE for _, _, old, _ in fall_moves[:1])
    assert schedule.code == {"rise": 64, "fall": 64}


MIDDLE = 64


def test_mismatch_runs_step_both_codes_together():
    schedule, windows, stop = records.mismatch_schedule(timing())
    assert len(windows) == 2 * records.CODES
    assert schedule.start == {"rise": 0, "fall": 0}
    assert schedule.code == {"rise": 127, "fall": 127}
    assert windows[2]["cycle"] == windows[0]["cycle"] + 1


def test_code_changes_cover_each_move_at_ten_instants():
    schedule, events, stop = records.change_schedule(timing(longest=250.0))
    assert len(events) == 2 * len(records.MOVES) * records.INSTANTS
    phases = {round((event["time"] - records.START) / PS) % 200 for event in events}
    assert phases == {20 * instant for instant in range(records.INSTANTS)}
    for event in events:
        assert event["end"] - event["time"] >= 2 * PERIOD - 1e-15
    assert {event["side"] for event in events[:60]} == {"rise"}
    assert (events[0]["old"], events[0]["new"]) == (63, 64)


def test_the_duty_pairs_are_judged_after_the_line_has_settled():
    schedule, windows, stop = records.extreme_schedule(timing(), 1 / 3.2e9, [(0, 127), (127, 0)])
    assert [(window["rise"], window["fall"]) for window in windows] == [(0, 127), (127, 0)]
    assert windows[0]["end"] <= windows[1]["begin"]
    for window in windows:
        assert window["end"] - window["begin"] > 2 / 3.2e9
    assert windows[1]["begin"] > schedule.moves[0][0] + 150 * PS


def test_capture_pairs_take_the_fall_code_nearest_the_wanted_change():
    delays = {"rise": delays_from([0.8] * 127), "fall": delays_from([0.8] * 127, start=302.0)}
    # 20 ps longer high time from rise code 0: fall delay 320 ps, code (320 - 302) / 0.8 = 22.5
    pairs = records.capture_pairs(delays, 200 * PS, 0.10, (0,))
    assert pairs[0][0] == 0 and pairs[0][1] in (22, 23)
    # 20 ps shorter from rise code 127 (401.6 ps): fall delay 381.6 ps, code 99.5
    pairs = records.capture_pairs(delays, 200 * PS, -0.10, (127,))
    assert pairs[0][0] == 127 and pairs[0][1] in (99, 100)
    # no change at both ends
    assert records.capture_pairs(delays, 200 * PS, 0.0, (0, 127)) in ([(0, 0), (127, 124)], [(0, 0), (127, 125)])


def test_every_capture_case_reaches_its_change_from_its_end():
    for duty, change, rises in records.EXTREME_CASES:
        assert 0.4 <= duty + change <= 0.6
        if change < 0:
            assert rises == (records.LINES,)
        if change > 0:
            assert rises == (0,)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_steps_of_an_even_line():
    figures = records.step_figures(delays_from([0.5] * 127), 1.0 * PS)
    assert figures["largest"][1] == pytest.approx(0.5 * PS)
    assert figures["span"] == pytest.approx(63.5 * PS)
    assert figures["mean"] == pytest.approx(0.5 * PS)
    assert figures["ratio"] == pytest.approx(1.0)
    assert figures["largest_met"] and figures["ratio_met"] and figures["negative_met"]


def test_largest_and_smallest_are_named_by_their_upper_code_in_either_order():
    steps = [0.6] * 127
    steps[9], steps[100] = 1.2, 0.3
    figures = records.step_figures(delays_from(steps), 1.0 * PS)
    assert figures["largest"] == (10, pytest.approx(1.2 * PS))
    assert figures["smallest"] == (101, pytest.approx(0.3 * PS))
    assert figures["ratio"] == pytest.approx(4.0)
    assert not figures["largest_met"] and not figures["ratio_met"]
    steps[9], steps[100] = 0.3, 1.2
    figures = records.step_figures(delays_from(steps), 1.0 * PS)
    assert (figures["largest"][0], figures["smallest"][0]) == (101, 10)


def test_a_twofold_law_meets_the_ratio_and_a_wider_one_misses():
    assert records.step_figures(delays_from(np.linspace(0.4, 0.79, 127)), 1.0 * PS)["ratio_met"]
    assert not records.step_figures(delays_from(np.linspace(0.4, 0.81, 127)), 1.0 * PS)["ratio_met"]


def test_negative_steps_are_listed():
    steps = [0.5] * 127
    steps[63] = -0.2
    figures = records.step_figures(delays_from(steps), 1.0 * PS)
    assert figures["negative"] == [(64, pytest.approx(-0.2 * PS))]
    assert math.isinf(figures["ratio"]) and not figures["negative_met"]


def test_garbled_delays_fail():
    with pytest.raises(ValueError):
        records.step_figures(delays_from([0.5] * 126), 1.0 * PS)
    delays = delays_from([0.5] * 127)
    delays[5] = np.nan
    with pytest.raises(ValueError):
        records.step_figures(delays, 1.0 * PS)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edges_pair_by_count_past_a_whole_period():
    launches = 100 * PS + PERIOD * np.arange(6)
    delays = np.array([290.0, 290.5, 291.0, 291.5, 292.0]) * PS
    assert records.paired_delays(launches, launches[:5] + delays, PERIOD) == pytest.approx(delays)


def test_a_lost_tile_edge_leaves_a_gap():
    launches = 100 * PS + PERIOD * np.arange(8)
    delays = records.paired_delays(launches, np.delete(launches + 290 * PS, [3]), PERIOD)
    assert np.flatnonzero(np.isnan(delays)).tolist() == [3]


def test_an_extra_or_early_tile_edge_fails():
    launches = 100 * PS + PERIOD * np.arange(8)
    extra = np.sort(np.append(launches[:6] + 290 * PS, launches[2] + 390 * PS))
    with pytest.raises(ValueError, match="added"):
        records.paired_delays(launches, extra, PERIOD)
    with pytest.raises(ValueError, match="before the first"):
        records.paired_delays(launches, np.concatenate([[50 * PS], launches[:3] + 290 * PS]), PERIOD)


def square(time, edges, start_high):
    """Square wave with 10 ps ramps that toggles at the listed 50 % crossings."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / (10 * PS) + 0.5, 0.0, 1.0)
        wave = np.where(time >= edge - 5 * PS, (1 - ramp) * VDD if level else ramp * VDD, wave)
        level = not level
    return wave


def test_tile_edges_are_keyed_by_their_own_sense():
    time = np.arange(0, 1400 * PS, 0.5 * PS)
    line_input = square(time, [300 * PS, 390 * PS, 500 * PS, 590 * PS, 700 * PS, 790 * PS], True)
    tile = square(time, [400 * PS, 520 * PS, 600 * PS, 720 * PS, 800 * PS, 920 * PS], False)
    table = records.edge_table(time, line_input, tile, VDD, after=250 * PS)
    assert table["rise"]["delays"] == pytest.approx([100 * PS] * 3, abs=0.05 * PS)
    assert table["fall"]["delays"] == pytest.approx([130 * PS] * 3, abs=0.05 * PS)
    assert records.launch_delay(table, "fall", 1, 590 * PS) == pytest.approx(130 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError, match="expected near"):
        records.launch_delay(table, "fall", 1, 390 * PS)
    with pytest.raises(ValueError, match="no tile"):
        records.launch_delay(table, "fall", 5, 1190 * PS)


def test_a_line_output_pairs_with_the_same_sense():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    line_input = square(time, [300 * PS, 390 * PS, 500 * PS, 590 * PS], True)
    line = square(time, [380 * PS, 460 * PS, 580 * PS, 660 * PS], True)
    table = records.edge_table(time, line_input, line, VDD, after=250 * PS, inverted=False)
    assert table["rise"]["delays"] == pytest.approx([80 * PS, 80 * PS], abs=0.05 * PS)
    assert table["fall"]["delays"] == pytest.approx([70 * PS, 70 * PS], abs=0.05 * PS)


def test_swings_of_whole_phases_and_of_a_runt():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    tile = square(time, [100 * PS, 300 * PS, 500 * PS, 700 * PS], False)
    swings = records.phase_swings(time, tile, VDD, 50 * PS, 950 * PS)
    assert (swings["high"], swings["low"]) == pytest.approx((1.0, 1.0))
    runt = np.where((time > 250 * PS) & (time < 550 * PS), np.maximum(tile, 0.4 * VDD), tile)
    swings = records.phase_swings(time, runt, VDD, 50 * PS, 950 * PS)
    assert swings["low"] == pytest.approx(0.6, abs=1e-6)
    assert swings["high"] == pytest.approx(1.0)
    held = records.phase_swings(time, np.full_like(time, 0.7 * VDD), VDD, 50 * PS, 950 * PS)
    assert held["phases"] == 0
    assert (held["high"], held["low"]) == pytest.approx((0.7, 0.3))
    assert records.held(held) == "none, the tile stays high"
    with pytest.raises(ValueError):
        records.phase_swings(time, tile, VDD, 2000 * PS, 3000 * PS)


def test_average_over_a_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert records.average(time, np.array([0.0, 2.0, 2.0, 0.0]), 0.5, 2.5) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        records.average(time, time, 1.0, 4.0)


def test_a_moving_path_delay_is_not_steady():
    assert records.steady_delay(np.array([330.0, 325.0, 324.0, 324.0, 324.01, 324.0]) * PS, "path") == \
        pytest.approx(324.0025 * PS)
    with pytest.raises(ValueError, match="not steady"):
        records.steady_delay(np.array([330.0, 324.0, 324.1, 324.0, 324.0]) * PS, "path")


# ------------------------------------------------------------------------------
# Code changes
# ------------------------------------------------------------------------------

def test_excursion_outside_the_settled_places():
    assert records.excursion(300.2, 300.0, 301.0, 0.5) == 0.0
    assert records.excursion(302.0, 301.0, 300.0, 0.5) == pytest.approx(2.0)
    assert records.excursion(299.5, 300.0, 301.0, 0.5) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        records.excursion(300.0, 300.0, 301.0, 0.0)


def change_case(first, second):
    """Two rise moves, 63 to 64 and 64 to 96, with one tile edge of each sense after each."""
    launches = np.array([1000.0, 1200.0]) * PS
    table = {"rise": {"launches": launches, "delays": np.array([first, second]) * PS},
             "fall": {"launches": launches - 50 * PS, "delays": np.array([100.0, 100.0]) * PS}}
    events = [{"side": "rise", "old": 63, "new": 64, "instant": 0, "time": 1000 * PS, "end": 1200 * PS},
              {"side": "rise", "old": 64, "new": 96, "instant": 3, "time": 1200 * PS, "end": 1600 * PS}]
    rise = np.full(records.CODES, np.nan)
    rise[[63, 64, 96]] = np.array([100.0, 101.0, 133.0]) * PS
    settled = {"rise": {"rise": rise, "fall": np.full(records.CODES, 100 * PS)}}
    return table, events, settled, {"rise": 0.5 * PS, "fall": 0.5 * PS}


def test_the_worst_change_is_found_in_either_order():
    figures = records.change_figures(*change_case(102.0, 133.5))
    assert "launched 0 ps after the rise move 63 to 64" in records.change_text(figures["worst"])
    assert figures["worst"][0] == pytest.approx(2.0)
    assert figures["worst"][1]["new"] == 64 and figures["worst"][2] == "rise"
    assert not figures["met"] and figures["edges"] == 4
    figures = records.change_figures(*change_case(100.5, 134.5))
    assert figures["worst"][0] == pytest.approx(3.0)
    assert figures["worst"][1]["new"] == 96
    assert records.change_figures(*change_case(100.5, 133.4))["met"]


def test_an_edge_launched_before_its_move_reads_so():
    event = {"side": "rise", "old": 64, "new": 96, "instant": 7}
    assert "fall edge launched 32 ps before the rise move 64 to 96" in \
        records.change_text((0.9, event, "fall", -32 * PS))


def test_a_change_with_no_edge_after_it_fails():
    table, events, settled, nominal = change_case(100.5, 133.0)
    events[1]["end"] = events[1]["time"] + 1 * PS
    with pytest.raises(ValueError, match="no tile"):
        records.change_figures(table, events, settled, nominal)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def nominal_line():
    return {side: delays_from([0.5] * 127) for side in records.SIDES}


def seeded(code, step, span=1.0):
    steps = np.array([0.5 * span] * 127)
    steps[code - 1] = step
    return {side: delays_from(steps) for side in records.SIDES}


def test_mismatch_steps_are_counted_in_nominal_steps_and_the_worst_seed_is_kept():
    found = records.mismatch_figures(nominal_line(), {3: seeded(40, -0.5), 7: seeded(90, 0.75)})
    assert found["lowest"][:2] == (pytest.approx(-1.0), 3) and found["lowest"][3] == 40
    assert found["highest"][:2] == (pytest.approx(1.5), 7)
    assert found["worst_seed"] == 3 and not found["steps_met"]
    found = records.mismatch_figures(nominal_line(), {3: seeded(90, 0.75), 7: seeded(40, -0.5)})
    assert found["worst_seed"] == 7


def test_the_span_against_nominal_and_its_limit():
    found = records.mismatch_figures(nominal_line(), {1: seeded(10, 0.5, span=1.12), 2: seeded(10, 0.5, span=0.95)})
    assert found["span"][:2] == (pytest.approx((126 * 0.56 + 0.5) / 63.5 - 1), 1)
    assert not found["span_met"] and found["worst_seed"] == 1
    assert records.mismatch_figures(nominal_line(), {2: seeded(10, 0.5, span=0.95)})["span_met"]


def test_mismatch_inputs_that_cannot_be_judged_fail():
    with pytest.raises(ValueError):
        records.mismatch_figures(nominal_line(), {})
    flat = nominal_line()
    flat["rise"][50] = flat["rise"][49]
    with pytest.raises(ValueError, match="do not rise"):
        records.mismatch_figures(flat, {1: seeded(10, 0.5)})
    broken = seeded(10, 0.5)
    broken["fall"] = broken["fall"][:100]
    with pytest.raises(ValueError):
        records.mismatch_figures(nominal_line(), {1: broken})


def test_draws_come_from_the_seed_alone():
    devices = [((f"x{index}", "n"), "nmos_lvt") for index in range(300)]
    first, again = records.draws(devices, 5), records.draws(devices, 5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, records.draws(devices, 6))
    assert np.std(first) == pytest.approx(records.SIGMA_VT, rel=0.15)


def test_step_check_compares_steps_code_by_code():
    one = delays_from([0.5] * 47)
    two = one + 0.7 * PS
    two[20:] += 0.03 * PS
    check = records.step_check(one, two)
    assert check["step"] == pytest.approx(0.03 * PS) and check["code"] == 20 and check["met"]
    two[30:] += 0.05 * PS
    assert not records.step_check(one, two)["met"]
    with pytest.raises(ValueError):
        records.step_check(one, two[:40])


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_devices_are_listed_by_instance_path():
    netlist = records.line_devices((CASES / "fine_line_small.sp").read_text())
    assert netlist["ports"] == records.expected_ports()
    assert netlist["devices"] == [(("xstage0", "npcore"), "pmos_lvt"), (("xstage0", "nnleg0"), "nmos_sram"),
                                  (("xstage1", "npcore"), "pmos_lvt"), (("xstage1", "nnleg0"), "nmos_sram"),
                                  (("nkeep",), "nmos_lvt")]
    assert records.alterations(netlist["devices"][:1], [0.01]) == [
        "alter @n.xfine.xstage0.npcore[delvtrand]=1.000000e-02"]
    with pytest.raises(ValueError):
        records.alterations(netlist["devices"], [0.01])


def test_a_line_with_the_old_ports_or_no_stage_fails():
    text = (CASES / "fine_line_small.sp").read_text()
    with pytest.raises(ValueError, match="ports"):
        records.line_devices(text.replace(" fall_t126", ""))
    with pytest.raises(ValueError, match="no subcircuit fine_stage"):
        records.line_devices(text.replace(".subckt fine_stage", ".subckt other_stage"))
    with pytest.raises(ValueError, match="no .ends"):
        records.line_devices(text.replace(".ends fine_line", ""))


# ------------------------------------------------------------------------------
# Limits and the record
# ------------------------------------------------------------------------------

def test_a_part_that_did_not_run_counts_as_missed():
    result = {"figures": {}, "failures": {"changes": "RuntimeError: made-up failure"}}
    rows = records.limits("ss", result)
    assert not any(flag for _, _, flag in rows)
    assert any("made-up failure" in value for _, value, _ in rows)


def test_the_record_marks_every_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "RECORD", tmp_path / "fine_line.md")
    steps = [0.5] * 127
    steps[20] = 0.6
    delays = {side: delays_from(steps) for side in records.SIDES}
    good = {"figures": {"codes": records.code_figures("tt", {"delays": delays}), "delays": delays},
            "failures": {}}
    results = {"tt": good, "ss": {"figures": {}, "failures": {"codes": "not run: made up"}},
               "ff": {"figures": {}, "failures": {}}}
    sums = {name: "0" * 64 for name in records.CIRCUITS}
    state = {"commit": "abc1234", "changed": ["fine_line.sp"]}
    misses = records.write_record(results, sums, state, records.datetime.datetime(2026, 1, 2, 3, 4), None)
    text = records.RECORD.read_text()
    assert text.startswith(f"Generated by {records.SCRIPT} via `{records.COMMAND}`.")
    assert "uncommitted circuits of the fine-line work" in text and "2026-01-02" in text
    assert "| tt | Largest rise step, at most 1.0 ps | 0.60 ps at 20/21 | met |" in text
    assert any(corner == "ss" and "not run: made up" in value for corner, _, value in misses)
    assert not any(corner == "tt" and name.startswith(("Largest", "Negative")) for corner, name, _ in misses)
    assert any(corner == "tt" and name.startswith("Mismatch step") for corner, name, _ in misses)
