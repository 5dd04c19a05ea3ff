# ------------------------------------------------------------------------------
# deck.py   controller, register stimulus and reference deck text
# ------------------------------------------------------------------------------

import math
import numbers
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_LIBRARY = ROOT / "build" / "cosim" / "lubin_ctrl_cosim.so"

COARSE_UNITS = 18
FINE_BITS    = 7
FINE_LINES   = 127     # thermometer lines of each fine code
WORD_BITS    = 8
ADDR_BITS    = 4
DATA_BITS    = 16

CONTROL      = 0
CODE_COARSE  = 2
CODE_FINE    = 3
STEP_RISE    = 12
STEP_FALL    = 13

BRIDGE_DELAY = 1e-12     # s, adc_bridge
OUTPUT_EDGE  = 10e-12    # s, dac_bridge edges standing for output cells
COSIM_DELAY  = 10e-12    # s, controller clock to output where no latency is given
REF_EDGE     = 15e-12    # s
REF_OHMS     = 200

FLAGS = ("tile_hold", "lock", "loss_of_lock", "out_of_range")

# ------------------------------------------------------------------------------
# Routed code latency
# ------------------------------------------------------------------------------
# Latest arrival of each group of line pins after ctl_clk at the controller's
# clock port, in s, with the 5 % late derate, at the slow, typical and fast
# Liberty corners (flow bench under signoff sim of 2026-12-25 15:22, the
# controller whose search opens with the period check). rise and fall are the
# thermometer lines of each code. The loop and model decks give each group its
# corner's latency; fall_enable travels with pol.

CODE_LATENCY = {
    "ss": {"pol": 324.7e-12, "coarse": 282.7e-12, "rise": 306.1e-12, "fall": 310.9e-12},
    "tt": {"pol": 229.1e-12, "coarse": 202.6e-12, "rise": 214.0e-12, "fall": 220.3e-12},
    "ff": {"pol": 173.4e-12, "coarse": 157.5e-12, "rise": 165.0e-12, "fall": 167.5e-12},
}
LATENCY_GROUPS = ("pol", "coarse", "rise", "fall")


def code_latency(corner: str) -> dict:
    """Latency of each pin group at a corner named by its process (tt, ss, ff) or by a
    sign-off corner name that starts with it."""
    process = str(corner).split("_")[0]
    if process not in CODE_LATENCY:
        raise ValueError(f"no code latency for corner {corner!r}")
    return dict(CODE_LATENCY[process])


def bus(name: str, width: int) -> list[str]:
    return [f"{name}{bit}" for bit in range(width)]


def _number(value, name: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(value, name: str) -> float:
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _field(preset, key: str) -> int:
    # A preset can be a mapping or any object with the same attributes
    try:
        value = preset[key] if isinstance(preset, dict) else getattr(preset, key)
    except (KeyError, AttributeError):
        raise ValueError(f"preset has no {key!r}") from None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or int(value) != value:
        raise ValueError(f"preset {key} must be a whole number, got {value!r}")
    return int(value)


def _brackets(nodes: list[str]) -> str:
    return "[" + " ".join(nodes) + "]"


def _wrap(words: list[str], width: int = 100) -> list[str]:
    # Continuation lines keep a long XSPICE port list readable
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------

def reference_source(vdd, freq_hz, duty, node: str = "ref", delay: float = 50e-12) -> str:
    vdd = _positive(vdd, "vdd")
    period = 1 / _positive(freq_hz, "freq_hz")
    duty = _number(duty, "duty")
    delay = _number(delay, "delay")
    high = duty * period - REF_EDGE
    if not 0 < duty < 1 or high <= 0 or period - high - 2 * REF_EDGE <= 0:
        raise ValueError(f"duty {duty!r} leaves no flat phase at {freq_hz!r} Hz")
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay!r}")

    # The high phase counts from the rising to the falling 50 % crossing
    return "\n".join([
        f"v{node} {node}_drive 0 pulse(0 {vdd:g} {delay:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} "
        f"{high:.6g} {period:.6g})",
        f"r{node} {node}_drive {node} {REF_OHMS}",
    ])


def reference_edges(freq_hz, duty, delay: float = 50e-12) -> tuple[float, float]:
    period = 1 / _positive(freq_hz, "freq_hz")
    rise = _number(delay, "delay") + REF_EDGE / 2
    return rise, rise + _number(duty, "duty") * period


def _stepped_starts(steps, duty, delay):
    duty = _number(duty, "duty")
    moment = _number(delay, "delay")
    if moment < 0:
        raise ValueError(f"delay must not be negative, got {delay!r}")
    if not steps:
        raise ValueError("a stepped reference needs at least one step")
    starts = []
    for freq_hz, cycles in steps:
        period = 1 / _positive(freq_hz, "freq_hz")
        if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
            raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
        high = duty * period - REF_EDGE
        if not 0 < duty < 1 or high <= 0 or period - high - 2 * REF_EDGE <= 0:
            raise ValueError(f"duty {duty!r} leaves no flat phase at {freq_hz!r} Hz")
        for _ in range(int(cycles)):
            starts.append((moment, period))
            moment += period
    return starts


def stepped_reference(vdd, steps, duty, node: str = "ref", delay: float = 50e-12) -> str:
    """Reference whose frequency steps at cycle boundaries, steps as (freq_hz, cycles) pairs.

    Each cycle has the 15 ps edges and duty of reference_source, behind the same 200 ohm source.
    """
    vdd = _positive(vdd, "vdd")
    points = [(0.0, 0.0)]
    for begin, period in _stepped_starts(steps, duty, delay):
        fall = begin + float(duty) * period
        points += [(begin, 0.0), (begin + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    if points[1][0] == 0.0:
        points = points[1:]
    words = [f"{moment:.10g} {level:g}" for moment, level in points]
    return "\n".join([*_wrap([f"v{node}", f"{node}_drive", "0", "pwl(", *words, ")"]),
                      f"r{node} {node}_drive {node} {REF_OHMS}"])


def stepped_edges(steps, duty, delay: float = 50e-12) -> tuple[list[float], list[float]]:
    """50 % crossings of stepped_reference, rising and falling."""
    starts = _stepped_starts(steps, duty, delay)
    rises = [begin + REF_EDGE / 2 for begin, _ in starts]
    falls = [begin + REF_EDGE / 2 + float(duty) * period for begin, period in starts]
    return rises, falls


# ------------------------------------------------------------------------------
# Controller under d_cosim
# ------------------------------------------------------------------------------

STIMULUS = ("rst_n", "reg_write", *bus("reg_addr", ADDR_BITS), *bus("reg_wdata", DATA_BITS),
            "freeze", *bus("dvfs_point", 2))


def controller_block(vdd, library=COSIM_LIBRARY, ctl_clk: str = "ctl_clk",
                     word_rise: str = "word_rise", word_fall: str = "word_fall",
                     digital_inputs: bool = False, pol: str = "pol",
                     coarse: str = "coarse", rise: str = "rise", fall: str = "fall",
                     fall_en: str = "fall_en", rise_t: str | None = None,
                     fall_t: str | None = None, latency: dict | None = None) -> str:
    """Controller under d_cosim with dac_bridge outputs. Without latency every code leaves
    COSIM_DELAY after ctl_clk; with it, each group of latency (pol, coarse, rise, fall, in s)
    leaves after its own delay, through a delay element per pin behind the controller."""
    vdd = _positive(vdd, "vdd")
    library = Path(library)
    if rise_t and rise_t == fall_t:
        raise ValueError(f"rise_t and fall_t share the prefix {rise_t!r}")
    if latency is not None:
        if set(latency) != set(LATENCY_GROUPS):
            raise ValueError(f"latency needs the groups {LATENCY_GROUPS}, got {sorted(latency)}")
        latency = {group: _positive(value, f"latency {group}") for group, value in latency.items()}

    # Inputs
    clock = [ctl_clk]
    words = bus(word_rise, WORD_BITS) + bus(word_fall, WORD_BITS)
    lines = []
    if not digital_inputs:
        lines += [
            f".model ctl_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
            f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
            *_wrap(["actl_adc", "[", *clock, *words, "]",
                    "[", *[f"{node}_d" for node in clock + words], "]", "ctl_adc"]),
        ]
        clock = [f"{ctl_clk}_d"]
        words = [f"{node}_d" for node in words]
    registers = ["reg_write"] + bus("reg_addr", ADDR_BITS) + bus("reg_wdata", DATA_BITS)
    inputs = clock + ["rst_n"] + words + registers + ["freeze"] + bus("dvfs_point", 2)

    # Outputs, in the wrapper's bit order
    groups = ([("pol", pol)] + [("coarse", node) for node in bus(coarse, COARSE_UNITS)]
              + [("rise", node) for node in bus(rise, FINE_BITS)]
              + [("fall", node) for node in bus(fall, FINE_BITS)] + [("pol", fall_en)]
              + [(None, node) for node in FLAGS])
    analog = [node for _, node in groups]
    digital = [f"ctl_{node}" for node in analog]
    outputs = digital + bus("ctl_rdata", DATA_BITS)

    # With latency the codes leave the controller at once and each pin waits
    # out its group's latency in a delay element of its own
    delayed = {}
    if latency is not None:
        delayed = {f"ctl_{node}": group for group, node in groups if group}
    bridges = [("actl_dac", [f"{node}_late" if node in delayed else node for node in digital],
                analog)]

    # Thermometer lines without a name still need their place in the output
    # vector, so they end on digital nodes that nothing reads. Named lines get
    # a bridge of their own for each code, because ngspice 45 fails on a
    # bridge of 200 ports or more.
    for prefix, default, group in ((rise_t, "rise_t", "rise"), (fall_t, "fall_t", "fall")):
        nodes = bus(prefix or default, FINE_LINES)
        outputs += [f"ctl_{node}" for node in nodes]
        if prefix:
            sources = [f"ctl_{node}" for node in nodes]
            if latency is not None:
                delayed.update({source: group for source in sources})
                sources = [f"{source}_late" for source in sources]
            bridges.append((f"actl_dac_{default}", sources, nodes))

    lines += [
        f'.model lubin_ctrl d_cosim(simulation="{library}" '
        f'delay={(BRIDGE_DELAY if latency is not None else COSIM_DELAY):g})',
        *_wrap(["actl", "[", *inputs, "]", "[", *outputs, "]", "lubin_ctrl"]),
        f".model ctl_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g})",
    ]
    if latency is not None:
        for group in LATENCY_GROUPS:
            late = latency[group] - BRIDGE_DELAY
            lines.append(f".model ctl_late_{group} d_buffer(rise_delay={late:g} fall_delay={late:g})")
        for source, group in delayed.items():
            lines.append(f"a{source}_late {source} {source}_late ctl_late_{group}")
    for name, sources, targets in bridges:
        lines += _wrap([name, "[", *sources, "]", "[", *targets, "]", "ctl_dac"])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Register and DVFS stimulus
# ------------------------------------------------------------------------------

def register_words(preset) -> list[tuple[int, int]]:
    """Preset writes as (address, data), in the order the loop bench sends them.

    The four step counts may be given one by one (step_rise_low, step_rise_high, step_fall_low,
    step_fall_high) or as one step for all four.
    """
    pol = _field(preset, "pol")
    coarse = _field(preset, "coarse")
    rise = _field(preset, "rise")
    fall = _field(preset, "fall")
    counts = {}
    for key in ("step_rise_low", "step_rise_high", "step_fall_low", "step_fall_high"):
        try:
            counts[key] = _field(preset, key)
        except ValueError:
            counts[key] = _field(preset, "step")
    limits = {"pol": (pol, 1), "coarse": (coarse, COARSE_UNITS - 1), "rise": (rise, 127),
              "fall": (fall, 127)}
    limits.update({key: (value, 127) for key, value in counts.items()})
    for key, (value, top) in limits.items():
        if not 0 <= value <= top:
            raise ValueError(f"preset {key} {value} outside 0..{top}")
    return [(CODE_FINE, (fall << 8) | rise),
            (CODE_COARSE, (pol << 15) | coarse),
            (STEP_RISE, (counts["step_rise_high"] << 8) | counts["step_rise_low"]),
            (STEP_FALL, (counts["step_fall_high"] << 8) | counts["step_fall_low"])]


class Stimulus:
    """Timed states of the controller's register port, freeze and dvfs_point for a d_source.

    Times are given in controller periods from its first rising edge. Address and data move only
    while reg_write is low, and every change sits a quarter period or more off an edge.
    """

    def __init__(self, first_edge, ctl_period):
        self.first_edge = _number(first_edge, "first_edge")
        self.ctl_period = _positive(ctl_period, "ctl_period")
        if self.first_edge < 0:
            raise ValueError(f"first_edge must not be negative, got {first_edge!r}")
        self.state = {"rst_n": 1, "reg_write": 0, "reg_addr": 0, "reg_wdata": 0,
                      "freeze": 0, "dvfs_point": 0}
        self.rows = [(0.0, dict(self.state))]

    def at(self, edge: float, **changes):
        moment = self.first_edge + _number(edge, "edge") * self.ctl_period
        if moment < self.rows[-1][0]:
            raise ValueError(f"stimulus change at edge {edge} comes before the one before")
        for key, value in changes.items():
            if key not in self.state:
                raise ValueError(f"no stimulus field {key!r}")
            self.state[key] = int(value)
        # Changes at one instant share a row
        if moment == self.rows[-1][0]:
            self.rows[-1] = (moment, dict(self.state))
        else:
            self.rows.append((moment, dict(self.state)))
        return self

    def write(self, edge: int, address: int, data: int, last: int | None = None):
        """Write data to address at controller edge edge, held through edge last."""
        if not 0 <= address < 1 << ADDR_BITS or not 0 <= data < 1 << DATA_BITS:
            raise ValueError(f"register write {address}:{data} outside the port")
        last = edge if last is None else last
        if last < edge:
            raise ValueError(f"write held from edge {edge} to {last}")
        self.at(edge - 0.5, reg_addr=address, reg_wdata=data)
        self.at(edge - 0.25, reg_write=1)
        return self.at(last + 0.25, reg_write=0)

    def text(self) -> str:
        lines = []
        for moment, state in self.rows:
            bits = [state["rst_n"], state["reg_write"]]
            bits += [(state["reg_addr"] >> bit) & 1 for bit in range(ADDR_BITS)]
            bits += [(state["reg_wdata"] >> bit) & 1 for bit in range(DATA_BITS)]
            bits += [state["freeze"]] + [(state["dvfs_point"] >> bit) & 1 for bit in range(2)]
            lines.append(f"{moment:.6e} " + " ".join(f"{bit}s" for bit in bits))
        return "\n".join(lines) + "\n"


RESET_FALL   = 2.25      # controller edges, rst_n low for half a period
RESET_RISE   = 2.75
PRESET_FIRST = 5         # controller edge of the first preset write


def preset_stimulus(preset, first_edge, ctl_period) -> Stimulus:
    # rst_n starts high and falls after edges 0 to 2, so that the reset
    # synchronizer has risen and every register, the gated ones too, sees its
    # reset fall. The synchronizer releases the registers at edge 4, and the
    # writes start one edge later. Each write is held over two edges, because
    # the TSPC divider of the transistor deck starts at any of its eight phases
    # and its edges can sit up to a period off the ones assumed here. The
    # coarse code follows CODE_FINE, and the step counts, which move no code,
    # come last.
    stimulus = Stimulus(first_edge, ctl_period).at(RESET_FALL, rst_n=0).at(RESET_RISE, rst_n=1)
    for edge, (address, data) in zip(range(PRESET_FIRST, PRESET_FIRST + 8, 2),
                                     register_words(preset)):
        stimulus.write(edge, address, data, last=edge + 1)
    return stimulus


def register_vectors(preset, first_edge, ctl_period) -> str:
    return preset_stimulus(preset, first_edge, ctl_period).text()


def register_stimulus(vector_file: str) -> str:
    return "\n".join([
        f'.model reg_source d_source(input_file="{vector_file}")',
        *_wrap(["areg", _brackets(list(STIMULUS)), "reg_source"]),
    ])
