# ------------------------------------------------------------------------------
# test_mismatch.py   statistics, bisection and netlist parsing of the mismatch bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

CELLS = (ROOT / "tests" / "cases" / "mismatch_cells.sp").read_text()


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_offset_figures_known_answer():
    figures = mismatch.offset_figures([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(1.2909944)
    assert figures["three_sigma"] == pytest.approx(2.5 + 3 * 1.2909944)


@pytest.mark.parametrize("values", [[-1.0, -2.0, -3.0, -4.0], [-4.0, -3.0, -2.0, -1.0]])
def test_offset_figures_take_the_magnitude_of_a_negative_mean(values):
    assert mismatch.offset_figures(values)["three_sigma"] == pytest.approx(2.5 + 3 * 1.2909944)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_offset_figures_refuse_bad_input(values):
    with pytest.raises(ValueError):
        mismatch.offset_figures(values)


def test_draws_are_fixed_by_the_seed():
    first, again, other = mismatch.draws(1000, 7), mismatch.draws(1000, 7), mismatch.draws(1000, 8)
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert np.std(first) == pytest.approx(0.015, rel=0.1)


# ------------------------------------------------------------------------------
# Decisions and bisection
# ------------------------------------------------------------------------------

def test_decisions_read_rails_and_flag_mid_rail():
    early, undecided = mismatch.decisions([0.70, 0.01, 0.35], 0.7)
    assert early.tolist() == [True, False, False]
    assert undecided.tolist() == [False, False, True]


@pytest.mark.parametrize("levels", [[], [0.7, float("nan")]])
def test_decisions_refuse_missing_levels(levels):
    with pytest.raises(ValueError):
        mismatch.decisions(levels, 0.7)


def test_bisection_finds_known_thresholds():
    thresholds = np.array([-3.3e-12, 0.0, 2.71e-12, 7.9e-12])
    low, high = np.full(4, -8e-12), np.full(4, 8e-12)
    while np.max(high - low) > 0.01e-12:
        tested = (low + high) / 2
        low, high = mismatch.narrowed(low, high, tested, thresholds > tested, np.zeros(4, bool))
    assert (low + high) / 2 == pytest.approx(thresholds, abs=0.01e-12)
    mismatch.inside(low, high, 8e-12)


def test_bisection_moves_the_right_end():
    low, high = mismatch.narrowed([-2.0, -2.0], [2.0, 2.0], [0.0, 0.0], [True, False], [False, False])
    assert low.tolist() == [0.0, -2.0] and high.tolist() == [2.0, 0.0]


def test_undecided_test_closes_the_bracket_and_it_stays_closed():
    low, high = mismatch.narrowed([-2.0, -2.0], [2.0, 2.0], [0.5, 0.5], [False, False], [True, False])
    assert low.tolist() == [0.5, -2.0] and high.tolist() == [0.5, 0.5]
    low, high = mismatch.narrowed(low, high, (low + high) / 2, [True, True], [False, False])
    assert low.tolist() == [0.5, -0.75] and high.tolist() == [0.5, 0.5]


def test_bisection_refuses_a_test_outside_its_bracket():
    with pytest.raises(ValueError, match="outside"):
        mismatch.narrowed([0.0], [1.0], [1.5], [True], [False])
    with pytest.raises(ValueError, match="length"):
        mismatch.narrowed([0.0, 0.0], [1.0, 1.0], [0.5], [True], [False])


@pytest.mark.parametrize("threshold", [-9e-12, 9e-12])
def test_bisection_fails_beyond_either_end(threshold):
    low, high = np.full(2, -8e-12), np.full(2, 8e-12)
    thresholds = np.array([0.0, threshold])
    for _ in range(10):
        tested = (low + high) / 2
        low, high = mismatch.narrowed(low, high, tested, thresholds > tested, np.zeros(2, bool))
    with pytest.raises(ValueError, match=r"copies \[1\]"):
        mismatch.inside(low, high, 8e-12)


def test_bisection_fails_on_a_detector_that_never_flips_back():
    low, high = np.full(1, -8e-12), np.full(1, 8e-12)
    for _ in range(10):
        tested = (low + high) / 2
        low, high = mismatch.narrowed(low, high, tested, [False], [False])
    with pytest.raises(ValueError):
        mismatch.inside(low, high, 8e-12)


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

def test_copy_gives_each_device_its_own_shift():
    text = mismatch.mismatched_copy(CELLS, "detector_clocks", "detector_clocks_3", [0.01, -0.02])
    lines = text.splitlines()
    assert lines[0] == ".subckt detector_clocks_3 ref tile clk_rise clk_fall sense sense_b vdd vss"
    assert lines[1].startswith("Nnin ref_b ref vss vss nmos_lvt nfin=2") and lines[1].endswith("delvtrand=1.000000e-02")
    assert "adej={3*sd_area} delvtrand=-2.000000e-02" in lines[2]
    assert lines[3].startswith("Cref_b") and "delvtrand" not in lines[3]
    assert lines[-1] == ".ends detector_clocks_3"


def test_copy_drops_inline_comments():
    text = mismatch.mismatched_copy(CELLS, "sense_flop", "sense_flop_rise_0", [0.005])
    assert "$" not in text and "nfin=8 delvtrand=5.000000e-03" in text


def test_copy_needs_one_shift_per_device():
    with pytest.raises(ValueError, match="2 devices"):
        mismatch.mismatched_copy(CELLS, "detector_clocks", "copy", [0.01])


@pytest.mark.parametrize("line", [
    "Nbad a b c",
    "Nbad a b c d nmos_lvt",
    "Nbad a b c d nmos_lvt nfin",
    "Nbad a b c d nmos_lvt nfin=2 delvtrand=0.01",
    "Nbad a b c d resistor nfin=2",
    "Nbad a b c nmos_lvt nfin=2 l=7n",
    "Rbad a b 1k",
    "xbad a b sub",
])
def test_garbled_device_lines_fail(line):
    text = CELLS.replace("Ntail tail clk vss vss nmos_lvt nfin=8   $ short aperture", line)
    with pytest.raises(ValueError):
        mismatch.mismatched_copy(text, "sense_flop", "copy", [0.0])


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.devices(CELLS, "absent")
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.devices(CELLS.replace(".ends sense_flop", ""), "sense_flop")


def test_gate_loads_keep_the_gated_devices_only():
    loads = mismatch.gate_loads(CELLS, "decision_shift", "clk")
    assert [(model, bulk) for model, bulk, _ in loads] == [("nmos_lvt", "vss"), ("pmos_lvt", "vdd")]
    with pytest.raises(ValueError, match="no device gated"):
        mismatch.gate_loads(CELLS, "decision_shift", "ctl_clk")
