# ------------------------------------------------------------------------------
# test_corner_runs.py   figure parsing and verdicts of the corner runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import corner_runs  # noqa: E402


def test_figures_read_from_bench_output():
    text = "line bench\nspare_steps_3g2 = 2\nskew_ps = -1.25e0\nnote: x = y\nspare_steps_3g2 = 1\n"
    assert corner_runs.figures_of(text) == {"spare_steps_3g2": 1.0, "skew_ps": -1.25}


def test_garbled_output_gives_no_figures():
    assert corner_runs.figures_of("runt_pulses = many\n= 3\n") == {}


@pytest.mark.parametrize("value, low, high, expected", [
    (2.0, 1.0, None, "met"), (0.0, 1.0, None, "missed"),
    (3.0, None, 2.0, "missed"), (-1.6, -1.5, 1.5, "missed"), (1.5, -1.5, 1.5, "met"),
    (float("nan"), None, 2.0, "missed"),
])
def test_verdict_against_both_bounds(value, low, high, expected):
    assert corner_runs.verdict(value, low, high) == expected


def test_unknown_process_has_no_models():
    corner = corner_runs.Corner("nokit", "xx", 0.7, 25, 1, 1, 1, "no such card")
    with pytest.raises(FileNotFoundError):
        corner_runs.header_text(corner)
