#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# device_tables.py   gm/ID, gate delay and junction tables for ASAP7
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lubin.measure import crossings  # noqa: E402
from lubin.raw import read_raw       # noqa: E402

MODELS    = Path("/opt/pdk/asap7/models")
JUNCTION  = ROOT / "circuits" / "junction.inc"
COMMAND   = "python3 tools/device_tables.py --out tables"

DEVICES   = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
FINS      = [1, 2, 3, 4, 6, 8]
LOADS_FF  = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
VGS_STEP  = 0.005       # V
AC_FREQ   = 1e9         # Hz

# Input source edges, as on the loop bench
EDGE      = 15e-12
START     = 100e-12
WIDTH     = 600e-12
STOP      = 1400e-12
MAX_STEP  = 0.5e-12


@dataclass(frozen=True)
class Corner:
    card: str
    vdd: float
    temp: float
    cap_scale: float
    res_scale: float


CORNERS = {
    "tt": Corner("7nm_TT.pm", 0.700,  25, 1.0, 1.0),
    "ss": Corner("7nm_SS.pm", 0.665, 125, 1.2, 1.2),
    "ff": Corner("7nm_FF.pm", 0.735, -40, 0.8, 0.8),
}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def deck_header(title: str, corner: Corner, folder: Path) -> str:
    junction = os.path.relpath(JUNCTION, folder)
    return (f"{title}\n"
            f".include {MODELS / 'ngspice' / corner.card}\n"
            f".include {junction}\n"
            f".param vdd={corner.vdd} cap_scale={corner.cap_scale} "
            f"res_scale={corner.res_scale} wire_scale=1.0\n"
            f".temp {corner.temp}\n"
            f".option method=trap\n\n")


def fet(name, drain, gate, source, bulk, model, fins, junction=True) -> str:
    line = f"N{name} {drain} {gate} {source} {bulk} {model} nfin={fins}"
    if junction:
        line += (f" asej={{{fins}*sd_area}} adej={{{fins}*sd_area}}"
                 f" psej={{{fins}*sd_perim}} pdej={{{fins}*sd_perim}}")
    return line + "\n"


def wire(net: str) -> str:
    return f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}\n"


def inverter(name, a, y, fins) -> str:
    return (fet(f"{name}_p", y, a, "vdd", "vdd", "pmos_lvt", fins)
            + fet(f"{name}_n", y, a, "0", "0", "nmos_lvt", fins))


def nand2(name, a, b, y, fins) -> str:
    # Input a drives the NMOS next to the output
    return (fet(f"{name}_pa", y, a, "vdd", "vdd", "pmos_lvt", fins)
            + fet(f"{name}_pb", y, b, "vdd", "vdd", "pmos_lvt", fins)
            + fet(f"{name}_na", y, a, f"{name}_m", "0", "nmos_lvt", fins)
            + fet(f"{name}_nb", f"{name}_m", b, "0", "0", "nmos_lvt", fins)
            + wire(f"{name}_m"))


def stimulus() -> str:
    period = 2 * (WIDTH + EDGE)
    return (f"vsupply vdd 0 {{vdd}}\n"
            f"vin in 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {WIDTH} {period})\n\n")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def gmid_deck(corner: Corner, folder: Path) -> str:
    # PMOS gate and drain follow vdd minus the NMOS sweep, so one dc sweep
    # serves both polarities with |VGS| and |VDS| on the same grid.
    text = deck_header("gm/ID device bench", corner, folder)
    text += ("vsupply vdd 0 {vdd}\n"
             "vg g 0 0\n"
             "vd d 0 0\n"
             "Egp gp 0 vdd g 1\n"
             "Edp dp 0 vdd d 1\n\n")
    saves = []
    for device in DEVICES:
        name = device.replace("_", "")
        if device.startswith("nmos"):
            text += fet(name, "d", "g", "0", "0", device, 1)
        else:
            text += fet(name, "dp", "gp", "vdd", "vdd", device, 1)
        saves += [f"@n{name}[{var}]" for var in ("ids", "gm", "cgg")]

    text += "\n.control\nset filetype=binary\n"
    text += "save " + " ".join(saves) + "\n"
    for label, fraction in (("half", 0.5), ("full", 1.0)):
        text += (f"alter vd dc = {corner.vdd * fraction:.6f}\n"
                 f"dc vg 0 {corner.vdd:.6f} {VGS_STEP}\n"
                 f"write gmid_{label}.raw\n")
    return text + ".endc\n.end\n"


def delay_cases(kind: str):
    cases = []
    for fins in FINS:
        loads = [(f"{load:g}", load) for load in LOADS_FF]
        if kind == "inv":
            loads.append(("fo1", None))
        for label, load in loads:
            inputs = ["a", "b"] if kind == "nand2" else ["a"]
            for pin in inputs:
                cases.append((fins, label, load, pin))
    return cases


def delay_deck(kind: str, corner: Corner, folder: Path) -> str:
    # Every DUT is driven by a same-size inverter from the ideal source. The
    # swept load is absolute, and only the nets between cells take the
    # corner's wire load.
    text = deck_header(f"{kind} delay bench", corner, folder) + stimulus()
    saves = []
    for index, (fins, label, load, pin) in enumerate(delay_cases(kind)):
        name = f"c{index}"
        a, y = f"{name}_a", f"{name}_y"
        text += inverter(f"{name}_drv", "in", a, fins) + wire(a)
        if kind == "inv":
            text += inverter(name, a, y, fins)
        elif pin == "a":
            text += nand2(name, a, "vdd", y, fins)
        else:
            text += nand2(name, "vdd", a, y, fins)
        if load is None:
            text += inverter(f"{name}_fo", y, f"{name}_z", fins)
            text += wire(y) + wire(f"{name}_z")
        else:
            text += f"Cl_{name} {y} 0 {load}f\n"
        text += "\n"
        saves += [a, y]

    text += ("\n.control\nset filetype=binary\n"
             "save " + " ".join(saves) + "\n"
             f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}\n"
             f"write {kind}.raw\n.endc\n.end\n")
    return text


def junction_deck(corner: Corner, folder: Path) -> str:
    # Devices are held off and the drain is driven with a 1 V AC source, so the
    # drain current reads out the total drain capacitance.
    text = deck_header("junction capacitance bench", corner, folder)
    text += "vsupply vdd 0 {vdd}\n"
    names = []
    for device in ("nmos_lvt", "pmos_lvt"):
        for junction in (True, False):
            for bias in ("0", "half", "full"):
                name = f"{device[0]}{'j' if junction else 'n'}{bias}"
                level = {"0": 0.0, "half": 0.5, "full": 1.0}[bias] * corner.vdd
                text += f"v{name} d{name} 0 dc {level:.6f} ac 1\n"
                if device.startswith("nmos"):
                    text += fet(name, f"d{name}", "0", "0", "0", device, 2, junction)
                else:
                    text += fet(name, f"d{name}", "vdd", "vdd", "vdd", device, 2, junction)
                names.append(name)

    text += f"\n.control\nac lin 1 {AC_FREQ:g} {AC_FREQ:g}\n"
    for name in names:
        text += f"let c{name} = abs(imag(i(v{name})))/(2*pi*{AC_FREQ:g})\n"
    text += "print " + " ".join(f"c{name}" for name in names) + "\n.endc\n.end\n"
    return text


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

# A singular matrix at the operating point is left out because ngspice then
# recovers by gmin stepping, and a stepping failure still aborts the run.
LOG_FAILURES = re.compile(r"^\s*error|aborted|timestep too small|checkvalid|"
                          r"stepping failed|no such", re.IGNORECASE)


def run_deck(folder: Path, name: str, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                env=environment, capture_output=True, text=True,
                                timeout=240)
    except subprocess.TimeoutExpired as error:
        raise TableError(f"{folder.name}/{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an aborted run, so the log is read as well
    if result.returncode != 0:
        raise TableError(f"{folder.name}/{name}: ngspice exit code {result.returncode}")
    failures = [line for line in log.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise TableError(f"{folder.name}/{name}: {failures[0].strip()}")
    return log


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def gmid_rows(corner_name: str, corner: Corner, folder: Path) -> list[list]:
    run_deck(folder, "gmid", gmid_deck(corner, folder))
    rows = []
    for label, fraction in (("half", 0.5), ("full", 1.0)):
        plot = read_raw(folder / f"gmid_{label}.raw")
        vgs = plot.time
        points = int(round(corner.vdd / VGS_STEP)) + 1
        if vgs.size < points - 1 or abs(vgs[-1] - corner.vdd) > VGS_STEP:
            raise TableError(f"{corner_name} gm/ID sweep stopped at {vgs[-1]:.3f} V")
        for device in DEVICES:
            name = device.replace("_", "")
            current = np.abs(plot[f"i(@n{name}[ids])"])
            gm = np.abs(plot[f"@n{name}[gm]"])
            cgg = plot[f"@n{name}[cgg]"]
            for k in range(vgs.size):
                rows.append([corner_name, device, f"{corner.vdd * fraction:.4f}",
                             f"{vgs[k]:.3f}", f"{current[k] * 1e6:.6g}",
                             f"{gm[k] * 1e6:.6g}", f"{gm[k] / current[k]:.5g}",
                             f"{cgg[k] * 1e15:.5g}",
                             f"{gm[k] / (2 * math.pi * cgg[k]) / 1e9:.5g}"])
    return rows


def first_after(edges: np.ndarray, moment: float, what: str) -> float:
    later = edges[edges > moment]
    if later.size == 0:
        raise TableError(f"{what}: no edge after {moment * 1e12:.1f} ps")
    return float(later[0])


def edge_figures(time, a, y, vdd, what: str) -> tuple[float, ...]:
    try:
        a_fall = crossings(time, a, vdd / 2, "fall", what)[0]
        a_rise = first_after(crossings(time, a, vdd / 2, "rise", what), a_fall, what)
        y_rise = first_after(crossings(time, y, vdd / 2, "rise", what), a_fall, what)
        y_fall = first_after(crossings(time, y, vdd / 2, "fall", what), a_rise, what)
        rise_20 = first_after(crossings(time, y, 0.2 * vdd, "rise", what), a_fall, what)
        rise_80 = first_after(crossings(time, y, 0.8 * vdd, "rise", what), a_fall, what)
        fall_80 = first_after(crossings(time, y, 0.8 * vdd, "fall", what), a_rise, what)
        fall_20 = first_after(crossings(time, y, 0.2 * vdd, "fall", what), a_rise, what)
    except ValueError as error:
        raise TableError(str(error)) from error
    return y_rise - a_fall, y_fall - a_rise, rise_80 - rise_20, fall_20 - fall_80


def delay_rows(kind: str, corner_name: str, corner: Corner, folder: Path) -> list[list]:
    run_deck(folder, kind, delay_deck(kind, corner, folder))
    plot = read_raw(folder / f"{kind}.raw")
    if plot.time[-1] < STOP * (1 - 1e-6):
        raise TableError(f"{corner_name} {kind}: run ended at {plot.time[-1] * 1e12:.1f} ps")

    rows = []
    for index, (fins, label, load, pin) in enumerate(delay_cases(kind)):
        what = f"{corner_name} {kind} {fins} fins {label} fF"
        figures = edge_figures(plot.time, plot[f"c{index}_a"], plot[f"c{index}_y"],
                               corner.vdd, what)
        row = [corner_name, fins]
        if kind == "nand2":
            row.append(pin)
        if load is None:
            row += ["fo1", f"{0.15 * corner.cap_scale:g}"]
        else:
            row += ["cap", label]
        row += [f"{value * 1e12:.3f}" for value in figures]
        rows.append(row)
    return rows


def junction_rows(corner_name: str, corner: Corner, folder: Path) -> list[list]:
    log = run_deck(folder, "junction", junction_deck(corner, folder))
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(c[np][jn]\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))

    rows = []
    for device in ("nmos_lvt", "pmos_lvt"):
        for bias, fraction in (("0", 0.0), ("half", 0.5), ("full", 1.0)):
            keys = [f"c{device[0]}{variant}{bias}" for variant in ("j", "n")]
            missing = [key for key in keys if key not in values]
            if missing:
                raise TableError(f"{corner_name} junction: no value for {missing[0]}")
            with_junction, without = (values[key] for key in keys)
            rows.append([corner_name, device, 2, f"{corner.vdd * fraction:.4f}",
                         f"{with_junction * 1e15:.5f}", f"{without * 1e15:.5f}"])
    return rows


# ------------------------------------------------------------------------------
# Output checks
# ------------------------------------------------------------------------------

def check_gmid(rows):
    for device in DEVICES:
        for corner in CORNERS:
            for vds in {row[2] for row in rows if row[0] == corner}:
                picked = [row for row in rows
                          if row[0] == corner and row[1] == device and row[2] == vds]
                current = np.array([float(row[4]) for row in picked])
                numbers = np.array([[float(value) for value in row[3:]] for row in picked])
                if not np.all(np.isfinite(numbers)) or np.any(numbers[:, 1:] <= 0):
                    raise TableError(f"gm/ID {corner} {device} {vds} V: "
                                     "value not finite or not positive")
                if np.any(np.diff(current) <= 0):
                    raise TableError(f"gm/ID {corner} {device} {vds} V: "
                                     "ID does not rise with VGS")


def check_delays(kind: str, rows, offset: int):
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[:offset]), []).append(row)
    for key, picked in groups.items():
        numbers = np.array([[float(value) for value in row[offset + 1:]] for row in picked])
        if not np.all(np.isfinite(numbers)) or np.any(numbers <= 0):
            raise TableError(f"{kind} {key}: delay or slew not finite or not positive")
        by_load = [row for row in picked if row[offset] == "cap"]
        loads = np.array([float(row[offset + 1]) for row in by_load])
        delays = np.array([[float(row[offset + 2]), float(row[offset + 3])]
                           for row in by_load])
        order = np.argsort(loads)
        if np.any(np.diff(delays[order], axis=0) <= 0):
            raise TableError(f"{kind} {key}: delay not monotonic in load")


def check_junction(rows):
    for row in rows:
        with_junction, without = float(row[4]), float(row[5])
        if not (math.isfinite(with_junction) and math.isfinite(without)) or without <= 0:
            raise TableError(f"junction {row[:4]}: capacitance not finite or not positive")
        if with_junction <= without:
            raise TableError(f"junction {row[:4]}: geometry adds no capacitance")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_csv(path: Path, columns: list[str], rows: list[list]):
    lines = [f"# generated by tools/device_tables.py ({COMMAND})",
             ",".join(columns)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    parser = argparse.ArgumentParser(description="ASAP7 device tables")
    parser.add_argument("--out", type=Path, required=True, help="output folder")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2],
                        help="ngspice runs at once")
    parser.add_argument("--work", type=Path, help="keep run folders here")
    options = parser.parse_args()

    began = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="device_tables_") as scratch:
        work = options.work.resolve() if options.work else Path(scratch)

        # One job per bench and corner
        jobs = {}
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for name, corner in CORNERS.items():
                jobs[("gmid", name)] = pool.submit(
                    gmid_rows, name, corner, work / f"gmid_{name}")
                for kind in ("inv", "nand2"):
                    jobs[(kind, name)] = pool.submit(
                        delay_rows, kind, name, corner, work / f"{kind}_{name}")
                jobs[("junction", name)] = pool.submit(
                    junction_rows, name, corner, work / f"junction_{name}")

            failures = []
            results = {}
            for key, job in jobs.items():
                try:
                    results[key] = job.result()
                except (TableError, ValueError, KeyError, OSError) as error:
                    failures.append(f"{key[0]} {key[1]}: {error}")
        if failures:
            for failure in failures:
                print(f"device_tables: {failure}", file=sys.stderr)
            return 1

    def gather(kind):
        return [row for name in CORNERS for row in results[(kind, name)]]

    tables = {
        "gmid": gather("gmid"),
        "inv": gather("inv"),
        "nand2": gather("nand2"),
        "junction": gather("junction"),
    }
    try:
        check_gmid(tables["gmid"])
        check_delays("inv", tables["inv"], 2)
        check_delays("nand2", tables["nand2"], 3)
        check_junction(tables["junction"])
    except TableError as error:
        print(f"device_tables: {error}", file=sys.stderr)
        return 1

    # Tables
    out = options.out
    out.mkdir(parents=True, exist_ok=True)
    delay_columns = ["load", "load_ff", "tplh_ps", "tphl_ps", "rise_20_80_ps", "fall_80_20_ps"]
    for name in CORNERS:
        write_csv(out / f"gmid_{name}.csv",
                  ["corner", "device", "vds_v", "vgs_v", "id_ua", "gm_us",
                   "gm_id_per_v", "cgg_ff", "ft_ghz"],
                  [row for row in tables["gmid"] if row[0] == name])
    write_csv(out / "inv_delay.csv", ["corner", "fins"] + delay_columns, tables["inv"])
    write_csv(out / "nand2_delay.csv", ["corner", "fins", "input"] + delay_columns,
              tables["nand2"])
    write_csv(out / "junction.csv",
              ["corner", "device", "fins", "vd_v", "cdd_junction_ff", "cdd_bare_ff"],
              tables["junction"])

    print(f"device_tables: wrote {len(tables['gmid'])} gm/ID, {len(tables['inv'])} "
          f"inverter, {len(tables['nand2'])} NAND2 and {len(tables['junction'])} "
          f"junction rows in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
