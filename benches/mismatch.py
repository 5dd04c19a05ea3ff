#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py   detector offsets under threshold mismatch
# ------------------------------------------------------------------------------
"""Started by signoff at each corner; prints mismatch.* figures as name = number."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lubin import deck, measure, path  # noqa: E402

SEEDS      = tuple(range(1, 41))
SIGMA_VT   = 0.015      # V
FREQUENCY  = 5.0e9
DUTY       = 0.45
START      = 120e-12    # s, first reference rise, after the supply ramp
SPAN       = 6e-12      # s, each side of zero skew, where the bisection starts
RESOLUTION = 0.2e-12    # s, bracket width at which the bisection stops
READ       = 0.55       # of the period after the falling reference edge, when both decisions are read
MAXSTEP    = 1e-12
CHECK_GAIN = 0.01       # least relative current change from one sigma
UNDECIDED  = (0.25, 0.75)
EDGES      = ("rise", "fall")
MISMATCHED = ("detector_clocks", "sense_flop")

# Gate loads that the analog top hangs on ref and clk_rise, taken from the
# neighbouring cells: (cell, port, node in the copy, instances in the top)
LOADS = (("ref_select", "ref", "ref", 1), ("tspc_div8", "ref", "ref", 1),
         ("decision_shift", "clk", "clk_rise", 2))


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def statements(text):
    """Word lists of the netlist, continuations joined and comments cut."""
    joined = re.sub(r"\n\+", " ", text)
    result = []
    for line in joined.splitlines():
        words = re.split(r"\s[$;]", " " + line)[0].split()
        if words and not words[0].startswith("*"):
            result.append(words)
    return result


def subcircuit(text, name):
    """Ports and body statements of one subcircuit."""
    ports, body, inside = None, [], False
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise ValueError(f"subcircuit {name} has no .ends")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise ValueError(f"subcircuit {name} defined twice")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return ports, body


def device(words):
    """Name, terminals, model and parameters of one BSIM-CMG instance line."""
    line = " ".join(words)
    if not words[0][0] in "Nn" or len(words) < 7:
        raise ValueError(f"not a device line: {line}")
    terminals, model, settings = words[1:5], words[5], words[6:]
    if any("=" in word for word in terminals + [model]) or not re.fullmatch(r"[np]mos_\w+", model, re.I):
        raise ValueError(f"device line without four terminals and a model: {line}")
    parameters = {}
    for word in settings:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"device parameter without a value in: {line}")
        parameters[key.lower()] = value
    if "nfin" not in parameters:
        raise ValueError(f"device without nfin: {line}")
    if "delvtrand" in parameters:
        raise ValueError(f"device already carries delvtrand: {line}")
    return {"name": words[0], "terminals": terminals, "model": model, "parameters": parameters}


def devices(text, name):
    """Device names of a subcircuit; any other statement except a capacitor fails."""
    _, body = subcircuit(text, name)
    names = []
    for words in body:
        if words[0][0] in "Nn":
            names.append(device(words)["name"])
        elif not (words[0][0] in "Cc" and len(words) == 4):
            raise ValueError(f"{name}: cannot give mismatch to statement {' '.join(words)}")
    if not names:
        raise ValueError(f"{name}: no devices")
    return names


def mismatched_copy(text, name, copy, shifts):
    """The subcircuit under a new name, each device with its own DELVTRAND in V."""
    ports, body = subcircuit(text, name)
    names = devices(text, name)
    if len(shifts) != len(names):
        raise ValueError(f"{name}: {len(shifts)} threshold shifts for {len(names)} devices")
    lines, values = [f".subckt {copy} {' '.join(ports)}"], iter(shifts)
    for words in body:
        if words[0][0] in "Nn":
            lines.append(" ".join(words) + f" delvtrand={next(values):.6e}")
        else:
            lines.append(" ".join(words))
    return "\n".join(lines + [f".ends {copy}"])


def gate_loads(text, cell, port):
    """Devices of a cell whose gate is on the port, with drain and source on their own body."""
    _, body = subcircuit(text, cell)
    loads = []
    for words in body:
        if words[0][0] not in "Nn" or words[2].lower() != port:
            continue
        found = device(words)
        bulk = found["terminals"][3]
        settings = " ".join(f"{key}={value}" for key, value in found["parameters"].items())
        loads.append((found["model"], bulk, settings))
    if not loads:
        raise ValueError(f"{cell}: no device gated by {port}")
    return loads


def load_subcircuit(text):
    """Input gate loads of the neighbouring cells on ref and clk_rise."""
    lines = [".subckt detector_loads ref clk_rise vdd vss"]
    for cell, port, node, count in LOADS:
        for instance in range(count):
            for index, (model, bulk, settings) in enumerate(gate_loads(text, cell, port)):
                lines.append(f"Nload_{cell}{instance}_{index} {bulk} {node} {bulk} {bulk} {model} {settings}")
    return "\n".join(lines + [".ends detector_loads"])


# ------------------------------------------------------------------------------
# Draws, decisions and statistics
# ------------------------------------------------------------------------------

def draws(count, seed, sigma=SIGMA_VT):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def decisions(levels, vdd):
    """Early (True) or late from the flop outputs, and where a level near mid-rail left it undecided."""
    levels = np.asarray(levels, float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("decision levels missing or not finite")
    low, high = UNDECIDED
    return levels >= high * vdd, (levels > low * vdd) & (levels < high * vdd)


def narrowed(low, high, tested, early, undecided):
    """Bracket after one test: an early decision moves the low end, a late one the high end.

    A flop that is still undecided a whole cycle after its clock was tested within its metastable
    window, far narrower than the resolution, so its bracket closes on the tested skew. A closed
    bracket stays closed.
    """
    low, high, tested = (np.asarray(values, float) for values in (low, high, tested))
    early, undecided = np.asarray(early, bool), np.asarray(undecided, bool)
    if not (low.shape == high.shape == tested.shape == early.shape == undecided.shape):
        raise ValueError("bracket, tests and decisions differ in length")
    open_ = high > low
    if np.any(high < low) or np.any(open_ & ((tested <= low) | (tested >= high))):
        raise ValueError("a test skew lies outside its bracket")
    located = open_ & undecided
    new_low = np.where(located, tested, np.where(open_ & early, tested, low))
    new_high = np.where(located, tested, np.where(open_ & ~early, tested, high))
    return new_low, new_high


def inside(low, high, span):
    """Checks that the bisection left both starting ends of every bracket.

    A copy whose threshold lies beyond an end, or that never flips from early to late, keeps
    that end of its bracket to the last step.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    wrong = np.flatnonzero((low <= -span) | (high >= span))
    if wrong.size:
        raise ValueError(f"copies {wrong.tolist()} do not flip from early to late within "
                         f"{span * 1e12:g} ps of zero skew")


def offset_figures(offsets):
    """Mean, sample sigma and |mean| + 3 sigma, untrimmed."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets: needs at least two finite values")
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def samples(netlist_text):
    """Mismatched copies of the detector cells, one clock pair and two flops a seed."""
    counts = {name: len(devices(netlist_text, name)) for name in MISMATCHED}
    texts = []
    for copy, seed in enumerate(SEEDS):
        values = draws(counts["detector_clocks"] + 2 * counts["sense_flop"], seed)
        clocks, rise, fall = np.split(values, [counts["detector_clocks"],
                                               counts["detector_clocks"] + counts["sense_flop"]])
        texts += [mismatched_copy(netlist_text, "detector_clocks", f"detector_clocks_{copy}", clocks),
                  mismatched_copy(netlist_text, "sense_flop", f"sense_flop_rise_{copy}", rise),
                  mismatched_copy(netlist_text, "sense_flop", f"sense_flop_fall_{copy}", fall)]
    return "\n\n".join(texts), len(SEEDS) * (counts["detector_clocks"] + 2 * counts["sense_flop"])


def ref_times(cycles):
    """Source mid-rail crossings of the rising and falling reference edges."""
    period = 1 / FREQUENCY
    rises = START + np.arange(cycles) * period + deck.REF_EDGE / 2
    return rises, rises + DUTY * period


def ref_source(vdd, cycles):
    period, points = 1 / FREQUENCY, [(0.0, 0.0)]
    for begin in START + np.arange(cycles) * period:
        points += [(begin, 0.0), (begin + deck.REF_EDGE, vdd), (begin + DUTY * period, vdd),
                   (begin + DUTY * period + deck.REF_EDGE, 0.0)]
    return "vref ref_source 0 pwl(" + " ".join(f"{moment:.6g} {level:g}" for moment, level in points) + ")"


def tile_source(name, node, vdd, rises, falls):
    """PWL tile buffer input that falls before each wanted tile rise and rises before each fall."""
    points = [(0.0, vdd)]
    for rise, fall in zip(rises, falls):
        points += [(rise - deck.REF_EDGE / 2, vdd), (rise + deck.REF_EDGE / 2, 0.0),
                   (fall - deck.REF_EDGE / 2, 0.0), (fall + deck.REF_EDGE / 2, vdd)]
    moments = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise ValueError(f"{name}: tile edges overlap")
    return f"{name} {node} 0 pwl(" + " ".join(f"{moment:.6g} {level:g}" for moment, level in points) + ")"


def sample_deck(corner, models, loads, copies, skews, lags, title):
    """One deck with every copy; skews[edge] has one row per copy and one column per cycle."""
    cycles = skews["rise"].shape[1]
    rises, falls = ref_times(cycles)
    stop = falls[-1] + (READ + 0.05) / FREQUENCY
    lines = [f"* {title}", path.includes(corner), models, loads, path.supply(corner.vdd),
             ref_source(corner.vdd, cycles), f"vfall_en fall_en 0 {corner.vdd:g}"]
    saved = []
    for copy in copies:
        lines += [
            f"rref{copy} ref_source ref{copy} {deck.REF_OHMS}",
            tile_source(f"vtile{copy}", f"tile_in{copy}", corner.vdd,
                        rises + skews["rise"][copy] - lags["rise"], falls + skews["fall"][copy] - lags["fall"]),
            f"xbuffer{copy} tile_in{copy} tile{copy} vdd 0 tile_buffer",
            f"ctile{copy} tile{copy} 0 {path.TILE_LOAD}",
            f"xclocks{copy} ref{copy} tile{copy} clk_rise{copy} clk_fall{copy} sense{copy} sense_b{copy} vdd 0 "
            f"detector_clocks_{copy}",
            f"xrise{copy} clk_rise{copy} sense{copy} sense_b{copy} vdd early_rise{copy} late_rise{copy} vdd 0 "
            f"sense_flop_rise_{copy}",
            f"xfall{copy} clk_fall{copy} sense{copy} sense_b{copy} fall_en late_fall{copy} early_fall{copy} vdd 0 "
            f"sense_flop_fall_{copy}",
            f"xloads{copy} ref{copy} clk_rise{copy} vdd 0 detector_loads",
        ]
        saved += [f"ref{copy}", f"tile{copy}", f"early_rise{copy}", f"early_fall{copy}"]
    lines += [path.transient(stop, MAXSTEP, saved), ".end"]
    return "\n".join(lines), stop


def check_deck(corner):
    """One device of each type without and with one sigma of DELVTRAND, as the copies give it."""
    lines = [f"* DELVTRAND check, {corner.name}", f'.include "{corner.header}"', "vgate gate 0 {vdd/2}"]
    for kind, model, rail in (("n", "nmos_lvt", "0"), ("p", "pmos_lvt", "vdd")):
        for index, shift in enumerate((0.0, SIGMA_VT)):
            lines += [f"ncheck_{kind}{index} drain_{kind}{index} gate {rail} {rail} {model} nfin=2 "
                      f"delvtrand={shift:g}",
                      f"vcheck_{kind}{index} drain_{kind}{index} 0 {{vdd/2}}"]
    lines += ["vsupply vdd 0 {vdd}", ".control", "op",
              *[f"print i(vcheck_{kind}{index})" for kind in "np" for index in (0, 1)], ".endc", ".end"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def delvtrand_gains(corner):
    folder = corner.folder / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    deck_file, log = folder / "check.sp", folder / "check.log"
    deck_file.write_text(check_deck(corner))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    currents = dict(re.findall(r"^i\(vcheck_(\w+)\)\s*=\s*(\S+)", text, re.M | re.I))
    if done.returncode != 0 or len(currents) != 4:
        raise RuntimeError(f"DELVTRAND check failed (exit {done.returncode}); see {log}")
    return {kind: abs(float(currents[f"{kind}1"])) / abs(float(currents[f"{kind}0"])) - 1 for kind in "np"}


def buffer_lags(corner, models, loads):
    """Delays from the tile buffer input to the tile, for the rising and the falling tile edge."""
    zero = {edge: np.zeros((1, 2)) for edge in EDGES}
    text, stop = sample_deck(corner, models, loads, [0], zero, {edge: 0.0 for edge in EDGES}, "buffer lags")
    data = path.run_ngspice(text, corner.folder / "mismatch", "lags", stop)
    rises, falls = ref_times(2)
    level = corner.vdd / 2
    tile_rise = measure.crossings(data.time, data["tile0"], level, "rise", "tile")
    tile_fall = measure.crossings(data.time, data["tile0"], level, "fall", "tile")
    return {"rise": float(np.median(tile_rise[-2:] - rises)), "fall": float(np.median(tile_fall[-2:] - falls))}


def measured_skews(data, copies, vdd, cycles):
    """Tile against ref skew, early decision and undecided flag of every copy, edge and cycle.

    Both decisions are read at the next reference rise, where the shift register takes them.
    The fall decision settles 60 to 80 ps after the falling reference edge at tt, so an
    earlier read would find it still moving.
    """
    level, period = vdd / 2, 1 / FREQUENCY
    skews = {edge: np.zeros((len(copies), cycles)) for edge in EDGES}
    early = {edge: np.zeros((len(copies), cycles), bool) for edge in EDGES}
    undecided = {edge: np.zeros((len(copies), cycles), bool) for edge in EDGES}
    moments = ref_times(cycles)[1] + READ * period
    for row, copy in enumerate(copies):
        for edge in EDGES:
            refs = measure.crossings(data.time, data[f"ref{copy}"], level, edge, f"ref{copy}")
            tiles = measure.crossings(data.time, data[f"tile{copy}"], level, edge, f"tile{copy}")
            if len(refs) != cycles or len(tiles) != cycles:
                raise ValueError(f"copy {copy}: {len(refs)} ref and {len(tiles)} tile {edge} edges, "
                                 f"expected {cycles}")
            skews[edge][row] = tiles - refs
            levels = np.interp(moments, data.time, data[f"early_{edge}{copy}"])
            early[edge][row], undecided[edge][row] = decisions(levels, vdd)
    return skews, early, undecided


def bisect(corner, models, loads, lags, count=len(SEEDS), resolution=RESOLUTION):
    """Thresholds of copies 0 to count - 1 by bisection, in measured skew; see narrowed and inside."""
    copies = list(range(count))
    folder = corner.folder / "mismatch"
    low = {edge: np.full(count, -SPAN) for edge in EDGES}
    high = {edge: np.full(count, SPAN) for edge in EDGES}
    corrections = {edge: [] for edge in EDGES}
    metastable = {edge: 0 for edge in EDGES}

    def run(name, planned):
        cycles = planned["rise"].shape[1]
        text, stop = sample_deck(corner, models, loads, copies, planned, lags, f"mismatch {name}, {corner.name}")
        data = path.run_ngspice(text, folder, name, stop)
        skews, early, undecided = measured_skews(data, copies, corner.vdd, cycles)
        for edge in EDGES:
            corrections[edge].append(skews[edge] - planned[edge])
            metastable[edge] += int(np.sum(undecided[edge]))
        return early, undecided

    step = 0
    while max(np.max(high[edge] - low[edge]) for edge in EDGES) > resolution:
        step += 1
        tested = {edge: (low[edge] + high[edge]) / 2 for edge in EDGES}
        early, undecided = run(f"step{step}", {edge: tested[edge][:, None] for edge in EDGES})
        for edge in EDGES:
            low[edge], high[edge] = narrowed(low[edge], high[edge], tested[edge], early[edge][:, 0],
                                             undecided[edge][:, 0])

    offsets = {}
    for edge in EDGES:
        inside(low[edge], high[edge], SPAN)
        shift = np.column_stack(corrections[edge])
        if np.max(np.ptp(shift, axis=1)) > RESOLUTION:
            raise ValueError(f"{edge}: measured skew strays {np.max(np.ptp(shift, axis=1)) * 1e12:.3f} ps "
                             "from the planned skew between runs")
        offsets[edge] = (low[edge] + high[edge]) / 2 + np.mean(shift, axis=1)
    return offsets, step, metastable


def main():
    corner = path.Corner.from_environment()
    started = cpu_seconds()
    netlist = corner.netlist.read_text()

    gains = delvtrand_gains(corner)
    for kind, gain in gains.items():
        print(f"delvtrand_gain_{kind}_pct = {100 * gain:.2f}")
    if min(abs(gain) for gain in gains.values()) < CHECK_GAIN:
        print(f"DELVTRAND of {SIGMA_VT * 1e3:g} mV does not move the probe currents", file=sys.stderr)
        sys.exit(1)

    models, mismatched = samples(netlist)
    loads = load_subcircuit(netlist)
    lags = buffer_lags(corner, models, loads)
    offsets, runs, metastable = bisect(corner, models, loads, lags)

    print(f"seeds = {len(SEEDS)}")
    print(f"mismatched_devices = {mismatched}")
    print(f"bisection_runs = {runs}")
    for edge in EDGES:
        print(f"{edge}_metastable_tests = {metastable[edge]}")
    for edge in EDGES:
        figures = offset_figures(offsets[edge] * 1e12)
        print(f"{edge}_offset_mean_ps = {figures['mean']:.3f}")
        print(f"{edge}_offset_sigma_ps = {figures['sigma']:.3f}")
        print(f"{edge}_offset_3sigma_ps = {figures['three_sigma']:.3f}")
    print(f"cpu_seconds = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
