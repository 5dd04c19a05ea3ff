# ------------------------------------------------------------------------------
# test_fine_line_records.py   step, edge and schedule checks of the records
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

PS     = 1e-12
PERIOD = 200e-12


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def delays_from(steps, start=300.0):
    return (start + np.concatenate([[0.0], np.cumsum(steps)])) * PS


def test_steps_of_an_even_line():
    figures = records.step_figures(delays_from([0.5] * 127))
    assert figures["largest"][1] == pytest.approx(0.5 * PS)
    assert figures["smallest"][1] == pytest.approx(0.5 * PS)
    assert figures["ratio"] == pytest.approx(1.0)
    assert figures["span"] == pytest.approx(63.5 * PS)
    assert figures["negative"] == []
    assert figures["met"]


def test_largest_and_smallest_steps_are_named_by_their_upper_code():
    steps = [0.6] * 127
    steps[9] = 1.2       # 9/10
    steps[100] = 0.3     # 100/101
    figures = records.step_figures(delays_from(steps))
    assert figures["largest"] == (10, pytest.approx(1.2 * PS))
    assert figures["smallest"] == (101, pytest.approx(0.3 * PS))
    assert figures["ratio"] == pytest.approx(4.0)
    assert not figures["met"]


def test_order_of_largest_and_smallest_does_not_matter():
    steps = [0.6] * 127
    steps[9] = 0.3
    steps[100] = 1.2
    figures = records.step_figures(delays_from(steps))
    assert figures["largest"][0] == 101
    assert figures["smallest"][0] == 10


def test_every_negative_step_is_listed_with_its_code_and_size():
    steps = [0.5] * 127
    steps[31] = -0.25    # 31/32
    steps[63] = -1.5     # 63/64
    figures = records.step_figures(delays_from(steps))
    assert [code for code, _ in figures["negative"]] == [32, 64]
    assert [value for _, value in figures["negative"]] == pytest.approx([-0.25 * PS, -1.5 * PS])
    assert figures["smallest"] == (64, pytest.approx(-1.5 * PS))
    assert math.isinf(figures["ratio"])
    assert not figures["met"]


def test_a_step_over_the_limit_misses_even_when_even():
    assert not records.step_figures(delays_from([1.1] * 127))["met"]


def test_garbled_delays_fail():
    with pytest.raises(ValueError):
        records.step_figures([300 * PS, float("nan"), 301 * PS])
    with pytest.raises(ValueError):
        records.step_figures([300 * PS])
    with pytest.raises(ValueError):
        records.step_figures(np.zeros((2, 64)))


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert records.worst([(0.5, "a"), (-0.9, "b"), (0.7, "c")]) == (-0.9, "b")
    assert records.worst([(-0.9, "b"), (0.95, "c")]) == (0.95, "c")
    with pytest.raises(ValueError):
        records.worst([])


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def test_edges_pair_by_count_past_a_whole_period():
    launches = 100 * PS + PERIOD * np.arange(6)
    delays = np.array([290.0, 290.5, 291.0, 291.5, 292.0]) * PS
    arrivals = launches[:5] + delays
    assert records.paired_delays(launches, arrivals, PERIOD) == pytest.approx(delays)


def test_a_lost_tile_edge_leaves_a_gap_and_the_rest_still_pair():
    launches = 100 * PS + PERIOD * np.arange(8)
    arrivals = np.delete(launches + 290 * PS, [3, 4])
    delays = records.paired_delays(launches, arrivals, PERIOD)
    assert np.flatnonzero(np.isnan(delays)).tolist() == [3, 4]
    assert np.delete(delays, [3, 4]) == pytest.approx(np.full(6, 290 * PS))
    assert records.lost_edges(launches, delays) == pytest.approx(launches[[3, 4]])


def test_launches_after_the_last_tile_edge_are_not_lost():
    launches = 100 * PS + PERIOD * np.arange(8)
    delays = records.paired_delays(launches, launches[:5] + 290 * PS, PERIOD)
    assert delays.size == 5
    assert records.lost_edges(launches, delays).size == 0


def test_an_extra_tile_edge_fails():
    launches = 100 * PS + PERIOD * np.arange(8)
    arrivals = np.sort(np.append(launches[:6] + 290 * PS, launches[2] + 390 * PS))
    with pytest.raises(ValueError, match="added"):
        records.paired_delays(launches, arrivals, PERIOD)


def test_a_tile_edge_before_the_first_launch_fails():
    launches = 100 * PS + PERIOD * np.arange(4)
    arrivals = np.concatenate([[50 * PS], launches[:3] + 290 * PS])
    with pytest.raises(ValueError, match="before the first"):
        records.paired_delays(launches, arrivals, PERIOD)


def test_unordered_edges_fail():
    launches = 100 * PS + PERIOD * np.arange(4)
    with pytest.raises(ValueError, match="not increasing"):
        records.paired_delays(launches[::-1], launches + 290 * PS, PERIOD)


# ------------------------------------------------------------------------------
# Schedules and fit
# ------------------------------------------------------------------------------

def test_sweep_windows_hold_each_code_from_change_to_change():
    changes, windows, stop = records.sweep_schedule(3)
    assert len(windows) == 2 * records.CODES
    assert changes[0][0] == 0
    assert [change[1:] for change in changes[:2]] == [(0, 64), (1, 64)]
    assert changes[records.CODES][1:] == (64, 0)
    for entry in windows:
        assert entry["end"] - entry["launch"] >= 3 * PERIOD - records.SETTLE - 1e-15
    assert stop == pytest.approx(windows[-1]["end"])


def test_code_changes_cross_each_boundary_both_ways_at_every_instant():
    changes, events, _ = records.step_schedule(2)
    assert len(events) == 2 * len(records.BOUNDARIES) * records.INSTANTS * 2
    phases = {round((event["time"] - records.START) / PS) % 200 for event in events}
    assert phases == {20 * instant for instant in range(records.INSTANTS)}
    for event in events:
        assert abs(event["new"] - event["old"]) == 1
        assert event["end"] - event["time"] >= 2 * PERIOD - 1e-15


def test_fit_recovers_a_known_law():
    sums = np.linspace(1.0, 2.0, 20)
    offset, scale, rms = records.delay_fit(5.0 + 3.0 * sums, sums)
    assert (offset, scale) == pytest.approx((5.0, 3.0))
    assert rms == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        records.delay_fit(5.0 - 3.0 * sums, sums)


# ------------------------------------------------------------------------------
# Collapse of the tile clock
# ------------------------------------------------------------------------------

def steps_with_gaps():
    delays = delays_from([0.5] * 127)
    delays[[40, 125, 126, 127]] = np.nan
    return delays


def test_steps_skip_collapsed_codes():
    delays = steps_with_gaps()
    delays[41:] += 3 * PS    # a jump across code 40 must not count
    figures = records.step_figures(delays, [40, 125, 126, 127])
    assert figures["collapsed"] == [40, 125, 126, 127]
    assert figures["codes"] == [*range(40), *range(41, 125)]
    assert 41 not in figures["upper"] and 40 not in figures["upper"]
    assert len(figures["upper"]) == 39 + 83
    assert figures["largest"][1] == pytest.approx(0.5 * PS)
    assert figures["negative"] == []
    assert not figures["met"]


def test_a_nan_at_a_code_that_did_not_collapse_fails():
    delays = steps_with_gaps()
    with pytest.raises(ValueError, match="did not collapse"):
        records.step_figures(delays, [125, 126, 127])


def test_a_delay_at_a_collapsed_code_fails():
    with pytest.raises(ValueError):
        records.step_figures(delays_from([0.5] * 127), [127])
    with pytest.raises(ValueError):
        records.step_figures(delays_from([0.5] * 127), [128])


def test_no_two_neighbours_with_edges_fails():
    delays = np.full(4, np.nan)
    delays[[0, 2]] = [300 * PS, 301 * PS]
    with pytest.raises(ValueError, match="neighbouring"):
        records.step_figures(delays, [1, 3])


def test_code_ranges_read_as_runs():
    assert records.code_ranges([]) == "none"
    assert records.code_ranges([127]) == "127"
    assert records.code_ranges([126, 123, 124, 125]) == "123 to 126"
    assert records.code_ranges([0, 1, 2, 40, 120, 121]) == "0 to 2, 40 and 120 to 121"


VDD = 0.7


def pulse_train(pulses, step=0.5 * PS, stop=1000 * PS):
    """Tile held low with trapezoid high pulses of (start, width at half swing, peak), 10 ps edges."""
    time = np.arange(0.0, stop, step)
    tile = np.zeros_like(time)
    for start, width, peak in pulses:
        rise = np.clip((time - start) / (10 * PS), 0.0, 1.0)
        fall = np.clip((time - start - width) / (10 * PS), 0.0, 1.0)
        tile = np.maximum(tile, peak * np.minimum(rise, 1.0 - fall))
    return time, tile


def measured(time, tile, side, near):
    polarity = "fall" if side == "rise" else "rise"
    opposite = records.measure.crossings(time, tile, VDD / 2, polarity)
    edges = records.measure.crossings(time, tile, VDD / 2, side)
    arrival = edges[np.argmin(np.abs(edges - near))]
    return records.tile_pulse(time, tile, opposite, arrival, side)


def test_a_whole_pulse_does_not_collapse():
    time, tile = pulse_train([(100 * PS, 100 * PS, VDD), (300 * PS, 100 * PS, VDD)])
    left, reached, width = measured(time, tile, "rise", 305 * PS)
    assert (left, reached) == pytest.approx((0.0, VDD))
    assert width == pytest.approx(100 * PS, abs=1 * PS)
    assert records.collapse_of("rise", 64, left, reached, width, VDD) is None


def test_a_runt_that_crosses_half_swing_collapses():
    time, tile = pulse_train([(100 * PS, 100 * PS, VDD), (300 * PS, 30 * PS, 0.45)])
    left, reached, width = measured(time, tile, "rise", 310 * PS)
    entry = records.collapse_of("rise", 125, left, reached, width, VDD)
    assert entry["kind"] == "swing"
    assert entry["reached"] == pytest.approx(0.45)
    assert "0.450 V" in records.collapse_text(entry)


def test_a_narrow_full_swing_pulse_collapses():
    time, tile = pulse_train([(100 * PS, 100 * PS, VDD), (300 * PS, 14 * PS, VDD)])
    left, reached, width = measured(time, tile, "rise", 305 * PS)
    entry = records.collapse_of("rise", 124, left, reached, width, VDD)
    assert entry["kind"] == "width"
    assert entry["width"] == pytest.approx(14 * PS, abs=1 * PS)
    assert records.collapse_text(entry).startswith("high pulse of 1")


def test_a_shallow_low_pulse_collapses_on_the_fall_side():
    time = np.arange(0.0, 600 * PS, 0.5 * PS)
    tile = VDD - (VDD - 0.12) * np.clip(1 - np.abs(time - 300 * PS) / (25 * PS), 0.0, 1.0)
    left, reached, width = measured(time, tile, "fall", 290 * PS)
    entry = records.collapse_of("fall", 127, left, reached, width, VDD)
    assert entry["kind"] == "swing"
    assert (entry["left"], entry["reached"]) == pytest.approx((VDD, 0.12), abs=1e-3)


def test_code_steps_refuse_a_collapsed_settled_code():
    settled = {side: np.full(records.CODES, 300 * PS) for side in records.SIDES}
    settled["rise"][96] = np.nan
    with pytest.raises(ValueError, match="collapsed codes 96"):
        records.code_steps("tt", None, 2, settled)


# ------------------------------------------------------------------------------
# Shortfalls and the record
# ------------------------------------------------------------------------------

def collapsed_result(corner):
    delays = {side: np.asarray(delays_from([0.5] * 127)) for side in records.SIDES}
    delays["rise"][[125, 126, 127]] = np.nan
    collapsed = [{"side": "rise", "code": 125, "kind": "width", "width": 9.3 * PS},
                 {"side": "rise", "code": 126, "kind": "swing", "left": 0.0, "reached": 0.3},
                 {"side": "rise", "code": 127, "kind": "edge"}]
    figures = {side: records.step_figures(delays[side], [entry["code"] for entry in collapsed
                                                         if entry["side"] == side]) for side in records.SIDES}
    sweep = {"delays": delays, "collapsed": collapsed, "slack": 40 * PS, "window": 3, "figures": figures}
    return {"corner": corner, "cpu": {"probe": 1.0, "every_code": 500.0, "code_steps": 0.0},
            "failures": {"code_steps": "ValueError: made-up failure",
                         "mismatch": "RuntimeError: made-up failure"},
            "devices": 86, "longest": 450 * PS, "sweep": sweep, "steps": None, "mismatch": None}


def test_shortfalls_name_each_collapse_and_failure():
    lines = records.shortfalls(collapsed_result("ss"))
    assert lines[0] == "At ss the tile clock collapsed at 3 rise codes (125 to 127)."
    assert any("code steps did not complete" in line for line in lines)
    assert any("DAC mismatch did not complete" in line for line in lines)


def test_a_failed_probe_stops_the_later_parts(monkeypatch):
    def broken():
        raise FileNotFoundError("circuits/fine_line.sp")

    monkeypatch.setattr(records, "line_netlist", broken)
    result = records.record_corner("tt")
    assert list(result["failures"]) == list(records.PARTS)
    assert "fine_line.sp" in result["failures"]["probe"]
    assert all(result["failures"][part].startswith("not run") for part in list(records.PARTS)[1:])


def test_the_record_is_written_with_its_shortfalls_first(monkeypatch, tmp_path):
    monkeypatch.setattr(records, "RECORD", tmp_path / "fine_line.md")
    results = [collapsed_result(corner) for corner in records.CORNERS]
    sums = {name: "0" * 64 for name in records.CIRCUITS}
    missing = records.write_record(results, sums, records.datetime.datetime(2026, 1, 2, 3, 4))
    text = records.RECORD.read_text()
    first = text.splitlines()[0]
    assert first.startswith(f"Generated by {records.SCRIPT} via `{records.COMMAND}`.")
    assert "did not complete" in first and "125 to 127" in first
    assert len(missing) == 3 * 3
    assert "| rise | 125 | high pulse of 9.3 ps |" in text
    assert "| rise | 127 | no tile edge |" in text
    assert "| Codes with edges, over which the steps are taken | 0 to 124 | 0 to 127 |" in text
    assert "schematic" in text and "2026-01-02" in text
