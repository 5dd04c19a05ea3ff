#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   closed loop on transistors against the model
# ------------------------------------------------------------------------------
"""Started by signoff at each corner; prints loop.* figures as name = number."""

import hashlib
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lubin import deck, measure, model, path  # noqa: E402

FREQUENCY = 5.0e9
DUTY      = 0.45
CYCLES    = 320
EARLY_PS  = 20.0
MAXSTEP   = 1.9e-12     # s; against 1 ps it moved skew, dither and duty by under 0.6 ps and halved the time
LANDING   = deck.PRESET_FIRST + 2     # controller edge that takes CODE_COARSE in the model

# Sparse table at the loop's own frequency and duty: nine fine codes at the
# middle coarse code, its two neighbours, and one crossed setting that
# separates each code's pull on the other edge. The fine settings share the
# run that ends with the isolated pulse, with code 64 last as the anchor.
# Five fine codes left the law up to 1 ps off near code 96 at ss and 5 ps off
# above code 108 at ff, where the step grows fastest.
TABLE_COARSE   = 8
TABLE_CYCLES   = 7
TABLE_HOLD     = 6
TABLE_MEASURED = 2
TABLE_RUNS     = [[(0, TABLE_COARSE, code, code) for code in (0, 16, 32, 48)]
                  # A wider cross collapses the shorter tile phase at ss
                  + [(0, TABLE_COARSE, 48, 80)]
                  + [(0, TABLE_COARSE, code, code) for code in (80, 96, 112, 127, 64)],
                  [(0, TABLE_COARSE - 1, 64, 64)],
                  [(0, TABLE_COARSE + 1, 64, 64)]]


# The fine line records write the offsets of their worst mismatch seed; a
# study outside sign-off names that file here to run the loop with it
MISMATCH_FILE = "LUBIN_FINE_MISMATCH"


# ------------------------------------------------------------------------------
# Transistor loop deck
# ------------------------------------------------------------------------------

def fine_mismatch(file):
    """alter lines that give each fine-line device of the top its recorded DELVTRAND.

    The file must have been written for the fine line that is in circuits/ now.
    """
    record = json.loads(Path(file).read_text())
    for name, digest in record["circuits_sha256"].items():
        text = (path.ROOT / "circuits" / name).read_bytes()
        if hashlib.sha256(text).hexdigest() != digest:
            raise ValueError(f"{file} was written for another circuits/{name}")
    devices = record["devices"]
    if not devices:
        raise ValueError(f"{file} holds no devices")
    lines = [f"alter @n.xdll.xfine.{entry['device']}[delvtrand]={float(entry['delvtrand_v']):.6e}"
             for entry in devices]
    return int(record["seed"]), lines


def loop_deck(corner, stop, alterations=()):
    saved = ("ref", "tile", "ctl_clk", "lock", "tile_hold", "pol") \
        + tuple(deck.bus("coarse", deck.COARSE_UNITS)) + tuple(deck.bus("rise", deck.FINE_BITS)) \
        + tuple(deck.bus("fall", deck.FINE_BITS))
    return "\n".join([
        f"lubin-edge transistor loop, {corner.name}, {FREQUENCY / 1e9:g} GHz, {100 * DUTY:g} % duty",
        path.includes(corner),
        path.supply(corner.vdd),
        deck.reference_source(corner.vdd, FREQUENCY, DUTY, "ref", path.START),
        path.top_instance(),
        f"ctile tile 0 {path.TILE_LOAD}",
        "",
        "* controller and its output cells",
        deck.controller_block(corner.vdd, deck.COSIM_LIBRARY, rise_t="rise_t", fall_t="fall_t",
                              latency=deck.code_latency(corner.name)),
        deck.register_stimulus("registers.txt"),
        "",
        path.transient(stop, MAXSTEP, saved).replace("\ntran ", "\n" + "".join(
            f"{line}\n" for line in alterations) + "tran ", 1),
        ".end",
    ])


def expected_landing(start, corner):
    """When the coarse preset reaches the line, with the model's divider phase."""
    first_edge = start + model.first_control_edge(FREQUENCY, DUTY) - model.START
    return (first_edge + LANDING * 8 / FREQUENCY + deck.code_latency(corner)["coarse"]
            + deck.OUTPUT_EDGE)


def after_landing(landing):
    return landing + 2 * 8 / FREQUENCY


def measured_from(start, corner):
    """Start of the measured cycles when the preset lands as the model's divider takes it."""
    return after_landing(expected_landing(start, corner))


def landed_codes(data, vdd, preset):
    """When the transistor deck's code pins first hold the preset.

    The TSPC divider starts at any of its phases, so the preset can land a controller cycle
    later than the model's divider would take it.
    """
    nodes = ("pol", *deck.bus("coarse", deck.COARSE_UNITS), *deck.bus("rise", deck.FINE_BITS),
             *deck.bus("fall", deck.FINE_BITS))
    wanted = {key: preset[key] for key in ("pol", "coarse", "rise", "fall")}
    return measure.codes_reached(data.time, {node: data[node] for node in nodes}, vdd, wanted)


def figures(time_axis, ref, tile, vdd, landing, launch_delay):
    # Measured from two controller cycles after the preset lands, because the preset moves the
    # coarse code by several units at once and can swallow a pulse; cycle numbers still count
    # from the first reference edge
    start = after_landing(landing)
    result = measure.loop_figures(time_axis, ref, tile, vdd, 1 / FREQUENCY, start=start)
    table = measure.cycle_table(time_axis, ref, tile, vdd, 1 / FREQUENCY, start=start)
    result["initial_skew_ps"] = float(table["rise_skew"][0] * 1e12)

    # Settling counted from the cycle at which the preset step lands
    ref_rises = measure.crossings(time_axis, ref, vdd / 2, "rise", "reference")
    result["landing_cycle"] = measure.landing_cycle(ref_rises, landing, launch_delay,
                                                    table["rise_skew"][0])
    # The agreement row counts rising skew alone; the figure that also waits for the duty is printed
    # beside it
    result["settle_from_step"] = measure.settle_from(result["skew_settle_cycles"], result["landing_cycle"])
    result["duty_settle_from_step"] = measure.settle_from(result["settle_cycles"], result["landing_cycle"])
    return result


def code_sequence(data, vdd):
    """Codes on the pins half a controller cycle after each controller clock edge."""
    nodes = ("pol", *deck.bus("coarse", deck.COARSE_UNITS), *deck.bus("rise", deck.FINE_BITS),
             *deck.bus("fall", deck.FINE_BITS))
    edges = measure.crossings(data.time, data["ctl_clk"], vdd / 2, "rise", "ctl_clk")
    moments = edges + 4 / FREQUENCY
    moments = moments[moments < data.time[-1]]
    return measure.code_sequence(data.time, {node: data[node] for node in nodes}, vdd, moments)


def cpu_seconds():
    """User and system seconds of this process and its finished ngspice runs."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def main():
    corner = path.Corner.from_environment()
    started, cpu_started = time.monotonic(), cpu_seconds()

    # Sparse line table, detector thresholds and fit
    with ThreadPoolExecutor(1) as pool:
        detectors = pool.submit(path.detector_thresholds, corner, FREQUENCY, DUTY)
        table = model.shared_table(corner, FREQUENCY, DUTY, TABLE_RUNS, cycles=TABLE_CYCLES,
                                   hold=TABLE_HOLD, measured=TABLE_MEASURED)
        thresholds = detectors.result()
    (corner.folder / "line_table.json").write_text(json.dumps(table, indent=1))
    params = model.fit_line(table)
    params.update(thresholds)
    preset = model.preset_codes(params, FREQUENCY, DUTY, EARLY_PS, pol=0)
    (corner.folder / "preset.json").write_text(json.dumps(preset, indent=1))
    table_seconds = time.monotonic() - started
    table_cpu_seconds = cpu_seconds() - cpu_started
    launch_delay = 1e-12 * float(model.line_delay(params, "rise", preset["pol"], preset["coarse"],
                                                  preset["rise"]))

    # Model and transistors from the same preset, side by side
    stop = path.START + CYCLES / FREQUENCY
    folder = corner.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.txt").write_text(
        deck.register_vectors(preset, model.first_control_edge(FREQUENCY, DUTY) + path.START - model.START,
                              8 / FREQUENCY))

    def run_model():
        started = time.monotonic()
        waves = model.run_model(params, corner.name, FREQUENCY, DUTY, CYCLES, preset, corner.folder / "model")
        return (figures(*waves, corner.vdd, expected_landing(model.START, corner.name), launch_delay),
                time.monotonic() - started)

    seed, alterations = None, ()
    if os.environ.get(MISMATCH_FILE):
        seed, alterations = fine_mismatch(os.environ[MISMATCH_FILE])

    def run_transistors():
        started = time.monotonic()
        data = path.run_ngspice(loop_deck(corner, stop, alterations), folder, "loop", stop)
        landing = landed_codes(data, corner.vdd, preset)
        result = figures(data.time, data["ref"], data["tile"], corner.vdd, landing, launch_delay)
        result["codes"] = code_sequence(data, corner.vdd)
        return result, time.monotonic() - started

    with ThreadPoolExecutor(2) as pool:
        model_job, loop_job = pool.submit(run_model), pool.submit(run_transistors)
        model_figures, model_seconds = model_job.result()
        loop, loop_seconds = loop_job.result()

    texts = [corner.netlist.read_text()] + [(path.ROOT / "circuits" / name).read_text()
                                            for name in ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")]
    agreement = measure.agreement_pct(model_figures["settle_from_step"], loop["settle_from_step"])
    duty_agreement = measure.agreement_pct(model_figures["duty_settle_from_step"],
                                           loop["duty_settle_from_step"])
    print(f"settle_cycles = {loop['settle_cycles']}")
    print(f"skew_mean_ps = {loop['skew_mean_ps']:.3f}")
    print(f"dither_pp_ps = {loop['dither_pp_ps']:.3f}")
    print(f"duty_error_pts = {loop['duty_error_pts']:.3f}")
    print(f"settle_agreement_pct = {agreement:.2f}")
    print(f"duty_settle_agreement_pct = {duty_agreement:.2f}")
    print(f"model_settle_cycles = {model_figures['settle_cycles']}")
    print(f"landing_cycle = {loop['landing_cycle']}")
    print(f"model_landing_cycle = {model_figures['landing_cycle']}")
    print(f"settle_from_step = {loop['settle_from_step']}")
    print(f"model_settle_from_step = {model_figures['settle_from_step']}")
    print(f"duty_settle_from_step = {loop['duty_settle_from_step']}")
    print(f"model_duty_settle_from_step = {model_figures['duty_settle_from_step']}")
    print(f"measured_from_cycle = {loop['first_cycle']}")
    print(f"initial_skew_ps = {loop['initial_skew_ps']:.3f}")
    print(f"model_initial_skew_ps = {model_figures['initial_skew_ps']:.3f}")
    print(f"model_skew_mean_ps = {model_figures['skew_mean_ps']:.3f}")
    print(f"detector_rise_ps = {params['detector_rise_ps']:.3f}")
    print(f"detector_fall_ps = {params['detector_fall_ps']:.3f}")
    print(f"instances = {path.device_count(texts)}")
    for group, value in deck.code_latency(corner.name).items():
        print(f"code_latency_{group}_ps = {value * 1e12:.1f}")
    if seed is not None:
        print(f"fine_mismatch_seed = {seed}")
        print(f"fine_mismatch_devices = {len(alterations)}")
    window = measure.WINDOW // 8
    for edge in ("rise", "fall"):
        values = measure.toggle_values(loop["codes"], edge, window)
        print(f"code_values_{edge} = {len(values)}")
    (folder / "code_sequence.csv").write_text("cycle,pol,coarse,rise,fall\n" + "".join(
        f"{index},{entry['pol']},{entry['coarse']},{entry['rise']},{entry['fall']}\n"
        for index, entry in enumerate(loop["codes"])))
    print("code sequence, controller cycles from the first, coarse/rise/fall: " + " ".join(
        f"{entry['coarse']}/{entry['rise']}/{entry['fall']}" for entry in loop["codes"]))
    print(f"preset_coarse = {preset['coarse']}")
    print(f"preset_rise = {preset['rise']}")
    print(f"preset_fall = {preset['fall']}")
    print(f"table_seconds = {table_seconds:.0f}")
    print(f"model_seconds = {model_seconds:.0f}")
    print(f"transistor_seconds = {loop_seconds:.0f}")
    print(f"table_cpu_seconds = {table_cpu_seconds:.0f}")
    print(f"cpu_seconds = {cpu_seconds() - cpu_started:.0f}")


if __name__ == "__main__":
    main()
