#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fine_line_sizing.py   spot runs behind the fine line sizes
# ------------------------------------------------------------------------------
"""Short transistor runs of circuits/fine_line.sp with the tile buffer at 5.0 GHz.

    python3 tools/fine_line_sizing.py spot            # group steps, span, insertion, power
    python3 tools/fine_line_sizing.py sweep           # every code of each edge
    python3 tools/fine_line_sizing.py stages          # one step on each stage, codes 48 to 64
    python3 tools/fine_line_sizing.py swing           # tile swing at wide code pairs, 45 and 55 %
    python3 tools/fine_line_sizing.py leakage         # supply current with the clock held
    python3 tools/fine_line_sizing.py seeds --seeds 5 # 15 mV threshold offsets on every device

Every run is its own deck with constant codes. The line is driven by a 2-fin
inverter behind a 200 ohm source with 15 ps edges and drives the tile buffer
into 40 fF times cap_scale. The other code is held at 64. The supply and the
code lines ramp from zero and the transient starts with uic, because the
operating point of the line fails at some code pairs. A delay (ps) is taken
from the line input at half the supply to the tile at half the supply, on the
last input edge that reaches the tile inside the run.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lubin import ngspice  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
LINES = 127
STAGES = 16
PERIOD = 200e-12
EDGE = 15e-12
CYCLES = 4
RAMP = 50e-12             # supply and code lines from zero, then uic
START = 100e-12           # first clock edge
CHAIN = (["in"] + [f"xfine.stage{stage}" for stage in range(STAGES - 1)] + ["line"]
         + [f"xbuffer.buf{stage}" for stage in range(1, 5)] + ["tile"])
SIGMA_VT = 15e-3
GROUP_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]


@dataclass
class Corner:
    name: str
    card: str
    vdd: float
    temp: float
    scale: float


CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", 0.700, 25, 1.0),
    "ss": Corner("ss", "7nm_SS.pm", 0.665, 125, 1.2),
    "ff": Corner("ff", "7nm_FF.pm", 0.735, -40, 0.8),
}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def pmos_leg(side, line):
    return ((line % STAGES) % 2 == 0) == (side == "rise")


def pin_level(side, line, code, vdd):
    off = code > line
    return vdd if off == pmos_leg(side, line) else 0.0


def mismatched_line(seed):
    """fine_stage and fine_line with every device of every stage drawn apart."""
    stage_lines = (ROOT / "circuits" / "fine_stage.sp").read_text().splitlines()
    line_text = (ROOT / "circuits" / "fine_line.sp").read_text()
    body = [text.split("$")[0].rstrip() for text in stage_lines]
    count = sum(1 for text in body if text[:1] in ("N", "n"))
    load = sum(1 for text in line_text.splitlines() if text[:1] in ("N", "n"))
    shifts = iter(np.random.default_rng(seed).normal(0.0, SIGMA_VT, STAGES * count + load))
    copies = []
    for stage in range(STAGES):
        for text in body:
            if text.lower().startswith(".subckt fine_stage"):
                text = text.replace("fine_stage", f"fine_stage_s{stage}", 1)
            elif text.lower().startswith(".ends"):
                text = f".ends fine_stage_s{stage}"
            elif text[:1] in ("N", "n"):
                text += f" delvtrand={next(shifts):.6e}"
            copies.append(text)
    lines = []
    for text in line_text.splitlines():
        text = text.split("$")[0].rstrip()
        if text.startswith("Xstage"):
            stage = int(text.split()[0][len("Xstage"):])
            pending = stage
        if text.startswith("+") and text.split()[-1] == "fine_stage":
            text = text.replace("fine_stage", f"fine_stage_s{pending}")
        elif text[:1] in ("N", "n"):
            text += f" delvtrand={next(shifts):.6e}"
        lines.append(text)
    return "\n".join(copies) + "\n" + "\n".join(lines) + "\n"


def deck(corner, rise, fall, duty, cycles, line_file, clock=True):
    vdd = corner.vdd
    high = duty * PERIOD - EDGE
    source = (f"vclock src 0 pulse(0 {{vdd}} {START * 1e12:.0f}p 15p 15p {high * 1e12:.3f}p {PERIOD * 1e12:.1f}p)"
              if clock else "vclock src 0 0")
    fins = "asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}"
    names = [f"rise_t{line}" for line in range(LINES)] + [f"fall_t{line}" for line in range(LINES)]
    text = [f"fine line sizing run, {corner.name}, rise {rise}, fall {fall}",
            f".include {MODELS / 'ngspice' / corner.card}",
            f".include {ROOT / 'circuits' / 'junction.inc'}",
            f".include {line_file}" if line_file else f".include {ROOT / 'circuits' / 'fine_stage.sp'}",
            "" if line_file else f".include {ROOT / 'circuits' / 'fine_line.sp'}",
            f".include {ROOT / 'circuits' / 'tile_buffer.sp'}",
            f".param vdd={vdd} cap_scale={corner.scale} res_scale={corner.scale} wire_scale=1.0",
            f".temp {corner.temp}",
            f"vsupply vdd 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})",
            f"vline vline 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})",
            source,
            "rsource src drive 200",
            f"ndrivep in drive vdd vdd pmos_lvt nfin=2 {fins}",
            f"ndriven in drive 0 0 nmos_lvt nfin=2 {fins}",
            "cw_in in 0 {0.15f*cap_scale*wire_scale}",
            "xfine in line vline 0 " + " ".join(names) + " fine_line",
            "xbuffer line tile vdd 0 tile_buffer",
            "ctile tile 0 {40f*cap_scale}"]
    for side, code in (("rise", rise), ("fall", fall)):
        text += [f"v{side}_t{line} {side}_t{line} 0 pwl(0 0 {RAMP * 1e12:.0f}p {pin_level(side, line, code, vdd)})"
                 for line in range(LINES)]
    stop = START + cycles * PERIOD
    if clock:
        saved = " ".join(f"v({node})" for node in CHAIN)
        text += [".options method=trap", ".control", "set num_threads=1", "set filetype=binary",
                 f"save {saved} i(vline)", f"tran 0.5p {stop * 1e12:.1f}p 0 1p uic", "write waves.raw",
                 ".endc", ".end"]
    else:
        # The held state is reached by a long transient, since the operating point can fail.
        stop = 2e-9
        text += [".options method=trap", ".control", "set num_threads=1", "set filetype=binary",
                 f"save i(vline)", f"tran 5p {stop * 1e12:.0f}p 0 5p uic", "write waves.raw", ".endc", ".end"]
    return "\n".join(text) + "\n", stop


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    sign = np.sign(wave - level)
    index = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0) if rising else (sign[:-1] > 0) & (sign[1:] <= 0))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def walked_delay(time, waves, half, falling, last_node):
    """Delay (ps) of the latest input edge that can be followed node by node to last_node.

    Every hop is shorter than a period, so each node's edge is the first one of
    the right direction after the edge of the node before.
    """
    chain = CHAIN[:CHAIN.index(last_node) + 1]
    edges = {node: (crossings(time, waves[node], half, True), crossings(time, waves[node], half, False)) for node in chain}
    starts = edges["in"][1] if falling else edges["in"][0]
    for start in starts[::-1]:
        moment, down = start, falling
        for node in chain[1:]:
            down = not down
            later = edges[node][1 if down else 0]
            later = later[later > moment]
            if not len(later) or later[0] - moment > PERIOD:
                break
            moment = later[0]
        else:
            return float(moment - start) * 1e12
    return float("nan")


def measure(waves, corner, stop):
    time, half = waves.time, corner.vdd / 2
    tile = waves["tile"]
    late = time >= stop - 2 * PERIOD
    current = -waves["i(vline)"]
    return {
        "rise": walked_delay(time, waves, half, True, "tile"),
        "fall": walked_delay(time, waves, half, False, "tile"),
        "insertion": 0.5 * (walked_delay(time, waves, half, True, "line") + walked_delay(time, waves, half, False, "line")),
        "power": float(np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]) * corner.vdd),
        "tile_low": float(tile[late].min()),
        "tile_high": float(tile[late].max()),
    }


def run(folder, corner, rise, fall, duty=0.45, cycles=CYCLES, seed=None, clock=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")
    line_file = None
    if seed is not None:
        line_file = folder / "line.sp"
        line_file.write_text(mismatched_line(seed))
    text, stop = deck(corner, rise, fall, duty, cycles, line_file, clock)
    (folder / "deck.sp").write_text(text)
    waves = ngspice.run(folder / "deck.sp", folder / "deck.log", folder / "waves.raw", stop, folder)
    if not clock:
        return {"leakage": float(-waves["i(vline)"][-1] * corner.vdd)}
    return measure(waves, corner, stop)


def batch(jobs, folder, workers):
    """jobs: {key: dict(corner, rise, fall, ...)}; returns {key: figures}."""
    with ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(run, Path(folder) / "_".join(map(str, key)), CORNERS[job.pop("corner")], **job)
                   for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# ------------------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------------------

def other(edge, code):
    return (code, 64) if edge == "rise" else (64, code)


def edge_jobs(corners, codes):
    jobs = {}
    for corner in corners:
        for edge in ("rise", "fall"):
            for code in codes:
                rise, fall = other(edge, code)
                jobs[(corner, rise, fall)] = dict(corner=corner, rise=rise, fall=fall)
    return jobs


def check(value, name):
    if not np.isfinite(value):
        raise RuntimeError(f"{name}: no tile edge, the pulse did not pass the line")
    return value


def task_spot(args):
    results = batch(edge_jobs(args.corners, GROUP_CODES), args.folder, args.jobs)
    print("Group steps (ps a code), rise / fall, other code at 64")
    for corner in args.corners:
        for edge in ("rise", "fall"):
            delay = [check(results[(corner, *other(edge, code))][edge], f"{corner} {edge} {code}") for code in GROUP_CODES]
            steps = np.diff(delay) / np.diff(GROUP_CODES)
            print(f"{corner} {edge:4s} span {delay[-1] - delay[0]:6.2f}  steps " + " ".join(f"{s:.3f}" for s in steps)
                  + f"  largest/smallest {steps.max() / steps.min():.2f}")
        middle = results[(corner, 64, 64)]
        print(f"{corner} insertion at 64/64 {middle['insertion']:.1f} ps, line power {middle['power'] * 1e6:.1f} uW")


def task_sweep(args):
    results = batch(edge_jobs(args.corners, range(LINES + 1)), args.folder, args.jobs)
    print("corner edge  span   largest  smallest  ratio  negative  insertion")
    for corner in args.corners:
        for edge in ("rise", "fall"):
            delay = np.array([check(results[(corner, *other(edge, code))][edge], f"{corner} {edge} {code}")
                              for code in range(LINES + 1)])
            steps = np.diff(delay)
            print(f"{corner:6s} {edge:5s} {delay[-1] - delay[0]:6.2f} {steps.max():8.3f} {steps.min():9.3f} "
                  f"{steps.max() / steps.min():6.2f} {int((steps < 0).sum()):9d} {results[(corner, 64, 64)]['insertion']:10.1f}")
            if args.table:
                print(f"{corner} {edge} steps " + " ".join(f"{s:.3f}" for s in steps))
        print(f"{corner} line power at 64/64 {results[(corner, 64, 64)]['power'] * 1e6:.1f} uW")


def task_stages(args):
    jobs = {(corner, code, 64): dict(corner=corner, rise=code, fall=64) for corner in args.corners for code in range(48, 65)}
    results = batch(jobs, args.folder, args.jobs)
    for corner in args.corners:
        delay = [results[(corner, code, 64)]["rise"] for code in range(48, 65)]
        print(f"{corner} rise steps of stages 0 to 15 (codes 48 to 64): " + " ".join(f"{s:.3f}" for s in np.diff(delay)))


def task_swing(args):
    pairs = [(0, 127), (127, 0), (127, 64), (64, 127), (96, 32), (32, 96)]
    jobs = {(corner, rise, fall, int(duty * 100)): dict(corner=corner, rise=rise, fall=fall, duty=duty, cycles=8)
            for corner in args.corners for rise, fall in pairs for duty in (0.45, 0.55)}
    results = batch(jobs, args.folder, args.jobs)
    print("corner rise fall duty  tile low  tile high  full swing")
    for key, value in results.items():
        vdd = CORNERS[key[0]].vdd
        full = value["tile_low"] < 0.1 * vdd and value["tile_high"] > 0.9 * vdd
        print(f"{key[0]:6s} {key[1]:4d} {key[2]:4d} {key[3]:3d} % {value['tile_low']:8.3f} {value['tile_high']:10.3f}  {'yes' if full else 'no'}")


def task_leakage(args):
    jobs = {(corner, 64, 64): dict(corner=corner, rise=64, fall=64, clock=False) for corner in args.corners}
    results = batch(jobs, args.folder, args.jobs)
    for key, value in results.items():
        print(f"{key[0]} line leakage at 64/64, clock held low for 2 ns: {value['leakage'] * 1e9:.2f} nW")


def task_seeds(args):
    codes = [0, 31, 32, 63, 64, 127]
    nominal = batch(edge_jobs(args.corners, codes), Path(args.folder) / "nominal", args.jobs)
    jobs = {}
    for seed in range(1, args.seeds + 1):
        for key, job in edge_jobs(args.corners, codes).items():
            jobs[key + (seed,)] = dict(job, seed=seed)
    results = batch(jobs, Path(args.folder) / "seeds", args.jobs)
    print("corner edge seed  step 31/32  step 63/64  span / nominal  (steps in nominal steps)")
    lost = 0
    for corner in args.corners:
        for edge in ("rise", "fall"):
            def figures(table, key_tail=()):
                delay = {code: table[(corner, *other(edge, code)) + key_tail][edge] for code in codes}
                return delay[32] - delay[31], delay[64] - delay[63], delay[127] - delay[0]
            low, high, span = figures(nominal)
            for seed in range(1, args.seeds + 1):
                a, b, s = figures(results, (seed,))
                lost += sum(not np.isfinite(value) for value in (a, b, s))
                print(f"{corner:6s} {edge:5s} {seed:4d} {a / low:11.2f} {b / high:11.2f} {s / span:15.3f}")
    if lost:
        # nan marks a run in which the pulse did not reach the tile
        sys.exit(f"{lost} figures without a tile edge")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("task", choices=["spot", "sweep", "stages", "swing", "leakage", "seeds"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, one thread each")
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--folder", default="build/fine_line_sizing")
    parser.add_argument("--table", action="store_true", help="print every step of the sweep")
    args = parser.parse_args()
    globals()[f"task_{args.task}"](args)


if __name__ == "__main__":
    main()
