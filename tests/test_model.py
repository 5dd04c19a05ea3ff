# ------------------------------------------------------------------------------
# test_model.py   line fit, deck text and a short model run
# ------------------------------------------------------------------------------

import copy
import math
import re

import numpy as np
import pytest

from lubin import deck, measure, model, raw

CODES = (0, 32, 64, 96, 127)


def starved(code, pole=258.0, top_step=1.4):
    # Delay of a starved line, 1 / (pole - code), zero at code 0
    scale = top_step * (pole - 127) ** 2
    return scale / (pole - np.asarray(code, float)) - scale / pole


def linear(code, slope=0.7):
    return slope * np.asarray(code, float)


def table(pols=(0,), corner="tt", vdd=0.7, rise_curve=starved, fall_curve=linear):
    # Unequal rise and fall laws, steps and pol bases, so a swap shows
    points = []
    for pol in pols:
        for coarse in (2, 8, 14):
            for code in CODES:
                rise = 250 + 6 * pol + 19.0 * coarse + float(rise_curve(code))
                fall = 240 + 14 * pol + 19.4 * coarse + float(fall_curve(code))
                points.append({"pol": pol, "coarse": coarse, "rise": code, "fall": code,
                               "rise_delay_ps": rise, "fall_delay_ps": fall})
    return {"corner": corner, "vdd": vdd, "points": points}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_bases_and_steps():
    params = model.fit_line(table(pols=(0, 1)))
    assert params["corner"] == "tt" and params["vdd"] == 0.7
    assert params["base_rise0"] == pytest.approx(250, abs=1e-6)
    assert params["base_rise1"] == pytest.approx(256, abs=1e-6)
    assert params["base_fall0"] == pytest.approx(240, abs=1e-6)
    assert params["base_fall1"] == pytest.approx(254, abs=1e-6)
    assert params["coarse_step_rise"] == pytest.approx(19.0, abs=1e-6)
    assert params["coarse_step_fall"] == pytest.approx(19.4, abs=1e-6)
    assert params["rise_rms_ps"] < 1e-6 and params["fall_rms_ps"] < 1e-6


def sweep(step=lambda unit: 17.0 + 0.5 * unit, tail=150.0):
    # Unequal units, as a coarse line's first and last units are
    sums = np.concatenate([[0.0], np.cumsum([step(unit) for unit in range(17)])])
    return {"corner": "tt", "fine": model.SWEEP_FINE, "tail_rise_ps": tail, "tail_fall_ps": tail + 2,
            "codes": [{"coarse": code, "rise_delay_ps": 500 + sums[code], "fall_delay_ps": 490 + sums[code]}
                      for code in range(18)]}


def test_sweep_gives_each_unit_its_delay():
    source = table(pols=(0, 1))
    for point in source["points"]:
        sums = np.concatenate([[0.0], np.cumsum([17.0 + 0.5 * unit for unit in range(17)])])
        point["rise_delay_ps"] += sums[point["coarse"]] - 19.0 * point["coarse"]
    params = model.fit_line(source, sweep())
    assert params["unit_rise0"] == pytest.approx(17.0) and params["unit_rise16"] == pytest.approx(25.0)
    assert params["base_rise1"] - params["base_rise0"] == pytest.approx(6, abs=1e-6)
    assert model.line_delay(params, "rise", 0, 14, 96) - model.line_delay(params, "rise", 0, 2, 96) \
        == pytest.approx(sum(17.0 + 0.5 * unit for unit in range(2, 14)))
    assert params["tail_rise64"] == 150.0 and params["tail_fall64"] == 152.0
    # The table's pol 0 point at 64/64 lies off the sweep's code 2 by the made-up bases
    assert params["sweep_offset_rise_ps"] == pytest.approx(float(starved(64)) - 250, abs=1e-6)


def test_sweep_must_rise_with_the_code():
    with pytest.raises(ValueError, match="does not rise"):
        model.fit_line(table(), sweep(step=lambda unit: 10.0 - unit))


def test_tail_cells_carry_the_fine_codes():
    params = model.fit_line(table(), sweep())
    head, tail = model.line_cells(params, 40)
    assert 2 <= tail < head and head + tail <= 42
    text = model.loop_deck(params, "split", "vref ref 0 0", 1e-9, cells=40)
    assert f"Ncell{head + 1} line{head} line{head + 1} tail_rise tail_fall tail_cell" in text
    assert f"Ncell{head + tail} line{head + tail - 1} tile tail_rise tail_fall cell_out" in text
    assert [int(number) for number in re.findall(r"^Ncell(\d+) ", text, re.M)] == list(range(1, head + tail + 1))
    assert model.line_cells(model.fit_line(table()), 40) == (40, 0)


def test_law_follows_a_starved_line_between_codes():
    params = model.fit_line(table(pols=(0, 1)))
    codes = np.arange(128)
    delay = model.line_delay(params, "rise", 0, 8, codes) - (250 + 8 * 19.0)
    assert np.max(np.abs(delay - starved(codes))) < 0.45
    steps = model.fine_step(params, "rise", codes[:-1])
    assert np.max(np.abs(steps / np.diff(starved(codes)) - 1)) < 0.07
    assert steps[0] == pytest.approx(1.4 * (131 / 258) ** 2, rel=0.07)
    assert steps[-1] == pytest.approx(1.4 * 131 / 132, rel=0.07)


def test_law_is_exact_for_a_linear_line():
    params = model.fit_line(table(pols=(0, 1)))
    codes = np.arange(128)
    delay = model.line_delay(params, "fall", 1, 3, codes)
    assert np.allclose(delay, 254 + 3 * 19.4 + linear(codes), atol=1e-6)


def test_line_delay_matches_table():
    source = table(pols=(0, 1))
    params = model.fit_line(source)
    for point in source["points"][::7]:
        for edge in model.EDGES:
            value = model.line_delay(params, edge, point["pol"], point["coarse"], point[edge])
            assert value == pytest.approx(point[f"{edge}_delay_ps"], abs=1e-6)


def test_missing_pol_takes_other_pol():
    params = model.fit_line(table(pols=(1,)))
    assert params["base_rise0"] == params["base_rise1"] == pytest.approx(256, abs=1e-6)
    assert params["base_fall0"] == params["base_fall1"] == pytest.approx(254, abs=1e-6)


def test_two_fine_codes_give_a_straight_law():
    source = table()
    source["points"] = [p for p in source["points"] if p["rise"] in (0, 127)]
    params = model.fit_line(source)
    steps = model.fine_step(params, "rise", np.arange(127))
    assert np.allclose(steps, starved(127) / 127, rtol=1e-9)


def test_step_counts_at_both_ends():
    params = model.fit_line(table(pols=(0, 1)))
    # Linear fall law: 19.4 ps over 0.7 ps per code at either end
    assert model.step_counts(params, "fall") == (28, 28)

    # Starved rise law: solve 1 / (pole - code) for one coarse step at each end
    scale = 1.4 * (258 - 127) ** 2
    low = 258 - scale / (scale / 258 + 19.0)
    high = 127 - (258 - scale / (scale / (258 - 127) - 19.0))
    assert model.step_counts(params, "rise") == (round(low), round(high))
    assert model.step_counts(params, "rise")[0] > 2 * model.step_counts(params, "rise")[1]


def test_step_counts_fail_when_span_is_short():
    params = model.fit_line(table())
    params["coarse_step_fall"] = 95.0
    with pytest.raises(ValueError, match="span"):
        model.step_counts(params, "fall")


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

@pytest.mark.parametrize("pol, duty, freq", [(0, 0.45, 5e9), (1, 0.45, 5e9), (0, 0.55, 3.2e9)])
def test_preset_is_early_on_both_edges(pol, duty, freq):
    params = model.fit_line(table(pols=(0, 1)))
    preset = model.preset_codes(params, freq, duty, early_ps=20, pol=pol)
    period = 1e12 / freq
    phase = model.lock_phase(period, duty, pol)
    assert preset["pol"] == pol and 1 <= preset["coarse"] <= 16
    for edge in model.EDGES:
        delay = model.line_delay(params, edge, pol, preset["coarse"], preset[edge])
        offset = (delay - phase[edge]) % period
        assert offset - period == pytest.approx(-20, abs=1.1)
        lock = model.line_delay(params, edge, pol, preset["coarse"], preset[f"{edge}_lock"])
        assert lock - delay == pytest.approx(20, abs=1.1)


def test_preset_keeps_a_coarse_step_from_both_ends():
    params = model.fit_line(table(pols=(0, 1)))
    for freq, duty, pol in [(5e9, 0.45, 0), (5e9, 0.55, 1), (3.2e9, 0.45, 0), (4e9, 0.5, 1)]:
        preset = model.preset_codes(params, freq, duty, pol=pol)
        for edge in model.EDGES:
            low, high = model.step_counts(params, edge)
            assert preset[f"step_{edge}_low"] == low and preset[f"step_{edge}_high"] == high
            for key in (edge, f"{edge}_lock"):
                assert low <= preset[key] <= model.FINE_TOP - high
    words = dict(deck.register_words(preset))
    assert words[deck.STEP_RISE] == (preset["step_rise_high"] << 8) | preset["step_rise_low"]
    assert words[deck.STEP_FALL] == (preset["step_fall_high"] << 8) | preset["step_fall_low"]


def test_preset_starts_near_the_low_end_when_the_span_is_short():
    # A 0.56 ps step over 127 codes against a 27 ps coarse step: lock codes
    # keep a coarse step from both ends at coarse 8, but a start 20 ps below
    # them cannot
    points = []
    for coarse in (2, 8, 14):
        for code in CODES:
            points.append({"pol": 0, "coarse": coarse, "rise": code, "fall": code,
                           "rise_delay_ps": 348.5 + 27.0 * coarse + 0.56 * code,
                           "fall_delay_ps": 342.5 + 27.2 * coarse + 0.57 * code})
    params = model.fit_line({"corner": "ss", "vdd": 0.665, "points": points})
    preset = model.preset_codes(params, 5e9, 0.45, early_ps=20, pol=0)
    for edge in model.EDGES:
        low, high = model.step_counts(params, edge)
        assert low <= preset[f"{edge}_lock"] <= model.FINE_TOP - high
        assert model.START_FLOOR <= preset[edge] < low
        assert preset[f"{edge}_lock"] - preset[edge] == pytest.approx(20 / 0.565, abs=3)
    assert preset["coarse"] == 8


def test_preset_fails_without_lock_point():
    params = model.fit_line(table())
    for index in range(len(model.KNOTS)):
        params[f"rise_ps{index}"] = 1e-3 * model.KNOTS[index]
        params[f"rise_slope{index}"] = 1e-3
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


def test_every_xspice_model_has_its_delay():
    params = model.fit_line(table())
    preset = model.preset_codes(params, 5e9, 0.45)
    text = model.model_deck(params, "tt", 5e9, 0.45, 20, preset)
    models = [line for line in text.replace("\n+ ", " ").splitlines()
              if line.startswith(".model") and any(kind in line for kind in
              ("adc_bridge", "dac_bridge", "d_dff", "d_tff", "d_and", "d_buffer",
               "d_inverter", "d_cosim"))]
    assert len(models) == 10 + len(deck.LATENCY_GROUPS)
    for line in models:
        assert "1e-09" not in line
        assert re.search(r"(delay|t_rise)=", line)


def test_detector_thresholds_set_sampling_levels():
    # 0.7 V over the 15 ps ramp: -2 ps lowers the rising level by 93.3 mV, and
    # +0.5 ps lowers the falling one by 23.3 mV
    params = model.fit_line(table())
    params.update(detector_rise_ps=-2.0, detector_fall_ps=0.5)
    preset = model.preset_codes(params, 5e9, 0.45)
    text = model.model_deck(params, "tt", 5e9, 0.45, 20, preset)
    levels = dict(re.findall(r"^\.model (sample_\w+) edge_sampler .*level=(\S+)", text, re.M))
    assert float(levels["sample_rise"]) == pytest.approx(0.35 - 0.7 * 2 / 15)
    assert float(levels["sample_fall"]) == pytest.approx(0.35 - 0.7 * 0.5 / 15)
    assert "falling=1" in next(line for line in text.splitlines() if line.startswith(".model sample_fall"))

    # Each flop takes its decision after the sample, from the sampler's bridge
    assert re.search(r"^adet_rise held_rise_d take_rise ", text, re.M)
    assert re.search(r"^adet_fall held_fall_d take_fall ", text, re.M)
    hold = dict(re.findall(r"^\.model (take) d_buffer\(rise_delay=(\S+) ", text, re.M))
    assert float(hold["take"]) == pytest.approx(model.SAMPLE_HOLD)

    # A threshold beyond the reference ramp fails
    params.update(detector_rise_ps=7.0)
    with pytest.raises(ValueError, match="ramp"):
        model.model_deck(params, "tt", 5e9, 0.45, 20, preset)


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


def test_model_deck_gives_the_codes_their_corner_latency():
    params = model.fit_line(table(corner="ss_0p665v_125c"))
    preset = model.preset_codes(params, 5e9, 0.45)
    for corner in ("tt", "ss_0p665v_125c"):
        text = model.model_deck(params, corner, 5e9, 0.45, 20, preset)
        delays = dict(re.findall(r"^\.model ctl_late_(\w+) d_buffer\(rise_delay=(\S+) ", text, re.M))
        expected = deck.code_latency(corner)
        lag = model.DIVIDER_LAG[corner.split("_")[0]]
        assert 10e-12 < lag + model.CTL_LAG < 40e-12
        assert {group: float(value) for group, value in delays.items()} == pytest.approx(
            {group: value + lag - deck.BRIDGE_DELAY for group, value in expected.items()})
        assert f"delay={deck.BRIDGE_DELAY:g})" in text

    # Without a corner the loop deck takes that of the line fit, and fails without one
    text = model.loop_deck(params, "plain", "vref ref 0 0", 1e-9, cells=8)
    assert text == model.loop_deck(params, "plain", "vref ref 0 0", 1e-9, cells=8,
                                   corner="ss_0p665v_125c")
    with pytest.raises(ValueError, match="corner"):
        model.loop_deck({**params, "corner": ""}, "plain", "vref ref 0 0", 1e-9, cells=8)
    with pytest.raises(ValueError):
        model.loop_deck(params, "plain", "vref ref 0 0", 1e-9, cells=8, corner="nokit")


def test_read_bits_are_bridged_and_saved():
    params = model.fit_line(table())
    text = model.loop_deck(params, "read", "vref ref 0 0", 1e-9, cells=8, read_bits=model.READ_BITS)
    sources, targets = ports(text, "aread_dac")
    assert sources == ["ctl_rdata0", "ctl_rdata11", "ctl_rdata12"]
    assert targets == ["rdata0", "rdata11", "rdata12"]
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"v({node})" in save.split() for node in targets)
    assert "aread_dac" not in model.loop_deck(params, "plain", "vref ref 0 0", 1e-9, cells=8)
    for bits in ((16,), (0, 0), (True,)):
        with pytest.raises(ValueError):
            model.loop_deck(params, "read", "vref ref 0 0", 1e-9, cells=8, read_bits=bits)


def test_boosted_cells_take_their_own_trim_and_switch():
    params = model.fit_line(table())
    plain = model.loop_deck(params, "plain", "vref ref 0 0", 1e-9, cells=8)
    boosted = model.loop_deck(params, "boosted", "vref ref 0 0", 1e-9, cells=8, boost=4.0)
    cell = [next(line for line in text.splitlines() if line.startswith(".model cell "))
            for text in (plain, boosted)]
    assert f"trim={model.CELL_TRIM:g}" in cell[0] and f"width={model.CELL_SWITCH:g}" in cell[0]
    assert f"trim={model.BOOST_TRIM:g}" in cell[1] and f"width={model.BOOST_SWITCH:g}" in cell[1]
    assert all("width=0.2" in text for text in (plain, boosted))


def test_model_run_lands_preset_early(tmp_path):
    # The coarse code and polarity are written at the seventh controller edge
    # (cycle 59.5) and reach the line about 1.5 cycles later with the routed
    # latency. The select lengthens one low phase at the change of pol, which
    # reaches the tile near cycle 64, and the first tracking move arrives at
    # cycle 93, so cycles 66 to 91 show the preset alone
    params = model.fit_line(table(pols=(0, 1)))
    preset = model.preset_codes(params, 5e9, 0.45, early_ps=20, pol=1)
    time, ref, tile = model.run_model(params, "tt", 5e9, 0.45, 92, preset, tmp_path, cells=32)
    assert time[-1] >= 50e-12 + 92 * 200e-12 * (1 - 1e-9)
    cycles = measure.cycle_table(time, ref, tile, 0.7, 200e-12, start=50e-12 + 66 * 200e-12)
    assert cycles["cycle"].size >= 24
    assert np.all(np.abs(cycles["rise_skew"] * 1e12 + 20) < 1.0)
    assert np.all(np.abs(cycles["fall_skew"] * 1e12 + 20) < 1.0)


def test_model_run_fails_on_missing_library(tmp_path):
    params = model.fit_line(table())
    preset = model.preset_codes(params, 5e9, 0.45)
    with pytest.raises(FileNotFoundError):
        model.run_model(params, "tt", 5e9, 0.45, 8, preset, tmp_path,
                        library=tmp_path / "none.so")


@pytest.mark.parametrize("change_ps", [250.0, 340.0])
def test_select_change_only_lengthens_a_low_phase(tmp_path, change_ps):
    # 5 GHz, 45 % reference; pol rises inside a low phase (250 ps) and inside
    # a high phase (340 ps), then falls again two periods later
    text = "\n".join([
        "select change", "vref ref 0 pulse(0 0.7 100p 15p 15p 75p 200p)",
        f"vpol pol 0 pwl(0 0 {change_ps}p 0 {change_ps + 10}p 0.7 {change_ps + 400}p 0.7 "
        f"{change_ps + 410}p 0)",
        ".model select line_select vdd=0.7", "Nselect ref pol line select",
        ".control", "set filetype=binary", "tran 0.2p 1.6n 0 0.2p", "write model.raw v(line) v(ref)",
        ".endc", ".end", ""])
    data = model.run_deck(text, tmp_path, 1.6e-9)
    line = data["line"]
    rises = measure.crossings(data.time, line, 0.5, "rise", "line")
    falls = measure.crossings(data.time, line, 0.5, "fall", "line")
    edges = np.sort(np.concatenate([rises, falls]))
    assert np.min(np.diff(edges)) > 85e-12
    assert line.max() < 1.01 and line.min() > -0.01

    # True path before the change, inverted after it, true again at the end
    ref_rises = measure.crossings(data.time, data["ref"], 0.35, "rise", "ref")
    assert np.min(np.abs(rises[0] - ref_rises)) < 2e-12
    assert np.min(np.abs(rises[-1] - ref_rises)) < 2e-12
    ref_falls = measure.crossings(data.time, data["ref"], 0.35, "fall", "ref")
    middle = rises[(rises > (change_ps + 150) * 1e-12) & (rises < (change_ps + 400) * 1e-12)]
    assert middle.size >= 1 and np.min(np.abs(middle[0] - ref_falls)) < 2e-12


@pytest.mark.parametrize("lead_ps, early", [(0.3, 1), (-0.3, 0)])
def test_sampler_decides_a_third_of_a_step_at_a_coarse_time_step(tmp_path, lead_ps, early):
    # ref crosses mid-supply at 107.5 ps; the tile edge (10 ps) crosses lead_ps
    # earlier. With the model bench's 0.5 ps largest step and loose tolerances
    # the held level still gives the order.
    tile = 107.5 + (-lead_ps) - 5.0
    text = "\n".join([
        "sampler", "vref ref 0 pulse(0 0.7 100p 15p 15p 75p 200p)",
        f"vtile tile 0 pwl(0 0 {tile}p 0 {tile + 10}p 0.7)",
        ".model sampler edge_sampler vdd=0.7 level=0.35", "Nsampler ref tile held sampler",
        ".options method=trap reltol=2e-3 chgtol=1e-17 xtrtol=3",
        ".control", "set filetype=binary", "tran 0.5p 180p 0 0.5p", "write model.raw v(held)",
        ".endc", ".end", ""])
    data = model.run_deck(text, tmp_path, 180e-12)
    held = float(np.interp(150e-12, data.time, data["held"]))
    assert (held > 0.5) == bool(early) and (held < 0.01 or held > 0.99)


def test_run_deck_fails_on_early_end(tmp_path):
    text = "\n".join(["early end", "v1 a 0 1", "r1 a 0 1k", ".control", "set filetype=binary",
                      "tran 1p 10p", "write model.raw v(a)", ".endc", ".end", ""])
    with pytest.raises(RuntimeError, match="stopped"):
        model.run_deck(text, tmp_path, 20e-12)
    broken = text.replace("r1 a 0 1k", "r1 a 0 1k\nq1 a b c nomodel")
    with pytest.raises(RuntimeError):
        model.run_deck(broken, tmp_path, 10e-12)


# ------------------------------------------------------------------------------
# Table runs with several settings
# ------------------------------------------------------------------------------

def test_code_sources_step_at_each_change():
    text = model._code_sources(0.7, [0.0, 1e-9, 2e-9], [(0, 8, 64, 64), (0, 8, 0, 64), (0, 8, 1, 64)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    edge = model.CODE_EDGE
    # Line 63 drives an NMOS leg, so its pin rises when the code drops below 64
    assert lines["vrise_t63"] == f"vrise_t63 rise_t63 0 pwl(0 0 1e-09 0 {1e-9 + edge:.6g} 0.7)"
    assert lines["vrise_t0"] == (f"vrise_t0 rise_t0 0 pwl(0 0.7 1e-09 0.7 {1e-9 + edge:.6g} 0 "
                                 f"2e-09 0 {2e-9 + edge:.6g} 0.7)")
    assert lines["vrise_t64"] == "vrise_t64 rise_t64 0 0"
    assert lines["vfall_t0"] == "vfall_t0 fall_t0 0 0"
    assert lines["vcoarse7"] == "vcoarse7 coarse7 0 0.7" and lines["vcoarse8"] == "vcoarse8 coarse8 0 0"


@pytest.mark.parametrize("runs, hold, measured", [
    ([], 6, 2),
    ([[]], 6, 2),
    ([[(0, 8, 64, 64), (0, 9, 64, 64)]], 6, 2),
    ([[(0, 8, 64, 64), (1, 8, 64, 64)]], 6, 2),
    ([[(0, 8, 64, 64)], [(0, 8, 0, 0), (0, 8, 96, 96)]], 4, 2),
    ([[(0, 8, 64, 64)]], 6, 1),
])
def test_shared_table_rejects_bad_runs(runs, hold, measured, tmp_path):
    with pytest.raises(ValueError):
        model.shared_table(None, 5e9, 0.5, runs, hold=hold, measured=measured)


def test_table_top_leaves_out_only_the_shift_registers(tmp_path):
    text = model.table_top()
    assert text.splitlines()[0].startswith(f".subckt {model.TABLE_TOP} ref tile pol")
    assert text.splitlines()[-1] == f".ends {model.TABLE_TOP}"
    assert "decision_shift" not in text
    for name in ("xselect", "xcoarse", "xfine", "xbuffer", "xclocks", "xdetect_rise", "xdetect_fall", "xdivider"):
        assert re.search(rf"^{name} ", text, re.M), name

    source = (model.path.ROOT / "circuits" / "lubin_edge.sp").read_text()
    one = tmp_path / "one_register.sp"
    one.write_text(re.sub(r"^xshift_fall .*$", "", source, flags=re.M))
    with pytest.raises(ValueError, match="found 1"):
        model.table_top(one)
    cut = tmp_path / "no_ends.sp"
    cut.write_text(source.replace(".ends lubin_edge", ""))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        model.table_top(cut)


class Tile:
    # Tile clock with rising edges at the given times, each 20 ps wide
    def __init__(self, rises):
        self.time = np.arange(0, 2000, 0.5) * 1e-12
        self.wave = np.zeros_like(self.time)
        for moment in rises:
            self.wave[(self.time >= moment * 1e-12) & (self.time < (moment + 20) * 1e-12)] = 0.7

    def __getitem__(self, name):
        assert name == "tile"
        return self.wave


def test_quiet_before_the_isolated_pulse():
    model._quiet_before(Tile([100, 1000]), 0.7, 999.75e-12, 400e-12)
    with pytest.raises(ValueError, match="still held edges"):
        model._quiet_before(Tile([100, 800, 1000]), 0.7, 999.75e-12, 400e-12)
    with pytest.raises(ValueError, match="still held edges"):
        model._quiet_before(Tile([100, 1000, 1300]), 0.7, 1299.75e-12, 400e-12)


def test_single_times_drops_repeated_points_only():
    time = np.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0])
    data = raw.Waveforms("t", "Transient Analysis", ["time", "v(a)"],
                         {"time": time, "v(a)": np.array([0.0, 0.1, 0.2, 0.2, 0.3, 0.4])})
    single = model.single_times(data)
    assert single.time.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert single["a"].tolist() == [0.0, 0.1, 0.3, 0.4]

    # A record that runs backwards is passed on as it is
    backwards = raw.Waveforms("t", "Transient Analysis", ["time", "v(a)"],
                              {"time": np.array([0.0, 2.0, 1.0]), "v(a)": np.zeros(3)})
    assert model.single_times(backwards) is backwards
