# ------------------------------------------------------------------------------
# deck.py   controller, register stimulus and reference deck text
# ------------------------------------------------------------------------------

import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_LIBRARY = ROOT / "build" / "cosim" / "lubin_ctrl_cosim.so"

COARSE_UNITS = 18
FINE_BITS    = 7
WORD_BITS    = 8
ADDR_BITS    = 4
DATA_BITS    = 16

CODE_COARSE  = 2
CODE_FINE    = 3

BRIDGE_DELAY = 1e-12     # s, adc_bridge
OUTPUT_EDGE  = 10e-12    # s, dac_bridge edges standing for output cells
COSIM_DELAY  = 10e-12    # s, controller clock to output
REF_EDGE     = 15e-12    # s
REF_OHMS     = 200

FLAGS = ("tile_hold", "lock", "loss_of_lock", "out_of_range")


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
    # A preset can be a mapping or any object with the five attributes
    try:
        value = preset[key] if isinstance(preset, dict) else getattr(preset, key)
    except (KeyError, AttributeError):
        raise ValueError(f"preset has no {key!r}") from None
    if isinstance(value, bool) or int(value) != value:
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


# ------------------------------------------------------------------------------
# Controller under d_cosim
# ------------------------------------------------------------------------------

def controller_block(vdd, library=COSIM_LIBRARY, ctl_clk: str = "ctl_clk",
                     word_rise: str = "word_rise", word_fall: str = "word_fall",
                     digital_inputs: bool = False, pol: str = "pol",
                     coarse: str = "coarse", rise: str = "rise", fall: str = "fall",
                     fall_en: str = "fall_en") -> str:
    vdd = _positive(vdd, "vdd")
    library = Path(library)

    # Inputs
    clock = [ctl_clk]
    words = bus(word_rise, WORD_BITS) + bus(word_fall, WORD_BITS)
    lines = []
    if not digital_inputs:
        lines += [
            f".model ctl_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
            f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
            *_wrap(["actl_adc", _brackets(clock + words),
                    _brackets([f"{node}_d" for node in clock + words]), "ctl_adc"]),
        ]
        clock = [f"{ctl_clk}_d"]
        words = [f"{node}_d" for node in words]
    registers = (["reg_write"] + bus("reg_addr", ADDR_BITS)
                 + bus("reg_wdata", DATA_BITS))
    inputs = clock + ["rst_n"] + words + registers

    # Outputs, in the wrapper's bit order
    analog = ([pol] + bus(coarse, COARSE_UNITS) + bus(rise, FINE_BITS)
              + bus(fall, FINE_BITS) + [fall_en] + list(FLAGS))
    digital = [f"ctl_{node}" for node in analog]
    outputs = digital + bus("ctl_rdata", DATA_BITS)

    lines += [
        f'.model lubin_ctrl d_cosim(simulation="{library}" delay={COSIM_DELAY:g})',
        *_wrap(["actl", _brackets(inputs), _brackets(outputs), "lubin_ctrl"]),
        f".model ctl_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g})",
        *_wrap(["actl_dac", _brackets(digital), _brackets(analog), "ctl_dac"]),
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Register stimulus
# ------------------------------------------------------------------------------

def register_words(preset) -> tuple[int, int]:
    pol = _field(preset, "pol")
    coarse = _field(preset, "coarse")
    step = _field(preset, "step")
    rise = _field(preset, "rise")
    fall = _field(preset, "fall")
    limits = {"pol": (pol, 1), "coarse": (coarse, COARSE_UNITS - 1),
              "step": (step, 127), "rise": (rise, 127), "fall": (fall, 127)}
    for key, (value, top) in limits.items():
        if not 0 <= value <= top:
            raise ValueError(f"preset {key} {value} outside 0..{top}")
    return (pol << 15) | (step << 8) | coarse, (fall << 8) | rise


def register_vectors(preset, first_edge, ctl_period) -> str:
    first_edge = _number(first_edge, "first_edge")
    ctl_period = _positive(ctl_period, "ctl_period")
    if first_edge < 0:
        raise ValueError(f"first_edge must not be negative, got {first_edge!r}")
    coarse_word, fine_word = register_words(preset)

    # Reset covers edges 0 and 1. CODE_COARSE is written at edges 2 to 4 and
    # CODE_FINE at 5 and 6, so both land inside the four-cycle wait however
    # long the reset synchronizer is. Address and data only move while
    # reg_write is low, and every change is a quarter period off an edge.
    def state(reset, write, address, data):
        bits = [reset, write]
        bits += [(address >> bit) & 1 for bit in range(ADDR_BITS)]
        bits += [(data >> bit) & 1 for bit in range(DATA_BITS)]
        return " ".join(f"{bit}s" for bit in bits)

    steps = [
        (0.0,  state(0, 0, CODE_COARSE, coarse_word)),
        (1.5,  state(1, 1, CODE_COARSE, coarse_word)),
        (4.25, state(1, 0, CODE_COARSE, coarse_word)),
        (4.5,  state(1, 0, CODE_FINE, fine_word)),
        (4.75, state(1, 1, CODE_FINE, fine_word)),
        (6.5,  state(1, 0, CODE_FINE, fine_word)),
    ]
    rows = [f"{0.0:.6e} {steps[0][1]}"]
    rows += [f"{first_edge + offset * ctl_period:.6e} {text}" for offset, text in steps[1:]]
    return "\n".join(rows) + "\n"


def register_stimulus(vector_file: str) -> str:
    nodes = ["rst_n", "reg_write"] + bus("reg_addr", ADDR_BITS) + bus("reg_wdata", DATA_BITS)
    return "\n".join([
        f'.model reg_source d_source(input_file="{vector_file}")',
        *_wrap(["areg", _brackets(nodes), "reg_source"]),
    ])
