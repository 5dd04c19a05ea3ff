#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fine_line_records.py   fine line steps, code changes and DAC mismatch
# ------------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lubin import measure, ngspice, raw  # noqa: E402

SCRIPT    = "benches/blocks/fine_line_records.py"
COMMAND   = "make fine-line-records"
RUNS      = ROOT / "build" / "records" / "fine_line"
RECORD    = ROOT / "doc" / "records" / "fine_line.md"
MODELS    = Path("/opt/pdk/asap7/models/ngspice")
BSIMCMG   = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
CIRCUITS  = ("junction.inc", "fine_stage.sp", "fine_line.sp", "tile_buffer.sp")

CORNERS = {
    "tt": {"card": "7nm_TT.pm", "vdd": 0.700, "temp": 25,  "scale": 1.0},
    "ss": {"card": "7nm_SS.pm", "vdd": 0.665, "temp": 125, "scale": 1.2},
    "ff": {"card": "7nm_FF.pm", "vdd": 0.735, "temp": -40, "scale": 0.8},
}

SIDES      = ("rise", "fall")
BITS       = 7
CODES      = 1 << BITS
MIDDLE     = 64
PS         = 1e-12

LINE_PORTS = {"in": "in", "out": "line", "vdd": "vdd", "vss": "0",
              **{f"{side}{bit}": f"{side}{bit}" for side in SIDES for bit in range(BITS)}}

# stimulus
PERIOD     = 200e-12    # s, 5.0 GHz reference at 50 % duty
EDGE       = 15e-12     # s, reference edges
START      = 250e-12    # s, first reference edge, after power-up
SOURCE     = 200        # ohm
TILE_LOAD  = "40f"      # before cap_scale
CODE_EDGE  = 10e-12     # s, code bits, as from output cells
MAXSTEP    = 1e-12      # s
RAMP       = 50e-12     # s, supply ramp from zero
WARMUP     = 3          # cycles before the first window
PROBE      = 8          # cycles of the longest-delay probe

# windows
SETTLE     = 120e-12    # s, code change to the measured launch
MARGIN     = 20e-12     # s, measured tile edge to the next change

# code changes
BOUNDARIES = (31, 63, 95)
INSTANTS   = 10

# mismatch
SEEDS      = tuple(range(1, 21))
SIGMA_VT   = 0.015      # V
BIT_STEPS  = (0, 1, 3, 7, 15, 31, 63)
PROBE_FINS = 2          # the starving devices of fine_stage
CHECK_GAIN = 0.01       # least current change from one sigma
DWELL      = 2e-9       # s, settling time of each code
DC_MAXSTEP = 100e-12    # s
SETTLED    = 1e-5       # largest relative drift over the last quarter of a dwell

# targets
STEP_LIMIT = 1.0e-12    # s
STEP_RATIO = 2.0

# collapse of the tile clock
SWING      = 0.1        # of the supply, the most a whole edge stops short of either rail
NARROWEST  = 20e-12     # s, narrowest whole tile pulse, a tenth of the period


# ------------------------------------------------------------------------------
# Steps and edges
# ------------------------------------------------------------------------------

def _series(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name}: needs a 1-D series of at least two values")
    if length is not None and values.size != length:
        raise ValueError(f"{name}: {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return values


def step_figures(delays, collapsed=(), limit=STEP_LIMIT, ratio_limit=STEP_RATIO):
    """Steps between neighbouring codes that both have edges; a step is named by its upper code.

    A collapsed code has no delay, so the steps on either side of it are left out and the
    target counts as missed.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("delays: needs a 1-D series of at least two values")
    collapsed = sorted({int(code) for code in collapsed})
    if any(code < 0 or code >= delays.size for code in collapsed):
        raise ValueError("collapsed: code out of range")
    if np.any(np.isinf(delays)) or np.any(np.isfinite(delays[collapsed])):
        raise ValueError("delays: infinity, or a delay at a collapsed code")
    unexplained = [int(code) for code in np.flatnonzero(np.isnan(delays)) if code not in collapsed]
    if unexplained:
        raise ValueError(f"delays: NaN at codes {code_ranges(unexplained)}, which did not collapse")

    measured = [code for code in range(delays.size) if code not in collapsed]
    upper = np.array([code for code in range(1, delays.size)
                      if code in measured and code - 1 in measured], dtype=int)
    if upper.size == 0:
        raise ValueError("no two neighbouring codes have edges")
    steps = delays[upper] - delays[upper - 1]
    largest, smallest = int(np.argmax(steps)), int(np.argmin(steps))
    ratio = steps[largest] / steps[smallest] if steps[smallest] > 0 else math.inf
    negative = [(int(code), float(step)) for code, step in zip(upper, steps) if step < 0]
    return {"steps": steps,
            "upper": [int(code) for code in upper],
            "codes": measured,
            "collapsed": collapsed,
            "largest": (int(upper[largest]), float(steps[largest])),
            "smallest": (int(upper[smallest]), float(steps[smallest])),
            "ratio": float(ratio),
            "negative": negative,
            "span": float(delays[measured[-1]] - delays[measured[0]]),
            "met": bool(not collapsed and steps[largest] <= limit and steps[smallest] > 0
                        and ratio <= ratio_limit)}


def code_ranges(codes):
    """Codes as runs, such as 0 to 122 and 125."""
    runs = []
    for code in sorted(int(code) for code in codes):
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    if not runs:
        return "none"
    words = [f"{low}" if low == high else f"{low} to {high}" for low, high in runs]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def paired_delays(launches, arrivals, period):
    """Delay of the tile edge that each launching input edge of a polarity sends, NaN where none came.

    Before the first launch the tile sits at the level that the low input sets, so the first
    edges pair. A collapsed pulse takes a tile edge of each polarity with it, so edges cannot
    pair by count after that. The delay moves by far less than half a period from one launch
    to the next, so each launch takes the next tile edge within half a period of the last delay.
    The list ends at the last launch that has a tile edge.
    """
    launches = _series(launches, "launches")
    arrivals = _series(arrivals, "arrivals")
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


def lost_edges(launches, delays):
    """Launch times whose tile edge is missing."""
    return launches[:delays.size][np.isnan(delays)]


def nearest_edge(edges, moment, period):
    index = int(np.argmin(np.abs(edges - moment)))
    if abs(edges[index] - moment) > period / 4:
        raise ValueError(f"no launching edge near {moment / PS:.1f} ps")
    return index


def worst(values):
    """Entry of largest magnitude, keeping its sign."""
    if not values:
        raise ValueError("nothing to take the worst of")
    return max(values, key=lambda entry: abs(entry[0]))


# ------------------------------------------------------------------------------
# Circuit files
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """Statement words of one subcircuit, continuations joined and comments cut."""
    joined = re.sub(r"\n\+", " ", text)
    body, inside = [], False
    for line in joined.splitlines():
        words = re.split(r"\s[$;]", " " + line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            body.append(words)
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise ValueError(f"no subcircuit {name}")


def line_netlist():
    body = subcircuit((ROOT / "circuits" / "fine_line.sp").read_text(), "fine_line")
    ports = [port.lower() for port in body[0][2:]]
    devices = [words[0] for words in body[1:] if words[0][0] in "Nn"]
    if sorted(ports) != sorted(LINE_PORTS) or not devices:
        raise ValueError("fine_line: unexpected ports, or no DAC devices")
    return {"ports": ports, "devices": devices}


def checksums():
    return {name: hashlib.sha256((ROOT / "circuits" / name).read_bytes()).hexdigest()
            for name in CIRCUITS}


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def ps(value):
    return f"{value / PS:.3f}p"


STAGE_STUB = """\
* The stages load the bias nodes only through gate leakage at DC, under
* 0.1 uV at tt, so the DC decks put this stub in their place and settle
* half the devices.
.subckt fine_stage in pbias nbias out vdd vss
Rstub  out  vss  1g
.ends fine_stage"""


def header(corner, title, stages=True):
    settings = CORNERS[corner]
    files = [MODELS / settings["card"]]
    files += [ROOT / "circuits" / name for name in CIRCUITS]
    for file in files:
        if not file.is_file():
            raise FileNotFoundError(f"deck input missing: {file}")
    includes = [f".include {file}" for file in files
                if stages or file.name not in ("fine_stage.sp", "tile_buffer.sp")]
    return "\n".join([
        title,
        *includes,
        *([] if stages else [STAGE_STUB]),
        f".param vdd        = {settings['vdd']:.3f}",
        f".param cap_scale  = {settings['scale']}",
        f".param res_scale  = {settings['scale']}",
        ".param wire_scale = 1.0",
        f".temp {settings['temp']}",
        "",
        f"Vsupply  vdd  0  pwl(0 0 {ps(RAMP)} {{vdd}})" if stages else "Vsupply  vdd  0  {vdd}",
    ])


def line_instance(netlist):
    return "Xfine    " + " ".join(LINE_PORTS[port] for port in netlist["ports"]) + " fine_line"


def code_sources(changes):
    """Code bits as PWL sources from (time, rise, fall) changes, the first at time 0."""
    times = [change[0] for change in changes]
    if times[0] != 0 or any(later - earlier <= CODE_EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("code changes must start at 0 and lie more than one bit edge apart")
    lines = []
    for column, side in enumerate(SIDES, start=1):
        for bit in range(BITS):
            level = (changes[0][column] >> bit) & 1
            points = [("0", 0), (ps(RAMP), level)]
            for change in changes[1:]:
                new = (change[column] >> bit) & 1
                if new != level:
                    points += [(ps(change[0]), level), (ps(change[0] + CODE_EDGE), new)]
                    level = new
            values = [f"{moment} " + ("{vdd}" if value else "0") for moment, value in points]
            text, row = [], f"V{side}{bit:<4} {side}{bit} 0 pwl("
            for value in values:
                if len(row) + len(value) > 96:
                    text.append(row)
                    row = "+"
                row += (" " if row[-1] != "(" else "") + value
            lines.append("\n".join([*text, row + ")"]))
    return "\n".join(lines)


def transient_deck(corner, netlist, changes, stop, waves, title):
    return "\n".join([
        header(corner, title),
        f"Vclock   src  0  pulse(0 {{vdd}} {ps(START)} {ps(EDGE)} {ps(EDGE)} "
        f"{ps(PERIOD / 2 - EDGE)} {ps(PERIOD)})",
        f"Rsource  src  in  {SOURCE}",
        line_instance(netlist),
        "Xbuffer  line tile vdd 0 tile_buffer",
        f"Ctile    tile 0  {{{TILE_LOAD}*cap_scale}}",
        "",
        code_sources(changes),
        "",
        "* The operating point of the line with the buffer fails at ff at some codes,",
        "* with or without a nodeset, so the run starts from zero with the supply",
        "* and the code bits ramped together.",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        "save v(in) v(tile)",
        f"tran {ps(MAXSTEP)} {ps(stop)} 0 {ps(MAXSTEP)} uic",
        f"write {waves} v(in) v(tile)",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def folder_for(corner):
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {BSIMCMG}", ""]))
    return folder


def environment(folder):
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def run_transient(corner, name, netlist, changes, stop):
    folder = folder_for(corner)
    deck, log, waves = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    deck.write_text(transient_deck(corner, netlist, changes, stop, waves,
                                   f"fine_line_records {name} at {corner}"))
    return ngspice.run(deck, log, waves, stop, folder, environment(folder))


def run_batch(corner, name, text, outputs):
    """Run a deck that writes the listed raw files; ngspice can exit 0 after a failed analysis."""
    folder = folder_for(corner)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                              stdout=out, stderr=subprocess.STDOUT)
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines()
           if ngspice.FAILURES.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RuntimeError(f"{deck.name} wrote no {', '.join(missing)}; see {log}")
    return [folder / output for output in outputs]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Tile edges
# ------------------------------------------------------------------------------

def codes_for(side, code):
    return (code, MIDDLE) if side == "rise" else (MIDDLE, code)


def launch_time(side, cycle):
    """Nominal source crossing of the input edge that launches a tile edge of the side."""
    offset = PERIOD / 2 if side == "rise" else 0.0
    return START + EDGE / 2 + offset + cycle * PERIOD


def edge_delays(data, vdd, lost_allowed=False):
    """Launches, arrivals and delays of both tile edges; the buffer inverts."""
    time, line_input, tile = data.time, data["in"], data["tile"]
    if abs(np.interp(START, time, tile) - vdd) > vdd / 10:
        raise ValueError("the tile is not high at the first reference edge")
    edges = {}
    for side, launch in (("rise", "fall"), ("fall", "rise")):
        launches = measure.crossings(time, line_input, vdd / 2, launch, "line input")
        arrivals = measure.crossings(time, tile, vdd / 2, side, "tile")
        delays = paired_delays(launches, arrivals[arrivals > START], PERIOD)
        lost = lost_edges(launches, delays)
        if lost.size and not lost_allowed:
            raise ValueError(f"tile {side} edge lost after the launch near {lost[0] / PS:.1f} ps")
        edges[side] = {"launches": launches, "arrivals": launches[:delays.size] + delays, "delays": delays}
    return edges


def tile_pulse(time, tile, opposite, arrival, side):
    """Level the tile leaves and level it reaches at an edge, and the width of the pulse it begins.

    The levels are the far rails of the pulse before the edge and of the pulse after it, each
    bounded by the tile edges of the other polarity.
    """
    before, after = opposite[opposite < arrival], opposite[opposite > arrival]
    begin = before[-1] if before.size else time[0]
    end = after[0] if after.size else time[-1]
    at_edge = [np.interp(arrival, time, tile)]
    left = np.concatenate([tile[(time >= begin) & (time <= arrival)], at_edge])
    right = np.concatenate([at_edge, tile[(time >= arrival) & (time <= end)]])
    if side == "rise":
        return float(left.min()), float(right.max()), float(end - arrival)
    return float(left.max()), float(right.min()), float(end - arrival)


def collapse_of(side, code, left, reached, width, vdd):
    """How the tile clock collapsed at a code, or None when the edge is whole."""
    low, high = (left, reached) if side == "rise" else (reached, left)
    if low > SWING * vdd or high < (1 - SWING) * vdd:
        return {"side": side, "code": code, "kind": "swing", "left": left, "reached": reached}
    if width < NARROWEST:
        return {"side": side, "code": code, "kind": "width", "width": width}
    return None


def longest_delay(corner, netlist):
    top = CODES - 1
    stop = START + PROBE * PERIOD
    data = run_transient(corner, "probe", netlist, [(0.0, top, top)], stop)
    edges = edge_delays(data, CORNERS[corner]["vdd"])
    return max(float(edges[side]["delays"][-1]) for side in SIDES)


# ------------------------------------------------------------------------------
# Every-code delay
# ------------------------------------------------------------------------------

def sweep_schedule(window):
    """Rise codes 0 to 127 with fall at 64, then the reverse, one window a code."""
    changes, windows, cycle = [], [], WARMUP
    for side in SIDES:
        for code in range(CODES):
            launch = launch_time(side, cycle)
            changes.append((launch - SETTLE, *codes_for(side, code)))
            windows.append({"side": side, "code": code, "launch": launch})
            cycle += window
        cycle += 1
    changes[0] = (0.0, *changes[0][1:])
    stop = changes[-1][0] + window * PERIOD
    ends = [change[0] for change in changes[1:]] + [stop]
    for entry, end in zip(windows, ends):
        entry["end"] = end
    return changes, windows, stop


def sweep_delays(edges, windows, time, tile, vdd):
    """Delay of the measured edge of each window, or the way the tile clock collapsed there."""
    delays = {side: np.full(CODES, np.nan) for side in SIDES}
    opposite = {"rise": measure.crossings(time, tile, vdd / 2, "fall", "tile"),
                "fall": measure.crossings(time, tile, vdd / 2, "rise", "tile")}
    collapsed, slack = [], math.inf
    for entry in windows:
        side, code = entry["side"], entry["code"]
        found = edges[side]
        index = nearest_edge(found["launches"], entry["launch"], PERIOD)
        if index >= found["delays"].size or math.isnan(found["delays"][index]):
            collapsed.append({"side": side, "code": code, "kind": "edge"})
            continue

        arrival = found["arrivals"][index]
        failure = collapse_of(side, code, *tile_pulse(time, tile, opposite[side], arrival, side), vdd)
        if failure:
            collapsed.append(failure)
            continue
        if arrival > entry["end"]:
            raise ValueError(f"{side} code {code}: the measured tile edge arrives after the next code change")
        delays[side][code] = found["delays"][index]
        slack = min(slack, entry["end"] - arrival)
    return delays, collapsed, slack


def every_code(corner, netlist, window):
    changes, windows, stop = sweep_schedule(window)
    data = run_transient(corner, "every_code", netlist, changes, stop)
    vdd = CORNERS[corner]["vdd"]
    delays, collapsed, slack = sweep_delays(edge_delays(data, vdd, lost_allowed=True), windows,
                                            data.time, data["tile"], vdd)

    # A tile edge paired with the wrong launch shows as a step of about a period.
    for side in SIDES:
        jumps = np.flatnonzero(np.abs(np.diff(delays[side])) > PERIOD / 4)
        if jumps.size:
            raise ValueError(f"{side} delay jumps by {np.diff(delays[side])[jumps[0]] / PS:+.1f} ps at "
                             f"{jumps[0]}/{jumps[0] + 1}; tile edges paired with the wrong launch")

    def cell(value):
        return "" if math.isnan(value) else f"{value / PS:.4f}"

    rows = [f"{code},{cell(delays['rise'][code])},{cell(delays['fall'][code])}" for code in range(CODES)]
    (RUNS / corner / "every_code.csv").write_text("\n".join(["code,rise_ps,fall_ps", *rows, ""]))
    figures = {side: step_figures(delays[side], [entry["code"] for entry in collapsed if entry["side"] == side])
               for side in SIDES}
    return {"delays": delays, "collapsed": collapsed, "slack": slack, "window": window, "figures": figures}


# ------------------------------------------------------------------------------
# Code steps at ten instants
# ------------------------------------------------------------------------------

def step_schedule(window):
    """Each boundary crossed up and down at every instant, one window a change."""
    changes, events, cycle = [(0.0, *codes_for(SIDES[0], BOUNDARIES[0]))], [], WARMUP
    for side in SIDES:
        for boundary in BOUNDARIES:
            wanted = codes_for(side, boundary)
            if changes[-1][1:] != wanted:
                changes.append((START + cycle * PERIOD, *wanted))
                cycle += window
            for instant in range(INSTANTS):
                for old, new in ((boundary, boundary + 1), (boundary + 1, boundary)):
                    moment = START + cycle * PERIOD + instant * PERIOD / INSTANTS
                    changes.append((moment, *codes_for(side, new)))
                    events.append({"side": side, "boundary": boundary, "instant": instant,
                                   "old": old, "new": new, "time": moment})
                    cycle += window
            cycle += 1
    stop = START + cycle * PERIOD
    times = [change[0] for change in changes] + [stop]
    for event in events:
        event["end"] = times[times.index(event["time"]) + 1]
    return changes, events, stop


def change_errors(edges, events, settled):
    """Edge errors after each change, cycle by cycle, against the settled delays."""
    results = []
    for event in events:
        entry = dict(event)
        for side in SIDES:
            arrivals, launches, delays = (edges[side][key] for key in ("arrivals", "launches", "delays"))
            chosen = np.flatnonzero((arrivals >= event["time"]) & (arrivals < event["end"]))
            if chosen.size == 0:
                raise ValueError(f"no tile {side} edge after the change at {event['time'] / PS:.1f} ps")
            code = event["new"] if side == event["side"] else MIDDLE
            entry[side] = [(float(delays[index] - settled[side][code]),
                            float(launches[index] - event["time"])) for index in chosen]
        results.append(entry)
    return results


def change_figures(results, settled):
    figures = {}
    for side in SIDES:
        first, later, residue, other = [], [], [], []
        for entry in results:
            if entry["side"] != side:
                other += [(error, entry) for error, _ in entry[side]]
                continue
            cycles = entry[side]
            step = abs(settled[side][entry["boundary"] + 1] - settled[side][entry["boundary"]])
            first.append((cycles[0][0], entry))
            later += [(error, entry, number, step)
                      for number, (error, _) in enumerate(cycles[1:], start=2)]
            residue += [(error, entry) for error, launch in cycles if launch >= SETTLE]
        if not later or not residue:
            raise ValueError(f"{side}: the windows leave no second cycle or no settled edge")
        figures[side] = {"first": worst(first), "later": worst(later),
                         "later_met": all(abs(error) <= step for error, _, _, step in later),
                         "residue": worst(residue), "other": worst(other)}
    return figures


def code_steps(corner, netlist, window, settled):
    needed = sorted({MIDDLE, *(code for boundary in BOUNDARIES for code in (boundary, boundary + 1))})
    for side in SIDES:
        missing = [code for code in needed if math.isnan(settled[side][code])]
        if missing:
            raise ValueError(f"no settled {side} delay at collapsed codes {code_ranges(missing)}")
    changes, events, stop = step_schedule(window)
    data = run_transient(corner, "code_steps", netlist, changes, stop)
    results = change_errors(edge_delays(data, CORNERS[corner]["vdd"]), events, settled)
    return {"events": len(events), "figures": change_figures(results, settled)}


# ------------------------------------------------------------------------------
# DAC DC mismatch
# ------------------------------------------------------------------------------

PROBES = {"nrise": ("nmos_lvt", "0"), "prise": ("pmos_lvt", "vdd"),
          "nfall": ("nmos_lvt", "0"), "pfall": ("pmos_lvt", "vdd")}


def mismatch_codes():
    return sorted({code for boundary in BIT_STEPS for code in (boundary, boundary + 1)})


def draws(devices, seed):
    return np.random.default_rng(seed).normal(0.0, SIGMA_VT, len(devices))


def junction(fins):
    return (f"asej={{{fins}*sd_area}} adej={{{fins}*sd_area}} "
            f"psej={{{fins}*sd_perim}} pdej={{{fins}*sd_perim}}")


def dwell_changes(codes):
    return [(index * DWELL, code, code) for index, code in enumerate(codes)]


def check_deck(corner):
    """One nominal device of each type, without and with one sigma of DELVTRAND."""
    devices = [("n", "nmos_lvt", "0"), ("p", "pmos_lvt", "vdd")]
    control = ["set filetype=binary", "op", "write check.raw i(vcheck_n) i(vcheck_p)", "set appendwrite",
               *[f"alter @ncheck_{kind}[delvtrand]={SIGMA_VT:g}" for kind, _, _ in devices],
               "op", "write check.raw i(vcheck_n) i(vcheck_p)"]
    return "\n".join([
        header(corner, f"fine_line_records DELVTRAND check at {corner}", stages=False),
        "Vgate    gate 0  {vdd/2}",
        *[f"Ncheck_{kind}  drain_{kind} gate {rail} {rail} {model} nfin={PROBE_FINS} {junction(PROBE_FINS)}"
          for kind, model, rail in devices],
        *[f"Vcheck_{kind}  drain_{kind} 0 {{vdd/2}}" for kind, _, _ in devices],
        ".control", *control, ".endc", ".end", ""])


def mismatch_deck(corner, netlist, codes, seeds, waves):
    """Bias nodes and stage probe currents at the end of each code's dwell, once a seed."""
    changes = dwell_changes(codes)
    stop = len(codes) * DWELL
    saved = " ".join([*(f"v(xfine.bias_{name})" for name in PROBES),
                      *(f"i(vprobe_{name})" for name in PROBES)])
    control = ["set filetype=binary", "set appendwrite", f"save {saved}"]
    for seed in seeds:
        if seed is not None:
            control += [f"alter @n.xfine.{device.lower()}[delvtrand]={value:.6g}"
                        for device, value in zip(netlist["devices"], draws(netlist["devices"], seed))]
        control += [f"tran {ps(CODE_EDGE)} {ps(stop)} 0 {ps(DC_MAXSTEP)} uic", f"write {waves} {saved}"]
    return "\n".join([
        header(corner, f"fine_line_records mismatch at {corner}", stages=False),
        "Vin      in   0  0",
        line_instance(netlist),
        "",
        code_sources(changes),
        "",
        "* stage current probes",
        *[f"Nprobe_{name}  probe_{name} xfine.bias_{name} {rail} {rail} {model} nfin={PROBE_FINS} "
          f"{junction(PROBE_FINS)}" for name, (model, rail) in PROBES.items()],
        *[f"Vprobe_{name}  probe_{name} 0 {{vdd/2}}" for name in PROBES],
        "",
        "* ngspice's operating point of the DAC fails at ff at some codes and seeds, so",
        "* each code settles in a transient instead. Gear keeps the long steps of a",
        "* settled DAC from ringing as the trapezoidal rule does.",
        ".options method=gear",
        ".control", *control, ".endc", ".end", ""])


def dwell_ends(plot, codes, names):
    """Values at the end of each dwell, checked to have settled over its last quarter."""
    time = plot.time
    if time[-1] < len(codes) * DWELL * (1 - 1e-9):
        raise ValueError(f"settling run stopped at {time[-1]:.4g} s")
    ends = np.arange(1, len(codes) + 1) * DWELL - CODE_EDGE
    table = np.column_stack([np.interp(ends, time, plot[name]) for name in names])
    before = np.column_stack([np.interp(ends - DWELL / 4, time, plot[name]) for name in names])
    drift = np.abs(table - before) / np.maximum(np.abs(table), 1e-30)
    if np.max(drift) > SETTLED:
        row, column = np.unravel_index(np.argmax(drift), drift.shape)
        raise ValueError(f"{names[column]} still moves by {drift[row, column]:.1e} at code {codes[row]}")
    return table


def operating_points(path, names, count):
    plots = raw.read_raw_plots(path)
    if len(plots) != count:
        raise ValueError(f"{path.name}: {len(plots)} operating points, expected {count}")
    return np.array([[float(plot[name][0]) for name in names] for plot in plots])


def reciprocal_sum(table, side):
    """Sum of the reciprocal pull-down and pull-up stage currents of one code."""
    return 1.0 / np.abs(table[f"n{side}"]) + 1.0 / np.abs(table[f"p{side}"])


def delay_fit(delays, sums):
    """Delay as offset plus scale times the summed reciprocal stage currents."""
    delays, sums = _series(delays, "delays"), _series(sums, "sums", len(delays))
    matrix = np.column_stack([np.ones_like(sums), sums])
    solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    if solution[1] <= 0:
        raise ValueError("delay does not grow with the reciprocal stage current")
    rms = float(np.sqrt(np.mean((matrix @ solution - delays) ** 2)))
    return float(solution[0]), float(solution[1]), rms


def probe_currents(corner, netlist, name, codes, seeds):
    folder = folder_for(corner)
    waves = folder / f"{name}.raw"
    run_batch(corner, name, mismatch_deck(corner, netlist, codes, seeds, waves.name), [waves.name])
    plots = raw.read_raw_plots(waves)
    if len(plots) != len(seeds):
        raise ValueError(f"{waves.name}: {len(plots)} settling runs, expected {len(seeds)}")
    names = [f"i(vprobe_{probe})" for probe in PROBES]
    tables = np.array([dwell_ends(plot, codes, names) for plot in plots])
    return {probe: tables[:, :, column] for column, probe in enumerate(PROBES)}


def dac_mismatch(corner, netlist, delays):
    check = operating_points(run_batch(corner, "check", check_deck(corner), ["check.raw"])[0],
                             ["i(vcheck_n)", "i(vcheck_p)"], 2)
    gains = np.abs(check[1]) / np.abs(check[0]) - 1
    if np.any(np.abs(gains) < CHECK_GAIN):
        raise ValueError(f"DELVTRAND of {SIGMA_VT * 1e3:g} mV moves the probe currents by only "
                         f"{gains[0]:+.2%} and {gains[1]:+.2%}")

    codes = mismatch_codes()
    nominal = {probe: values[0] for probe, values in
               probe_currents(corner, netlist, "mismatch_nominal", list(range(CODES)), [None]).items()}
    seeds = probe_currents(corner, netlist, "mismatch_seeds", codes, list(SEEDS))
    moved = max(float(np.max(np.abs(seeds[probe] / nominal[probe][codes] - 1))) for probe in PROBES)
    if moved < 1e-4:
        raise ValueError("the seeds leave the stage currents where they are without mismatch")

    figures = {"gains": [float(gain) for gain in gains]}
    for side in SIDES:
        nominal_sums = reciprocal_sum(nominal, side)
        fitted = np.isfinite(delays[side])
        offset, scale, rms = delay_fit(delays[side][fitted], nominal_sums[fitted])
        sums = reciprocal_sum(seeds, side)
        rows = []
        for boundary in BIT_STEPS:
            steps = scale * (sums[:, codes.index(boundary + 1)] - sums[:, codes.index(boundary)])
            rows.append({"boundary": boundary,
                         "nominal": float(scale * (nominal_sums[boundary + 1] - nominal_sums[boundary])),
                         "transient": float(delays[side][boundary + 1] - delays[side][boundary]),
                         "smallest": float(steps.min()), "smallest_seed": SEEDS[int(steps.argmin())],
                         "largest": float(steps.max()), "negative": int(np.sum(steps < 0))})
        figures[side] = {"scale": scale, "offset": offset, "rms": rms, "rows": rows,
                         "fitted": [int(code) for code in np.flatnonzero(fitted)],
                         "worst": min(rows, key=lambda row: row["smallest"])}
    return figures


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

PARTS = {"probe":      "longest-delay probe",
         "every_code": "every-code delay",
         "code_steps": "code steps",
         "mismatch":   "DAC mismatch"}


def record_corner(corner):
    """Run the parts in order and keep what each measured; a part that fails stops those after it."""
    result = {"corner": corner, "cpu": {}, "failures": {}, "devices": None,
              "longest": None, "sweep": None, "steps": None, "mismatch": None}

    def attempt(part, work):
        blocked = [PARTS[earlier] for earlier in result["failures"] if earlier in ("probe", "every_code")]
        if blocked:
            result["failures"][part] = f"not run, because the {blocked[0]} did not complete"
            return None
        begun = cpu_seconds()
        try:
            return work()
        except Exception as error:  # every failure goes into the record
            result["failures"][part] = f"{type(error).__name__}: {error}"
            print(f"{corner}: {PARTS[part]} failed: {error}", flush=True)
            return None
        finally:
            result["cpu"][part] = cpu_seconds() - begun

    def probe():
        netlist = line_netlist()
        result["devices"] = len(netlist["devices"])
        return netlist, longest_delay(corner, netlist)

    netlist, result["longest"] = attempt("probe", probe) or (None, None)
    window = None
    if result["longest"] is not None:
        window = math.ceil((result["longest"] + SETTLE + MARGIN) / PERIOD)
        print(f"{corner}: longest delay {result['longest'] / PS:.1f} ps, {window} cycles a window", flush=True)

    result["sweep"] = attempt("every_code", lambda: every_code(corner, netlist, window))
    if result["sweep"]:
        print(f"{corner}: every-code delay done, {len(result['sweep']['collapsed'])} codes collapsed",
              flush=True)
    result["steps"] = attempt("code_steps",
                              lambda: code_steps(corner, netlist, window, result["sweep"]["delays"]))
    result["mismatch"] = attempt("mismatch",
                                 lambda: dac_mismatch(corner, netlist, result["sweep"]["delays"]))
    print(f"{corner}: done in {sum(result['cpu'].values()):.0f} s of CPU", flush=True)
    return result


def shortfalls(result):
    """Plain sentences on what did not complete at a corner."""
    corner, lines = result["corner"], []
    if result["sweep"]:
        for side in SIDES:
            codes = [entry["code"] for entry in result["sweep"]["collapsed"] if entry["side"] == side]
            if codes:
                lines.append(f"At {corner} the tile clock collapsed at {len(codes)} {side} "
                             f"code{'s' if len(codes) > 1 else ''} ({code_ranges(codes)}).")
    for part, message in result["failures"].items():
        lines.append(f"At {corner} the {PARTS[part]} did not complete ({message}).")
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

NOT_RUN = "not run"


def step_text(step):
    code, value = step
    return f"{value / PS:.2f} ps at {code - 1}/{code}"


def negative_text(negative):
    if not negative:
        return "none"
    return ", ".join(f"{code - 1}/{code} {value / PS:+.3f} ps" for code, value in negative)


def change_text(entry):
    error, event = entry[0], entry[1]
    where = f"{event['old']} to {event['new']} at {event['instant'] * PERIOD / INSTANTS / PS:.0f} ps"
    if len(entry) > 2:
        where = f"cycle {entry[2]}, {where}"
    return f"{error / PS:+.2f} ps ({where})"


def collapse_text(entry):
    if entry["kind"] == "edge":
        return "no tile edge"
    if entry["kind"] == "swing":
        return f"edge from {entry['left']:.3f} V reaches only {entry['reached']:.3f} V"
    pulse = "high" if entry["side"] == "rise" else "low"
    return f"{pulse} pulse of {entry['width'] / PS:.1f} ps"


def delay_text(delays, code):
    return "collapsed" if math.isnan(delays[code]) else f"{delays[code] / PS:.2f}"


def met(flag):
    return "met" if flag else "missed"


def report(result):
    corner, sweep, steps, mismatch = (result[key] for key in ("corner", "sweep", "steps", "mismatch"))
    lines = []
    if sweep:
        lines.append(f"{corner}: every-code delay (schematic), {sweep['window']} cycles a code, "
                     f"least slack {sweep['slack'] / PS:.1f} ps")
        for side in SIDES:
            figures, delays = sweep["figures"][side], sweep["delays"][side]
            lines += [f"  {side}: over codes {code_ranges(figures['codes'])}, "
                      f"{delays[figures['codes'][0]] / PS:.2f} to {delays[figures['codes'][-1]] / PS:.2f} ps, "
                      f"largest step {step_text(figures['largest'])}, smallest {step_text(figures['smallest'])}, "
                      f"ratio {figures['ratio']:.2f}, target {met(figures['met'])}",
                      f"        negative steps: {negative_text(figures['negative'])}",
                      f"        collapsed: {code_ranges(figures['collapsed'])}"]
        for entry in sweep["collapsed"]:
            lines.append(f"  collapsed {entry['side']} code {entry['code']}: {collapse_text(entry)}")
    if steps:
        lines.append(f"{corner}: code steps at {INSTANTS} instants (schematic), {steps['events']} changes")
        for side in SIDES:
            figures = steps["figures"][side]
            lines += [f"  {side}: first cycle {change_text(figures['first'])}",
                      f"        from the second cycle on {change_text(figures['later'])}, "
                      f"target {met(figures['later_met'])}",
                      f"        launched {SETTLE / PS:.0f} ps or more after a change "
                      f"{change_text(figures['residue'])}",
                      f"        moved by the other code's changes {change_text(figures['other'])}"]
    if mismatch:
        gains = mismatch["gains"]
        lines.append(f"{corner}: DAC DC mismatch (schematic, converted to delay), {len(SEEDS)} seeds of "
                     f"{SIGMA_VT * 1e3:g} mV, DELVTRAND check {gains[0]:+.1%} n and {gains[1]:+.1%} p")
        for side in SIDES:
            figures = mismatch[side]
            worst_row = figures["worst"]
            lines.append(f"  {side}: worst step {worst_row['smallest'] / PS:+.2f} ps at {worst_row['boundary']}/"
                         f"{worst_row['boundary'] + 1} (seed {worst_row['smallest_seed']}), "
                         f"{sum(row['negative'] for row in figures['rows'])} negative, "
                         f"fit rms {figures['rms'] / PS:.2f} ps over codes {code_ranges(figures['fitted'])}")
    lines += [f"{corner}: {line}" for line in shortfalls(result)]
    cpu = result["cpu"]
    lines.append(f"{corner}: CPU " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items())
                 + f", total {sum(cpu.values()):.0f} s")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def sweep_rows(sweep):
    figures = sweep["figures"]

    def both(pick):
        return [pick(side) for side in SIDES]

    return [
        ["Delay at code 0 (ps)", *both(lambda side: delay_text(sweep["delays"][side], 0)), "", "schematic"],
        ["Delay at code 127 (ps)", *both(lambda side: delay_text(sweep["delays"][side], CODES - 1)), "",
         "schematic"],
        ["Collapsed codes", *both(lambda side: code_ranges(figures[side]["collapsed"])), "none", "schematic"],
        ["Codes with edges, over which the steps are taken",
         *both(lambda side: code_ranges(figures[side]["codes"])), "0 to 127", "schematic"],
        ["Largest step", *both(lambda side: step_text(figures[side]["largest"])), "at most 1.0 ps", "schematic"],
        ["Smallest step", *both(lambda side: step_text(figures[side]["smallest"])), "", "schematic"],
        ["Largest over smallest step", *both(lambda side: f"{figures[side]['ratio']:.2f}"), "at most 2",
         "schematic"],
        ["Negative steps", *both(lambda side: negative_text(figures[side]["negative"])), "none", "schematic"],
        ["Step target", *both(lambda side: met(figures[side]["met"])), "", "schematic"],
    ]


def change_rows(steps):
    changes = steps["figures"]

    def both(pick):
        return [pick(side) for side in SIDES]

    return [
        ["Worst edge error, first cycle after a change",
         *both(lambda side: change_text(changes[side]["first"])), "", "schematic"],
        ["Worst edge error from the second cycle on",
         *both(lambda side: change_text(changes[side]["later"])), "one fine step", "schematic"],
        ["Edge error target from the second cycle on",
         *both(lambda side: met(changes[side]["later_met"])), "", "schematic"],
        [f"Worst edge error, edges launched {SETTLE / PS:.0f} ps or more after a change",
         *both(lambda side: change_text(changes[side]["residue"])), "", "schematic"],
        ["Worst move of the edge at a change of the other code",
         *both(lambda side: change_text(changes[side]["other"])), "", "schematic"],
    ]


def mismatch_rows(mismatch):
    def both(pick):
        return [pick(side) for side in SIDES]

    rows = []
    for index, boundary in enumerate(BIT_STEPS):
        rows.append([f"DC mismatch step at {boundary}/{boundary + 1}, smallest and largest of "
                     f"{len(SEEDS)} seeds (ps)",
                     *both(lambda side: "{:.2f} and {:.2f}".format(mismatch[side]["rows"][index]["smallest"] / PS,
                                                                  mismatch[side]["rows"][index]["largest"] / PS)),
                     "above 0", "schematic, DC"])
    rows += [
        ["Worst DC mismatch step (ps)",
         *both(lambda side: "{:+.2f} at {}/{}, seed {}".format(
             mismatch[side]["worst"]["smallest"] / PS, mismatch[side]["worst"]["boundary"],
             mismatch[side]["worst"]["boundary"] + 1, mismatch[side]["worst"]["smallest_seed"])),
         "above 0", "schematic, DC"],
        ["Negative DC mismatch steps (seed and boundary pairs)",
         *both(lambda side: str(sum(row["negative"] for row in mismatch[side]["rows"]))), "none",
         "schematic, DC"],
        ["Delay fit to the reciprocal stage currents, rms (ps)",
         *both(lambda side: f"{mismatch[side]['rms'] / PS:.2f}"), "", "schematic"],
        ["Codes in the delay fit", *both(lambda side: code_ranges(mismatch[side]["fitted"])), "", "schematic"],
    ]
    return rows


def cpu_cells(result):
    cells = [f"{result['cpu'][part]:.0f}" if part in result["cpu"] and part not in result["failures"]
             else (f"{result['cpu'][part]:.0f}, failed" if part in result["cpu"] else NOT_RUN)
             for part in ("every_code", "code_steps", "mismatch")]
    return [*cells, f"{sum(result['cpu'].values()):.0f}"]


def corner_section(number, result):
    name = result["corner"]
    settings = CORNERS[name]
    lines = ["", f"## {number} {name}", "",
             f"The {name} corner runs {settings['card']} at {settings['vdd']:.3f} V and {settings['temp']} C "
             f"with cap_scale and res_scale {settings['scale']}."]
    if result["mismatch"]:
        gains = result["mismatch"]["gains"]
        lines[-1] += (f" A DELVTRAND of {SIGMA_VT * 1e3:g} mV moved the probe currents by {gains[0]:+.1%} (n) "
                      f"and {gains[1]:+.1%} (p).")
    for part, message in result["failures"].items():
        lines += ["", f"The {PARTS[part]} did not complete at {name}, so its figures are missing. "
                      f"The script gave this reason.", "", f"    {message}"]

    sweep = result["sweep"]
    if sweep and sweep["collapsed"]:
        lines += ["", f"The tile clock collapsed at {len(sweep['collapsed'])} codes at {name}. These codes "
                      "have no delay, and the step figures below leave them out. The table lists each code "
                      "with what the tile showed at its measured edge.", "",
                  table(["Code swept", "Code", "Tile at the measured edge"],
                        [[entry["side"], entry["code"], collapse_text(entry)] for entry in sweep["collapsed"]])]
    elif sweep:
        lines += ["", f"The tile clock kept a whole edge at every code at {name}."]

    rows = []
    for part, make in (("every_code", sweep_rows), ("code_steps", change_rows), ("mismatch", mismatch_rows)):
        if result[{"every_code": "sweep", "code_steps": "steps", "mismatch": "mismatch"}[part]]:
            rows += make(result[{"every_code": "sweep", "code_steps": "steps", "mismatch": "mismatch"}[part]])
    if rows:
        lines += ["", f"The figures of the parts that ran at {name} follow, for the rise and the fall code.", "",
                  table(["Figure", "Rise", "Fall", "Target", "Source"], rows)]
    return lines


def write_record(results, sums, started):
    by_corner = {result["corner"]: result for result in results}
    missing = [line for name in CORNERS for line in shortfalls(by_corner[name])]
    status = (" ".join(["This run did not complete.", *missing]) if missing
              else "Every part ran at tt, ss and ff, and no code collapsed.")
    devices = next((result["devices"] for result in results if result["devices"]), None)
    lines = [
        f"Generated by {SCRIPT} via `{COMMAND}`. {status}",
        "",
        "# Fine line records",
        "",
        "The fine line drives the tile buffer into 40 fF times cap_scale, from a 5.0 GHz reference "
        f"at 50 % duty behind a {SOURCE} ohm source with 15 ps edges. The code bits switch with "
        "10 ps edges, and the code that is not under test is held at 64. Delays run from the line "
        "input to the tile at half the supply. ngspice integrates by the trapezoidal rule with a "
        "1 ps maximum step. Every figure comes from the schematic (transistor-level) simulation.",
        "",
        "## 1 Run",
        "",
        f"The run below started on {started:%Y-%m-%d} at {started:%H:%M} and simulated the circuit files "
        "with these SHA-256 checksums.",
        "",
        table(["File", "SHA-256"], [[f"circuits/{name}", f"`{digest}`"] for name, digest in sums.items()]),
        "",
        "The CPU time of each part, in seconds, is given per corner. The window is the number of "
        "reference cycles that each code holds in the first two parts.",
        "",
        table(["Corner", "Window (cycles)", "Longest delay (ps)", "Every-code delay", "Code steps",
               "DAC mismatch", "Total"],
              [[name,
                by_corner[name]["sweep"]["window"] if by_corner[name]["sweep"] else NOT_RUN,
                f"{by_corner[name]['longest'] / PS:.1f}" if by_corner[name]["longest"] else NOT_RUN,
                *cpu_cells(by_corner[name])] for name in CORNERS]),
        "",
        "## 2 Method",
        "",
        "Each code runs from 0 to 127 in one transient, one window a code. The code changes "
        f"{SETTLE / PS:.0f} ps before the input edge that is measured, and that edge reaches the tile "
        "before the next change. A step is named by the two codes that it joins.",
        "",
        "The tile clock collapses at a code when the measured edge does not reach the tile, when it "
        f"stops more than {SWING:.0%} of the supply short of either rail, or when the pulse that it "
        f"begins is narrower than {NARROWEST / PS:.0f} ps at half the supply, a tenth of the period. The "
        "rail levels are the far levels of the pulses before and after the edge. A collapsed code "
        "has no delay. The step figures are taken only between neighbouring codes that both have "
        "edges, and the step target counts as missed when any code collapsed.",
        "",
        f"For the code steps, each code crosses {', '.join(f'{b}/{b + 1}' for b in BOUNDARIES)} up and "
        f"down at {INSTANTS} instants, every {PERIOD / INSTANTS / PS:.0f} ps from the start of a rising "
        "reference edge. Each tile edge that arrives before the next change is compared with the "
        "settled delay of the new code from the every-code run. Cycle 1 is the first tile edge after "
        "the change. The line holds more than one edge at a time, so the first cycles carry part of "
        "the old delay as well as any transient of the DAC. The target is one fine step, the settled "
        "step at that boundary.",
        "",
        f"For the DAC mismatch, every device of the DACs, their steering and the reference "
        f"({devices if devices else 'all the'} BSIM-CMG instances) gets DELVTRAND from a normal draw of "
        f"{SIGMA_VT * 1e3:g} mV sigma, for seeds {SEEDS[0]} to {SEEDS[-1]}. ASAP7 has no mismatch "
        "models, so a check at each corner first shows that DELVTRAND moves the current of a probe "
        "device. The stages are left out, because at DC they load the bias nodes only through gate "
        "leakage. ngspice fails to find the operating point of the DACs at ff for some codes, so each "
        f"code settles for {DWELL * 1e9:g} ns in a transient by Gear's method instead. Nominal 2-fin "
        "starving devices with their gates on the four stage bias nodes and their drains at half the "
        "supply give the stage currents. The delay is taken as an offset plus a scale times the sum of "
        "the reciprocal pull-down and pull-up currents. The offset and the scale are fitted to the "
        "every-code delays against the nominal currents at the codes with edges, and the rms of that "
        "fit is listed. A step of a seed is the scale times the change of that sum across the boundary.",
    ]
    for number, name in enumerate(CORNERS, start=3):
        lines += corner_section(number, by_corner[name])
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    return missing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Record the fine line's steps, code changes and "
                                                 "DAC mismatch at tt, ss and ff.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    arguments = parser.parse_args()
    corners = list(dict.fromkeys(arguments.corners))

    sums = checksums()
    started = datetime.datetime.now()
    with ProcessPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(record_corner, corners))
    if checksums() != sums:
        sys.exit("a circuit file changed during the runs; run again")

    for result in results:
        print(report(result))
    print(f"CPU over the corners: {sum(sum(result['cpu'].values()) for result in results):.0f} s")
    missing = [line for result in results for line in shortfalls(result)]
    if corners == list(CORNERS):
        write_record(results, sums, started)
        print(f"wrote {RECORD.relative_to(ROOT)}")
    else:
        print(f"record not written: {RECORD.relative_to(ROOT)} needs tt, ss and ff in one run")
    if missing:
        sys.exit("fine line records incomplete: " + " ".join(missing))


if __name__ == "__main__":
    main()
