# ------------------------------------------------------------------------------
# gate_state.py   gate-level controller state at lock
# ------------------------------------------------------------------------------

import json
import math
import numbers
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from lubin import deck

ROOT       = Path(__file__).resolve().parent.parent
NETLIST    = ROOT / "build" / "synth" / "lubin_ctrl.v"
BENCH      = ROOT / "benches" / "power" / "lubin_track_tb.sv"
ICG_MODEL  = ROOT / "benches" / "power" / "icgx1_model.v"
TOP        = "lubin_track_tb"
INCLUDE    = "lubin_flop_state.svh"
GATES      = "lubin_ctrl_gates.v"
GATES_ZERO = "lubin_ctrl_gates_zero.v"
RESULT     = "gate_state.json"

FLOP_PINS = {
    "DFFASRHQNx1_ASAP7_75t_L": "QN",
    "DFFHQNx1_ASAP7_75t_L":    "QN",
    "DFFHQx4_ASAP7_75t_L":     "Q",
}
SEQUENTIAL = re.compile(r"^(DFF|SDF|DHL|DLL|ICG)")
ICG_CELL   = "ICGx1_ASAP7_75t_L"
FLOP_TYPES = "t:$_DFF_?_ t:$_DFFSR_???_ %u"   # Yosys flip-flops of the Liberty functions

CYCLES       = 64
SETTLED      = 40      # cycles before the chosen edge
WINDOW       = 8       # cycles over which the toggling is checked
AHEAD        = 6       # cycles of words and outputs after the chosen edge
CONTROL_EDGE = deck.PRESET_FIRST   # first write after the synchronizer releases
CODE_SHIFT   = 2                   # edges the code writes move behind the CONTROL write
STALE        = 6                   # oldest decisions left out of the word after a move

STATUS_READY   = 11    # STATUS bits
STATUS_REFUSED = 12

MODES        = {0: "double-edge", 1: "fallback"}
INPUT_FIELDS = ("rst_n", "reg_write", "reg_addr", "reg_wdata", "freeze", "dvfs_point")


class GateStateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flop:
    instance: str
    cell: str
    pin: str
    net: str


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

IDENTIFIER  = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE    = re.compile(rf"^([A-Za-z_][\w$]*)\s+({IDENTIFIER})\s*\($")
CONNECTION  = re.compile(r"^\.([A-Za-z_]\w*)\((.*)\),?$")
DECLARATION = re.compile(r"^(?:input|output|inout|wire|reg)\b.*;$")
ASSIGN      = re.compile(r"^assign\b.*;$")
COMMENT     = re.compile(r"^/\*.*\*/$")
MODULE      = re.compile(rf"^module\s+{IDENTIFIER}\s*\(")


def read_flops(text: str) -> list[Flop]:
    """Flip-flops of a mapped netlist with the net on their output pin as the file writes it."""
    flops = []
    cell = None
    header = False
    modules = 0
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.strip()

        # Module header, which may run over several lines
        if header:
            header = not body.endswith(");")
            continue
        if MODULE.match(body):
            modules += 1
            header = not body.endswith(");")
            continue

        # Connections of the open instance
        if cell is not None:
            if body == ");":
                flops += _flop(*cell)
                cell = None
                continue
            match = CONNECTION.match(body)
            if not match:
                raise GateStateError(f"line {number}: unparsed connection {body!r} of {cell[1]}")
            pin, expression = match[1], match[2].strip()
            if pin in cell[2]:
                raise GateStateError(f"line {number}: pin {pin} of {cell[1]} connected twice")
            cell[2][pin] = expression
            continue

        if not body or COMMENT.match(body) or DECLARATION.match(body) or ASSIGN.match(body):
            continue
        if body == "endmodule":
            continue
        match = INSTANCE.match(body)
        if not match:
            raise GateStateError(f"line {number}: unparsed line {body!r}")
        cell = (match[1], match[2].rstrip(), {}, number)

    if header or cell is not None:
        raise GateStateError("netlist ends inside a module header or an instance")
    if modules != 1:
        raise GateStateError(f"netlist holds {modules} modules, expected 1")
    if not flops:
        raise GateStateError("netlist holds no flip-flops")
    nets = [flop.net for flop in flops]
    if len(set(nets)) != len(nets):
        raise GateStateError("two flip-flops drive one net")
    return flops


def _flop(cell, instance, pins, number):
    if cell not in FLOP_PINS:
        if SEQUENTIAL.match(cell) and cell != ICG_CELL:
            raise GateStateError(f"line {number}: sequential cell {cell} of {instance} is not modelled")
        return []
    pin = FLOP_PINS[cell]
    net = pins.get(pin, "")
    if not net or re.match(r"^\d+'[bhdo]", net):
        raise GateStateError(f"line {number}: {instance} has no net on its {pin} pin")
    return [Flop(instance, cell, pin, net)]


def _reference(net: str) -> str:
    # An escaped name ends at white space, so one is kept after it
    return f"dut.{net} " if net.startswith("\\") else f"dut.{net}"


WIRE = re.compile(rf"^\s*wire\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})\s*;")


def read_nets(text: str) -> list[tuple[str, int, int]]:
    """Every wire of the netlist as (name, msb, lsb), names as the file writes them; a wire
    declared without a range has None for both."""
    nets = []
    for line in text.splitlines():
        if match := WIRE.match(line):
            msb = int(match[1]) if match[1] is not None else None
            lsb = int(match[2]) if match[2] is not None else None
            nets.append((match[3], msb, lsb))
    if not nets:
        raise GateStateError("no wires in the netlist")
    return nets


def net_bits(name: str, msb: int, lsb: int, value: str) -> dict[str, int]:
    """Bit expressions of one printed wire with their values; unknown bits are left out."""
    width = 1 if msb is None else abs(msb - lsb) + 1
    if len(value) != width or any(bit not in "01xz" for bit in value):
        raise GateStateError(f"wire {name} printed as {value!r} for {width} bits")
    if msb is None:
        return {name: int(value)} if value in "01" else {}
    step = -1 if msb >= lsb else 1
    indices = list(range(msb, lsb + step, step))
    base = f"{name} " if name.startswith("\\") else name
    return {f"{base}[{index}]": int(bit) for index, bit in zip(indices, value) if bit in "01"}


def state_include(flops: list[Flop], nets=()) -> str:
    """Testbench statements that print every flip-flop output net and every wire, one line each."""
    rule = "// " + "-" * 77
    lines = [rule, f"// {INCLUDE}   flip-flop output nets and wires, from lubin/gate_state.py", rule, ""]
    for index, flop in enumerate(flops):
        name = flop.net.replace("\\", "\\\\").replace('"', '\\"')
        lines.append(f'$display("flop %0d %b %s", {index}, {_reference(flop.net)}, "{name}");')
    for index, (net, _, _) in enumerate(nets):
        name = net.replace("\\", "\\\\").replace('"', '\\"')
        lines.append(f'$display("net %0d %b %s", {index}, {_reference(net)}, "{name}");')
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Tools and builds
# ------------------------------------------------------------------------------

def _tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise GateStateError(f"{name} is not on PATH")
    return path


def _run(command: list[str], log: Path, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-12:])
        raise GateStateError(f"{Path(command[0]).name} failed (exit {done.returncode}); see {log}:\n{tail}")
    return done


def make_variables(*names: str) -> dict[str, list[str]]:
    """Words of Makefile variables as make expands them."""
    lines = " && ".join(f"echo '{name}=$({name})'" for name in names)
    done = subprocess.run([_tool("make"), "--no-print-directory", "-s", "-C", str(ROOT),
                           "--eval", f"gate-state-variables: ; @{lines}", "gate-state-variables"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise GateStateError(f"make could not print {', '.join(names)}:\n{done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, words = line.partition("=")
        if name not in names or name in values:
            raise GateStateError(f"unparsed make output {line!r}")
        values[name] = words.split()
    for name in names:
        if not values.get(name):
            raise GateStateError(f"the Makefile gives no {name}")
    return values


def _existing(paths) -> list[Path]:
    paths = [Path(path) if Path(path).is_absolute() else ROOT / path for path in paths]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise GateStateError(f"missing files: {', '.join(missing)}")
    return paths


def build_gates(folder, netlist=NETLIST) -> tuple[Path, Path]:
    """Functional gate-level Verilog of the mapped controller, from the Liberty cell functions.

    The first file starts every flip-flop unknown, the second starts every flip-flop at 0.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, model = _existing([netlist, ICG_MODEL])
    libraries = _existing(make_variables("SYNTH_LIBS")["SYNTH_LIBS"])
    unknown, zero = folder / GATES, folder / GATES_ZERO
    for output in (unknown, zero):
        output.unlink(missing_ok=True)

    # The Liberty clock gates have no latch function, so they are skipped
    # and the ICGx1 model stands in for the one the netlist uses.
    script = [f"read_liberty -ignore_miss_func {library}" for library in libraries]
    script += [f"read_verilog {model}", f"read_verilog {netlist}", "hierarchy -check -top lubin_ctrl",
               "proc", "flatten", f"write_verilog -noattr {unknown}",
               f"setattr -set init 1'b0 {FLOP_TYPES} %co:+[Q] w:* %i", f"write_verilog -noattr {zero}"]
    log = folder / "yosys.log"
    _run([_tool("yosys"), "-q", "-l", str(log), "-p", "; ".join(script)], folder / "yosys.out")

    # The model's latch is the one warning expected
    text = log.read_text()
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")
                and not re.search(rf"Latch inferred for signal `\\{ICG_CELL}\.", line)]
    if warnings:
        raise GateStateError(f"Yosys warned while building the gate-level netlists: {warnings[:3]}; see {log}")
    for output in (unknown, zero):
        if not output.is_file():
            raise GateStateError(f"Yosys wrote no {output}; see {log}")
    return unknown, zero


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def stimulus(preset, mode: int = 0) -> deck.Stimulus:
    """Reset and preset writes of the loop bench, times in controller edges from edge 0.

    In the fallback mode CONTROL = 1 takes the loop bench's first write slot, and the code
    writes follow two edges later than in the loop bench.
    """
    if mode not in MODES:
        raise GateStateError(f"mode must be 0 or 1, got {mode!r}")
    if mode == 0:
        return deck.preset_stimulus(preset, 0.0, 1.0)

    # A write before the synchronizer releases the registers is refused, so
    # CONTROL goes in no earlier than the loop bench's first write.
    result = deck.Stimulus(0.0, 1.0).at(deck.RESET_FALL, rst_n=0).at(deck.RESET_RISE, rst_n=1)
    result.write(CONTROL_EDGE, deck.CONTROL, 1, last=CONTROL_EDGE + 1)
    start = result.rows[-1][0]
    for moment, state in deck.preset_stimulus(preset, float(CODE_SHIFT), 1.0).rows:
        if moment > start:
            if state["rst_n"] != 1:
                raise GateStateError(f"shifted preset holds reset at edge {moment}")
            result.at(moment, **state)
    return result


def stimulus_text(rows) -> str:
    """Testbench rows: quarter periods from edge 0, then the port state from that time on."""
    lines = []
    for number, (moment, state) in enumerate(rows):
        # The deck's first row is the state from the start, set half a period
        # before edge 0
        quarter = -2 if number == 0 else round(4 * moment)
        if number and (abs(4 * moment - quarter) > 1e-9 or quarter % 4 == 0):
            raise GateStateError(f"stimulus row at edge {moment} is not a quarter period off an edge")
        lines.append(" ".join(str(int(value)) for value in
                              [quarter, *(state[field] for field in INPUT_FIELDS)]))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

# Before the reset falls the outputs print as x (X or Z where only some bits are unknown)
HEX        = "[0-9a-f]"
HEX_X      = "[0-9a-fxzXZ]"
DECIMAL_X  = r"(?:\d+|[xzXZ])"
BIT_X      = "[01xz]"
CYCLE_LINE = re.compile(
    rf"^cycle (?P<cycle>\d+) word_rise (?P<word_rise>{HEX_X}{{2}}) word_fall (?P<word_fall>{HEX_X}{{2}}) "
    rf"pol (?P<pol>{BIT_X}) coarse (?P<coarse>{HEX_X}{{5}}) rise (?P<rise>{DECIMAL_X}) "
    rf"fall (?P<fall>{DECIMAL_X}) rise_t (?P<rise_t>{HEX_X}{{32}}) fall_t (?P<fall_t>{HEX_X}{{32}}) "
    rf"fall_enable (?P<fall_enable>{BIT_X}) lock (?P<lock>{BIT_X}) tile_hold (?P<tile_hold>{BIT_X}) "
    rf"loss_of_lock (?P<loss_of_lock>{BIT_X}) out_of_range (?P<out_of_range>{BIT_X}) "
    rf"reg_rdata (?P<reg_rdata>{HEX_X}{{4}})$")
HEX_FIELDS    = ("word_rise", "word_fall", "coarse", "rise_t", "fall_t", "reg_rdata")
TIMING_LINE   = re.compile(r"^timing period (\d+) word (\d+) line (\d+)$")
STATE_MARK    = re.compile(r"^state (\d+) (begin|end)$")
FLOP_LINE     = re.compile(r"^flop (\d+) (\S+) (.+)$")
NET_LINE      = re.compile(r"^net (\d+) (\S+) (.+)$")
READBACK_LINE = re.compile(rf"^readback control ({HEX}{{4}}) status ({HEX}{{4}})$")
DONE_LINE     = re.compile(r"^done (\d+) cycles$")
FINISH_LINE   = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_run(text: str, flops: list[Flop] | None = None, state_edge: int | None = None,
              unknown: bool = False, nets=(), known_from: int = 0) -> dict:
    """Timing, cycle lines, register readback and, when flops are given, the state printed at
    state_edge.

    A cycle line before cycle known_from may hold unknown values, which read as None; from there
    on one raises. An unknown flop raises, or with unknown set reads as None.
    """
    timing = None
    readback = None
    lines = []
    raw = {}
    wires = {}
    marks = []
    done = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := CYCLE_LINE.match(line):
            values = {key: None if re.search("[xzXZ]", value)
                      else int(value, 16) if key in HEX_FIELDS else int(value)
                      for key, value in match.groupdict().items()}
            if values["cycle"] != len(lines):
                raise GateStateError(f"line {number}: cycle {values['cycle']} follows cycle {len(lines) - 1}")
            if values["cycle"] >= known_from and None in values.values():
                unknown_fields = sorted(key for key, value in values.items() if value is None)
                raise GateStateError(f"line {number}: cycle {values['cycle']} holds unknown "
                                     f"{', '.join(unknown_fields)}")
            lines.append(values)
        elif match := TIMING_LINE.match(line):
            if timing is not None:
                raise GateStateError(f"line {number}: second timing line")
            timing = {"period_ps": int(match[1]), "word_ps": int(match[2]), "line_ps": int(match[3])}
        elif match := STATE_MARK.match(line):
            marks.append((int(match[1]), match[2], len(lines)))
        elif match := FLOP_LINE.match(line):
            if not marks or marks[-1][1] != "begin":
                raise GateStateError(f"line {number}: flop line outside a state block")
            index = int(match[1])
            if index in raw:
                raise GateStateError(f"line {number}: flop {index} printed twice")
            raw[index] = (match[2], match[3])
        elif match := NET_LINE.match(line):
            if not marks or marks[-1][1] != "begin":
                raise GateStateError(f"line {number}: net line outside a state block")
            index = int(match[1])
            if index in wires:
                raise GateStateError(f"line {number}: net {index} printed twice")
            wires[index] = (match[2], match[3])
        elif match := READBACK_LINE.match(line):
            if readback is not None or done is not None:
                raise GateStateError(f"line {number}: readback out of place")
            readback = read_registers(int(match[1], 16), int(match[2], 16))
        elif match := DONE_LINE.match(line):
            if done is not None:
                raise GateStateError(f"line {number}: second done line")
            done = int(match[1])
        elif not FINISH_LINE.match(line):
            raise GateStateError(f"line {number}: unparsed line {line[:120]!r}")

    if timing is None:
        raise GateStateError("the run printed no timing line")
    if done is None or done != len(lines) or not lines:
        raise GateStateError(f"the run printed {len(lines)} cycle lines against done {done}")
    if readback is None:
        raise GateStateError("the run printed no register readback")
    result = {"timing": timing, "lines": lines, "readback": readback}
    if flops is None:
        if marks or raw:
            raise GateStateError("the run printed a state that was not asked for")
        return result

    if [(edge, kind) for edge, kind, _ in marks] != [(state_edge, "begin"), (state_edge, "end")]:
        raise GateStateError(f"expected one state block at edge {state_edge}, got {marks}")
    if marks[0][2] != state_edge + 1:
        raise GateStateError(f"state block of edge {state_edge} follows cycle {marks[0][2] - 1}")
    state = {}
    for index, flop in enumerate(flops):
        if index not in raw:
            raise GateStateError(f"no state line for flop {index} ({flop.instance}, {flop.net})")
        value, name = raw.pop(index)
        if name != flop.net:
            raise GateStateError(f"flop {index} printed as {name!r}, expected {flop.net!r}")
        if value in ("0", "1"):
            state[flop.net] = int(value)
        elif unknown and value == "x":
            state[flop.net] = None
        else:
            raise GateStateError(f"flop {flop.instance} holds {value} on {flop.net} at edge {state_edge}")
    if raw:
        raise GateStateError(f"state lines for flops {sorted(raw)[:5]} that the netlist does not hold")
    result["state"] = state
    values = {}
    for index, (net, msb, lsb) in enumerate(nets):
        if index not in wires:
            raise GateStateError(f"no state line for net {index} ({net})")
        value, name = wires.pop(index)
        if name != net:
            raise GateStateError(f"net {index} printed as {name!r}, expected {net!r}")
        values.update(net_bits(net, msb, lsb, value))
    if wires:
        raise GateStateError(f"state lines for nets {sorted(wires)[:5]} that the netlist does not hold")
    result["nets"] = values
    return result


def read_registers(control: int, status: int) -> dict:
    """Fields of CONTROL and STATUS as reg_rdata gave them."""
    for name, word in (("CONTROL", control), ("STATUS", status)):
        if not 0 <= word < 1 << deck.DATA_BITS:
            raise GateStateError(f"{name} readback {word!r} is not a {deck.DATA_BITS}-bit word")
    return {"control": control, "status": status, "mode": control & 1,
            "ready": (status >> STATUS_READY) & 1, "write_refused": (status >> STATUS_REFUSED) & 1}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(sources, folder, name: str, plusargs: dict, include=None) -> str:
    """Compile the testbench with sources under Icarus and run it; stdout of the run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = _existing([*sources, BENCH])
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [_tool("iverilog"), "-g2012", "-o", str(image), "-s", TOP]
    if include is not None:
        command += ["-DFLOP_STATE", f"-I{Path(include).parent}"]
    _run(command + [str(source) for source in sources], folder / f"{name}_build.log")
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    done = _run([_tool("vvp"), "-n", str(image), *arguments], folder / f"{name}_run.log", folder)
    if done.stderr.strip():
        raise GateStateError(f"{name} run wrote to stderr: {done.stderr.strip()[:300]}")
    return done.stdout


def choose_edge(lines, targets, mode: int = 0, settled: int = SETTLED, window: int = WINDOW,
                ahead: int = AHEAD) -> int:
    """First edge, settled cycles in or later, with every tracked code in the half-rate gear at its target.

    Over the last window cycles each code stays on target or target + 1 and makes two one-step
    moves or more, lock is up, and the next cycle is the one before a move: no move at the
    following edge and one at the edge after it.
    """
    codes = ("rise",) if mode == 1 else ("rise", "fall")
    for edge in range(max(settled, window), len(lines) - max(ahead, 2)):
        if not lines[edge]["lock"] or lines[edge]["loss_of_lock"] or lines[edge]["out_of_range"]:
            continue
        if all(_toggling(lines, edge, code, targets[code], window) for code in codes):
            return edge
    raise GateStateError(f"no edge from cycle {settled} on with {' and '.join(codes)} toggling at "
                         f"the target, locked and {ahead} cycles ahead, in {len(lines)} cycles")


def _toggling(lines, edge, code, target, window):
    values = [lines[k][code] for k in range(edge - window, edge + 3)]
    recent = values[:window + 1]
    if any(value not in (target, target + 1) for value in recent):
        return False
    moves = sum(after != before for before, after in zip(recent, recent[1:]))
    return moves >= 2 and values[window + 1] == values[window] and values[window + 2] != values[window + 1]


def word_kind(word: int) -> str:
    """Ones or zeros for a word that votes one way whether or not it follows a move, else mixed."""
    total = 2 * bin(word).count("1") - 8
    fresh = 2 * bin(word >> STALE).count("1") - (8 - STALE)
    if total > 0 and fresh > 0:
        return "ones"
    if total < 0 and fresh < 0:
        return "zeros"
    return "mixed"


def raising_words(lines, mode: int = 0, start: int = 0) -> dict:
    """Which word, ones or zeros, raised each tracked code by one or four steps from edge start on."""
    found = {}
    for code in ("rise",) if mode == 1 else ("rise", "fall"):
        kinds = set()
        for before, after in zip(lines[max(start - 1, 0):], lines[max(start, 1):]):
            if after[code] - before[code] in (1, 4):
                kinds.add(word_kind(before[f"word_{code}"]))
        if len(kinds) != 1 or "mixed" in kinds:
            raise GateStateError(f"the {code} code rose on words of kinds {sorted(kinds)}")
        found[code] = kinds.pop()
    return found


def _check_mode(lines, edge, mode):
    if lines[edge]["fall_enable"] != 1 - mode:
        raise GateStateError(f"fall_enable is {lines[edge]['fall_enable']} at edge {edge} "
                             f"in the {MODES[mode]} mode")
    if mode == 1 and any(line["fall"] != line["rise"] for line in lines[edge - WINDOW:]):
        raise GateStateError("the fall code leaves the rise code in the fallback mode")


def _plain(value):
    if isinstance(value, numbers.Integral):
        return int(value)
    if isinstance(value, numbers.Real):
        return float(value)
    return value


def _compare(reference, other, name, known_from=0):
    if other["timing"] != reference["timing"]:
        raise GateStateError(f"the {name} run printed other timing than the RTL run")
    if other["readback"] != reference["readback"]:
        raise GateStateError(f"the {name} run read back {other['readback']}, "
                             f"the RTL run {reference['readback']}")
    if len(other["lines"]) != len(reference["lines"]):
        raise GateStateError(f"the {name} run printed {len(other['lines'])} cycles, "
                             f"the RTL run {len(reference['lines'])}")
    for expected, line in zip(reference["lines"][known_from:], other["lines"][known_from:]):
        if line != expected:
            changed = sorted(key for key in expected if expected[key] != line[key])
            raise GateStateError(f"{name} and RTL differ at cycle {expected['cycle']} in {', '.join(changed)}")


def run(preset, targets, folder, mode: int = 0, cycles: int = CYCLES, ahead: int = AHEAD,
        netlist=NETLIST) -> dict:
    """Gate-level state at lock of the preset tracking to targets, checked against the RTL.

    The preset is a mapping as deck.register_words takes it, and targets maps rise, and in the
    double-edge mode fall, to the lower code of each toggle. The result is also written as JSON
    into folder.
    """
    if mode not in MODES:
        raise GateStateError(f"mode must be 0 or 1, got {mode!r}")
    if ahead < 1 or cycles < SETTLED + ahead + 1:
        raise GateStateError(f"{cycles} cycles leave no room for {ahead} cycles after cycle {SETTLED}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    codes = ("rise",) if mode == 1 else ("rise", "fall")
    for code in codes:
        if code not in targets:
            raise GateStateError(f"no {code} target")
    target_rise = int(targets["rise"])
    target_fall = int(targets.get("fall", target_rise))

    # Stimulus and netlists
    writes = deck.register_words(preset)
    sequence = stimulus(preset, mode)
    stimulus_file = folder / "stimulus.txt"
    stimulus_file.write_text(stimulus_text(sequence.rows))
    rtl = make_variables("RTL")["RTL"]
    gates = build_gates(folder, netlist)
    flops = read_flops(Path(netlist).read_text())
    nets = read_nets(Path(netlist).read_text())
    include = folder / INCLUDE
    include.write_text(state_include(flops, nets))
    plusargs = {"stimulus": stimulus_file, "cycles": cycles, "target_rise": target_rise,
                "target_fall": target_fall, "fallback": mode}

    # RTL run, which picks the edge
    falls = [moment for moment, state in sequence.rows if not state["rst_n"]]
    if not falls:
        raise GateStateError("the stimulus never pulls rst_n low")
    known_from = math.ceil(falls[0])
    reference = parse_run(simulate(rtl, folder, "rtl", plusargs), known_from=known_from)
    lines = reference["lines"]
    if len(lines) != cycles:
        raise GateStateError(f"the RTL run printed {len(lines)} cycles of {cycles}")
    edge = choose_edge(lines, {"rise": target_rise, "fall": target_fall}, mode, ahead=ahead)
    _check_mode(lines, edge, mode)
    last_moment, inputs = sequence.rows[-1]
    if last_moment >= edge:
        raise GateStateError(f"the stimulus still moves at edge {last_moment}, after edge {edge}")
    raising = raising_words(lines, mode, math.floor(last_moment) + 1)

    # Gate-level runs at the same stimulus. The run from unknown flops shows
    # which flops no edge has loaded by the chosen one, and the run from flops
    # at 0 gives those the value they keep. The flops with reset start at 0
    # in that run too, because the edges ahead of the reset fall would
    # otherwise load unknowns into the ones without.
    unknown, zero = gates
    runs = {}
    for name, netlist_file in (("gates", unknown), ("gates_zero", zero)):
        output = simulate([netlist_file], folder, name, {**plusargs, "state_edge": edge}, include)
        runs[name] = parse_run(output, flops, edge, unknown=name == "gates", nets=nets,
                               known_from=known_from)
        _compare(reference, runs[name], name, known_from)
    loaded = {net: value for net, value in runs["gates"]["state"].items() if value is not None}
    state = runs["gates_zero"]["state"]
    moved = sorted(net for net, value in loaded.items() if state[net] != value)
    if moved:
        raise GateStateError(f"the start value of the flops changes {len(moved)} loaded ones, "
                             f"first {moved[0]}")

    # Words, outputs and the inputs that hold from the edge on
    outputs = [{"edge": line["cycle"], **{key: value for key, value in line.items()
                                          if key != "cycle" and not key.startswith("word_")}}
               for line in lines[edge:edge + ahead + 1]]
    words = [{"edge": line["cycle"] + 1, "rise": line["word_rise"], "fall": line["word_fall"]}
             for line in lines[edge:edge + ahead]]
    result = {
        "mode": mode,
        "mode_name": MODES[mode],
        "preset": {key: _plain(value) for key, value in preset.items()},
        "writes": [[address, data] for address, data in writes],
        "stimulus": [[moment, dict(row)] for moment, row in sequence.rows],
        "targets": {code: int(targets[code]) for code in codes},
        "raising_word": raising,
        "timing": reference["timing"],
        "cycles": cycles,
        "edge": edge,
        "flops": [{"instance": flop.instance, "cell": flop.cell, "pin": flop.pin, "net": flop.net}
                  for flop in flops],
        "state": state,
        "nets": runs["gates_zero"]["nets"],
        "unloaded": sorted(net for net in state if net not in loaded),
        "words": words,
        "outputs": outputs,
        "inputs": {field: int(inputs[field]) for field in INPUT_FIELDS},
        "readback": runs["gates_zero"]["readback"],
    }
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result
