#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector_records.py   detector thresholds over corners and tile loads
# ------------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corner_runs  # noqa: E402
from lubin import path  # noqa: E402

SCRIPT    = "benches/blocks/detector_records.py"
COMMAND   = "make detector-records"
RUNS      = ROOT / "build" / "records" / "detector"
RECORD    = ROOT / "doc" / "records" / "detector.md"
BSIMCMG   = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
SIMULATED = ("junction.inc", "ref_select.sp", "tile_buffer.sp", "detector_clocks.sp",
             "sense_flop.sp", "decision_shift.sp", "tspc_div8.sp")

CORNERS = {
    "tt": {"name": "tt_0p700v_25c",  "vdd": 0.700, "temp": 25,  "scale": 1.0},
    "ss": {"name": "ss_0p665v_125c", "vdd": 0.665, "temp": 125, "scale": 1.2},
    "ff": {"name": "ff_0p735v_m40c", "vdd": 0.735, "temp": -40, "scale": 0.8},
}

LOADS     = (0.5, 1.0, 1.5)    # of 40 fF times cap_scale
FREQUENCY = 5.0e9
DUTY      = 0.45
LIMIT     = 0.5                # ps, systematic offset of each detector
EDGES     = ("rise", "fall")


# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------

def corner_for(key, load):
    """Header and leaf cells written as tools/corner_runs.py writes them for a bench."""
    settings = CORNERS[key]
    folder = RUNS / f"{key}_{load:g}x"
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / f"header_{key}.sp", folder / f"cells_{key}.sp"
    corner = corner_runs.Corner(settings["name"], key, settings["vdd"], settings["temp"], settings["scale"],
                                settings["scale"], 1.0, "detector records")
    header.write_text(corner_runs.header_text(corner))
    cells.write_text("\n".join(f".include {file}" for file in corner_runs.cell_files()) + "\n")
    return path.Corner(settings["name"], settings["vdd"], header, cells, folder)


def checksums():
    return {name: hashlib.sha256((ROOT / "circuits" / name).read_bytes()).hexdigest() for name in SIMULATED}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def spiceinit():
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {BSIMCMG}", ""]))
    os.environ["SPICE_USERINIT_DIR"] = str(RUNS)
    os.environ["OMP_NUM_THREADS"] = "1"


def record_point(job):
    key, load = job
    begun = cpu_seconds()
    entry = {"corner": key, "load": load, "rise": None, "fall": None, "error": None}
    try:
        corner = corner_for(key, load)
        thresholds = path.detector_thresholds(corner, FREQUENCY, DUTY, load=load)
        entry["rise"] = thresholds["detector_rise_ps"]
        entry["fall"] = thresholds["detector_fall_ps"]
    except Exception as error:  # every failure goes into the record
        entry["error"] = f"{type(error).__name__}: {error}"
    entry["cpu"] = cpu_seconds() - begun
    return entry


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def shortfalls(entries):
    missing = []
    for entry in entries:
        where = f"{entry['corner']} at {entry['load']:g}x load"
        if entry["error"]:
            missing.append(f"{where} did not run ({entry['error']}).")
            continue
        for edge in EDGES:
            if abs(entry[edge]) > LIMIT:
                missing.append(f"The {edge} offset is {entry[edge]:+.2f} ps at {where}.")
    return missing


def ps(value):
    return "not run" if value is None else f"{value:+.2f}"


def write_record(entries, sums, started):
    missing = shortfalls(entries)
    status = (" ".join(["Some figures miss.", *missing]) if missing
              else f"Every offset lies within {LIMIT} ps.")
    rows = []
    for entry in entries:
        worst = None if entry["error"] else max(abs(entry["rise"]), abs(entry["fall"]))
        rows.append([entry["corner"], f"{entry['load']:g}", ps(entry["rise"]), ps(entry["fall"]),
                     "not run" if worst is None else ("met" if worst <= LIMIT else "missed"),
                     f"{entry['cpu']:.0f}"])
    lines = [
        f"Generated by {SCRIPT} via `{COMMAND}`. {status}",
        "",
        "# Detector threshold records",
        "",
        "Both detectors run as in the analog top, with their clocks, the divider, ref_select and the "
        "two shift registers. The reference comes at "
        f"{FREQUENCY / 1e9:.1f} GHz and {DUTY:.0%} duty from 200 ohm with 15 ps edges. A nominal "
        "tile_buffer, driven by an ideal source, makes the tile edge into a load of 0.5, 1 or 1.5 times "
        "40 fF times cap_scale, so the tile edge rate changes with the load. The tile clock runs "
        f"{path.DETECTOR_SPAN / path.DETECTOR_CYCLES * 1e12:.2f} ps a cycle slower than the reference over "
        f"{path.DETECTOR_CYCLES} cycles, centred on the buffer delay, and the threshold of a detector is "
        "the tile skew (tile against ref at half the supply) midway between its last early and first "
        "late decision. Every figure comes from the schematic (transistor-level) simulation without "
        "mismatch.",
        "",
        "## 1 Run",
        "",
        f"The run below started on {started:%Y-%m-%d} at {started:%H:%M} and simulated the circuit files "
        "with these SHA-256 checksums.",
        "",
        table(["File", "SHA-256"], [[f"circuits/{name}", f"`{digest}`"] for name, digest in sums.items()]),
        "",
        "## 2 Thresholds",
        "",
        f"The schematic thresholds are given in ps for each corner and tile load. The target is "
        f"{LIMIT} ps or less in magnitude for each detector.",
        "",
        table(["Corner", "Load (x 40 fF x cap_scale)", "Rise (ps)", "Fall (ps)", "Target", "CPU (s)"], rows),
    ]
    errors = [entry for entry in entries if entry["error"]]
    if errors:
        lines += ["", "## 3 Failed runs", "", "The runs below failed and have no thresholds.", "",
                  table(["Corner", "Load", "Error"],
                        [[entry["corner"], f"{entry['load']:g}", entry["error"]] for entry in errors])]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    return missing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Record both detector thresholds at tt, ss and ff "
                                                 "over a spread of tile loads.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--loads", nargs="+", type=float, default=list(LOADS))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    corners = list(dict.fromkeys(arguments.corners))
    loads = list(dict.fromkeys(arguments.loads))

    spiceinit()
    sums = checksums()
    started = datetime.datetime.now()
    jobs = [(key, load) for key in corners for load in loads]
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        entries = list(pool.map(record_point, jobs))
    for entry in entries:
        result = entry["error"] or f"rise {entry['rise']:+.2f} ps, fall {entry['fall']:+.2f} ps"
        print(f"{entry['corner']} {entry['load']:g}x: {result} ({entry['cpu']:.0f} CPU s)", flush=True)
    print(f"CPU over the runs: {sum(entry['cpu'] for entry in entries):.0f} s")
    if checksums() != sums:
        sys.exit("a circuit file changed during the runs; run again")
    missing = shortfalls(entries)
    if corners == list(CORNERS) and loads == list(LOADS):
        write_record(entries, sums, started)
        print(f"wrote {RECORD.relative_to(ROOT)}")
    else:
        print(f"record not written: {RECORD.relative_to(ROOT)} needs every corner and load in one run")
    if missing:
        sys.exit("detector offsets miss: " + " ".join(missing))


if __name__ == "__main__":
    main()
