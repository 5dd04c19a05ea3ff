# ------------------------------------------------------------------------------
# test_measure.py   known-answer and bad-input tests of the measurements
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lubin import measure
from lubin.raw import read_raw, read_raw_plots, read_wrdata

CASES  = Path(__file__).parent / "cases"
VDD    = 0.7
PERIOD = 200e-12
PS     = 1e-12
STEP   = 0.2e-12


# ------------------------------------------------------------------------------
# Synthetic clocks
# ------------------------------------------------------------------------------

def clock(rises, falls, rise_time, fall_time, end, low_before=None):
    """Trapezoid through VDD/2 at the given edge times, sampled every STEP."""
    corners_t = [0.0]
    corners_v = [0.0]
    for rise, fall in zip(rises, falls):
        corners_t += [rise - rise_time / 2, rise + rise_time / 2,
                      fall - fall_time / 2, fall + fall_time / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(end)
    corners_v.append(0.0)
    time = np.arange(0.0, end, STEP)
    return time, np.interp(time, corners_t, corners_v)


def reference(cycles, duty=0.45):
    rises = 20 * PS + PERIOD * np.arange(cycles)
    return rises, rises + duty * PERIOD


def record(cycles, rise_offset, fall_offset, skip=0):
    """Reference and tile clocks, the tile shifted per cycle, silent for skip cycles."""
    ref_rises, ref_falls = reference(cycles)
    end = ref_rises[-1] + PERIOD
    time, ref = clock(ref_rises, ref_falls, 15 * PS, 15 * PS, end)
    tile_rises = (ref_rises + rise_offset)[skip:]
    tile_falls = (ref_falls + fall_offset)[skip:]
    _, tile = clock(tile_rises, tile_falls, 10 * PS, 20 * PS, end)
    return time, ref, tile


def square(cycles, half, high, low=0.0):
    return np.where((np.arange(cycles) // half) % 2 == 0, low, high)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-12
    wave = np.array([0.0, 0.2, 0.6, 0.6, 0.1])
    rise = measure.crossings(time, wave, 0.35, "rise")
    fall = measure.crossings(time, wave, 0.35, "fall")
    assert rise == pytest.approx([1.375e-12], abs=1e-27)
    assert fall == pytest.approx([3.5e-12], abs=1e-27)


def test_pair_edges_picks_nearest_inside_half_period():
    ref = np.array([100.0, 300.0, 500.0]) * PS
    tile = np.array([5.0, 97.0, 304.0, 420.0, 599.0]) * PS
    paired = measure.pair_edges(ref, tile, PERIOD)
    assert paired / PS == pytest.approx([97.0, 304.0, 420.0])


def test_duty_per_cycle_uses_next_falling_edge():
    rises = np.array([0.0, 200.0, 400.0]) * PS
    falls = np.array([90.0, 300.0]) * PS
    assert measure.duty_per_cycle(rises, falls) == pytest.approx([0.45, 0.5])


# ------------------------------------------------------------------------------
# Loop figures on known clocks
# ------------------------------------------------------------------------------

def test_late_tile_gives_positive_skew_and_duty_error():
    # Tile rises 3 ps late and falls 5 ps late, so 92 ps high of 200 ps (46 %)
    time, ref, tile = record(120, 3 * PS, 5 * PS)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    table = measure.cycle_table(time, ref, tile, VDD, PERIOD)

    assert figures["skew_mean_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["duty_error_pts"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dither_pp_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_cycles"] == 0
    assert figures["first_cycle"] == 0
    assert figures["cycles"] == 119
    assert table["fall_skew"] / PS == pytest.approx(np.full(119, 5.0), abs=1e-6)
    assert table["ref_duty"] == pytest.approx(np.full(119, 0.45), abs=1e-9)
    assert table["tile_duty"] == pytest.approx(np.full(119, 0.46), abs=1e-9)


def test_early_tile_gives_negative_skew_and_duty_error():
    time, ref, tile = record(120, -3 * PS, -5 * PS)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    assert figures["skew_mean_ps"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["duty_error_pts"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("rise_wander, fall_wander", [(2, 3), (3, 2)])
def test_dither_takes_worse_edge_in_both_orders(rise_wander, fall_wander):
    cycles = 130
    rise_offset = (2 + square(cycles, 8, rise_wander)) * PS
    fall_offset = (5 + square(cycles, 8, fall_wander)) * PS
    time, ref, tile = record(cycles, rise_offset, fall_offset)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)

    assert figures["dither_rise_pp_ps"] == pytest.approx(rise_wander, abs=1e-6)
    assert figures["dither_fall_pp_ps"] == pytest.approx(fall_wander, abs=1e-6)
    assert figures["dither_pp_ps"] == pytest.approx(3.0, abs=1e-6)


def test_skew_mean_over_last_window_only():
    # Square wander of 2 ps over 16-cycle periods, so 96 cycles hold six periods
    cycles = 129
    offset = (1.5 + square(cycles, 8, 2.0)) * PS
    time, ref, tile = record(cycles, offset, offset + 2 * PS)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    assert figures["skew_mean_ps"] == pytest.approx(2.5, abs=1e-6)
    assert figures["dither_pp_ps"] == pytest.approx(2.0, abs=1e-6)

    # A late start outside the window leaves the mean alone
    offset[:20] = 40 * PS
    time, ref, tile = record(cycles, offset, offset + 2 * PS)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    assert figures["skew_mean_ps"] == pytest.approx(2.5, abs=1e-6)
    assert figures["settle_cycles"] == 20


def test_settling_from_phase_step_after_silent_start():
    # Tile is silent for two cycles, then starts 20.5 ps early and closes 1 ps a cycle
    cycles = 140
    offset = np.minimum(-20.5 + np.maximum(np.arange(cycles) - 2, 0), 0.5) * PS
    time, ref, tile = record(cycles, offset, offset, skip=2)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)

    assert figures["first_cycle"] == 2
    assert figures["settle_cycles"] == 19
    assert figures["cycles"] == 139
    assert figures["skew_mean_ps"] == pytest.approx(0.5, abs=1e-6)


def test_skew_settling_leaves_the_duty_out():
    # Rising skew inside 4 ps from cycle 10, the falling edge 4 ps late (2 points) to cycle 29
    cycles = 140
    rise = np.where(np.arange(cycles) < 10, -10.0, 0.0) * PS
    fall = rise + np.where(np.arange(cycles) < 30, 4.0, 0.0) * PS
    time, ref, tile = record(cycles, rise, fall)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    assert figures["skew_settle_cycles"] == 10
    assert figures["settle_cycles"] == 30

    # Duty right throughout and skew late: both counts end at cycle 25
    late = np.where(np.arange(cycles) < 25, -10.0, 0.0) * PS
    time, ref, tile = record(cycles, late, late)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD)
    assert figures["skew_settle_cycles"] == figures["settle_cycles"] == 25


def test_start_time_skips_early_cycles():
    time, ref, tile = record(120, 3 * PS, 5 * PS)
    figures = measure.loop_figures(time, ref, tile, VDD, PERIOD, start=1e-9)
    assert figures["first_cycle"] == 5
    assert figures["cycles"] == 119


# ------------------------------------------------------------------------------
# Settling and agreement
# ------------------------------------------------------------------------------

def test_settle_cycle_on_known_trajectory():
    skew = np.minimum(-20.5 + np.arange(40), 0.0) * PS
    duty_error = np.where(np.arange(40) < 30, 2.0, 0.2)
    assert measure.settle_cycle(skew) == 17
    assert measure.settle_cycle(skew, duty_error) == 30
    assert measure.settle_cycle(np.zeros(40), -duty_error) == 30


def test_settle_cycle_counts_a_late_excursion():
    skew = np.zeros(50)
    skew[44] = 4.5 * PS
    assert measure.settle_cycle(skew) == 45
    skew[-1] = -4.5 * PS
    assert measure.settle_cycle(skew) == 50
    assert measure.settle_cycle(np.full(50, 3.9 * PS)) == 0


def test_worst_dither_both_orders():
    assert measure.worst_dither([0.0, 2.0], [1.0, 4.0]) == 3.0
    assert measure.worst_dither([1.0, 4.0], [0.0, 2.0]) == 3.0
    assert measure.worst_dither([-1.0, 1.0], [0.0, 2.5]) == 2.5


def code_pins(time, changes):
    # changes: (moment, pol, coarse, rise, fall); each pin holds its level from its moment on
    pins = {}
    names = ["pol"] + [f"coarse{bit}" for bit in range(18)] + [f"rise{bit}" for bit in range(7)] \
        + [f"fall{bit}" for bit in range(7)]
    for name in names:
        pins[name] = np.zeros(time.size)
    for moment, pol, coarse, rise, fall in changes:
        after = time >= moment
        levels = {"pol": pol}
        levels.update({f"coarse{bit}": int(bit < coarse) for bit in range(18)})
        levels.update({f"rise{bit}": (rise >> bit) & 1 for bit in range(7)})
        levels.update({f"fall{bit}": (fall >> bit) & 1 for bit in range(7)})
        for name, level in levels.items():
            pins[name][after] = VDD * level
    return pins


def test_codes_reached_known_answer():
    time = np.arange(0, 20e-9, 10 * PS)
    pins = code_pins(time, [(0, 0, 8, 64, 64), (7.2e-9, 0, 8, 51, 47), (8.8e-9, 0, 11, 51, 47),
                            (10.4e-9, 0, 11, 55, 51)])
    wanted = {"pol": 0, "coarse": 11, "rise": 51, "fall": 47}
    assert measure.codes_reached(time, pins, VDD, wanted) == pytest.approx(8.8e-9, abs=20 * PS)
    # A swapped fine pair, or the coarse code alone, is not the preset
    assert measure.codes_reached(time, pins, VDD, {**wanted, "rise": 55, "fall": 51}) \
        == pytest.approx(10.4e-9, abs=20 * PS)
    with pytest.raises(ValueError):
        measure.codes_reached(time, pins, VDD, {**wanted, "rise": 47, "fall": 51})
    with pytest.raises(ValueError):
        measure.codes_reached(time, pins, VDD, {"coarse": 11, "rise": 51, "fall": 47})
    del pins["rise3"]
    with pytest.raises(ValueError):
        measure.codes_reached(time, {key: value for key, value in pins.items() if key != "pol"},
                              VDD, wanted)


def test_landing_cycle_known_answer():
    # Edges every 200 ps from 50 ps; codes change at 4.95 ns and the path is
    # 460 ps long, so the first edge launched after them is paired with the
    # reference edge at 5.45 ns (cycle 27) when the tile is on time, and with
    # the one at 5.65 ns (cycle 28) when it is 100 ps early
    rises = 50 * PS + np.arange(60) * PERIOD
    assert measure.landing_cycle(rises, 4.95e-9, 460 * PS) == 27
    assert measure.landing_cycle(rises, 4.95e-9, 460 * PS, skew=-100 * PS) == 28
    assert measure.landing_cycle(rises, 4.95e-9, 460 * PS, skew=+100 * PS) == 27
    assert measure.landing_cycle(rises, 4.95e-9, 260 * PS) == 26
    assert measure.landing_cycle(rises, 0.0, 10 * PS) == 0


def test_landing_cycle_fails_without_a_landed_edge():
    rises = 50 * PS + np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        measure.landing_cycle(rises, 5e-9, 460 * PS)
    with pytest.raises(ValueError):
        measure.landing_cycle(rises, 1e-9, -460 * PS)
    with pytest.raises(ValueError):
        measure.landing_cycle(rises[::-1], 1e-9, 460 * PS)
    with pytest.raises(ValueError):
        measure.landing_cycle(rises, float("nan"), 460 * PS)


def test_settle_from_counts_after_the_step():
    assert measure.settle_from(213, 43) == 170
    assert measure.settle_from(43, 43) == 0
    with pytest.raises(ValueError):
        measure.settle_from(40, 43)
    with pytest.raises(ValueError):
        measure.settle_from(40, -1)


def test_agreement_pct_both_orders():
    assert measure.agreement_pct(120, 100) == pytest.approx(20.0)
    assert measure.agreement_pct(80, 100) == pytest.approx(20.0)
    assert measure.agreement_pct(100, 80) == pytest.approx(25.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_bad_waveforms_fail():
    time = np.arange(10) * PS
    wave = np.tile([0.0, 0.7], 5)
    with pytest.raises(ValueError, match="empty waveform"):
        measure.crossings([], [], 0.35)
    with pytest.raises(ValueError, match="3 time points but 2 values"):
        measure.crossings(time[:3], wave[:2], 0.35)
    with pytest.raises(ValueError, match="values hold NaN"):
        measure.crossings(time, np.where(time > 4 * PS, np.nan, wave), 0.35)
    with pytest.raises(ValueError, match="time holds NaN"):
        measure.crossings(np.where(time > 4 * PS, np.nan, time), wave, 0.35)
    with pytest.raises(ValueError, match="time not increasing at sample 5"):
        measure.crossings(np.concatenate([time[:5], time[3:8]]), wave, 0.35)
    with pytest.raises(ValueError, match="never crosses 0.35 V"):
        measure.crossings(time, np.full(10, 0.2), 0.35)
    with pytest.raises(ValueError, match="direction"):
        measure.crossings(time, wave, 0.35, "up")


def test_bad_loop_inputs_fail():
    time, ref, tile = record(90, 3 * PS, 5 * PS)
    with pytest.raises(ValueError, match="only 89 measured cycles"):
        measure.loop_figures(time, ref, tile, VDD, PERIOD)
    with pytest.raises(ValueError, match="period must be positive"):
        measure.loop_figures(time, ref, tile, VDD, 0.0, window=10)
    with pytest.raises(ValueError, match="period must be positive"):
        measure.loop_figures(time, ref, tile, VDD, -PERIOD, window=10)
    with pytest.raises(ValueError, match="vdd must be positive"):
        measure.loop_figures(time, ref, tile, float("nan"), PERIOD, window=10)
    with pytest.raises(ValueError, match="window must be"):
        measure.loop_figures(time, ref, tile, VDD, PERIOD, window=0)
    with pytest.raises(ValueError, match="tile clock: 90100 time points but 1000 values"):
        measure.loop_figures(time, ref, tile[:1000], VDD, PERIOD, window=10)
    with pytest.raises(ValueError, match="tile clock: never crosses"):
        measure.loop_figures(time, ref, np.zeros_like(ref), VDD, PERIOD, window=10)


def test_missing_tile_edge_fails():
    # Tile clock holds high for cycles 40 and 41, so their edges have no partner
    time, ref, tile = record(100, 3 * PS, 5 * PS)
    gap = (time > 40 * PERIOD) & (time < 42 * PERIOD)
    tile = np.where(gap, VDD, tile)
    with pytest.raises(ValueError, match="no tile clock edge within half a period"):
        measure.loop_figures(time, ref, tile, VDD, PERIOD, window=10)


def test_far_tile_edge_fails():
    with pytest.raises(ValueError, match="reference edge at 300.0 ps"):
        measure.pair_edges([100 * PS, 300 * PS], [101 * PS, 420 * PS], PERIOD)


def test_bad_series_fail():
    with pytest.raises(ValueError, match="skew: empty"):
        measure.settle_cycle([])
    with pytest.raises(ValueError, match="3 skew values but 2 duty errors"):
        measure.settle_cycle([0.0, 0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError, match="NaN"):
        measure.worst_dither([0.0, np.nan], [0.0, 1.0])
    with pytest.raises(ValueError, match="transistor settling must be positive"):
        measure.agreement_pct(10, 0)
    with pytest.raises(ValueError, match="model settling"):
        measure.agreement_pct(float("nan"), 10)


# ------------------------------------------------------------------------------
# ngspice output readers
# ------------------------------------------------------------------------------

def test_read_raw_divider():
    # Pulse 0 to 0.7 V, 10 ps delay, 20 ps rise, 70 ps width, 30 ps fall, 200 ps period
    plot = read_raw(CASES / "divider_tran.bin")
    assert plot.names == ["time", "v(a)", "v(b)"]
    assert plot.plotname == "Transient Analysis"
    assert plot.time.size == 112
    assert plot["b"] == pytest.approx(plot["v(a)"] / 2, abs=1e-12)
    rises = measure.crossings(plot.time, plot["a"], 0.35, "rise")
    falls = measure.crossings(plot.time, plot["a"], 0.35, "fall")
    assert rises / PS == pytest.approx([20.0, 220.0], abs=1e-9)
    assert falls / PS == pytest.approx([115.0, 315.0], abs=1e-9)


@pytest.mark.parametrize("name", ["divider.txt", "divider_single.txt"])
def test_read_wrdata_matches_raw(name):
    plot = read_raw(CASES / "divider_tran.bin")
    text = read_wrdata(CASES / name)
    assert text.names == ["time", "v(a)", "v(b)"]
    assert text.time == pytest.approx(plot.time, rel=1e-7, abs=1e-20)
    assert text["v(a)"] == pytest.approx(plot["v(a)"], rel=1e-7, abs=1e-12)
    assert text["v(b)"] == pytest.approx(plot["v(b)"], rel=1e-7, abs=1e-12)


def test_read_wrdata_without_name_row(tmp_path):
    lines = (CASES / "divider.txt").read_text().splitlines()[1:]
    bare = tmp_path / "bare.txt"
    bare.write_text("\n".join(lines) + "\n")
    text = read_wrdata(bare, ["v(a)", "v(b)"])
    assert text["a"][39] == pytest.approx(0.291666667)
    with pytest.raises(ValueError, match="has no name row"):
        read_wrdata(bare)
    with pytest.raises(ValueError, match="4 columns do not fit 4 names"):
        read_wrdata(bare, ["a", "b", "c", "d"])


def test_truncated_raw_fails():
    with pytest.raises(ValueError, match="truncated raw file, 112 points need 2688 bytes"):
        read_raw(CASES / "truncated_tran.bin")


def test_garbled_raw_fails(tmp_path):
    blob = (CASES / "divider_tran.bin").read_bytes()

    count = tmp_path / "count.raw"
    count.write_bytes(blob.replace(b"No. Points: 112", b"No. Points: 1l2"))
    with pytest.raises(ValueError, match="garbled variable or point count"):
        read_raw(count)

    header = tmp_path / "header.raw"
    header.write_bytes(blob[:200])
    with pytest.raises(ValueError, match="no 'Binary:' section"):
        read_raw(header)

    data = bytearray(blob)
    start = blob.index(b"Binary:\n") + 8
    data[start + 8 * 3 * 50 + 8:start + 8 * 3 * 50 + 16] = np.array([np.nan]).tobytes()
    nan = tmp_path / "nan.raw"
    nan.write_bytes(bytes(data))
    with pytest.raises(ValueError, match="non-finite value in v\\(a\\) at point 50"):
        read_raw(nan)

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(ValueError, match="raw file is empty"):
        read_raw(empty)
    with pytest.raises(ValueError, match="cannot read raw file"):
        read_raw(tmp_path / "missing.raw")


def test_two_plots_need_plot_reader(tmp_path):
    blob = (CASES / "divider_tran.bin").read_bytes()
    double = tmp_path / "double.raw"
    double.write_bytes(blob + blob)
    assert len(read_raw_plots(double)) == 2
    with pytest.raises(ValueError, match="holds 2 plots"):
        read_raw(double)


def test_bad_wrdata_line_fails():
    with pytest.raises(ValueError, match="bad_line.txt:41: not a number"):
        read_wrdata(CASES / "bad_line.txt")


def test_short_wrdata_line_fails(tmp_path):
    lines = (CASES / "divider.txt").read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:3])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="short.txt:61: 3 columns, expected 4"):
        read_wrdata(short)


def test_empty_wrdata_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(empty)


# ------------------------------------------------------------------------------
# Code sequence
# ------------------------------------------------------------------------------

def stepped_pins(time, changes):
    """Pins of pol, coarse (thermometer) and binary rise and fall, stepping at the given moments."""
    pins = {name: np.zeros(time.size) for name in
            ["pol"] + [f"coarse{bit}" for bit in range(18)] + [f"rise{bit}" for bit in range(7)]
            + [f"fall{bit}" for bit in range(7)]}
    for moment, codes in changes:
        after = time >= moment
        pins["pol"][after] = 0.7 * codes["pol"]
        for bit in range(18):
            pins[f"coarse{bit}"][after] = 0.7 * (bit < codes["coarse"])
        for edge in ("rise", "fall"):
            for bit in range(7):
                pins[f"{edge}{bit}"][after] = 0.7 * ((codes[edge] >> bit) & 1)
    return pins


def test_code_sequence_reads_each_moment():
    time = np.linspace(0, 10e-9, 1001)
    pins = stepped_pins(time, [(0.0, {"pol": 0, "coarse": 8, "rise": 64, "fall": 70}),
                            (4e-9, {"pol": 1, "coarse": 9, "rise": 65, "fall": 3})])
    sequence = measure.code_sequence(time, pins, 0.7, [1e-9, 3.9e-9, 4.1e-9])
    assert sequence[0] == {"pol": 0, "coarse": 8, "rise": 64, "fall": 70}
    assert sequence[1]["rise"] == 64 and sequence[2] == {"pol": 1, "coarse": 9, "rise": 65, "fall": 3}
    with pytest.raises(ValueError, match="outside"):
        measure.code_sequence(time, pins, 0.7, [1e-9, 11e-9])
    del pins["fall3"]
    with pytest.raises(ValueError, match="fall pins are not numbered"):
        measure.code_sequence(time, pins, 0.7, [1e-9])


def test_toggle_values_counts_only_the_last_entries():
    sequence = [{"rise": value, "fall": 9} for value in (50, 60, 64, 65, 64, 65)]
    assert measure.toggle_values(sequence, "rise", 4) == [64, 65]
    assert measure.toggle_values(sequence, "rise", 6) == [50, 60, 64, 65]
    assert measure.toggle_values(sequence, "fall", 2) == [9]
    with pytest.raises(ValueError):
        measure.toggle_values(sequence, "rise", 7)
    with pytest.raises(ValueError):
        measure.toggle_values(sequence, "rise", 0)


# ------------------------------------------------------------------------------
# Settling from the step on a recorded run
# ------------------------------------------------------------------------------

def recorded_cycles():
    rows = np.loadtxt(CASES / "loop_cycles_tt.csv", delimiter=",", comments="#", skiprows=5)
    return rows[:, 0].astype(int), rows[:, 1] * PS, rows[:, 2]


def test_settling_from_the_step_on_a_recorded_run():
    # The last cycle outside 4 ps is 139 (+5.27 ps after the overshoot to +5.93 ps), and the duty
    # stays inside 1.5 points, so both counts end at cycle 140, 94 cycles after the step at 46
    cycles, skew, duty = recorded_cycles()
    first = int(cycles[0])
    assert first + measure.settle_cycle(skew) == 140
    assert first + measure.settle_cycle(skew, duty) == 140
    assert measure.settle_from(first + measure.settle_cycle(skew), 46) == 94

    # The same run with the duty error held at 2.75 points to cycle 150: the skew count does not
    # move, the count that waits for the duty ends at 151
    late = duty.copy()
    late[cycles <= 150] = 2.75
    assert first + measure.settle_cycle(skew) == 140
    assert first + measure.settle_cycle(skew, late) == 151
    assert first + measure.settle_cycle(skew, -late) == 151


def test_settling_count_fails_on_a_garbled_record():
    cycles, skew, duty = recorded_cycles()
    garbled = skew.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        measure.settle_cycle(garbled)
    with pytest.raises(ValueError):
        measure.settle_cycle(skew, duty[:-1])


def test_peak_after_the_first_crossing():
    assert measure.peak_after_crossing([-20, -8, -1, 2.5, 3.6, 1.0, -0.4]) == 3.6
    assert measure.peak_after_crossing([5, 1, -2, -3.9, 0.5]) == -3.9
    with pytest.raises(ValueError, match="never crosses"):
        measure.peak_after_crossing([-5, -3, -1])


def test_largest_difference_over_shared_cycles():
    assert measure.largest_difference([1, 2, 3, 4], [0, 1, 2, 3], [2, 3, 4, 5], [1, 1, 9, 9], 2, 3) == 1
    with pytest.raises(ValueError, match="share no cycle"):
        measure.largest_difference([1, 2], [0, 0], [3, 4], [0, 0], 1, 4)


def test_held_codes_take_close_changes_as_one_move():
    time = np.arange(10.0)
    pins = {"pol": np.zeros(10), "coarse0": np.ones(10), "rise0": np.r_[0, 0, 0, 1, 1, 1, 1, 1, 1, 1] * 1.0,
            "fall0": np.r_[0, 0, 0, 0, 1, 1, 1, 1, 0, 0] * 1.0}
    spans = measure.held_codes(time, pins, 1.0, 1.5)
    assert [(span["begin"], span["end"], span["rise"], span["fall"]) for span in spans] == \
        [(0, 3, 0, 0), (4, 8, 1, 1), (8, 9, 1, 0)]
