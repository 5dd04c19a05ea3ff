# ------------------------------------------------------------------------------
# model.py   line fit and behavioural loop deck in ngspice
# ------------------------------------------------------------------------------

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lubin import deck, measure, ngspice, path, raw

ROOT = Path(__file__).resolve().parent.parent
LINE_SOURCE = ROOT / "model" / "lubin_line.va"
LINE_OSDI = ROOT / "build" / "model" / "lubin_line.osdi"

COARSE_UNITS = deck.COARSE_UNITS
FINE_TOP     = (1 << deck.FINE_BITS) - 1
CELLS        = 40           # line cells, each under 18 ps at 700 ps
CELL_TRIM    = 0.002        # delay added by the overlap of a cell's two currents
CELL_RAMP    = 1.2          # margin on the time a cell takes to reach its rail
CELL_SWITCH  = 0.01         # output sigmoid of an inner cell, in swing
BOOST        = 4.0          # cell current past its threshold, for the long runs
BOOST_TRIM   = -0.0041      # boosted cells with the wide sigmoid run 0.4 % fast
BOOST_CELLS  = 16           # fewest boosted cells, each under 50 ps
BOOST_SWITCH = 0.05         # wider sigmoid of a boosted inner cell, fewer Newton steps

# A tight charge tolerance keeps each cell's edge to a few femtoseconds. The
# long runs take the loose one, which halves their time steps and leaves
# edges within about 1 ps of the law.
TOLERANCES   = "reltol=1e-4 chgtol=1e-18"
LOOSE        = "reltol=1e-3 chgtol=1e-17"
MAXSTEP      = 0.5e-12      # s, resolves the detector samplers' hold
LOGIC_DELAY  = 0.5e-12      # s, half of each 1 ps XSPICE delay
SAMPLE_HOLD  = 20e-12       # s, from a detector's sample to the flop that takes it
SAMPLE_REACH = 0.4          # largest detector threshold, in reference edge times
START        = 50e-12       # s, reference start
CODE_EDGE    = 10e-12       # s, code pin edges of the open-loop table
# s, largest step of the open-loop table's transistor runs, that of the transistor loop. Against
# 1 ps at tt every delay of the loop's table moved by 0.85 to 1.03 ps, code-to-code differences
# by at most 0.15 ps (runs/ci_cpu_time.md, attempt 8).
TABLE_STEP   = 1.9e-12

KNOTS        = (0, 16, 32, 48, 64, 80, 96, 112, 127)   # fine codes of the law's curve
UNITS        = COARSE_UNITS - 1                         # coarse units that codes 0..17 switch
SWEEP_FINE   = 64           # fine codes of the coarse sweep, the law's knot 4
SWEEP_HOLD   = 6            # periods a coarse code holds, its last two edges launched after the change at ss

START_FLOOR  = 8            # codes an early start keeps from the low end, two four-step moves
EDGES = ("rise", "fall")
SAVED = ("ref", "tile", "pol", "delay_rise", "delay_fall", "tail_rise", "tail_fall") + deck.FLAGS

POINTS       = {3.2e9: 0, 4.0e9: 1, 5.0e9: 2}   # dvfs_point of each frequency
CTL_LAG      = 1e-12 + 4 * 2 * LOGIC_DELAY      # s, ref fall to ctl_clk rise
# s, tspc_div8's ctl_clk after the falling reference edge in the transistor loop (loop bench runs of
# 2026-12-24), less the model divider's CTL_LAG; the model's code pins take it on top of the routed
# latency, so that a move reaches both lines in the same reference cycle
DIVIDER_LAG  = {"tt": 22.4e-12 - CTL_LAG, "ss": 30.3e-12 - CTL_LAG, "ff": 17.1e-12 - CTL_LAG}
FREEZE_LEAD  = 3            # controller cycles of freeze before a frequency change
FREEZE_HOLD  = 4            # controller cycles at the new frequency before release
SEARCH_FINE  = 64           # fine code of the coarse probes
SEARCH_SPAN  = (1, 16)      # coarse codes that the search scans and holds
SEARCH_MID   = 8            # coarse code of the first probe of each pass
SEARCH_FITS  = (1, 126)     # fine codes early and late at a held lock point
FORCING_MARGIN = 5.0        # ps between a probe's tile edge and the ref edge
FITTING_MARGIN = 2.0        # ps between a lock point and the end of its fine window

# Register read-back
STATUS       = 1            # register address
READY_BIT    = 11           # STATUS, the reset synchronizer has released the registers
REFUSED_BIT  = 12           # STATUS, set by a write while the registers are held
MODE_BIT     = 0            # CONTROL, 1 for the fallback mode
READ_BITS    = (MODE_BIT, READY_BIT, REFUSED_BIT)
SYNC_EDGES   = 2            # controller edges between rst_n rising and the first write that lands


# ------------------------------------------------------------------------------
# Line table fit
# ------------------------------------------------------------------------------

def _points(table) -> list[dict]:
    if not isinstance(table, dict):
        raise ValueError(f"line table must be a mapping, got {type(table).__name__}")
    for key in ("corner", "vdd", "points"):
        if key not in table:
            raise ValueError(f"line table has no {key!r}")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ValueError(f"line table corner must be a name, got {table['corner']!r}")
    vdd = table["vdd"]
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 2:
        raise ValueError(f"line table vdd must be a supply in volts, got {vdd!r}")
    points = table["points"]
    if not isinstance(points, list) or not points:
        raise ValueError("line table has no points")

    limits = {"pol": 1, "coarse": COARSE_UNITS - 1, "rise": FINE_TOP, "fall": FINE_TOP}
    checked = []
    for number, point in enumerate(points):
        if not isinstance(point, dict):
            raise ValueError(f"line table point {number} is not a mapping")
        row = {}
        for key, top in limits.items():
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"line table point {number}: {key} must be a whole "
                                 f"number in 0..{top}, got {value!r}")
            row[key] = value
        for edge in EDGES:
            key = f"{edge}_delay_ps"
            value = point.get(key)
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"line table point {number}: {key} must be a "
                                 f"positive number, got {value!r}")
            row[key] = float(value)
        checked.append(row)
    return checked


def _hermite_slopes(codes: np.ndarray, values: np.ndarray) -> np.ndarray:
    # Monotone slopes (Fritsch and Carlson), so the curve never turns back
    # between two measured codes
    width = np.diff(codes)
    secant = np.diff(values) / width
    if codes.size == 2:
        return np.array([secant[0], secant[0]])
    slopes = np.zeros_like(values)
    for index in range(1, codes.size - 1):
        left, right = secant[index - 1], secant[index]
        if left * right > 0:
            weight_left = 2 * width[index] + width[index - 1]
            weight_right = width[index] + 2 * width[index - 1]
            slopes[index] = (weight_left + weight_right) / (weight_left / left
                                                            + weight_right / right)

    def end(near, far, near_secant, far_secant):
        slope = ((2 * near + far) * near_secant - near * far_secant) / (near + far)
        if slope * near_secant <= 0:
            return 0.0
        if near_secant * far_secant <= 0 and abs(slope) > abs(3 * near_secant):
            return 3 * near_secant
        return slope

    slopes[0] = end(width[0], width[1], secant[0], secant[1])
    slopes[-1] = end(width[-1], width[-2], secant[-1], secant[-2])
    return slopes


def hermite(codes, values, slopes, code, derivative: bool = False):
    """Cubic Hermite curve through values and slopes at codes, straight beyond the ends."""
    codes = np.asarray(codes, float)
    values = np.asarray(values, float)
    slopes = np.asarray(slopes, float)
    code = np.asarray(code, float)
    index = np.clip(np.searchsorted(codes, code, side="right") - 1, 0, codes.size - 2)
    width = codes[index + 1] - codes[index]
    t = (code - codes[index]) / width
    y0, y1 = values[index], values[index + 1]
    m0, m1 = slopes[index] * width, slopes[index + 1] * width
    if derivative:
        inside = ((6 * t * t - 6 * t) * y0 + (3 * t * t - 4 * t + 1) * m0
                  + (6 * t - 6 * t * t) * y1 + (3 * t * t - 2 * t) * m1) / width
    else:
        inside = ((2 * t ** 3 - 3 * t * t + 1) * y0 + (t ** 3 - 2 * t * t + t) * m0
                  + (3 * t * t - 2 * t ** 3) * y1 + (t ** 3 - t * t) * m1)
    below, above = code < codes[0], code > codes[-1]
    if derivative:
        return np.where(below, slopes[0], np.where(above, slopes[-1], inside))
    return np.where(below, values[0] + slopes[0] * (code - codes[0]),
                    np.where(above, values[-1] + slopes[-1] * (code - codes[-1]), inside))


def _fit_edge(points: list[dict], edge: str, units=None) -> dict:
    other_edge = "fall" if edge == "rise" else "rise"
    pols = sorted({point["pol"] for point in points})
    coarse = np.array([point["coarse"] for point in points], float)
    fine = np.array([point[edge] for point in points])
    other = np.array([point[other_edge] for point in points], float)
    delay = np.array([point[f"{edge}_delay_ps"] for point in points])
    codes = np.unique(fine)

    if units is None and np.unique(coarse).size < 2:
        raise ValueError(f"line table needs two coarse codes to fit the {edge} step")
    if codes.size < 2:
        raise ValueError(f"line table needs two {edge} codes to fit the fine curve")

    # delay = base[pol] + coarse part + curve[code] + cross * other code, with the
    # curve zero at the lowest measured code. The coarse part is step * coarse, or
    # the sum of the swept units below the code when a coarse sweep is given. The
    # other code moves the delay through the legs that share each stage's nodes.
    # A table whose rise and fall codes always match cannot tell the cross term
    # from the curve, so it is left out there.
    swept = units is not None
    if swept:
        delay = delay - _coarse_sums(units)[coarse.astype(int)]
    columns = [np.array([point["pol"] == pol for point in points], float) for pol in pols]
    columns += ([] if swept else [coarse]) + [(fine == code).astype(float) for code in codes[1:]]
    matrix = np.column_stack(columns + [other])
    cross = np.linalg.matrix_rank(matrix) == matrix.shape[1]
    if not cross:
        matrix = matrix[:, :-1]
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError(f"line table points do not separate the coarse and {edge} codes")
    solution, *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    residual = delay - matrix @ solution

    bases = dict(zip(pols, solution[:len(pols)]))
    first = len(pols) + (0 if swept else 1)
    step = float(np.mean(units[1:-1])) if swept else float(solution[len(pols)])
    values = np.concatenate([[0.0], solution[first:first + codes.size - 1]])
    if step <= 0:
        raise ValueError(f"fitted coarse {edge} step {step:.3g} ps is not positive")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"fitted {edge} delay does not rise with its code")

    # The curve through the measured codes, resampled at the law's knots
    slopes = _hermite_slopes(codes.astype(float), values)
    knot_values = hermite(codes, values, slopes, KNOTS)
    knot_slopes = hermite(codes, values, slopes, KNOTS, derivative=True)
    if np.any(knot_slopes <= 0):
        raise ValueError(f"fitted {edge} delay does not rise with its code")

    fit = {f"base_{edge}{pol}": float(bases.get(pol, bases[pols[0]])) for pol in (0, 1)}
    fit[f"coarse_step_{edge}"] = step
    for unit in range(UNITS):
        fit[f"unit_{edge}{unit}"] = float(units[unit]) if swept else step
    fit[f"cross_{edge}"] = float(solution[-1]) if cross else 0.0
    for index, (value, slope) in enumerate(zip(knot_values, knot_slopes)):
        fit[f"{edge}_ps{index}"] = float(value)
        fit[f"{edge}_slope{index}"] = float(slope)
    fit[f"{edge}_rms_ps"] = float(np.sqrt(np.mean(residual ** 2)))
    return fit


def _coarse_sums(units) -> np.ndarray:
    """Delay of each coarse code above code 0, from the units it switches in."""
    return np.concatenate([[0.0], np.cumsum(np.asarray(units, float))])


def sweep_units(sweep, edge: str) -> np.ndarray:
    """Delay of each coarse unit from a coarse sweep, ps."""
    delays = {entry["coarse"]: entry[f"{edge}_delay_ps"] for entry in sweep["codes"]}
    if sorted(delays) != list(range(COARSE_UNITS)):
        raise ValueError(f"coarse sweep must hold codes 0..{COARSE_UNITS - 1}, has {sorted(delays)}")
    units = np.diff([delays[code] for code in range(COARSE_UNITS)])
    if np.any(units <= 0):
        raise ValueError(f"coarse sweep {edge} delay does not rise with the code: "
                         f"units {np.round(units, 2).tolist()} ps")
    return units


def fit_line(table, sweep=None) -> dict:
    """Line law from a table, with each coarse unit's own delay when a coarse sweep is given.

    The sweep's fine codes are the law's knot 4, and its tail (coarse line output to tile) goes to
    the law as tail_*64, so that the model's fine codes act behind the coarse line.
    """
    points = _points(table)
    params = {"corner": table["corner"], "vdd": float(table["vdd"])}
    for edge in EDGES:
        params.update(_fit_edge(points, edge, None if sweep is None else sweep_units(sweep, edge)))
    if sweep is not None:
        if sweep.get("corner") != table["corner"] or sweep.get("fine") != SWEEP_FINE:
            raise ValueError("coarse sweep is not of the table's corner at the sweep's fine codes")
        for edge in EDGES:
            params[f"tail_{edge}64"] = deck._positive(sweep.get(f"tail_{edge}_ps"), f"tail_{edge}_ps")
            # Where the table holds the sweep's fine codes, the two runs meet there
            delays = {entry["coarse"]: entry[f"{edge}_delay_ps"] for entry in sweep["codes"]}
            anchor = [point for point in points if point["pol"] == 0 and point["rise"] == SWEEP_FINE
                      and point["fall"] == SWEEP_FINE]
            if anchor:
                params[f"sweep_offset_{edge}_ps"] = float(
                    line_delay(params, edge, 0, anchor[0]["coarse"], SWEEP_FINE)
                    - delays[anchor[0]["coarse"]])
    return params


def _curve(params: dict, edge: str) -> tuple[list[float], list[float]]:
    try:
        return ([float(params[f"{edge}_ps{index}"]) for index in range(len(KNOTS))],
                [float(params[f"{edge}_slope{index}"]) for index in range(len(KNOTS))])
    except KeyError as missing:
        raise ValueError(f"line parameters lack {missing}") from None


def coarse_units(params: dict, edge: str) -> list[float]:
    """Each coarse unit's delay, ps; a fit without a sweep gives every unit the mean step."""
    if all(f"unit_{edge}{unit}" in params for unit in range(UNITS)):
        return [float(params[f"unit_{edge}{unit}"]) for unit in range(UNITS)]
    try:
        return [float(params[f"coarse_step_{edge}"])] * UNITS
    except KeyError as missing:
        raise ValueError(f"line parameters lack {missing}") from None


def line_delay(params: dict, edge: str, pol, coarse, code, other=None):
    """Delay in ps of the tile edge from its launching ref edge, as the line law gives it.

    other is the code of the other edge, the same as code unless given.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    values, slopes = _curve(params, edge)
    base = params[f"base_{edge}{int(pol)}"]
    other = code if other is None else other
    coarse = np.asarray(coarse)
    if np.any(coarse != np.round(coarse)) or np.any((coarse < 0) | (coarse >= COARSE_UNITS)):
        raise ValueError(f"coarse code must be whole in 0..{COARSE_UNITS - 1}, got {coarse!r}")
    sums = _coarse_sums(coarse_units(params, edge))
    return (base + sums[coarse.astype(int)] + hermite(KNOTS, values, slopes, code)
            + params.get(f"cross_{edge}", 0.0) * np.asarray(other, float))


def fine_step(params: dict, edge: str, code):
    """Delay added by one code at code with the other code held, ps."""
    values, slopes = _curve(params, edge)
    code = np.asarray(code, float)
    return hermite(KNOTS, values, slopes, code + 1) - hermite(KNOTS, values, slopes, code)


def step_counts(params: dict, edge: str) -> tuple[int, int]:
    """Fine codes that span one coarse step at the lower and at the upper end of a code,
    with both codes moving together as they do at a hand-off."""
    values, slopes = _curve(params, edge)
    cross = params.get(f"cross_{edge}", 0.0)
    codes = np.arange(FINE_TOP + 1)
    curve = hermite(KNOTS, values, slopes, codes) + cross * codes
    step = float(params[f"coarse_step_{edge}"])
    if curve[-1] - curve[0] <= step:
        raise ValueError(f"{edge} span {curve[-1] - curve[0]:.1f} ps is no more than "
                         f"a coarse step of {step:.1f} ps")
    fine = np.linspace(0, FINE_TOP, 20 * FINE_TOP + 1)
    delay = hermite(KNOTS, values, slopes, fine) + cross * fine
    low = float(np.interp(curve[0] + step, delay, fine))
    high = FINE_TOP - float(np.interp(curve[-1] - step, delay, fine))
    return int(round(low)), int(round(high))


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

def _targets(period_ps: float, phase_ps: float, low: float, high: float) -> list[float]:
    first = math.ceil((low - phase_ps) / period_ps)
    last = math.floor((high - phase_ps) / period_ps)
    return [phase_ps + count * period_ps for count in range(first, last + 1)]


def _nearest(delays: np.ndarray, target: float, low: int, high: int) -> int | None:
    # Only a code inside low..high and within one step of the target counts
    index = low + int(np.argmin(np.abs(delays[low:high + 1] - target)))
    step = np.max(np.diff(delays))
    return index if abs(delays[index] - target) <= step else None


def lock_phase(period_ps: float, duty: float, pol: int) -> dict:
    """Delay of each lock point against its launching ref edge, modulo the period."""
    if pol == 0:
        return {"rise": 0.0, "fall": 0.0}
    return {"rise": -duty * period_ps, "fall": duty * period_ps}


def preset_codes(params: dict, freq_hz, duty, early_ps: float = 20.0, pol: int = 0,
                 aim: int = 64) -> dict:
    """Codes that put both tile edges early_ps ahead of their ref edges.

    Start and lock codes keep one coarse step from both ends of either code, and the four
    counts of fine codes per coarse step come with them. Where the span holds no such pair (ss,
    where two coarse steps and the 20 ps take more than the span), an early start keeps only
    START_FLOOR codes from the low end, because its codes move up, away from that end, and where
    that fails too, lock codes keep START_FLOOR codes from both ends.
    """
    period = 1e12 / deck._positive(freq_hz, "freq_hz")
    duty = deck._number(duty, "duty")
    if pol not in (0, 1):
        raise ValueError(f"pol must be 0 or 1, got {pol!r}")
    counts = {edge: step_counts(params, edge) for edge in EDGES}

    phase = lock_phase(period, duty, pol)
    codes = np.arange(FINE_TOP + 1)
    best = None
    margins = [{edge: (*counts[edge], counts[edge][0]) for edge in EDGES},
               {edge: (*counts[edge], START_FLOOR) for edge in EDGES},
               {edge: (START_FLOOR, START_FLOOR, START_FLOOR) for edge in EDGES}]
    for margin in margins:
        for coarse in range(1, COARSE_UNITS - 1):
            found = {}
            for edge in EDGES:
                low, high = margin[edge][0], FINE_TOP - margin[edge][1]
                start_low = min(low, margin[edge][2])
                other = codes if edge == "rise" or "rise" not in found else found["rise"][1]
                delays = line_delay(params, edge, pol, coarse, codes, other)
                choices = []
                for lock in _targets(period, phase[edge], delays[low], delays[high]):
                    lock_code = _nearest(delays, lock, low, high)
                    start_code = _nearest(delays, lock - early_ps, start_low, high)
                    if lock_code is not None and start_code is not None:
                        choices.append((abs(lock_code - aim), start_code, lock_code))
                if not choices:
                    break
                found[edge] = min(choices)
            if len(found) < 2:
                continue
            score = found["rise"][0] + found["fall"][0]
            if best is None or score < best[0]:
                best = (score, coarse, found)
        if best is not None:
            break
    if best is None:
        raise ValueError("no coarse code puts both lock points a coarse step inside the fine span")

    _, coarse, found = best
    lock = found["rise"][2]
    slope = float(fine_step(params, "rise", lock))
    return {"pol": pol, "coarse": coarse,
            "step": int(round(params["coarse_step_rise"] / slope)),
            "step_rise_low": counts["rise"][0], "step_rise_high": counts["rise"][1],
            "step_fall_low": counts["fall"][0], "step_fall_high": counts["fall"][1],
            "rise": found["rise"][1], "fall": found["fall"][1],
            "rise_lock": found["rise"][2], "fall_lock": found["fall"][2]}


# ------------------------------------------------------------------------------
# Line table with several settings a run
# ------------------------------------------------------------------------------

TABLE_TOP = "lubin_edge_table"


def table_top(source: Path | None = None) -> str:
    """The analog top without its two decision shift registers, as subcircuit TABLE_TOP.

    The registers hang on the sense flop outputs and the divided clock, so they load neither ref
    nor tile. Left out, they took a third off every table run and moved no delay by 0.001 ps.
    """
    source = path.ROOT / "circuits" / "lubin_edge.sp" if source is None else Path(source)
    text = source.read_text().replace("\n+", " ")
    lines, dropped, inside = [], 0, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == "lubin_edge":
            inside = True
            line = line.replace(words[1], TABLE_TOP, 1)
        elif keyword == ".ends" and inside:
            lines.append(f".ends {TABLE_TOP}")
            break
        elif inside and keyword.startswith("x") and words[-1].lower() == "decision_shift":
            dropped += 1
            continue
        if inside:
            lines.append(line)
    else:
        raise ValueError(f"no complete subcircuit lubin_edge in {source}")
    if dropped != 2:
        raise ValueError(f"expected the two decision shift registers in lubin_edge, found {dropped}")
    return "\n".join(lines)


def _code_sources(vdd: float, changes: list[float], settings: list) -> str:
    """Code pins stepping through settings, each taking its codes at its change time."""
    columns = [path.static_codes(1.0, *setting).splitlines() for setting in settings]
    lines = []
    for pin in range(len(columns[0])):
        name, node, _, level = columns[0][pin].split()
        levels = [float(column[pin].split()[3]) for column in columns]
        if all(value == levels[0] for value in levels):
            lines.append(f"{name} {node} 0 {vdd * levels[0]:g}")
            continue
        points = [(0.0, levels[0])]
        for moment, before, after in zip(changes[1:], levels, levels[1:]):
            if after != before:
                points += [(moment, before), (moment + CODE_EDGE, after)]
        text = " ".join(f"{moment:.6g} {vdd * value:g}" for moment, value in points)
        lines.append(f"{name} {node} 0 pwl({text})")
    return "\n".join(lines)


def _pulse_source(vdd: float, starts, duty: float, period: float) -> str:
    points = [(0.0, 0.0)]
    for begin in starts:
        points += [(begin, 0.0), (begin + deck.REF_EDGE, vdd), (begin + duty * period, vdd),
                   (begin + duty * period + deck.REF_EDGE, 0.0)]
    text = " ".join(f"{moment:.6g} {level:g}" for moment, level in points)
    return f"vref ref_source 0 pwl({text})\nrref ref_source ref {deck.REF_OHMS}"


def _quiet_before(data, vdd, moment, quiet):
    """Fail unless the tile clock made no edge for quiet seconds before moment."""
    edges = np.concatenate([measure.crossings(data.time, data["tile"], vdd / 2, direction)
                            for direction in EDGES])
    earlier = edges[edges < moment - 1e-15]
    if earlier.size and moment - earlier.max() < quiet:
        raise ValueError(f"tile edge {(moment - earlier.max()) * 1e12:.0f} ps before the isolated "
                         f"pulse's edge, so the line still held edges of the train")


def _held_settings(count: int, cycles: int, hold: int, period: float):
    """Clock pulse starts, code change moments and measuring ends of count settings in a row.

    The first setting holds cycles periods from power-up and each later one hold periods; a
    change comes half a period before the first pulse of its setting.
    """
    starts, changes, ends = [], [0.0], []
    begin = path.START
    for index in range(count):
        number = hold if index else cycles
        if index:
            changes.append(begin - period / 2)
        starts += [begin + k * period for k in range(number)]
        begin += number * period
        ends.append(begin - period / 2)
    return starts, changes, ends, begin


def shared_table(corner, frequency, duty, groups, cycles: int = 7, hold: int = 6,
                 measured: int = 2, gap: float = 0.8e-9, tail: float = 0.9e-9,
                 workers: int = 1, step: float = TABLE_STEP) -> dict:
    """Open-loop delays of the analog top at code settings, several settings a run.

    The first setting of each run holds for cycles periods from power-up, and each later one for
    hold periods after its codes change, of which the last measured tile edges are used. Later
    settings may change only the fine codes. The first run ends with an isolated pulse, gap after
    its last clock pulse, which fixes the whole number of periods of its last setting. Every other
    setting is unwrapped next to that one and must lie within half a period of it.
    """
    period = 1 / deck._positive(frequency, "frequency")
    if not groups or any(not group for group in groups):
        raise ValueError("every run of the table needs at least one setting")
    if measured < 2:
        raise ValueError(f"at least two measured edges are needed to see a steady delay, got {measured}")
    if hold < measured + 3 or cycles < measured + 3:
        raise ValueError(f"hold {hold} and cycles {cycles} must leave {measured} measured periods "
                         "after three settling ones")
    for group in groups:
        for setting in group[1:]:
            if setting[:2] != group[0][:2]:
                raise ValueError(f"setting {setting} changes pol or coarse inside a run")

    def run(number):
        group = groups[number]
        starts, changes, ends, begin = _held_settings(len(group), cycles, hold, period)
        stop = begin
        ends[-1] = stop
        if number == 0:
            lone = begin - period + gap
            starts.append(lone)
            ends[-1] = lone - period / 2
            stop = lone + tail
        text = "\n".join([f"* open-loop line settings of run {number}", path.includes(corner),
                          path.supply(corner.vdd), _pulse_source(corner.vdd, starts, duty, period),
                          _code_sources(corner.vdd, changes, group), table_top(),
                          path.top_instance().rsplit(" ", 1)[0] + f" {TABLE_TOP}",
                          f"ctile tile 0 {path.TILE_LOAD}", path.transient(stop, step), ".end"])
        data = path.run_ngspice(text, corner.folder / "line", f"run{number}", stop)
        steady = [path.edge_delays(data, corner.vdd, setting[0], period, until=until, cycles=measured)
                  for setting, until in zip(group, ends)]
        first = None
        if number == 0:
            first = path.first_delays(data, corner.vdd, group[-1][0], lone - period / 2)
            _quiet_before(data, corner.vdd, lone + min(first), 2 * period)
        return steady, first

    with ThreadPoolExecutor(max(1, min(workers, len(groups)))) as pool:
        runs = list(pool.map(run, range(len(groups))))

    steady, first = runs[0]
    anchor = tuple(path.unwrap(value, near, period) for value, near in zip(steady[-1], first))
    points = []
    for group, (delays, _) in zip(groups, runs):
        for setting, values in zip(group, delays):
            rise, fall = (path.unwrap(value, near, period) for value, near in zip(values, anchor))
            points.append({"pol": setting[0], "coarse": setting[1], "rise": setting[2],
                           "fall": setting[3], "rise_delay_ps": rise * 1e12,
                           "fall_delay_ps": fall * 1e12})
    return {"corner": corner.name, "vdd": corner.vdd, "points": points}


def coarse_sweep(corner, frequency, duty, cycles: int = 7, hold: int = SWEEP_HOLD,
                 measured: int = 2, gap: float = 0.8e-9, tail: float = 0.9e-9,
                 step: float = TABLE_STEP) -> dict:
    """Open-loop delay of every coarse code at fine codes SWEEP_FINE, in one run from code 17 down.

    Code 17 holds cycles periods from power-up and each lower code hold periods, of which the
    last measured tile edges are used. The run ends with an isolated pulse at code 0, which fixes
    its whole number of periods, and each code above is unwrapped next to the one below it. The
    isolated pulse also gives the tail, from the coarse line's output to the tile.
    """
    period = 1 / deck._positive(frequency, "frequency")
    if measured < 2 or hold < measured + 3 or cycles < measured + 3:
        raise ValueError(f"hold {hold} and cycles {cycles} must leave {measured} (at least two) "
                         "measured periods after three settling ones")
    settings = [(0, code, SWEEP_FINE, SWEEP_FINE) for code in reversed(range(COARSE_UNITS))]
    starts, changes, ends, begin = _held_settings(len(settings), cycles, hold, period)
    lone = begin - period + gap
    starts.append(lone)
    ends[-1] = lone - period / 2
    stop = lone + tail

    inner = "xdll.coarse_out"
    text = "\n".join([f"* open-loop coarse sweep at fine codes {SWEEP_FINE}", path.includes(corner),
                      path.supply(corner.vdd), _pulse_source(corner.vdd, starts, duty, period),
                      _code_sources(corner.vdd, changes, settings), table_top(),
                      path.top_instance().rsplit(" ", 1)[0] + f" {TABLE_TOP}",
                      f"ctile tile 0 {path.TILE_LOAD}",
                      path.transient(stop, step, ("ref", "tile", inner)), ".end"])
    data = path.run_ngspice(text, corner.folder / "line", "sweep", stop)
    steady = [path.edge_delays(data, corner.vdd, 0, period, until=until, cycles=measured)
              for until in ends]
    first = path.first_delays(data, corner.vdd, 0, lone - period / 2)
    _quiet_before(data, corner.vdd, lone + min(first), 2 * period)

    # Tail: the isolated pulse's two edges at the coarse line's output and at the tile
    level = corner.vdd / 2
    launch = {edge: measure.crossings(data.time, data["ref"], level, edge) for edge in EDGES}
    launch = {edge: times[times > lone - period / 2][0] for edge, times in launch.items()}
    inside = np.sort(np.concatenate([measure.crossings(data.time, data[inner], level, direction)
                                     for direction in EDGES]))
    inside = inside[inside > launch["rise"]]
    if inside.size < 2:
        raise ValueError("the isolated pulse does not reach the coarse line's output twice")
    tails = {edge: launch[edge] + delay - inside[index]
             for index, (edge, delay) in enumerate(zip(EDGES, first))}
    if any(value <= 0 for value in tails.values()):
        raise ValueError(f"tile edge ahead of its coarse line edge: {tails}")

    # Codes unwrapped upwards from code 0
    delays, near = {}, first
    for setting, values in zip(reversed(settings), reversed(steady)):
        near = tuple(path.unwrap(value, previous, period) for value, previous in zip(values, near))
        delays[setting[1]] = near
    return {"corner": corner.name, "vdd": corner.vdd, "fine": SWEEP_FINE,
            "frequency": float(frequency), "duty": float(duty),
            "tail_rise_ps": tails["rise"] * 1e12, "tail_fall_ps": tails["fall"] * 1e12,
            "codes": [{"coarse": code, "rise_delay_ps": delays[code][0] * 1e12,
                       "fall_delay_ps": delays[code][1] * 1e12} for code in range(COARSE_UNITS)]}


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def _law_model(params: dict, vdd: float, extra_ps: float = 0.0) -> str:
    names = ["base_rise0", "base_rise1", "base_fall0", "base_fall1", "cross_rise", "cross_fall"]
    names += [f"{edge}_{kind}{index}" for edge in EDGES for kind in ("ps", "slope")
              for index in range(len(KNOTS))]
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"line parameters lack {', '.join(missing)}")
    values = []
    for name in names:
        value = float(params[name]) + (extra_ps if name.startswith("base_") else 0.0)
        values.append(f"+ {name:<17}= {value:.9g}")
    for edge in EDGES:
        values += [f"+ {f'unit_{edge}{unit}':<17}= {value:.9g}"
                   for unit, value in enumerate(coarse_units(params, edge))]
    for edge in EDGES:
        values.append(f"+ {'tail_' + edge + '64':<17}= {float(params.get(f'tail_{edge}64', 0.0)):.9g}")
    return "\n".join([f".model law line_law vdd={vdd:g}", *values])


def _detectors(vdd: float, params: dict) -> str:
    # Each detector samples the tile in the Verilog-A sampler at the moment that ref crosses a
    # level on its 15 ps ramp. The level sits the transistor detector's threshold away from
    # mid-supply, so a fit with thresholds flips each detector at its own tile skew, and one
    # without them flips at zero skew. A flop takes each decision 20 ps after its sample, while
    # the sampler still holds it. A sample of the bridged edges in XSPICE was up to a time step
    # late on either edge, which moved a locked code by a step at ss.
    delay = f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}"
    flop = f"clk_delay={LOGIC_DELAY:g} {delay}"
    levels = {}
    for edge in EDGES:
        threshold = deck._number(params.get(f"detector_{edge}_ps", 0.0), f"detector_{edge}_ps") * 1e-12
        if abs(threshold) > SAMPLE_REACH * deck.REF_EDGE:
            raise ValueError(f"detector_{edge}_ps {threshold * 1e12:g} lies beyond the reference ramp")
        shift = vdd * threshold / deck.REF_EDGE
        levels[edge] = vdd / 2 + (shift if edge == "rise" else -shift)
    lines = [
        "* detector inputs",
        f".model edge_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay=1p fall_delay=1p)",
        "aedge_adc [ref] [ref_d] edge_adc",
        f".model buffer d_buffer({delay})",
        f".model inverter d_inverter({delay})",
        f".model take d_buffer(rise_delay={SAMPLE_HOLD:g} fall_delay={SAMPLE_HOLD:g})",
        f".model and2 d_and({delay})",
        f".model flop d_dff({flop} ic=0)",
        f".model toggle d_tff({flop} ic=0)",
        f".model sample_rise edge_sampler vdd={vdd:g} level={levels['rise']:.9g}",
        f".model sample_fall edge_sampler vdd={vdd:g} level={levels['fall']:.9g} falling=1",
        ".model sample_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        "",
        "* rise and fall detectors",
        "aclk_rise ref_d clk_rise buffer",
        "aclk_fall ref_d clk_fall inverter",
        "atake_rise clk_rise take_rise take",
        "atake_fall clk_fall take_fall take",
        "Nsample_rise ref tile held_rise sample_rise",
        "Nsample_fall ref tile held_fall sample_fall",
        "asample_adc [held_rise held_fall] [held_rise_d held_fall_d] sample_adc",
        "adet_rise held_rise_d take_rise null null early_rise null flop",
        "adet_fall held_fall_d take_fall null null null tile_low flop",
        "afall_en [tile_low ctl_fall_en] early_fall and2",
    ]
    return "\n".join(lines + registers_and_divider())


def registers_and_divider(suffix: str = "") -> list[str]:
    """XSPICE shift and word registers and the divide-by-8, reading early_rise, early_fall,
    clk_rise and clk_fall with suffix added (the models flop and toggle must exist)."""
    lines = ["", "* shift registers at the reference rate, newest decision in bit 7 as on transistors"]
    for edge in EDGES:
        source = f"early_{edge}{suffix}"
        for bit in reversed(range(deck.WORD_BITS)):
            lines.append(f"ashift_{edge}{bit} {source} clk_rise{suffix} null null "
                         f"shift_{edge}{bit} null flop")
            source = f"shift_{edge}{bit}"
    lines += ["", "* word registers on ctl_clk"]
    for edge in EDGES:
        for bit in range(deck.WORD_BITS):
            lines.append(f"aword_{edge}{bit} shift_{edge}{bit} ctl_clk null null "
                         f"word_{edge}{bit} null flop")
    lines += [
        "",
        "* divide by 8 from the falling reference edge",
        "apull one pullup",
        ".model pullup d_pullup(load=1f)",
        f"adiv0 one clk_fall{suffix} null null divide0 divide0_n toggle",
        "adiv1 one divide0_n null null divide1 divide1_n toggle",
        "adiv2 one divide1_n null null ctl_clk null toggle",
    ]
    return lines


def first_control_edge(freq_hz, duty) -> float:
    # ctl_clk rises at the fourth falling reference edge, behind the bridge,
    # the clock inverter and three toggles
    _, fall = deck.reference_edges(freq_hz, duty, START)
    return fall + 3 / float(freq_hz) + 1e-12 + 4 * 2 * LOGIC_DELAY


def cells_for(params: dict, shortest_phase_ps: float, extra_ps: float = 0.0,
              boost: float = 1.0) -> int:
    """Line cells whose edges each reach the rail within the shortest phase, with margin."""
    longest = max(float(line_delay(params, edge, pol, COARSE_UNITS - 1, FINE_TOP))
                  for edge in EDGES for pol in (0, 1)) + extra_ps
    ramp = CELL_RAMP * (1 + 1 / deck._positive(boost, "boost"))
    fewest = 4 if boost == 1 else BOOST_CELLS
    return max(fewest, math.ceil(ramp * longest / deck._positive(shortest_phase_ps,
                                                                 "shortest_phase_ps")))


def line_cells(params: dict, cells: int) -> tuple[int, int]:
    """Cells of the head (select and coarse line) and of the tail (fine line and buffer).

    Each part takes its share of cells at its longest delay, so that no cell is slower than one
    of a single line of cells. Without a tail in params the whole line is the head.
    """
    tails = [float(params.get(f"tail_{edge}64", 0.0)) for edge in EDGES]
    if not any(tails):
        return cells, 0
    longest = max(float(line_delay(params, edge, pol, COARSE_UNITS - 1, FINE_TOP))
                  for edge in EDGES for pol in (0, 1))
    tail = max(float(line_delay(params, edge, 0, 0, FINE_TOP) - line_delay(params, edge, 0, 0, SWEEP_FINE))
               + value for edge, value in zip(EDGES, tails))
    head = max(float(line_delay(params, edge, pol, COARSE_UNITS - 1, SWEEP_FINE)) - value
               for edge, value in zip(EDGES, tails) for pol in (0, 1))
    return max(2, math.ceil(cells * head / longest)), max(2, math.ceil(cells * tail / longest))


def read_node(bit: int) -> str:
    return f"rdata{bit}"


def loop_deck(params: dict, title: str, reference: str, stop: float,
              library=deck.COSIM_LIBRARY, vector_file: str = "registers.txt",
              cells: int = CELLS, maxstep: float = MAXSTEP, raw_file: str = "model.raw",
              saved=SAVED, extra_ps: float = 0.0, boost: float = 1.0,
              tolerances: str = TOLERANCES, corner: str | None = None,
              read_bits=()) -> str:
    """Behavioural loop around any reference text that drives node ref.

    The code pins take the routed latency of corner, by default the corner of params. Each bit
    of read_bits brings the controller's read data bit out on an analog node (read_node), which
    is saved with the others.
    """
    vdd = deck._positive(params.get("vdd"), "params vdd")
    if isinstance(cells, bool) or int(cells) != cells or cells < 2:
        raise ValueError(f"cells must be a whole number of at least 2, got {cells!r}")
    deck._number(extra_ps, "extra_ps")
    trim, switch = (CELL_TRIM, CELL_SWITCH) if boost == 1 else (BOOST_TRIM, BOOST_SWITCH)
    if corner is None:
        corner = params.get("corner")
        if not corner:
            raise ValueError("params name no corner for the code latency")
    process = str(corner).split("_")[0]
    latency = {group: value + DIVIDER_LAG[process]
               for group, value in deck.code_latency(corner).items()}
    read_bits = list(read_bits)
    if any(isinstance(bit, bool) or bit not in range(deck.DATA_BITS) for bit in read_bits):
        raise ValueError(f"read bits must lie in 0..{deck.DATA_BITS - 1}, got {read_bits!r}")
    if len(set(read_bits)) != len(read_bits):
        raise ValueError(f"read bits repeat: {read_bits!r}")

    head, tail = line_cells(params, cells)
    chain = [f"Ncell{index} line{index - 1} line{index} delay_rise delay_fall cell"
             for index in range(1, head + 1)]
    chain += [f"Ncell{index} line{index - 1} line{index} tail_rise tail_fall tail_cell"
              for index in range(head + 1, head + tail + 1)]
    last = ("tail_rise tail_fall", tail) if tail else ("delay_rise delay_fall", head)
    chain[-1] = f"Ncell{head + tail} line{head + tail - 1} tile {last[0]} cell_out"
    law_ports = (["pol"] + deck.bus("coarse", COARSE_UNITS) + deck.bus("rise", deck.FINE_BITS)
                 + deck.bus("fall", deck.FINE_BITS) + ["delay_rise", "delay_fall", "tail_rise", "tail_fall"])
    nodes = " ".join(f"v({node})" for node in [*saved, *map(read_node, read_bits)])

    # XSPICE digital nodes cannot be saved, so the read data goes through a bridge
    readback = []
    if read_bits:
        readback = ["", "* register read-back",
                    *deck._wrap(["aread_dac", "[", *[f"ctl_rdata{bit}" for bit in read_bits], "]",
                                 "[", *map(read_node, read_bits), "]", "ctl_dac"])]

    return "\n".join([
        title,
        "",
        "* reference",
        reference,
        "",
        "* line",
        _law_model(params, vdd, extra_ps),
        f".model select line_select vdd={vdd:g}",
        f".model cell delay_cell cells={head} trim={trim:g} boost={boost:g} width={switch:g}",
        *([f".model tail_cell delay_cell cells={tail} trim={trim:g} boost={boost:g} width={switch:g}"]
          if tail else []),
        f".model cell_out delay_cell cells={last[1]} trim={trim:g} boost={boost:g} "
        f"high={vdd:g} width=0.2",
        *deck._wrap(["Nlaw", *law_ports, "law"]),
        "Nselect ref pol line0 select",
        *chain,
        "",
        _detectors(vdd, params),
        "",
        "* controller",
        deck.controller_block(vdd, library, ctl_clk="ctl_clk", word_rise="word_rise",
                              word_fall="word_fall", digital_inputs=True, latency=latency),
        *readback,
        "",
        "* reset, registers and DVFS inputs",
        deck.register_stimulus(vector_file),
        "",
        f".options method=trap {tolerances}",
        ".control",
        "set filetype=binary",
        f"save {nodes}",
        f"tran {maxstep:.3g} {stop:.6g} 0 {maxstep:.3g}",
        f"write {raw_file} {nodes}",
        ".endc",
        ".end",
        "",
    ])


def model_deck(params: dict, corner: str, freq_hz, duty, cycles, preset,
               library=deck.COSIM_LIBRARY, vector_file: str = "registers.txt",
               cells: int = CELLS, maxstep: float = MAXSTEP,
               raw_file: str = "model.raw") -> str:
    vdd = deck._positive(params.get("vdd"), "params vdd")
    freq_hz = deck._positive(freq_hz, "freq_hz")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    deck.register_words(preset)
    stop = START + int(cycles) / freq_hz
    title = (f"lubin-edge behavioural loop, {corner}, {freq_hz / 1e9:.3g} GHz, "
             f"{100 * float(duty):.3g} % duty")
    return loop_deck(params, title, deck.reference_source(vdd, freq_hz, duty, "ref", START),
                     stop, library, vector_file, cells, maxstep, raw_file, corner=corner)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def build_line(force: bool = False) -> Path:
    if (not force and LINE_OSDI.is_file()
            and LINE_OSDI.stat().st_mtime >= LINE_SOURCE.stat().st_mtime):
        return LINE_OSDI
    LINE_OSDI.parent.mkdir(parents=True, exist_ok=True)

    # Runs started side by side each compile to their own file, then rename
    built = LINE_OSDI.with_name(f"{LINE_OSDI.stem}.{os.getpid()}.osdi")
    done = subprocess.run(["openvaf", str(LINE_SOURCE), "-o", str(built)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not built.is_file():
        built.unlink(missing_ok=True)
        raise RuntimeError(f"openvaf failed on {LINE_SOURCE.name}: "
                           f"{(done.stdout + done.stderr).strip()[-2000:]}")
    os.replace(built, LINE_OSDI)
    return LINE_OSDI


def run_deck(text: str, folder, stop: float, files: dict | None = None,
             name: str = "model", raw_file: str = "model.raw") -> raw.Waveforms:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_line()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    for file_name, content in (files or {}).items():
        (folder / file_name).write_text(content)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    return single_times(ngspice.run(deck_path.name, folder / f"{name}.log", folder / raw_file,
                                    stop, folder))


def single_times(data: raw.Waveforms) -> raw.Waveforms:
    """The record with each repeated time point kept once, the last of its repeats.

    ngspice writes a time point up to three times, with the same values, where a delayed code
    event meets a corner of the reference source. A time that runs backwards is left for the
    measurements to reject.
    """
    time = np.asarray(data.time)
    keep = np.append(np.diff(time) != 0, True)
    if np.all(keep):
        return data
    return raw.Waveforms(data.title, data.plotname, list(data.names),
                         {name: np.asarray(vector)[keep] for name, vector in data.vectors.items()})


def codes_landed(data: raw.Waveforms, params: dict, codes: dict, tolerance_ps: float = 0.05) -> float:
    """First time at which the law's outputs give both edges the delay of codes (pol, coarse,
    rise, fall), within tolerance_ps; the model's pins are digital and cannot be saved."""
    held = np.ones(data.time.size, dtype=bool)
    for edge in EDGES:
        other = codes["fall" if edge == "rise" else "rise"]
        wanted = float(line_delay(params, edge, codes["pol"], codes["coarse"], codes[edge], other))
        delay = 1e3 * (data[f"delay_{edge}"] + data[f"tail_{edge}"])
        if not any(float(params.get(f"tail_{name}64", 0.0)) for name in EDGES):
            delay = 1e3 * data[f"delay_{edge}"]
        held &= np.abs(delay - wanted) < tolerance_ps
    if not held.any():
        raise ValueError(f"the model's line never takes the codes {codes}")
    return float(data.time[int(np.argmax(held))])


def run_model(params: dict, corner: str, freq_hz, duty, cycles, preset, folder,
              library=deck.COSIM_LIBRARY, cells: int = CELLS,
              maxstep: float = MAXSTEP) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    data = run_model_waves(params, corner, freq_hz, duty, cycles, preset, folder,
                           library, cells, maxstep)
    return data.time, data["ref"], data["tile"]


def run_model_waves(params: dict, corner: str, freq_hz, duty, cycles, preset, folder,
                    library=deck.COSIM_LIBRARY, cells: int = CELLS,
                    maxstep: float = MAXSTEP) -> raw.Waveforms:
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"controller library {library} is not built")
    text = model_deck(params, corner, freq_hz, duty, cycles, preset, library,
                      cells=cells, maxstep=maxstep)
    vectors = deck.register_vectors(preset, first_control_edge(freq_hz, duty),
                                    8 / float(freq_hz))
    stop = START + int(cycles) / float(freq_hz)
    return run_deck(text, folder, stop, {"registers.txt": vectors})


# ------------------------------------------------------------------------------
# DVFS sequences
# ------------------------------------------------------------------------------

@dataclass
class Segment:
    kind: str                   # "reset" or "step"
    freq_hz: float
    cycles: int
    label: str = ""
    change: float = 0.0         # s, first reference edge at this frequency
    count_from: float = 0.0     # s, reset or freeze release
    end: float = 0.0            # s, next freeze or reset, or the end of the run
    preset: dict | None = None  # codes written after the release in place of a search
    status_at: float = 0.0      # s, STATUS on the read port, after the segment's writes
    control_at: float = 0.0     # s, CONTROL on the read port


@dataclass
class Sequence:
    """Reference, reset, mode and freeze timing of one run of several segments.

    Each segment starts at a frequency change. A reset segment holds rst_n low across the change
    and releases it two controller cycles later. A step segment raises freeze three controller
    cycles before the change, moves dvfs_point one cycle after it and releases freeze four cycles
    after it, as the DVFS controller would.

    The first segment starts with rst_n high and pulls it low as the preset stimulus does, because
    the controller's gated registers take their reset values only when the synchronizer output
    falls. A write lands no earlier than SYNC_EDGES edges after rst_n rises. Once a segment's
    writes have landed, STATUS and then CONTROL are put on the read port for one controller
    cycle each.
    """
    duty: float
    segments: list
    mode: int = 0
    steps: list = field(default_factory=list)
    stimulus: deck.Stimulus | None = None
    stop: float = 0.0

    def __post_init__(self):
        if not self.segments or self.segments[0].kind != "reset":
            raise ValueError("a sequence starts with a reset segment")
        for segment in self.segments:
            if segment.kind not in ("reset", "step"):
                raise ValueError(f"segment kind must be reset or step, got {segment.kind!r}")
            if segment.freq_hz not in POINTS:
                raise ValueError(f"no DVFS point at {segment.freq_hz!r} Hz")
        self.steps = [(segment.freq_hz, segment.cycles) for segment in self.segments]
        rises, falls = deck.stepped_edges(self.steps, self.duty, START)
        edges = np.array(falls[3::8]) + CTL_LAG
        self.stimulus = deck.Stimulus(0.0, 1.0)

        def edge_after(moment, count=0):
            return int(np.searchsorted(edges, moment)) + count

        def between(index, fraction=0.5):
            if not 0 <= index < edges.size - 1:
                raise ValueError(f"the sequence ends before controller edge {index + 1}, "
                                 "which a write or a read back needs")
            return edges[index] + fraction * (edges[index + 1] - edges[index])

        def write(index, address, data, last=None):
            last = index if last is None else last
            period = between(index, 1.0) - edges[index]
            self.stimulus.at(edges[index] - 0.5 * period, reg_addr=address, reg_wdata=data)
            self.stimulus.at(edges[index] - 0.25 * period, reg_write=1)
            self.stimulus.at(between(last, 0.25), reg_write=0)
            return last

        def read(index, segment):
            self.stimulus.at(between(index, 0.5), reg_addr=STATUS)
            self.stimulus.at(between(index + 1, 0.5), reg_addr=deck.CONTROL)
            segment.status_at = between(index, 0.75)
            segment.control_at = between(index + 1, 0.75)

        first = 0
        for number, segment in enumerate(self.segments):
            segment.change = rises[first] - deck.REF_EDGE / 2
            point = POINTS[segment.freq_hz]
            if number == 0:
                self.stimulus.rows[0][1]["dvfs_point"] = point
                self.stimulus.state["dvfs_point"] = point
                fall, rise = deck.RESET_FALL, deck.RESET_RISE
                self.stimulus.at(between(int(fall), fall % 1), rst_n=0)
                release = between(int(rise), rise % 1)
                self.stimulus.at(release, rst_n=1)
            elif segment.kind == "reset":
                index = edge_after(segment.change)
                self.stimulus.at(between(index - 3), rst_n=0)
                self.segments[number - 1].end = edges[index - 3]
                self.stimulus.at(between(index), dvfs_point=point)
                release = between(index + 1)
                self.stimulus.at(release, rst_n=1)
            else:
                index = edge_after(segment.change)
                self.stimulus.at(between(index - FREEZE_LEAD), freeze=1)
                self.segments[number - 1].end = edges[index - FREEZE_LEAD]
                self.stimulus.at(between(index), dvfs_point=point)
                release = between(index + FREEZE_HOLD - 1)
                self.stimulus.at(release, freeze=0)
            segment.count_from = release
            landed = edge_after(release, SYNC_EDGES) - 1
            if segment.kind == "reset" and self.mode:
                landed = write(edge_after(release, SYNC_EDGES), deck.CONTROL, 1)
            if segment.preset is not None:
                if segment.kind == "reset":
                    raise ValueError("a preset replaces the search of a step segment only")

                # CODE_FINE is held over three edges, so it lands whatever the freeze
                # synchronizer does, as in the preset stimulus of the loop bench
                writes = deck.register_words(segment.preset)
                index = edge_after(release, 1)
                write(index, *writes[0], last=index + 2)
                for offset, (address, data) in enumerate(writes[1:], start=3):
                    landed = write(index + offset, address, data)
            read(landed + 1, segment)
            first += segment.cycles
        self.stop = rises[-1] - deck.REF_EDGE / 2 + 1 / self.segments[-1].freq_hz
        self.segments[-1].end = self.stop
        for segment in self.segments:
            if segment.control_at >= segment.end:
                raise ValueError(f"segment {segment.label or segment.freq_hz} ends before "
                                 "its registers are read back")

    def reference(self, vdd) -> str:
        return deck.stepped_reference(vdd, self.steps, self.duty, "ref", START)


def early_decision(params: dict, freq_hz, duty, pol: int, coarse: int,
                   extra_ps: float = 0.0, code: int = SEARCH_FINE) -> tuple[bool, float]:
    """Rise detector decision at codes (early when the tile is high at the ref rising edge),
    and the distance in ps from the nearer tile edge."""
    period = 1e12 / float(freq_hz)
    rise = float(line_delay(params, "rise", pol, coarse, code)) + extra_ps
    fall = float(line_delay(params, "fall", pol, coarse, code)) + extra_ps
    if pol == 0:
        up, down = rise, duty * period + fall
    else:
        up, down = duty * period + rise, period + fall
    since = (-up) % period
    high = (down - up) % period
    margin = min(since, period - since, abs(since - high))
    return bool(since < high), float(margin)


def edge_phase(params: dict, freq_hz, duty, pol: int, edge: str, coarse, code,
               extra_ps: float = 0.0) -> float:
    """Delay in ps of one tile edge past the reference edge that it locks to, unwrapped; the
    edge is at its lock point where this is a whole number of periods."""
    period = 1e12 / float(freq_hz)
    delay = float(line_delay(params, edge, pol, coarse, code)) + extra_ps
    if pol == 0:
        return delay
    return delay + (duty if edge == "rise" else 1.0 - duty) * period


def search_holds(params: dict, freq_hz, duty, pol: int, coarse: int,
                 extra_ps: float = 0.0) -> bool | None:
    """Whether the search holds the lock point of pol that it found next to coarse, at a
    coarse code of the inner span with both fine codes inside their windows; None when a lock
    point lies too close to the end of its window to tell."""
    period = 1e12 / float(freq_hz)
    turns = {edge: round(edge_phase(params, freq_hz, duty, pol, edge, coarse, SEARCH_FINE,
                                    extra_ps) / period) for edge in EDGES}
    unsure = False
    for code in range(SEARCH_SPAN[0], SEARCH_SPAN[1] + 1):
        states = []
        for edge in EDGES:
            low, high = (edge_phase(params, freq_hz, duty, pol, edge, code, fine, extra_ps)
                         - turns[edge] * period for fine in SEARCH_FITS)
            if low < -FITTING_MARGIN and high > FITTING_MARGIN:
                states.append("in")
            elif low > FITTING_MARGIN or high < -FITTING_MARGIN:
                states.append("out")
            else:
                states.append("unsure")
        if states == ["in", "in"]:
            return True
        unsure = unsure or "out" not in states
    return None if unsure else False


def scan_order() -> list[tuple[int, int | None]]:
    """Coarse probes of one search pass in order, each with the probe next to it on the inner
    side that it is compared with (None for the first).

    The pass starts in the middle of the inner span and widens it by one code a probe, the
    upper side first and then the sides in turn, so the first transition found is the one
    nearest the middle.
    """
    low, high = SEARCH_SPAN
    lower = upper = SEARCH_MID
    probes, up = [(SEARCH_MID, None)], True
    while lower > low or upper < high:
        if upper < high and (up or lower == low):
            upper += 1
            probes.append((upper, upper - 1))
            up = False
        else:
            lower -= 1
            probes.append((lower, lower + 1))
            up = True
    return probes


def _first_hold(params: dict, freq_hz, duty, extra_ps: float, present: int,
                shift_ps: float) -> int | None:
    # Probe decisions with the tile edges moved by shift_ps, lock points where they are
    for scan in (present, 1 - present):
        early = {}
        for coarse, neighbour in scan_order():
            early[coarse] = early_decision(params, freq_hz, duty, scan, coarse,
                                           extra_ps + shift_ps)[0]
            if neighbour is None:
                continue
            lower, upper = sorted((coarse, neighbour))
            if early[lower] != early[upper] and (not early[upper] or scan == present):
                pol = scan if not early[upper] else 1 - scan
                held = search_holds(params, freq_hz, duty, pol, lower, extra_ps)
                if held is None:
                    return None
                if held:
                    return pol
    return None


def search_polarity(params: dict, freq_hz, duty, extra_ps: float = 0.0,
                    margin_ps: float = FORCING_MARGIN, present: int = 0) -> int | None:
    """Polarity that the search will lock in from the present one, or None when a probe lies
    too close to a tile edge, or a lock point too close to the end of its window, to tell.

    In the double-edge mode the search opens with a period check over coarse codes 0 to 17,
    which in range never ends it and leaves the polarity as it is. It then probes coarse codes
    1 to 16 at mid-span fine codes in the order of scan_order.
    Where a probe differs from its inner neighbour, an early-to-late step with rising code
    brackets a lock point of the scan's polarity and a late-to-early step one of the other,
    which only the first pass takes. The first lock point that the search holds wins, and a
    pass without one repeats in the other polarity. A tile edge within margin_ps of a probe
    can move a bracket by a code and change which one is met first, so the forecast must
    stay the same with every tile edge moved by margin_ps either way.
    """
    forecasts = {_first_hold(params, freq_hz, duty, extra_ps, present, shift)
                 for shift in (-margin_ps, 0.0, margin_ps)}
    return forecasts.pop() if len(forecasts) == 1 else None


def visit_polarities(params: dict, duty, order, extra_ps: float = 0.0,
                     margin_ps: float = FORCING_MARGIN) -> tuple:
    """Polarities that the searches find at each frequency of order in turn, from reset.

    A search after a freeze starts from the polarity of the point before, so once one
    forecast is unsure every later one is too.
    """
    present, found = 0, []
    for freq in order:
        pol = None if present is None else search_polarity(params, freq, duty, extra_ps,
                                                             margin_ps, present)
        found.append(pol)
        present = pol
    return tuple(found)


def forcing_delays(params: dict, duty, orders, largest_ps: float = 400.0,
                   resolution_ps: float = 2.0,
                   margin_ps: float = FORCING_MARGIN) -> tuple[list, set]:
    """An extra tile-path delay for each run, whose searches visit the frequencies of its
    order, chosen so that the runs together find both polarities at as many frequencies as
    possible, and the (frequency, pol) cases that none reaches.

    The first run is given both polarities where it can, so that its reloads change the
    select, ahead of the coverage, and among equal choices the smaller delays win.
    """
    extras = np.arange(0.0, largest_ps + resolution_ps / 2, resolution_ps)
    cases = []
    for order in orders:
        reached = {}
        for extra in extras:
            pattern = visit_polarities(params, duty, order, float(extra), margin_ps)
            found = frozenset((freq, pol) for freq, pol in zip(order, pattern) if pol is not None)
            reached.setdefault(found, float(extra))
        cases.append(reached)
    wanted = {(freq, pol) for order in orders for freq in order for pol in (0, 1)}
    best = None
    for choice in _product([list(reached.items()) for reached in cases]):
        covered = set().union(*(found for found, _ in choice))
        mixed = len({pol for _, pol in choice[0][0]})
        score = (mixed, len(covered), -max(extra for _, extra in choice))
        if best is None or score > best[0]:
            best = (score, [extra for _, extra in choice], wanted - covered)
    return best[1], best[2]


def _product(lists):
    if not lists:
        yield ()
        return
    for head in lists[0]:
        for tail in _product(lists[1:]):
            yield (head, *tail)


def run_sequence(params: dict, title: str, sequence: Sequence, folder,
                 library=deck.COSIM_LIBRARY, cells: int = CELLS, maxstep: float = MAXSTEP,
                 extra_ps: float = 0.0, boost: float = 1.0,
                 tolerances: str = TOLERANCES, corner: str | None = None) -> raw.Waveforms:
    """The sequence in the loop deck, with the read-back bits saved; corner sets the code
    latency and defaults to that of params."""
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"controller library {library} is not built")
    text = loop_deck(params, title, sequence.reference(params["vdd"]), sequence.stop, library,
                     cells=cells, maxstep=maxstep, extra_ps=extra_ps, boost=boost,
                     tolerances=tolerances, corner=corner, read_bits=READ_BITS)
    return run_deck(text, folder, sequence.stop, {"registers.txt": sequence.stimulus.text()})


# ------------------------------------------------------------------------------
# Register read-back
# ------------------------------------------------------------------------------

def register_bit(time, wave, moment: float, vdd: float) -> int:
    """Logic level of a bridged read data bit at moment; a level between a quarter and three
    quarters of vdd, or a record that does not reach moment, fails."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 2:
        raise ValueError(f"{time.size} time points but {wave.size} read-back values")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"read at {moment * 1e9:.3f} ns lies outside the record "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    level = float(np.interp(moment, time, wave))
    if not math.isfinite(level):
        raise ValueError(f"read-back level at {moment * 1e9:.3f} ns is not finite")
    if 0.25 * vdd < level < 0.75 * vdd:
        raise ValueError(f"read-back level {level:.3f} V at {moment * 1e9:.3f} ns is neither "
                         "high nor low")
    return int(level >= 0.75 * vdd)


def read_back(data, sequence: Sequence, vdd: float) -> list[dict]:
    """Mode, ready and write_refused of every segment, as its read port gives them."""
    reads = []
    for segment in sequence.segments:
        bits = {}
        for name, bit, moment in (("mode", MODE_BIT, segment.control_at),
                                  ("ready", READY_BIT, segment.status_at),
                                  ("write_refused", REFUSED_BIT, segment.status_at)):
            node = read_node(bit)
            if node not in data:
                raise ValueError(f"no read-back node {node} in the record")
            try:
                bits[name] = register_bit(data.time, data[node], moment, vdd)
            except ValueError as error:
                raise ValueError(f"{segment.label or segment.freq_hz} {name}: {error}") from None
        reads.append({"label": segment.label, **bits})
    return reads


def read_errors(reads: list[dict], mode: int) -> list[str]:
    """Segments whose read-back disagrees with the mode asked for, or shows the registers held
    or a write refused."""
    errors = []
    for entry in reads:
        label = entry["label"]
        if entry["mode"] != mode:
            errors.append(f"{label}: CONTROL reads mode {entry['mode']}, the sequence asks for {mode}")
        if entry["ready"] != 1:
            errors.append(f"{label}: STATUS reads ready 0, the registers are still held")
        if entry["write_refused"] != 0:
            errors.append(f"{label}: STATUS reads write_refused 1, a write came while the "
                          "registers were held")
    return errors


# ------------------------------------------------------------------------------
# Sequence figures
# ------------------------------------------------------------------------------

def _window(data, begin: float, end: float):
    time = np.asarray(data.time)
    keep = (time >= begin) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return keep


def last_rise(time, flag, level: float, after: float) -> float:
    """Time at which flag last rises through level after after; it must stay high to the end."""
    time = np.asarray(time, float)
    flag = np.asarray(flag, float)
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise ValueError("flag record ends before the window")
    time, flag = time[keep], flag[keep]
    if flag[-1] < level:
        raise ValueError(f"flag is low at the end of the window ({time[-1] * 1e9:.3f} ns)")
    if np.all(flag >= level):
        return float(time[0])
    return float(measure.crossings(time, flag, level, "rise", "flag")[-1])


def _table_after_lock(time, ref, tile, lock, vdd, period, count_from: float, end: float):
    """Cycle table from the last rise of lock after count_from up to end, with the waves cut
    to that span; lock must stay set to end."""
    time = np.asarray(time, float)
    waves = [np.asarray(wave, float) for wave in (ref, tile, lock)]
    if any(wave.shape != time.shape for wave in waves):
        raise ValueError(f"{time.size} time points but {[wave.size for wave in waves]} values")
    keep = (time >= count_from) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {count_from * 1e9:.3f} and {end * 1e9:.3f} ns")
    time, ref, tile, lock = time[keep], *(wave[keep] for wave in waves)
    locked = last_rise(time, lock, vdd / 2, count_from)
    return time, ref, measure.cycle_table(time, ref, tile, vdd, period, start=locked)


def locked_window(time, ref, tile, lock, vdd, period, count_from: float, end: float, window: int) -> dict:
    """Mean rising skew and duty error over the last window cycles before end, which must all
    lie after lock last rose and stayed set: the loop at rest, whether or not its skew and duty
    stay within their bands."""
    _, _, table = _table_after_lock(time, ref, tile, lock, vdd, period, count_from, end)
    if table["cycle"].size < window:
        raise ValueError(f"only {table['cycle'].size} cycles with lock set before {end * 1e9:.3f} ns, "
                         f"fewer than {window}")
    return _window_means(table, window)


def _window_means(table, window: int) -> dict:
    """Mean rising skew (ps) and duty error (points) over the last window cycles of a table."""
    last = slice(table["cycle"].size - window, table["cycle"].size)
    return {"skew_ps": float(np.mean(table["rise_skew"][last])) * 1e12,
            "duty_error_pts": float(np.mean(table["duty_error"][last]))}


def lock_cycles(time, ref, tile, lock, vdd, period, count_from: float, end: float,
                window: int, duty_limit: float | None = measure.DUTY_LIMIT) -> tuple[int, dict]:
    """Reference cycles from count_from until lock is set and the rising skew, and the duty
    unless duty_limit is None, stay inside their limits to end, which must leave window cycles
    of settled record."""
    time, ref, table = _table_after_lock(time, ref, tile, lock, vdd, period, count_from, end)
    duty = table["duty_error"] if duty_limit is not None else None
    settle = measure.settle_cycle(table["rise_skew"], duty,
                                  duty_limit=duty_limit if duty_limit is not None else 0.0)
    if table["cycle"].size - settle < window:
        raise ValueError(f"only {table['cycle'].size - settle} settled cycles before "
                         f"{end * 1e9:.3f} ns, fewer than {window}")
    ref_rises = measure.crossings(time, ref, vdd / 2, "rise", "reference")
    settled_at = ref_rises[table["cycle"][settle]]
    count = int(np.count_nonzero((ref_rises > count_from) & (ref_rises <= settled_at)))
    return count, _window_means(table, window)


def phases(time, wave, level: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Start and end of every whole phase between crossings, and whether it is high."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    edges = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges, kind="stable")
    edges, high = edges[order], high[order]
    if np.any(high[1:] == high[:-1]):
        raise ValueError("crossings do not alternate")
    return edges[:-1], edges[1:], high[:-1]


def runt_pulses(time, tile, ref, hold, vdd, lookback: float) -> int:
    """Tile phases shorter than half the shorter reference phase around them, counted only
    while hold stays low for the whole phase.

    Reference phases that start up to lookback before a tile phase, and during it, are compared,
    so that a phase launched before a frequency change meets the period it was launched in.
    """
    time = np.asarray(time, float)
    hold = np.asarray(hold, float)
    if hold.shape != time.shape:
        raise ValueError(f"{time.size} time points but {hold.size} hold values")
    level = vdd / 2
    tile_start, tile_end, _ = phases(time, tile, level)
    ref_start, ref_end, _ = phases(time, ref, level)
    ref_length = ref_end - ref_start

    held = hold >= level
    held_before = np.concatenate([[0], np.cumsum(held)])
    count = 0
    for begin, end in zip(tile_start, tile_end):
        first, last = np.searchsorted(time, [begin, end])
        first = max(first - 1, 0)
        if held_before[min(last + 1, time.size)] - held_before[first] > 0:
            continue
        near = (ref_start >= begin - lookback) & (ref_start <= end)
        if not np.any(near):
            raise ValueError(f"no reference phase near the tile phase at {begin * 1e9:.3f} ns")
        if end - begin < 0.5 * np.min(ref_length[near]):
            count += 1
    return count


def worst(values: dict) -> tuple[str, float]:
    """Key and value of the largest magnitude, keeping its sign."""
    if not values:
        raise ValueError("no values to pick the worst from")
    for key, value in values.items():
        if not math.isfinite(float(value)):
            raise ValueError(f"{key} is not finite: {value!r}")
    key = max(values, key=lambda name: abs(float(values[name])))
    return key, float(values[key])
