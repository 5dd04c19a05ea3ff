#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector_contributions.py   detector offset shift of each mismatched device
# ------------------------------------------------------------------------------
"""Offset shift that each device of detector_clocks and of both sense_flops gives alone.

    python3 tools/detector_contributions.py [--corner ss] [--bench DIR] [--nominal-only]

Every copy of the mismatch bench's deck carries one device at +15 mV and every other
device at 0, beside one copy with no mismatch, and the bench's own bisection finds each
threshold. The table goes to stdout and to build/detector_contributions/CORNER.json.
"""

import argparse
import datetime
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import corner_runs  # noqa: E402
import mismatch  # noqa: E402
from lubin import measure, path  # noqa: E402

COMMAND    = "make detector-contributions"
BUILD      = ROOT / "build" / "detector_contributions"
RESOLUTION = 0.02e-12   # s, bracket width; the bench stops at 0.2 ps
SHIFT      = mismatch.SIGMA_VT

CORNERS = {
    "tt": corner_runs.Corner("tt_0p700v_25c",  "tt", 0.700, 25,  1.0, 1.0, 1.0, "typical"),
    "ss": corner_runs.Corner("ss_0p665v_125c", "ss", 0.665, 125, 1.2, 1.2, 1.0, "slow"),
    "ff": corner_runs.Corner("ff_0p735v_m40c", "ff", 0.735, -40, 0.8, 0.8, 1.0, "fast"),
}

# mismatched cells of one copy, in the bench's order of draws
PARTS = (("detector_clocks", "detector_clocks"), ("sense_flop_rise", "sense_flop"),
         ("sense_flop_fall", "sense_flop"))

# inner nodes of detector_clocks timed in the nominal copy; its outputs are top nodes
STAGES = ("ref_inv", "ref_pass", "tile_inv", "tile_pass", "tile_buf", "tile_pass_b")


# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------

def prepare(key):
    """Header, cell netlist and start-up file as sign-off writes them, in the tool's own folder."""
    settings = CORNERS[key]
    folder = BUILD / settings.name
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(corner_runs.header_text(settings))
    cells.write_text("\n".join(file.read_text() for file in corner_runs.cell_files()))
    os.environ["SPICE_USERINIT_DIR"] = str(corner_runs.spice_init(folder))
    os.environ["OMP_NUM_THREADS"] = "1"
    return path.Corner(settings.name, settings.vdd, header, cells, folder)


# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------

def copies(netlist, nominal_only=False):
    """The copy with no mismatch first, then one copy per device and part."""
    names = {part: mismatch.devices(netlist, cell) for part, cell in PARTS}
    rows = [None]
    if not nominal_only:
        rows += [(part, name) for part, _ in PARTS for name in names[part]]
    return names, rows


def models(netlist, names, rows, shift=SHIFT):
    texts = []
    for index, row in enumerate(rows):
        for part, cell in PARTS:
            shifts = np.zeros(len(names[part]))
            if row is not None and row[0] == part:
                shifts[names[part].index(row[1])] = shift
            texts.append(mismatch.mismatched_copy(netlist, cell, f"{part}_{index}", shifts))
    return "\n\n".join(texts)


# ------------------------------------------------------------------------------
# Path timing of the nominal copy
# ------------------------------------------------------------------------------

def crossing(data, node, direction, after, vdd):
    moments = measure.crossings(data.time, data[node], vdd / 2, direction, node)
    return float(moments[moments > after][0])


def slope(data, node, direction, after, vdd):
    """20 to 80 % transition time of the first edge after a moment."""
    low, high = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
    first = measure.crossings(data.time, data[node], low * vdd, direction, node)
    last = measure.crossings(data.time, data[node], high * vdd, direction, node)
    begin = float(first[first > after][0])
    return float(last[last > begin][0]) - begin


def differential(data, direction, after):
    """Zero crossing of sense less sense_b, where the sense amplifier input changes sign."""
    wave = data["sense0"] - data["sense_b0"]
    moments = measure.crossings(data.time, wave, 0.0, direction, "sense - sense_b")
    return float(moments[moments > after][0])


def path_timing(corner, model_text, loads, lags, thresholds):
    """Stage delays of the nominal copy with the tile at its own thresholds, over two cycles.

    The sense amplifier aperture is the time from the sampling clock's mid-rail crossing to
    the input's sign change at the threshold: the offset plus the tile pair's delay less the
    reference pair's.
    """
    cycles = 2
    skews = {edge: np.full((1, cycles), thresholds[edge]) for edge in mismatch.EDGES}
    text, stop = mismatch.sample_deck(corner, model_text, loads, [0], skews, lags, f"path timing, {corner.name}")
    nodes = ["ref0", "tile0", "clk_rise0", "clk_fall0", "sense0", "sense_b0"] + [f"xclocks0.{node}" for node in STAGES]
    text = text[:text.index(".options method=trap")] + path.transient(stop, mismatch.MAXSTEP, nodes) + "\n.end"
    data = path.run_ngspice(text, corner.folder / "mismatch", "timing", stop)

    vdd, period = corner.vdd, 1 / mismatch.FREQUENCY
    after = mismatch.ref_times(cycles)[0][-1] - period / 4
    ref = {edge: crossing(data, "ref0", edge, after, vdd) for edge in mismatch.EDGES}
    tile = {edge: crossing(data, "tile0", edge, after - 10e-12, vdd) for edge in mismatch.EDGES}
    other = {"rise": "fall", "fall": "rise"}
    result = {}
    for edge in mismatch.EDGES:
        clock = "clk_rise" if edge == "rise" else "clk_fall"
        first = {"reference inverter": ("ref", "ref_inv", other[edge]),
                 "reference pass gate": ("ref", "ref_pass", edge),
                 "tile inverter": ("tile", "tile_inv", other[edge]),
                 "tile pass gate": ("tile", "tile_pass", edge)}
        starts = {"ref": ref[edge], "tile": tile[edge]}
        stages = {name: crossing(data, f"xclocks0.{node}", direction, starts[source] - 5e-12, vdd) - starts[source]
                  for name, (source, node, direction) in first.items()}
        clock_delay = crossing(data, f"{clock}0", "rise", ref[edge] - 5e-12, vdd) - ref[edge]
        tile_delay = differential(data, edge, tile[edge] - 5e-12) - tile[edge]
        result[edge] = {
            "ref_slope_ps": 1e12 * slope(data, "ref0", edge, ref[edge] - period / 4, vdd),
            "tile_slope_ps": 1e12 * slope(data, "tile0", edge, tile[edge] - period / 4, vdd),
            "first_stages_ps": {name: 1e12 * value for name, value in stages.items()},
            "clock_delay_ps": 1e12 * clock_delay,
            "tile_delay_ps": 1e12 * tile_delay,
            "aperture_ps": 1e12 * (thresholds[edge] + tile_delay - clock_delay),
        }
    return result


# ------------------------------------------------------------------------------
# Mismatch bench figures
# ------------------------------------------------------------------------------

def bench_figures(folder, corner):
    """Figures of a signoff sim run of the mismatch bench at the corner, or None."""
    log = Path(folder) / "spec" / "mismatch" / corner / "command.log"
    if not log.is_file():
        return None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def linear_seeds(names, table, nominal):
    """Offsets of the bench's 40 seeds that the shifts predict, in ps, for each edge."""
    counts = [len(names[part]) for part, _ in PARTS]
    predicted = {edge: [] for edge in mismatch.EDGES}
    for seed in mismatch.SEEDS:
        draws = np.split(mismatch.draws(sum(counts), seed), np.cumsum(counts)[:-1])
        for edge in mismatch.EDGES:
            total = nominal[edge]
            for (part, _), values in zip(PARTS, draws):
                total += sum(table[edge][part][name] * value / SHIFT for name, value in zip(names[part], values))
            predicted[edge].append(total)
    return {edge: mismatch.offset_figures(values) for edge, values in predicted.items()}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    lines = [f"corner = {result['corner']}", f"shift_mv = {result['shift_mv']:g}",
             f"resolution_ps = {result['resolution_ps']:g}", f"bisection_runs = {result['bisection_runs']}"]
    for edge in mismatch.EDGES:
        lines.append(f"{edge}_nominal_offset_ps = {result['nominal'][edge]:.3f}")
    for edge, timing in result["timing"].items():
        lines += [f"{edge}_ref_slope_ps = {timing['ref_slope_ps']:.2f}",
                  f"{edge}_tile_slope_ps = {timing['tile_slope_ps']:.2f}"]
        lines += [f"{edge}_{name.replace(' ', '_')}_ps = {value:.2f}"
                  for name, value in timing["first_stages_ps"].items()]
        lines += [f"{edge}_clock_delay_ps = {timing['clock_delay_ps']:.2f}",
                  f"{edge}_tile_delay_ps = {timing['tile_delay_ps']:.2f}",
                  f"{edge}_aperture_ps = {timing['aperture_ps']:.2f}"]
    if not result["shifts"]:
        return "\n".join(lines)

    for edge in mismatch.EDGES:
        rows = sorted(((abs(value), part, name, value) for part, devices in result["shifts"][edge].items()
                       for name, value in devices.items()), reverse=True)
        total = sum(size ** 2 for size, *_ in rows)
        lines += ["", f"{edge} detector, offset shift at +{result['shift_mv']:g} mV (ps)",
                  f"{'part':<18} {'device':<14} {'shift':>8} {'share':>7}"]
        lines += [f"{part:<18} {name:<14} {value:>+8.3f} {100 * size ** 2 / total:>6.1f}%"
                  for size, part, name, value in rows]
        lines.append(f"{edge}_rss_sigma_ps = {result['rss'][edge]:.3f}")
        for part, _ in PARTS:
            lines.append(f"{edge}_rss_{part}_ps = {result['rss_parts'][edge][part]:.3f}")
        linear = result["linear_seeds"][edge]
        lines += [f"{edge}_linear_seeds_mean_ps = {linear['mean']:.3f}",
                  f"{edge}_linear_seeds_sigma_ps = {linear['sigma']:.3f}",
                  f"{edge}_linear_seeds_3sigma_ps = {linear['three_sigma']:.3f}"]
        bench = result["bench"]
        if bench is None:
            lines.append(f"{edge}_bench_sigma_ps = not run (no mismatch bench run at this corner)")
        else:
            lines += [f"{edge}_bench_mean_ps = {bench[f'{edge}_offset_mean_ps']:.3f}",
                      f"{edge}_bench_sigma_ps = {bench[f'{edge}_offset_sigma_ps']:.3f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    parser.add_argument("--bench", default=str(ROOT / "build" / "signoff" / "lubin_edge.sim.mismatch"),
                        help="signoff sim output folder of the mismatch bench, for its 40-seed figures")
    parser.add_argument("--nominal-only", action="store_true", help="the copy with no mismatch and its timing")
    parser.add_argument("--out", help="JSON file; build/detector_contributions/CORNER.json by default")
    arguments = parser.parse_args()

    started = datetime.datetime.now()
    corner = prepare(arguments.corner)
    netlist = corner.netlist.read_text()
    names, rows = copies(netlist, arguments.nominal_only)
    model_text = models(netlist, names, rows)
    loads = mismatch.load_subcircuit(netlist)
    lags = mismatch.buffer_lags(corner, model_text, loads)
    offsets, runs, _ = mismatch.bisect(corner, model_text, loads, lags, count=len(rows), resolution=RESOLUTION)

    nominal = {edge: float(offsets[edge][0]) for edge in mismatch.EDGES}
    result = {"corner": corner.name, "command": COMMAND, "started": f"{started:%Y-%m-%d %H:%M}",
              "shift_mv": SHIFT * 1e3, "resolution_ps": RESOLUTION * 1e12, "bisection_runs": runs,
              "nominal": {edge: 1e12 * value for edge, value in nominal.items()},
              "timing": path_timing(corner, model_text, loads, lags, nominal), "shifts": {}}

    if not arguments.nominal_only:
        shifts = {edge: {part: {} for part, _ in PARTS} for edge in mismatch.EDGES}
        for index, (part, name) in enumerate(rows[1:], start=1):
            for edge in mismatch.EDGES:
                shifts[edge][part][name] = 1e12 * float(offsets[edge][index] - offsets[edge][0])
        result["shifts"] = shifts
        result["rss"] = {edge: float(np.sqrt(sum(value ** 2 for devices in shifts[edge].values()
                                                 for value in devices.values()))) for edge in mismatch.EDGES}
        result["rss_parts"] = {edge: {part: float(np.sqrt(sum(value ** 2 for value in devices.values())))
                                      for part, devices in shifts[edge].items()} for edge in mismatch.EDGES}
        result["linear_seeds"] = linear_seeds(names, shifts, result["nominal"])
        result["bench"] = bench_figures(arguments.bench, corner.name)

    out = Path(arguments.out) if arguments.out else BUILD / f"{arguments.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    print(report(result))


if __name__ == "__main__":
    main()
