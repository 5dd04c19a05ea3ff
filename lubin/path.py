# ------------------------------------------------------------------------------
# path.py   transistor decks of the analog top and sparse line tables
# ------------------------------------------------------------------------------
"""Decks around circuits/lubin_edge.sp, run through the sign-off header and netlist."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lubin import deck, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
COARSE_UNITS = 18
FINE_BITS = 7
FINE_CODES = 1 << FINE_BITS
FINE_LINES = FINE_CODES - 1
TILE_LOAD = "{40f*cap_scale}"
START = 200e-12          # s, first reference edge, after the supply ramp
RAMP = 50e-12            # s, supply ramp from zero


# ------------------------------------------------------------------------------
# Corner and files
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise RuntimeError("not started by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def includes(corner):
    """Header, leaf cells and the levels above them, in that order."""
    files = [corner.header, corner.netlist] + [ROOT / "circuits" / name for name in ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")]
    for file in files:
        if not file.is_file():
            raise FileNotFoundError(f"deck input missing: {file}")
    return "\n".join(f'.include "{file}"' for file in files)


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def top_instance():
    # Supply ahead of the code lines: ngspice turns a node that shares its name with a .param
    # (vdd) into that parameter when it stands past about the hundredth node of an X line
    return ("xdll ref tile pol fall_en ctl_clk vdd 0 " + " ".join(
        [bus("coarse", COARSE_UNITS), bus("rise_t", FINE_LINES), bus("fall_t", FINE_LINES),
         bus("word_rise", 8), bus("word_fall", 8)]) + " lubin_edge")


def supply(vdd):
    """Supply ramped from zero, so that every latch powers up into a definite state."""
    return f"vsupply vdd 0 pwl(0 0 {RAMP:.3g} {vdd})"


def thermometer(code):
    if not 0 <= code < COARSE_UNITS:
        raise ValueError(f"coarse code {code} outside 0..{COARSE_UNITS - 1}")
    return [1 if bit < code else 0 for bit in range(COARSE_UNITS)]


def nmos_leg(edge, line):
    """Whether fine line line of edge's code drives an NMOS leg.

    Line k sits on stage k mod 16. The rise code takes the pull-ups of even stages and the
    pull-downs of odd ones, the fall code the other sides.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not 0 <= line < FINE_LINES:
        raise ValueError(f"fine line {line} outside 0..{FINE_LINES - 1}")
    return line % 2 == (1 if edge == "rise" else 0)


def fine_lines(edge, code):
    """Pin levels of one code's 127 lines: bit k is code > k, inverted on the NMOS-leg lines."""
    if not 0 <= code < FINE_CODES:
        raise ValueError(f"fine code {code} outside 0..{FINE_CODES - 1}")
    return [int(code > line) ^ int(nmos_leg(edge, line)) for line in range(FINE_LINES)]


def fine_code(edge, levels):
    """Code that edge's 127 pin levels carry; fails on anything but a thermometer."""
    levels = [int(level) for level in levels]
    if len(levels) != FINE_LINES or any(level not in (0, 1) for level in levels):
        raise ValueError(f"{edge} lines must be {FINE_LINES} levels of 0 or 1")
    bits = [level ^ int(nmos_leg(edge, line)) for line, level in enumerate(levels)]
    code = sum(bits)
    if bits != [1] * code + [0] * (FINE_LINES - code):
        raise ValueError(f"{edge} lines carry no thermometer code")
    return code


def static_codes(vdd, pol, coarse, rise, fall, fall_enable=1):
    """Code pins held by sources, for open-loop decks only."""
    levels = [("pol", pol), ("fall_en", fall_enable)]
    levels += [(f"coarse{bit}", level) for bit, level in enumerate(thermometer(coarse))]
    levels += [(f"rise_t{line}", level) for line, level in enumerate(fine_lines("rise", rise))]
    levels += [(f"fall_t{line}", level) for line, level in enumerate(fine_lines("fall", fall))]
    return "\n".join(f"v{node} {node} 0 {vdd * level:g}" for node, level in levels)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(deck_text, folder, name, stop, usage=None):
    """Run one deck in its folder; see ngspice.run for what fails."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, waves = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    deck.write_text(deck_text.replace("@RAW@", str(waves)))
    return ngspice.run(deck, log, waves, stop, folder, usage=usage)


def transient(stop, step=0.5e-12, saved=("ref", "tile")):
    """Trapezoidal transient from power-up; the latches and TSPC stages have no usable operating point."""
    names = " ".join(f"v({node})" for node in saved)
    return f""".options method=trap
.control
set filetype=binary
save {names}
tran {step:.3g} {stop:.6g} 0 {step:.3g} uic
write @RAW@ {names}
.endc"""


# ------------------------------------------------------------------------------
# Sparse line table
# ------------------------------------------------------------------------------

def edge_delays(data, vdd, pol, period, until=None, cycles=3):
    """Delays of the tile edges behind their launching ref edges over the last cycles, modulo the period.

    Power-up leaves stale latch states in the coarse units beyond the turn-back point, so the first
    few edges take longer paths and only the steady end of the run is used.
    """
    time, ref, tile = data.time, data["ref"], data["tile"]
    launch = {"rise": measure.crossings(time, ref, vdd / 2, "rise" if pol == 0 else "fall"),
              "fall": measure.crossings(time, ref, vdd / 2, "fall" if pol == 0 else "rise")}
    delays = []
    for edge in ("rise", "fall"):
        tile_edges = measure.crossings(time, tile, vdd / 2, edge)
        if until is not None:
            tile_edges = tile_edges[tile_edges <= until]
        if len(tile_edges) < cycles + 1:
            raise ValueError(f"only {len(tile_edges)} tile {edge} edges in the open-loop run")
        last = tile_edges[-cycles:]
        before = [launch[edge][launch[edge] <= moment] for moment in last]
        if any(len(edges) == 0 for edges in before):
            raise ValueError(f"a tile {edge} edge comes before any launching ref edge")
        values = np.array([moment - edges[-1] for moment, edges in zip(last, before)]) % period
        values = values[0] + (values - values[0] + period / 2) % period - period / 2
        if np.ptp(values) > 1e-12:
            raise ValueError(f"open-loop {edge} delay not steady: spread {np.ptp(values) * 1e12:.2f} ps")
        delays.append(float(np.mean(values)) % period)
    return tuple(delays)


def first_delays(data, vdd, pol, after):
    """Delays of the first tile edges behind one isolated launching edge at time after."""
    time, ref, tile = data.time, data["ref"], data["tile"]
    result = []
    for edge, launch_direction in (("rise", "rise" if pol == 0 else "fall"), ("fall", "fall" if pol == 0 else "rise")):
        launch = measure.crossings(time, ref, vdd / 2, launch_direction)
        launch = launch[launch > after]
        tile_edges = measure.crossings(time, tile, vdd / 2, edge)
        if len(launch) == 0:
            raise ValueError("no isolated launching edge in the run")
        tile_edges = tile_edges[tile_edges > launch[0]]
        if len(tile_edges) == 0:
            raise ValueError(f"no tile {edge} edge after the isolated launching edge")
        result.append(float(tile_edges[0] - launch[0]))
    return tuple(result)


def pulse_train(frequency, duty, vdd, cycles, gap=0.0):
    """Clock of cycles periods, then low for gap, then one more pulse, behind the 200 ohm source."""
    period = 1 / frequency
    points, moment = [(0.0, 0.0)], START
    starts = [START + index * period for index in range(cycles)]
    if gap:
        starts.append(starts[-1] + period + gap)
    for begin in starts:
        points += [(begin, 0.0), (begin + deck.REF_EDGE, vdd), (begin + duty * period, vdd),
                   (begin + duty * period + deck.REF_EDGE, 0.0)]
    text = " ".join(f"{moment:.6g} {level:g}" for moment, level in points)
    return f"vref ref_source 0 pwl({text})\nrref ref_source ref {deck.REF_OHMS}", starts[-1]


def unwrap(value, near, period):
    """The value plus whole periods that lies nearest to near."""
    return value + round((near - value) / period) * period


def line_table(corner, frequency, duty, settings, parents, cycles=8, gap=1.0e-9, workers=3, step=1e-12):
    """Open-loop delays of the whole analog top at a few code settings, one short run each.

    Each run measures its delays modulo the period. The first setting also sends one isolated pulse
    after a gap longer than the line, which fixes its whole number of periods. Every other setting
    is unwrapped next to its parent setting, which must lie less than half a period away.
    """
    period = 1 / frequency

    def point(index):
        pol, coarse, rise, fall = settings[index]
        source, last = pulse_train(frequency, duty, corner.vdd, cycles, gap if index == 0 else 0.0)
        stop = last + (gap if index == 0 else period)
        deck = "\n".join([f"* open-loop line point {index}", includes(corner), supply(corner.vdd), source,
                          static_codes(corner.vdd, pol, coarse, rise, fall), top_instance(),
                          f"ctile tile 0 {TILE_LOAD}", transient(stop, step), ".end"])
        data = run_ngspice(deck, corner.folder / "line", f"point{index}", stop)
        steady = edge_delays(data, corner.vdd, pol, period, until=last - period / 2 if index == 0 else stop)
        first = first_delays(data, corner.vdd, pol, last - period / 2) if index == 0 else None
        return steady, first

    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(point, range(len(settings))))

    delays = [None] * len(settings)
    steady, first = runs[0]
    delays[0] = tuple(unwrap(value, near, period) for value, near in zip(steady, first))
    for index in range(1, len(settings)):
        parent = delays[parents[index]]
        if parent is None:
            raise ValueError(f"setting {index} is unwrapped next to setting {parents[index]}, which comes later")
        delays[index] = tuple(unwrap(value, near, period) for value, near in zip(runs[index][0], parent))

    points = [{"pol": pol, "coarse": coarse, "rise": rise, "fall": fall,
               "rise_delay_ps": rise_delay * 1e12, "fall_delay_ps": fall_delay * 1e12}
              for (pol, coarse, rise, fall), (rise_delay, fall_delay) in zip(settings, delays)]
    return {"corner": corner.name, "vdd": corner.vdd, "points": points}



# ------------------------------------------------------------------------------
# Instance count
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Detector threshold
# ------------------------------------------------------------------------------

DETECTOR_SPAN   = 9e-12     # s, tile skews swept, centred on the buffer's own delay
DETECTOR_CYCLES = 30


def tile_load(scale=1.0):
    """Tile load as a capacitor value, scale times 40 fF times cap_scale."""
    if not scale > 0:
        raise ValueError(f"tile load scale {scale} must be positive")
    return TILE_LOAD if scale == 1.0 else f"{{{scale:g}*40f*cap_scale}}"


def detector_deck(corner, frequency, duty, lead, step, cycles=DETECTOR_CYCLES, load=1.0):
    """Detectors as in the analog top, with a tile clock that slides later by step every cycle.

    The tile buffer is driven from an ideal source, so that each detector sees the tile edge that
    the buffer and its load make, load times 40 fF times cap_scale. The buffer inverts, so its
    source idles high. The divider and shift registers stay, because their loads set the detector
    clock edges.
    """
    period = 1 / frequency
    tile_period = period + step
    ref_source, _ = pulse_train(frequency, duty, corner.vdd, cycles)
    tile = (f"vtile_in tile_in 0 pulse({corner.vdd:g} 0 {START - lead:.6g} {deck.REF_EDGE:.3g} "
            f"{deck.REF_EDGE:.3g} {duty * tile_period - deck.REF_EDGE:.6g} {tile_period:.6g})")
    stop = START + (cycles + 1) * period
    return "\n".join([
        f"* detector thresholds, {corner.name}",
        includes(corner),
        supply(corner.vdd),
        ref_source,
        tile,
        "vpol pol 0 0",
        f"vfall_en fall_en 0 {corner.vdd:g}",
        "xselect ref pol line_in vdd 0 ref_select",
        "xdivider ref ctl_clk vdd 0 tspc_div8",
        "xbuffer tile_in tile vdd 0 tile_buffer",
        "xshift_rise clk_rise early_rise ctl_clk " + bus("word_rise", 8) + " vdd 0 decision_shift",
        "xshift_fall clk_rise early_fall ctl_clk " + bus("word_fall", 8) + " vdd 0 decision_shift",
        f"ctile tile 0 {tile_load(load)}",
        "xclocks ref tile clk_rise clk_fall sense sense_b vdd 0 detector_clocks",
        "xdetect_rise clk_rise sense sense_b vdd early_rise late_rise vdd 0 sense_flop",
        "xdetect_fall clk_fall sense sense_b fall_en late_fall early_fall vdd 0 sense_flop",
        transient(stop, 1e-12, ("ref", "tile", "tile_in", "early_rise", "early_fall")),
        ".end",
    ]), stop


def threshold(skews, early):
    """Skew at which a detector turns from early to late, between the two decisions around it."""
    skews, early = np.asarray(skews, float), np.asarray(early, bool)
    order = np.argsort(skews)
    skews, early = skews[order], early[order]
    if early.all() or not early.any():
        raise ValueError(f"the detector never flips between {skews[0] * 1e12:.2f} and {skews[-1] * 1e12:.2f} ps")
    last_early = skews[np.flatnonzero(early)[-1]]
    first_late = skews[np.flatnonzero(~early)[0]]
    if first_late < last_early:
        raise ValueError(f"the detector flips more than once, late at {first_late * 1e12:.2f} ps "
                         f"and early at {last_early * 1e12:.2f} ps")
    return float((last_early + first_late) / 2)


def detector_thresholds(corner, frequency, duty, load=1.0):
    """Tile skews at which the rise and fall detectors flip, in ps, from one sliding run.

    load scales the 40 fF times cap_scale on the tile, and each load other than 1 runs in its own folder.
    """
    period = 1 / frequency
    folder = corner.folder / ("detector" if load == 1.0 else f"detector_{load:g}x")

    # Buffer delay first, so that the slide is centred on the reference edges
    text, stop = detector_deck(corner, frequency, duty, 0.0, 0.0, cycles=4, load=load)
    data = run_ngspice(text, folder, "buffer", stop)
    inputs = measure.crossings(data.time, data["tile_in"], corner.vdd / 2, "fall", "tile input")
    outputs = measure.crossings(data.time, data["tile"], corner.vdd / 2, "rise", "tile clock")
    lag = float(np.median([outputs[outputs > moment][0] - moment for moment in inputs[1:-1]]))

    step = DETECTOR_SPAN / DETECTOR_CYCLES
    text, stop = detector_deck(corner, frequency, duty, lag + DETECTOR_SPAN / 2, step, load=load)
    data = run_ngspice(text, folder, "slide", stop)
    level = corner.vdd / 2
    result = {}
    for edge in ("rise", "fall"):
        refs = measure.crossings(data.time, data["ref"], level, edge, "reference")
        tiles = measure.crossings(data.time, data["tile"], level, edge, "tile clock")
        skews, early = [], []
        for moment in refs[2:-1]:
            nearest = tiles[np.argmin(np.abs(tiles - moment))]
            if abs(nearest - moment) > period / 4:
                continue
            sample = np.searchsorted(data.time, moment + 0.4 * period)
            skews.append(nearest - moment)
            early.append(data[f"early_{edge}"][sample] > level)
        if len(skews) < DETECTOR_CYCLES // 2:
            raise ValueError(f"only {len(skews)} {edge} decisions in the sliding run")
        result[f"detector_{edge}_ps"] = threshold(skews, early) * 1e12
    return result


def device_count(texts, top="lubin_edge"):
    """BSIM-CMG instances under one subcircuit, every instance of a subcircuit counted again."""
    bodies, current = {}, None
    joined = re.sub(r"\n\+", " ", "\n".join(texts))
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "nx":
            bodies[current].append(words)

    def count(name, seen=()):
        if name not in bodies:
            raise ValueError(f"no subcircuit {name} to count")
        if name in seen:
            raise ValueError(f"subcircuit {name} holds itself")
        total = 0
        for words in bodies[name]:
            if words[0][0] in "Nn":
                total += 1
            else:
                model = next(word for word in reversed(words) if "=" not in word).lower()
                total += count(model, (*seen, name))
        return total

    return count(top.lower())
