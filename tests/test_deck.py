# ------------------------------------------------------------------------------
# test_deck.py   controller block, stimulus and reference source text
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lubin import deck


def ports(text, name):
    # Joins continuation lines, then splits the bracketed lists
    joined = text.replace("\n+ ", " ")
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    lists = line[line.index("["):].split("]")
    return [part.strip(" [").split() for part in lists[:-1]]


PRESET = {"pol": 1, "coarse": 6, "rise": 24, "fall": 90, "step_rise_low": 30,
          "step_rise_high": 41, "step_fall_low": 29, "step_fall_high": 40}


# ------------------------------------------------------------------------------
# Controller block
# ------------------------------------------------------------------------------

def test_controller_vectors_follow_wrapper_layout():
    inputs, outputs = ports(deck.controller_block(0.7), "actl")
    assert len(inputs) == 42 and len(outputs) == 308
    assert inputs[:3] == ["ctl_clk_d", "rst_n", "word_rise0_d"]
    assert inputs[9] == "word_rise7_d" and inputs[10] == "word_fall0_d"
    assert inputs[18] == "reg_write" and inputs[19] == "reg_addr0"
    assert inputs[23] == "reg_wdata0" and inputs[38] == "reg_wdata15"
    assert inputs[39:] == ["freeze", "dvfs_point0", "dvfs_point1"]
    assert outputs[0] == "ctl_pol" and outputs[1] == "ctl_coarse0"
    assert outputs[18] == "ctl_coarse17" and outputs[19] == "ctl_rise0"
    assert outputs[26] == "ctl_fall0" and outputs[33] == "ctl_fall_en"
    assert outputs[34:38] == ["ctl_tile_hold", "ctl_lock", "ctl_loss_of_lock",
                              "ctl_out_of_range"]
    assert outputs[38] == "ctl_rdata0" and outputs[53] == "ctl_rdata15"
    assert outputs[54:181] == [f"ctl_rise_t{line}" for line in range(127)]
    assert outputs[181:] == [f"ctl_fall_t{line}" for line in range(127)]
    assert len(set(outputs)) == len(outputs)


def test_controller_bridges_carry_codes():
    text = deck.controller_block(0.7, digital_inputs=True)
    digital, analog = ports(text, "actl_dac")
    assert analog[:2] == ["pol", "coarse0"] and analog[19] == "rise0"
    assert analog[32] == "fall6" and analog[33] == "fall_en"
    assert digital == [f"ctl_{node}" for node in analog]
    assert "out_high=0.7" in text and "t_rise=1e-11" in text
    assert "actl_adc" not in text

    # Unnamed thermometer lines end on digital nodes with no bridge
    assert "rise_t" not in " ".join(analog) and "actl_dac_rise_t" not in text


def test_controller_bridges_carry_named_thermometer_lines():
    text = deck.controller_block(0.7, rise_t="fine_rise_t", fall_t="fine_fall_t")
    _, outputs = ports(text, "actl")
    assert outputs[54] == "ctl_fine_rise_t0" and outputs[307] == "ctl_fine_fall_t126"
    for code in ("rise", "fall"):
        digital, analog = ports(text, f"actl_dac_{code}_t")
        assert analog == [f"fine_{code}_t{line}" for line in range(127)]
        assert digital == [f"ctl_{node}" for node in analog]
    assert max(len(line) for line in text.splitlines() if not line.startswith(".model")) <= 100
    with pytest.raises(ValueError):
        deck.controller_block(0.7, rise_t="code_t", fall_t="code_t")


def test_controller_latency_delays_each_group():
    latency = {"pol": 300e-12, "coarse": 250e-12, "rise": 120e-12, "fall": 200e-12}
    text = deck.controller_block(0.7, rise_t="rise_t", fall_t="fall_t", latency=latency)
    assert 'delay=1e-12)' in text
    models = {line.split()[1]: line for line in text.splitlines() if "d_buffer" in line}
    assert "rise_delay=1.19e-10" in models["ctl_late_rise"]
    assert "fall_delay=2.99e-10" in models["ctl_late_pol"]
    assert "rise_delay=2.49e-10" in models["ctl_late_coarse"]

    # Each code pin, binary and thermometer, waits in the element of its group
    elements = {line.split()[1]: line.split()[3] for line in text.splitlines()
                if line.startswith("actl_") and line.endswith(tuple(models))}
    assert elements["ctl_coarse5"] == "ctl_late_coarse" and elements["ctl_pol"] == "ctl_late_pol"
    assert elements["ctl_fall_en"] == "ctl_late_pol" and elements["ctl_rise3"] == "ctl_late_rise"
    assert elements["ctl_rise_t126"] == "ctl_late_rise" and elements["ctl_fall_t0"] == "ctl_late_fall"
    assert len(elements) == 1 + 18 + 7 + 7 + 1 + 2 * 127
    digital, analog = ports(text, "actl_dac")
    assert digital[:2] == ["ctl_pol_late", "ctl_coarse0_late"] and digital[34] == "ctl_tile_hold"
    digital, analog = ports(text, "actl_dac_fall_t")
    assert digital[0] == "ctl_fall_t0_late" and analog[0] == "fall_t0"

    # Every group is needed, and each latency must be positive
    with pytest.raises(ValueError):
        deck.controller_block(0.7, latency={"pol": 1e-10, "coarse": 1e-10, "rise": 1e-10})
    with pytest.raises(ValueError):
        deck.controller_block(0.7, latency={**latency, "fall": 0.0})


def test_code_latency_by_corner():
    assert deck.code_latency("ss_0p665v_125c") == deck.CODE_LATENCY["ss"]
    assert deck.code_latency("ff") == deck.CODE_LATENCY["ff"]
    assert max(deck.code_latency("ss").values()) >= max(deck.code_latency("ff").values())
    with pytest.raises(ValueError):
        deck.code_latency("nokit_0p700v_25c")


def test_stimulus_source_drives_every_controller_input():
    inputs, _ = ports(deck.controller_block(0.7, digital_inputs=True), "actl")
    (driven,) = ports(deck.register_stimulus("registers.txt"), "areg")
    assert driven == inputs[1:2] + inputs[18:]


# ------------------------------------------------------------------------------
# Register words and stimulus
# ------------------------------------------------------------------------------

def test_register_words_in_write_order():
    words = deck.register_words(PRESET)
    assert words == [(3, (90 << 8) | 24), (2, (1 << 15) | 6),
                     (12, (41 << 8) | 30), (13, (40 << 8) | 29)]

    # One step serves all four counts
    single = {"pol": 0, "coarse": 6, "step": 30, "rise": 24, "fall": 90}
    assert deck.register_words(single)[2:] == [(12, (30 << 8) | 30), (13, (30 << 8) | 30)]


@pytest.mark.parametrize("change", [{"coarse": 18}, {"rise": 128}, {"step_fall_high": -1},
                                    {"pol": 2}, {"rise": 2.5}, {"coarse": None}])
def test_register_words_reject_bad_presets(change):
    with pytest.raises(ValueError):
        deck.register_words({**PRESET, **change})


def test_register_words_need_a_step():
    preset = {key: value for key, value in PRESET.items() if key != "step_fall_low"}
    with pytest.raises(ValueError):
        deck.register_words(preset)


def decode(text, first_edge, period):
    rows = [line.split() for line in text.splitlines()]
    times = np.array([float(row[0]) for row in rows])

    def state(edge):
        row = rows[np.searchsorted(times, first_edge + edge * period, side="right") - 1]
        bits = [int(value[0]) for value in row[1:]]
        address = sum(bit << k for k, bit in enumerate(bits[2:6]))
        data = sum(bit << k for k, bit in enumerate(bits[6:22]))
        return bits[0], bits[1], address, data, bits[22], bits[23] + 2 * bits[24]

    return rows, times, state


def test_preset_vectors_write_each_register_once_reset_is_over():
    first, period = 0.75e-9, 1.6e-9
    rows, times, state = decode(deck.register_vectors(PRESET, first, period), first, period)
    assert np.all(np.diff(times) > 0) and times[0] == 0
    assert all(len(row) == 26 for row in rows)

    # rst_n high over edges 0 to 2, low between 2 and 3, so the synchronizer
    # has risen before rst_n falls; no write before edge 5
    words = deck.register_words(PRESET)
    assert state(-0.5)[0] == 1
    assert [state(edge)[0] for edge in range(14)] == [1, 1, 1] + [1] * 11
    assert state(2.5)[0] == 0
    assert [state(edge)[1] for edge in range(5)] == [0] * 5
    assert [state(edge)[1:4] for edge in (5, 6)] == [(1, *words[0])] * 2
    assert [state(edge)[1:4] for edge in (7, 8)] == [(1, *words[1])] * 2
    assert [state(edge)[1:4] for edge in (9, 10)] == [(1, *words[2])] * 2
    assert [state(edge)[1:4] for edge in (11, 12)] == [(1, *words[3])] * 2
    assert state(13)[1] == 0
    assert all(state(edge)[4:] == (0, 0) for edge in range(14))

    # A write stays high for at least one and a half controller periods, so
    # it takes at least one edge whatever the divider's phase
    write = [(float(row[0]), row[2] == "1s") for row in rows]
    starts = [moment for (_, before), (moment, now) in zip(write, write[1:]) if now and not before]
    ends = [moment for (_, before), (moment, now) in zip(write, write[1:]) if before and not now]
    assert len(starts) == len(ends) == 4
    assert all(end - start >= 1.5 * period * (1 - 1e-9) for start, end in zip(starts, ends))

    # Address and data never move while reg_write is high
    for before, after in zip(rows, rows[1:]):
        if before[2] == "1s" and after[2] == "1s":
            assert before[3:23] == after[3:23]


def test_stimulus_freeze_and_point_at_quarter_periods():
    first, period = 1e-9, 2e-9
    stimulus = deck.Stimulus(first, period).at(1.5, rst_n=1).at(10.5, freeze=1)
    stimulus.at(12.5, dvfs_point=2).at(14.5, freeze=0)
    rows, times, state = decode(stimulus.text(), first, period)
    assert state(11)[4:] == (1, 0) and state(13)[4:] == (1, 2) and state(15)[4:] == (0, 2)
    assert np.all(np.diff(times) > 0)


def test_stimulus_rejects_bad_changes():
    stimulus = deck.Stimulus(0, 1e-9).at(2, rst_n=1)
    with pytest.raises(ValueError):
        stimulus.at(1, freeze=1)
    with pytest.raises(ValueError):
        stimulus.at(3, reset=1)
    with pytest.raises(ValueError):
        stimulus.write(4, 16, 0)
    with pytest.raises(ValueError):
        stimulus.write(4, 2, 1 << 16)
    with pytest.raises(ValueError):
        deck.Stimulus(-1e-9, 1e-9)


# ------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------

def test_reference_source():
    text = deck.reference_source(0.7, 5e9, 0.45)
    assert text.splitlines()[0] == "vref ref_drive 0 pulse(0 0.7 5e-11 1.5e-11 1.5e-11 7.5e-11 2e-10)"
    assert text.splitlines()[1] == "rref ref_drive ref 200"
    rise, fall = deck.reference_edges(5e9, 0.45)
    assert rise == pytest.approx(57.5e-12) and fall == pytest.approx(147.5e-12)
    for duty in (0.0, 0.05, 1.0, "half"):
        with pytest.raises(ValueError):
            deck.reference_source(0.7, 5e9, duty)
