#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line.py   select, lines and tile buffer open loop
# ------------------------------------------------------------------------------
"""Started by signoff at each corner; prints line.* figures as name = number.

Every figure comes from transistor runs at the corner, with the code pins driven by PWL sources
with 10 ps edges. Delays run from the half-supply crossings of the reference source, which drives
the ref pin through 200 ohm with 15 ps edges, to the tile node at half the supply. The select runs at pol 0 (tile clock in phase with the reference) unless said.

Coarse span. D(c) is the tile rising-edge delay at coarse code c (c = 0 to 17) with both fine
codes at 64, from one sweep at 3.2 GHz from code 17 down, a code every 1.5 cycles. Each edge is
filed under the unit where it turned back, found from the unit inputs. n is the smallest number
of coarse steps whose span D(a + n) - D(a) reaches 0.55 T for the best a, and spare_steps =
floor((17 - n) / 2). The fine span is left out, which is conservative. For 5.0 GHz the same
curve is used with T = 200 ps once a 5.0 GHz input has given D(8) - D(1) and D(16) - D(1)
within SPOT_TOLERANCE of it, and the run fails otherwise. inner_span_ps is D(16) - D(1).

Fine span. Both fine codes are swept together from 0 to 127, one code per 5.0 GHz cycle, in a
deck whose coarse line is cut to its first unit, turned back (coarse code 0). An edge in the fine
line while its code moves meets the next code's leg in its later stages, so each code reads a
fixed fraction of a code high. For
each of the rise and fall codes, n_up is the first code with D(n) - D(0) at least the largest
coarse step, and n_down the first count with D(127) - D(127 - n_down) at least that step.
fine_overlap_lsb is the smaller of 127 - n_up and 127 - n_down, worse of the two codes. n_up and
n_down are the counted steps of the lower and upper ends.

Duty capture. With d(n) = D(n) - D(64) from the fine sweep, Delta(r, f) = d_fall(f) - d_rise(r).
dist is the tile high time minus the reference high time at r = f = 64, measured at each
polarity and frequency in the fine deck, plus the change of D_fall - D_rise along coarse codes
1 to 16 (3.2 GHz sweep), each coarse code taken as its own case. In the polarity that follows
the reference (pol 0) the tile duty equals the input duty at Delta = -dist, and in the
inverting one (pol 1) at Delta = (2 duty - 1) T - dist. The rise code sits at the inner end of
a window one coarse step wide at either end of its span (code n_up of the rise code, or
127 - n_down), and the fall code may take any code, which bounds Delta. duty_capture_lo_pct and
duty_capture_hi_pct are the lowest and highest input duty whose Delta lies within those bounds,
worst over both polarities, both frequencies and every coarse code. A follower polarity that
cannot reach -dist fails the capture, and both figures print as 50. The spot runs set the fall
code by that law at 45 % and 55 % input, both polarities, both frequencies and both ends of the
window (0 and n_up when the fall code must go higher, 127 - n_down and 127 when lower), and
duty_spot_error_pts is the worst tile duty minus input duty among them.

Runts. runt_pulses counts tile phases, high or low at half the supply, shorter than half the
shorter input phase (45 ps at 5.0 GHz and 45 % input) over the glitch runs: one-unit coarse steps
up and down at ten instants over a period at units 8 and 9, select flips both ways, the design
review DR5 reload and a change from the fallback mode to double-edge, with codes walked as
lubin_ctrl walks them, and the six hand-offs. Moves that only set up a case are not counted.

Hand-offs. Up at coarse 2, 8 and 15 (both fine codes at 127, coarse up one, fine codes down by
n_down of each code) and down at coarse 3, 9 and 16 (fine codes at 0, coarse down one, fine
codes up by n_up). The coarse and fine pins move together at the controller's edge, as its
output registers and cells drive them. handoff_error_steps is the largest error of a tile edge
launched around a hand-off against the settled delay of its own path (old or new setting, from
edges launched later or earlier in the same run), in fine steps at the codes of that setting.

delay_per_mv_ps is the tile rising-edge delay added per mV of supply drop at coarse 8 and fine
codes 64, from a 1 % drop at 5.0 GHz.
"""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from lubin import line, measure, path  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LOW            = 3.2e9
HIGH           = 5.0e9
# 2 ps against 1 ps at tt (codes 0, 64 and 127, coarse 0 and 8): every delay moved by 0.7 to
# 1.1 ps, alike for both edges and every code, while code-to-code differences and fall minus
# rise stayed within 0.1 ps. Every figure here is a difference inside one run, so a step near
# 2 ps serves. Exactly 2 ps stopped ngspice with "timestep too small" at reference breakpoints.
# The glitch run keeps this step too. At 3.9 ps it took half the time and moved tile phases by
# up to 3.9 ps, but stopped at ff with "timestep too small" under trap and under gear.
STEP           = 1.9e-12
WORKERS        = 3
SPAN_FRACTION  = 0.55
SPOT_TOLERANCE = 1.0e-12   # s, 5.0 GHz against 3.2 GHz coarse delays
SPOT_CODES     = (1, 8, 16)
SUPPLY_DROP    = 0.01      # of vdd, the slow ramp that loss_of_lock must tolerate

FINE_FILL      = 4         # cycles at code 0 before the fine sweep
FINE_LEAD      = 40e-12    # s, fine pins change this long before the launching edge
COARSE_FILL    = 5         # cycles at code 1 before the 5.0 GHz spots
SPOT_HOLD      = 6         # cycles at a 5.0 GHz spot code, the last measured
COARSE_TOP_HOLD = 4        # cycles at code 17 before the sweep, the next to last giving the forward lags
COARSE_HOLD    = 1.5       # cycles a code holds in the sweep
TAIL           = 0.7e-9    # s, quiet reference at the end, longer than the line at low codes
LONG_TAIL      = 1.2e-9    # s, the same at high codes
SUPPLY_WAIT    = 5         # cycles, longer than the line at mid codes
SUPPLY_HOLD    = 7         # cycles, two and then longer than the line at mid codes

DUTY_HOLD      = {LOW: 3, HIGH: 4}   # cycles a duty setting holds
GLITCH_DUTY    = 0.45
STEP_INSTANTS  = 10
# Controller moves come every 2 reference cycles, not every 8, to save time. Moves then overlap
# in the line, which is the harder case for runts.
CONTROL_SPACING = 2
CONTROL_LAG    = 30e-12    # s, ref falling edge to code pins through the divider and output cells
CODE_SETTLE    = 30e-12    # s, pin edge and latch write of a coarse unit
ENTRY_OFFSET   = 31.25e-12 # s, fall code below the rise code in the 3.2 GHz inverting entry
RELOAD_FROM    = 9
RELOAD_TO      = 6
HANDOFF_UNITS  = (2, 8, 15)
GLITCH_UNITS   = 12        # coarse units kept in the glitch run, codes up to 10 and one idle unit
CUT_HANDOFFS   = 11        # the same for the hand-offs at coarse 2 and 8
GHZ            = {LOW: "3g2", HIGH: "5g0"}


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


PROBLEMS = []


def settled(values, name):
    """Settled value of one setting; a spread is recorded as a failure and the median kept, so
    that the glitch runs still run on a line whose delays wander."""
    try:
        return line.settled_value(values, name)
    except ValueError as error:
        if len(values) == 0:
            raise
        PROBLEMS.append(str(error))
        return float(np.median(values))


def crossings(data, node, vdd, direction):
    return measure.crossings(data.time, data[node], vdd / 2, direction, node)


def simulate(corner, name, reference, codes, stop, units=None, saved=("ref", "tile"), supply=None, step=STEP):
    title = f"lubin-edge line bench, {name}, {corner.name}"
    try:
        return path.run_ngspice(line.line_deck(title, corner, reference, codes, stop, step, saved, supply, units),
                                corner.folder / name, name, stop)
    except RuntimeError as error:
        # ngspice stopped with "timestep too small" at a reference corner with an exact 2 ps step.
        # One rerun on a 3 % finer grid moves the grid off such a corner.
        if "timestep too small" not in str(error).lower():
            raise
        print(f"line bench: {name} rerun with a {0.97 * step * 1e12:.2f} ps step after: {error}", file=sys.stderr)
        return path.run_ngspice(line.line_deck(title, corner, reference, codes, stop, 0.97 * step, saved, supply,
                                               units), corner.folder / name, name, stop)


# ------------------------------------------------------------------------------
# Fine sweep
# ------------------------------------------------------------------------------

def fine_sweep(corner):
    reference = line.Reference(corner.vdd)
    reference.add(HIGH, 0.5, FINE_FILL + path.FINE_CODES + 2)
    codes = line.Codes(corner.vdd, 0, 0, 0, 0)

    # Rise and fall pins each move before their own launching edge
    for code in range(1, path.FINE_CODES):
        cycle = FINE_FILL + code
        codes.set(reference.rise(cycle) - FINE_LEAD, rise=code)
        codes.set(reference.fall(cycle) - FINE_LEAD, fall=code)
    stop = reference.moment + TAIL
    data = simulate(corner, "fine_sweep", reference, codes, stop, units=1)

    cycles = range(FINE_FILL, len(reference.cycles))
    delays = {}
    for edge in ("rise", "fall"):
        launches = [getattr(reference, edge)(cycle) for cycle in cycles]
        values = line.launch_delays(launches, crossings(data, "tile", corner.vdd, edge), 1 / HIGH)
        delays[edge] = values[:path.FINE_CODES]
    return delays


# ------------------------------------------------------------------------------
# Coarse sweep at 3.2 GHz, downward
# ------------------------------------------------------------------------------

def coarse_sweep(corner):
    """5.0 GHz spots and the supply step going up, then the 3.2 GHz sweep from code 17 down.

    Only upward jumps of several units are used, because a jump down swallows the edges beyond
    the new turn point.
    """
    reference = line.Reference(corner.vdd)
    reference.add(HIGH, 0.5, COARSE_FILL)
    codes = line.Codes(corner.vdd, 0, SPOT_CODES[0], line.FINE_MID, line.FINE_MID)
    measured = {SPOT_CODES[0]: COARSE_FILL - 1}
    for code in SPOT_CODES[1:]:
        # Units beyond the old turn point pass the edge on one at a time as they take the new
        # code, so a jump of k units settles in about k / 2 cycles
        first = reference.add(HIGH, 0.5, SPOT_HOLD)
        codes.set(reference.rise(first), coarse=code)
        measured[code] = first + SPOT_HOLD - 1
        if code == 8:
            # The supply drops once the measured edge has left the line, and stays low until the
            # edge measured under it has left too
            reference.add(HIGH, 0.5, SUPPLY_WAIT)
            first = reference.add(HIGH, 0.5, SUPPLY_HOLD)
            drop_start = reference.rise(first) - 100e-12
            measured["drop"] = first + 2
            drop_end = reference.moment - 100e-12
    low = corner.vdd * (1 - SUPPLY_DROP)
    supply = (f"vsupply vdd 0 pwl(0 0 {path.RAMP:.3g} {corner.vdd:g} {drop_start:.6g} {corner.vdd:g} "
              f"{drop_start + 50e-12:.6g} {low:.6g} {drop_end:.6g} {low:.6g} {drop_end + 50e-12:.6g} {corner.vdd:g})")

    # Sweep down at 3.2 GHz, a code every one and a half cycles
    sweep = reference.add(LOW, 0.5, COARSE_TOP_HOLD)
    codes.set(reference.rise(sweep), coarse=path.COARSE_UNITS - 1)
    first = reference.add(LOW, 0.5, int(np.ceil(COARSE_HOLD * (path.COARSE_UNITS - 1))) + 1)
    for index, code in enumerate(range(path.COARSE_UNITS - 2, -1, -1)):
        codes.set(reference.rise(first) + index * COARSE_HOLD / LOW, coarse=code)
    stop = reference.moment + TAIL
    saved = ("ref", "tile", "coarse_out") + tuple(f"xcoarse.seg{unit}" for unit in range(1, path.COARSE_UNITS))
    data = simulate(corner, "coarse", reference, codes, stop, saved=saved, supply=supply)

    # Each edge is filed under the unit where it turned back, because the units take a new code
    # at their own input phase and an edge near a change can go either way. The first edge
    # through a new turn comes out up to 0.7 ps off, so a code takes the median of its edges.
    lags = coarse_timing(corner, data, reference, sweep + COARSE_TOP_HOLD - 2)
    level = corner.vdd / 2
    cycles = range(sweep + COARSE_TOP_HOLD - 2, len(reference.cycles))
    result = {"cycles": cycles}
    for edge in ("rise", "fall"):
        launches = np.array([getattr(reference, edge)(cycle) for cycle in cycles])
        values = line.launch_delays(launches, crossings(data, "tile", corner.vdd, edge), 1 / LOW)
        segments = [measure.crossings(data.time, data[f"xcoarse.seg{unit}"], level, direction)
                    for unit, direction in zip(range(1, path.COARSE_UNITS), segment_directions(edge))]
        units = line.turn_units(launches, lags[edge][1:], segments, 1 / LOW)
        result[edge] = np.array([settled(values[units == code], f"{edge} delay at coarse {code}")
                                 for code in range(path.COARSE_UNITS)])
        result[f"{edge}_units"] = units
    spots = spot_delays(corner, data, reference, measured, result)
    return result, spots, lags, corner.vdd * SUPPLY_DROP * 1e3


def spot_delays(corner, data, reference, measured, coarse):
    """Spot delays paired by the 3.2 GHz sweep's delays, which lie within a few ps."""
    result = {}
    for edge in ("rise", "fall"):
        keys = list(measured)
        launches = [getattr(reference, edge)(measured[key]) for key in keys]
        expected = [coarse[edge][8 if key == "drop" else key] for key in keys]
        values = line.nearest_delays(launches, crossings(data, "tile", corner.vdd, edge), expected, 1 / HIGH)
        result[edge] = dict(zip(keys, values))
    return result


# ------------------------------------------------------------------------------
# Coarse line timing from the sweep
# ------------------------------------------------------------------------------

def segment_directions(edge):
    """Direction at the inputs of units 1 to 17 of an edge launched by a ref edge, at pol 0.

    line_in falls on a rising ref edge, and each forward NAND inverts.
    """
    other = "fall" if edge == "rise" else "rise"
    return [edge if unit % 2 else other for unit in range(1, path.COARSE_UNITS)]


def coarse_timing(corner, data, reference, launch_cycle):
    """Forward lags of each launch kind at every unit input, from one cycle at code 17."""
    level = corner.vdd / 2
    lags = {}
    for edge in ("rise", "fall"):
        segments = [measure.crossings(data.time, data[f"xcoarse.seg{unit}"], level, direction)
                    for unit, direction in zip(range(1, path.COARSE_UNITS), segment_directions(edge))]
        launch = getattr(reference, edge)(launch_cycle)
        lags[edge] = np.concatenate([[0.0], line.forward_lags(launch, segments, 1 / LOW)])
    return lags


# ------------------------------------------------------------------------------
# Distortion and duty spots (fine deck)
# ------------------------------------------------------------------------------

def duty_runs(corner, name, settings, fine):
    """Tile duty minus input duty at each setting (frequency, duty, pol, rise, fall), in points.

    Each setting holds for a settling cycle, a measured cycle and then long enough for its edges
    to leave the fine line before the next change.
    """
    reference = line.Reference(corner.vdd)
    first = settings[0]
    reference.add(first[0], first[1], FINE_FILL)
    codes = line.Codes(corner.vdd, first[2], 0, first[3], first[4])
    windows = []
    for frequency, duty, pol, rise, fall in settings:
        hold = DUTY_HOLD[frequency]
        start = reference.add(frequency, duty, hold)
        codes.set(reference.rise(start) - FINE_LEAD, pol=pol, rise=rise, fall=fall)
        windows.append((start + 1, start + 2, frequency, pol, rise, fall))
    stop = reference.moment + TAIL
    data = simulate(corner, name, reference, codes, stop, units=1)

    errors = []
    level = corner.vdd / 2
    tile = {edge: measure.crossings(data.time, data["tile"], level, edge, "tile") for edge in ("rise", "fall")}
    for begin, end, frequency, pol, rise, fall in windows:
        period = 1 / frequency
        cycles = range(begin, end)
        refs = {"rise": [reference.rise(cycle) for cycle in cycles], "fall": [reference.fall(cycle) for cycle in cycles]}
        # The tile rising edge follows the ref rising edge at pol 0 and the falling one at pol 1
        launch_rise = refs["rise"] if pol == 0 else refs["fall"]
        launch_fall = refs["fall"] if pol == 0 else [reference.rise(cycle + 1) for cycle in cycles]
        tile_rise = launch_rise + line.nearest_delays(launch_rise, tile["rise"], fine["rise"][rise], period)
        tile_fall = launch_fall + line.nearest_delays(launch_fall, tile["fall"], fine["fall"][fall], period)
        tile_duty = float(np.mean(tile_fall - tile_rise)) / period
        input_duty = float(np.mean(np.array(refs["fall"]) - np.array(refs["rise"]))) / period
        errors.append(100 * (tile_duty - input_duty))
    return errors


# ------------------------------------------------------------------------------
# Glitch runs (whole line, 5.0 GHz, 45 % input)
# ------------------------------------------------------------------------------

class Glitch:
    """One glitch run: codes moved at controller or chosen instants, runts counted per kind."""

    def __init__(self, corner, name, start, fill_delay, units=None):
        self.corner, self.name, self.units = corner, name, units
        self.period = 1 / HIGH
        self.reference = line.Reference(corner.vdd)
        self.reference.add(HIGH, GLITCH_DUTY, int(np.ceil(fill_delay / self.period)) + 3)
        self.codes = line.Codes(corner.vdd, *start)
        self.delay = fill_delay
        self.kinds = []

    def cycles(self, count):
        return self.reference.add(HIGH, GLITCH_DUTY, count)

    def kind(self, name):
        self.kinds.append((name, self.reference.moment))

    def controller(self, states, spacing=CONTROL_SPACING):
        """Code states taken one per controller cycle, at the controller's output timing."""
        for state in states:
            first = self.cycles(spacing)
            self.codes.set(self.reference.fall(first) + CONTROL_LAG, **state)

    def run(self, tail, step=STEP):
        stop = self.reference.moment + tail
        return simulate(self.corner, self.name, self.reference, self.codes, stop, self.units, step=step), stop

    def runts(self, data, stop, windows=None):
        shortest = min(GLITCH_DUTY, 1 - GLITCH_DUTY) * self.period
        level = self.corner.vdd / 2
        if windows is None:
            # Launch times moved to the tile by the line delay at the start
            starts = [moment + self.delay - self.period for _, moment in self.kinds]
            windows = [(name, begin, end) for (name, _), begin, end in zip(self.kinds, starts, starts[1:] + [stop])]
        counts = {}
        for name, begin, end in windows:
            found = line.runts(data.time, data["tile"], level, shortest, begin, end)
            counts[name] = counts.get(name, 0) + len(found)
            for moment in found:
                print(f"line bench: runt in {self.name} ({name}) at {moment * 1e12:.1f} ps", file=sys.stderr)
        return counts


def glitches(corner, coarse, fine, dist):
    """Coarse steps, select flips, the design review DR5 reload and a change from fallback."""
    base = 8
    period = 1 / HIGH
    run = Glitch(corner, "glitch", (0, base, line.FINE_MID, line.FINE_MID), coarse["rise"][base + 2], GLITCH_UNITS)

    # One-unit steps at ten instants over a period, at an even and then an odd unit
    run.kind("coarse")
    for low in (base, base + 1):
        if low != base:
            first = run.cycles(2)
            run.codes.set(run.reference.rise(first), coarse=low)
        for instant in range(STEP_INSTANTS):
            offset = instant * period / STEP_INSTANTS
            first = run.cycles(2)
            run.codes.set(run.reference.rise(first) + offset, coarse=low + 1)
            run.codes.set(run.reference.rise(first + 1) + offset, coarse=low)

    # Select flips both ways
    run.kind("select")
    first = run.cycles(3)
    run.codes.set(run.reference.rise(first) + period / 4, pol=1)
    first = run.cycles(3)
    run.codes.set(run.reference.rise(first) + 3 * period / 4, pol=0)

    # Entry of an inverting 3.2 GHz point, fall code 31 ps below the rise code, set outside the count
    entry_rise, _ = line.fall_code_for(fine["fall"], fine["rise"], line.FINE_MID, ENTRY_OFFSET)
    entry_fall, _ = line.fall_code_for(fine["rise"], fine["fall"], entry_rise, -ENTRY_OFFSET)
    start = {"pol": 1, "coarse": RELOAD_FROM, "rise": entry_rise, "fall": entry_fall}
    run.kind("preparing")
    run.controller([dict(start, fall=entry_rise), start])
    run.cycles(int(np.ceil(coarse["rise"][RELOAD_FROM] / period)) + 1)

    # Reload to a 5.0 GHz point of the other polarity
    run.kind("reload")
    target_fall, _ = line.fall_code_for(fine["rise"], fine["fall"], line.FINE_MID,
                                        line.needed_delta(GLITCH_DUTY, period, dist[(0, HIGH)], True))
    target = {"pol": 0, "coarse": RELOAD_TO, "rise": line.FINE_MID, "fall": target_fall}
    run.controller(line.reload_walk(start, target))

    # Fallback at pol 1 with the fall code on the rise code, then the double-edge reload
    mode_fall, _ = line.fall_code_for(fine["rise"], fine["fall"], line.FINE_MID,
                                      line.needed_delta(GLITCH_DUTY, period, dist[(1, HIGH)], False))
    fallback = {"pol": 1, "coarse": RELOAD_TO, "rise": line.FINE_MID, "fall": line.FINE_MID}
    run.controller(line.reload_walk(target, fallback))
    run.kind("mode")
    run.controller(line.reload_walk(fallback, dict(fallback, fall=mode_fall)))
    run.cycles(2)
    data, stop = run.run(TAIL)
    counts = run.runts(data, stop)
    counts.pop("preparing")
    return counts, {"entry_rise": entry_rise, "entry_fall": entry_fall, "mode_fall": mode_fall}


def handoffs(corner, name, lows, kept, coarse, fine, counts, lags):
    """Hand-offs up and down at the given coarse codes, with the errors of their edges."""
    period = 1 / HIGH
    top = line.FINE_TOP
    cases = []
    for low in lows:
        up_new = (low + 1, top - counts["rise"][1], top - counts["fall"][1])
        down_new = (low, counts["rise"][0], counts["fall"][0])
        cases += [("up", (low, top, top), up_new, low), ("down", (low + 1, 0, 0), down_new, low)]

    def expected(setting, edge):
        coarse_code, rise, fall = setting
        code = rise if edge == "rise" else fall
        return coarse[edge][coarse_code] + fine[edge][code] - fine[edge][line.FINE_MID]

    first_old = cases[0][1]
    run = Glitch(corner, name, (0, first_old[0], first_old[1], first_old[2]),
                 expected(first_old, "rise"), kept)
    plans = []
    for direction, old, new, unit in cases:
        # Preparing move, left out of the runt count; a coarse jump gets longer to settle
        jump = run.codes.state["coarse"] != old[0]
        prep = run.cycles(1)
        run.codes.set(run.reference.rise(prep) + run.period / 4, coarse=old[0], rise=old[1], fall=old[2])
        old_cycle = prep + (4 if jump else 2)
        run.cycles(old_cycle + 1 - prep)
        first = old_cycle - 1

        # Coarse and fine pins move together, as the controller's output registers launch them;
        # each coarse unit takes its control while its input is low
        change = run.reference.fall(first + 2) + CONTROL_LAG
        run.codes.set(change, coarse=new[0], rise=new[1], fall=new[2])
        # The edge that rises at this unit's input first after the change goes through the new
        # path. Its launch kind follows the unit's parity, because each forward NAND inverts.
        kind = "rise" if unit % 2 else "fall"
        run.cycles(3)
        launches = [getattr(run.reference, kind)(cycle) for cycle in range(first + 2, first + 6)]
        arrivals = [moment + lags[kind][unit] for moment in launches]
        index = next(number for number, moment in enumerate(arrivals) if moment > change + CODE_SETTLE)
        first_new = launches[index]
        settle = run.cycles(1)
        # The next preparing move waits until this settled edge has left the fine line
        run.cycles(max(int(np.ceil(expected(new, "rise") / period - 0.75)), 0))
        plans.append({"old": old, "new": new, "old_cycle": old_cycle, "change": change,
                      "first_new": first_new, "new_cycle": settle, "direction": direction, "unit": unit})
    data, stop = run.run(LONG_TAIL)

    # Errors against the settled edges of the same run
    level = corner.vdd / 2
    tile = {edge: measure.crossings(data.time, data["tile"], level, edge, "tile") for edge in ("rise", "fall")}
    worst, windows, details = 0.0, [], {}
    for plan in plans:
        settled = {}
        for name, setting, cycle in (("old", plan["old"], plan["old_cycle"]), ("new", plan["new"], plan["new_cycle"])):
            for edge in ("rise", "fall"):
                launch = getattr(run.reference, edge)(cycle)
                settled[(name, edge)] = float(line.nearest_delays([launch], tile[edge], expected(setting, edge), period)[0])
        errors = []
        for edge in ("rise", "fall"):
            launches = [getattr(run.reference, edge)(cycle) for cycle in range(plan["old_cycle"] + 1, plan["new_cycle"])]
            for launch in launches:
                name = "new" if launch >= plan["first_new"] else "old"
                setting = plan[name]
                delay = line.nearest_delays([launch], tile[edge], settled[(name, edge)], period)[0]
                code = setting[1] if edge == "rise" else setting[2]
                step = line.local_step(fine[edge], code) 
                errors.append(line.worst_error([delay], settled[(name, edge)], step))
        case_worst = errors[int(np.argmax(np.abs(errors)))]
        details[f"handoff_{plan['direction']}_{plan['unit']}_steps"] = case_worst
        if abs(case_worst) > abs(worst):
            worst = case_worst
        # Preparing moves lie outside the counted windows
        windows.append(("handoff", plan["change"] + expected(plan["old"], "rise") - period,
                        run.reference.rise(plan["new_cycle"]) + expected(plan["new"], "rise") + period / 4))
    counts_found = run.runts(data, stop, windows)
    return worst, details, counts_found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def duty_settings(frequency, fine, counts, dist):
    """Spot settings at one frequency: 45 and 55 % input, both polarities, both ends of the window."""
    period = 1 / frequency
    settings = []
    for pol in (0, 1):
        for duty in (0.45, 0.55):
            needed = line.needed_delta(duty, period, dist[(pol, frequency)], pol == 0)
            window = (0, counts[0]) if needed >= 0 else (line.FINE_TOP - counts[1], line.FINE_TOP)
            for rise in window:
                fall, _ = line.fall_code_for(fine["rise"], fine["fall"], rise, needed)
                settings.append((frequency, duty, pol, rise, fall))
    return settings


def main():
    corner = path.Corner.from_environment()
    started = time.monotonic()
    figures, failures = {}, []

    with ThreadPoolExecutor(WORKERS) as pool:
        fine_job = pool.submit(fine_sweep, corner)
        coarse_job = pool.submit(coarse_sweep, corner)
        fine = fine_job.result()
        coarse, spots, lags, drop_mv = coarse_job.result()

    # Coarse span
    rise_coarse = coarse["rise"] * 1e12
    for frequency, label in ((LOW, "3g2"), (HIGH, "5g0")):
        span = line.spare_steps(rise_coarse, 1e12 / frequency, SPAN_FRACTION)
        figures[f"spare_steps_{label}"] = span["spare"]
        figures[f"span_steps_{label}"] = span["steps"]
    figures["inner_span_ps"] = line.inner_span(rise_coarse)
    figures["coarse_step_largest_ps"] = float(max(np.diff(coarse[edge]).max() for edge in ("rise", "fall"))) * 1e12
    figures["coarse_step_smallest_ps"] = float(min(np.diff(coarse[edge]).min() for edge in ("rise", "fall"))) * 1e12
    spot_errors = [(spots["rise"][code] - spots["rise"][1]) - (coarse["rise"][code] - coarse["rise"][1])
                   for code in SPOT_CODES if code != 1]
    figures["spot_5g0_error_ps"] = max(abs(value) for value in spot_errors) * 1e12
    if figures["spot_5g0_error_ps"] > SPOT_TOLERANCE * 1e12:
        failures.append(f"5.0 GHz coarse delays differ from 3.2 GHz by {figures['spot_5g0_error_ps']:.2f} ps")
    figures["delay_per_mv_ps"] = line.per_mv(spots["rise"][8], spots["rise"]["drop"], drop_mv) * 1e12

    # Fine span
    largest_coarse = figures["coarse_step_largest_ps"]
    overlaps, counts = {}, {}
    for edge in ("rise", "fall"):
        delays = fine[edge] * 1e12
        overlaps[edge] = line.overlap_codes(delays, largest_coarse)
        steps = line.step_figures(delays)
        counts[edge] = line.codes_for_span(delays, largest_coarse)
        figures[f"fine_{edge}_largest_step_ps"] = steps["largest"]
        figures[f"fine_{edge}_smallest_step_ps"] = steps["smallest"]
        figures[f"fine_{edge}_span_ps"] = steps["span"]
        figures[f"fine_{edge}_count_low"] = counts[edge][0]
        figures[f"fine_{edge}_count_high"] = counts[edge][1]
        figures[f"fine_overlap_{edge}_lsb"] = overlaps[edge]
    figures["fine_overlap_lsb"] = min(overlaps.values())

    # Distortion at each polarity and frequency, then the glitch runs beside the duty spots
    dist_settings = [(LOW, 0.5, 0, line.FINE_MID, line.FINE_MID), (HIGH, 0.5, 0, line.FINE_MID, line.FINE_MID),
                     (HIGH, 0.5, 1, line.FINE_MID, line.FINE_MID), (LOW, 0.5, 1, line.FINE_MID, line.FINE_MID)]
    with ThreadPoolExecutor(WORKERS) as pool:
        dist_job = pool.submit(duty_runs, corner, "distortion", dist_settings, fine)
        handoff_jobs = [pool.submit(handoffs, corner, name, lows, kept, coarse, fine, counts, lags)
                        for name, lows, kept in (("handoffs_low", HANDOFF_UNITS[:2], CUT_HANDOFFS),
                                                 ("handoffs_high", HANDOFF_UNITS[2:], None))]
        dist = {(pol, frequency): error / 100 / frequency
                for (frequency, _, pol, _, _), error in zip(dist_settings, dist_job.result())}
        glitch_job = pool.submit(glitches, corner, coarse, fine, dist)
        spot_jobs = [pool.submit(duty_runs, corner, f"duty_{label}",
                                 duty_settings(frequency, fine, counts["rise"], dist), fine)
                     for frequency, label in ((LOW, "3g2"), (HIGH, "5g0"))]
        runts, reload_codes = glitch_job.result()
        handoff_worst, handoff_details, handoffs_whole = 0.0, {}, True
        for job in handoff_jobs:
            # A failed hand-off run still leaves the runt count of the glitch run to print
            try:
                worst, details, found = job.result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"hand-off run failed: {error}")
                handoffs_whole = False
                continue
            handoff_worst = max(handoff_worst, abs(worst))
            handoff_details.update(details)
            runts["handoff"] = runts.get("handoff", 0) + found["handoff"]
        spot_settings = [setting for frequency in (LOW, HIGH)
                         for setting in duty_settings(frequency, fine, counts["rise"], dist)]
        duty_errors = [error for job in spot_jobs for error in job.result()]
    for (frequency, duty, pol, rise, fall), error in zip(spot_settings, duty_errors):
        print(f"line bench: duty spot {frequency / 1e9:g} GHz, {100 * duty:g} %, pol {pol}, rise {rise}, "
              f"fall {fall}: {error:+.2f} points", file=sys.stderr)

    # Duty capture by the law, worst over polarity, frequency and coarse code
    skew = coarse["fall"] - coarse["rise"]
    shifts = skew[1:-1] - skew[0]
    lowest, highest = line.reachable_delta(fine["rise"], fine["fall"], *counts["rise"])
    capture_low, capture_high, reasons = 0.0, 100.0, []
    for (pol, frequency), value in dist.items():
        figures[f"dist_pol{pol}_{GHZ[frequency]}_ps"] = value * 1e12
        for shift in shifts:
            window = line.capture_duty(lowest, highest, 1 / frequency, value + shift, pol == 0)
            if window is None:
                reasons.append(f"pol {pol} at {frequency / 1e9:g} GHz cannot reach a fall delay "
                               f"{-(value + shift) * 1e12:.1f} ps from the rise delay")
                continue
            capture_low, capture_high = max(capture_low, window[0]), min(capture_high, window[1])
    if reasons:
        capture_low = capture_high = 50.0
        for reason in sorted(set(reasons)):
            print(f"line bench: duty capture fails, {reason}", file=sys.stderr)
    figures["duty_capture_lo_pct"] = capture_low
    figures["duty_capture_hi_pct"] = capture_high
    figures["reach_low_ps"] = lowest * 1e12
    figures["reach_high_ps"] = highest * 1e12
    figures["duty_spot_error_pts"] = max(duty_errors, key=abs)

    # Runts and hand-offs; without every hand-off run the count is printed only once it fails
    if handoffs_whole or sum(runts.values()) > 0:
        figures["runt_pulses"] = sum(runts.values())
    for kind, count in runts.items():
        figures[f"runt_{kind}"] = count
    if handoffs_whole:
        figures["handoff_error_steps"] = handoff_worst
    figures.update(handoff_details)
    for key, value in reload_codes.items():
        figures[f"glitch_{key}"] = value

    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    print(f"wall_seconds = {time.monotonic() - started:.0f}")
    failures += PROBLEMS
    for failure in failures:
        print(f"line bench: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
