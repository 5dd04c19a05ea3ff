#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter.py   random jitter estimate of the lines and tile buffer
# ------------------------------------------------------------------------------
"""Started by signoff at each corner; prints jitter.* figures as name = number.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure
is an estimate: each stage that carries the tile edge is copied at the bias that the transient
gives it when its output crosses half the supply, its output noise is integrated over the band
by .noise, and that voltage over the stage's edge slope is its timing error. The stages add in
quadrature. The band starts at the loop's tracking bandwidth and ends far beyond every stage's pole.
"""

import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lubin import deck, line, measure, model, noise, path, raw  # noqa: E402

FREQUENCY = 5.0e9
DUTY      = 0.45
PERIOD    = 1 / FREQUENCY
CYCLES    = 8
STEP      = 0.5e-12       # s, largest step of the transients that give slopes and bias points
MEASURED  = 5             # the tile edges taken are the first after this many periods
LOWERED   = 0.010         # V, supply step of the sensitivity run
HIGH      = 1e13          # Hz, top of the band
POLE_ROOM = 100           # the band must end this far above the fastest stage pole
WANDER_PS = 2.0           # half the dither row's 4 ps peak to peak
SETTLED_CYCLES = 16       # reference periods between moves in the half-rate gear
WORKERS   = 3

# Short line table for the lock codes: five fine codes at coarse 8 and its two neighbours
TABLE_RUNS = [[(0, 8, code, code) for code in (0, 32, 96, 127, 64)], [(0, 7, 64, 64)], [(0, 9, 64, 64)]]

# Known answers
KT_FARAD      = 1e-15
KT_TOLERANCE  = 0.02
DRAIN_FINS    = 4
DRAIN_RANGE   = (0.5, 2.0)
WHITE_HZ      = 1e10      # white noise read here, far above the flicker corner

# Impulse sensitivity of one fine stage
ISF_STAGE   = 8
ISF_FIRST   = 4
ISF_LAST    = 12
ISF_READ    = 11
ISF_KICKS   = 24
ISF_CHARGE  = 0.02e-15    # C a kick, about 1 % of the node's swing charge
ISF_WIDTH   = 1e-12       # s, base of the triangular kick
ISF_WARMUP  = 4
ISF_STEP    = 0.5e-12     # s; the kicks' corners are breakpoints


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise BenchError(f"{header} sets no temperature")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# Lock codes and band
# ------------------------------------------------------------------------------

def lock_codes(corner):
    table = model.shared_table(corner, FREQUENCY, DUTY, TABLE_RUNS, workers=WORKERS)
    params = model.fit_line(table)
    preset = model.preset_codes(params, FREQUENCY, DUTY, 0.0, pol=0)
    step = float(model.fine_step(params, "rise", preset["rise_lock"]))
    return preset, step


def tracking_band(step_ps):
    """The settled gear moves one fine step at most every SETTLED_CYCLES reference periods, so the
    loop follows a wander of WANDER_PS amplitude up to step / (2 pi WANDER_PS T)."""
    return step_ps / (2 * math.pi * WANDER_PS * SETTLED_CYCLES * PERIOD)


# ------------------------------------------------------------------------------
# Path transients
# ------------------------------------------------------------------------------

def path_deck(corner, preset, supply_drop=0.0, every_node=False):
    reference = line.Reference(corner.vdd)
    reference.add(FREQUENCY, DUTY, CYCLES)
    codes = line.Codes(corner.vdd, 0, preset["coarse"], preset["rise_lock"], preset["fall_lock"])
    supply = f"vsupply vdd 0 pwl(0 0 {path.RAMP:.3g} {corner.vdd - supply_drop:g})"
    text = line.line_deck("jitter path", corner, reference, codes, CYCLES * PERIOD + path.START, STEP,
                          saved=("ref", "tile"), supply=supply, units=min(preset["coarse"] + 2, 17))
    if every_node:
        text = text.replace("save v(ref) v(tile)", "save all").replace("@RAW@ v(ref) v(tile)", "@RAW@")
        if "save all" not in text:
            raise BenchError("the line deck's save line has changed")
    return text


def tile_edges(waves, vdd):
    after = path.START + MEASURED * PERIOD
    edges = {}
    for edge, direction in (("rise", "rise"), ("fall", "fall")):
        moments = measure.crossings(waves.time, waves["tile"], vdd / 2, direction, "tile")
        later = moments[moments > after]
        if later.size == 0:
            raise BenchError(f"no tile {edge} after {after * 1e12:.0f} ps")
        edges[edge] = float(later[0])
    return edges


def instance_lines(text):
    return [entry for entry in noise.logical_lines(text) if entry[0] in "xc"]


def library(corner):
    return noise.subcircuits([corner.netlist.read_text()] + [(ROOT / "circuits" / name).read_text()
                                                              for name in line.LINE_CELLS])


# ------------------------------------------------------------------------------
# Stage noise
# ------------------------------------------------------------------------------

BLOCKS = {"xselect": "ref_select", "xunit": "coarse_line", "xcoarse": "coarse_line", "xfine": "fine_line",
          "xbuffer": "tile_buffer"}


def block_of(device_name):
    head = device_name.split(".")[0]
    for prefix, block in BLOCKS.items():
        if head.startswith(prefix):
            return block
    raise BenchError(f"device {device_name} belongs to no block of the path")


def stage_noise(netlist, waves, crossing, header, folder, low):
    copy = noise.stage_copy(netlist, crossing.node, crossing.time, waves, "s")
    noise.run_deck(header, "\n".join([copy.text, noise.noise_control(copy.output, copy.source, low, HIGH,
                                                                      folder)]), folder)
    result = noise.read_stage(folder, copy)
    nodes, drivers = netlist.stage(crossing.node)
    rate = abs(crossing.slope)
    return {"node": crossing.node, "block": block_of(drivers[0].name), "time": crossing.time,
            "slope_v_per_ps": crossing.slope * 1e-12,
            "total_ps": result.total / rate * 1e12, "thermal_ps": result.white / rate * 1e12,
            "flicker_ps": result.flicker / rate * 1e12, "noise_mv": result.total * 1e3,
            "pole_hz": result.pole,
            "devices": {name: (white / rate * 1e12, flicker / rate * 1e12)
                        for name, (white, flicker) in result.devices.items()}}


def edge_noise(netlist, waves, moment, vdd, header, folder, low, pool):
    crossings = noise.trace(netlist, waves, "tile", moment, vdd, "ref")
    driven = crossings[1:]
    jobs = [pool.submit(stage_noise, netlist, waves, crossing, header, folder / f"stage{index:02d}", low)
            for index, crossing in enumerate(driven)]
    return [job.result() for job in jobs]


def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def known_answers(corner, folder):
    celsius = temperature(corner.header)
    kt = noise.run_deck(corner.header, "\n".join([
        "rkt kt 0 1k", f"ckt kt 0 {KT_FARAD:g}", "ikt 0 kt dc 0 ac 1",
        noise.noise_control("kt", "ikt", 1e3, 1e16, folder / "kt")]), folder / "kt")
    integrated = raw.read_raw_plots(kt / "integrated.raw", repeated=True)[0]
    kt_volts = float(integrated["onoise_total"][0])
    kt_expected = noise.kt_over_c(celsius, KT_FARAD)

    fins = DRAIN_FINS
    device = noise.Copy("", "d", "idrv", {"nkd": "nkd"})
    body = "\n".join([
        f"vkd_supply kd_supply 0 {corner.vdd:g}", f"vkd_gate kd_gate 0 {0.65 * corner.vdd:g}",
        f"lkd kd_supply d {noise.FORCE_HENRY:g}", "idrv 0 d dc 0 ac 1",
        f"nkd d kd_gate 0 0 nmos_lvt nfin={fins} asej={{{fins}*sd_area}} adej={{{fins}*sd_area}} "
        f"psej={{{fins}*sd_perim}} pdej={{{fins}*sd_perim}}",
        noise.noise_control("d", "idrv", 1e6, 1e12, folder / "drain", before=("op", "print @nkd[gm]"))])
    drain = noise.run_deck(corner.header, body, folder / "drain")
    found = re.search(r"@nkd\[gm\]\s*=\s*(\S+)", (drain / "noise.log").read_text())
    if not found:
        raise BenchError("the device deck printed no gm")
    gm = float(found.group(1))
    white, _ = noise.current_density(drain, device, WHITE_HZ)
    ratio = white / noise.drain_thermal(celsius, gm)

    misses = []
    if abs(kt_volts / kt_expected - 1) > KT_TOLERANCE:
        misses.append(f"kT/C of 1 fF gave {kt_volts * 1e3:.4f} mV against {kt_expected * 1e3:.4f} mV")
    if not DRAIN_RANGE[0] <= ratio <= DRAIN_RANGE[1]:
        misses.append(f"drain noise is {ratio:.3f} times 4kT gm")
    if misses:
        raise BenchError("known answers missed: " + "; ".join(misses))
    return {"kt_over_c_mv": kt_volts * 1e3, "kt_over_c_expected_mv": kt_expected * 1e3,
            "drain_noise_ratio": ratio, "drain_gm_ms": gm * 1e3}


# ------------------------------------------------------------------------------
# Impulse sensitivity of one fine stage
# ------------------------------------------------------------------------------

def stage_pins(stage):
    """Leg pins of one fine stage as fine_line wires them: p0..p7 then n0..n7."""
    own, other = ("rise", "fall") if stage % 2 == 0 else ("fall", "rise")
    lines = [stage + 16 * leg for leg in range(8)]
    return [f"{own}_t{index}" for index in lines] + [f"{other}_t{index}" for index in lines]


def isf_deck(corner, preset, cycles, kicks=()):
    stop = path.START + cycles * PERIOD
    reference = line.Reference(corner.vdd)
    reference.add(FREQUENCY, DUTY, cycles)
    levels = line.pin_levels(0, preset["coarse"], preset["rise_lock"], preset["fall_lock"])
    pins = sorted({pin for stage in range(ISF_FIRST, ISF_LAST + 1) for pin in stage_pins(stage)},
                  key=lambda name: (name.split("_")[0], int(name.split("t")[-1])))
    if any(pin not in levels for pin in pins):
        raise BenchError("a leg pin of the kicked stages has no code line")
    stages = [f"xstage{stage} n{stage - 1} n{stage} {' '.join(stage_pins(stage))} vdd 0 fine_stage"
              for stage in range(ISF_FIRST, ISF_LAST + 1)]
    held = [f"v{pin} {pin} 0 {corner.vdd * levels[pin]:g}" for pin in pins]
    text = [f"* fine stage {ISF_STAGE} with charge kicks", f'.include "{corner.header}"',
            f'.include "{corner.netlist}"', path.supply(corner.vdd),
            reference.source().replace("rref ref_source ref", f"rref ref_source n{ISF_FIRST - 1}"),
            *held, *stages]
    if kicks:
        points = ["0 0"]
        peak = 2 * ISF_CHARGE / ISF_WIDTH
        for moment in kicks:
            points += [f"{moment - ISF_WIDTH / 2:.6g} 0", f"{moment:.6g} {peak:.6g}", f"{moment + ISF_WIDTH / 2:.6g} 0"]
        text += deck._wrap(["ikick", "0", f"n{ISF_STAGE}", "pwl(", *points, ")"])
    names = f"v(n{ISF_STAGE}) v(n{ISF_READ})" if kicks else "all"
    text += [".options method=trap", ".control", "set filetype=binary", f"save {names}",
             f"tran {ISF_STEP:.3g} {stop:.6g} 0 {ISF_STEP:.3g} uic", "write @RAW@" + (f" {names}" if kicks else ""),
             ".endc", ".end"]
    return "\n".join(text), stop


def isf_estimate(corner, preset, folder, pool):
    """Timing shift of the read stage per unit of charge put on the stage output, one kick a cycle,
    against the noise current that the stage gives its output at each kick's bias point."""
    level = corner.vdd / 2
    text, stop = isf_deck(corner, preset, ISF_WARMUP + 2)
    calm = path.run_ngspice(text, folder, "calm", stop)
    netlist = noise.Netlist(noise.flatten(instance_lines(text), library(corner)))
    rises = measure.crossings(calm.time, calm[f"n{ISF_STAGE}"], level, "rise", f"n{ISF_STAGE}")
    reads = measure.crossings(calm.time, calm[f"n{ISF_READ}"], level, "fall", f"n{ISF_READ}")
    rise = rises[rises > path.START + ISF_WARMUP * PERIOD][0]
    read = reads[reads > rise][0]

    # Kicks across the rising transition, 2 % to 98 % of the swing, with 3 ps either side
    window = (calm.time > rise - PERIOD / 4) & (calm.time < rise + PERIOD / 4)
    times, wave = calm.time[window], calm[f"n{ISF_STAGE}"][window]
    low, high = np.flatnonzero(wave < 0.02 * corner.vdd), np.flatnonzero(wave > 0.98 * corner.vdd)
    low, high = low[times[low] < rise], high[times[high] > rise]
    if low.size == 0 or high.size == 0:
        raise BenchError(f"n{ISF_STAGE} does not swing from 2 % to 98 % within a quarter period of its edge")
    start = times[low[-1]] - rise - 3e-12
    end = times[high[0]] - rise + 3e-12
    offsets = np.linspace(start, end, ISF_KICKS)
    spacing = offsets[1] - offsets[0]
    cycles = [ISF_WARMUP + index for index in range(ISF_KICKS)]
    text, stop = isf_deck(corner, preset, ISF_WARMUP + ISF_KICKS + 2,
                          [rise + (cycle - ISF_WARMUP) * PERIOD + offset for cycle, offset in zip(cycles, offsets)])
    kicked = path.run_ngspice(text, folder, "kicked", stop)
    after = measure.crossings(kicked.time, kicked[f"n{ISF_READ}"], level, "fall", f"n{ISF_READ}")

    def shift(cycle):
        expected = read + (cycle - ISF_WARMUP) * PERIOD
        nearest = after[np.argmin(np.abs(after - expected))]
        if abs(nearest - expected) > 5e-12:
            raise BenchError(f"no n{ISF_READ} edge within 5 ps of {expected * 1e12:.1f} ps")
        return nearest - expected

    shifts = np.array([shift(cycle) for cycle in cycles])
    quiet = max(abs(shift(ISF_WARMUP + ISF_KICKS + 1)), abs(shift(ISF_WARMUP - 1)))
    if quiet > 0.02 * np.max(np.abs(shifts)):
        raise BenchError(f"cycles without a kick moved by {quiet * 1e15:.1f} fs")
    sensitivity = shifts / ISF_CHARGE     # s/C

    # White noise current at the stage output at each kick's bias point
    jobs = []
    for index, offset in enumerate(offsets):
        copy = noise.stage_copy(netlist, f"n{ISF_STAGE}", rise + offset, calm, "k")
        case = folder / f"bias{index:02d}"
        body = "\n".join([copy.text, noise.noise_control(copy.output, copy.source, WHITE_HZ / 10, WHITE_HZ * 10, case)])
        jobs.append((pool.submit(noise.run_deck, corner.header, body, case), copy))
    densities = np.array([noise.current_density(job.result(), copy, WHITE_HZ)[0] for job, copy in jobs])
    variance = float(np.sum(sensitivity ** 2 * densities / 2) * spacing)
    return {"isf_fine_stage_fs": math.sqrt(variance) * 1e15, "isf_kicks": ISF_KICKS,
            "isf_window_ps": (end - start) * 1e12, "isf_peak_s_per_c": float(np.max(np.abs(sensitivity))),
            "offsets_ps": (offsets * 1e12).tolist(), "shifts_fs": (shifts * 1e15).tolist(),
            "densities": densities.tolist()}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = path.Corner.from_environment()
    started, cpu_started = time.monotonic(), cpu_seconds()
    folder = corner.folder
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            answers_job = pool.submit(known_answers, corner, folder / "known")
            preset, step_ps = lock_codes(corner)
            (folder / "preset.json").write_text(json.dumps(preset, indent=1))
            low = tracking_band(step_ps)

            nominal_job = pool.submit(path.run_ngspice, path_deck(corner, preset, every_node=True),
                                      folder / "path", "nominal", CYCLES * PERIOD + path.START)
            lowered_job = pool.submit(path.run_ngspice, path_deck(corner, preset, LOWERED),
                                      folder / "path", "lowered", CYCLES * PERIOD + path.START)
            isf_job = pool.submit(isf_estimate, corner, preset, folder / "isf", pool)
            waves, lowered = nominal_job.result(), lowered_job.result()
            nominal_edges, lowered_edges = tile_edges(waves, corner.vdd), tile_edges(lowered, corner.vdd)

            netlist = noise.Netlist(noise.flatten(instance_lines(path_deck(corner, preset)), library(corner)))
            stages = {edge: edge_noise(netlist, waves, nominal_edges[edge], corner.vdd, corner.header,
                                       folder / edge, low, pool) for edge in ("rise", "fall")}
            answers, isf = answers_job.result(), isf_job.result()
    except (BenchError, noise.NoiseError, OSError, ValueError, RuntimeError, KeyError, IndexError) as error:
        print(f"jitter bench: {error}", file=sys.stderr)
        return 1

    poles = [stage["pole_hz"] for edge in stages.values() for stage in edge]
    if HIGH < POLE_ROOM * max(poles):
        print(f"jitter bench: the band ends at {HIGH:.3g} Hz, under {POLE_ROOM} times the fastest pole "
              f"{max(poles):.3g} Hz", file=sys.stderr)
        return 1

    totals = {edge: quadrature(stage["total_ps"] for stage in edge_stages) for edge, edge_stages in stages.items()}
    worst = max(totals, key=totals.get)
    chosen = stages[worst]
    thermal = quadrature(stage["thermal_ps"] for stage in chosen)
    flicker = quadrature(stage["flicker_ps"] for stage in chosen)
    groups = []
    for block in ("ref_select", "coarse_line", "fine_line", "tile_buffer"):
        members = [stage for stage in chosen if stage["block"] == block]
        groups.append({"name": block, "stages": len(members),
                       "thermal_ps": quadrature(stage["thermal_ps"] for stage in members),
                       "flicker_ps": quadrature(stage["flicker_ps"] for stage in members)})
    sources = []
    for stage in chosen:
        for name, (white, flick) in stage["devices"].items():
            sources += [(white, f"{name} thermal"), (flick, f"{name} flicker")]
    sources.sort(reverse=True)
    fine_stage = [stage for stage in stages["rise"] if stage["node"] == f"xfine.stage{ISF_STAGE}"]
    if len(fine_stage) != 1:
        print(f"jitter bench: fine stage {ISF_STAGE} is not on the rising edge's path", file=sys.stderr)
        return 1
    supply = {edge: (lowered_edges[edge] - nominal_edges[edge]) / (LOWERED * 1e3) * 1e12 for edge in ("rise", "fall")}

    (folder / "jitter.json").write_text(json.dumps({
        "corner": corner.name, "edge": worst, "band_hz": [low, HIGH], "rj_rms_ps": totals[worst],
        "groups": groups, "stages": stages, "isf": isf, "known": answers, "preset": preset}, indent=1))

    print("estimate: rj figures come from .noise at each stage's switching bias and the simulated edge slopes")
    print(f"rj_rms_ps = {totals[worst]:.4f}")
    print(f"rj_rise_ps = {totals['rise']:.4f}")
    print(f"rj_fall_ps = {totals['fall']:.4f}")
    print(f"thermal_ps = {thermal:.4f}")
    print(f"flicker_ps = {flicker:.4f}")
    for group in groups:
        print(f"{group['name']}_ps = {math.hypot(group['thermal_ps'], group['flicker_ps']):.4f}")
        print(f"{group['name']}_stages = {group['stages']}")
    print("largest sources: " + "; ".join(f"{name} {value:.4f} ps" for value, name in sources[:3]))
    for rank, (value, name) in enumerate(sources[:3], 1):
        print(f"source{rank}_ps = {value:.4f}")
    print(f"band_low_hz = {low:.4g}")
    print(f"band_high_hz = {HIGH:.4g}")
    print(f"fine_step_ps = {step_ps:.3f}")
    print(f"slowest_pole_hz = {min(poles):.4g}")
    print(f"fastest_pole_hz = {max(poles):.4g}")
    print(f"supply_ps_per_mv = {max(abs(value) for value in supply.values()):.4f}")
    print(f"supply_rise_ps_per_mv = {supply['rise']:.4f}")
    print(f"supply_fall_ps_per_mv = {supply['fall']:.4f}")
    for key, value in answers.items():
        print(f"{key} = {value:.4f}")
    print(f"isf_fine_stage_fs = {isf['isf_fine_stage_fs']:.3f}")
    print(f"static_fine_stage_fs = {fine_stage[0]['thermal_ps'] * 1e3:.3f}")
    print(f"isf_kicks = {isf['isf_kicks']}")
    print(f"lock_coarse = {preset['coarse']}")
    print(f"lock_rise = {preset['rise_lock']}")
    print(f"lock_fall = {preset['fall_lock']}")
    print(f"cpu_seconds = {cpu_seconds() - cpu_started:.0f}")
    print(f"seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
