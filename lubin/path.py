# ------------------------------------------------------------------------------
# path.py   transistor decks of the analog top and sparse line tables
# ------------------------------------------------------------------------------
"""Decks around circuits/lubin_edge.sp, run through the sign-off header and netlist."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lubin import measure, raw

ROOT = Path(__file__).resolve().parent.parent
COARSE_UNITS = 18
FINE_BITS = 7
FINE_CODES = 1 << FINE_BITS
TILE_LOAD = "40f"
SOURCE_OHMS = 200
EDGE = 15e-12


# ------------------------------------------------------------------------------
# Corner and files
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise RuntimeError("not started by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def includes(corner):
    """Header, leaf cells and the levels above them, in that order."""
    files = [corner.header, corner.netlist] + [ROOT / "circuits" / name for name in ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")]
    for file in files:
        if not file.is_file():
            raise FileNotFoundError(f"deck input missing: {file}")
    return "\n".join(f'.include "{file}"' for file in files)


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def top_instance():
    return ("xdll ref tile pol fall_en ctl_clk " + " ".join(
        [bus("coarse", COARSE_UNITS), bus("rise", FINE_BITS), bus("fall", FINE_BITS),
         bus("word_rise", 8), bus("word_fall", 8)]) + " vdd 0 lubin_edge")


def reference(frequency, duty, vdd, delay=50e-12):
    """Clock behind the bench's 200 ohm source with 15 ps edges; the ref pin is the DLL side."""
    period = 1 / frequency
    high = duty * period - EDGE
    return (f"vref ref_source 0 pulse(0 {vdd} {delay:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {period:.6g})\n"
            f"rref ref_source ref {SOURCE_OHMS}")


def thermometer(code):
    if not 0 <= code < COARSE_UNITS:
        raise ValueError(f"coarse code {code} outside 0..{COARSE_UNITS - 1}")
    return [1 if bit < code else 0 for bit in range(COARSE_UNITS)]


def binary(code):
    if not 0 <= code < FINE_CODES:
        raise ValueError(f"fine code {code} outside 0..{FINE_CODES - 1}")
    return [(code >> bit) & 1 for bit in range(FINE_BITS)]


def static_codes(vdd, pol, coarse, rise, fall, fall_enable=1):
    """Code pins held by sources, for open-loop decks only."""
    levels = [("pol", pol), ("fall_en", fall_enable)]
    levels += [(f"coarse{bit}", level) for bit, level in enumerate(thermometer(coarse))]
    levels += [(f"rise{bit}", level) for bit, level in enumerate(binary(rise))]
    levels += [(f"fall{bit}", level) for bit, level in enumerate(binary(fall))]
    return "\n".join(f"v{node} {node} 0 {vdd * level:g}" for node, level in levels)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(deck_text, folder, name, stop):
    """Run one deck; fail on any error line, a missing raw file or an early end."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, waves = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    deck.write_text(deck_text.replace("@RAW@", str(waves)))
    waves.unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|cannot open", line, re.I)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    if not waves.is_file():
        raise RuntimeError(f"ngspice wrote no waveforms for {deck.name}; see {log}")
    data = raw.read_raw(waves)
    time = data.time
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"{deck.name} ended at {time[-1]:.4g} s, before {stop:.4g} s; see {log}")
    return data


def transient(stop, step=0.5e-12, saved=("ref", "tile")):
    names = " ".join(f"v({node})" for node in saved)
    return f""".options method=trap
.control
set filetype=binary
save {names}
tran {step:.3g} {stop:.6g} 0 {step:.3g}
write @RAW@ {names}
.endc"""


# ------------------------------------------------------------------------------
# Sparse line table
# ------------------------------------------------------------------------------

def edge_delays(data, vdd, pol, skip=2):
    """Delay from the launching ref edge to the tile rising and falling edges, absolute.

    The deck starts static with ref low, so the k-th launching edge makes the k-th tile edge of its
    kind; edges before `skip` are start-up and left out.
    """
    time, ref, tile = data.time, data["ref"], data["tile"]
    ref_rise = measure.crossings(time, ref, vdd / 2, "rise")
    ref_fall = measure.crossings(time, ref, vdd / 2, "fall")
    tile_rise = measure.crossings(time, tile, vdd / 2, "rise")
    tile_fall = measure.crossings(time, tile, vdd / 2, "fall")
    launch_rise, launch_fall = (ref_rise, ref_fall) if pol == 0 else (ref_fall, ref_rise)
    count = min(len(launch_rise), len(tile_rise), len(launch_fall), len(tile_fall))
    if count <= skip:
        raise ValueError(f"only {count} tile edges in the open-loop run")
    rise = tile_rise[skip:count] - launch_rise[skip:count]
    fall = tile_fall[skip:count] - launch_fall[skip:count]
    if np.ptp(rise) > 2e-12 or np.ptp(fall) > 2e-12:
        raise ValueError(f"open-loop delay not steady: rise spread {np.ptp(rise) * 1e12:.2f} ps, fall {np.ptp(fall) * 1e12:.2f} ps")
    return float(np.mean(rise)), float(np.mean(fall))


def line_table(corner, frequency, duty, settings, cycles=5):
    """Open-loop delays of the whole analog top at a few code settings, one short run each."""
    stop = 50e-12 + cycles / frequency
    points = []
    for index, (pol, coarse, rise, fall) in enumerate(settings):
        deck = "\n".join([f"* open-loop line point {index}", includes(corner),
                          f"vsupply vdd 0 {corner.vdd}", reference(frequency, duty, corner.vdd),
                          static_codes(corner.vdd, pol, coarse, rise, fall), top_instance(),
                          f"ctile tile 0 {TILE_LOAD}", transient(stop), ".end"])
        data = run_ngspice(deck, corner.folder / "line", f"point{index}", stop)
        rise_delay, fall_delay = edge_delays(data, corner.vdd, pol)
        points.append({"pol": pol, "coarse": coarse, "rise": rise, "fall": fall,
                       "rise_delay_ps": rise_delay * 1e12, "fall_delay_ps": fall_delay * 1e12})
    return {"corner": corner.name, "vdd": corner.vdd, "points": points}

