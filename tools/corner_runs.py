#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# corner_runs.py   block benches at the crossings and doubled wire loads
# ------------------------------------------------------------------------------
"""Runs the project's benches outside sign-off at corners that sign-off does not hold.

    python3 tools/corner_runs.py crossings  [-j N]
    python3 tools/corner_runs.py wire-loads [-j N]

Each bench runs as it does under sign-off, from a header and a cell netlist written here,
and its figures go into doc/records/crossings.md or doc/records/wire_loads.md. A bench that
fails is recorded as failed, with the last lines of its log, and the script exits non-zero.
"""

import argparse
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = ROOT / "signoff" / "lubin_edge.toml"
LIMITS = ROOT / "signoff" / "lubin_edge.limits.toml"
BUILD  = ROOT / "build" / "corner_runs"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap_scale: float
    res_scale: float
    wire_scale: float
    about: str


CROSSINGS = [
    Corner("ss_0p665v_m40c",        "ss", 0.665, -40, 1.2, 1.2, 1.0, "slow and cold"),
    Corner("ff_0p665v_125c",        "ff", 0.665, 125, 0.8, 0.8, 1.0, "fast and hot at low supply"),
    Corner("ss_0p665v_125c_rc0p8",  "ss", 0.665, 125, 0.8, 0.8, 1.0, "slow transistors, low passives"),
    Corner("ff_0p735v_m40c_rc1p2",  "ff", 0.735, -40, 1.2, 1.2, 1.0, "fast transistors, high passives"),
]

WIRE_LOADS = [
    Corner("ss_0p665v_125c",        "ss", 0.665, 125, 1.2, 1.2, 1.0, "slow corner, wire loads as drawn"),
    Corner("ss_0p665v_125c_wire2",  "ss", 0.665, 125, 1.2, 1.2, 2.0, "slow corner, every wire load doubled"),
]

# block benches: the command, or a job of this script for blocks with no command bench
BENCHES = {
    "line":     "python3 benches/line.py",
    "detector": "python3 tools/corner_runs.py job detector",
    "divider":  "python3 tools/corner_runs.py job divider",
    "loop":     "python3 benches/loop.py",
}
PLANS = {
    "crossings":  (CROSSINGS, ["line", "detector", "divider"]),
    "wire-loads": (WIRE_LOADS, ["line", "detector", "loop"]),
}
RECORDS = {"crossings": ROOT / "doc" / "records" / "crossings.md",
           "wire-loads": ROOT / "doc" / "records" / "wire_loads.md"}


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def header_text(corner):
    """The header that sign-off writes, with the configuration's [spice] options on the seed line."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / f"7nm_{corner.process.upper()}.pm"
    if not models.is_file():
        raise FileNotFoundError(f"model file missing: {models}")
    options = " ".join(["seed=1", tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")]).strip()
    return "\n".join([f"* {corner.name}", f".include {models}", f".option {options}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", f".param cap_scale={corner.cap_scale:g}",
                      f".param res_scale={corner.res_scale:g}", f".param wire_scale={corner.wire_scale:g}",
                      f'.include "{ROOT / "circuits" / "junction.inc"}"', ""])


def cell_files():
    library = tomllib.loads(CONFIG.read_text())["library"]
    pattern = library["schematic"][0]
    files = [ROOT / pattern.format(cell=cell) for cell in library["cells"]]
    for file in files:
        if not file.is_file():
            raise FileNotFoundError(f"cell file missing: {file}")
    return files


def spice_init(folder):
    """A start-up file as sign-off's: one thread, and the kit's BSIM-CMG model."""
    init = folder / "spice"
    init.mkdir(exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                 "set numdgt=10", f"osdi {osdi}", ""]))
    return init


def prepare(corner, bench):
    folder = BUILD / corner.name / bench
    subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header_text(corner))
    (folder / "cells.spice").write_text("\n".join(file.read_text() for file in cell_files()))
    init = spice_init(folder)
    environment = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}",
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(init), PDK="asap7")
    return folder, environment


def figures_of(text):
    """Every `name = number` line of a bench's output; a repeated name keeps its last value."""
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def run_bench(corner, bench):
    folder, environment = prepare(corner, bench)
    circuits = [[str(file), digest] for file, digest in checksums()]
    begun, started = datetime.datetime.now(), time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(BENCHES[bench], shell=True, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                              stderr=log, text=True)
    (folder / "figures.txt").write_text(done.stdout)
    tail = (folder / "run.log").read_text(errors="replace").strip().splitlines()[-3:]
    result = {"corner": corner.name, "bench": bench, "status": done.returncode, "figures": figures_of(done.stdout),
              "seconds": time.monotonic() - started, "tail": tail, "started": f"{begun:%Y-%m-%d %H:%M}",
              "checksums": circuits}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# ------------------------------------------------------------------------------
# Jobs for blocks without a command bench
# ------------------------------------------------------------------------------

def detector_job():
    """Both detector thresholds at 5.0 GHz and 45 % input, as the loop bench takes them."""
    from lubin import path
    corner = path.Corner.from_environment()
    for name, value in path.detector_thresholds(corner, 5.0e9, 0.45).items():
        print(f"{name} = {value:.3f}")


def divider_job():
    """Start-up of the divider from the supply ramp, then its ratio over the last cycles."""
    import numpy as np
    from lubin import measure, path
    corner = path.Corner.from_environment()
    cycles, frequency = 48, 5.0e9
    source, last = path.pulse_train(frequency, 0.45, corner.vdd, cycles)
    stop = last + 1 / frequency
    text = "\n".join(["* divider start-up", path.includes(corner), path.supply(corner.vdd), source,
                      "xdivider ref ctl_clk vdd 0 tspc_div8",
                      "xshift_rise ref 0 ctl_clk " + path.bus("word_rise", 8) + " vdd 0 decision_shift",
                      "xshift_fall ref 0 ctl_clk " + path.bus("word_fall", 8) + " vdd 0 decision_shift",
                      path.transient(stop, 1e-12, ("ref", "ctl_clk")), ".end"])
    data = path.run_ngspice(text, corner.folder / "divider", "divider", stop)
    edges = measure.crossings(data.time, data["ctl_clk"], corner.vdd / 2, "rise", "ctl_clk")
    edges = edges[edges > path.START + 16 / frequency]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} ctl_clk edges after 16 reference cycles")
    ratio = np.diff(edges) * frequency
    print(f"divider_ratio_min = {ratio.min():.3f}")
    print(f"divider_ratio_max = {ratio.max():.3f}")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def limits_by_figure():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", []) + tomllib.loads(CONFIG.read_text()).get("spec", [])
    table = {}
    for row in rows:
        if row.get("stretch"):
            continue
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        table.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max"), " and ".join(parts)))
    return table


def verdict(value, low, high):
    if value != value:
        return "missed"
    return "met" if (low is None or value >= low) and (high is None or value <= high) else "missed"


def checksums():
    files = [ROOT / "circuits" / "junction.inc"] + cell_files() + \
        [ROOT / "circuits" / name for name in ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")]
    return [(file.relative_to(ROOT), hashlib.sha256(file.read_bytes()).hexdigest()) for file in files]


def stored_results(plan):
    """Results of every bench of the plan at every corner, as the last run of each left them."""
    corners, benches = PLANS[plan]
    results = []
    for bench in benches:
        for corner in corners:
            file = BUILD / corner.name / bench / "result.json"
            if not file.is_file():
                raise FileNotFoundError(f"no result of {bench} at {corner.name}: run the plan with --only {bench}")
            results.append(json.loads(file.read_text()))
    return results


def write_record(plan, results):
    corners, benches = PLANS[plan]
    sums = {tuple(map(tuple, result["checksums"])) for result in results}
    if len(sums) != 1:
        raise ValueError("the stored results simulated different circuit files; run the whole plan again")
    limits = limits_by_figure()
    title = "Crossings" if plan == "crossings" else "Doubled wire loads"
    lines = [f"Generated by tools/corner_runs.py via `make {plan}`. Do not edit; run the target again.", "",
             f"# {title}", ""]
    if plan == "crossings":
        lines += ["Each block's shortest bench runs once at the crossings that the specification's ranges allow, "
                  "outside sign-off. The lines, the select and the tile buffer run in the line bench, the detectors "
                  "and decision registers in the detector threshold run of the loop bench, and the divider in a "
                  "start-up run that must divide by 8. Every figure comes from the schematic (transistor-level) "
                  "simulation.", ""]
    else:
        lines += ["Nothing analog is drawn on this kit, so the layout step is this run: the line bench, the detector "
                  "threshold run and the loop bench at the slow corner, once with the wire loads as drawn and once "
                  "with every wire load doubled (wire_scale = 2). Every figure comes from the schematic "
                  "(transistor-level) simulation, except the model figures of the loop bench.", ""]
    first = min(result["started"] for result in results)
    lines += ["## 1 Run", "", f"The runs started on {first} or later and simulated the circuit files with "
              "these SHA-256 checksums.", "", "| File | SHA-256 |", "|---|---|"]
    lines += [f"| {file} | `{digest}` |" for file, digest in sums.pop()]
    lines += ["", "## 2 Corners", "", "The corners below take the kit's process cards at the supply and temperature "
              "given, with the passives scaled as listed.", "",
              "| Corner | Process | Supply (V) | Temperature (C) | cap_scale | res_scale | wire_scale | Case |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {c.name} | {c.process} | {c.vdd:.3f} | {c.temp:g} | {c.cap_scale:g} | {c.res_scale:g} | "
              f"{c.wire_scale:g} | {c.about} |" for c in corners]
    lines += ["", "## 3 Results", ""]
    for bench in benches:
        mine = [result for result in results if result["bench"] == bench]
        for result in mine:
            result["corner"] = next(corner for corner in corners if corner.name == result["corner"])
        names = sorted({name for result in mine for name in result["figures"]})
        lines += [f"### 3.{benches.index(bench) + 1} {bench}", "",
                  f"The {bench} bench gave these figures; a row's limit is shown where the specification or the "
                  "project's configuration sets one.", "",
                  "| Figure | Limit | " + " | ".join(result["corner"].name for result in mine) + " |",
                  "|---|---|" + "---|" * len(mine)]
        for name in names:
            rows = limits.get(f"{bench}.{name}", [])
            limit = "; ".join(f"{row[0]}: {row[3]}" for row in rows)
            cells = []
            for result in mine:
                value = result["figures"].get(name)
                if value is None:
                    cells.append("not printed")
                    continue
                text = f"{value:.4g}"
                if rows and any(verdict(value, row[1], row[2]) == "missed" for row in rows):
                    text += " (missed)"
                cells.append(text)
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        lines += ["| exit status | 0 | " + " | ".join(str(result["status"]) for result in mine) + " |",
                  "| wall time (s) |  | " + " | ".join(f"{result['seconds']:.0f}" for result in mine) + " |", ""]
        for result in mine:
            if result["status"]:
                lines += [f"The {bench} bench failed at {result['corner'].name}. The end of its log reads:", "",
                          "```", *result["tail"], "```", ""]
    RECORDS[plan].parent.mkdir(parents=True, exist_ok=True)
    RECORDS[plan].write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plan", choices=[*PLANS, "job"])
    parser.add_argument("job", nargs="?", choices=["detector", "divider"])
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--only", help="comma-separated benches of the plan to run; the record takes the others "
                                       "from their last stored run")
    arguments = parser.parse_args()
    if arguments.plan == "job":
        {"detector": detector_job, "divider": divider_job}[arguments.job]()
        return 0

    corners, benches = PLANS[arguments.plan]
    chosen = arguments.only.split(",") if arguments.only else benches
    unknown = [bench for bench in chosen if bench not in benches]
    if unknown:
        parser.error(f"not a bench of {arguments.plan}: {', '.join(unknown)}")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(lambda pair: run_bench(*pair), [(c, b) for b in chosen for c in corners]))
    results = stored_results(arguments.plan)
    write_record(arguments.plan, results)
    failed = [f"{r['bench']} at {r['corner'].name}" for r in results if r["status"]]
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    print(f"record written to {RECORDS[arguments.plan].relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
