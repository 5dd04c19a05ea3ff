# ------------------------------------------------------------------------------
# test_model_sequence.py   DVFS timing, read-back, search forecast and figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lubin import deck, model
from test_model import table

VDD  = 0.7
PS   = 1e-12
STEP = 0.5e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def square(rises, falls, end, edge=2 * PS):
    """Trapezoid through VDD/2 at the given crossings, sampled every STEP."""
    corners = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    times, levels = [0.0], [0.0]
    for moment, high in corners:
        times += [moment - edge / 2, moment + edge / 2]
        levels += [VDD * (1 - high), VDD * high]
    times.append(end)
    levels.append(levels[-1])
    time = np.arange(0.0, end, STEP)
    return time, np.interp(time, times, levels)


def clock_pair(cycles, period, duty, skew, tile_duty=None):
    """Reference from 20 ps and a tile clock whose rising skew in cycle k is skew[k]."""
    rises = 20 * PS + period * np.arange(cycles)
    falls = rises + duty * period
    tile_duty = duty if tile_duty is None else tile_duty
    tile_rises = rises + np.asarray(skew, float)
    tile_falls = tile_rises + np.broadcast_to(tile_duty, (cycles,)) * period
    end = rises[-1] + period
    time, ref = square(rises, falls, end)
    _, tile = square(tile_rises, tile_falls, end)
    return time, ref, tile, rises


def step_flag(time, moment):
    return np.where(time >= moment, VDD, 0.0)


# ------------------------------------------------------------------------------
# Stepped reference and sequence timing
# ------------------------------------------------------------------------------

def test_stepped_reference_edges_keep_period_and_duty():
    rises, falls = deck.stepped_edges([(5e9, 3), (3.2e9, 2)], 0.55, 50 * PS)
    assert np.allclose(np.diff(rises), [200 * PS, 200 * PS, 200 * PS, 312.5 * PS])
    assert np.allclose(np.array(falls) - np.array(rises),
                       0.55 * np.array([200, 200, 200, 312.5, 312.5]) * PS)
    assert rises[0] == pytest.approx(57.5 * PS)
    single = deck.reference_edges(5e9, 0.55, 50 * PS)
    assert (rises[0], falls[0]) == pytest.approx(single)


def test_stepped_reference_text_matches_edges():
    text = deck.stepped_reference(VDD, [(5e9, 2), (4e9, 1)], 0.45)
    words = text.replace("\n+ ", " ").split("pwl(")[1].split(")")[0].split()
    points = np.array(words, float).reshape(-1, 2)
    time = points[:, 0]
    assert np.all(np.diff(time) > 0)
    rises, falls = deck.stepped_edges([(5e9, 2), (4e9, 1)], 0.45)
    middle = np.interp(np.array(rises), time, points[:, 1])
    assert np.allclose(middle, VDD / 2)
    assert np.allclose(np.interp(np.array(falls), time, points[:, 1]), VDD / 2)
    assert "200" in text.splitlines()[-1]


@pytest.mark.parametrize("steps", [[], [(5e9, 0)], [(0, 3)], [(5e9, 2.5)], [(5e9, True)]])
def test_stepped_reference_rejects_bad_steps(steps):
    with pytest.raises(ValueError):
        deck.stepped_reference(VDD, steps, 0.5)


def states(sequence):
    rows = [line.split() for line in sequence.stimulus.text().splitlines()]
    times = np.array([float(row[0]) for row in rows])
    bits = [[int(word[0]) for word in row[1:]] for row in rows]
    return times, bits


def state_at(sequence, moment):
    times, bits = states(sequence)
    row = bits[np.searchsorted(times, moment, side="right") - 1]
    return {"rst_n": row[0], "reg_write": row[1], "freeze": row[22],
            "dvfs_point": row[23] + 2 * row[24],
            "reg_addr": sum(bit << index for index, bit in enumerate(row[2:6])),
            "reg_wdata": sum(bit << index for index, bit in enumerate(row[6:22]))}


def control_edges(sequence):
    # ctl_clk rises at every eighth falling reference edge from the fourth
    _, falls = deck.stepped_edges(sequence.steps, sequence.duty, model.START)
    return np.array(falls[3::8]) + model.CTL_LAG


def changes(sequence, field):
    times, _ = states(sequence)
    values = [state_at(sequence, moment)[field] for moment in times]
    return [(moment, after) for moment, before, after in zip(times[1:], values, values[1:])
            if after != before]


def write_edges(sequence):
    """Controller edges at which reg_write is high, with the address and data they write."""
    edges = control_edges(sequence)
    found = []
    for edge, moment in enumerate(edges):
        state = state_at(sequence, moment)
        if state["reg_write"]:
            found.append((edge, state["reg_addr"], state["reg_wdata"]))
    return found


def test_step_segment_freezes_around_the_frequency_change():
    sequence = model.Sequence(0.55, [model.Segment("reset", 3.2e9, 120),
                                     model.Segment("step", 5.0e9, 120)])
    first, second = sequence.segments
    change = second.change
    assert change == pytest.approx(50 * PS + 120 / 3.2e9)
    assert state_at(sequence, change - 1e-12)["freeze"] == 1
    assert state_at(sequence, first.end - 1e-12)["freeze"] == 0
    assert state_at(sequence, change - 1e-12)["dvfs_point"] == 0
    assert state_at(sequence, change + 3 * 8 / 5.0e9)["dvfs_point"] == 2
    assert state_at(sequence, second.count_from - 1e-12)["freeze"] == 1
    assert state_at(sequence, second.count_from + 1e-12)["freeze"] == 0

    # The freeze lead and hold are counted in controller cycles at each side
    assert change - first.end > (model.FREEZE_LEAD - 1) * 8 / 3.2e9
    assert second.count_from - change > (model.FREEZE_HOLD - 1) * 8 / 5.0e9
    assert second.count_from - change < (model.FREEZE_HOLD + 1) * 8 / 5.0e9
    assert sequence.stop == pytest.approx(second.change + 120 / 5.0e9)


def test_first_reset_falls_after_the_synchronizer_has_risen():
    # rst_n starts high and falls after controller edges 0 to 2, as in the preset stimulus
    sequence = model.Sequence(0.5, [model.Segment("reset", 3.2e9, 120)])
    edges = control_edges(sequence)
    period = edges[1] - edges[0]
    assert state_at(sequence, 0.0)["rst_n"] == 1
    assert changes(sequence, "rst_n") == [
        (pytest.approx(edges[2] + 0.25 * period), 0),
        (pytest.approx(edges[2] + 0.75 * period), 1)]
    assert sequence.segments[0].count_from == pytest.approx(edges[2] + 0.75 * period)
    assert write_edges(sequence) == []


def test_fallback_mode_lands_after_the_synchronizer_releases():
    sequence = model.Sequence(0.5, [model.Segment("reset", 3.2e9, 120),
                                    model.Segment("reset", 5.0e9, 120)], mode=1)
    first, second = sequence.segments
    edges = control_edges(sequence)

    # rst_n rises between edges 2 and 3, the registers leave reset at edge 4 and the
    # mode write lands at edge 5; the second reset is released between edges 16 and 17
    # and writes at 19
    rises = [moment for moment, level in changes(sequence, "rst_n") if level == 1]
    assert rises == [pytest.approx(first.count_from), pytest.approx(second.count_from)]
    assert np.searchsorted(edges, rises).tolist() == [3, 17]
    assert write_edges(sequence) == [(5, deck.CONTROL, 1), (19, deck.CONTROL, 1)]
    for release, (edge, _, _) in zip(rises, write_edges(sequence)):
        assert np.count_nonzero((edges > release) & (edges < edges[edge])) == model.SYNC_EDGES
    assert state_at(sequence, second.change)["rst_n"] == 0
    assert state_at(sequence, second.count_from + 1e-12)["dvfs_point"] == 2


def test_every_segment_reads_back_after_its_writes():
    preset = {"pol": 1, "coarse": 6, "rise": 40, "fall": 50, "step": 30}
    sequence = model.Sequence(0.55, [model.Segment("reset", 3.2e9, 120, "reset"),
                                     model.Segment("step", 5.0e9, 160, "preset", preset=preset),
                                     model.Segment("step", 4.0e9, 120, "search")])
    edges = control_edges(sequence)
    writes = write_edges(sequence)
    assert [address for _, address, _ in writes] == [3, 3, 3, 2, 12, 13]
    for segment in sequence.segments:
        status = state_at(sequence, segment.status_at)
        control = state_at(sequence, segment.control_at)
        assert (status["reg_addr"], status["reg_write"]) == (model.STATUS, 0)
        assert (control["reg_addr"], control["reg_write"]) == (deck.CONTROL, 0)
        assert segment.count_from < segment.status_at < segment.control_at < segment.end

        # Each address stays on the port for a whole cycle around its sample
        for moment, address in ((segment.status_at, model.STATUS),
                                (segment.control_at, deck.CONTROL)):
            index = np.searchsorted(edges, moment)
            period = edges[index] - edges[index - 1]
            assert state_at(sequence, moment - 0.2 * period)["reg_addr"] == address
            assert state_at(sequence, moment + 0.2 * period)["reg_addr"] == address

    # The preset's last write lands one edge before STATUS is read
    last = writes[-1][0]
    assert sequence.segments[1].status_at == pytest.approx(
        edges[last + 1] + 0.75 * (edges[last + 2] - edges[last + 1]))
    assert sequence.segments[0].status_at == pytest.approx(edges[5] + 0.75 * (edges[6] - edges[5]))


def test_sequence_fails_when_a_segment_ends_before_its_read():
    with pytest.raises(ValueError, match="read back"):
        model.Sequence(0.5, [model.Segment("reset", 3.2e9, 40)], mode=1)


@pytest.mark.parametrize("segments", [
    [model.Segment("step", 3.2e9, 60)],
    [model.Segment("reset", 3.3e9, 60)],
    [model.Segment("reset", 3.2e9, 60), model.Segment("hold", 5e9, 60)],
])
def test_sequence_rejects_bad_segments(segments):
    with pytest.raises(ValueError):
        model.Sequence(0.5, segments)


# ------------------------------------------------------------------------------
# Search forecast
# ------------------------------------------------------------------------------

def flat_law(base, step=20.0, fine=0.5):
    params = {"vdd": VDD, "coarse_step_rise": step, "coarse_step_fall": step}
    for edge in model.EDGES:
        params[f"base_{edge}0"] = params[f"base_{edge}1"] = base
        for index, knot in enumerate(model.KNOTS):
            params[f"{edge}_ps{index}"] = fine * knot
            params[f"{edge}_slope{index}"] = fine
    return params


def test_early_decision_follows_the_tile_phase():
    # 5 GHz, 50 %: the tile rises at 200 ps plus 20 ps per coarse code past base 168
    params = flat_law(168.0 - 32.0)
    early, margin = model.early_decision(params, 5e9, 0.5, 0, 1)
    assert early and margin == pytest.approx(12.0)
    early, margin = model.early_decision(params, 5e9, 0.5, 0, 2)
    assert not early and margin == pytest.approx(8.0)
    early, _ = model.early_decision(params, 5e9, 0.5, 0, 5)
    assert not early
    early, _ = model.early_decision(params, 5e9, 0.5, 0, 7)
    assert early


def test_scan_order_widens_from_the_middle():
    assert model.scan_order()[:5] == [(8, None), (9, 8), (7, 8), (10, 9), (6, 7)]
    codes = [coarse for coarse, _ in model.scan_order()]
    assert sorted(codes) == list(range(1, 17)) and codes[-2:] == [1, 16]


def nearest_bracket(params, freq, extra, scan):
    """Lower code of the transition nearest the middle probes 8 and 9 in one scan polarity,
    the lower of two at equal distance, and the decision there; None without one."""
    early = {code: model.early_decision(params, freq, 0.5, scan, code, extra)[0]
             for code in range(1, 17)}
    brackets = [code for code in range(1, 16) if early[code] != early[code + 1]]
    if not brackets:
        return None
    nearest = min(brackets, key=lambda code: (abs(code - 8), code))
    return nearest, early[nearest]


@pytest.mark.parametrize("present", [0, 1])
def test_search_forecast_takes_the_transition_nearest_the_middle(present):
    # Early below and late above brackets a lock point of the scan's polarity, the reverse
    # one of the other polarity
    params = flat_law(100.0)
    checked = 0
    for extra in np.arange(0, 200, 2.0):
        forecast = model.search_polarity(params, 5e9, 0.5, extra, margin_ps=1.0, present=present)
        bracket = nearest_bracket(params, 5e9, extra, present)
        if forecast is None or bracket is None:
            continue
        assert forecast == (present if bracket[1] else 1 - present)
        checked += 1
    assert checked > 40


ORDERS = [(3.2e9, 5.0e9, 4.0e9), (5.0e9, 3.2e9, 4.0e9)]


def test_visit_forecast_carries_polarity_from_point_to_point():
    params = flat_law(150.0, step=18.0)
    for extra in np.arange(0, 300, 6.0):
        pattern = model.visit_polarities(params, 0.55, ORDERS[0], extra)
        present = 0
        for freq, pol in zip(ORDERS[0], pattern):
            expected = model.search_polarity(params, freq, 0.55, extra, present=present) \
                if present is not None else None
            assert pol == expected
            present = pol


def test_forcing_delays_reach_both_polarities():
    params = flat_law(150.0, step=18.0)
    chosen, missed = model.forcing_delays(params, 0.55, ORDERS)
    assert len(chosen) == 2 and missed == set()
    reached = set()
    for order, extra in zip(ORDERS, chosen):
        reached |= set(zip(order, model.visit_polarities(params, 0.55, order, extra)))
    assert reached == {(freq, pol) for freq in ORDERS[0] for pol in (0, 1)}

    # The first run changes polarity between points, so its reloads flip the select
    assert len(set(model.visit_polarities(params, 0.55, ORDERS[0], chosen[0]))) == 2


def test_forcing_delays_report_cases_out_of_reach():
    # A fine span of 32 ps cannot hold the 31 ps duty offset of pol 1 at 3.2 GHz and 55 %
    params = flat_law(150.0, step=20.0, fine=0.25)
    _, missed = model.forcing_delays(params, 0.55, ORDERS)
    assert missed == {(3.2e9, 1)}


# ------------------------------------------------------------------------------
# Lock cycles
# ------------------------------------------------------------------------------

PERIOD = 200 * PS


def settling(cycles=160, settle=60, late_skew=-20 * PS, settled_skew=1 * PS):
    skew = np.where(np.arange(cycles) < settle, late_skew, settled_skew)
    return clock_pair(cycles, PERIOD, 0.5, skew)


def test_lock_cycles_counts_from_release_to_settled_cycle():
    time, ref, tile, rises = settling()
    lock = step_flag(time, rises[50] + 5 * PS)
    count, settled = model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, rises[0] - 10 * PS,
                                       time[-1], window=32)
    assert count == 61
    assert settled["skew_ps"] == pytest.approx(1.0, abs=0.05)
    assert settled["duty_error_pts"] == pytest.approx(0.0, abs=0.05)

    # Counting from later shortens the count by exactly the cycles skipped
    count, _ = model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, rises[10] + 10 * PS,
                                 time[-1], window=32)
    assert count == 50


def test_lock_cycles_waits_for_the_lock_flag():
    time, ref, tile, rises = settling(settle=20)
    lock = step_flag(time, rises[70] + 5 * PS)
    count, _ = model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, rises[0] - 10 * PS,
                                 time[-1], window=32)
    assert count == 72


def test_lock_cycles_holds_skew_and_duty_to_their_limits():
    time, ref, tile, rises = settling(settled_skew=5 * PS)
    lock = step_flag(time, rises[50])
    with pytest.raises(ValueError):
        model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1], window=32)

    # Duty two points high fails unless the duty is left out, as in the fallback mode
    skew = np.where(np.arange(160) < 60, -20 * PS, 1 * PS)
    time, ref, tile, rises = clock_pair(160, PERIOD, 0.5, skew, tile_duty=0.52)
    lock = step_flag(time, rises[50])
    with pytest.raises(ValueError):
        model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1], window=32)
    count, settled = model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1],
                                       window=32, duty_limit=None)
    assert count == 61
    assert settled["duty_error_pts"] == pytest.approx(2.0, abs=0.05)


def test_locked_window_gives_the_figures_of_a_loop_at_rest_outside_its_bands():
    # Duty two points high and skew at 5 ps: no lock by the row's definition, but lock is set
    # from cycle 50 and the last window gives the duty and skew the tile holds
    skew = np.where(np.arange(160) < 60, -20 * PS, 5 * PS)
    time, ref, tile, rises = clock_pair(160, PERIOD, 0.5, skew, tile_duty=0.52)
    lock = step_flag(time, rises[50])
    with pytest.raises(ValueError):
        model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1], window=32)
    rest = model.locked_window(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1], window=32)
    assert rest["duty_error_pts"] == pytest.approx(2.0, abs=0.05)
    assert rest["skew_ps"] == pytest.approx(5.0, abs=0.05)

    # Lock set too late for a whole window, or not set at the end, gives nothing
    with pytest.raises(ValueError):
        model.locked_window(time, ref, tile, step_flag(time, rises[140]), VDD, PERIOD, 0.0, time[-1],
                            window=32)
    with pytest.raises(ValueError):
        model.locked_window(time, ref, tile, np.zeros_like(time), VDD, PERIOD, 0.0, time[-1], window=32)


def test_lock_cycles_skip_a_lock_left_over_from_before():
    # Lock still high at the freeze release clears, then sets again at cycle 40
    time, ref, tile, rises = settling(settle=30)
    lock = np.where((time > rises[3]) & (time < rises[40]), 0.0, VDD)
    count, _ = model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, rises[0] - 10 * PS,
                                 time[-1], window=32)
    assert count == 41


def test_lock_cycles_fail_without_lock_or_settled_window():
    time, ref, tile, rises = settling()
    with pytest.raises(ValueError, match="low"):
        model.lock_cycles(time, ref, tile, np.zeros_like(time), VDD, PERIOD, 0.0, time[-1], 32)
    lock = step_flag(time, rises[50])
    dropped = np.where(time > rises[150], 0.0, lock)
    with pytest.raises(ValueError, match="low"):
        model.lock_cycles(time, ref, tile, dropped, VDD, PERIOD, 0.0, time[-1], 32)
    with pytest.raises(ValueError, match="settled cycles"):
        model.lock_cycles(time, ref, tile, lock, VDD, PERIOD, 0.0, time[-1], window=120)
    with pytest.raises(ValueError):
        model.lock_cycles(time, ref, tile[:-5], lock, VDD, PERIOD, 0.0, time[-1], 32)
    garbled = tile.copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        model.lock_cycles(time, ref, garbled, lock, VDD, PERIOD, 0.0, time[-1], 32)


# ------------------------------------------------------------------------------
# Runt pulses
# ------------------------------------------------------------------------------

def runt_case(short_high_ps, hold_from=None, cycles=12):
    rises = 20 * PS + PERIOD * np.arange(cycles)
    falls = rises + 0.5 * PERIOD
    end = rises[-1] + PERIOD
    time, ref = square(rises, falls, end)
    tile_rises = rises + 30 * PS
    tile_falls = tile_rises + 0.5 * PERIOD
    tile_falls[5] = tile_rises[5] + short_high_ps * PS
    _, tile = square(tile_rises, tile_falls, end)
    hold = np.zeros_like(time) if hold_from is None else step_flag(time, hold_from)
    return time, tile, ref, hold, tile_rises


def test_runt_counts_a_short_high_phase():
    time, tile, ref, hold, _ = runt_case(30)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 1

    # A 70 ps high phase is long, but it leaves a 130 ps low phase, which is not
    time, tile, ref, hold, _ = runt_case(70)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 0

    # A short low phase counts too: 175 ps high leaves 25 ps low
    time, tile, ref, hold, _ = runt_case(175)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 1


def test_runt_skipped_while_hold_is_high():
    time, tile, ref, _, tile_rises = runt_case(30)
    hold = np.where((time > tile_rises[4]) & (time < tile_rises[7]), VDD, 0.0)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 0


def test_runt_threshold_is_half_the_shorter_input_phase():
    # A 45 ps phase is a runt against 100 ps phases; against 80 ps phases it is not
    time, tile, ref, hold, _ = runt_case(45)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 1
    rises = 20 * PS + PERIOD * np.arange(12)
    time, ref = square(rises, rises + 0.4 * PERIOD, rises[-1] + PERIOD)
    assert model.runt_pulses(time, tile, ref, hold, VDD, 1e-9) == 0


def test_runt_fails_on_garbled_input():
    time, tile, ref, hold, _ = runt_case(30)
    with pytest.raises(ValueError):
        model.runt_pulses(time, tile, ref, hold[:-3], VDD, 1e-9)
    with pytest.raises(ValueError):
        model.runt_pulses(time, np.zeros_like(tile), ref, hold, VDD, 1e-9)
    with pytest.raises(ValueError):
        model.runt_pulses(time[::-1], tile, ref, hold, VDD, 1e-9)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

def test_worst_keeps_sign_in_either_order():
    assert model.worst({"a": 0.4, "b": -1.2, "c": 1.1}) == ("b", -1.2)
    assert model.worst({"c": 1.1, "b": -1.2, "a": 0.4}) == ("b", -1.2)
    assert model.worst({"a": -0.4, "b": 1.3}) == ("b", 1.3)
    assert model.worst({"b": 1.3, "a": -0.4}) == ("b", 1.3)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": float("inf")}])
def test_worst_fails_on_missing_values(values):
    with pytest.raises(ValueError):
        model.worst(values)


def test_fit_recovers_a_cross_term():
    # The other code pulls each delay by a fixed amount per code
    points = []
    for pol, coarse, rise, fall in [(0, 8, 64, 64), (0, 8, 0, 0), (0, 8, 32, 32), (0, 8, 96, 96),
                                    (0, 8, 127, 127), (0, 8, 0, 127), (0, 5, 64, 64),
                                    (1, 10, 64, 64)]:
        points.append({"pol": pol, "coarse": coarse, "rise": rise, "fall": fall,
                       "rise_delay_ps": 280 + 9 * pol + 18.3 * coarse + 0.6 * rise - 0.15 * fall,
                       "fall_delay_ps": 290 + 4 * pol + 18.6 * coarse + 0.5 * fall + 0.05 * rise})
    params = model.fit_line({"corner": "tt", "vdd": VDD, "points": points})
    assert params["cross_rise"] == pytest.approx(-0.15, abs=1e-9)
    assert params["cross_fall"] == pytest.approx(0.05, abs=1e-9)
    assert model.line_delay(params, "rise", 1, 3, 100, 20) == pytest.approx(
        280 + 9 + 18.3 * 3 + 60 - 3, abs=1e-6)
    assert model.line_delay(params, "fall", 0, 3, 100, 20) == pytest.approx(
        290 + 18.6 * 3 + 50 + 1, abs=1e-6)

    # Both codes move together at a hand-off, so the counts use the sum of the two slopes
    assert model.step_counts(params, "rise") == (round(18.3 / 0.45), round(18.3 / 0.45))
    assert model.step_counts(params, "fall") == (round(18.6 / 0.55), round(18.6 / 0.55))


# ------------------------------------------------------------------------------
# Register read-back
# ------------------------------------------------------------------------------

class Record:
    """Saved vectors under their node names, as raw.Waveforms gives them."""

    def __init__(self, time, **waves):
        self.time = time
        self.waves = waves

    def __getitem__(self, name):
        return self.waves[name]

    def __contains__(self, name):
        return name in self.waves


def read_record(sequence, mode=1, ready=1, refused=0):
    # Each bit sits at its level from the first read to the end
    time = np.linspace(0.0, sequence.stop, 20001)
    first = sequence.segments[0].status_at - 1e-9
    levels = {model.MODE_BIT: mode, model.READY_BIT: ready, model.REFUSED_BIT: refused}
    return Record(time, **{model.read_node(bit): np.where(time > first, VDD * level, VDD * (1 - level))
                           for bit, level in levels.items()})


def fallback():
    return model.Sequence(0.5, [model.Segment("reset", 3.2e9, 120, "fallback 3.2"),
                                model.Segment("reset", 5.0e9, 120, "fallback 5")], mode=1)


def test_register_bit_reads_levels():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 0.05, 0.65, 0.7])
    assert model.register_bit(time, wave, 0.5e-9, VDD) == 0
    assert model.register_bit(time, wave, 2.5e-9, VDD) == 1


@pytest.mark.parametrize("time, wave, moment", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.35, 0.7], 1e-9),                 # half way
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.7], 1e-9),               # not a number
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.7], 3e-9),                  # after the record
    ([0.0, 1e-9, 2e-9], [0.0, 0.0], 0.5e-9),                     # lengths differ
])
def test_register_bit_fails_on_garbled_levels(time, wave, moment):
    with pytest.raises(ValueError):
        model.register_bit(np.array(time), np.array(wave), moment, VDD)


def test_read_back_gives_each_segment_its_bits():
    sequence = fallback()
    reads = model.read_back(read_record(sequence), sequence, VDD)
    assert reads == [{"label": "fallback 3.2", "mode": 1, "ready": 1, "write_refused": 0},
                     {"label": "fallback 5", "mode": 1, "ready": 1, "write_refused": 0}]
    assert model.read_errors(reads, 1) == []

    # A mode write lost in the synchronizer reads mode 0 and write_refused 1
    lost = model.read_back(read_record(sequence, mode=0, refused=1), sequence, VDD)
    errors = model.read_errors(lost, 1)
    assert len(errors) == 4
    assert sum("mode 0" in error for error in errors) == 2
    assert sum("write_refused" in error for error in errors) == 2
    held = model.read_back(read_record(sequence, ready=0), sequence, VDD)
    assert all("ready 0" in error for error in model.read_errors(held, 1))


def test_read_back_fails_without_a_clean_record():
    sequence = fallback()
    record = read_record(sequence)
    del record.waves[model.read_node(model.REFUSED_BIT)]
    with pytest.raises(ValueError, match="rdata12"):
        model.read_back(record, sequence, VDD)
    record = read_record(sequence)
    record.waves[model.read_node(model.MODE_BIT)][:] = VDD / 2
    with pytest.raises(ValueError, match="fallback 3.2 mode"):
        model.read_back(record, sequence, VDD)
    short = read_record(sequence)
    cut = short.time < sequence.segments[1].status_at
    short = Record(short.time[cut], **{name: wave[cut] for name, wave in short.waves.items()})
    with pytest.raises(ValueError, match="outside the record"):
        model.read_back(short, sequence, VDD)


def test_fallback_mode_reads_back_in_ngspice(tmp_path):
    # The controller under d_cosim takes the mode write and shows it on the read port
    params = model.fit_line(table(pols=(0, 1)))
    sequence = model.Sequence(0.5, [model.Segment("reset", 3.2e9, 100, "fallback 3.2")], mode=1)
    data = model.run_sequence(params, "read-back", sequence, tmp_path, cells=12)
    reads = model.read_back(data, sequence, VDD)
    assert reads == [{"label": "fallback 3.2", "mode": 1, "ready": 1, "write_refused": 0}]
