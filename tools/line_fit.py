#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line_fit.py   transistor line table fitted for the logic bench
# ------------------------------------------------------------------------------

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lubin import path  # noqa: E402

COMMAND   = "python3 tools/line_fit.py"
RUNS      = ROOT / "build" / "logic" / "line_fit"
TARGET    = ROOT / "benches" / "logic"
BSIMCMG   = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
MODELS    = Path("/opt/pdk/asap7/models/ngspice")
FREQUENCY = 5.0e9
DUTY      = 0.5
MAXSTEP   = 1e-12

CORNERS = {
    "ff": {"card": "7nm_FF.pm", "vdd": 0.735, "temp": -40, "scale": 0.8},
    "tt": {"card": "7nm_TT.pm", "vdd": 0.700, "temp": 25,  "scale": 1.0},
    "ss": {"card": "7nm_SS.pm", "vdd": 0.665, "temp": 125, "scale": 1.2},
}

LEAF_FILES = ("ref_select.sp", "coarse_unit.sp", "fine_stage.sp", "tile_buffer.sp",
              "detector_clocks.sp", "sense_flop.sp", "decision_shift.sp", "tspc_div8.sp")

# Fine codes at the middle coarse code, coarse codes at mid-span fine codes, and
# one setting of the other polarity. Each setting is unwrapped next to its
# parent, which lies under half a period away at every corner.
MIDDLE      = 8
FINE_CODES  = (64, 32, 16, 0, 96, 112, 127)
FINE_PARENT = (0, 0, 1, 2, 0, 4, 5)
COARSE      = ((6, 0), (4, 7), (2, 8), (10, 0), (12, 10), (14, 11), (16, 12))
OTHER_POL   = ((MIDDLE, 0), (12, 11))


def table_settings():
    settings = [(0, MIDDLE, code, code) for code in FINE_CODES]
    parents = list(FINE_PARENT)
    for coarse, parent in COARSE:
        settings.append((0, coarse, 64, 64))
        parents.append(parent)
    for coarse, parent in OTHER_POL:
        settings.append((1, coarse, 64, 64))
        parents.append(parent)
    return settings, parents


# ------------------------------------------------------------------------------
# Header and netlist
# ------------------------------------------------------------------------------

def ruled(title):
    rule = "* " + "-" * 78
    return "\n".join([rule, f"* {title}", rule])


def corner_files(name):
    corner = CORNERS[name]
    folder = RUNS / name
    (folder / "line").mkdir(parents=True, exist_ok=True)
    header, cells = folder / f"header_{name}.sp", folder / f"cells_{name}.sp"
    header.write_text("\n".join([
        ruled(f"header_{name}.sp   {name} kit and corner for the line fit"),
        f".include {MODELS / corner['card']}",
        f".include {ROOT / 'circuits' / 'junction.inc'}",
        f".param vdd        = {corner['vdd']:.3f}",
        f".param cap_scale  = {corner['scale']}",
        f".param res_scale  = {corner['scale']}",
        ".param wire_scale = 1.0",
        f".temp {corner['temp']}",
        "",
    ]))
    cells.write_text("\n".join([
        ruled(f"cells_{name}.sp   leaf cells for the line fit"),
        *[f".include {ROOT / 'circuits' / leaf}" for leaf in LEAF_FILES],
        "",
    ]))
    (folder / "line" / ".spiceinit").write_text(
        "\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {BSIMCMG}", ""]))
    return path.Corner(name, corner["vdd"], header, cells, folder)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def reciprocal(codes, delays):
    """Fit delay = offset + scale / (pole - code); the pole is scanned, the rest is linear."""
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    best = None
    # Poles above the top code give steps that grow with the code, poles below
    # zero steps that shrink
    poles = np.concatenate([np.linspace(128.0, 400.0, 2721), np.linspace(401.0, 5000.0, 4600),
                            -np.linspace(1.0, 5000.0, 5000)])
    for pole in poles:
        matrix = np.column_stack([np.ones_like(codes), 1.0 / (pole - codes)])
        solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
        rms = float(np.sqrt(np.mean((matrix @ solution - delays) ** 2)))
        if solution[1] > 0 and (best is None or rms < best[0]):
            best = (rms, float(pole), float(solution[1]))
    if best is None:
        raise ValueError("no reciprocal law rises with the code")
    return {"pole": best[1], "scale": best[2], "rms_ps": best[0]}


def coarse_step(codes, delays, limit=10.0):
    """Least-squares step over the largest set of settings that lie within limit ps of one line.

    The candidate lines pass through each pair of settings. A setting off that line (a slipped
    period or a misbehaving unit) is left out and returned, so that the header can say so.
    """
    best = None
    for i in range(len(codes)):
        for j in range(i + 1, len(codes)):
            if codes[j] == codes[i]:
                continue
            slope = (delays[j] - delays[i]) / (codes[j] - codes[i])
            if slope <= 0:
                continue
            inliers = np.abs(delays - delays[i] - slope * (codes - codes[i])) <= limit
            if best is None or inliers.sum() > best.sum():
                best = inliers
    if best is None or best.sum() < 2:
        raise ValueError("no two coarse settings give a positive step")
    slope = float(np.polyfit(codes[best], delays[best], 1)[0])
    return slope, [int(code) for code in codes[~best]]


def fine_curve(law, code):
    return law["scale"] * (1.0 / (law["pole"] - code) - 1.0 / law["pole"])


def fit(table):
    points = table["points"]
    result = {"corner": table["corner"], "vdd": table["vdd"]}
    for edge in ("rise", "fall"):
        key = f"{edge}_delay_ps"
        middle = [point for point in points if point["pol"] == 0 and point["coarse"] == MIDDLE]
        law = reciprocal([point[edge] for point in middle], [point[key] for point in middle])

        coarse = sorted((point["coarse"], point[key]) for point in points
                        if point["pol"] == 0 and point[edge] == 64)
        codes, delays = np.array(coarse).T
        step, outliers = coarse_step(codes, delays)
        inliers = ~np.isin(codes, outliers)
        intercept = float(np.mean(delays[inliers] - step * codes[inliers]))
        coarse_rms = float(np.sqrt(np.mean((step * codes[inliers] + intercept - delays[inliers]) ** 2)))

        # Each base is the mean over its polarity's settings at code 64
        bases = []
        for pol in (0, 1):
            chosen = [point for point in points if point["pol"] == pol and point[edge] == 64
                      and (pol == 1 or point["coarse"] not in outliers)]
            bases.append(float(np.mean([point[key] - step * point["coarse"] for point in chosen]))
                         - fine_curve(law, 64))
        result[edge] = {"base": bases, "coarse_step": float(step), "coarse_rms_ps": coarse_rms,
                        "coarse_outliers": {int(code): float(delays[codes == code][0] - step * code - intercept)
                                            for code in outliers}, **law,
                        "span": fine_curve(law, 127), "first_step": fine_curve(law, 1),
                        "last_step": fine_curve(law, 127) - fine_curve(law, 126)}
    return result


def header_text(name, law, table):
    prefix = name.upper()
    lines = [
        f"// generated by {COMMAND} --corners {name}; do not edit",
        f"// from the transistor line table at {name} ({table['vdd']:.3f} V, "
        f"{len(table['points'])} open-loop settings at {FREQUENCY / 1e9:g} GHz)",
        "// " + "-" * 77,
        f"// line_{name}.svh   fitted line law at the {name} corner",
        "// " + "-" * 77,
        "",
    ]
    rows = []
    for edge in ("rise", "fall"):
        fitted = law[edge]
        upper = edge.upper()
        rows += [
            (f"{prefix}_{upper}_BASE0", fitted["base"][0], "ps, pol 0, coarse 0, code 0"),
            (f"{prefix}_{upper}_BASE1", fitted["base"][1], "ps, pol 1"),
            (f"{prefix}_{upper}_COARSE_STEP", fitted["coarse_step"],
             f"ps, rms {fitted['coarse_rms_ps']:.2f} ps"
             + "".join(f", coarse {code} off by {miss:+.1f} ps and left out"
                       for code, miss in fitted["coarse_outliers"].items())),
            (f"{prefix}_{upper}_POLE", fitted["pole"], "codes"),
            (f"{prefix}_{upper}_SCALE", fitted["scale"],
             f"ps codes, rms {fitted['rms_ps']:.2f} ps, span {fitted['span']:.1f} ps, "
             f"steps {fitted['first_step']:.2f} to {fitted['last_step']:.2f} ps"),
        ]
    width = max(len(row[0]) for row in rows)
    lines += [f"localparam real {key:<{width}} = {value:10.4f};   // {note}" for key, value, note in rows]
    lines += ["", "// points: pol coarse rise fall rise_delay_ps fall_delay_ps"]
    lines += [f"//   {p['pol']} {p['coarse']:2d} {p['rise']:3d} {p['fall']:3d} "
              f"{p['rise_delay_ps']:9.3f} {p['fall_delay_ps']:9.3f}" for p in table["points"]]
    return "\n".join(lines) + "\n"


def circuit_times():
    return {file.name: file.stat().st_mtime_ns for file in sorted((ROOT / "circuits").glob("*"))}


def main():
    parser = argparse.ArgumentParser(description="Run the line table and write the fitted law.")
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=["ff"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=TARGET, help="folder of the .svh files")
    arguments = parser.parse_args()

    settings, parents = table_settings()
    for name in arguments.corners:
        started = time.monotonic()
        before = circuit_times()
        table = path.line_table(corner_files(name), FREQUENCY, DUTY, settings, parents,
                                workers=max(1, arguments.jobs), step=MAXSTEP)
        if circuit_times() != before:
            sys.exit(f"{name}: a netlist under circuits/ changed during the table runs; run again")
        (RUNS / name / "line_table.json").write_text(json.dumps(table, indent=1))
        law = fit(table)
        (RUNS / name / "line_fit.json").write_text(json.dumps(law, indent=1))
        target = arguments.out / f"line_{name}.svh"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(header_text(name, law, table))
        print(f"{name}: {len(settings)} settings in {time.monotonic() - started:.0f} s, "
              f"wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
        for edge in ("rise", "fall"):
            fitted = law[edge]
            print(f"  {edge}: coarse step {fitted['coarse_step']:.2f} ps, span {fitted['span']:.1f} ps, "
                  f"steps {fitted['first_step']:.2f} to {fitted['last_step']:.2f} ps, "
                  f"fit rms {fitted['rms_ps']:.2f} ps")


if __name__ == "__main__":
    main()
