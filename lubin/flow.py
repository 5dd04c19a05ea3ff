# ------------------------------------------------------------------------------
# flow.py   word-input timing and the stock flow's reports
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np

from lubin import measure

CLOCK = "ctl_clk"
WORD_BITS = 8
SETTLE_CYCLES = 16          # reference cycles before the divider counts as running

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(rf"^\s*(\S+)\s+period_min\s*=\s*({FLOAT})\s+fmax\s*=\s*({FLOAT})\s*$")
SECTION = re.compile(r"^=+\s*$")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Word-input timing from a transistor run
# ------------------------------------------------------------------------------

def transition(time, wave, vdd, direction, name, start=0.0):
    """10-90 % transition times of the edges of one direction whose midpoint lies after start.

    Each edge runs from the last crossing of its first level before the midpoint to the first
    crossing of its second level after it, so a partial swing cannot pair with a later edge.
    """
    middle = measure.crossings(time, wave, 0.5 * vdd, direction, name)
    middle = middle[middle > start]
    begin = measure.crossings(time, wave, (0.1 if direction == "rise" else 0.9) * vdd, direction, name)
    end = measure.crossings(time, wave, (0.9 if direction == "rise" else 0.1) * vdd, direction, name)
    times = []
    for moment in middle:
        before, after = begin[begin <= moment], end[end >= moment]
        if before.size and after.size:
            times.append(after[0] - before[-1])
    if not times:
        raise ValueError(f"{name}: no complete {direction} edge after {start:.3g} s")
    return np.asarray(times)


def word_timing(time, clock, words, vdd, start):
    """Clock-to-output of the word register and the edges of its outputs and of the clock.

    Every word edge after start is taken behind the latest clock rise before it, so a word
    that never moves, or moves in one direction only, fails.
    """
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise", CLOCK)
    clock_rises = clock_rises[clock_rises > start]
    if clock_rises.size < 2:
        raise ValueError(f"{CLOCK}: {clock_rises.size} rising edges after {start:.3g} s, need 2")
    delays = {"rise": [], "fall": []}
    edges = []
    for name, wave in words.items():
        for direction in ("rise", "fall"):
            try:
                moments = measure.crossings(time, wave, vdd / 2, direction, name)
            except ValueError:
                continue
            for moment in moments[moments > clock_rises[0]]:
                delays[direction].append(moment - clock_rises[clock_rises < moment][-1])
            edges.extend(transition(time, wave, vdd, direction, name, clock_rises[0]))
    for direction, values in delays.items():
        if not values:
            raise ValueError(f"no word output {direction}s behind a {CLOCK} edge")
    every = np.concatenate([np.asarray(delays["rise"]), np.asarray(delays["fall"])])
    clock_edges = np.concatenate([transition(time, clock, vdd, "rise", CLOCK, start),
                                  transition(time, clock, vdd, "fall", CLOCK, start)])
    return {"delay_max": float(every.max()), "delay_min": float(every.min()),
            "edge_max": float(max(edges)), "edge_min": float(min(edges)),
            "clock_edge": float(clock_edges.max())}


def word_delay_sdc(slow, fast):
    """SDC variables of the word inputs, in ps: the latest figures at ss, the earliest at ff."""
    lines = ["# word-input timing of decision_shift, written by benches/flow.py from its own run",
             f"set word_delay_max {slow['delay_max'] * 1e12:.1f}",
             f"set word_delay_min {fast['delay_min'] * 1e12:.1f}",
             f"set word_edge_max  {slow['edge_max'] * 1e12:.1f}",
             f"set word_edge_min  {fast['edge_min'] * 1e12:.1f}",
             f"set clock_edge     {slow['clock_edge'] * 1e12:.1f}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reports of the stock flow
# ------------------------------------------------------------------------------

def metric(path, key):
    """One number from a stage's metrics file; a missing file, key or number fails."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"metrics file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise FlowError(f"{path.name}: {key} is {value!r}, not a finite number")
    return float(value)


def section(text, title):
    """Lines of one report section, between its ruled title and the next rule."""
    lines = text.splitlines()
    for index in range(1, len(lines) - 1):
        if lines[index].strip() == title and SECTION.match(lines[index - 1]):
            body = []
            for line in lines[index + 2:]:
                if SECTION.match(line):
                    break
                body.append(line)
            return body
    raise FlowError(f"report has no section {title!r}")


def setup_warnings(log_text):
    """Warnings of the floorplan's check_setup: unclocked pins, unconstrained endpoints, loops.

    The section runs from its title to the instance count that the floorplan prints next,
    so warnings of later steps are not taken for its own.
    """
    body = []
    for line in section(log_text, "Floorplan check_setup"):
        if line.startswith("number instances in verilog"):
            return [entry.strip() for entry in body if entry.lstrip().startswith("Warning")]
        body.append(line)
    raise FlowError("check_setup section does not end in the instance count")


def clock_periods(report_text, when):
    """Clock names and their smallest periods from a report's report_clock_min_period section."""
    clocks = {}
    for line in section(report_text, f"{when} report_clock_min_period"):
        match = CLOCK_LINE.match(line)
        if match:
            clocks[match[1]] = float(match[2])
        elif line.strip():
            raise FlowError(f"unread line in report_clock_min_period: {line.strip()!r}")
    return clocks


# ------------------------------------------------------------------------------
# Line-code arrivals of the routed controller
# ------------------------------------------------------------------------------

ARRIVAL_CORNERS = ("ss", "tt", "ff")
LINE_GROUPS     = ("coarse", "rise_t", "fall_t", "pol")
HANDOFF_SKEW_PS = 200.0     # one 5.0 GHz reference period
TIME_UNIT       = 1e-12

LINE_PORT     = re.compile(r"^([A-Za-z_]\w*)(?:\[\d+\])?$")
ARRIVAL_ENTRY = re.compile(rf"\((\S+) ([\^v])\) r ({FLOAT}):({FLOAT}) f ({FLOAT}):({FLOAT})")
ARRIVAL_LINE  = re.compile(rf"^(?:{ARRIVAL_ENTRY.pattern}\s*)+$")


def code_arrivals(text):
    """Earliest and latest arrival of each line pin at each corner, from code_arrival.tcl's report.

    Each line holds a corner, a port and that port's report_arrival entries. Every entry must
    come from a rising ctl_clk, and the report must start with its time unit and close with end.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise FlowError("arrival report is empty or does not close with 'end'")
    head = lines[0].split()
    try:
        unit = float(head[1]) if len(head) == 2 and head[0] == "time_unit" else None
    except ValueError:
        unit = None
    if unit is None or not np.isclose(unit, TIME_UNIT, rtol=1e-3, atol=0):
        raise FlowError(f"arrival report does not give a time unit of 1 ps: {lines[0]!r}")

    arrivals = {}
    for line in lines[1:-1]:
        fields = line.split(maxsplit=2)
        if len(fields) != 3 or not ARRIVAL_LINE.match(fields[2]):
            raise FlowError(f"unread line in arrival report: {line!r}")
        corner, port, rest = fields
        if corner not in ARRIVAL_CORNERS:
            raise FlowError(f"arrival report has an unknown corner {corner!r}")
        name = LINE_PORT.match(port)
        if not name or name[1] not in LINE_GROUPS:
            raise FlowError(f"arrival report has a port outside the line groups: {port!r}")
        if port in arrivals.get(corner, {}):
            raise FlowError(f"arrival report gives {port} twice at {corner}")
        earliest, latest = [], []
        for entry in ARRIVAL_ENTRY.finditer(rest):
            if (entry[1], entry[2]) != (CLOCK, "^"):
                raise FlowError(f"{port} at {corner} is timed from ({entry[1]} {entry[2]}), not ({CLOCK} ^)")
            earliest += [float(entry[3]), float(entry[5])]
            latest += [float(entry[4]), float(entry[6])]
        arrivals.setdefault(corner, {})[port] = (min(earliest), max(latest))
    return arrivals


def group_arrivals(arrivals):
    """Earliest and latest arrival of each line group at each corner.

    Every corner must list the same ports, and every group must hold at least one of them.
    """
    missing = [corner for corner in ARRIVAL_CORNERS if corner not in arrivals]
    if missing:
        raise FlowError(f"arrival report has no pins at {', '.join(missing)}")
    ports = set(arrivals[ARRIVAL_CORNERS[0]])
    groups = {}
    for corner in ARRIVAL_CORNERS:
        if set(arrivals[corner]) != ports:
            odd = sorted(ports ^ set(arrivals[corner]))
            raise FlowError(f"arrival report lists other pins at {corner} ({', '.join(odd[:4])})")
        groups[corner] = {}
        for group in LINE_GROUPS:
            members = [times for port, times in arrivals[corner].items() if LINE_PORT.match(port)[1] == group]
            if not members:
                raise FlowError(f"arrival report has no {group} pin at {corner}")
            groups[corner][group] = (min(times[0] for times in members), max(times[1] for times in members))
    return groups


def code_skew(groups):
    """Largest spread between a coarse pin and a fine pin (rise_t, fall_t or pol) at one corner."""
    fine = [groups[group] for group in LINE_GROUPS if group != "coarse"]
    fine_earliest = min(times[0] for times in fine)
    fine_latest = max(times[1] for times in fine)
    coarse_earliest, coarse_latest = groups["coarse"]
    return max(coarse_latest - fine_earliest, fine_latest - coarse_earliest)
