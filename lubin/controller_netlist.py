# ------------------------------------------------------------------------------
# controller_netlist.py   synthesised controller on kit transistors
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from lubin.gate_state import FLOP_PINS

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
KIT_EXTRACTED = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
SYNTH_NETLIST = ROOT / "build" / "synth" / "lubin_ctrl.v"

SUPPLY      = "vdd_ctrl"
TREE_SUPPLY = "vdd_tree"
GROUND      = "vss"

# Clock tree
ROOT_BUFFER  = "BUFx8_ASAP7_75t_L"
LEAF_BUFFER  = "BUFx4_ASAP7_75t_L"
LEAF_FANOUT  = 16          # clock pins a leaf buffer drives

# Routed clock and signal nets of the flow run of 2026-12-23 both carry 0.23 fF of wire per sink
# pin (6_final.spef: 154 fF over 677 clock sinks, 2,401 fF over 10,595 signal sinks)
WIRE_PER_SINK = 0.23e-15   # F

# Flip-flops by their output pins, as the gate-level run reads them; the slave node and
# its keeper complement are SH and SS
FLOPS = FLOP_PINS
SLAVE, SLAVE_COMPLEMENT = "SH", "SS"
CLOCK_GATES = {"ICGx1_ASAP7_75t_L": ("CLK", "GCLK")}
CLOCK_PIN = "CLK"
OUTPUT_PINS = {"Y", "Q", "QN", "GCLK", "CON", "SN"}

LEVEL_OHMS = 1e3           # holds a slave node past its keeper in the level deck


class NetlistError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list[str]
    body: list[str]


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


@dataclass
class Controller:
    instances: list[Instance]
    ports: set[str]
    tree: list[str] = field(default_factory=list)
    buffers: list[Instance] = field(default_factory=list)
    leaves: dict[str, int] = field(default_factory=dict)   # leaf net: clock pins it drives
    clock_nets: set[str] = field(default_factory=set)


# ------------------------------------------------------------------------------
# Kit cell netlist
# ------------------------------------------------------------------------------

def kit_cells(path: Path = KIT_CELLS) -> dict[str, Cell]:
    if not Path(path).is_file():
        raise NetlistError(f"kit cell netlist missing: {path}")
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        ports = [port.upper() for port in match.group(2).split()]
        body = [line.strip() for line in match.group(3).splitlines()
                if line.strip() and not line.strip().startswith("*")]
        cells[match.group(1)] = Cell(match.group(1), ports, body)
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def blackboxes(cells: dict[str, Cell]) -> str:
    """Empty Verilog modules with the kit's port order, so that write_spice follows it."""
    modules = []
    for cell in cells.values():
        if not cell.name.endswith("_ASAP7_75t_L"):
            continue
        modules.append("(* blackbox *)\n"
                       f"module {cell.name}({', '.join(cell.ports)});\n"
                       + "".join(f"  inout {port};\n" for port in cell.ports) + "endmodule\n")
    return "".join(modules)


def device_line(line: str) -> str:
    """A kit MOSFET as a BSIM-CMG instance of the project's form, junctions from nfin."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"unreadable kit device line: {line!r}")
    fins = re.search(r"\bnfin=(\d+)", line, re.I)
    length = re.search(r"\bl=([0-9.]+)(n?)", line, re.I)
    if not fins or not length:
        raise NetlistError(f"kit device line without nfin or l: {line!r}")
    fins = int(fins.group(1))
    metres = float(length.group(1)) * (1e-9 if length.group(2) else 1.0)
    return (f"N{words[0]} {' '.join(words[1:6])} l={metres:.3g} nfin={fins} "
            f"asej={{{fins}*sd_area}} adej={{{fins}*sd_area}} psej={{{fins}*sd_perim}} pdej={{{fins}*sd_perim}}")


def wiring(path: Path = KIT_EXTRACTED) -> dict[str, float]:
    """Extracted wiring capacitance of each kit cell, ground and coupling parts summed, in F."""
    if not Path(path).is_file():
        raise NetlistError(f"kit extracted netlist missing: {path}")
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
    totals = defaultdict(float)
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.S | re.M | re.I):
        cell = match.group(1).split("%")[0].removeprefix("PM_")
        for line in match.group(2).splitlines():
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC":
                value = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", words[3])
                if not value:
                    raise NetlistError(f"unreadable capacitor in {path.name}: {line!r}")
                totals[cell] += float(value.group(1)) * scale[value.group(2)]
    if not totals:
        raise NetlistError(f"no capacitors in {path}")
    return dict(totals)


def cell_nets(cell: Cell) -> list[str]:
    nets = []
    for line in cell.body:
        if line[0] in "Mm":
            for node in line.split()[1:5]:
                if node.upper() not in ("VDD", "VSS") and node not in nets:
                    nets.append(node)
    return nets


def cell_library(cells: dict[str, Cell], used, extracted: dict[str, float]) -> str:
    """Kit cells for the decks. The schematic netlist has no wiring, so each cell's extracted
    wiring capacitance is spread evenly over its signal nets; without it the power-up transient
    stalls on nets that hold no capacitance."""
    lines = [f"* kit cells from {KIT_CELLS.name}, devices renamed for OSDI and given junctions,",
             f"* wiring from {KIT_EXTRACTED.name}"]
    for name in sorted(used):
        if name not in cells or name not in extracted:
            raise NetlistError(f"cell {name} is not in both kit netlists")
        cell = cells[name]
        nets = cell_nets(cell)
        lines.append(f".subckt {name} {' '.join(cell.ports)}")
        for line in cell.body:
            lines.append(device_line(line) if line[0] in "Mm" else line)
        share = extracted[name] / len(nets)
        lines += [f"cwire_{net} {net} VSS {{{share:.4g}*cap_scale*wire_scale}}" for net in nets]
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def slave_nodes(cell: Cell) -> tuple[str, str, bool]:
    """The slave node, its keeper complement, and whether the output inverts the slave.

    The output must follow the slave through one inverter or two.
    """
    devices = [line.split() for line in cell.body if line[0] in "Mm"]
    nodes = {node.upper() for words in devices for node in words[1:5]}
    if SLAVE not in nodes or SLAVE_COMPLEMENT not in nodes:
        raise NetlistError(f"{cell.name} has no {SLAVE} and {SLAVE_COMPLEMENT} nodes")

    def gates_driving(node):
        return {words[2].upper() for words in devices if words[1].upper() == node}

    output = FLOPS[cell.name]
    first = gates_driving(output)
    if first == {SLAVE}:
        return SLAVE, SLAVE_COMPLEMENT, True
    if len(first) == 1 and gates_driving(next(iter(first))) == {SLAVE}:
        return SLAVE, SLAVE_COMPLEMENT, False
    raise NetlistError(f"{cell.name}: {output} does not follow {SLAVE} through one or two inverters")


# ------------------------------------------------------------------------------
# Synthesised netlist through write_spice
# ------------------------------------------------------------------------------

def supplied_netlist(text: str) -> str:
    """Every cell instance with its supply pins tied to constants, which write_spice names."""
    pattern = re.compile(r"^(\s+\w+_ASAP7_75t_L\s+\S+\s*\()", re.M)
    result, count = pattern.subn(lambda match: match.group(1) + " .VDD(1'b1), .VSS(1'b0),", text)
    if count == 0:
        raise NetlistError("no kit cell instances in the synthesised netlist")
    return result


def write_spice(synth: Path, cells: dict[str, Cell], folder: Path) -> str:
    if not Path(synth).is_file():
        raise NetlistError(f"synthesised netlist missing: {synth} (make synth)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_blackboxes.v").write_text(blackboxes(cells))
    (folder / "lubin_ctrl_supplied.v").write_text(supplied_netlist(Path(synth).read_text()))
    script = ("read_verilog kit_blackboxes.v; read_verilog lubin_ctrl_supplied.v; "
              "hierarchy -check -top lubin_ctrl; "
              f"write_spice -pos {SUPPLY} -neg {GROUND} -top lubin_ctrl lubin_ctrl.spice")
    done = subprocess.run(["yosys", "-q", "-l", "write_spice.log", "-p", script], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "lubin_ctrl.spice").is_file():
        raise NetlistError(f"yosys write_spice failed (exit {done.returncode}): {done.stderr[-500:]}")
    return (folder / "lubin_ctrl.spice").read_text()


def node_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def verilog_node(expression: str) -> str:
    """The write_spice node of a net as the Verilog netlist writes it: \\a.b [3] or _12_[3]."""
    expression = expression.strip()
    match = re.fullmatch(r"\\(\S+)\s*(?:\[(\d+)\])?", expression) or \
        re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[(\d+)\])?", expression)
    if not match:
        raise NetlistError(f"unreadable net expression {expression!r}")
    name = match.group(1) + (f".{match.group(2)}" if match.group(2) is not None else "")
    return node_name(name)


def instances_of(spice: str, cells: dict[str, Cell]) -> tuple[list[Instance], dict[str, str]]:
    """Cell instances with jumpers merged away; returns them and the merged name of every node."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def rank(node):
        return (node in (SUPPLY, GROUND), not node.startswith("_"))

    rows = []
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] == "V":
            if len(words) != 5 or words[3:] != ["DC", "0"]:
                raise NetlistError(f"unexpected write_spice source: {line!r}")
            first, second = find(node_name(words[1])), find(node_name(words[2]))
            if first != second:
                if rank(second) > rank(first):
                    first, second = second, first
                parent[second] = first
        elif words[0][0] == "X":
            rows.append(words)
        else:
            raise NetlistError(f"unexpected write_spice line: {line!r}")

    instances = []
    for words in rows:
        cell = cells.get(words[-1])
        if cell is None:
            raise NetlistError(f"instance {words[0]} of unknown cell {words[-1]}")
        nodes = [find(node_name(node)) for node in words[1:-1]]
        if len(nodes) != len(cell.ports):
            raise NetlistError(f"instance {words[0]} has {len(nodes)} nodes for {len(cell.ports)} ports")
        instances.append(Instance(words[0], cell.name, dict(zip(cell.ports, nodes))))
    merged = {node: find(node) for node in parent}
    return instances, merged


# ------------------------------------------------------------------------------
# Clock tree and wire loads
# ------------------------------------------------------------------------------

def instance_line(instance: Instance, cells: dict[str, Cell]) -> str:
    """An instance line with its nodes in the kit cell's port order."""
    ports = cells[instance.cell].ports
    if set(ports) != set(instance.pins):
        raise NetlistError(f"{instance.name} connects {sorted(instance.pins)}, {instance.cell} has {ports}")
    return f"{instance.name} {' '.join(instance.pins[port] for port in ports)} {instance.cell}"


def clock_tree(controller: Controller, cells: dict[str, Cell], clock: str = "ctl_clk"):
    """Root buffer, leaf buffers of up to 16 clock pins each, and the same behind every clock gate.

    The sinks keep the netlist's order, which holds the registers of one group together as a
    placement would. Each leaf and trunk net carries the routed wire load per sink.
    """
    lines, leaves, buffers = [], {}, []

    def buffer(name, cell, source, target):
        instance = Instance(name, cell, {"A": source, "Y": target, "VDD": TREE_SUPPLY, "VSS": GROUND})
        buffers.append(instance)
        lines.append(instance_line(instance, cells))

    def fan_out(driver_net, sinks, prefix):
        groups = [sinks[index:index + LEAF_FANOUT] for index in range(0, len(sinks), LEAF_FANOUT)]
        for number, group in enumerate(groups):
            leaf = f"{prefix}_leaf{number}"
            buffer(f"xclk_{prefix}_{number}", LEAF_BUFFER, driver_net, leaf)
            for instance, pin in group:
                instance.pins[pin] = leaf
            leaves[leaf] = len(group)
        return len(groups)

    def sinks_of(net):
        return [(instance, pin) for instance in controller.instances for pin, node in instance.pins.items()
                if node == net and pin in (CLOCK_PIN,) and (instance.cell in FLOPS or instance.cell in CLOCK_GATES)]

    root_sinks = sinks_of(clock)
    others = [instance.name for instance in controller.instances for pin, node in instance.pins.items()
              if node == clock and (pin != CLOCK_PIN or (instance.cell not in FLOPS and instance.cell not in CLOCK_GATES))]
    if others:
        raise NetlistError(f"{clock} reaches pins other than clock pins: {others[:5]}")
    if not root_sinks:
        raise NetlistError(f"no clock pins on {clock}")

    buffer("xclk_root", ROOT_BUFFER, clock, f"{clock}_trunk")
    trunk = fan_out(f"{clock}_trunk", root_sinks, clock)
    lines.append(f"cwire_{clock}_trunk {clock}_trunk vss {{{trunk * WIRE_PER_SINK:.4g}*cap_scale*wire_scale}}")

    gated = [instance for instance in controller.instances if instance.cell in CLOCK_GATES]
    buffered = set()
    for gate in gated:
        output = gate.pins[CLOCK_GATES[gate.cell][1]]
        sinks = sinks_of(output)
        if len(sinks) > LEAF_FANOUT:
            fan_out(output, sinks, output)
            buffered.add(output)
            fanout = math.ceil(len(sinks) / LEAF_FANOUT)
            lines.append(f"cwire_{output} {output} vss {{{fanout * WIRE_PER_SINK:.4g}*cap_scale*wire_scale}}")
        else:
            leaves[output] = len(sinks)
    for leaf, count in leaves.items():
        lines.append(f"cwire_{leaf} {leaf} vss {{{count * WIRE_PER_SINK:.4g}*cap_scale*wire_scale}}")
    controller.tree = lines
    controller.buffers = buffers
    controller.leaves = leaves
    controller.clock_nets = set(leaves) | buffered | {f"{clock}_trunk"}
    return lines


def wire_loads(controller: Controller) -> list[str]:
    """Routed wire load per sink pin on every signal net inside the controller."""
    sinks = Counter()
    for instance in controller.instances:
        for pin, node in instance.pins.items():
            if pin not in OUTPUT_PINS and pin not in ("VDD", "VSS"):
                sinks[node] += 1
    lines = []
    for node, count in sorted(sinks.items()):
        if node in (SUPPLY, GROUND) or node in controller.clock_nets:
            continue
        lines.append(f"cwire_{node} {node} vss {{{count * WIRE_PER_SINK:.4g}*cap_scale*wire_scale}}")
    return lines


# ------------------------------------------------------------------------------
# Register state
# ------------------------------------------------------------------------------

def flops(controller: Controller) -> list[Instance]:
    return [instance for instance in controller.instances if instance.cell in FLOPS]


def net_values(controller: Controller, nets: dict[str, int], merged: dict[str, str], low=()) -> dict[str, int]:
    """Logic level of every cell node that the gate-level run knows, the clock nets low."""
    nodes = {node for instance in controller.instances for node in instance.pins.values()}
    values = {SUPPLY: 1, GROUND: 0}
    for expression, value in nets.items():
        node = verilog_node(expression)
        node = merged.get(node, node)
        if node not in nodes or node in (SUPPLY, GROUND):
            continue
        if values.get(node, value) != value:
            raise NetlistError(f"net {expression!r} and another net of node {node} hold different values")
        values[node] = value
    for node in low:
        values[node] = 0
    return values


def cell_key(instance: Instance, values: dict[str, int], slaves: dict[str, int]):
    """Cell and the levels of its inputs, and of its slave node for a flip-flop; None if one is unknown."""
    levels = []
    for pin, node in instance.pins.items():
        if pin in OUTPUT_PINS or pin in ("VDD", "VSS"):
            continue
        if node not in values:
            return None
        levels.append((pin, values[node]))
    if instance.cell in FLOPS:
        levels.append((SLAVE, slaves[instance.name]))
    return instance.cell, tuple(levels)


def level_deck(keys, cells, header: Path, library: Path, vdd: float) -> tuple[str, list]:
    """One instance of each cell and input setting, inputs on the rails and slave nodes held."""
    lines = [f"* inner node levels of the kit cells", f'.include "{header}"', f'.include "{library}"',
             f"vsup vdd_cells 0 {vdd:g}"]
    order = sorted(keys)
    for index, (cell, levels) in enumerate(order):
        pins = dict(levels)
        nodes = []
        for port in cells[cell].ports:
            if port == "VDD":
                nodes.append("vdd_cells")
            elif port == "VSS":
                nodes.append("0")
            elif port in pins:
                nodes.append("vdd_cells" if pins[port] else "0")
            else:
                nodes.append(f"out{index}_{port}")
        lines.append(f"xlevel{index} {' '.join(nodes)} {cell}")
        if SLAVE in pins:
            slave = pins[SLAVE]
            lines.append(f"rslave{index} xlevel{index}.{SLAVE.lower()} {'vdd_cells' if slave else '0'} {LEVEL_OHMS:g}")
            lines.append(f"rkeep{index} xlevel{index}.{SLAVE_COMPLEMENT.lower()} {'0' if slave else 'vdd_cells'} {LEVEL_OHMS:g}")
    return "\n".join(lines) + "\n", order


def slave_levels(controller: Controller, cells: dict[str, Cell], state: dict[str, int],
                 merged: dict[str, str]) -> dict[str, int]:
    """Slave node level of every flip-flop from the state on its output net."""
    by_output = {instance.pins[FLOPS[instance.cell]]: instance for instance in flops(controller)}
    levels = {}
    for expression, value in state.items():
        node = verilog_node(expression)
        instance = by_output.get(merged.get(node, node))
        if instance is None:
            raise NetlistError(f"state net {expression!r} drives no flip-flop")
        levels[instance.name] = value ^ int(slave_nodes(cells[instance.cell])[2])
    missing = [instance.name for instance in flops(controller) if instance.name not in levels]
    if missing:
        raise NetlistError(f"{len(missing)} flip-flops have no state, first {missing[:3]}")
    return levels


def tree_instances(controller: Controller) -> list[Instance]:
    return list(controller.buffers)


def inner_conditions(instances, keys_of, levels, cells, vdd) -> list[str]:
    """Initial voltages of the inner nets of every cell, from the level deck's operating point."""
    lines = []
    for instance in instances:
        key = keys_of.get(instance.name)
        if key is None:
            continue
        inner = [net for net in cell_nets(cells[instance.cell]) if net.upper() not in cells[instance.cell].ports]
        for net in inner:
            value = levels[key].get(net.lower())
            if value is None:
                raise NetlistError(f"the level deck gave no level for {net} of {instance.cell}")
            lines.append(f".ic v({instance.name.lower()}.{net.lower()})={min(max(value, 0.0), vdd):.4g}")
    return lines


# ------------------------------------------------------------------------------
# Whole controller
# ------------------------------------------------------------------------------

def controller_text(controller: Controller, cells: dict[str, Cell]) -> str:
    return "\n".join(instance_line(instance, cells) for instance in controller.instances) + "\n"
