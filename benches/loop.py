#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   closed loop on transistors against the model
# ------------------------------------------------------------------------------
"""Started by signoff at each corner; prints loop.* figures as name = number."""

import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lubin import deck, measure, model, path  # noqa: E402

FREQUENCY = 5.0e9
DUTY      = 0.45
CYCLES    = 320
EARLY_PS  = 20.0
MAXSTEP   = 0.5e-12

# Sparse table: fine codes at the middle coarse code, and two more coarse codes
TABLE_COARSE = 8
TABLE_FINE   = (0, 32, 64, 96, 127)
TABLE_EXTRA  = (4, 12)


def table_settings():
    settings = [(0, TABLE_COARSE, code, code) for code in TABLE_FINE]
    settings += [(0, coarse, 64, 64) for coarse in TABLE_EXTRA]
    return settings


# ------------------------------------------------------------------------------
# Transistor loop deck
# ------------------------------------------------------------------------------

def loop_deck(corner, stop):
    saved = ("ref", "tile", "ctl_clk", "lock", "tile_hold") + tuple(f"rise{bit}" for bit in range(7)) \
        + tuple(f"fall{bit}" for bit in range(7))
    return "\n".join([
        f"lubin-edge transistor loop, {corner.name}, {FREQUENCY / 1e9:g} GHz, {100 * DUTY:g} % duty",
        path.includes(corner),
        f"vsupply vdd 0 {corner.vdd}",
        deck.reference_source(corner.vdd, FREQUENCY, DUTY, "ref", model.START),
        path.top_instance(),
        f"ctile tile 0 {path.TILE_LOAD}",
        "",
        "* controller and its output cells",
        deck.controller_block(corner.vdd, deck.COSIM_LIBRARY),
        deck.register_stimulus("registers.txt"),
        "",
        path.transient(stop, MAXSTEP, saved),
        ".end",
    ])


def figures(data, vdd):
    period = 1 / FREQUENCY
    return measure.loop_figures(data.time, data["ref"], data["tile"], vdd, period)


def main():
    corner = path.Corner.from_environment()
    started = time.monotonic()

    # Sparse line table and fit
    table = path.line_table(corner, FREQUENCY, DUTY, table_settings())
    (corner.folder / "line_table.json").write_text(json.dumps(table, indent=1))
    params = model.fit_line(table)
    preset = model.preset_codes(params, FREQUENCY, DUTY, EARLY_PS, pol=0)
    (corner.folder / "preset.json").write_text(json.dumps(preset, indent=1))
    table_seconds = time.monotonic() - started

    # Model from the preset
    started = time.monotonic()
    model_time, model_ref, model_tile = model.run_model(params, corner.name, FREQUENCY, DUTY, CYCLES, preset,
                                                        corner.folder / "model")
    model_figures = measure.loop_figures(model_time, model_ref, model_tile, corner.vdd, 1 / FREQUENCY)
    model_seconds = time.monotonic() - started

    # Transistors from the same preset
    started = time.monotonic()
    stop = model.START + CYCLES / FREQUENCY
    folder = corner.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.txt").write_text(
        deck.register_vectors(preset, model.first_control_edge(FREQUENCY, DUTY), 8 / FREQUENCY))
    data = path.run_ngspice(loop_deck(corner, stop), folder, "loop", stop)
    loop = figures(data, corner.vdd)
    loop_seconds = time.monotonic() - started

    agreement = measure.agreement_pct(model_figures["settle_cycles"], loop["settle_cycles"])
    print(f"loop.settle_cycles = {loop['settle_cycles']}")
    print(f"loop.skew_mean_ps = {loop['skew_mean_ps']:.3f}")
    print(f"loop.dither_pp_ps = {loop['dither_pp_ps']:.3f}")
    print(f"loop.duty_error_pts = {loop['duty_error_pts']:.3f}")
    print(f"loop.settle_agreement_pct = {agreement:.2f}")
    print(f"loop.model_settle_cycles = {model_figures['settle_cycles']}")
    print(f"loop.model_skew_mean_ps = {model_figures['skew_mean_ps']:.3f}")
    print(f"loop.preset_coarse = {preset['coarse']}")
    print(f"loop.preset_rise = {preset['rise']}")
    print(f"loop.preset_fall = {preset['fall']}")
    print(f"loop.table_seconds = {table_seconds:.0f}")
    print(f"loop.model_seconds = {model_seconds:.0f}")
    print(f"loop.transistor_seconds = {loop_seconds:.0f}")


if __name__ == "__main__":
    main()
