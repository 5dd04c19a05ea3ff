#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# step_decks.py   block-by-block swap decks from model to transistors
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lubin import deck, measure, model, ngspice, path  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

COMMAND   = "python3 tools/step_decks.py --run"
DECKS     = Path("benches") / "steps"
RUNS      = Path("build") / "steps"
LIBRARY   = Path("build") / "cosim" / "lubin_ctrl_cosim.so"
BSIMCMG   = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
MODEL_CARD = Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")

CORNER      = "tt"
VDD         = 0.700
TEMPERATURE = 25
FREQUENCY   = loop.FREQUENCY
DUTY        = loop.DUTY
CYCLES      = loop.CYCLES
MAXSTEP     = loop.MAXSTEP

LINE_FILES     = ("ref_select.sp", "coarse_unit.sp", "coarse_line.sp",
                  "fine_stage.sp", "fine_line.sp", "tile_buffer.sp")
DETECTOR_FILES = ("detector_clocks.sp", "sense_flop.sp")
LEAF_FILES     = ("ref_select.sp", "coarse_unit.sp", "fine_stage.sp", "tile_buffer.sp",
                  "detector_clocks.sp", "sense_flop.sp", "decision_shift.sp", "tspc_div8.sp")
TOP_FILES      = ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")


@dataclass
class Step:
    name: str
    description: str
    title: str
    start: float
    files: tuple
    blocks: tuple


STEPS = [
    Step("step1_model", "every block behavioural",
         "lubin-edge step 1, behavioural loop", model.START, (), ()),
    Step("step2_lines", "transistor lines in the behavioural loop",
         "lubin-edge step 2, transistor lines", path.START, LINE_FILES,
         ("ref_select", "coarse_line", "fine_line", "tile_buffer")),
    Step("step3_detectors", "transistor lines and detectors",
         "lubin-edge step 3, transistor lines and detectors", path.START,
         LINE_FILES + DETECTOR_FILES,
         ("ref_select", "coarse_line", "fine_line", "tile_buffer",
          "detector_clocks", "sense_flop", "sense_flop")),
    Step("step4_transistors", "whole analog top as transistors",
         "lubin-edge step 4, transistor loop", path.START, LEAF_FILES + TOP_FILES,
         ("lubin_edge",)),
]


def ruled(title: str) -> str:
    rule = "* " + "-" * 78
    return "\n".join([rule, f"* {title}", rule])


def run_folder(step: Step) -> Path:
    return RUNS / step.name


def stop_time(step: Step) -> float:
    return step.start + CYCLES / FREQUENCY


# ------------------------------------------------------------------------------
# Preset from the open-loop line table
# ------------------------------------------------------------------------------

def table_corner() -> path.Corner:
    folder = ROOT / RUNS / "table"
    (folder / "line").mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header_tt.sp", folder / "cells_tt.sp"
    header.write_text("\n".join([
        ruled("header_tt.sp   tt kit and corner for the line table"),
        f".include {MODEL_CARD}",
        f".include {ROOT / 'circuits' / 'junction.inc'}",
        *corner_params(),
        "",
    ]))
    cells.write_text("\n".join([
        ruled("cells_tt.sp   leaf cells for the line table"),
        *[f".include {ROOT / 'circuits' / name}" for name in LEAF_FILES],
        "",
    ]))
    write_spiceinit(folder / "line")
    return path.Corner(CORNER, VDD, header, cells, folder)


def line_preset(fresh: bool) -> tuple[dict, dict]:
    saved = ROOT / RUNS / "line_table.json"
    if fresh or not saved.is_file():
        started = time.monotonic()
        table = model.shared_table(table_corner(), FREQUENCY, DUTY, loop.TABLE_RUNS,
                                   cycles=loop.TABLE_CYCLES, hold=loop.TABLE_HOLD, workers=2,
                                   step=MAXSTEP)
        saved.write_text(json.dumps(table, indent=1))
        print(f"line table: {len(table['points'])} points in {time.monotonic() - started:.0f} s")
    table = json.loads(saved.read_text())
    params = model.fit_line(table)
    preset = model.preset_codes(params, FREQUENCY, DUTY, loop.EARLY_PS, pol=0)
    (ROOT / RUNS / "preset.json").write_text(json.dumps(preset, indent=1))
    return params, preset


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def corner_params() -> list[str]:
    return [
        f".param vdd        = {VDD:.3f}",
        ".param cap_scale  = 1.0",
        ".param res_scale  = 1.0",
        ".param wire_scale = 1.0",
        f".temp {TEMPERATURE}",
    ]


def write_spiceinit(folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {BSIMCMG}",
        f"osdi {model.build_line()}",
        "",
    ]))


def preamble(step: Step, preset: dict) -> list[str]:
    folder = run_folder(step)
    return [
        f"* generated by tools/step_decks.py ({COMMAND})",
        ruled(f"{step.name}.sp   {step.description}"),
        f"* Run from the repository root with SPICE_USERINIT_DIR={folder}, where the",
        "* generator writes the .spiceinit with both OSDI lines and the register vectors.",
        f"* Preset: pol {preset['pol']}, coarse {preset['coarse']}, step {preset['step']}, "
        f"rise {preset['rise']}, fall {preset['fall']}.",
    ]


def kit_section(step: Step) -> list[str]:
    return [
        ruled("Kit, corner and blocks"),
        f".include {MODEL_CARD}",
        ".include circuits/junction.inc",
        *corner_params(),
        *[f".include circuits/{name}" for name in step.files],
    ]


def line_instances() -> list[str]:
    return [
        "* select and lines",
        "xselect ref pol line_in vdd 0 ref_select",
        *deck._wrap(["xcoarse", "line_in", *deck.bus("coarse", deck.COARSE_UNITS),
                     "coarse_out", "vdd", "0", "coarse_line"]),
        *deck._wrap(["xfine", "coarse_out", "fine_out", "vdd", "0", *deck.bus("rise_t", deck.FINE_LINES),
                     *deck.bus("fall_t", deck.FINE_LINES), "fine_line"]),
        "xbuffer fine_out tile vdd 0 tile_buffer",
        f"ctile tile 0 {path.TILE_LOAD}",
    ]


def detector_instances() -> list[str]:
    return [
        "* detectors",
        "xclocks ref tile clk_rise clk_fall sense sense_b vdd 0 detector_clocks",
        "xdetect_rise clk_rise sense sense_b vdd early_rise late_rise vdd 0 sense_flop",
        "xdetect_fall clk_fall sense sense_b fall_en late_fall early_fall vdd 0 sense_flop",
    ]


def digital_registers() -> list[str]:
    # Same flops as the behavioural detectors, fed from the transistor
    # detector outputs instead of their own sampling flops
    delay = f"rise_delay={model.LOGIC_DELAY:g} fall_delay={model.LOGIC_DELAY:g}"
    analog = ["clk_rise", "clk_fall", "early_rise", "early_fall"]
    lines = [
        "* detector outputs",
        f".model detector_adc adc_bridge(in_low={VDD / 2:g} in_high={VDD / 2:g} "
        f"rise_delay=1p fall_delay=1p)",
        f"adetector_adc [{' '.join(analog)}] [{' '.join(f'{node}_d' for node in analog)}] "
        "detector_adc",
        f".model flop d_dff(clk_delay={model.LOGIC_DELAY:g} {delay} ic=0)",
        f".model toggle d_tff(clk_delay={model.LOGIC_DELAY:g} {delay} ic=0)",
    ]
    return lines + model.registers_and_divider("_d")


def saved_nodes(step: Step) -> tuple:
    nodes = ("ref", "tile", "lock", "tile_hold")
    if step.name == "step4_transistors":
        nodes += ("ctl_clk",)
    return nodes + tuple(deck.bus("rise", deck.FINE_BITS)) + tuple(deck.bus("fall", deck.FINE_BITS))


def model_text(step: Step, params: dict, preset: dict) -> str:
    folder = run_folder(step)
    text = model.model_deck(params, CORNER, FREQUENCY, DUTY, CYCLES, preset, LIBRARY,
                            vector_file=str(folder / "registers.txt"),
                            raw_file=str(folder / f"{step.name}.raw"))
    title, _, body = text.partition("\n")
    return "\n".join([title, *preamble(step, preset), body])


def transistor_text(step: Step, preset: dict) -> str:
    folder = run_folder(step)
    stop = stop_time(step)
    digital = step.name != "step4_transistors"

    if step.name == "step2_lines":
        blocks = [*line_instances(), "", model._detectors(VDD, {})]
    elif step.name == "step3_detectors":
        blocks = [*line_instances(), "", *detector_instances(), "", *digital_registers()]
    else:
        blocks = [path.top_instance(), f"ctile tile 0 {path.TILE_LOAD}"]

    transient = path.transient(stop, MAXSTEP, saved_nodes(step))
    return "\n".join([
        f"{step.title}, {CORNER}, {FREQUENCY / 1e9:g} GHz, {100 * DUTY:g} % duty",
        *preamble(step, preset),
        "",
        *kit_section(step),
        "",
        ruled("Supply and reference"),
        path.supply(VDD),
        deck.reference_source(VDD, FREQUENCY, DUTY, "ref", step.start),
        "",
        ruled("Loop blocks"),
        *blocks,
        "",
        ruled("Controller"),
        deck.controller_block(VDD, LIBRARY, digital_inputs=digital, rise_t="rise_t", fall_t="fall_t",
                              latency=deck.code_latency("tt")),
        "",
        "* reset and preset",
        deck.register_stimulus(str(folder / "registers.txt")),
        "",
        transient.replace("@RAW@", str(folder / f"{step.name}.raw")),
        ".end",
        "",
    ])


def write_step(step: Step, params: dict, preset: dict) -> Path:
    folder = ROOT / run_folder(step)
    write_spiceinit(folder)
    first_edge = model.first_control_edge(FREQUENCY, DUTY) + step.start - model.START
    (folder / "registers.txt").write_text(
        deck.register_vectors(preset, first_edge, 8 / FREQUENCY))

    text = (model_text(step, params, preset) if step.name == "step1_model"
            else transistor_text(step, preset))
    target = ROOT / DECKS / f"{step.name}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def instance_count(step: Step) -> int:
    if not step.blocks:
        return 0
    texts = [(ROOT / "circuits" / name).read_text() for name in LEAF_FILES + TOP_FILES]
    return sum(path.device_count(texts, block) for block in step.blocks)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_step(step: Step) -> dict:
    folder = ROOT / run_folder(step)
    log_path, waves = folder / f"{step.name}.log", folder / f"{step.name}.raw"
    waves.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    started = time.monotonic()
    result = {"step": step.name, "instances": instance_count(step)}
    try:
        data = ngspice.run(DECKS / f"{step.name}.sp", log_path, waves, stop_time(step), ROOT, environment)
        result["seconds"] = round(time.monotonic() - started)
        figures = measure.loop_figures(data.time, data["ref"], data["tile"], VDD,
                                       1 / FREQUENCY, start=loop.measured_from(step.start, "tt"))
        result.update({key: figures[key] for key in
                       ("settle_cycles", "skew_mean_ps", "dither_pp_ps", "duty_error_pts",
                        "first_cycle")})
    except (RuntimeError, ValueError) as error:
        result["error"] = f"{error}; see {log_path.relative_to(ROOT)}"
    (folder / "figures.json").write_text(json.dumps(result, indent=1))
    return result


def report(results: list[dict]):
    print(f"{'step':<20}{'settle':>8}{'skew ps':>10}{'dither ps':>11}{'duty pts':>10}"
          f"{'devices':>9}{'seconds':>9}")
    for result in results:
        if "error" in result:
            print(f"{result['step']:<20}failed: {result['error']}")
            continue
        print(f"{result['step']:<20}{result['settle_cycles']:>8}"
              f"{result['skew_mean_ps']:>10.3f}{result['dither_pp_ps']:>11.3f}"
              f"{result['duty_error_pts']:>10.3f}{result['instances']:>9}"
              f"{result['seconds']:>9}")


def main():
    parser = argparse.ArgumentParser(description="Write and run the step decks at tt.")
    parser.add_argument("--run", action="store_true", help="run the decks after writing them")
    parser.add_argument("--table", action="store_true", help="run the line table again")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--steps", nargs="+", choices=[step.name for step in STEPS],
                        default=[step.name for step in STEPS])
    arguments = parser.parse_args()

    if not (ROOT / LIBRARY).is_file():
        sys.exit(f"{LIBRARY} is not built; run make all")
    params, preset = line_preset(arguments.table)
    print("preset: " + ", ".join(f"{key} {value}" for key, value in preset.items()))
    chosen = [step for step in STEPS if step.name in arguments.steps]
    for step in chosen:
        print(f"wrote {write_step(step, params, preset).relative_to(ROOT)}")
    if not arguments.run:
        return

    # Longest first, so the short runs fill in beside the transistor loop
    order = sorted(chosen, key=lambda step: -len(step.files))
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        finished = dict(zip([step.name for step in order], pool.map(run_step, order)))
    results = [finished[step.name] for step in chosen]
    (ROOT / RUNS / "figures.json").write_text(json.dumps(results, indent=1))
    report(results)
    if any("error" in result for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
