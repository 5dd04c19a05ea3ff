# ------------------------------------------------------------------------------
# test_path.py   open-loop delay table and instance count
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lubin import path

PERIOD = 200e-12
VDD = 0.7


class Waves:
    def __init__(self, time, **waves):
        self.time, self._waves = time, waves

    def __getitem__(self, name):
        return self._waves[name]


def clock(time, rises, high, edge=10e-12):
    """Trapezoid clock with 50 % crossings at each rise and rise + high."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + high - edge / 2)) / edge, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


def train(rise_delay, fall_delay, cycles=8, duty=0.45, start=200e-12):
    time = np.arange(0, start + (cycles + 4) * PERIOD, 0.25e-12)
    rises = start + PERIOD * np.arange(cycles)
    ref = clock(time, rises, duty * PERIOD)
    tile = clock(time, rises + rise_delay, duty * PERIOD + fall_delay - rise_delay)
    return Waves(time, ref=ref, tile=tile)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_unwrap_picks_the_period_nearest_the_parent():
    assert path.unwrap(10e-12, 420e-12, PERIOD) == pytest.approx(410e-12)
    assert path.unwrap(190e-12, 405e-12, PERIOD) == pytest.approx(390e-12)


def test_edge_delays_known_answer_modulo_period():
    rise, fall = path.edge_delays(train(453e-12, 447e-12), VDD, 0, PERIOD)
    assert rise == pytest.approx(53e-12, abs=0.05e-12)
    assert fall == pytest.approx(47e-12, abs=0.05e-12)


def test_edge_delays_inverted_select_launches_from_the_other_edge():
    # A tile rising 30 ps after the ref falling edge: 30 ps at pol 1, 120 ps at pol 0
    waves = train(0.45 * PERIOD + 30e-12, 0.55 * PERIOD + 30e-12)
    assert path.edge_delays(waves, VDD, 1, PERIOD)[0] == pytest.approx(30e-12, abs=0.05e-12)
    assert path.edge_delays(waves, VDD, 0, PERIOD)[0] == pytest.approx(120e-12, abs=0.05e-12)


def test_edge_delays_rejects_a_wandering_line():
    waves = train(453e-12, 447e-12)
    late = waves.time > 1.75e-9          # the last two tile pulses
    shifted = train(458e-12, 452e-12)
    tile = np.where(late, shifted["tile"], waves["tile"])
    with pytest.raises(ValueError, match="not steady"):
        path.edge_delays(Waves(waves.time, ref=waves["ref"], tile=tile), VDD, 0, PERIOD)


def test_edge_delays_rejects_a_dead_tile():
    waves = train(453e-12, 447e-12)
    with pytest.raises(ValueError):
        path.edge_delays(Waves(waves.time, ref=waves["ref"], tile=np.zeros_like(waves.time)), VDD, 0, PERIOD)


def test_first_delays_of_an_isolated_pulse():
    time = np.arange(0, 3e-9, 0.25e-12)
    ref = clock(time, [1.0e-9], 90e-12)
    tile = clock(time, [1.0e-9 + 540e-12], 90e-12 + 4e-12)
    rise, fall = path.first_delays(Waves(time, ref=ref, tile=tile), VDD, 0, 0.5e-9)
    assert rise == pytest.approx(540e-12, abs=0.05e-12)
    assert fall == pytest.approx(544e-12, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Codes and instance count
# ------------------------------------------------------------------------------

def test_codes_map_to_pins():
    assert path.thermometer(3)[:5] == [1, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        path.fine_lines("rise", 128)
    with pytest.raises(ValueError):
        path.thermometer(18)


def test_fine_lines_carry_the_leg_polarity():
    # Rise lines drive PMOS legs at even k and NMOS legs at odd k, fall lines the other way round
    assert path.fine_lines("rise", 2)[:4] == [1, 0, 0, 1]
    assert path.fine_lines("fall", 2)[:4] == [0, 1, 1, 0]
    assert path.fine_lines("rise", 0) == [line % 2 for line in range(127)]
    assert path.fine_lines("rise", 127) == [1 - line % 2 for line in range(127)]
    assert path.nmos_leg("rise", 15) and not path.nmos_leg("fall", 15)


def test_fine_code_reads_back_both_edges():
    for edge in ("rise", "fall"):
        for code in (0, 1, 63, 64, 126, 127):
            assert path.fine_code(edge, path.fine_lines(edge, code)) == code
    assert path.fine_code("rise", path.fine_lines("fall", 0)) == 127
    levels = path.fine_lines("rise", 40)
    levels[70] ^= 1
    with pytest.raises(ValueError, match="no thermometer"):
        path.fine_code("rise", levels)
    with pytest.raises(ValueError):
        path.fine_code("rise", levels[:-1])
    with pytest.raises(ValueError):
        path.fine_code("side", path.fine_lines("rise", 3))


NETLIST = """
.subckt leaf a b vdd vss
Nn1 b a vss vss nmos_lvt nfin=2
Np1 b a vdd vdd pmos_lvt nfin=2
.ends
.subckt pair a c vdd vss
x1 a b vdd vss leaf
x2 b c
+ vdd vss leaf
Nextra c a vss vss nmos_lvt nfin=1
.ends
.subckt lubin_edge a c vdd vss
xpair a c vdd vss pair
xleaf a c vdd vss leaf
.ends
"""


def test_device_count_repeats_each_instance():
    assert path.device_count([NETLIST]) == 7


def test_device_count_fails_on_a_missing_or_looping_subcircuit():
    with pytest.raises(ValueError, match="no subcircuit"):
        path.device_count([NETLIST], top="absent")
    looping = ".subckt lubin_edge a\nxself a lubin_edge\n.ends\n"
    with pytest.raises(ValueError, match="holds itself"):
        path.device_count([looping])


def test_detector_threshold_between_the_decisions_around_the_flip():
    skews = [-2e-12, -1e-12, 0.0, 1e-12, 2e-12]
    assert path.threshold(skews, [1, 1, 0, 0, 0]) == pytest.approx(-0.5e-12)
    assert path.threshold(skews[::-1], [0, 0, 0, 1, 1]) == pytest.approx(-0.5e-12)


@pytest.mark.parametrize("early", [[1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 0, 1, 0, 0]])
def test_detector_threshold_needs_one_flip(early):
    with pytest.raises(ValueError):
        path.threshold([-2e-12, -1e-12, 0.0, 1e-12, 2e-12], early)


def test_tile_load_scales_40_ff_and_cap_scale():
    assert path.TILE_LOAD == "{40f*cap_scale}"
    assert path.tile_load() == path.TILE_LOAD
    assert path.tile_load(1.5) == "{1.5*40f*cap_scale}"
    text, _ = path.detector_deck(path.Corner("tt", 0.7, path.ROOT / "Makefile", path.ROOT / "Makefile", path.ROOT),
                                 5e9, 0.45, 0.0, 0.0, cycles=2, load=0.5)
    assert "ctile tile 0 {0.5*40f*cap_scale}" in text.splitlines()


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_tile_load_must_be_positive(scale):
    with pytest.raises(ValueError):
        path.tile_load(scale)
