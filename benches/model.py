#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   behavioural loop from reset, DVFS steps and fallback
# ------------------------------------------------------------------------------

import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from lubin import deck, measure, model, path  # noqa: E402

# Sparse table at 5.0 GHz: four matched fine codes, one crossed setting for
# the pull of the other code and the other polarity, beside a coarse sweep
# that gives every coarse unit its own delay. The fine settings share the run
# that ends with the isolated pulse, and the last of them anchors the whole
# periods of every other setting within 100 ps of it.
TABLE_FREQUENCY = 5.0e9
TABLE_DUTY      = 0.5
TABLE_CYCLES    = 7         # from power-up
TABLE_HOLD      = 6         # after a fine-code change
TABLE_MEASURED  = 2         # last tile edges of each setting
# The crossed setting spans 48 codes, because a 96-code cross did not settle
# at ss with the thermometer line (16 ps spread over its last edges).
TABLE_RUNS      = [[(0, 8, 0, 0), (0, 8, 96, 96), (0, 8, 127, 127), (0, 8, 48, 96), (0, 8, 48, 48)],
                   [(1, 10, 48, 48)]]

DUTY            = 0.55
FALLBACK_DUTY   = 0.5
RESET_CYCLES    = 1660      # the logic bench's slowest lock from reset (1,180), the window and a third more
SEARCH_CYCLES   = 1600      # the slowest first visit, the window and a third more
RELOCK_CYCLES   = 336       # the relock limit, the window and two controller cycles
WINDOW          = 64        # settled cycles averaged, two toggles of a locked code
MAXSTEP         = 0.5e-12   # s, the detector samplers need it (design note on the model detectors)
LOOKBACK        = 1.5e-9    # s, longer than the line at every corner
PRESET_EARLY_PS = 10.0

# ngspice cuts trtol to 1 once any XSPICE device is present, which held the
# line to a third of its time step. xtrtol=3 gives back most of that step.
TOLERANCES      = "reltol=2e-3 chgtol=1e-17 xtrtol=3"

GHZ = {3.2e9: "3g2", 4.0e9: "4g0", 5.0e9: "5g0"}


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def dvfs_segments(first, second, third, relocks=()):
    """Reset at first, first visits to second and third, then the reloads."""
    segments = [model.Segment("reset", first, RESET_CYCLES, f"reset {first / 1e9:g}"),
                model.Segment("step", second, SEARCH_CYCLES, f"search {second / 1e9:g}"),
                model.Segment("step", third, SEARCH_CYCLES, f"search {third / 1e9:g}")]
    before = third
    for freq in relocks:
        segments.append(model.Segment("step", freq, RELOCK_CYCLES,
                                      f"relock {before / 1e9:g} to {freq / 1e9:g}"))
        before = freq
    return segments


def shifted(params, extra_ps):
    return {key: value + extra_ps if key.startswith("base_") else value
            for key, value in params.items()}


def runs(params):
    """The two DVFS runs, the fallback run, and the cases that neither search reaches.

    Each DVFS run takes its own extra tile-path delay, chosen so that the searches find both
    polarities at as many frequencies as possible. A case that no extra delay reaches is
    preset at its first visit in the run that has one, in place of the search there.
    """
    segments = {
        # Every ordered step among the three points comes once in the first run. The
        # second run finds the other polarities and locks from reset at 5.0 GHz.
        "dvfs_a": dvfs_segments(3.2e9, 5.0e9, 4.0e9, (3.2e9, 5.0e9, 4.0e9, 5.0e9, 3.2e9, 4.0e9)),
        "dvfs_b": dvfs_segments(5.0e9, 3.2e9, 4.0e9),
    }
    orders = [tuple(segment.freq_hz for segment in segments[name][:3]) for name in segments]
    chosen, missed = model.forcing_delays(params, DUTY, orders)
    extra = dict(zip(segments, chosen))
    presets = []
    for freq, pol in sorted(missed):
        name = "dvfs_a" if freq == 5.0e9 else "dvfs_b"
        visit = next(segment for segment in segments[name][1:3] if segment.freq_hz == freq)
        visit.preset = model.preset_codes(shifted(params, extra[name]), freq, DUTY,
                                          PRESET_EARLY_PS, pol)
        visit.label = f"preset {freq / 1e9:g}"
        presets.append((name, freq, pol))

    planned = {name: (model.Sequence(DUTY, segments[name]), extra[name]) for name in segments}
    planned["fallback"] = (model.Sequence(FALLBACK_DUTY, [
        model.Segment("reset", 3.2e9, RESET_CYCLES, "fallback 3.2"),
        model.Segment("reset", 5.0e9, RESET_CYCLES, "fallback 5"),
    ], mode=1), 0.0)
    shortest = 1e12 * min(min(DUTY, 1 - DUTY) / freq for freq in GHZ)
    return planned, shortest, presets


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def segment_figures(data, sequence, vdd, fallback=False):
    results, errors = [], []
    for segment in sequence.segments:
        period = 1 / segment.freq_hz
        entry = {"label": segment.label, "kind": segment.kind, "freq_hz": segment.freq_hz}
        try:
            cycles, settled = model.lock_cycles(
                data.time, data["ref"], data["tile"], data["lock"], vdd, period,
                segment.count_from, segment.end, WINDOW,
                duty_limit=None if fallback else measure.DUTY_LIMIT)
            index = int(np.searchsorted(data.time, segment.end)) - 1
            entry.update(cycles=cycles, pol=int(data["pol"][index] > vdd / 2), **settled)
        except ValueError as error:
            errors.append(f"{segment.label}: {error}")
            index = int(np.searchsorted(data.time, segment.end)) - 1
            entry.update(pol_at_end=int(data["pol"][index] > vdd / 2),
                         lock_at_end=int(data["lock"][index] > vdd / 2))
            if not fallback:
                entry.update(at_rest(data, segment, vdd, period))
        results.append(entry)
    return results, errors


def at_rest(data, segment, vdd, period):
    """A segment that ends with lock set for a whole window, though its rising skew or its duty
    does not stay within its band: the loop rests there, so the window's duty error is its
    figure, and lock by the row's definition, which holds both, is not reached."""
    try:
        settled = model.locked_window(data.time, data["ref"], data["tile"], data["lock"], vdd, period,
                                      segment.count_from, segment.end, WINDOW)
    except ValueError:
        return {}
    index = int(np.searchsorted(data.time, segment.end)) - 1
    return {"rest_duty_error_pts": settled["duty_error_pts"], "rest_skew_ps": settled["skew_ps"],
            "pol": int(data["pol"][index] > vdd / 2)}


def run_figures(name, data, sequence, vdd):
    fallback = sequence.mode == 1
    segments, errors = segment_figures(data, sequence, vdd, fallback)
    runts = None
    try:
        runts = model.runt_pulses(data.time, data["tile"], data["ref"], data["tile_hold"], vdd,
                                  LOOKBACK)
    except ValueError as error:
        errors.append(f"runt count: {error}")
    return {"name": name, "segments": segments, "runts": runts, "errors": errors}


def read_figures(results, planned):
    """Mode, ready and write_refused of each run as its segments read them back, the worst
    segment's value where they differ, and the runs whose read-back fails."""
    figures, errors, failed = {}, [], set()
    for name, result in results.items():
        mode = planned[name][0].mode
        reads = result["reads"]
        modes = {entry["mode"] for entry in reads}
        figures[f"{name}_mode_read"] = 1 - mode if modes - {mode} else mode
        figures[f"{name}_ready_read"] = min(entry["ready"] for entry in reads)
        figures[f"{name}_write_refused"] = max(entry["write_refused"] for entry in reads)
        problems = model.read_errors(reads, mode)
        if problems:
            failed.add(name)
            errors += [f"{name} read-back: {problem}" for problem in problems]
    return figures, errors, failed


def summarize(results):
    """Row figures from the segments of the runs, what could not be measured, and the rows left
    unprinted because the loop rests with its skew or duty outside its band (signoff fails a row
    with no value)."""
    figures, errors, notes = {}, [], []

    # Lock from reset, relock and runts in the two DVFS runs
    relocks, duty = {}, {}
    runts = 0
    for name in ("dvfs_a", "dvfs_b"):
        if name not in results:
            continue
        segments = results[name]["segments"]
        first = segments[0]
        if "cycles" in first:
            figures[f"lock_cycles_{GHZ[first['freq_hz']]}"] = first["cycles"]
        for number, segment in enumerate(segments):
            # A reload that has not settled a window before the end of its segment
            # took longer than the segment allows, which is past the relock limit
            if number >= 3 and "cycles" not in segment:
                relocks[segment["label"]] = RELOCK_CYCLES - WINDOW + 1
            if "rest_duty_error_pts" in segment:
                duty[(segment["freq_hz"], segment["pol"])] = max(
                    duty.get((segment["freq_hz"], segment["pol"]), 0.0), segment["rest_duty_error_pts"],
                    key=abs)
                if number == 0:
                    notes.append(f"lock_cycles_{GHZ[segment['freq_hz']]} not printed: in {segment['label']} the "
                                 f"loop rests with lock set ({segment['rest_skew_ps']:+.2f} ps and "
                                 f"{segment['rest_duty_error_pts']:+.2f} points over the window), but its skew "
                                 f"or duty does not stay within its band, so the lock that the row asks for "
                                 f"is not reached")
            if "cycles" not in segment:
                continue
            if number >= 3:
                relocks[segment["label"]] = segment["cycles"]
            duty[(segment["freq_hz"], segment["pol"])] = max(
                duty.get((segment["freq_hz"], segment["pol"]), 0.0), segment["duty_error_pts"],
                key=abs)
        if results[name]["runts"] is not None:
            runts += results[name]["runts"]
    for key in ("lock_cycles_3g2", "lock_cycles_5g0"):
        if key not in figures and not any(note.startswith(key) for note in notes):
            errors.append(f"{key} not measured")
    if len(relocks) == 6:
        label = max(relocks, key=relocks.get)
        figures["relock_cycles"] = relocks[label]
        before, after = label.split()[1], label.split()[3]
        figures["relock_from_ghz"] = float(before)
        figures["relock_to_ghz"] = float(after)
    else:
        errors.append(f"relock measured on {len(relocks)} of 6 steps")
    if all(name in results and results[name]["runts"] is not None for name in ("dvfs_a", "dvfs_b")):
        figures["runt_pulses"] = runts
    for (freq, pol), value in sorted(duty.items()):
        figures[f"duty_error_55_{GHZ[freq]}_pol{pol}_pts"] = value
    if len(duty) == 6:
        figures["duty_error_55_pts"] = model.worst({str(key): value for key, value in duty.items()})[1]
    else:
        errors.append(f"55 % duty measured in {len(duty)} of 6 frequency and polarity cases")

    # Fallback mode
    if "fallback" in results:
        segments = results["fallback"]["segments"]
        cycles = [segment["cycles"] for segment in segments if "cycles" in segment]
        for segment in segments:
            if "cycles" in segment:
                figures[f"fallback_lock_cycles_{GHZ[segment['freq_hz']]}"] = segment["cycles"]
                figures[f"fallback_duty_error_{GHZ[segment['freq_hz']]}_pts"] = segment["duty_error_pts"]
        if len(cycles) == 2:
            figures["fallback_lock_cycles"] = max(cycles)
        else:
            errors.append("fallback lock measured at fewer than both frequencies")
    return figures, errors, notes


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cpu_seconds(who=None):
    """User and system seconds of this process and its finished ngspice runs, or of one."""
    parts = [resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN] if who is None else [who]
    return sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, parts))


def main():
    corner = path.Corner.from_environment()
    started, cpu_started = time.monotonic(), cpu_seconds()
    figures, errors, notes = {}, [], []

    # Sparse line table, coarse sweep, detector thresholds and fit
    with ThreadPoolExecutor(2) as pool:
        detectors = pool.submit(path.detector_thresholds, corner, TABLE_FREQUENCY, DUTY)
        sweep_job = pool.submit(model.coarse_sweep, corner, TABLE_FREQUENCY, TABLE_DUTY)
        table = model.shared_table(corner, TABLE_FREQUENCY, TABLE_DUTY, TABLE_RUNS,
                                   cycles=TABLE_CYCLES, hold=TABLE_HOLD, measured=TABLE_MEASURED)
        sweep, thresholds = sweep_job.result(), detectors.result()
    (corner.folder / "line_table.json").write_text(json.dumps(table, indent=1))
    (corner.folder / "coarse_sweep.json").write_text(json.dumps(sweep, indent=1))
    params = model.fit_line(table, sweep)
    params.update(thresholds)
    (corner.folder / "line_fit.json").write_text(json.dumps(params, indent=1))
    figures["table_seconds"] = time.monotonic() - started
    figures["table_cpu_seconds"] = cpu_seconds() - cpu_started
    for edge in model.EDGES:
        figures[f"detector_{edge}_ps"] = params[f"detector_{edge}_ps"]
        low, high = model.step_counts(params, edge)
        figures[f"fit_{edge}_rms_ps"] = params[f"{edge}_rms_ps"]
        figures[f"coarse_step_{edge}_ps"] = params[f"coarse_step_{edge}"]
        figures[f"tail_{edge}_ps"] = params[f"tail_{edge}64"]
        figures[f"cross_{edge}_ps"] = params[f"cross_{edge}"]
        figures[f"fine_step_{edge}_low_ps"] = float(model.fine_step(params, edge, 0))
        figures[f"fine_step_{edge}_high_ps"] = float(model.fine_step(params, edge, model.FINE_TOP - 1))
        figures[f"step_count_{edge}_low"] = low
        figures[f"step_count_{edge}_high"] = high

    # Behavioural runs side by side
    planned, shortest, presets = runs(params)
    figures["preset_cases"] = len(presets)
    for group, value in deck.code_latency(corner.name).items():
        figures[f"code_latency_{group}_ps"] = value * 1e12
    figures["dvfs_input_duty_pct"] = 100 * DUTY
    model.build_line()
    cpu_runs = cpu_seconds()

    def run(name):
        sequence, extra = planned[name]
        cells = model.cells_for(params, shortest, extra, model.BOOST)
        begun = time.monotonic()
        title = (f"lubin-edge behavioural loop, {corner.name}, {name}, "
                 f"{100 * sequence.duty:g} % duty")
        data = model.run_sequence(params, title, sequence, corner.folder / name, deck.COSIM_LIBRARY,
                                  cells=cells, maxstep=MAXSTEP, extra_ps=extra,
                                  boost=model.BOOST, tolerances=TOLERANCES, corner=corner.name)
        reads = model.read_back(data, sequence, corner.vdd)
        result = run_figures(name, data, sequence, corner.vdd)
        result.update(seconds=time.monotonic() - begun, cells=cells, extra_ps=extra, reads=reads)
        return result

    with ThreadPoolExecutor(3) as pool:
        jobs = {name: pool.submit(run, name) for name in planned}
    results = {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (RuntimeError, ValueError) as error:
            errors.append(f"{name}: {error}")
    figures["runs_cpu_seconds"] = cpu_seconds() - cpu_runs
    (corner.folder / "segments.json").write_text(json.dumps(results, indent=1, default=str))
    for result in results.values():
        for error in result["errors"]:
            # A relock segment that does not settle is counted below, past the limit
            # and a segment in which the loop rests with lock set gives its duty, not its lock
            counted = any(segment["label"] == error.split(":")[0] and
                          (segment["label"].startswith("relock") or "rest_duty_error_pts" in segment)
                          for segment in result["segments"])
            (notes if counted else errors).append(f"{result['name']} {error}")
        figures[f"{result['name']}_seconds"] = result["seconds"]
        figures[f"{result['name']}_cells"] = result["cells"]
        figures[f"{result['name']}_extra_ps"] = result["extra_ps"]

    # A run that reads back another mode, or a held or refused write, gives no row figures
    read, read_problems, failed = read_figures(results, planned)
    figures.update(read)
    errors += read_problems
    summary, summary_errors, summary_notes = summarize(
        {name: result for name, result in results.items() if name not in failed})
    figures.update(summary)
    errors += summary_errors
    notes += summary_notes

    figures["seconds"] = time.monotonic() - started
    figures["python_cpu_seconds"] = cpu_seconds(resource.RUSAGE_SELF)
    figures["ngspice_cpu_seconds"] = cpu_seconds(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = cpu_seconds() - cpu_started
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for note in notes + errors:
        print(f"model bench: {note}", file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
