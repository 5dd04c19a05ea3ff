#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fine_line_records.py   digitally starved fine line records at three corners
# ------------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lubin import measure, ngspice, raw  # noqa: E402

SCRIPT     = "benches/blocks/fine_line_records.py"
COMMAND    = "make fine-line-records"
RUNS       = ROOT / "build" / "fine_line_records"
RECORD     = ROOT / "doc" / "records" / "fine_line.md"
WORST_SEED = RUNS / "worst_seed.json"
PDK        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
MODELS     = PDK / "ngspice"
BSIMCMG    = PDK / "osdi" / "bsimcmg.osdi"
LINE_FILES = ("junction.inc", "fine_stage.sp", "fine_line.sp", "tile_buffer.sp")
PATH_FILES = ("junction.inc", "ref_select.sp", "coarse_unit.sp", "coarse_line.sp",
              "fine_stage.sp", "fine_line.sp", "tile_buffer.sp")
CIRCUITS   = tuple(dict.fromkeys(LINE_FILES + PATH_FILES))

CORNERS = {
    "tt": {"card": "7nm_TT.pm", "vdd": 0.700, "temp": 25,  "scale": 1.0},
    "ss": {"card": "7nm_SS.pm", "vdd": 0.665, "temp": 125, "scale": 1.2},
    "ff": {"card": "7nm_FF.pm", "vdd": 0.735, "temp": -40, "scale": 0.8},
}

SIDES   = ("rise", "fall")
LINES   = 127
CODES   = LINES + 1
STAGES  = 16
MIDDLE  = 64
PS      = 1e-12
WORKERS = 3

# stimulus
FREQUENCY    = 5.0e9
PERIOD       = 1 / FREQUENCY
DUTY         = 0.45
REF_EDGE     = 15e-12     # s
SOURCE_OHMS  = 200
START        = 250e-12    # s, first reference edge, after the supply ramp
RAMP         = 50e-12     # s, supply and code pins from zero
CODE_EDGE    = 10e-12     # s, as from the controller's output cells
DRIVER_FINS  = 4          # inverter in place of the coarse line's last NAND
MARGIN       = 20e-12     # s
POWER_CYCLES = 2

# integration
MAXSTEP      = 1e-12      # s
LONG_STEP    = 2e-12      # s, compared with MAXSTEP on the first rise codes at tt
CHECK_CODES  = 48
STEP_AGREES  = 0.05e-12   # s

# limits
STEP_LIMIT     = {"tt": 1.0e-12, "ss": 1.2e-12, "ff": 1.0e-12}
STEP_RATIO     = 2.0
FULL_SWING     = 0.95     # of the supply, reached by every tile phase
BAND_STEPS     = 1.0
MISMATCH_STEPS = (-0.5, 2.0)
SPAN_TOLERANCE = 0.10

# duty-capture code pairs at ss. The tile buffer inverts the line, so the tile high time is the
# reference high time plus the fall delay minus the rise delay. A follower polarity keeps the
# input duty (no change); an inverting one sends the other phase down the line, which must then
# move by 10 % of the period. Each case holds the rise code at the end of its span from which the
# change can be reached, and the fall code from the ss delay law of the same run.
EXTREME_CORNER = "ss"
EXTREME_FREQUENCIES = (3.2e9, 5.0e9)
# (reference duty, tile duty change in periods, rise codes)
EXTREME_CASES  = ((0.45, 0.0, (0, LINES)), (0.55, 0.0, (0, LINES)),
                  (0.55, -0.10, (LINES,)), (0.45, +0.10, (0,)))

# static current
STATIC_CODES  = (0, MIDDLE, LINES)
STATIC_FLOOR  = 0.1e-9    # A, resolution of the supply current at an operating point

# supply sensitivity
SUPPLY_STEP   = 0.010     # V
COARSE_UNITS  = 18
COARSE_CODE   = 8
WAKE          = 150e-12   # s, one reference pulse that writes the select latches
QUIET         = 1.0e-9    # s, first clock edge, after the wake pulse has left the path
SUPPLY_CYCLES = 10
STEADY_EDGES  = 4
STEADY        = 0.05e-12  # s

# code changes
CHANGE_CORNERS = ("tt", "ss")
MOVES          = ((63, 64), (64, 96), (96, 64), (64, 60), (60, 64), (64, 63))
INSTANTS       = 10

# mismatch
MISMATCH_CORNER = "tt"
SEEDS           = tuple(range(1, 21))
SIGMA_VT        = 0.015   # V
CHECK_GAIN      = 0.01    # least current change from one sigma


# ------------------------------------------------------------------------------
# Thermometer pins
# ------------------------------------------------------------------------------

def pin(side, line):
    return f"{side}_t{line}"


def pmos_leg(side, line):
    return (line % 2 == 0) == (side == "rise")


def pin_high(side, line, code):
    """Level of a code line: a PMOS-leg line is high when code > line, an NMOS-leg line low."""
    if not 0 <= line < LINES or not 0 <= code < CODES:
        raise ValueError(f"line {line} or code {code} out of range")
    return (code > line) == pmos_leg(side, line)


class Schedule:
    """Code moves of both sides, turned into one PWL source a code line."""

    def __init__(self, rise, fall):
        self.start = {"rise": int(rise), "fall": int(fall)}
        self.code = dict(self.start)
        self.toggles = {}
        self.moves = []

    def move(self, side, moment, code):
        # Moves on the whole-ps grid put every cycle's time points alike, which keeps the
        # integration error out of the steps.
        moment = round(moment / PS) * PS
        old, code = self.code[side], int(code)
        if not 0 <= code < CODES:
            raise ValueError(f"{side} code {code} out of range")
        for line in range(min(old, code), max(old, code)):
            self.toggles.setdefault((side, line), []).append((float(moment), pin_high(side, line, code)))
        self.code[side] = code
        self.moves.append((float(moment), side, old, code))

    def points(self, side, line):
        level = pin_high(side, line, self.start[side])
        points = [(0.0, False), (RAMP, level)]
        for moment, high in sorted(self.toggles.get((side, line), [])):
            if high == level:
                raise ValueError(f"{pin(side, line)} set twice to the same level at {moment / PS:.1f} ps")
            if moment < points[-1][0] + 1e-15:
                raise ValueError(f"{pin(side, line)} moves at {moment / PS:.1f} ps, inside its last edge")
            points += [(moment, level), (moment + CODE_EDGE, high)]
            level = high
        return points

    def sources(self):
        lines = []
        for side in SIDES:
            for line in range(LINES):
                words = [f"{moment / PS:.4f}p {'{vdd}' if high else '0'}"
                         for moment, high in self.points(side, line)]
                lines += wrap(f"V{pin(side, line):<9} {pin(side, line):<9} 0 pwl(", words, ")")
        return "\n".join(lines)


def wrap(head, words, tail, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + word
    return lines + [line + tail]


# ------------------------------------------------------------------------------
# Timing and schedules
# ------------------------------------------------------------------------------

def source_edge(side, cycle, period=PERIOD, duty=DUTY):
    """Half-supply crossing of the reference edge that launches a tile edge of the side."""
    return START + REF_EDGE / 2 + cycle * period + (0.0 if side == "rise" else duty * period)


class Timing:
    """Driver delay, line delays at codes 0 and 127, and the longest tile delay of a corner."""

    def __init__(self, driver, line, longest):
        self.driver = float(driver)
        self.line = {side: tuple(float(value) for value in line[side]) for side in SIDES}
        self.longest = float(longest)
        values = [self.driver, self.longest, *(value for side in SIDES for value in self.line[side])]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError("timing estimates must be positive")

    def line_delay(self, side, code):
        low, high = self.line[side]
        return low + (high - low) * code / LINES

    def fill(self, period=PERIOD):
        return math.ceil((self.longest + MARGIN) / period) + 1


def step_time(timing, side, cycle, code):
    """Start of the pin edge that takes a side one code up before its edge of the cycle.

    The one leg that moves is met by that edge a quarter period later, and by the edge before
    it three quarters of a period earlier, so no edge sees it half switched. The opposite edge
    passes that stage near the half period.
    """
    stage = (code - 1) % STAGES
    reach = timing.driver + (stage + 0.5) / STAGES * timing.line_delay(side, code)
    return source_edge(side, cycle) + reach - PERIOD / 4 - CODE_EDGE / 2


def quiet_time(cycle):
    """A time for a move of many legs, a quarter period before a rising reference edge."""
    return source_edge("rise", cycle) - PERIOD / 4


def sweep_schedule(timing):
    """Each code from 0 to 127, one cycle a code, with the other code at 64."""
    schedule = Schedule(MIDDLE, MIDDLE)
    fill = timing.fill()
    power = (source_edge("rise", fill) - REF_EDGE / 2, source_edge("rise", fill + POWER_CYCLES) - REF_EDGE / 2)
    windows, cycle = [], fill + POWER_CYCLES + 1
    for side in SIDES:
        schedule.move(side, quiet_time(cycle), 0)
        first = cycle + fill
        for code in range(CODES):
            if code:
                schedule.move(side, step_time(timing, side, first + code, code), code)
            other = first + code + (0 if side == "rise" else 1)
            windows.append({"side": side, "code": code, "cycle": first + code, "other": other})
        cycle = first + CODES + fill
        schedule.move(side, quiet_time(cycle), MIDDLE)
        windows[-1]["before"] = quiet_time(cycle)
    stop = source_edge("rise", cycle) + timing.longest + MARGIN
    return schedule, windows, power, stop


def mismatch_schedule(timing):
    """Both codes from 0 to 127 together, one cycle a code, each timed to its own edges."""
    schedule = Schedule(0, 0)
    first = timing.fill()
    windows = []
    for code in range(CODES):
        for side in SIDES:
            if code:
                schedule.move(side, step_time(timing, side, first + code, code), code)
            windows.append({"side": side, "code": code, "cycle": first + code})
    stop = source_edge("fall", first + LINES) + timing.longest + MARGIN
    return schedule, windows, stop


def change_schedule(timing):
    """Each move of MOVES at ten instants of a period, rise code first, the other code at 64."""
    hold = math.ceil((timing.longest + MARGIN) / PERIOD)
    schedule = Schedule(MOVES[0][0], MIDDLE)
    cycle, events, changes = timing.fill(), [], []
    for side in SIDES:
        if schedule.code[side] != MOVES[0][0]:
            moment = events[-1]["time"] + hold * PERIOD
            schedule.move("rise", moment, MIDDLE)
            schedule.move(side, moment, MOVES[0][0])
            changes.append(moment)
            cycle = math.ceil((moment - START) / PERIOD) + hold
        for instant in range(INSTANTS):
            for old, new in MOVES:
                if schedule.code[side] != old:
                    raise ValueError(f"move {old} to {new} starts from {schedule.code[side]}")
                moment = START + cycle * PERIOD + instant * PERIOD / INSTANTS
                schedule.move(side, moment, new)
                events.append({"side": side, "old": old, "new": new, "instant": instant, "time": moment})
                changes.append(moment)
                cycle += hold
    stop = events[-1]["time"] + hold * PERIOD
    for event in events:
        later = [moment for moment in changes if moment > event["time"]]
        event["end"] = later[0] if later else stop
    return schedule, events, stop


def capture_pairs(delays, period, change, rises):
    """Rise and fall codes whose fall delay minus rise delay lies nearest change periods."""
    pairs = []
    for rise in rises:
        wanted = delays["rise"][rise] + change * period
        fall = int(np.nanargmin(np.abs(np.asarray(delays["fall"], float) - wanted)))
        pairs.append((rise, fall))
    return pairs


def extreme_schedule(timing, period, pairs):
    """Duty-capture pairs one after the other, each held for a few whole periods."""
    hold = math.ceil((timing.longest + MARGIN) / period) + 4
    schedule = Schedule(*pairs[0])
    windows, cycle = [], 0
    for index, (rise, fall) in enumerate(pairs):
        begin = START + cycle * period
        if index:
            begin -= period / 4
            schedule.move("rise", begin, rise)
            schedule.move("fall", begin, fall)
        cycle += hold
        windows.append({"rise": rise, "fall": fall, "begin": begin + timing.longest + period,
                        "end": START + cycle * period - period / 4})
    return schedule, windows, START + cycle * period


# ------------------------------------------------------------------------------
# Steps, edges and swings
# ------------------------------------------------------------------------------

def finite_series(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name}: needs a 1-D series of at least two values")
    if length is not None and values.size != length:
        raise ValueError(f"{name}: {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return values


def step_figures(delays, limit, ratio_limit=STEP_RATIO):
    """Steps of one code's delay law, each named by its upper code."""
    delays = finite_series(delays, "delays", CODES)
    steps = np.diff(delays)
    largest, smallest = int(np.argmax(steps)), int(np.argmin(steps))
    ratio = steps[largest] / steps[smallest] if steps[smallest] > 0 else math.inf
    negative = [(int(code) + 1, float(steps[code])) for code in np.flatnonzero(steps < 0)]
    return {"steps": steps,
            "largest": (largest + 1, float(steps[largest])),
            "smallest": (smallest + 1, float(steps[smallest])),
            "ratio": float(ratio),
            "negative": negative,
            "span": float(delays[-1] - delays[0]),
            "mean": float((delays[-1] - delays[0]) / LINES),
            "largest_met": bool(steps[largest] <= limit),
            "ratio_met": bool(ratio <= ratio_limit),
            "negative_met": not negative}


def paired_delays(launches, arrivals, period):
    """Delay of the tile edge that each launching edge sends, NaN where none came.

    The delay moves by far less than half a period from one launch to the next, so each launch
    takes the next tile edge within half a period of the last delay. The list ends at the last
    launch that has a tile edge.
    """
    launches = finite_series(launches, "launches")
    arrivals = finite_series(arrivals, "arrivals")
    for values, name in ((launches, "launches"), (arrivals, "arrivals")):
        if not np.all(np.diff(values) > 0):
            raise ValueError(f"{name}: edge times not increasing")
    if arrivals[0] <= launches[0]:
        raise ValueError("a tile edge comes before the first launching edge")

    delays = np.full(launches.size, np.nan)
    expected, taken, last = arrivals[0] - launches[0], 0, -1
    for index, launch in enumerate(launches):
        if taken == arrivals.size:
            break
        if arrivals[taken] < launch + expected - period / 2:
            raise ValueError(f"tile edge added near {arrivals[taken] / PS:.1f} ps")
        if arrivals[taken] < launch + expected + period / 2:
            delays[index] = expected = arrivals[taken] - launch
            taken, last = taken + 1, index
    if taken < arrivals.size:
        raise ValueError(f"{arrivals.size - taken} tile edges left over after the last launching edge")
    return delays[:last + 1]


def edge_table(time, line_input, output, vdd, after=START, inverted=True):
    """Launches and delays of the edges behind both tile edges, keyed by the tile edge.

    The tile buffer inverts and the line does not, so the tile inverts the line input.
    """
    table = {}
    for side, launch in (("rise", "fall"), ("fall", "rise")):
        launches = measure.crossings(time, line_input, vdd / 2, launch, "line input")
        arrivals = measure.crossings(time, output, vdd / 2, side if inverted else launch, "output")
        launches, arrivals = launches[launches > after], arrivals[arrivals > after]
        delays = paired_delays(launches, arrivals, PERIOD)
        table[side] = {"launches": launches, "delays": delays}
    return table


def launch_delay(table, side, cycle, nominal, period=PERIOD):
    """Delay of the tile edge of one cycle, whose launch must lie near its nominal time."""
    launches, delays = table[side]["launches"], table[side]["delays"]
    if cycle >= delays.size or math.isnan(delays[cycle]):
        raise ValueError(f"no tile {side} edge for the launch of cycle {cycle}")
    if abs(launches[cycle] - nominal) > period / 4:
        raise ValueError(f"{side} launch of cycle {cycle} at {launches[cycle] / PS:.1f} ps, "
                         f"expected near {nominal / PS:.1f} ps")
    return float(delays[cycle])


def phase_swings(time, tile, vdd, begin, end):
    """Lowest peak of the whole high phases and shallowest low phase, as supply fractions.

    A tile that never crosses half the supply in the window has collapsed, and its highest and
    lowest levels stand for the two phases.
    """
    time, tile = np.asarray(time, float), np.asarray(tile, float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the swing window holds no waveform")
    window, level = tile[inside], tile[inside] > vdd / 2
    turns = np.flatnonzero(level[1:] != level[:-1]) + 1
    highs, lows = [], []
    for first, last in zip(turns[:-1], turns[1:]):
        phase = window[first:last]
        if level[first]:
            highs.append(phase.max() / vdd)
        else:
            lows.append(1 - phase.min() / vdd)
    if not highs or not lows:
        return {"high": float(window.max() / vdd), "low": float(1 - window.min() / vdd), "phases": 0}
    return {"high": float(min(highs)), "low": float(min(lows)), "phases": len(highs) + len(lows)}


def tile_duty(time, tile, vdd, begin, end):
    rises = measure.crossings(time, tile, vdd / 2, "rise", "tile")
    falls = measure.crossings(time, tile, vdd / 2, "fall", "tile")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 2:
        raise ValueError("fewer than two tile rising edges in the duty window")
    return float(np.mean(measure.duty_per_cycle(rises, falls)))


def average(time, values, begin, end):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if begin < time[0] or end > time[-1] or end <= begin:
        raise ValueError("averaging window outside the run")
    grid = np.concatenate([[begin], time[(time > begin) & (time < end)], [end]])
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - begin))


def steady_delay(delays, name):
    delays = finite_series(delays, name)
    last = delays[-STEADY_EDGES:]
    if np.ptp(last) > STEADY:
        raise ValueError(f"{name} not steady: spread {np.ptp(last) / PS:.3f} ps over the last edges")
    return float(np.mean(last))


# ------------------------------------------------------------------------------
# Code changes and mismatch figures
# ------------------------------------------------------------------------------

def excursion(delay, old, new, step):
    """Distance of a delay outside its settled old and new places, in nominal steps."""
    if not step > 0:
        raise ValueError("nominal step must be positive")
    low, high = min(old, new), max(old, new)
    if delay > high:
        return (delay - high) / step
    if delay < low:
        return (delay - low) / step
    return 0.0


def worst(entries, key=lambda entry: entry[0]):
    """Entry of largest magnitude, keeping its sign."""
    entries = list(entries)
    if not entries:
        raise ValueError("nothing to take the worst of")
    return max(entries, key=lambda entry: abs(key(entry)))


def change_figures(table, events, settled, nominal):
    """Worst excursion of every tile edge that arrives between a change and the next one.

    settled[moved][edge] holds the delays of one tile edge along the moved code, with the other
    code at 64, and nominal[edge] the mean step of the edge's own code.
    """
    results = []
    for event in events:
        for edge in SIDES:
            launches, delays = table[edge]["launches"], table[edge]["delays"]
            arrivals = launches[:delays.size] + delays
            chosen = np.flatnonzero((arrivals >= event["time"]) & (arrivals < event["end"]))
            if chosen.size == 0:
                raise ValueError(f"no tile {edge} edge after the change at {event['time'] / PS:.1f} ps")
            old, new = (settled[event["side"]][edge][code] for code in (event["old"], event["new"]))
            for index in chosen:
                results.append((excursion(delays[index], old, new, nominal[edge]), event, edge,
                                float(launches[index] - event["time"])))
    if not results:
        raise ValueError("no code change to judge")
    return {"worst": worst(results), "edges": len(results),
            "met": all(abs(entry[0]) <= BAND_STEPS for entry in results)}


def mismatch_figures(nominal, seeds):
    """Steps of every seed in nominal steps and spans against nominal, with the worst seed.

    nominal maps each side to its 128 delays without mismatch, and seeds maps a seed to the same.
    A seed's use of the limits is the largest of its lowest step, highest step and span error,
    each as a share of its limit, and the worst seed uses the most.
    """
    if not seeds:
        raise ValueError("no seeds")
    low, high = MISMATCH_STEPS
    steps, spans, own, use = [], [], [], {}
    for side in SIDES:
        reference = finite_series(nominal[side], f"nominal {side} delays", CODES)
        unit = (reference[-1] - reference[0]) / LINES
        if not unit > 0 or not np.all(np.diff(reference) > 0):
            raise ValueError(f"nominal {side} delays do not rise at every code")
        for seed, delays in seeds.items():
            delays = finite_series(delays[side], f"seed {seed} {side} delays", CODES)
            normal = np.diff(delays) / unit
            ratio = np.diff(delays) / np.diff(reference)
            own += [(float(ratio.min()), seed, side, int(ratio.argmin()) + 1),
                    (float(ratio.max()), seed, side, int(ratio.argmax()) + 1)]
            error = (delays[-1] - delays[0]) / (reference[-1] - reference[0]) - 1
            lowest, highest = int(np.argmin(normal)), int(np.argmax(normal))
            steps += [(float(normal[lowest]), seed, side, lowest + 1),
                      (float(normal[highest]), seed, side, highest + 1)]
            spans.append((float(error), seed, side))
            share = max((1 - normal[lowest]) / (1 - low), (normal[highest] - 1) / (high - 1),
                        abs(error) / SPAN_TOLERANCE)
            use[seed] = max(use.get(seed, -math.inf), float(share))
    lowest = min(steps, key=lambda entry: entry[0])
    highest = max(steps, key=lambda entry: entry[0])
    span = worst(spans)
    seed = max(use, key=lambda key: (use[key], -key))
    return {"lowest": lowest, "highest": highest, "span": span, "worst_seed": seed, "use": use[seed],
            "own": (min(own, key=lambda entry: entry[0]), max(own, key=lambda entry: entry[0])),
            "steps_met": lowest[0] >= low and highest[0] <= high,
            "span_met": abs(span[0]) <= SPAN_TOLERANCE}


def step_check(fine, coarse):
    """How far the steps and delays of the first codes move with a longer integration step."""
    one = finite_series(fine, "delays at the shorter step")
    two = finite_series(coarse, "delays at the longer step", one.size)
    moves = np.abs(np.diff(two) - np.diff(one))
    worst_code = int(np.argmax(moves)) + 1
    return {"step": float(moves.max()), "code": worst_code, "delay": float(np.mean(two - one)),
            "codes": one.size, "met": bool(moves.max() < STEP_AGREES)}


def draws(devices, seed):
    return np.random.default_rng(seed).normal(0.0, SIGMA_VT, len(devices))


# ------------------------------------------------------------------------------
# Circuit files
# ------------------------------------------------------------------------------

def statements(text):
    """Word lists of a netlist, continuations joined and comments cut."""
    joined = re.sub(r"\n\+", " ", text)
    result = []
    for line in joined.splitlines():
        words = re.split(r"\s[$;]", " " + line)[0].split()
        if words and not words[0].startswith("*"):
            result.append(words)
    return result


def subcircuits(text):
    found, current = {}, None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} has no .ends")
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current]["body"].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def expected_ports():
    return ["in", *(pin("rise", line) for line in range(LINES)), *(pin("fall", line) for line in range(LINES)),
            "out", "vdd", "vss"]


def line_devices(text, top="fine_line"):
    """Ports of the line and every BSIM-CMG device under it, as instance paths with models."""
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    ports = cells[top]["ports"]
    if sorted(ports) != sorted(expected_ports()):
        missing = sorted(set(expected_ports()) - set(ports))
        raise ValueError(f"{top} ports differ from the thermometer interface (missing {missing[:4]})")

    def walk(name, prefix, seen):
        if name not in cells:
            raise ValueError(f"no subcircuit {name}")
        if name in seen:
            raise ValueError(f"subcircuit {name} holds itself")
        devices = []
        for words in cells[name]["body"]:
            kind = words[0][0].lower()
            if kind == "n":
                if len(words) < 6:
                    raise ValueError(f"device line too short: {' '.join(words)}")
                devices.append(((*prefix, words[0].lower()), words[5].lower()))
            elif kind == "x":
                model = next(word for word in reversed(words) if "=" not in word).lower()
                devices += walk(model, (*prefix, words[0].lower()), (*seen, name))
        return devices

    devices = walk(top, (), ())
    if not devices:
        raise ValueError(f"{top} holds no devices")
    return {"ports": ports, "devices": devices}


def snapshot():
    """Copies of the circuit files, so that every run of this record simulates the same text."""
    folder = RUNS / "circuits"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sums = {}
    for name in CIRCUITS:
        source = ROOT / "circuits" / name
        if not source.is_file():
            raise FileNotFoundError(f"circuit file missing: {source}")
        shutil.copyfile(source, folder / name)
        sums[name] = hashlib.sha256((folder / name).read_bytes()).hexdigest()
    return folder, sums


def circuit_state(sums):
    """Commit of the run and whether the simulated circuit files match it."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = []
    for name, digest in sums.items():
        committed = subprocess.run(["git", "show", f"HEAD:circuits/{name}"], cwd=ROOT, capture_output=True)
        if committed.returncode != 0 or hashlib.sha256(committed.stdout).hexdigest() != digest:
            changed.append(name)
    return {"commit": commit, "changed": changed}


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def junction(fins):
    return f"asej={{{fins}*sd_area}} adej={{{fins}*sd_area}} psej={{{fins}*sd_perim}} pdej={{{fins}*sd_perim}}"


def header(corner, title, folder, files, vdd=None):
    settings = CORNERS[corner]
    card = MODELS / settings["card"]
    if not card.is_file():
        raise FileNotFoundError(f"model file missing: {card}")
    return "\n".join([
        title,
        f".include {card}",
        *(f".include {folder / name}" for name in files),
        f".param vdd        = {settings['vdd'] if vdd is None else vdd:.4f}",
        f".param cap_scale  = {settings['scale']}",
        f".param res_scale  = {settings['scale']}",
        ".param wire_scale = 1.0",
        f".temp {settings['temp']}",
        "",
    ])


def line_instance(ports, line_input, output, supply):
    nodes = {"in": line_input, "out": output, "vdd": supply, "vss": "0"}
    return wrap("Xfine", [nodes.get(port, port) for port in ports], " fine_line")


def clock(frequency, duty, first, amplitude="{vdd}"):
    period = 1 / frequency
    return (f"Vclock   src  0  pulse(0 {amplitude} {first / PS:.3f}p {REF_EDGE / PS:g}p {REF_EDGE / PS:g}p "
            f"{(duty * period - REF_EDGE) / PS:.3f}p {period / PS:.3f}p)")


def reference(amplitude, starts, period=PERIOD, duty=DUTY):
    """Reference pulses of the given starts, as PWL."""
    points = [(0.0, 0.0)]
    for begin in starts:
        points += [(begin, 0.0), (begin + REF_EDGE, amplitude), (begin + duty * period, amplitude),
                   (begin + duty * period + REF_EDGE, 0.0)]
    return "\n".join(wrap("Vclock   src  0  pwl(", [f"{moment / PS:.3f}p {level:g}" for moment, level in points], ")"))


def alterations(devices, offsets):
    if offsets is None:
        return []
    if len(offsets) != len(devices):
        raise ValueError(f"{len(offsets)} offsets for {len(devices)} devices")
    return [f"alter @n.xfine.{'.'.join(path)}[delvtrand]={value:.6e}"
            for (path, _), value in zip(devices, offsets)]


def padded(stop, step):
    """Stop time half a step past the step grid; a stop on the grid can end in a too small step."""
    return (math.ceil(stop / step - 1e-6) + 0.5) * step


def line_deck(job, schedule, stop, frequency=FREQUENCY, duty=DUTY, step=MAXSTEP, offsets=None,
              saved=("in", "tile")):
    """The line behind an inverter on the 200 ohm reference, into the tile buffer and its load.

    The line has a supply source of its own, so that its current can be read apart. Its node
    must not be called vdd (see supply_deck).
    """
    netlist = job.netlist
    names = " ".join([*(f"v({node})" for node in saved), "i(vline)"])
    return "\n".join([
        header(job.corner, f"* fine line records: {job.name} at {job.corner}", job.circuits, LINE_FILES),
        f"Vsupply  vdd       0  pwl(0 0 {RAMP / PS:g}p {{vdd}})",
        f"Vline    vdd_line  0  pwl(0 0 {RAMP / PS:g}p {{vdd}})",
        clock(frequency, duty, START),
        f"Rsource  src  ref  {SOURCE_OHMS}",
        f"Ndriver_p  in  ref  vdd  vdd  pmos_lvt nfin={DRIVER_FINS} {junction(DRIVER_FINS)}",
        f"Ndriver_n  in  ref  0    0    nmos_lvt nfin={DRIVER_FINS} {junction(DRIVER_FINS)}",
        "Cw_in    in   0  {0.15f*cap_scale*wire_scale}",
        *line_instance(netlist["ports"], "in", "line", "vdd_line"),
        "Xbuffer  line tile vdd 0 tile_buffer",
        "Ctile    tile 0    {40f*cap_scale}",
        "",
        schedule.sources(),
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"save {names}",
        *alterations(netlist["devices"], offsets),
        f"tran {step / PS:g}p {padded(stop, step) / PS:.3f}p 0 {step / PS:g}p uic",
        f"write {job.waves} {names}",
        ".endc",
        ".end",
        "",
    ])


def static_deck(job):
    """Operating points of the line with its input held, at three code pairs and both levels."""
    netlist = job.netlist
    sources = []
    for side in SIDES:
        for line in range(LINES):
            high, low = ("vdd", "0") if pmos_leg(side, line) else ("0", "vdd")
            sources.append(f"V{pin(side, line):<9} {pin(side, line):<9} 0 {{(code_{side} > {line}) ? {high} : {low}}}")
    control = []
    for level in (0, 1):
        for code in STATIC_CODES:
            control += [f"alterparam level={level}", f"alterparam code_rise={code}",
                        f"alterparam code_fall={code}", "reset", "op", f"write {job.waves} i(vline)"]
    return "\n".join([
        header(job.corner, f"* fine line records: {job.name} at {job.corner}", job.circuits, LINE_FILES),
        ".param level = 0",
        ".param code_rise = 0",
        ".param code_fall = 0",
        "Vsupply  vdd       0  {vdd}",
        "Vline    vdd_line  0  {vdd}",
        "Vin      in   0  {level*vdd}",
        *line_instance(netlist["ports"], "in", "line", "vdd_line"),
        "Xbuffer  line tile vdd 0 tile_buffer",
        "Ctile    tile 0    {40f*cap_scale}",
        "",
        *sources,
        "",
        "* Leakage at ff is near the default current tolerance.",
        ".options abstol=1e-15 gmin=1e-15",
        ".control",
        "set filetype=binary",
        "set appendwrite",
        *control,
        ".endc",
        ".end",
        "",
    ])


def supply_deck(job, vdd, stop):
    """ref_select, the coarse line at code 8, the fine line at 64/64 and the tile buffer on one supply.

    The select's enable latches power up either way, so one reference pulse writes them and
    leaves the tile low before the clock starts. The reference keeps the corner's supply as its
    swing in both runs, because it comes from outside the block. The supply node is not called
    vdd, because ngspice puts the parameter vdd in place of a node of that name that stands
    at the hundredth node or later of an instance line.
    """
    settings = CORNERS[job.corner]
    coarse = [f"Vcoarse{unit:<3} coarse{unit:<3} 0 {'{vdd}' if unit < COARSE_CODE else '0'}"
              for unit in range(COARSE_UNITS)]
    return "\n".join([
        header(job.corner, f"* fine line records: {job.name} at {job.corner}", job.circuits, PATH_FILES, vdd),
        f"Vsupply  supply  0  pwl(0 0 {RAMP / PS:g}p {{vdd}})",
        reference(settings["vdd"], [WAKE, *(QUIET + cycle * PERIOD for cycle in range(SUPPLY_CYCLES))]),
        f"Rsource  src  ref  {SOURCE_OHMS}",
        "Vpol     pol  0  0",
        *coarse,
        "Xselect  ref pol line_in supply 0 ref_select",
        *wrap("Xcoarse", ["line_in", *(f"coarse{unit}" for unit in range(COARSE_UNITS)), "coarse_out", "supply",
                          "0"], " coarse_line"),
        *line_instance(job.netlist["ports"], "coarse_out", "line", "supply"),
        "Xbuffer  line tile supply 0 tile_buffer",
        "Ctile    tile 0    {40f*cap_scale}",
        "",
        Schedule(MIDDLE, MIDDLE).sources(),
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        "save v(ref) v(tile)",
        f"tran {MAXSTEP / PS:g}p {padded(stop, MAXSTEP) / PS:.3f}p 0 {MAXSTEP / PS:g}p uic",
        f"write {job.waves} v(ref) v(tile)",
        ".endc",
        ".end",
        "",
    ])


def check_deck(job, models):
    """One device of each model of the line, without and with one sigma of DELVTRAND."""
    devices, sources, names = [], [], []
    for index, model in enumerate(models):
        rail = "0" if model.startswith("n") else "vdd"
        devices.append(f"Ncheck{index}  drain{index} gate {rail} {rail} {model} nfin=1 {junction(1)}")
        sources.append(f"Vcheck{index}  drain{index} 0 {{vdd/2}}")
        names.append(f"i(vcheck{index})")
    return "\n".join([
        header(job.corner, f"* fine line records: {job.name} at {job.corner}", job.circuits, ("junction.inc",)),
        "Vsupply  vdd  0  {vdd}",
        "Vgate    gate 0  {vdd/2}",
        *devices,
        *sources,
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "op",
        f"write {job.waves} {' '.join(names)}",
        *(f"alter @ncheck{index}[delvtrand]={SIGMA_VT:g}" for index in range(len(models))),
        "op",
        f"write {job.waves} {' '.join(names)}",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

class Ledger:
    """CPU seconds of each part at each corner, ngspice and Python together."""

    def __init__(self):
        self.seconds, self.lock = {}, threading.Lock()

    def add(self, corner, part, seconds):
        with self.lock:
            self.seconds[(corner, part)] = self.seconds.get((corner, part), 0.0) + seconds

    def get(self, corner, part):
        return self.seconds.get((corner, part))


LEDGER = Ledger()


class Job:
    def __init__(self, corner, part, name, circuits, netlist):
        self.corner, self.part, self.name = corner, part, name
        self.circuits, self.netlist = circuits, netlist
        self.folder = RUNS / corner / name
        self.waves = self.folder / f"{name}.raw"


def simulate(job, text, stop=None):
    """Run one deck in its own folder and return its raw plots; ngspice can exit 0 after a failure."""
    folder = job.folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {BSIMCMG}", ""]))
    deck, log = folder / f"{job.name}.sp", folder / f"{job.name}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    LEDGER.add(job.corner, job.part, usage.ru_utime + usage.ru_stime)

    bad = [line.strip() for line in log.read_text(errors="replace").splitlines() if ngspice.FAILURES.search(line)]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {job.corner}/{job.name} (exit {process.returncode}): {bad[:3]}")
    if not job.waves.is_file():
        raise RuntimeError(f"ngspice wrote no waveforms for {job.corner}/{job.name}")
    plots = raw.read_raw_plots(job.waves)
    if stop is not None and plots[-1].time[-1] < stop * (1 - 1e-9):
        raise RuntimeError(f"{job.corner}/{job.name} stopped at {plots[-1].time[-1] / PS:.1f} ps "
                           f"of {stop / PS:.1f} ps")
    return plots


def timed(job, work):
    """Python time of one analysis, booked to its part."""
    begun = time.thread_time()
    try:
        return work()
    finally:
        LEDGER.add(job.corner, job.part, time.thread_time() - begun)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def probe(job):
    """Codes 0/0, then 127/127: driver and line delays for the schedules, and the longest delay."""
    hold = 6
    schedule = Schedule(0, 0)
    schedule.move("rise", quiet_time(hold), LINES)
    schedule.move("fall", quiet_time(hold), LINES)
    stop = source_edge("rise", 2 * hold + 2) - REF_EDGE / 2
    plot = simulate(job, line_deck(job, schedule, stop, saved=("in", "line", "tile")), stop)[0]
    vdd = CORNERS[job.corner]["vdd"]

    def work():
        time_, line_input = plot.time, plot["in"]
        tile_edges = edge_table(time_, line_input, plot["tile"], vdd)
        line_edges = edge_table(time_, line_input, plot["line"], vdd, inverted=False)
        # The move to 127 can meet the last edges at code 0, so those are taken a few cycles earlier.
        early = hold - 3
        driver = float(tile_edges["rise"]["launches"][early] - source_edge("rise", early))
        line, longest = {}, 0.0
        for side in SIDES:
            low = launch_delay(line_edges, side, early, source_edge(side, early) + driver)
            high = launch_delay(line_edges, side, 2 * hold - 2, source_edge(side, 2 * hold - 2) + driver)
            line[side] = (low, high)
            longest = max(longest, launch_delay(tile_edges, side, 2 * hold - 2,
                                                source_edge(side, 2 * hold - 2) + driver))
        return Timing(driver, line, longest)

    return timed(job, work)


def line_edges(job, plot, timing, windows):
    vdd = CORNERS[job.corner]["vdd"]
    table = edge_table(plot.time, plot["in"], plot["tile"], vdd)
    delays = {side: np.full(CODES, np.nan) for side in SIDES}
    other = {side: np.full(CODES, np.nan) for side in SIDES}
    for window in windows:
        side = window["side"]
        delays[side][window["code"]] = launch_delay(table, side, window["cycle"],
                                                    source_edge(side, window["cycle"]) + timing.driver)
        if "other" in window:
            edge = "fall" if side == "rise" else "rise"
            other[side][window["code"]] = launch_delay(table, edge, window["other"],
                                                       source_edge(edge, window["other"]) + timing.driver)
        if "before" in window:
            for edge, cycle in ((side, window["cycle"]), ("fall" if side == "rise" else "rise", window["other"])):
                launches = table[edge]["launches"]
                if launches[cycle] + table[edge]["delays"][cycle] > window["before"]:
                    raise ValueError(f"the last {edge} edge of the {side} sweep meets the move after it")
    return table, delays, other


def sweep(job, timing):
    schedule, windows, power, stop = sweep_schedule(timing)
    plot = simulate(job, line_deck(job, schedule, stop), stop)[0]

    def work():
        _, delays, other = line_edges(job, plot, timing, windows)
        vdd = CORNERS[job.corner]["vdd"]
        current = -average(plot.time, plot["i(vline)"], *power)
        return {"delays": delays, "other": other, "power": current * vdd, "current": current}

    return timed(job, work)


def check_sweep(job, timing):
    """The first rise codes of the delay-law run at the longer integration step."""
    schedule, windows, _, _ = sweep_schedule(timing)
    windows = [dict(window) for window in windows[:CHECK_CODES]]
    windows[-1].pop("before", None)
    stop = source_edge("rise", windows[-1]["other"] + 1) + timing.longest + MARGIN
    plot = simulate(job, line_deck(job, schedule, stop, step=LONG_STEP), stop)[0]
    return timed(job, lambda: line_edges(job, plot, timing, windows)[1]["rise"][:CHECK_CODES])


def mismatch_run(job, timing, offsets):
    schedule, windows, stop = mismatch_schedule(timing)
    plot = simulate(job, line_deck(job, schedule, stop, offsets=offsets), stop)[0]
    return timed(job, lambda: line_edges(job, plot, timing, windows)[1])


def changes(job, timing):
    schedule, events, stop = change_schedule(timing)
    plot = simulate(job, line_deck(job, schedule, stop), stop)[0]

    def work():
        vdd = CORNERS[job.corner]["vdd"]
        return {"table": edge_table(plot.time, plot["in"], plot["tile"], vdd), "events": events}

    return timed(job, work)


def extremes(job, timing, frequency, duty, change, rises, sweep_future):
    """Full swing at the duty-capture pairs of one clock, once the delay law of the corner is in."""
    period = 1 / frequency
    settled = sweep_future.result()
    pairs = capture_pairs(settled["delays"], period, change, rises)
    schedule, windows, stop = extreme_schedule(timing, period, pairs)
    plot = simulate(job, line_deck(job, schedule, stop, frequency, duty), stop)[0]

    def work():
        vdd = CORNERS[job.corner]["vdd"]
        results = []
        for window in windows:
            swings = phase_swings(plot.time, plot["tile"], vdd, window["begin"], window["end"])
            duty_ = math.nan
            if swings["phases"]:
                duty_ = tile_duty(plot.time, plot["tile"], vdd, window["begin"], window["end"])
            results.append({"frequency": frequency, "duty": duty, "target": duty + change,
                            "rise": window["rise"], "fall": window["fall"],
                            **swings, "tile_duty": duty_,
                            "met": swings["phases"] > 0 and min(swings["high"], swings["low"]) >= FULL_SWING})
        return results

    return timed(job, work)


def static(job):
    plots = simulate(job, static_deck(job))

    def work():
        expected = 2 * len(STATIC_CODES)
        if len(plots) != expected:
            raise ValueError(f"{len(plots)} operating points, expected {expected}")
        currents = [-float(plot["i(vline)"][0]) for plot in plots]
        return {(level, code): currents[level * len(STATIC_CODES) + index]
                for level in (0, 1) for index, code in enumerate(STATIC_CODES)}

    return timed(job, work)


def supply_run(job, vdd):
    stop = QUIET + SUPPLY_CYCLES * PERIOD
    plot = simulate(job, supply_deck(job, vdd, stop), stop)[0]

    def work():
        nominal = CORNERS[job.corner]["vdd"]
        if np.interp(QUIET, plot.time, plot["tile"]) > vdd / 2:
            raise ValueError("the tile is not low before the first reference edge")
        result = {}
        for side in SIDES:
            launches = measure.crossings(plot.time, plot["ref"], nominal / 2, side, "reference")
            arrivals = measure.crossings(plot.time, plot["tile"], vdd / 2, side, "tile")
            launches, arrivals = launches[launches > QUIET], arrivals[arrivals > QUIET]
            delays = paired_delays(launches, arrivals, PERIOD)
            result[side] = steady_delay(delays[np.isfinite(delays)], f"{side} path delay")
        return result

    return timed(job, work)


def delvtrand_check(job, models):
    plots = simulate(job, check_deck(job, models))

    def work():
        if len(plots) != 2:
            raise ValueError(f"{len(plots)} operating points in the DELVTRAND check, expected 2")
        gains = {}
        for index, model in enumerate(models):
            before, after = (abs(float(plot[f"i(vcheck{index})"][0])) for plot in plots)
            gains[model] = after / before - 1
        weak = [model for model, gain in gains.items() if abs(gain) < CHECK_GAIN]
        if weak:
            raise ValueError(f"{SIGMA_VT * 1e3:g} mV of DELVTRAND moves {', '.join(weak)} "
                             f"by under {percent(CHECK_GAIN, 0)}")
        return gains

    return timed(job, work)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

PARTS = {"codes":    "1 every code and the duty-capture pairs",
         "power":    "2 static current and switching power",
         "supply":   "3 supply sensitivity",
         "changes":  "4 code changes",
         "mismatch": "5 mismatch",
         "check":    "integration step check"}


EXTREME_RUNS = [(frequency, case) for frequency in EXTREME_FREQUENCIES for case in EXTREME_CASES]


def extreme_name(frequency, duty, change):
    return f"pairs_{frequency / 1e9:.1f}g_{duty * 100:.0f}_{'follow' if change == 0 else 'invert'}"


def code_figures(corner, result):
    figures = {}
    for side in SIDES:
        figures[side] = step_figures(result["delays"][side], STEP_LIMIT[corner])
    figures["insertion"] = {"rise": float(result["delays"]["rise"][MIDDLE]),
                            "fall": float(result["delays"]["fall"][MIDDLE])}
    return figures


def nominal_steps(delays):
    return {side: float((delays[side][-1] - delays[side][0]) / LINES) for side in SIDES}


def run_all(corners, pool):
    """Every run of the record, at most WORKERS at a time, and the figures of each part."""
    circuits, sums = snapshot()
    text = "\n".join((circuits / name).read_text() for name in ("fine_stage.sp", "fine_line.sp"))
    results = {corner: {"failures": {}, "figures": {}} for corner in corners}
    try:
        netlist = line_devices(text)
    except ValueError as error:
        for corner in corners:
            results[corner]["failures"] = {part: f"not run: {error}" for part in PARTS}
        return results, sums, None

    def job(corner, part, name):
        return Job(corner, part, name, circuits, netlist)

    def fail(corner, part, error):
        results[corner]["failures"].setdefault(part, f"{type(error).__name__}: {error}")
        print(f"{corner}: {PARTS[part]} failed: {error}", flush=True)

    # Probes
    timings = {}
    for corner, future in [(corner, pool.submit(probe, job(corner, "codes", "probe"))) for corner in corners]:
        try:
            timings[corner] = future.result()
            print(f"{corner}: probe done, longest tile delay {timings[corner].longest / PS:.1f} ps", flush=True)
        except Exception as error:  # every failure goes into the record
            for part in PARTS:
                fail(corner, part, error)
    live = [corner for corner in corners if corner in timings]

    # Every other run
    futures = {}

    def submit(key, function, *arguments):
        futures[key] = pool.submit(function, *arguments)

    for corner in live:
        submit((corner, "codes", "sweep"), sweep, job(corner, "codes", "sweep"), timings[corner])
    for corner in live:
        if corner in CHANGE_CORNERS:
            submit((corner, "changes", "run"), changes, job(corner, "changes", "changes"), timings[corner])
    if MISMATCH_CORNER in live:
        corner = MISMATCH_CORNER
        for seed in (None, *SEEDS):
            name = "nominal" if seed is None else f"seed{seed}"
            offsets = None if seed is None else draws(netlist["devices"], seed)
            submit((corner, "mismatch", name), mismatch_run, job(corner, "mismatch", name), timings[corner], offsets)
        submit((corner, "check", "sweep"), check_sweep, job(corner, "check", "long_step"), timings[corner])
    for corner in live:
        if corner == EXTREME_CORNER:
            # These wait for the ss sweep. The pool takes its work in the order submitted and the
            # sweeps went in first, so a worker has taken that sweep before any of these starts
            for frequency, (duty, change, rises) in EXTREME_RUNS:
                name = extreme_name(frequency, duty, change)
                submit((corner, "codes", name), extremes, job(corner, "codes", name), timings[corner], frequency,
                       duty, change, rises, futures[(corner, "codes", "sweep")])
        submit((corner, "power", "static"), static, job(corner, "power", "static"))
        settings = CORNERS[corner]
        for name, vdd in (("supply_low", settings["vdd"]), ("supply_high", settings["vdd"] + SUPPLY_STEP)):
            submit((corner, "supply", name), supply_run, job(corner, "supply", name), vdd)
        if corner == MISMATCH_CORNER:
            models = sorted({model for _, model in netlist["devices"]})
            submit((corner, "mismatch", "check"), delvtrand_check, job(corner, "mismatch", "delvtrand"), models)

    outcomes = {}

    def outcome(key):
        if key not in outcomes:
            try:
                outcomes[key] = futures[key].result()
            except Exception as error:  # every failure goes into the record
                fail(key[0], key[1], error)
                outcomes[key] = None
        return outcomes[key]

    # Figures
    for corner in live:
        figures = results[corner]["figures"]
        settled = outcome((corner, "codes", "sweep"))
        if settled:
            try:
                figures["codes"] = code_figures(corner, settled)
                figures["delays"] = settled["delays"]
                figures["other"] = settled["other"]
                figures["switching"] = {"power": settled["power"], "current": settled["current"]}
            except ValueError as error:
                fail(corner, "codes", error)
        if corner == EXTREME_CORNER:
            pairs = [outcome((corner, "codes", extreme_name(frequency, duty, change)))
                     for frequency, (duty, change, _) in EXTREME_RUNS]
            if all(pairs):
                figures["pairs"] = [entry for pair in pairs for entry in pair]
        currents = outcome((corner, "power", "static"))
        if currents:
            figures["static"] = currents
        supplies = [outcome((corner, "supply", name)) for name in ("supply_low", "supply_high")]
        if all(supplies):
            low, high = supplies
            figures["supply"] = {"low": low, "high": high,
                                 "per_mv": {side: (low[side] - high[side]) / (SUPPLY_STEP * 1e3) for side in SIDES}}
        if corner in CHANGE_CORNERS:
            run = outcome((corner, "changes", "run"))
            if run and not settled:
                fail(corner, "changes", ValueError("no settled places, because the delay-law run did not complete"))
            if run and settled:
                try:
                    settled_both = {side: {side: settled["delays"][side],
                                           ("fall" if side == "rise" else "rise"): settled["other"][side]}
                                    for side in SIDES}
                    figures["changes"] = change_figures(run["table"], run["events"], settled_both,
                                                        nominal_steps(settled["delays"]))
                except ValueError as error:
                    fail(corner, "changes", error)
        print_part(corner, results[corner], "codes")
        print_part(corner, results[corner], "power")
        print_part(corner, results[corner], "supply")
        if corner in CHANGE_CORNERS:
            print_part(corner, results[corner], "changes")

    if MISMATCH_CORNER in live:
        corner = MISMATCH_CORNER
        figures = results[corner]["figures"]
        gains = outcome((corner, "mismatch", "check"))
        nominal = outcome((corner, "mismatch", "nominal"))
        seeds = {seed: outcome((corner, "mismatch", f"seed{seed}")) for seed in SEEDS}
        if gains and nominal and all(value is not None for value in seeds.values()):
            try:
                found = mismatch_figures(nominal, seeds)
                moved = max(float(np.max(np.abs(seeds[seed][side] - nominal[side])))
                            for seed in SEEDS for side in SIDES)
                if moved < 0.01 * PS:
                    raise ValueError("the seeds leave every delay where it is without mismatch")
                found.update({"gains": gains, "nominal": nominal_steps(nominal), "moved": moved})
                figures["mismatch"] = found
                write_worst_seed(found["worst_seed"], netlist, sums, found)
            except ValueError as error:
                fail(corner, "mismatch", error)
        fine, coarse = outcome((corner, "codes", "sweep")), outcome((corner, "check", "sweep"))
        if fine is not None and coarse is not None:
            try:
                figures["check"] = step_check(fine["delays"]["rise"][:CHECK_CODES], coarse)
            except ValueError as error:
                fail(corner, "check", error)
        print_part(corner, results[corner], "check")
        print_part(corner, results[corner], "mismatch")
    return results, sums, netlist


def write_worst_seed(seed, netlist, sums, found):
    offsets = draws(netlist["devices"], seed)
    WORST_SEED.parent.mkdir(parents=True, exist_ok=True)
    WORST_SEED.write_text(json.dumps({
        "generator": f"{SCRIPT} via `{COMMAND}`",
        "seed": seed,
        "sigma_v": SIGMA_VT,
        "draw": "numpy.random.default_rng(seed).normal(0, sigma_v, count), in the order of devices",
        "instance": "fine_line",
        "apply": "alter @n.<path of the fine_line instance>.<device>[delvtrand]=<delvtrand_v>",
        "limit_use": found["use"],
        "circuits_sha256": {name: sums[name] for name in ("fine_stage.sp", "fine_line.sp")},
        "devices": [{"device": ".".join(path), "model": model, "delvtrand_v": float(value)}
                    for (path, model), value in zip(netlist["devices"], offsets)],
    }, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Limits and printout
# ------------------------------------------------------------------------------

def ps(value, digits=2):
    return f"{value / PS:.{digits}f}"


def held(entry):
    return "none, the tile stays " + ("high" if entry["high"] > entry["low"] else "low")


def ratio_text(ratio):
    return "none, a step is not positive" if math.isinf(ratio) else f"{ratio:.2f}"


def step_text(step):
    code, value = step
    return f"{ps(value)} ps at {code - 1}/{code}"


def met(flag):
    return "met" if flag else "missed"


def percent(value, digits, sign=False):
    return f"{value * 100:{'+' if sign else ''}.{digits}f} %"


def current_text(value):
    return f"under {STATIC_FLOOR * 1e9:g}" if abs(value) < STATIC_FLOOR else f"{value * 1e9:.2f}"


def limits(corner, result):
    """Every limit of a corner as (name, value, met); a part that did not run counts as missed."""
    figures, failures, rows = result["figures"], result["failures"], []
    codes = figures.get("codes")
    for side in SIDES:
        if codes:
            entry = codes[side]
            rows += [(f"Largest {side} step, at most {ps(STEP_LIMIT[corner], 1)} ps", step_text(entry["largest"]),
                      entry["largest_met"]),
                     (f"Largest over smallest {side} step, at most {STEP_RATIO:g}", ratio_text(entry["ratio"]),
                      entry["ratio_met"]),
                     (f"Negative {side} steps, none", str(len(entry["negative"])), entry["negative_met"])]
        else:
            rows.append((f"{side} step limits", "not measured", False))
    if corner == EXTREME_CORNER:
        pairs = figures.get("pairs")
        if pairs:
            low = min(pairs, key=lambda entry: min(entry["high"], entry["low"]))
            rows.append((f"Full swing at the duty-capture pairs, at least {percent(FULL_SWING, 0)} of the supply",
                         percent(min(low["high"], low["low"]), 1), all(entry["met"] for entry in pairs)))
        else:
            rows.append(("Full swing at the duty-capture pairs", "not measured", False))
    if corner in CHANGE_CORNERS:
        found = figures.get("changes")
        rows.append((f"Edge outside its settled places after a code change, at most {BAND_STEPS:g} step",
                     f"{found['worst'][0]:+.2f} steps" if found else "not measured", bool(found and found["met"])))
    if corner == MISMATCH_CORNER:
        found = figures.get("mismatch")
        low, high = MISMATCH_STEPS
        rows += [(f"Mismatch step, {low:+g} to {high:+g} nominal steps",
                  f"{found['lowest'][0]:+.2f} to {found['highest'][0]:+.2f}" if found else "not measured",
                  bool(found and found["steps_met"])),
                 (f"Mismatch span against nominal, within {percent(SPAN_TOLERANCE, 0)}",
                  percent(found["span"][0], 1, sign=True) if found else "not measured",
                  bool(found and found["span_met"]))]
    for part, message in failures.items():
        rows.append((f"Part {PARTS[part]} ran", message, False))
    return rows


def print_part(corner, result, part):
    figures, seconds = result["figures"], LEDGER.get(corner, part)
    lines = []
    if part in result["failures"]:
        lines.append(f"failed: {result['failures'][part]}")
    if part == "codes" and "codes" in figures:
        codes = figures["codes"]
        for side in SIDES:
            entry = codes[side]
            lines.append(f"{side}: span {ps(entry['span'])} ps, mean step {ps(entry['mean'], 3)} ps, largest "
                         f"{step_text(entry['largest'])}, smallest {step_text(entry['smallest'])}, ratio "
                         f"{entry['ratio']:.2f}, negative steps {len(entry['negative'])}")
        lines.append(f"insertion delay at 64/64, line input to tile: rise {ps(codes['insertion']['rise'])} ps, "
                     f"fall {ps(codes['insertion']['fall'])} ps")
        for entry in figures.get("pairs", []):
            lines.append(f"rise {entry['rise']} / fall {entry['fall']} at {entry['frequency'] / 1e9:.1f} GHz, "
                         f"{percent(entry['duty'], 0)} input: high phases reach {percent(entry['high'], 1)}, "
                         f"low phases {percent(entry['low'], 1)}, tile duty "
                         f"{held(entry) if math.isnan(entry['tile_duty']) else percent(entry['tile_duty'], 1)}, "
                         f"full swing {met(entry['met'])}")
    if part == "power":
        if "static" in figures:
            lines.append("static current (nA), input low / high: " + ", ".join(
                f"{code}/{code} {current_text(figures['static'][(0, code)])} / "
                f"{current_text(figures['static'][(1, code)])}" for code in STATIC_CODES))
        if "switching" in figures:
            lines.append(f"5.0 GHz at 64/64: {figures['switching']['current'] * 1e6:.2f} uA, "
                         f"{figures['switching']['power'] * 1e6:.2f} uW")
    if part == "supply" and "supply" in figures:
        supply = figures["supply"]
        lines.append("path delay at vdd, rise / fall: " + " / ".join(ps(supply["low"][side]) for side in SIDES)
                     + " ps; delay added per mV of supply drop: "
                     + " / ".join(f"{supply['per_mv'][side] / PS:.3f}" for side in SIDES) + " ps")
    if part == "changes" and "changes" in figures:
        found = figures["changes"]
        lines.append(f"{found['edges']} tile edges after {len(MOVES) * INSTANTS * 2} changes, worst "
                     f"{change_text(found['worst'])}, target {met(found['met'])}")
    if part == "check" and "check" in figures:
        check = figures["check"]
        lines.append(f"{ps(LONG_STEP, 0)} ps against {ps(MAXSTEP, 0)} ps over rise codes 0 to {check['codes'] - 1}: "
                     f"steps move by up to {ps(check['step'], 3)} ps (at {check['code'] - 1}/{check['code']}), "
                     f"delays by {ps(check['delay'], 3)} ps on average, "
                     f"{'under' if check['met'] else 'not under'} {ps(STEP_AGREES)} ps")
    if part == "mismatch" and "mismatch" in figures:
        found = figures["mismatch"]
        lines.append(f"lowest step {found['lowest'][0]:+.2f} nominal steps (seed {found['lowest'][1]}, "
                     f"{found['lowest'][2]} {found['lowest'][3] - 1}/{found['lowest'][3]}), highest "
                     f"{found['highest'][0]:+.2f} (seed {found['highest'][1]}), span "
                     f"{percent(found['span'][0], 1, sign=True)} (seed {found['span'][1]}), "
                     f"worst seed {found['worst_seed']}")
    cpu = "not run" if seconds is None else f"{seconds:.0f} s"
    print(f"{corner}: part {PARTS[part]}: CPU {cpu}", flush=True)
    for line in lines:
        print(f"{corner}:   {line}", flush=True)


def change_text(entry):
    value, event, edge, launch = entry
    when = f"{ps(abs(launch), 0)} ps {'after' if launch >= 0 else 'before'}"
    return (f"{value:+.2f} steps ({edge} edge launched {when} the {event['side']} move "
            f"{event['old']} to {event['new']} at instant {event['instant']})")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def cell(result, *keys, form=lambda value: value, missing="not run"):
    value = result["figures"] if result else None
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            return missing
        value = value[key]
    return form(value)


def write_record(results, sums, state, started, netlist):
    rows = {corner: limits(corner, results[corner]) for corner in CORNERS}
    misses = [(corner, name, value) for corner in CORNERS for name, value, flag in rows[corner] if not flag]
    circuits = (f"the circuits of commit {state['commit']}" if not state["changed"] else
                f"the uncommitted circuits of the fine-line work ({', '.join(state['changed'])} changed "
                f"against commit {state['commit']})")
    devices = f"The line holds {len(netlist['devices'])} BSIM-CMG devices. " if netlist else ""
    get = {corner: results[corner] for corner in CORNERS}

    def each(*keys, form=lambda value: value, corners=CORNERS):
        return [cell(get[corner], *keys, form=form) if corner in corners else "" for corner in CORNERS]

    status = ("Every limit was met." if not misses else
              f"{len(misses)} limit{' was' if len(misses) == 1 else 's were'} missed or not measured, "
              "and the run exited non-zero.")
    lines = [
        f"Generated by {SCRIPT} via `{COMMAND}`. Do not edit.",
        "",
        "# Fine line records",
        "",
        "The fine line is a chain of 16 digitally starved inverters. Each code reaches it as 127 "
        "thermometer lines, and each line switches one unit leg of stage k mod 16, so a code change "
        f"switches only the legs between the old and the new code. {devices}These records measure it at "
        "tt, ss and ff from the schematic, driven by an inverter "
        f"({DRIVER_FINS} fins each side) behind the {SOURCE_OHMS} ohm reference source with 15 ps edges, "
        "on a supply of its own, and loaded by the tile buffer and 40 fF times cap_scale. Each code "
        "line is driven by a PWL source with 10 ps edges. Delays run from the line input to the tile "
        "at half the supply, unless the whole path is named.",
        "",
        "## 1 Run",
        "",
        f"The run started on {started:%Y-%m-%d} at {started:%H:%M} UTC on {circuits}. {status} "
        "The circuit files were copied at the start, and every deck of the run included the copies, "
        "whose SHA-256 checksums are listed below.",
        "",
        table(["File", "SHA-256"], [[f"circuits/{name}", f"`{digest}`"] for name, digest in sums.items()]),
        "",
        "The CPU time of each part, ngspice and Python together, is given in seconds. The runs went "
        f"{WORKERS} at a time, one ngspice thread each.",
        "",
        table(["Part", *CORNERS],
              [[PARTS[part], *(f"{LEDGER.get(corner, part):.0f}" if LEDGER.get(corner, part) is not None else ""
                               for corner in CORNERS)] for part in PARTS]
              + [["Total", *(f"{sum(seconds for (name, _), seconds in LEDGER.seconds.items() if name == corner):.0f}"
                             for corner in CORNERS)]]),
        "",
        "## 2 Limits",
        "",
        "Each limit of the records is listed with its figure at each corner where it applies.",
        "",
        table(["Corner", "Limit", "Figure", "Result"],
              [[corner, name, value, met(flag)] for corner in CORNERS for name, value, flag in rows[corner]]),
    ]

    # Delay law
    def side_cells(key, form):
        return [cell(get[corner], "codes", side, key, form=form) for corner in CORNERS for side in SIDES]

    lines += [
        "",
        "## 3 Delay law",
        "",
        "Each code was swept from 0 to 127 with the other code at 64, at 5.0 GHz and 45 % input, in "
        "one transient a corner. Each code holds for one cycle, and the leg that a step switches is "
        "moved a quarter period before the measured edge reaches its stage, so that neither that edge "
        "nor the one before it meets a half-switched leg. A step is named by the two codes that it joins, "
        "and the mean step is the span over 127. The figures below are schematic figures from the run "
        "named in section 1.",
        "",
        table(["Figure", *(f"{corner} {side}" for corner in CORNERS for side in SIDES)], [
            ["Insertion delay at 64/64 (ps)",
             *[cell(get[corner], "codes", "insertion", side, form=ps) for corner in CORNERS for side in SIDES]],
            ["Span, code 0 to 127 (ps)", *side_cells("span", ps)],
            ["Mean step (ps)", *side_cells("mean", lambda value: ps(value, 3))],
            ["Largest step", *side_cells("largest", step_text)],
            ["Smallest step", *side_cells("smallest", step_text)],
            ["Largest over smallest", *side_cells("ratio", ratio_text)],
            ["Negative steps", *side_cells("negative", lambda value: str(len(value)))],
        ]),
        "",
        "The span is set at ff and the step limit at ss, so the two figures are shown side by side.",
        "",
        table(["Code", "ff span (ps)", "ss largest step (ps)"],
              [[side, cell(get["ff"], "codes", side, "span", form=ps),
                cell(get["ss"], "codes", side, "largest", form=lambda value: ps(value[1]))] for side in SIDES]),
    ]

    # Duty-capture pairs
    pairs = cell(get[EXTREME_CORNER], "pairs", missing=None)
    lines += ["", "## 4 Duty-capture pairs at ss", ""]
    if pairs:
        lines += [
            "The duty capture's code pairs at 3.2 and 5.0 GHz with 45 and 55 % input: in the follower "
            "polarity the tile keeps the input duty, with the rise code at 0 and at 127; in the inverting "
            "one the other reference phase goes down the line, so the tile high time must move by 10 % "
            "of the period, with the rise code at the end of its span from which that is reachable. The "
            "fall code is the one of the ss delay law of the same run whose fall delay minus rise delay "
            "lies nearest that change. The distortion of the coarse line and the select is left out "
            "here; the line bench adds it. Each pair was held for several periods at ss, and every "
            "whole tile phase after the line had settled was taken. A phase has full swing when the tile "
            f"comes within {percent(1 - FULL_SWING, 0)} of the supply of its rail. The table gives the lowest "
            "peak of the high phases and the shallowest low phase as fractions of the supply, and the "
            "tile duty (schematic). Where the tile no longer crosses half the supply, its highest and "
            "lowest levels are given instead.",
            "",
            table(["Clock", "Reference duty", "Tile duty sought", "Rise / fall code", "High phases reach",
                   "Low phases reach", "Tile duty", "Full swing"],
                  [[f"{entry['frequency'] / 1e9:.1f} GHz", percent(entry["duty"], 0),
                    percent(entry["target"], 0),
                    f"{entry['rise']} / {entry['fall']}", percent(entry["high"], 1), percent(entry["low"], 1),
                    held(entry) if math.isnan(entry["tile_duty"]) else percent(entry["tile_duty"], 1),
                    met(entry["met"])]
                   for entry in pairs]),
        ]
    else:
        lines.append("The duty-capture pairs were not measured in this run.")

    # Power
    lines += [
        "",
        "## 5 Static current and switching power",
        "",
        "The static current is the current of the line's own supply at operating points with no clock, "
        "with the line input held low or high. The switching figures are the average current of that "
        "supply over two whole periods at 5.0 GHz, 45 % input and codes 64/64, from the delay-law run, "
        "and that current times the supply. All are schematic figures, and a current under "
        f"{STATIC_FLOOR * 1e9:g} nA lies below the resolution of the operating point.",
        "",
        table(["Figure", *CORNERS],
              [[f"Static current, input {'low' if level == 0 else 'high'}, codes {code}/{code} (nA)",
                *each("static", (level, code), form=current_text)]
               for level in (0, 1) for code in STATIC_CODES]
              + [["Supply current at 5.0 GHz (uA)",
                  *each("switching", "current", form=lambda value: f"{value * 1e6:.2f}")],
                 ["Power at 5.0 GHz (uW)", *each("switching", "power", form=lambda value: f"{value * 1e6:.2f}")]]),
        "",
        "The fine line's budget at 5.0 GHz at tt is 250 uW of switching power (architecture document, section 4).",
    ]

    # Supply
    lines += [
        "",
        "## 6 Supply sensitivity",
        "",
        "The whole path (ref_select at pol 0, coarse_line at code 8, the fine line at 64/64 and the tile "
        "buffer) ran on one supply at the corner's voltage and 10 mV above it, at 5.0 GHz and 45 % input. "
        "Delays run from the reference pin behind the 200 ohm source to the tile, and the reference keeps "
        "the corner's swing in both runs. The sensitivity is the delay added per mV of supply drop "
        "(schematic).",
        "",
        table(["Figure", *CORNERS],
              [[f"Path delay, tile {side} edge (ps)", *each("supply", "low", side, form=ps)] for side in SIDES]
              + [[f"Sensitivity, tile {side} edge (ps per mV)",
                  *each("supply", "per_mv", side, form=lambda value: f"{value / PS:.3f}")] for side in SIDES]),
    ]

    # Code changes
    lines += [
        "",
        "## 7 Code changes",
        "",
        f"At tt and ss each code made the moves {', '.join(f'{old} to {new}' for old, new in MOVES)} in turn, "
        f"with the other code at 64, at {INSTANTS} instants spread evenly over a 5.0 GHz period from the "
        "rising reference edge, the pins moving with 10 ps edges. Each move holds until every edge that it "
        "can touch has reached the tile. Every tile edge of either sense that arrives between a move and "
        "the next is compared with its settled places at the old and the new code from the delay-law run, "
        "and its excursion is its distance outside them in nominal steps (the mean step of its own code). "
        "The limit is one step (schematic).",
        "",
        table(["Figure", *CHANGE_CORNERS],
              [["Tile edges judged", *(cell(get[corner], "changes", "edges", form=str) for corner in CHANGE_CORNERS)],
               ["Worst excursion (nominal steps)",
                *(cell(get[corner], "changes", "worst", form=change_text) for corner in CHANGE_CORNERS)],
               ["Limit met", *(cell(get[corner], "changes", "met", form=met) for corner in CHANGE_CORNERS)]]),
    ]

    # Mismatch
    found = cell(get[MISMATCH_CORNER], "mismatch", missing=None)
    lines += ["", "## 8 Mismatch at tt", ""]
    if found:
        gains = ", ".join(f"{model} {percent(gain, 1, sign=True)}" for model, gain in found["gains"].items())
        lines += [
            f"Every device of the fine line took a DELVTRAND drawn from a normal distribution of "
            f"{SIGMA_VT * 1e3:g} mV sigma, for seeds {SEEDS[0]} to {SEEDS[-1]}. The draws come from "
            "numpy's default generator seeded with the seed alone, one draw a device in netlist order. ASAP7 "
            f"has no mismatch models, and a check run showed one sigma moving the current of a one-fin "
            f"device by {gains}. Each seed ran one transient in which both codes step from 0 to 127 "
            "together, one cycle a code, each leg timed to its own edges as in section 3. A run without "
            "mismatch in the same form "
            "gives the nominal steps, and each step is given in nominal steps, the mean step of its code in "
            "that run. The figures "
            "are schematic figures.",
            "",
            table(["Figure", "Value", "Seed", "Where"], [
                ["Lowest step (nominal steps)", f"{found['lowest'][0]:+.2f}", found["lowest"][1],
                 f"{found['lowest'][2]} {found['lowest'][3] - 1}/{found['lowest'][3]}"],
                ["Highest step (nominal steps)", f"{found['highest'][0]:+.2f}", found["highest"][1],
                 f"{found['highest'][2]} {found['highest'][3] - 1}/{found['highest'][3]}"],
                ["Span against nominal", percent(found["span"][0], 1, sign=True), found["span"][1], found["span"][2]],
                ["Lowest step against its own nominal step", f"{found['own'][0][0]:.2f}", found["own"][0][1],
                 f"{found['own'][0][2]} {found['own'][0][3] - 1}/{found['own'][0][3]}"],
                ["Highest step against its own nominal step", f"{found['own'][1][0]:.2f}", found["own"][1][1],
                 f"{found['own'][1][2]} {found['own'][1][3] - 1}/{found['own'][1][3]}"],
                ["Nominal mean step, rise / fall (ps)",
                 f"{ps(found['nominal']['rise'], 3)} / {ps(found['nominal']['fall'], 3)}", "", ""],
                ["Worst seed, share of the limits used", f"{found['use']:.2f}", found["worst_seed"], ""],
            ]),
            "",
            "The worst seed is the one whose lowest step, highest step or span error takes the largest "
            f"share of its limit. Its offsets, one a device by instance path inside fine_line, are "
            f"written to {WORST_SEED.relative_to(ROOT)} for a transistor-loop run.",
        ]
    else:
        lines.append("The mismatch part did not complete in this run.")

    # Integration
    check = cell(get[MISMATCH_CORNER], "check", missing=None)
    lines += [
        "",
        "## 9 Integration",
        "",
        f"ngspice integrates every run by the trapezoidal rule from power-up with a {ps(MAXSTEP, 0)} ps "
        "maximum step, and every pin edge starts on the whole-ps grid. A longer step was tried on the "
        f"first {CHECK_CODES} rise codes of the tt delay-law run at {ps(LONG_STEP, 0)} ps, and it would "
        f"be taken only if no step moved by {ps(STEP_AGREES)} ps or more.",
    ]
    if check:
        lines += [
            "",
            f"In this run the {ps(LONG_STEP, 0)} ps step moved the steps by up to {ps(check['step'], 3)} ps "
            f"(at {check['code'] - 1}/{check['code']}) and the delays by {ps(check['delay'], 3)} ps on "
            f"average against {ps(MAXSTEP, 0)} ps (schematic, tt), "
            + ("so it would be allowed." if check["met"] else f"so every run keeps {ps(MAXSTEP, 0)} ps."),
        ]
    else:
        lines += ["", "The comparison did not complete in this run."]

    # Appendix
    delays = {corner: cell(get[corner], "delays", missing=None) for corner in CORNERS}
    lines += ["", "## 10 Delay at every code", ""]
    if any(value is not None for value in delays.values()):
        lines += [
            "Each code's delay from the line input to its own tile edge, in ps, with the other code at "
            "64, from the runs of section 3 (schematic).",
            "",
            table(["Code", *(f"{corner} {side}" for corner in CORNERS for side in SIDES)],
                  [[code, *("" if delays[corner] is None else ps(delays[corner][side][code])
                            for corner in CORNERS for side in SIDES)] for code in range(CODES)]),
        ]
    else:
        lines.append("No delay law was measured in this run.")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    return misses


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Record the fine line's delay law, power, supply "
                                                 "sensitivity, code changes and mismatch at tt, ss and ff.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS,
                        help=f"ngspice runs at a time, one thread each (default {WORKERS})")
    arguments = parser.parse_args()
    corners = list(dict.fromkeys(arguments.corners))
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = datetime.datetime.now(datetime.timezone.utc)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results, sums, netlist = run_all(corners, pool)
    state = circuit_state(sums)

    if corners != list(CORNERS):
        print(f"record not written: {RECORD.relative_to(ROOT)} needs tt, ss and ff in one run")
        misses = [(corner, name, value) for corner in corners
                  for name, value, flag in limits(corner, results[corner]) if not flag]
    else:
        misses = write_record(results, sums, state, started, netlist)
        print(f"wrote {RECORD.relative_to(ROOT)}")
    total = sum(LEDGER.seconds.values())
    print(f"CPU over every part and corner: {total:.0f} s")
    if misses:
        for corner, name, value in misses:
            print(f"missed at {corner}: {name} ({value})")
        sys.exit(f"fine line records: {len(misses)} limit{'' if len(misses) == 1 else 's'} missed or not measured")


if __name__ == "__main__":
    main()
