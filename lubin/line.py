# ------------------------------------------------------------------------------
# line.py   open-loop line decks, stimulus and line figures
# ------------------------------------------------------------------------------

import math

import numpy as np

from lubin import deck, measure, path
from lubin.model import phases

CODE_EDGE    = 10e-12    # s, code pins as the controller's output cells drive them
FINE_TOP     = path.FINE_CODES - 1
FINE_MID     = 64
LINE_CELLS   = ("coarse_line.sp", "fine_line.sp")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Reference:
    """Reference clock built cycle by cycle, behind the 200 ohm source with 15 ps edges."""

    def __init__(self, vdd, start=path.START):
        self.vdd = float(vdd)
        self.moment = float(start)
        self.cycles = []

    def add(self, frequency, duty, count=1):
        period = 1 / frequency
        high = duty * period
        if not 0 < duty < 1 or high <= deck.REF_EDGE or period - high <= deck.REF_EDGE:
            raise ValueError(f"duty {duty!r} leaves no flat phase at {frequency:g} Hz")
        first = len(self.cycles)
        for _ in range(int(count)):
            self.cycles.append((self.moment, period, duty))
            self.moment += period
        return first

    def rise(self, index):
        """50 % crossing of the rising edge of one cycle."""
        begin, _, _ = self.cycles[index]
        return begin + deck.REF_EDGE / 2

    def fall(self, index):
        begin, period, duty = self.cycles[index]
        return begin + duty * period + deck.REF_EDGE / 2

    def source(self):
        points = [(0.0, 0.0)]
        for begin, period, duty in self.cycles:
            points += [(begin, 0.0), (begin + deck.REF_EDGE, self.vdd), (begin + duty * period, self.vdd),
                       (begin + duty * period + deck.REF_EDGE, 0.0)]
        words = [f"{moment:.6g} {level:g}" for moment, level in points]
        lines = deck._wrap(["vref", "ref_source", "0", "pwl(", *words, ")"])
        return "\n".join(lines + [f"rref ref_source ref {deck.REF_OHMS}"])


def pin_levels(pol, coarse, rise, fall):
    levels = {"pol": pol}
    levels.update({f"coarse{bit}": level for bit, level in enumerate(path.thermometer(coarse))})
    levels.update({f"rise_t{line}": level for line, level in enumerate(path.fine_lines("rise", rise))})
    levels.update({f"fall_t{line}": level for line, level in enumerate(path.fine_lines("fall", fall))})
    return levels


class Codes:
    """Code pins driven by PWL sources with 10 ps edges, changed field by field at given times."""

    FIELDS = ("pol", "coarse", "rise", "fall")

    def __init__(self, vdd, pol, coarse, rise, fall):
        self.vdd = float(vdd)
        self.state = dict(zip(self.FIELDS, (pol, coarse, rise, fall)))
        self.history = [(0.0, dict(self.state))]
        pin_levels(**self.state)

    def set(self, moment, **changes):
        moment = float(moment)
        if moment < self.history[-1][0]:
            raise ValueError(f"code change at {moment * 1e12:.1f} ps comes before the one before")
        for key, value in changes.items():
            if key not in self.state:
                raise ValueError(f"no code field {key!r}")
            self.state[key] = int(value)
        pin_levels(**self.state)
        if moment == self.history[-1][0]:
            self.history[-1] = (moment, dict(self.state))
        else:
            self.history.append((moment, dict(self.state)))
        return self

    def sources(self):
        levels = [(moment, pin_levels(**state)) for moment, state in self.history]
        lines = []
        for pin in levels[0][1]:
            points = [(0.0, levels[0][1][pin])]
            for moment, state in levels[1:]:
                if state[pin] != points[-1][1]:
                    points += [(moment, points[-1][1]), (moment + CODE_EDGE, state[pin])]
            if len(points) == 1:
                lines.append(f"v{pin} {pin} 0 {self.vdd * points[0][1]:g}")
                continue
            for (first, _), (second, _) in zip(points, points[1:]):
                if second < first:
                    raise ValueError(f"pin {pin} changes again within its own edge at {second * 1e12:.1f} ps")
            words = [f"{moment:.6g} {self.vdd * level:g}" for moment, level in points]
            lines += deck._wrap([f"v{pin}", pin, "0", "pwl(", *words, ")"])
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def padded(stop, step):
    """Stop time half a step past a whole number of steps.

    With a 2 ps step, a stop time on the step grid ended in "timestep too small" at the very
    last point.
    """
    return (math.ceil(stop / step - 1e-6) + 0.5) * step


def includes(corner):
    """Header, leaf cells and the two line levels, in that order."""
    files = [corner.header, corner.netlist] + [path.ROOT / "circuits" / name for name in LINE_CELLS]
    for file in files:
        if not file.is_file():
            raise FileNotFoundError(f"deck input missing: {file}")
    return "\n".join(f'.include "{file}"' for file in files)


def cut_line(units):
    """The first units of the coarse line, the last with its return input tied high.

    Up to coarse code units - 1 this is the whole line less idle units, whose return outputs sit
    high and whose inputs only load a static node.
    """
    if not 0 < units < path.COARSE_UNITS:
        raise ValueError(f"a cut line keeps 1 to {path.COARSE_UNITS - 1} units, not {units}")
    lines = []
    for unit in range(units):
        source = "line_in" if unit == 0 else f"cseg{unit}"
        back = "vdd" if unit == units - 1 else f"cret{unit + 1}"
        ret = "coarse_out" if unit == 0 else f"cret{unit}"
        lines.append(f"xunit{unit} {source} {back} coarse{unit} cseg{unit + 1} {ret} vdd 0 coarse_unit")
    return "\n".join(lines)


def line_deck(title, corner, reference, codes, stop, step, saved=("ref", "tile"), supply=None, units=None):
    """Select, lines and tile buffer open loop, with the detector clock pair as the load on ref and tile.

    units cuts the coarse line to its first units (see cut_line); the idle units only cost time.
    """
    if units is None:
        coarse = ("xcoarse line_in " + path.bus("coarse", path.COARSE_UNITS) + " coarse_out vdd 0 coarse_line")
    else:
        coarse = cut_line(units)
    return "\n".join([
        f"* {title}",
        includes(corner),
        supply or path.supply(corner.vdd),
        reference.source(),
        codes.sources(),
        "xselect ref pol line_in vdd 0 ref_select",
        coarse,
        *deck._wrap(["xfine", "coarse_out", "fine_out", "vdd", "0", path.bus("rise_t", path.FINE_LINES),
                     path.bus("fall_t", path.FINE_LINES), "fine_line"]),
        "xbuffer fine_out tile vdd 0 tile_buffer",
        f"ctile tile 0 {path.TILE_LOAD}",
        "xclocks ref tile clk_rise clk_fall sense sense_b vdd 0 detector_clocks",
        path.transient(padded(stop, step), step, saved),
        ".end",
    ])


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def launch_delays(launches, tiles, period):
    """Delay of the tile edge of each launching edge, pairing the last launch with the last tile edge.

    The run must end with the reference quiet for longer than the line, so that the last tile edge
    belongs to the last launch. Pairing from the end leaves out the power-up edges, which can take
    stale paths through the coarse units. A lost or extra edge among the paired ones shows as a
    jump of about a period between neighbours and fails.
    """
    launches = measure._edges(launches, "launching edges")
    tiles = measure._edges(tiles, "tile edges")
    period = measure._positive(period, "period")
    if tiles.size < launches.size:
        raise ValueError(f"{launches.size} launching edges but only {tiles.size} tile edges")
    delays = tiles[-launches.size:] - launches
    if np.any(delays <= 0):
        raise ValueError("a tile edge comes before its launching edge")
    jumps = np.abs(np.diff(delays))
    if jumps.size and jumps.max() > period / 2:
        where = int(np.argmax(jumps))
        raise ValueError(f"tile edge lost or added near {launches[where] * 1e12:.1f} ps "
                         f"(delay jumps by {jumps.max() * 1e12:.1f} ps)")
    return delays


def nearest_delays(launches, tiles, expected, period):
    """Delay of the tile edge that lands nearest each launch plus its expected delay.

    The expected delays must lie within a quarter period of the true ones, so that the pairing
    holds across code jumps that swallow edges in flight.
    """
    launches = measure._edges(launches, "launching edges")
    tiles = measure._edges(tiles, "tile edges")
    period = measure._positive(period, "period")
    expected = np.broadcast_to(np.asarray(expected, dtype=float), launches.shape)
    if not np.all(np.isfinite(expected)):
        raise ValueError("expected delays hold NaN or infinity")
    targets = launches + expected
    right = np.clip(np.searchsorted(tiles, targets), 0, tiles.size - 1)
    left = np.clip(right - 1, 0, tiles.size - 1)
    index = np.where(np.abs(tiles[left] - targets) <= np.abs(tiles[right] - targets), left, right)
    misses = np.abs(tiles[index] - targets)
    if misses.max() >= period / 4:
        where = int(np.argmax(misses))
        raise ValueError(f"no tile edge within a quarter period of {targets[where] * 1e12:.1f} ps")
    return tiles[index] - launches


def _curve(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name}: needs at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if length is not None and values.size != length:
        raise ValueError(f"{name}: {values.size} values, expected {length}")
    return values


# ------------------------------------------------------------------------------
# Coarse span
# ------------------------------------------------------------------------------

def spare_steps(delays, period, fraction=0.55):
    """Steps needed to cover fraction of the period at the best placement, and those left at each end.

    delays are the coarse delays D(c) at c = 0 .. N-1. n is the smallest number of coarse steps
    for which D(a + n) - D(a) reaches fraction * period for some a, and the spare is
    floor((N - 1 - n) / 2). A line that cannot cover the span gives n = N and a negative spare.
    """
    delays = _curve(delays, "coarse delays")
    period = measure._positive(period, "period")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("coarse delays do not rise with the code")
    last = delays.size - 1
    needed = fraction * period
    for steps in range(1, last + 1):
        spans = delays[steps:] - delays[:-steps]
        if spans.max() >= needed:
            return {"steps": steps, "start": int(np.argmax(spans >= needed)), "spare": (last - steps) // 2}
    return {"steps": last + 1, "start": None, "spare": -1}


def inner_span(delays):
    """Delay from code 1 to code N-2."""
    delays = _curve(delays, "coarse delays")
    return float(delays[-2] - delays[1])


# ------------------------------------------------------------------------------
# Fine span
# ------------------------------------------------------------------------------

def codes_for_span(delays, span):
    """Fine codes that add span from each end: (from code 0 up, from the top code down).

    A span that the line never reaches counts as every code plus one.
    """
    delays = _curve(delays, "fine delays")
    span = measure._positive(span, "span")
    up = np.flatnonzero(delays - delays[0] >= span)
    down = np.flatnonzero(delays[-1] - delays[::-1] >= span)
    return (int(up[0]) if up.size else delays.size, int(down[0]) if down.size else delays.size)


def overlap_codes(delays, coarse_step):
    """Fine codes beyond the largest coarse step, the smaller count of the two ends."""
    delays = _curve(delays, "fine delays")
    up, down = codes_for_span(delays, coarse_step)
    top = delays.size - 1
    return min(top - up, top - down)


def step_figures(delays):
    """Largest and smallest step between neighbouring codes, and the span."""
    steps = np.diff(_curve(delays, "fine delays"))
    return {"largest": float(steps.max()), "smallest": float(steps.min()),
            "span": float(delays[-1] - delays[0])}


def local_step(delays, code, reach=4):
    """Mean step over up to reach codes on each side of code."""
    delays = _curve(delays, "fine delays")
    low, high = max(int(code) - reach, 0), min(int(code) + reach, delays.size - 1)
    if high == low:
        raise ValueError(f"code {code} outside the fine delays")
    return float((delays[high] - delays[low]) / (high - low))


# ------------------------------------------------------------------------------
# Duty capture
# ------------------------------------------------------------------------------

def relative(delays, code=FINE_MID):
    delays = _curve(delays, "fine delays")
    return delays - delays[code]


def needed_delta(duty, period, dist, follows):
    """Fall-minus-rise code delay at which the tile duty equals the input duty.

    dist is the tile high time minus the line input's high time with both codes at mid span.
    """
    return -dist if follows else (2 * duty - 1) * period - dist


def reachable_delta(rise, fall, count_low, count_high):
    """Lowest and highest fall-minus-rise delay with the rise code at the inner end of an end window.

    The rise window is one coarse step wide, count_low codes above code 0 or count_high codes below
    the top code, and the fall code may take any code.
    """
    rise, fall = relative(rise), relative(fall)
    top = rise.size - 1
    if not 0 < count_low < top or not 0 < count_high < top:
        raise ValueError(f"window counts {count_low} and {count_high} do not fit codes 0 to {top}")
    return float(fall[0] - rise[top - count_high]), float(fall[top] - rise[count_low])


def capture_duty(lowest, highest, period, dist, follows):
    """Input duty range, in percent, whose needed delay lies within the reachable one.

    A polarity that follows the reference needs the same delay at every duty, so it either
    captures every duty (0 to 100) or none (None).
    """
    period = measure._positive(period, "period")
    if follows:
        return (0.0, 100.0) if lowest <= -dist <= highest else None
    low = 50 * (1 + (lowest + dist) / period)
    high = 50 * (1 + (highest + dist) / period)
    return max(low, 0.0), min(high, 100.0)


def fall_code_for(rise, fall, rise_code, delta):
    """Fall code whose delay lies nearest to the rise code's delay plus delta, and the miss."""
    rise, fall = relative(rise), relative(fall)
    target = rise[int(rise_code)] + delta
    code = int(np.argmin(np.abs(fall - target)))
    return code, float(fall[code] - target)


# ------------------------------------------------------------------------------
# Runts and edge errors
# ------------------------------------------------------------------------------

def runts(time, wave, level, shortest, begin, end):
    """Start times of whole phases inside begin..end that last less than half of shortest."""
    shortest = measure._positive(shortest, "shortest input phase")
    if not end > begin:
        raise ValueError(f"window {begin!r} to {end!r} is empty")
    starts, ends, _ = phases(time, wave, level)
    inside = (starts >= begin) & (ends <= end)
    if not np.any(inside):
        raise ValueError("no whole phase inside the window")
    return starts[inside & (ends - starts < shortest / 2)]


def worst_error(delays, settled, step):
    """Largest edge error against the settled delay, in steps, keeping its sign."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("edge delays must be a non-empty finite series")
    step = measure._positive(step, "fine step")
    errors = (delays - float(settled)) / step
    return float(errors[np.argmax(np.abs(errors))])


def per_mv(nominal, lowered, millivolts):
    """Delay added per millivolt of supply drop."""
    millivolts = measure._positive(millivolts, "supply drop")
    return (float(lowered) - float(nominal)) / millivolts


# ------------------------------------------------------------------------------
# Controller code walks
# ------------------------------------------------------------------------------

WALK_LIMIT = 16


def walk(code, target):
    """One controller cycle of a reload walk: straight to target within 16 codes, else 16 codes on."""
    gap = int(target) - int(code)
    if abs(gap) <= WALK_LIMIT:
        return int(target)
    return int(code) + (WALK_LIMIT if gap > 0 else -WALK_LIMIT)


def reload_walk(start, target, fallback=False):
    """Codes after each controller cycle of a reload from start to target, as lubin_ctrl moves them.

    The coarse code steps one unit a cycle from the first cycle. Where pol changes, the fall code
    first walks to the rise code, pol flips in the cycle after it arrives, and only then does the
    rise code walk. In the fallback mode the fall code follows the rise code.
    """
    fields = ("pol", "coarse", "rise", "fall")
    state = {key: int(start[key]) for key in fields}
    target = {key: int(target[key]) for key in fields}
    states = []
    for _ in range(4 * path.COARSE_UNITS + 4 * path.FINE_CODES // WALK_LIMIT):
        fall_target = state["rise"] if state["pol"] != target["pol"] else target["fall"]
        coarse_gap = target["coarse"] - state["coarse"]
        if (coarse_gap == 0 and state["pol"] == target["pol"] and state["rise"] == target["rise"]
                and (fallback or state["fall"] == fall_target)):
            return states
        new = dict(state)
        if coarse_gap:
            new["coarse"] += 1 if coarse_gap > 0 else -1
        new["fall"] = walk(state["fall"], fall_target)
        if state["pol"] != target["pol"] and state["fall"] == fall_target:
            new["pol"] = target["pol"]
        elif state["pol"] == target["pol"]:
            new["rise"] = walk(state["rise"], target["rise"])
        if fallback:
            new["fall"] = new["rise"]
        states.append(new)
        state = new
    raise ValueError(f"reload from {start} to {target} does not end")


# ------------------------------------------------------------------------------
# Forward timing of the coarse line
# ------------------------------------------------------------------------------

def forward_lags(launch, segments, period):
    """Lag of one launched edge at each segment in turn, each found after the one before.

    segments holds the crossing times of each segment in the edge's direction there.
    """
    launch = float(launch)
    lags, last = [], launch
    for index, crossings_at in enumerate(segments):
        crossings_at = measure._edges(crossings_at, f"segment {index + 1}")
        later = crossings_at[crossings_at > last]
        if later.size == 0 or later[0] - last > period / 2:
            raise ValueError(f"edge launched at {launch * 1e12:.1f} ps not found at segment {index + 1}")
        last = float(later[0])
        lags.append(last - launch)
    return np.array(lags)


def turn_units(launches, lags, segments, period):
    """Coarse unit at which each launched edge turned back: the last segment it reached.

    segments holds the crossing times at the inputs of units 1 to N-1, each in the direction of
    this launch kind there, and lags the forward lag of this kind at each of those inputs.
    """
    launches = measure._edges(launches, "launching edges")
    if len(lags) != len(segments):
        raise ValueError(f"{len(lags)} lags for {len(segments)} segments")
    units = np.zeros(launches.size, dtype=int)
    for unit, (lag, crossings_at) in enumerate(zip(lags, segments), start=1):
        crossings_at = np.asarray(crossings_at, dtype=float)
        if crossings_at.size == 0:
            continue
        targets = launches + lag
        right = np.clip(np.searchsorted(crossings_at, targets), 0, crossings_at.size - 1)
        left = np.clip(right - 1, 0, crossings_at.size - 1)
        nearest = np.minimum(np.abs(crossings_at[left] - targets), np.abs(crossings_at[right] - targets))
        reached = nearest < period / 4
        units = np.where(reached & (units == unit - 1), unit, units)
    return units


def settled_value(values, name, spread=1e-12):
    """Median of the edges filed under one setting, which must agree within spread."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name}: no edge")
    if np.ptp(values) > spread:
        raise ValueError(f"{name}: edges spread over {np.ptp(values) * 1e12:.2f} ps")
    return float(np.median(values))
