# ------------------------------------------------------------------------------
# measure.py   edge, skew, duty, dither and settling measurements
# ------------------------------------------------------------------------------

import math

import numpy as np

SKEW_LIMIT   = 4e-12    # s, settled rising skew
DUTY_LIMIT   = 1.5      # points, settled duty error
WINDOW       = 96       # cycles averaged at the end of a run


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(time, wave, name: str) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.ndim != 1:
        raise ValueError(f"{name}: time and values must be 1-D arrays")
    if time.size == 0 or wave.size == 0:
        raise ValueError(f"{name}: empty waveform")
    if time.size != wave.size:
        raise ValueError(f"{name}: {time.size} time points but {wave.size} values")
    if time.size < 2:
        raise ValueError(f"{name}: a single sample has no edges")
    if not np.all(np.isfinite(time)):
        raise ValueError(f"{name}: time holds NaN or infinity")
    if not np.all(np.isfinite(wave)):
        raise ValueError(f"{name}: values hold NaN or infinity")
    if not np.all(np.diff(time) > 0):
        index = int(np.argmin(np.diff(time) > 0))
        raise ValueError(f"{name}: time not increasing at sample {index + 1}")
    return time, wave


def _positive(value, name: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _edges(edges, name: str) -> np.ndarray:
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times hold NaN or infinity")
    if not np.all(np.diff(edges) > 0):
        raise ValueError(f"{name}: edge times not increasing")
    return edges


def _series(values, name: str) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: empty series")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, direction: str = "rise",
              name: str = "waveform") -> np.ndarray:
    time, wave = _waveform(time, wave, name)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"{name}: level must be finite, got {level!r}")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    above = wave >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"{name}: never crosses {level:.4g} V ({direction})")

    # Linear interpolation inside the crossing interval
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_edges(ref_edges, tile_edges, period) -> np.ndarray:
    ref_edges = _edges(ref_edges, "reference")
    tile_edges = _edges(tile_edges, "tile clock")
    period = _positive(period, "period")

    right = np.clip(np.searchsorted(tile_edges, ref_edges), 0, tile_edges.size - 1)
    left = np.clip(right - 1, 0, tile_edges.size - 1)
    nearest = np.where(np.abs(tile_edges[left] - ref_edges)
                       <= np.abs(tile_edges[right] - ref_edges),
                       tile_edges[left], tile_edges[right])

    missing = np.flatnonzero(np.abs(nearest - ref_edges) >= period / 2)
    if missing.size:
        edge = ref_edges[missing[0]]
        raise ValueError(f"no tile clock edge within half a period of the "
                         f"reference edge at {edge * 1e12:.1f} ps")
    return nearest


def skew_per_cycle(ref_edges, tile_edges, period) -> np.ndarray:
    ref_edges = _edges(ref_edges, "reference")
    return pair_edges(ref_edges, tile_edges, period) - ref_edges


def duty_per_cycle(rises, falls) -> np.ndarray:
    rises = _edges(rises, "rising edges")
    falls = _edges(falls, "falling edges")
    if rises.size < 2:
        raise ValueError("duty needs at least two rising edges")

    following = np.searchsorted(falls, rises[:-1], side="right")
    if following[-1] >= falls.size:
        raise ValueError(f"no falling edge after the rising edge at "
                         f"{rises[-2] * 1e12:.1f} ps")
    fall = falls[following]
    if np.any(fall >= rises[1:]):
        cycle = int(np.argmax(fall >= rises[1:]))
        raise ValueError(f"no falling edge between the rising edges at "
                         f"{rises[cycle] * 1e12:.1f} and "
                         f"{rises[cycle + 1] * 1e12:.1f} ps")
    return (fall - rises[:-1]) / np.diff(rises)


# ------------------------------------------------------------------------------
# Per-cycle table
# ------------------------------------------------------------------------------

def cycle_table(time, ref, tile, vdd, period, start: float | None = None) -> dict:
    # Cycle k runs from reference rising edge k to k+1 of the whole record.
    # Cycles before the first tile edge are skipped because the line is still
    # filling, and so are cycles whose tile edges could fall past the record.
    vdd = _positive(vdd, "vdd")
    period = _positive(period, "period")
    time, ref = _waveform(time, ref, "reference")
    _, tile = _waveform(time, tile, "tile clock")
    level = vdd / 2

    ref_rise = crossings(time, ref, level, "rise", "reference")
    ref_fall = crossings(time, ref, level, "fall", "reference")
    tile_rise = crossings(time, tile, level, "rise", "tile clock")
    tile_fall = crossings(time, tile, level, "fall", "tile clock")

    # Measured cycles
    begin = tile_rise[0] - period / 2
    if start is not None:
        begin = max(begin, float(start))
    cycles = np.flatnonzero((ref_rise[:-1] >= begin)
                            & (ref_rise[1:] + period / 2 <= time[-1]))
    if cycles.size == 0:
        raise ValueError("no complete reference cycle with the tile clock running")

    # Reference duty and falling edge of each cycle
    ref_duty = duty_per_cycle(ref_rise[cycles[0]:cycles[-1] + 2], ref_fall)
    ref_fall_cycle = ref_fall[np.searchsorted(ref_fall, ref_rise[cycles], side="right")]

    # Tile edges paired to the reference
    tile_rise_cycle = pair_edges(ref_rise[cycles], tile_rise, period)
    tile_fall_cycle = pair_edges(ref_fall_cycle, tile_fall, period)

    # Tile duty from its own next edges
    next_rise = np.searchsorted(tile_rise, tile_rise_cycle, side="right")
    next_fall = np.searchsorted(tile_fall, tile_rise_cycle, side="right")
    if next_rise[-1] >= tile_rise.size or next_fall[-1] >= tile_fall.size:
        raise ValueError("tile clock stops before the end of the last measured cycle")
    tile_high = tile_fall[next_fall] - tile_rise_cycle
    tile_period = tile_rise[next_rise] - tile_rise_cycle
    if np.any(tile_high >= tile_period):
        raise ValueError("tile clock misses a falling edge inside a cycle")
    tile_duty = tile_high / tile_period

    return {
        "cycle":      cycles,
        "ref_rise":   ref_rise[cycles],
        "rise_skew":  tile_rise_cycle - ref_rise[cycles],
        "fall_skew":  tile_fall_cycle - ref_fall_cycle,
        "ref_duty":   ref_duty,
        "tile_duty":  tile_duty,
        "duty_error": 100 * (tile_duty - ref_duty),
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def peak_to_peak(values) -> float:
    values = _series(values, "peak-to-peak input")
    return float(values.max() - values.min())


def worst_dither(rise_skew, fall_skew) -> float:
    return max(peak_to_peak(rise_skew), peak_to_peak(fall_skew))


def settle_cycle(skew, duty_error=None, skew_limit: float = SKEW_LIMIT,
                 duty_limit: float = DUTY_LIMIT) -> int:
    skew = _series(skew, "skew")
    good = np.abs(skew) <= skew_limit
    if duty_error is not None:
        duty_error = _series(duty_error, "duty error")
        if duty_error.size != skew.size:
            raise ValueError(f"{skew.size} skew values but "
                             f"{duty_error.size} duty errors")
        good &= np.abs(duty_error) <= duty_limit

    bad = np.flatnonzero(~good)
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def loop_figures(time, ref, tile, vdd, period, window: int = WINDOW,
                 start: float | None = None) -> dict:
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 1:
        raise ValueError(f"window must be a positive whole number of cycles, "
                         f"got {window!r}")
    table = cycle_table(time, ref, tile, vdd, period, start)
    count = table["cycle"].size
    if count < window:
        raise ValueError(f"only {count} measured cycles, fewer than the "
                         f"window of {window}")

    last = slice(count - window, count)
    rise_pp = peak_to_peak(table["rise_skew"][last])
    fall_pp = peak_to_peak(table["fall_skew"][last])
    first = int(table["cycle"][0])
    settle = settle_cycle(table["rise_skew"], table["duty_error"])
    skew_settle = settle_cycle(table["rise_skew"])

    return {
        "skew_mean_ps":      float(np.mean(table["rise_skew"][last])) * 1e12,
        "dither_pp_ps":      max(rise_pp, fall_pp) * 1e12,
        "dither_rise_pp_ps": rise_pp * 1e12,
        "dither_fall_pp_ps": fall_pp * 1e12,
        "duty_error_pts":    float(np.mean(table["duty_error"][last])),
        "settle_cycles":     first + settle,
        "skew_settle_cycles": first + skew_settle,
        "first_cycle":       first,
        "cycles":            first + count,
    }


def _decoded_codes(time, pins: dict, vdd) -> dict:
    """pol, coarse, rise and fall at every time point of the code pins.

    pins maps pol, coarse0.., rise0.. and fall0.. to their waveforms; coarse is a thermometer
    and the fine codes are binary, least significant bit first.
    """
    vdd = _positive(vdd, "vdd")
    time = np.asarray(time, dtype=float)
    groups = {"pol": ["pol"]}
    for name in ("coarse", "rise", "fall"):
        groups[name] = sorted((key for key in pins if key.startswith(name) and key[len(name):].isdigit()),
                              key=lambda key: int(key[len(name):]))
    codes = {}
    for name, keys in groups.items():
        if not keys or any(key not in pins for key in keys):
            raise ValueError(f"no {name} pins")
        if name != "pol" and keys != [f"{name}{bit}" for bit in range(len(keys))]:
            raise ValueError(f"{name} pins are not numbered 0 to {len(keys) - 1}")
        levels = [(_waveform(time, pins[key], key)[1] > vdd / 2).astype(int) for key in keys]
        if name == "coarse":
            codes[name] = np.sum(levels, axis=0)
        else:
            codes[name] = sum(level << bit for bit, level in enumerate(levels))
    return codes


def codes_reached(time, pins: dict, vdd, wanted: dict) -> float:
    """First time at which the code pins decode to wanted (pol, coarse, rise, fall)."""
    codes = _decoded_codes(time, pins, vdd)
    if set(wanted) != set(codes):
        raise ValueError(f"wanted codes must name {sorted(codes)}, got {sorted(wanted)}")
    match = np.ones(np.asarray(time).size, dtype=bool)
    for name, value in codes.items():
        match &= value == int(wanted[name])
    if not match.any():
        raise ValueError(f"the code pins never hold {wanted}")
    return float(np.asarray(time, dtype=float)[int(np.argmax(match))])


def code_sequence(time, pins: dict, vdd, moments) -> list[dict]:
    """pol, coarse, rise and fall held by the code pins at each of the moments."""
    codes = _decoded_codes(time, pins, vdd)
    time = np.asarray(time, dtype=float)
    moments = _edges(moments, "sample moments")
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ValueError("sample moments outside the record")
    index = np.searchsorted(time, moments, side="right") - 1
    return [{name: int(value[at]) for name, value in codes.items()} for at in index]


def toggle_values(sequence, edge: str, last: int) -> list[int]:
    """Distinct values of one code over the last entries of a code sequence."""
    if isinstance(last, bool) or not isinstance(last, int) or last < 1:
        raise ValueError(f"last must be a positive whole number, got {last!r}")
    if len(sequence) < last:
        raise ValueError(f"only {len(sequence)} entries, fewer than {last}")
    return sorted({entry[edge] for entry in sequence[-last:]})


def landing_cycle(ref_rises, codes_time, launch_delay, skew: float = 0.0) -> int:
    """First reference cycle whose tile rising edge was launched after the codes changed.

    A tile edge paired with reference edge k left the line input launch_delay before it arrived,
    at ref_rises[k] + skew - launch_delay, so that cycle is the first to show the new codes whole.
    """
    ref_rises = _edges(ref_rises, "reference rising edges")
    codes_time = float(codes_time)
    launch_delay = _positive(launch_delay, "launch delay")
    skew = float(skew)
    if not math.isfinite(codes_time) or not math.isfinite(skew):
        raise ValueError("codes time and skew must be finite")
    landed = np.flatnonzero(ref_rises + skew - launch_delay >= codes_time)
    if landed.size == 0:
        raise ValueError(f"no tile edge launched after the codes changed at "
                         f"{codes_time * 1e12:.1f} ps")
    return int(landed[0])


def settle_from(settle, landing) -> int:
    settle, landing = int(settle), int(landing)
    if landing < 0 or settle < landing:
        raise ValueError(f"settling at cycle {settle} comes before the step at cycle {landing}")
    return settle - landing


def agreement_pct(settle_model, settle_transistor) -> float:
    model = float(settle_model)
    transistor = _positive(settle_transistor, "transistor settling")
    if not math.isfinite(model) or model < 0:
        raise ValueError(f"model settling must be finite and not negative, "
                         f"got {settle_model!r}")
    return 100 * abs(model - transistor) / transistor


def peak_after_crossing(skew) -> float:
    """Skew of largest magnitude from the cycle at which the skew first changes sign."""
    skew = _series(skew, "skew")
    start = np.sign(skew[0])
    if start == 0:
        raise ValueError("skew starts at zero, so it has no first crossing")
    crossed = np.flatnonzero(np.sign(skew) != start)
    if crossed.size == 0:
        raise ValueError("skew never crosses zero")
    after = skew[crossed[0]:]
    return float(after[np.argmax(np.abs(after))])


def largest_difference(cycles_a, values_a, cycles_b, values_b, first: int, last: int,
                       shift: int = 0) -> float:
    """Largest |a - b| over the cycles first..last of b that both records hold, with record a's
    cycle numbers less shift, so that two runs can be compared from their own steps."""
    cycles_a, cycles_b = np.asarray(cycles_a, int) - int(shift), np.asarray(cycles_b, int)
    values_a, values_b = _series(values_a, "values"), _series(values_b, "values")
    common, where_a, where_b = np.intersect1d(cycles_a, cycles_b, return_indices=True)
    inside = (common >= int(first)) & (common <= int(last))
    if not inside.any():
        raise ValueError(f"the records share no cycle from {first} to {last}")
    return float(np.max(np.abs(values_a[where_a[inside]] - values_b[where_b[inside]])))


def held_codes(time, pins: dict, vdd, merge: float) -> list[dict]:
    """Spans in which the code pins hold one code, with changes closer than merge taken as one."""
    codes = _decoded_codes(time, pins, vdd)
    time = np.asarray(time, dtype=float)
    names = sorted(codes)
    stacked = np.column_stack([codes[name] for name in names])
    changes = np.flatnonzero(np.any(np.diff(stacked, axis=0) != 0, axis=1)) + 1

    # Moves: changes each within merge of the one before
    moves = []
    for index in changes:
        if moves and time[index] - time[moves[-1][1]] < merge:
            moves[-1][1] = index
        else:
            moves.append([index, index])

    spans, begin = [], time[0]
    for first, last in moves:
        spans.append({"begin": begin, "end": time[first],
                      **{name: int(value) for name, value in zip(names, stacked[first - 1])}})
        begin = time[last]
    spans.append({"begin": begin, "end": time[-1],
                  **{name: int(value) for name, value in zip(names, stacked[-1])}})
    return spans
