#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area.py   area estimate of the analog top and controller
# ------------------------------------------------------------------------------
"""Prints the area of lubin-edge as name = number lines.

    python3 tools/area.py --flow FLOW_FOLDER [--circuits circuits] [--top lubin_edge]

FLOW_FOLDER is the flow bench's run folder, for example
build/signoff/lubin_edge/spec/flow/tt_0p700v_25c, or build/flow after `make flow`.
"""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lubin import noise  # noqa: E402

FIN_PITCH_NM  = 27
POLY_PITCH_NM = 54
# Hand-placed custom analog with its wiring, wells and guard spacing takes about twice the
# summed device footprints, so the device area is doubled.
ROUTING_FACTOR = 2.0

FLOW_METRICS = "6_report.json"
CELL_AREA    = "finish__design__instance__area__stdcell"
CORE_AREA    = "finish__design__core__area"
DIE_AREA     = "finish__design__die__area"

PASSIVES = "cr"


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Analog devices
# ------------------------------------------------------------------------------

def logical_lines(text):
    try:
        return noise.logical_lines(text)
    except noise.NoiseError as error:
        raise AreaError(str(error)) from None


def fins_of(words, subcircuit):
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            try:
                fins = int(value)
            except ValueError:
                raise AreaError(f"device {words[0]} in {subcircuit}: nfin {value!r} is not a whole number") from None
            if fins < 1:
                raise AreaError(f"device {words[0]} in {subcircuit}: nfin {fins} is below one")
            return fins
    raise AreaError(f"device {words[0]} in {subcircuit} has no nfin")


def subcircuits(texts):
    """Each subcircuit's BSIM-CMG devices (fins) and instances (subcircuit names)."""
    bodies, current = {}, None
    for line in logical_lines("\n".join(texts)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            if current in bodies:
                raise AreaError(f"subcircuit {current} is defined twice")
            bodies[current] = {"fins": [], "instances": []}
        elif keyword.startswith(".ends"):
            current = None
        elif keyword.startswith(".") or current is None:
            continue
        elif keyword[0] == "n":
            bodies[current]["fins"].append(fins_of(words, current))
        elif keyword[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise AreaError(f"instance {words[0]} in {current} names no subcircuit")
            bodies[current]["instances"].append(names[-1].lower())
        elif keyword[0] not in PASSIVES:
            raise AreaError(f"element {words[0]} in {current} has no area rule")
    return bodies


def device_area_nm2(fins):
    return (fins * FIN_PITCH_NM + FIN_PITCH_NM) * (2 * POLY_PITCH_NM)


def totals(bodies, name, seen=()):
    """Devices, fins and device area (nm2) under one subcircuit, every instance counted again."""
    if name not in bodies:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} holds itself")
    body = bodies[name]
    devices = len(body["fins"])
    fins = sum(body["fins"])
    area = sum(device_area_nm2(count) for count in body["fins"])
    for child in body["instances"]:
        more = totals(bodies, child, (*seen, name))
        devices += more[0]
        fins += more[1]
        area += more[2]
    return devices, fins, area


def analog_area(texts, top="lubin_edge"):
    bodies = subcircuits(texts)
    top = top.lower()
    devices, fins, area = totals(bodies, top)

    # per block of the top, instances of one block added together
    blocks = {}
    for child in bodies[top]["instances"]:
        blocks[child] = blocks.get(child, 0.0) + totals(bodies, child)[2] / 1e6
    return {"devices": devices, "fins": fins, "device_area_um2": area / 1e6,
            "area_um2": ROUTING_FACTOR * area / 1e6, "blocks": blocks}


# ------------------------------------------------------------------------------
# Controller, from the flow's final report
# ------------------------------------------------------------------------------

def flow_area(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise AreaError(f"flow folder missing: {folder}")
    found = sorted(folder.glob(f"work/logs/*/*/*/{FLOW_METRICS}"))
    if len(found) != 1:
        raise AreaError(f"expected one {FLOW_METRICS} under {folder / 'work' / 'logs'}, found {len(found)}")
    try:
        metrics = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise AreaError(f"{found[0]} is not JSON: {error}") from None

    areas = {}
    for label, key in (("cell", CELL_AREA), ("core", CORE_AREA), ("die", DIE_AREA)):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AreaError(f"{found[0].name}: {key} is {value!r}, not a positive area")
        areas[label] = float(value)
    return areas


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flow", type=Path, required=True)
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--top", default="lubin_edge")
    arguments = parser.parse_args(argv)

    try:
        files = sorted(arguments.circuits.glob("*.sp"))
        if not files:
            raise AreaError(f"no SPICE files in {arguments.circuits}")
        analog = analog_area([file.read_text() for file in files], arguments.top)
        controller = flow_area(arguments.flow)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    # The 40 fF tile load sits on the tile's own clock net, outside the IP, so no deck
    # of circuits/ holds it and it takes no area here.
    print(f"analog_devices = {analog['devices']}")
    print(f"analog_fins = {analog['fins']}")
    for block, area in sorted(analog["blocks"].items()):
        print(f"{block}_device_area_um2 = {area:.3f}")
    print(f"analog_device_area_um2 = {analog['device_area_um2']:.2f}")
    print(f"analog_routing_factor = {ROUTING_FACTOR:g}")
    print(f"analog_area_um2 = {analog['area_um2']:.1f}")
    print(f"controller_cell_area_um2 = {controller['cell']:.1f}")
    print(f"controller_core_area_um2 = {controller['core']:.1f}")
    print(f"controller_die_area_um2 = {controller['die']:.1f}")
    print(f"total_area_um2 = {analog['area_um2'] + controller['die']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
