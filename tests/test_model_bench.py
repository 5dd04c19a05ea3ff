# ------------------------------------------------------------------------------
# test_model_bench.py   row figures of the model bench from its segments
# ------------------------------------------------------------------------------

import copy
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def segment(label, freq, cycles=None, pol=0, duty=0.1):
    entry = {"label": label, "kind": "reset" if label.startswith(("reset", "fallback")) else "step",
             "freq_hz": freq}
    if cycles is not None:
        entry.update(cycles=cycles, pol=pol, skew_ps=0.2, duty_error_pts=duty)
    return entry


def results():
    relocks = [("relock 4 to 3.2", 3.2e9, 150, 0, 0.2), ("relock 3.2 to 5", 5e9, 90, 1, -0.3),
               ("relock 5 to 4", 4e9, 120, 1, 0.1), ("relock 4 to 5", 5e9, 80, 1, 0.2),
               ("relock 5 to 3.2", 3.2e9, 140, 0, 0.1), ("relock 3.2 to 4", 4e9, 170, 1, 0.1)]
    return {
        "dvfs_a": {"name": "dvfs_a", "runts": 0, "errors": [], "segments": [
            segment("reset 3.2", 3.2e9, 600, 0, 0.3), segment("search 5", 5e9, 580, 1, -0.4),
            segment("search 4", 4e9, 560, 1, 0.2),
            *[segment(label, freq, cycles, pol, duty) for label, freq, cycles, pol, duty in relocks]]},
        "dvfs_b": {"name": "dvfs_b", "runts": 1, "errors": [], "segments": [
            segment("reset 5", 5e9, 650, 0, 0.5), segment("search 3.2", 3.2e9, 570, 1, -1.1),
            segment("search 4", 4e9, 540, 0, 0.9)]},
        "fallback": {"name": "fallback", "runts": 0, "errors": [], "segments": [
            segment("fallback 3.2", 3.2e9, 610), segment("fallback 5", 5e9, 620)]},
    }


def test_summary_picks_the_worst_of_each_row():
    figures, errors, _ = bench.summarize(results())
    assert errors == []
    assert figures["lock_cycles_3g2"] == 600 and figures["lock_cycles_5g0"] == 650
    assert figures["relock_cycles"] == 170
    assert (figures["relock_from_ghz"], figures["relock_to_ghz"]) == (3.2, 4.0)
    assert figures["duty_error_55_pts"] == -1.1
    assert figures["duty_error_55_3g2_pol1_pts"] == -1.1
    assert figures["duty_error_55_5g0_pol1_pts"] == -0.4
    assert figures["runt_pulses"] == 1
    assert figures["fallback_lock_cycles"] == 620


def test_summary_worst_does_not_depend_on_order():
    swapped = results()
    relocks = swapped["dvfs_a"]["segments"][3:]
    swapped["dvfs_a"]["segments"][3:] = relocks[::-1]
    swapped["dvfs_b"]["segments"][1:] = swapped["dvfs_b"]["segments"][:0:-1]
    swapped["fallback"]["segments"].reverse()
    figures, errors, _ = bench.summarize(swapped)
    assert errors == []
    assert figures["relock_cycles"] == 170 and figures["duty_error_55_pts"] == -1.1
    assert figures["fallback_lock_cycles"] == 620


def test_unsettled_relock_counts_past_the_limit():
    late = results()
    late["dvfs_a"]["segments"][5] = segment("relock 5 to 4", 4e9)
    figures, errors, _ = bench.summarize(late)
    assert errors == []
    assert figures["relock_cycles"] == bench.RELOCK_CYCLES - bench.WINDOW + 1 > 256
    assert figures["relock_to_ghz"] == 4.0


@pytest.mark.parametrize("change, missing", [
    (lambda r: r["dvfs_a"]["segments"].__setitem__(0, segment("reset 3.2", 3.2e9)),
     "lock_cycles_3g2"),
    (lambda r: r["dvfs_b"]["segments"].__setitem__(2, segment("search 4", 4e9)), "55 %"),
    (lambda r: r["fallback"]["segments"].pop(), "fallback"),
    (lambda r: r.pop("dvfs_b"), "lock_cycles_5g0"),
])
def test_summary_reports_what_is_missing(change, missing):
    broken = copy.deepcopy(results())
    change(broken)
    _, errors, _ = bench.summarize(broken)
    assert any(missing in error for error in errors)


def test_loop_at_rest_outside_the_duty_band_gives_its_duty_and_no_lock():
    # The reset segment at 5.0 GHz does not hold the duty within 1.5 points, though lock is set
    # and the skew has settled: its duty is the row's figure, and its lock is not printed
    rest = results()
    rest["dvfs_b"]["segments"][0] = dict(segment("reset 5", 5e9), pol=0, rest_duty_error_pts=1.8,
                                         rest_skew_ps=0.3)
    figures, errors, notes = bench.summarize(rest)
    assert errors == []
    assert figures["duty_error_55_pts"] == 1.8 and figures["duty_error_55_5g0_pol0_pts"] == 1.8
    assert "lock_cycles_5g0" not in figures and figures["lock_cycles_3g2"] == 600
    assert len(notes) == 1 and notes[0].startswith("lock_cycles_5g0 not printed")


def test_summary_leaves_out_a_runt_count_that_failed():
    broken = results()
    broken["dvfs_a"]["runts"] = None
    figures, _, _ = bench.summarize(broken)
    assert "runt_pulses" not in figures


def test_table_settings_fit_a_starved_line():
    # A starved rise law with the other code pulling it, as the line gives
    def rise(pol, coarse, code, other):
        scale = 1.2 * (258.0 - 127) ** 2
        return 300 + 8 * pol + 18.3 * coarse + scale / (258.0 - code) - 0.154 * other

    points = [{"pol": pol, "coarse": coarse, "rise": r, "fall": f,
               "rise_delay_ps": rise(pol, coarse, r, f), "fall_delay_ps": 300 + 18.6 * coarse + 0.6 * f}
              for run in bench.TABLE_RUNS for pol, coarse, r, f in run]
    sweep = {"corner": "tt", "fine": 64, "tail_rise_ps": 180.0, "tail_fall_ps": 180.0,
             "codes": [{"coarse": coarse, "rise_delay_ps": rise(0, coarse, 64, 64),
                        "fall_delay_ps": 300 + 18.6 * coarse + 0.6 * 64} for coarse in range(18)]}
    params = bench.model.fit_line({"corner": "tt", "vdd": 0.7, "points": points}, sweep)
    codes = list(range(128))
    law = bench.model.line_delay(params, "rise", 0, 8, codes, 64)
    exact = [rise(0, 8, code, 64) for code in codes]
    assert max(abs(a - b) for a, b in zip(law, exact)) < 0.5
    assert params["cross_rise"] == pytest.approx(-0.154, abs=0.01)
    assert params["coarse_step_rise"] == pytest.approx(18.3, abs=0.05)
    assert bench.model.line_delay(params, "rise", 1, 10, 48, 48) == pytest.approx(rise(1, 10, 48, 48), abs=0.01)


# ------------------------------------------------------------------------------
# Register read-back
# ------------------------------------------------------------------------------

class Planned:
    def __init__(self, mode):
        self.mode = mode


def read_results(fallback_mode=1, refused=0):
    reads = {"dvfs_a": [0, 0, 0], "dvfs_b": [0, 0], "fallback": [1, fallback_mode]}
    return {name: {"reads": [{"label": f"{name} {number}", "mode": mode, "ready": 1,
                              "write_refused": refused if name == "fallback" else 0}
                             for number, mode in enumerate(modes)]}
            for name, modes in reads.items()}


PLANNED = {"dvfs_a": (Planned(0), 0.0), "dvfs_b": (Planned(0), 0.0), "fallback": (Planned(1), 0.0)}


def test_read_figures_give_each_run_its_mode():
    figures, errors, failed = bench.read_figures(read_results(), PLANNED)
    assert errors == [] and failed == set()
    assert figures["fallback_mode_read"] == 1
    assert figures["dvfs_a_mode_read"] == 0 and figures["dvfs_b_mode_read"] == 0
    assert figures["fallback_ready_read"] == 1 and figures["fallback_write_refused"] == 0


def test_lost_mode_write_fails_the_fallback_run():
    figures, errors, failed = bench.read_figures(read_results(fallback_mode=0, refused=1), PLANNED)
    assert failed == {"fallback"}
    assert figures["fallback_mode_read"] == 0 and figures["fallback_write_refused"] == 1
    assert any("fallback 1: CONTROL reads mode 0" in error for error in errors)
    assert sum("write_refused" in error for error in errors) == 2

    # The failed run gives no fallback figure
    kept = {name: result for name, result in results().items() if name not in failed}
    summary, summary_errors, _ = bench.summarize(kept)
    assert "fallback_lock_cycles" not in summary
    assert summary_errors == []
