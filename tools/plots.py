#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   lock transient, tuning curves and jitter from bench runs
# ------------------------------------------------------------------------------
"""python3 tools/plots.py [LOOP_FOLDER ...] [--line LINE_FOLDER ...] [--jitter JITTER_FOLDER ...] --out doc/plots

Each folder is one corner of a bench as signoff leaves it (build/signoff/NAME/spec/BENCH/CORNER).
The loop folders draw lock_transient.png, the line folders fine_tuning.png from the fine sweep
(from the loop folders' line tables when no line folder is given), and the jitter folders
jitter_by_source.png."""

import argparse
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from lubin import line, measure, model, path, raw  # noqa: E402

_spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
line_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(line_bench)

DPI = 80
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
JITTER_KINDS = ("thermal_ps", "flicker_ps")


def colour(corner):
    return CORNER_COLOURS.get(corner.split("_")[0], "black")


def bench_figures(folder):
    """name = number lines that the bench printed into its command.log."""
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    figures = {}
    for text in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", text.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def cycles(waves, vdd, start):
    table = measure.cycle_table(waves.time, waves["ref"], waves["tile"], vdd, 1 / loop.FREQUENCY, start=start)
    return table["cycle"], table["rise_skew"] * 1e12, table["duty_error"]


def transistor_start(waves, vdd, folder):
    """Start of the measured cycles as the loop bench took it, from when the preset reached the pins."""
    preset = json.loads((folder / "preset.json").read_text())
    landing = loop.landed_codes(waves, vdd, preset)
    return loop.after_landing(landing)


def lock_transient(folders, out):
    figure, (skew_axis, duty_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for folder in folders:
        corner = folder.name.split("_")[0]
        vdd = json.loads((folder / "line_table.json").read_text())["vdd"]
        transistor = raw.read_raw(folder / "transistor" / "loop.raw")
        behavioural = raw.read_raw(folder / "model" / "model.raw")

        # The plot must start where the bench measured
        start = transistor_start(transistor, vdd, folder)
        cycle, skew, duty = cycles(transistor, vdd, start)
        printed = bench_figures(folder).get("measured_from_cycle")
        if printed is None or int(printed) != int(cycle[0]):
            raise ValueError(f"{folder}: transistor cycles start at {cycle[0]}, "
                             f"the bench measured from {printed}")

        skew_axis.plot(cycle, skew, "-", color=colour(corner), linewidth=1, label=f"{corner} schematic")
        duty_axis.plot(cycle, duty, "-", color=colour(corner), linewidth=1)
        cycle, skew, duty = cycles(behavioural, vdd, loop.measured_from(model.START, folder.name))
        skew_axis.plot(cycle, skew, ":", color=colour(corner), linewidth=1.2, label=f"{corner} model")
        duty_axis.plot(cycle, duty, ":", color=colour(corner), linewidth=1.2)

    for axis, limit in ((skew_axis, 4), (duty_axis, 1.5)):
        axis.axhline(limit, color="grey", linewidth=0.5)
        axis.axhline(-limit, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    skew_axis.set_ylabel("rising skew (ps)")
    duty_axis.set_ylabel("duty error (points)")
    duty_axis.set_xlabel("reference cycle")
    skew_axis.legend(fontsize=7, ncol=3)
    skew_axis.set_title("Lock from a preset 20 ps early, 5.0 GHz, 45 % input\n"
                        "schematic (transistor loop, solid) and model (dotted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def header_vdd(folder):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{folder / 'header.spice'} sets no vdd")
    return float(match.group(1))


def sweep_reference(vdd):
    """The fine sweep's reference, built as benches/line.py builds it."""
    reference = line.Reference(vdd)
    reference.add(line_bench.HIGH, 0.5, line_bench.FINE_FILL + path.FINE_CODES + 2)
    return reference


def fine_sweep_delays(folder):
    """Rise and fall delay (ps) of every fine code from the line bench's fine sweep."""
    vdd = header_vdd(folder)
    reference = sweep_reference(vdd)
    run = folder / "fine_sweep"
    if reference.source() not in (run / "fine_sweep.sp").read_text():
        raise ValueError(f"{run / 'fine_sweep.sp'} holds another reference than benches/line.py builds")

    data = raw.read_raw(run / "fine_sweep.raw")
    printed = bench_figures(folder)
    delays = {}
    for edge in ("rise", "fall"):
        launches = [getattr(reference, edge)(cycle)
                    for cycle in range(line_bench.FINE_FILL, len(reference.cycles))]
        tiles = measure.crossings(data.time, data["tile"], vdd / 2, edge, "tile")
        values = line.launch_delays(launches, tiles, 1 / line_bench.HIGH)[:path.FINE_CODES] * 1e12

        # The decoded curve must give the span and steps that the bench printed
        steps = line.step_figures(values)
        for name, value in (("span", steps["span"]), ("largest_step", steps["largest"]),
                            ("smallest_step", steps["smallest"])):
            key = f"fine_{edge}_{name}_ps"
            if key not in printed or f"{value:.4g}" != printed[key]:
                raise ValueError(f"{folder}: decoded {key} {value:.4g}, the bench printed {printed.get(key)}")
        delays[edge] = values
    return delays


def fine_tuning(folders, out):
    figure, (delay_axis, step_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                                   gridspec_kw={"height_ratios": (2, 1)})
    codes = np.arange(path.FINE_CODES)
    for folder in folders:
        corner = folder.name.split("_")[0]
        delays = fine_sweep_delays(folder)
        for edge, style in (("rise", "-"), ("fall", "--")):
            delay_axis.plot(codes, delays[edge], style, color=colour(corner), linewidth=1,
                            label=f"{corner} tile {edge}")
            step_axis.plot(codes[1:], np.diff(delays[edge]), style, color=colour(corner), linewidth=0.8)
    delay_axis.set_ylabel("delay, ref pin to tile (ps)")
    step_axis.set_ylabel("step in the sweep (ps)")
    step_axis.set_xlabel("fine code (rise and fall codes together)")
    for axis in (delay_axis, step_axis):
        axis.grid(True, linewidth=0.3)
    delay_axis.legend(fontsize=7, ncol=3)
    delay_axis.set_title("Fine tuning, schematic (transistors), line bench fine sweep\n"
                         "coarse code 0, 5.0 GHz, one code a cycle", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "fine_tuning.png", dpi=DPI)
    plt.close(figure)


def line_table(folders, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for folder in folders:
        corner = folder.name.split("_")[0]
        table = json.loads((folder / "line_table.json").read_text())
        middle = [point for point in table["points"] if point["coarse"] == loop.TABLE_COARSE]
        codes = [point["rise"] for point in middle]
        axis.plot(codes, [point["rise_delay_ps"] for point in middle], "o-", color=colour(corner),
                  label=f"{corner} tile rise")
        axis.plot(codes, [point["fall_delay_ps"] for point in middle], "s--", color=colour(corner),
                  label=f"{corner} tile fall")
    axis.set_xlabel(f"fine code (rise and fall codes together), coarse code {loop.TABLE_COARSE}")
    axis.set_ylabel("delay, ref pin to tile (ps)")
    axis.set_title("Fine tuning, schematic (transistors), loop bench line table, 5.0 GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "fine_tuning.png", dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Jitter by source
# ------------------------------------------------------------------------------

def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where} must be a positive number, got {value!r}")
    return float(value)


def read_jitter(folder):
    """jitter.json of one corner, checked; a zero or a gap is an error, never a bar."""
    file = folder / "jitter.json"
    try:
        record = json.loads(file.read_text())
    except OSError as error:
        raise ValueError(f"{file}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{file}: not JSON ({error})") from error
    if not isinstance(record, dict):
        raise ValueError(f"{file}: not a JSON object")
    missing = [key for key in ("corner", "edge", "band_hz", "rj_rms_ps", "groups") if key not in record]
    if missing:
        raise ValueError(f"{file}: missing {', '.join(missing)}")

    if record["corner"] != folder.name:
        raise ValueError(f"{file}: corner {record['corner']!r} in a folder named {folder.name!r}")
    if record["edge"] not in ("rise", "fall"):
        raise ValueError(f"{file}: edge must be rise or fall, got {record['edge']!r}")
    band = record["band_hz"]
    if not isinstance(band, list) or len(band) != 2:
        raise ValueError(f"{file}: band_hz must be [low, high]")
    low, high = (_positive(value, f"{file}: band_hz") for value in band)
    if low >= high:
        raise ValueError(f"{file}: band_hz low {low:g} is not below high {high:g}")
    total = _positive(record["rj_rms_ps"], f"{file}: rj_rms_ps")

    groups = record["groups"]
    if not isinstance(groups, list) or not groups:
        raise ValueError(f"{file}: groups must be a non-empty list")
    values = {}
    for group in groups:
        if not isinstance(group, dict) or not isinstance(group.get("name"), str):
            raise ValueError(f"{file}: every group needs a name")
        name = group["name"]
        if name in values:
            raise ValueError(f"{file}: group {name} appears twice")
        lacking = [key for key in JITTER_KINDS if key not in group]
        if lacking:
            raise ValueError(f"{file}: group {name} is missing {', '.join(lacking)}")
        values[name] = {key: _positive(group[key], f"{file}: {name} {key}") for key in JITTER_KINDS}
    return {"corner": record["corner"], "edge": record["edge"], "band": (low, high), "total": total,
            "groups": values}


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def jitter_by_source(folders, out):
    records = [read_jitter(folder) for folder in folders]

    # Each corner reports its worse edge and its own band, but the groups must line up
    first = records[0]
    for record in records[1:]:
        if list(record["groups"]) != list(first["groups"]):
            raise ValueError(f"groups differ between {first['corner']} and {record['corner']}")

    names = list(first["groups"])
    bars = len(records) * len(JITTER_KINDS)
    height = 0.8 / bars
    figure, axis = plt.subplots(figsize=(6.4, 2.2 + 0.8 * len(names)))
    for index, record in enumerate(records):
        for kind_index, kind in enumerate(JITTER_KINDS):
            offset = (index * len(JITTER_KINDS) + kind_index - (bars - 1) / 2) * height
            axis.barh(np.arange(len(names)) + offset, [record["groups"][name][kind] for name in names],
                      height, color=colour(record["corner"]), alpha=1.0 if kind == "thermal_ps" else 0.45,
                      hatch="" if kind == "thermal_ps" else "///", edgecolor="black", linewidth=0.3)
    axis.set_yticks(np.arange(len(names)), names)
    axis.invert_yaxis()
    axis.set_xlabel("rms jitter in the band (ps)")
    axis.grid(True, axis="x", linewidth=0.3)

    handles = [Patch(color=colour(record["corner"]),
                     label=f"{record['corner']}, tile {record['edge']}, {hertz(record['band'][0])} to "
                           f"{hertz(record['band'][1])}, total {record['total']:.3g} ps")
               for record in records]
    handles += [Patch(facecolor="white", edgecolor="black", label="thermal"),
                Patch(facecolor="white", edgecolor="black", hatch="///", label="flicker")]
    axis.legend(handles=handles, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    axis.set_title("Random jitter by source, estimate from .noise and edge slopes\n"
                   "schematic (transistors), rms in each corner's band, an estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "jitter_by_source.png", dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", type=Path, help="loop bench folders")
    parser.add_argument("--line", nargs="+", type=Path, default=[], help="line bench folders")
    parser.add_argument("--jitter", nargs="+", type=Path, default=[], help="jitter bench folders")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args(argv)
    if not (arguments.folders or arguments.line or arguments.jitter):
        parser.error("give loop folders, --line or --jitter")

    missing = [str(folder) for folder in arguments.folders if not (folder / "line_table.json").is_file()]
    missing += [str(folder) for folder in arguments.line if not (folder / "fine_sweep").is_dir()]
    if missing:
        sys.exit(f"plots: not a loop or line run folder: {', '.join(missing)}")

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.jitter:
            jitter_by_source(arguments.jitter, arguments.out)
        if arguments.folders:
            lock_transient(arguments.folders, arguments.out)
        if arguments.line:
            fine_tuning(arguments.line, arguments.out)
        elif arguments.folders:
            line_table(arguments.folders, arguments.out)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
