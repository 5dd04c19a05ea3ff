# ------------------------------------------------------------------------------
# test_model.py   line fit, deck text and a short model run
# ------------------------------------------------------------------------------

import copy
import math
import re

import numpy as np
import pytest

from lubin import deck, measure, model

CODES = (0, 32, 64, 96, 127)


def law(base, step, a1, a2, a3, coarse, code):
    return base + step * coarse + a1 * code + a2 * code ** 2 + a3 * code ** 3


def table(pols=(0,), corner="tt", vdd=0.7):
    # Unequal rise and fall figures and pol bases, so a swap shows
    points = []
    for pol in pols:
        for coarse in (2, 8, 14):
            for code in CODES:
                rise = law(250 + 6 * pol, 19.0, 0.7, -1e-3, 2e-6, coarse, code)
                fall = law(240 + 14 * pol, 19.4, 0.6, -5e-4, 1e-6, coarse, code)
                points.append({"pol": pol, "coarse": coarse, "rise": code, "fall": code,
                               "rise_delay_ps": rise, "fall_delay_ps": fall})
    return {"corner": corner, "vdd": vdd, "points": points}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_cubic_law():
    params = model.fit_line(table(pols=(0, 1)))
    assert params["corner"] == "tt" and params["vdd"] == 0.7
    assert params["base_rise0"] == pytest.approx(250, abs=1e-6)
    assert params["base_rise1"] == pytest.approx(256, abs=1e-6)
    assert params["base_fall0"] == pytest.approx(240, abs=1e-6)
    assert params["base_fall1"] == pytest.approx(254, abs=1e-6)
    assert params["coarse_step_rise"] == pytest.approx(19.0, abs=1e-6)
    assert params["coarse_step_fall"] == pytest.approx(19.4, abs=1e-6)
    assert params["rise_a1"] == pytest.approx(0.7, rel=1e-6)
    assert params["fall_a2"] == pytest.approx(-5e-4, rel=1e-6)
    assert params["rise_a3"] == pytest.approx(2e-6, rel=1e-6)
    assert params["rise_rms_ps"] < 1e-6


def test_missing_pol_takes_other_pol():
    params = model.fit_line(table(pols=(1,)))
    assert params["base_rise0"] == params["base_rise1"] == pytest.approx(256, abs=1e-6)
    assert params["base_fall0"] == params["base_fall1"] == pytest.approx(254, abs=1e-6)


def test_line_delay_matches_table():
    source = table(pols=(0, 1))
    params = model.fit_line(source)
    for point in source["points"][::7]:
        for edge in model.EDGES:
            value = model.line_delay(params, edge, point["pol"], point["coarse"], point[edge])
            assert value == pytest.approx(point[f"{edge}_delay_ps"], abs=1e-6)


def test_fewer_fine_codes_lower_the_degree():
    source = table()
    source["points"] = [p for p in source["points"] if p["rise"] in (0, 127)]
    params = model.fit_line(source)
    assert params["rise_a2"] == 0 and params["rise_a3"] == 0
    assert params["rise_a1"] > 0


def garbled(change):
    source = copy.deepcopy(table())
    change(source)
    return source


@pytest.mark.parametrize("source", [
    None,
    [],
    "line table",
    garbled(lambda t: t.pop("points")),
    garbled(lambda t: t.pop("vdd")),
    garbled(lambda t: t.update(points=[])),
    garbled(lambda t: t.update(vdd="0.7")),
    garbled(lambda t: t["points"][3].pop("rise_delay_ps")),
    garbled(lambda t: t["points"][3].update(fall_delay_ps=math.nan)),
    garbled(lambda t: t["points"][3].update(fall_delay_ps="12")),
    garbled(lambda t: t["points"][3].update(rise=128)),
    garbled(lambda t: t["points"][3].update(pol=2)),
    garbled(lambda t: t["points"][3].update(coarse=True)),
    garbled(lambda t: t["points"].append("point")),
    garbled(lambda t: t.update(points=[p for p in t["points"] if p["coarse"] == 8])),
    garbled(lambda t: t.update(points=[p for p in t["points"] if p["rise"] == 64])),
    garbled(lambda t: [p.update(rise_delay_ps=1000 - p["rise_delay_ps"]) for p in t["points"]]),
])
def test_garbled_table_fails(source):
    with pytest.raises(ValueError):
        model.fit_line(source)


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pol, duty, freq", [(0, 0.45, 5e9), (1, 0.45, 5e9), (1, 0.55, 3.2e9)])
def test_preset_is_early_on_both_edges(pol, duty, freq):
    params = model.fit_line(table(pols=(0, 1)))
    preset = model.preset_codes(params, freq, duty, early_ps=20, pol=pol)
    period = 1e12 / freq
    phase = {"rise": 0.0, "fall": 0.0} if pol == 0 else {"rise": -duty * period,
                                                       "fall": duty * period}
    assert preset["pol"] == pol and 1 <= preset["coarse"] <= 16
    for edge in model.EDGES:
        delay = model.line_delay(params, edge, pol, preset["coarse"], preset[edge])
        offset = (delay - phase[edge]) % period
        assert offset - period == pytest.approx(-20, abs=0.8)
        lock = model.line_delay(params, edge, pol, preset["coarse"], preset[f"{edge}_lock"])
        assert lock - delay == pytest.approx(20, abs=0.8)
    codes = [preset["rise_lock"], preset["rise_lock"] + 1]
    slope = np.diff(model.line_delay(params, "rise", pol, preset["coarse"], codes))[0]
    assert preset["step"] * slope == pytest.approx(19, abs=slope)


def test_preset_fails_without_lock_point():
    params = model.fit_line(table())
    params.update(rise_a1=1e-3, rise_a2=0, rise_a3=0)
    with pytest.raises(ValueError):
        model.preset_codes(params, 5e9, 0.45)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def ports(text, name):
    # Joins continuation lines, then splits the two bracketed lists
    joined = text.replace("\n+ ", " ")
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    lists = line[line.index("["):].split("]")
    return lists[0].strip(" [").split(), lists[1].strip(" [").split()


def test_controller_vectors_follow_wrapper_layout():
    inputs, outputs = ports(deck.controller_block(0.7), "actl")
    assert len(inputs) == 39 and len(outputs) == 54
    assert inputs[:3] == ["ctl_clk_d", "rst_n", "word_rise0_d"]
    assert inputs[9] == "word_rise7_d" and inputs[10] == "word_fall0_d"
    assert inputs[18] == "reg_write" and inputs[19] == "reg_addr0"
    assert inputs[23] == "reg_wdata0" and inputs[38] == "reg_wdata15"
    assert outputs[0] == "ctl_pol" and outputs[1] == "ctl_coarse0"
    assert outputs[18] == "ctl_coarse17" and outputs[19] == "ctl_rise0"
    assert outputs[26] == "ctl_fall0" and outputs[33] == "ctl_fall_en"
    assert outputs[34:38] == ["ctl_tile_hold", "ctl_lock", "ctl_loss_of_lock",
                              "ctl_out_of_range"]
    assert outputs[38] == "ctl_rdata0" and outputs[53] == "ctl_rdata15"


def test_controller_bridges_carry_codes():
    text = deck.controller_block(0.7, digital_inputs=True)
    digital, analog = ports(text, "actl_dac")
    assert analog[:2] == ["pol", "coarse0"] and analog[19] == "rise0"
    assert analog[32] == "fall6" and analog[33] == "fall_en"
    assert digital == [f"ctl_{node}" for node in analog]
    assert "out_high=0.7" in text and "t_rise=1e-11" in text
    assert "actl_adc" not in text


def test_every_xspice_model_has_its_delay():
    params = model.fit_line(table())
    preset = model.preset_codes(params, 5e9, 0.45)
    text = model.model_deck(params, "tt", 5e9, 0.45, 20, preset)
    models = [line for line in text.replace("\n+ ", " ").splitlines()
              if line.startswith(".model") and any(kind in line for kind in
              ("adc_bridge", "dac_bridge", "d_dff", "d_tff", "d_and", "d_buffer",
               "d_inverter", "d_cosim"))]
    assert len(models) == 8
    for line in models:
        assert "1e-09" not in line
        assert re.search(r"(delay|t_rise)=", line)


def test_model_deck_nodes_are_driven():
    params = model.fit_line(table())
    preset = model.preset_codes(params, 5e9, 0.45)
    text = model.model_deck(params, "tt", 5e9, 0.45, 20, preset, cells=12)
    lines = text.splitlines()
    assert lines[0].startswith("lubin-edge behavioural loop, tt")
    assert lines[-1] == ".end"
    assert sum(line.startswith("Ncell") for line in lines) == 12
    inputs, _ = ports(text, "actl")
    produced = {line.split()[5] for line in lines if line.startswith("aword_")}
    assert set(inputs[2:18]) == produced
    assert inputs[0] == "ctl_clk" and any(" ctl_clk null toggle" in line for line in lines)
    assert "tran 5e-13 4.05e-09" in text


def test_register_words():
    coarse, fine = deck.register_words({"pol": 1, "coarse": 6, "step": 30, "rise": 24, "fall": 90})
    assert coarse == (1 << 15) | (30 << 8) | 6
    assert fine == (90 << 8) | 24
    with pytest.raises(ValueError):
        deck.register_words({"pol": 0, "coarse": 18, "step": 30, "rise": 24, "fall": 90})
    with pytest.raises(ValueError):
        deck.register_words({"pol": 0, "coarse": 6, "rise": 24, "fall": 90})


def test_register_vectors_write_inside_the_wait():
    preset = {"pol": 0, "coarse": 6, "step": 30, "rise": 24, "fall": 28}
    period = 1.6e-9
    rows = [line.split() for line in deck.register_vectors(preset, 0.75e-9, period).splitlines()]
    times = np.array([float(row[0]) for row in rows])
    assert np.all(np.diff(times) > 0) and times[0] == 0
    assert all(len(row) == 23 for row in rows)

    def state(edge):
        row = rows[np.searchsorted(times, 0.75e-9 + edge * period, side="right") - 1]
        bits = [int(value[0]) for value in row[1:]]
        address = sum(bit << k for k, bit in enumerate(bits[2:6]))
        data = sum(bit << k for k, bit in enumerate(bits[6:]))
        return bits[0], bits[1], address, data

    coarse_word, fine_word = deck.register_words(preset)
    assert [state(edge)[0] for edge in range(8)] == [0, 0, 1, 1, 1, 1, 1, 1]
    assert [state(edge)[1:] for edge in (2, 3, 4)] == [(1, 2, coarse_word)] * 3
    assert [state(edge)[1:] for edge in (5, 6)] == [(1, 3, fine_word)] * 2
    assert state(7)[1] == 0

    # Address and data never move while reg_write is high
    for before, after in zip(rows, rows[1:]):
        if before[2] == "1s" and after[2] == "1s":
            assert before[3:] == after[3:]


def test_reference_source():
    text = deck.reference_source(0.7, 5e9, 0.45)
    assert text.splitlines()[0] == "vref ref_drive 0 pulse(0 0.7 5e-11 1.5e-11 1.5e-11 7.5e-11 2e-10)"
    assert text.splitlines()[1] == "rref ref_drive ref 200"
    rise, fall = deck.reference_edges(5e9, 0.45)
    assert rise == pytest.approx(57.5e-12) and fall == pytest.approx(147.5e-12)
    for duty in (0.0, 0.05, 1.0, "half"):
        with pytest.raises(ValueError):
            deck.reference_source(0.7, 5e9, duty)


# ------------------------------------------------------------------------------
# Short ngspice run
# ------------------------------------------------------------------------------

def test_model_run_lands_preset_early(tmp_path):
    # Tracking starts at the eighth controller edge, so cycles 48 to 63 show
    # the preset alone
    params = model.fit_line(table(pols=(0, 1)))
    preset = model.preset_codes(params, 5e9, 0.45, early_ps=20, pol=1)
    time, ref, tile = model.run_model(params, "tt", 5e9, 0.45, 64, preset, tmp_path, cells=32)
    assert time[-1] >= 50e-12 + 64 * 200e-12 * (1 - 1e-9)
    cycles = measure.cycle_table(time, ref, tile, 0.7, 200e-12, start=50e-12 + 48 * 200e-12)
    assert np.all(np.abs(cycles["rise_skew"] * 1e12 + 20) < 1.0)
    assert np.all(np.abs(cycles["fall_skew"] * 1e12 + 20) < 1.0)


def test_model_run_fails_on_missing_library(tmp_path):
    params = model.fit_line(table())
    preset = model.preset_codes(params, 5e9, 0.45)
    with pytest.raises(FileNotFoundError):
        model.run_model(params, "tt", 5e9, 0.45, 8, preset, tmp_path,
                        library=tmp_path / "none.so")


def test_run_deck_fails_on_early_end(tmp_path):
    text = "\n".join(["early end", "v1 a 0 1", "r1 a 0 1k", ".control", "set filetype=binary",
                      "tran 1p 10p", "write model.raw v(a)", ".endc", ".end", ""])
    with pytest.raises(RuntimeError, match="stopped"):
        model.run_deck(text, tmp_path, 20e-12)
    broken = text.replace("r1 a 0 1k", "r1 a 0 1k\nq1 a b c nomodel")
    with pytest.raises(RuntimeError):
        model.run_deck(broken, tmp_path, 10e-12)
