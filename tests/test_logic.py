# ------------------------------------------------------------------------------
# test_logic.py   output parsing of the logic bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

RUN = """\
  lock from reset, pol 0: 440 reference cycles, pol 0 coarse 8 rise 64 fall 59
case spec  lock_from_reset_pol0         PASS
FAIL DR3 count_high_ratio: insertion 0/5 step: counts rise 40/40 fall 40/40 against 29.3
  also DR3 count_high_ratio: insertion 2/5 step: counts rise 36/36 fall 36/36 against 29.3
case DR3   count_high_ratio             FAIL
case V1/F1 handoffs_both_ends           PASS
logic bench: 3 cases, 1 failed, out_of_range_raised 1, 187564 reference cycles
"""


def test_known_run():
    result = logic.parse_bench(RUN)
    assert result["failures"] == 1
    assert result["out_of_range_raised"] == 1
    assert result["reference_cycles"] == 187564
    assert result["cases"] == [("spec", "lock_from_reset_pol0", True),
                               ("DR3", "count_high_ratio", False),
                               ("V1/F1", "handoffs_both_ends", True)]
    assert len(result["reasons"]) == 2


def test_failures_counted_in_both_orders():
    passing_last = RUN.replace("case V1/F1 handoffs_both_ends           PASS\n", "")
    passing_last = passing_last.replace("3 cases", "2 cases")
    assert logic.parse_bench(passing_last)["failures"] == 1
    failing_last = "\n".join(reversed(passing_last.splitlines()[1:5])) + "\n" + passing_last.splitlines()[-1]
    assert logic.parse_bench(failing_last)["failures"] == 1


@pytest.mark.parametrize("text", [
    "",
    RUN.replace("logic bench: 3 cases", "logic bench: 4 cases"),
    RUN.replace("1 failed", "0 failed"),
    RUN.replace("out_of_range_raised 1", "out_of_range_raised x"),
    RUN + RUN.splitlines()[-1] + "\n",
    RUN.replace("FAIL DR3", "fail DR3").replace("  also DR3", "  and DR3"),
    "\n".join(RUN.splitlines()[:-1]),
    RUN.replace("case DR3   count_high_ratio             FAIL", "case DR3 count_high_ratio FAILED"),
])
def test_garbled_run_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_reset_figure():
    assert logic.parse_reset("iverilog ...\nunknown_outputs = 0\n") == 0
    assert logic.parse_reset("unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown outputs = 0\n"])
def test_garbled_reset_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_listed_misses_read_from_the_pending_list():
    text = ("# parts\n"
            "logic_miss_next_transition_after_pin   restarted search repeats the first one\n"
            "lubin_edge:spec:power                  the power bench is not built yet\n"
            "controller_cells                       2,052 cells against 800\n")
    assert logic.listed_misses(text) == {"next_transition_after_pin"}


def test_listed_miss_kept_out_of_the_failures():
    cases = [("R1", "next_transition_after_pin", False), ("DR5", "reload_flip", False),
             ("V1", "handoff_low_end", True)]
    failures, misses, stale = logic.split_misses(cases, {"next_transition_after_pin"})
    assert failures == ["reload_flip"]
    assert misses == ["next_transition_after_pin"]
    assert stale == []


def test_listed_case_that_passes_or_is_gone_is_stale():
    cases = [("R1", "next_transition_after_pin", True)]
    _, misses, stale = logic.split_misses(cases, {"next_transition_after_pin", "renamed_case"})
    assert misses == []
    assert stale == ["next_transition_after_pin", "renamed_case"]


def test_own_insertion_flags_follow_their_cases():
    cases = [("spec", "out_of_range_2g5_own_50", True), ("spec", "out_of_range_2g5_own_45", False),
             ("spec", "out_of_range_2g5", True)]
    assert logic.own_insertion_flags(cases) == {45: 0, 50: 1}


def test_own_insertion_flag_of_a_repeated_case_is_left_out():
    cases = [("spec", "out_of_range_2g5_own_55", True), ("spec", "out_of_range_2g5_own_55", True)]
    assert logic.own_insertion_flags(cases) == {}
