# ------------------------------------------------------------------------------
# test_flow.py   word-input timing and the stock flow's reports
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from lubin import flow

VDD = 0.7
STEP = 0.5e-12


# ------------------------------------------------------------------------------
# Synthetic waves
# ------------------------------------------------------------------------------

def ramp_wave(time, edges, edge_time):
    """Rail-to-rail wave with linear edges of edge_time (0-100 %) starting at each listed moment."""
    wave = np.zeros_like(time)
    level = 0.0
    for start, rising in edges:
        target = VDD if rising else 0.0
        inside = (time >= start) & (time < start + edge_time)
        fraction = (time[inside] - start) / edge_time
        wave[inside] = level + (target - level) * fraction
        wave[time >= start + edge_time] = target
        level = target
    return wave


def clock_and_words(word_delays):
    period = 1600e-12
    time = np.arange(0, 6 * period, STEP)
    clock_edges = []
    for index in range(6):
        clock_edges += [(index * period, True), (index * period + period / 2, False)]
    clock = ramp_wave(time, clock_edges, 20e-12)
    words = {}
    for name, (rise_delay, fall_delay) in word_delays.items():
        # rises behind the clock edge of cycle 2 (its midpoint is 10 ps in), falls behind cycle 4
        moments = [(2 * period + 10e-12 + rise_delay - 25e-12, True),
                   (4 * period + 10e-12 + fall_delay - 25e-12, False)]
        words[name] = ramp_wave(time, moments, 50e-12)
    return time, clock, words


# ------------------------------------------------------------------------------
# Word-input timing
# ------------------------------------------------------------------------------

def test_word_delays_known_answer():
    time, clock, words = clock_and_words({"word0": (80e-12, 60e-12)})
    timing = flow.word_timing(time, clock, words, VDD, 0.0)
    assert timing["delay_max"] == pytest.approx(80e-12, abs=0.5e-12)
    assert timing["delay_min"] == pytest.approx(60e-12, abs=0.5e-12)
    # 10-90 % of a 50 ps linear edge, and of the 20 ps clock edge
    assert timing["edge_max"] == pytest.approx(40e-12, abs=1e-12)
    assert timing["clock_edge"] == pytest.approx(16e-12, abs=1e-12)


@pytest.mark.parametrize("delays", [((90e-12, 70e-12), (40e-12, 50e-12)),
                                    ((40e-12, 50e-12), (90e-12, 70e-12))])
def test_word_delays_worst_of_unequal_bits_in_both_orders(delays):
    time, clock, words = clock_and_words({"word0": delays[0], "word1": delays[1]})
    timing = flow.word_timing(time, clock, words, VDD, 0.0)
    assert timing["delay_max"] == pytest.approx(90e-12, abs=0.5e-12)
    assert timing["delay_min"] == pytest.approx(40e-12, abs=0.5e-12)


def test_word_that_never_moves_fails():
    time, clock, _ = clock_and_words({})
    with pytest.raises(ValueError):
        flow.word_timing(time, clock, {"word0": np.zeros_like(time)}, VDD, 0.0)


def test_word_that_only_rises_fails():
    time, clock, _ = clock_and_words({})
    word = ramp_wave(time, [(2 * 1600e-12 + 50e-12, True)], 50e-12)
    with pytest.raises(ValueError, match="falls"):
        flow.word_timing(time, clock, {"word0": word}, VDD, 0.0)


def test_clock_that_stops_fails():
    time, _, words = clock_and_words({"word0": (80e-12, 60e-12)})
    with pytest.raises(ValueError):
        flow.word_timing(time, np.zeros_like(time), words, VDD, 0.0)


def test_sdc_takes_slow_max_and_fast_min():
    slow = {"delay_max": 82e-12, "delay_min": 73e-12, "edge_max": 53e-12, "edge_min": 39e-12, "clock_edge": 35e-12}
    fast = {"delay_max": 37e-12, "delay_min": 33e-12, "edge_max": 17e-12, "edge_min": 14e-12, "clock_edge": 13e-12}
    text = flow.word_delay_sdc(slow, fast)
    assert "set word_delay_max 82.0" in text
    assert "set word_delay_min 33.0" in text
    assert "set word_edge_min  14.0" in text
    assert "set clock_edge     35.0" in text


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

def test_metric_read(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": -12.5, "other": 3}))
    assert flow.metric(path, "finish__timing__setup__ws") == -12.5


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"other": 1}),
                                     json.dumps({"key": "N/A"}), json.dumps({"key": True}),
                                     json.dumps({"key": float("inf")})])
def test_metric_missing_or_garbled_fails(tmp_path, content):
    path = tmp_path / "stage.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(flow.FlowError):
        flow.metric(path, "key")


RULE = "=" * 74
DASH = "-" * 74


def report(*sections):
    lines = []
    for title, body in sections:
        lines += ["", RULE, title, DASH, *body]
    return "\n".join(lines) + "\n"


def test_clock_found_in_report():
    text = report(("finish report_worst_slack", ["worst slack max 3.21"]),
                  ("finish report_clock_min_period", ["ctl_clk period_min = 1234.50 fmax = 810.04", ""]))
    assert flow.clock_periods(text, "finish") == {"ctl_clk": 1234.5}


def test_misnamed_clock_gives_other_name():
    text = report(("finish report_clock_min_period", ["core_clock period_min = 900.00 fmax = 1111.11"]))
    assert flow.CLOCK not in flow.clock_periods(text, "finish")


def test_clock_section_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.clock_periods(report(("finish report_tns", ["tns max 0.00"])), "finish")
    with pytest.raises(flow.FlowError):
        flow.clock_periods(report(("finish report_clock_min_period", ["ctl_clk period_min = ?"])), "finish")


def test_setup_warnings_listed():
    later = ["[WARNING IFP-0028] Core area lower left (2.000, 2.000) snapped to (2.052, 2.160)."]
    log = report(("Floorplan check_setup", ["Warning: There are 510 unclocked register/latch pins.",
                                            "Warning: There are 640 unconstrained endpoints.",
                                            "number instances in verilog is 3155", *later]),
                 ("floorplan final report_tns", ["tns max 0.00"]))
    assert len(flow.setup_warnings(log)) == 2
    clean = report(("Floorplan check_setup", ["number instances in verilog is 3155", *later]),
                   ("floorplan final report_tns", ["tns max 0.00"]))
    assert flow.setup_warnings(clean) == []


def test_setup_section_missing_or_unended_fails():
    with pytest.raises(flow.FlowError):
        flow.setup_warnings("Floorplan check_setup\nnumber instances in verilog is 3155\n")
    with pytest.raises(flow.FlowError):
        flow.setup_warnings(report(("Floorplan check_setup", ["Warning: There are 2 unconstrained endpoints."])))


# ------------------------------------------------------------------------------
# Line-code arrivals
# ------------------------------------------------------------------------------

def arrival_line(corner, port, rise, fall):
    return f"{corner} {port} (ctl_clk ^) r {rise[0]:.3f}:{rise[1]:.3f} f {fall[0]:.3f}:{fall[1]:.3f}"


def arrival_report(pins, corners=flow.ARRIVAL_CORNERS, unit="1e-12"):
    """pins maps a port to its (rise, fall) windows; every corner takes the ss figures scaled down."""
    lines = [f"time_unit {unit}"]
    for index, corner in enumerate(corners):
        scale = 1.0 - 0.2 * index
        for port, (rise, fall) in pins.items():
            lines.append(arrival_line(corner, port, [value * scale for value in rise],
                                      [value * scale for value in fall]))
    return "\n".join(lines + ["end"]) + "\n"


PINS = {"coarse[0]": ((230.0, 275.0), (228.0, 280.0)),
        "coarse[17]": ((236.0, 262.0), (232.0, 270.0)),
        "rise_t[0]": ((120.0, 290.0), (125.0, 300.0)),
        "rise_t[126]": ((118.0, 250.0), (121.0, 255.0)),
        "fall_t[5]": ((130.0, 311.0), (128.0, 305.0)),
        "pol": ((240.0, 321.0), (238.0, 318.0))}


def test_arrivals_known_answer():
    groups = flow.group_arrivals(flow.code_arrivals(arrival_report(PINS)))
    assert groups["ss"]["coarse"] == pytest.approx((228.0, 280.0))
    assert groups["ss"]["rise_t"] == pytest.approx((118.0, 300.0))
    assert groups["ss"]["fall_t"] == pytest.approx((128.0, 311.0))
    assert groups["ss"]["pol"] == pytest.approx((238.0, 321.0))
    assert groups["ff"]["coarse"] == pytest.approx((0.6 * 228.0, 0.6 * 280.0))
    # coarse latest against rise_t[126] rising, 280 - 118, beats pol latest against coarse earliest
    assert flow.code_skew(groups["ss"]) == pytest.approx(162.0)


@pytest.mark.parametrize("order", [1, -1])
def test_skew_takes_worse_direction_in_both_orders(order):
    early_fine = {"coarse[0]": ((300.0, 320.0), (300.0, 320.0)), "rise_t[0]": ((90.0, 110.0), (90.0, 110.0)),
                  "fall_t[0]": ((200.0, 210.0), (200.0, 210.0)), "pol": ((250.0, 260.0), (250.0, 260.0))}
    late_fine = {"coarse[0]": ((90.0, 110.0), (90.0, 110.0)), "rise_t[0]": ((200.0, 210.0), (200.0, 210.0)),
                 "fall_t[0]": ((300.0, 320.0), (300.0, 320.0)), "pol": ((150.0, 160.0), (150.0, 160.0))}
    for pins in (early_fine, late_fine):
        ordered = dict(list(pins.items())[::order])
        groups = flow.group_arrivals(flow.code_arrivals(arrival_report(ordered)))
        assert flow.code_skew(groups["ss"]) == pytest.approx(230.0)


def test_unequal_rise_and_fall_in_both_orders():
    for rise, fall in (((100.0, 200.0), (90.0, 210.0)), ((90.0, 210.0), (100.0, 200.0))):
        pins = dict(PINS, pol=(rise, fall))
        groups = flow.group_arrivals(flow.code_arrivals(arrival_report(pins)))
        assert groups["ss"]["pol"] == pytest.approx((90.0, 210.0))


@pytest.mark.parametrize("damage", ["no end", "no unit", "nanoseconds", "no arrival", "falling clock",
                                    "other clock", "unknown corner", "other port", "twice", "cut"])
def test_garbled_arrival_report_fails(damage):
    text = arrival_report(PINS)
    lines = text.splitlines()
    if damage == "no end":
        text = "\n".join(lines[:-1])
    elif damage == "no unit":
        text = "\n".join(lines[1:])
    elif damage == "nanoseconds":
        text = arrival_report(PINS, unit="1e-09")
    elif damage == "no arrival":
        text = text.replace("r 230.000:275.000", "r ---:---", 1)
    elif damage == "falling clock":
        text = text.replace("(ctl_clk ^)", "(ctl_clk v)", 1)
    elif damage == "other clock":
        text = text.replace("(ctl_clk ^)", "(core_clock ^)", 1)
    elif damage == "unknown corner":
        text = text.replace("\ntt ", "\nsf ", 1)
    elif damage == "other port":
        text = text.replace("coarse[17]", "lock", 1)
    elif damage == "twice":
        text = "\n".join(lines[:2] + lines[1:])
    elif damage == "cut":
        text = text.replace(" f 228.000:280.000", "", 1)
    with pytest.raises(flow.FlowError):
        flow.code_arrivals(text)


def test_missing_corner_or_group_fails():
    with pytest.raises(flow.FlowError, match="tt"):
        flow.group_arrivals(flow.code_arrivals(arrival_report(PINS, corners=("ss", "ff"))))
    pins = {port: times for port, times in PINS.items() if port != "pol"}
    with pytest.raises(flow.FlowError, match="pol"):
        flow.group_arrivals(flow.code_arrivals(arrival_report(pins)))
    text = arrival_report(PINS).replace("\nff fall_t[5]", "\nff fall_t[6]")
    with pytest.raises(flow.FlowError, match="other pins"):
        flow.group_arrivals(flow.code_arrivals(text))
    with pytest.raises(flow.FlowError):
        flow.code_arrivals("")
