#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   lock transient and line tables from a loop run
# ------------------------------------------------------------------------------
"""python3 tools/plots.py RUN_FOLDER [RUN_FOLDER ...] --out doc/plots

Each RUN_FOLDER is one corner of the loop bench, as signoff leaves it
(build/signoff/NAME/spec/loop/CORNER)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from lubin import measure, model, path, raw  # noqa: E402


def cycles(waves, vdd, start):
    table = measure.cycle_table(waves.time, waves["ref"], waves["tile"], vdd, 1 / loop.FREQUENCY,
                                start=loop.measured_from(start))
    return table["cycle"], table["rise_skew"] * 1e12, table["duty_error"]


def lock_transient(folders, out):
    figure, (skew_axis, duty_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for folder in folders:
        corner = folder.name.split("_")[0]
        vdd = json.loads((folder / "line_table.json").read_text())["vdd"]
        transistor = raw.read_raw(folder / "transistor" / "loop.raw")
        behavioural = raw.read_raw(folder / "model" / "model.raw")
        for waves, start, style, label in ((transistor, path.START, "-", "transistors"),
                                           (behavioural, model.START, ":", "model")):
            cycle, skew, duty = cycles(waves, vdd, start)
            line, = skew_axis.plot(cycle, skew, style, linewidth=1, label=f"{corner} {label}")
            duty_axis.plot(cycle, duty, style, linewidth=1, color=line.get_color())
    for axis, limit in ((skew_axis, 4), (duty_axis, 1.5)):
        axis.axhline(limit, color="grey", linewidth=0.5)
        axis.axhline(-limit, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    skew_axis.set_ylabel("rising skew (ps)")
    duty_axis.set_ylabel("duty error (points)")
    duty_axis.set_xlabel("reference cycle")
    skew_axis.legend(fontsize=7, ncol=2)
    skew_axis.set_title("Lock from a preset 20 ps early, 5.0 GHz, 45 % input", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=80)


def line_table(folders, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for folder in folders:
        corner = folder.name.split("_")[0]
        table = json.loads((folder / "line_table.json").read_text())
        middle = [point for point in table["points"] if point["coarse"] == loop.TABLE_COARSE]
        codes = [point["rise"] for point in middle]
        line, = axis.plot(codes, [point["rise_delay_ps"] for point in middle], "o-", label=f"{corner} tile rise")
        axis.plot(codes, [point["fall_delay_ps"] for point in middle], "s--", color=line.get_color(),
                  label=f"{corner} tile fall")
    axis.set_xlabel(f"fine code (rise and fall together), coarse code {loop.TABLE_COARSE}")
    axis.set_ylabel("delay from ref pin (ps)")
    axis.set_title("Open-loop delay of the analog top, transistors, 5.0 GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "fine_tuning.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    missing = [str(folder) for folder in arguments.folders if not (folder / "line_table.json").is_file()]
    if missing:
        sys.exit(f"not a loop run folder: {', '.join(missing)}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    lock_transient(arguments.folders, arguments.out)
    line_table(arguments.folders, arguments.out)


if __name__ == "__main__":
    main()
