# ------------------------------------------------------------------------------
# power.py   per-block supplies and average power of the power decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from lubin import path

TOP = path.ROOT / "circuits" / "lubin_edge.sp"

# Supply group of every block of the analog top
GROUPS = {
    "xselect":      "select",
    "xcoarse":      "coarse",
    "xfine":        "fine",
    "xbuffer":      "buffer",
    "xclocks":      "detectors",
    "xdetect_rise": "detectors",
    "xdetect_fall": "detectors",
    "xshift_rise":  "detectors",
    "xshift_fall":  "detectors",
    "xdivider":     "divider",
}


class PowerError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Analog top with a supply for each block
# ------------------------------------------------------------------------------

def top_instances(text: str) -> list[list[str]]:
    """Instance lines of subcircuit lubin_edge, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+lubin_edge\b[^\n]*\n(.*?)^\.ends", joined, re.S | re.M | re.I)
    if not match:
        raise PowerError("no subcircuit lubin_edge in the analog top")
    rows = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() != "x":
            raise PowerError(f"the analog top holds a line that is not a block instance: {line!r}")
        rows.append(words)
    return rows


def split_supplies(text: str, groups: dict[str, str] = GROUPS, ground: str = "0") -> tuple[list[str], list[str]]:
    """The analog top's blocks at the top level, each on the supply node of its group.

    Every block must belong to a group, so that no block goes unmetered. Ports and inner nets of
    the top keep their names.
    """
    lines, used = [], []
    for words in top_instances(text):
        name = words[0].lower()
        if name not in groups:
            raise PowerError(f"block {words[0]} of the analog top has no supply group")
        supply = f"vdd_{groups[name]}"
        nodes = [supply if node == "vdd" else ground if node == "vss" else node for node in words[1:-1]]
        if supply not in nodes:
            raise PowerError(f"block {words[0]} has no vdd pin")
        lines.append(" ".join([words[0], *nodes, words[-1]]))
        if groups[name] not in used:
            used.append(groups[name])
    missing = set(groups) - {words[0].lower() for words in top_instances(text)}
    if missing:
        raise PowerError(f"supply groups name blocks that the analog top lacks: {sorted(missing)}")
    return lines, used


def supplies(groups, vdd) -> list[str]:
    """A ramped source for each group, so that every latch powers up into a definite state."""
    return [f"vsup_{group} vdd_{group} 0 pwl(0 0 {path.RAMP:.3g} {vdd:g})" for group in groups]


# ------------------------------------------------------------------------------
# Average power
# ------------------------------------------------------------------------------

def average_power(time, voltage, current, start, stop) -> float:
    """Power delivered by a source over [start, stop], in W; ngspice's branch current flows into the source."""
    time = np.asarray(time, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise PowerError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    voltage = np.broadcast_to(np.asarray(voltage, float), time.shape)
    current = np.asarray(current, float)
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise PowerError("supply waveform holds a value that is not finite")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    product = np.interp(grid, time, -voltage * current)
    return float(np.trapezoid(product, grid) / (stop - start))


def swing(time, wave, start, stop) -> float:
    """Peak-to-peak voltage over [start, stop]."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise PowerError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.ptp(wave[inside]))


def read_top(file: Path = TOP) -> str:
    if not file.is_file():
        raise PowerError(f"analog top missing: {file}")
    return file.read_text()


# ------------------------------------------------------------------------------
# Register readback
# ------------------------------------------------------------------------------

MODE_NAMES = {0: "double-edge", 1: "fallback"}
READBACK   = {"ready": 1, "write_refused": 0}   # STATUS fields every run must read


def check_readback(readbacks: dict) -> dict[int, int]:
    """The mode each gate-level run read back from CONTROL, keyed by the mode it was set to.

    readbacks holds the CONTROL and STATUS fields of the double-edge run under 0 and of the
    fallback run under 1. A run that is missing, reads another mode, or reads STATUS without
    ready or with a refused write raises.
    """
    problems = []
    modes = {}
    for mode, name in MODE_NAMES.items():
        readback = readbacks.get(mode)
        if not isinstance(readback, dict):
            problems.append(f"the {name} run has no register readback")
            continue
        values = {field: readback.get(field) for field in ("mode", *READBACK)}
        unread = sorted(field for field, value in values.items()
                        if type(value) is not int or value not in (0, 1))
        if unread:
            problems.append(f"the {name} run read no bit for {', '.join(unread)}")
            continue
        if values["mode"] != mode:
            problems.append(f"the {name} run reads mode {values['mode']} from CONTROL")
        for field, expected in READBACK.items():
            if values[field] != expected:
                problems.append(f"the {name} run reads {field} = {values[field]} from STATUS")
        modes[mode] = values["mode"]
    if problems:
        raise PowerError("register readback: " + "; ".join(problems))
    return modes
