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

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lubin import deck, measure, model, path  # noqa: E402

FREQUENCY = 5.0e9
DUTY      = 0.45
CYCLES    = 320
EARLY_PS  = 20.0
MAXSTEP   = 1.9e-12     # s; against 1 ps it moved skew, dither and duty by under 0.6 ps and halved the time
LANDING   = deck.PRESET_FIRST + 2     # controller edge that takes CODE_COARSE in the model
MOVE_SPREAD = 60e-12    # s, pin groups of one move land within this of each other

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


def fine_run(coarse):
    return ([(0, coarse, code, code) for code in (0, 16, 32, 48)]
            # A wider cross collapses the shorter tile phase at ss
            + [(0, coarse, 48, 80)]
            + [(0, coarse, code, code) for code in (80, 96, 112, 127, 64)])


TABLE_RUNS     = [fine_run(TABLE_COARSE), [(0, TABLE_COARSE - 1, 64, 64)], [(0, TABLE_COARSE + 1, 64, 64)]]

# The loop's own table: the fine codes at the coarse code where the preset lands, and every coarse
# unit from a coarse sweep. The fine run starts at the code where the corner's preset landed in
# the sign-off runs, and is taken again wherever the fit's preset lands instead.
LANDING_COARSE = {"tt": 8, "ss": 3, "ff": 1}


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
    result["peak_after_crossing_ps"] = measure.peak_after_crossing(table["rise_skew"]) * 1e12
    result["cycle"], result["rise_skew"] = table["cycle"], table["rise_skew"]
    return result


def code_errors(data, vdd, params, landing):
    """Law delay less the transistor delay of the rising tile edge, at every code held from the
    preset's landing on.

    Each held code is judged at its last tile edge that left the line input after the code
    arrived and reached the tile before the next move arrived.
    """
    nodes = ("pol", *deck.bus("coarse", deck.COARSE_UNITS), *deck.bus("rise", deck.FINE_BITS),
             *deck.bus("fall", deck.FINE_BITS))
    spans = measure.held_codes(data.time, {node: data[node] for node in nodes}, vdd, MOVE_SPREAD)
    refs = measure.crossings(data.time, data["ref"], vdd / 2, "rise", "reference")
    tiles = measure.crossings(data.time, data["tile"], vdd / 2, "rise", "tile")
    period, errors = 1 / FREQUENCY, []
    for span in spans:
        if span["begin"] < landing - MOVE_SPREAD:
            continue
        law = 1e-12 * float(model.line_delay(params, "rise", span["pol"], span["coarse"], span["rise"],
                                             span["fall"]))
        settled = tiles[(tiles > span["begin"] + law + period / 2) & (tiles < span["end"])]
        if settled.size == 0:
            continue
        launch = refs[np.argmin(np.abs(refs - (settled[-1] - law)))]
        errors.append({**span, "error_ps": (law - (settled[-1] - launch)) * 1e12})
    if not errors:
        raise ValueError("no code held long enough to judge its delay")
    return errors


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

    # Coarse sweep, fine table at the landing code, detector thresholds and fit
    def fine_table(coarse):
        return model.shared_table(corner, FREQUENCY, DUTY, [fine_run(coarse)], cycles=TABLE_CYCLES,
                                  hold=TABLE_HOLD, measured=TABLE_MEASURED)

    table_coarse = LANDING_COARSE[corner.name.split("_")[0]]
    with ThreadPoolExecutor(2) as pool:
        detectors = pool.submit(path.detector_thresholds, corner, FREQUENCY, DUTY)
        sweep_job = pool.submit(model.coarse_sweep, corner, FREQUENCY, DUTY)
        table = fine_table(table_coarse)
        sweep, thresholds = sweep_job.result(), detectors.result()
    params = model.fit_line(table, sweep)
    preset = model.preset_codes(params, FREQUENCY, DUTY, EARLY_PS, pol=0)
    table_runs = 1
    if preset["coarse"] != table_coarse:
        table_coarse = preset["coarse"]
        table = fine_table(table_coarse)
        params = model.fit_line(table, sweep)
        preset = model.preset_codes(params, FREQUENCY, DUTY, EARLY_PS, pol=0)
        table_runs = 2
        if preset["coarse"] != table_coarse:
            raise ValueError(f"the preset moves from coarse {table_coarse} to {preset['coarse']} with the "
                             "table taken at its landing code, so the model would extrapolate")
    params.update(thresholds)
    (corner.folder / "line_table.json").write_text(json.dumps(table, indent=1))
    (corner.folder / "coarse_sweep.json").write_text(json.dumps(sweep, indent=1))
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
        data = model.run_model_waves(params, corner.name, FREQUENCY, DUTY, CYCLES, preset,
                                     corner.folder / "model")
        landing = model.codes_landed(data, params, preset)
        return (figures(data.time, data["ref"], data["tile"], corner.vdd, landing, launch_delay),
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
        result["code_errors"] = code_errors(data, corner.vdd, params, landing)
        falls = measure.crossings(data.time, data["ref"], corner.vdd / 2, "fall", "reference")
        clocks = measure.crossings(data.time, data["ctl_clk"], corner.vdd / 2, "rise", "ctl_clk")[2:]
        result["ctl_clk_lag_ps"] = 1e12 * float(np.median([clock - falls[falls < clock].max()
                                                           for clock in clocks]))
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
    print(f"landing_delay_error_ps = {model_figures['initial_skew_ps'] - loop['initial_skew_ps']:.3f}")
    # Both runs from their own step, because the TSPC divider powers up in any of its phases
    difference = measure.largest_difference(model_figures["cycle"], model_figures["rise_skew"], loop["cycle"],
                                            loop["rise_skew"], loop["landing_cycle"], loop["skew_settle_cycles"],
                                            shift=model_figures["landing_cycle"] - loop["landing_cycle"])
    print(f"largest_skew_difference_ps = {1e12 * difference:.3f}")
    print(f"peak_after_crossing_ps = {loop['peak_after_crossing_ps']:.3f}")
    print(f"model_peak_after_crossing_ps = {model_figures['peak_after_crossing_ps']:.3f}")
    errors = loop["code_errors"]
    worst = max(errors, key=lambda entry: abs(entry["error_ps"]))
    print(f"law_error_codes = {len(errors)}")
    landed = [entry for entry in errors
              if all(entry[key] == preset[key] for key in ("pol", "coarse", "rise", "fall"))]
    if not landed:
        raise ValueError("the preset codes were never held long enough to judge their delay")
    print(f"law_error_landing_ps = {landed[0]['error_ps']:.3f}")
    print(f"law_error_largest_ps = {worst['error_ps']:.3f}")
    print("law error at each held code, coarse/rise/fall:ps " + " ".join(
        f"{entry['coarse']}/{entry['rise']}/{entry['fall']}:{entry['error_ps']:.2f}" for entry in errors))
    print(f"table_coarse = {table_coarse}")
    print(f"table_runs = {table_runs}")
    for edge in ("rise", "fall"):
        print(f"tail_{edge}_ps = {params[f'tail_{edge}64']:.3f}")
        print(f"sweep_offset_{edge}_ps = {params[f'sweep_offset_{edge}_ps']:.3f}")
        print(f"coarse_units_{edge}_ps = " + " ".join(f"{params[f'unit_{edge}{unit}']:.2f}"
                                                      for unit in range(model.UNITS)))
    print(f"detector_rise_ps = {params['detector_rise_ps']:.3f}")
    print(f"detector_fall_ps = {params['detector_fall_ps']:.3f}")
    print(f"instances = {path.device_count(texts)}")
    for group, value in deck.code_latency(corner.name).items():
        print(f"code_latency_{group}_ps = {value * 1e12:.1f}")
    print(f"ctl_clk_lag_ps = {loop['ctl_clk_lag_ps']:.1f}")
    print(f"model_ctl_clk_lag_ps = {1e12 * (model.CTL_LAG + model.DIVIDER_LAG[corner.name.split('_')[0]]):.1f}")
    if seed is not None:
        print(f"fine_mismatch_seed = {seed}")
        print(f"fine_mismatch_devices = {len(alterations)}")
    window = measure.WINDOW // 8
    for edge in ("rise", "fall"):
        values = measure.toggle_values(loop["codes"], edge, window)
        print(f"code_values_{edge} = {len(values)}")
    for name, result in (("transistor", loop), ("model", model_figures)):
        (corner.folder / f"{name}_cycles.csv").write_text("cycle,rise_skew_ps\n" + "".join(
            f"{cycle},{1e12 * skew:.4f}\n" for cycle, skew in zip(result["cycle"], result["rise_skew"])))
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
