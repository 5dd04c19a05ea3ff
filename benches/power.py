#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py   supply power of the analog top and the controller
# ------------------------------------------------------------------------------
"""Started by signoff for the typical corner; prints power.* figures as name = number."""

import json
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flow as flow_bench  # noqa: E402
import loop as loop_bench  # noqa: E402
from lubin import controller_netlist as netlist  # noqa: E402
from lubin import deck, gate_state, measure, model, ngspice, path, power, raw  # noqa: E402

FREQUENCY = 5.0e9
DUTY      = 0.45
PERIOD    = 1 / FREQUENCY
CTL       = 8 * PERIOD

# Analog deck
WARMUP       = 8           # reference cycles before the window
WINDOW       = 32          # reference cycles averaged, four controller cycles
ANALOG_STEP  = loop_bench.MAXSTEP
WORD_PIN     = 0.5e-15     # F, a kit cell input pin, as the Liberty gives 0.48 to 0.55 fF
FLOP_CLOCK   = 0.49e-15    # F, DFFASRHQNx1 and DFFHQx4 clock pins, typical Liberty
GATE_CLOCK   = 2.27e-15    # F, ICGx1 clock pin, typical Liberty
CODE_WIRE    = "{1f*cap_scale*wire_scale}"

# Controller deck
FIRST_EDGE   = 800e-12     # s, first controller edge at the root
LEAD         = 400e-12     # s, window starts this far ahead of the first edge
CONTROL_STEP = 5e-12       # s, largest step; at 10 and 20 ps the run stops at a clock edge
CHECK_AFTER  = 1.0e-9      # s, codes read this long after each edge

MODES = {"double": 0, "fallback": 1}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


# ------------------------------------------------------------------------------
# Shared parts
# ------------------------------------------------------------------------------

def control_block(stop, step, voltages, currents, raw_name="@RAW@"):
    names = " ".join([f"v({node})" for node in voltages] + [f"i({source})" for source in currents])
    return "\n".join([".options method=trap", ".control", "set filetype=binary", f"save {names}",
                      f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic", f"write {raw_name} {names}", ".endc"])


def branch(data, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in data:
            return data[name]
    raise BenchError(f"no current of {source} in the run")


def run(text, folder, name, stop):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    usage = {}
    data = path.run_ngspice(text, folder, name, stop, usage)
    return data, time.monotonic() - started, usage["cpu_seconds"]


# ------------------------------------------------------------------------------
# Analog deck
# ------------------------------------------------------------------------------

def code_sources(vdd, sequence, moments, fall_enable):
    """Code pins from the controller's codes: static lines from sources, moving lines from PWL.

    sequence holds the codes after each controller edge, the first from power-up and each later
    one from its moment on.
    """
    first = sequence[0]
    lines = [f"vpol pol 0 {vdd * first['pol']:g}", f"vfall_en fall_en 0 {vdd * fall_enable:g}"]
    lines += [f"vcoarse{bit} coarse{bit} 0 {vdd * level:g}"
              for bit, level in enumerate(path.thermometer(coarse_code(first["coarse"])))]
    moving = []
    for entry in sequence[1:]:
        if entry["pol"] != first["pol"] or entry["coarse"] != first["coarse"]:
            raise BenchError("the controller changed pol or the coarse code while locked")
    for edge in ("rise", "fall"):
        levels = [path.fine_lines(edge, entry[edge]) for entry in sequence]
        for line in range(path.FINE_LINES):
            node = f"{edge}_t{line}"
            values = [level[line] for level in levels]
            if all(value == values[0] for value in values):
                lines.append(f"v{node} {node} 0 {vdd * values[0]:g}")
                continue
            points = [(0.0, values[0])]
            for moment, value, before in zip(moments, values[1:], values):
                if value != before:
                    points += [(moment, before), (moment + deck.OUTPUT_EDGE, value)]
            lines.append(f"v{node} {node} 0 pwl(" + " ".join(f"{t:.6g} {vdd * v:g}" for t, v in points) + ")")
            moving.append(f"v{node}")
    return lines, moving


def coarse_code(pins):
    """Coarse code of the controller's thermometer outputs, as an integer of 18 bits."""
    code = bin(int(pins)).count("1")
    if int(pins) != (1 << code) - 1:
        raise BenchError(f"coarse outputs {int(pins):#x} carry no thermometer code")
    return code


def analog_deck(corner, controller, kit_library, sequence, fall_enable, word_sinks):
    period = PERIOD
    start = path.START + WARMUP * period
    stop = start + WINDOW * period
    blocks, groups = power.split_supplies(power.read_top())
    moments = [start + (4 + 8 * index) * period for index in range(len(sequence) - 1)]
    codes, moving = code_sources(corner.vdd, sequence, moments, fall_enable)

    # Tree with the controller's clock pins as capacitors on its leaves
    tree = [line for line in controller.tree if line.startswith(("xclk_root ", "xclk_ctl_clk_", "cwire_ctl_clk"))]
    leaves = {leaf: count for leaf, count in controller.leaves.items() if leaf.startswith("ctl_clk_leaf")}
    pins = controller_pin_caps(controller)
    loads = [f"cpins_{leaf} {leaf} vss {{{pins[leaf]:.4g}*cap_scale}}" for leaf in leaves]

    words = [f"word_{edge}{bit}" for edge in ("rise", "fall") for bit in range(8)]
    word_loads = [f"cload_{word} {word} 0 {{{word_sinks[word] * WORD_PIN:.4g}*cap_scale"
                  f"+{word_sinks[word] * netlist.WIRE_PER_SINK:.4g}*cap_scale*wire_scale}}" for word in words]
    supplies = [*groups, "tree"]
    voltages = ["ref", "tile", "ctl_clk", *leaves, *[source[1:] for source in moving]]
    currents = [f"vsup_{group}" for group in supplies] + moving
    text = "\n".join([
        f"lubin-edge power, analog top at its lock codes, {corner.name}, fall_en {fall_enable}",
        path.includes(corner),
        f'.include "{kit_library}"',
        *power.supplies(supplies, corner.vdd),
        "vvss vss 0 0",
        deck.reference_source(corner.vdd, FREQUENCY, DUTY, "ref", path.START),
        "* analog top, one supply a block",
        *blocks,
        f"ctile tile 0 {path.TILE_LOAD}",
        "* code pins as the controller holds them at lock",
        *codes,
        "* controller inputs on the word outputs",
        *word_loads,
        "* controller clock tree, clock pins as capacitors",
        *[line.replace(netlist.TREE_SUPPLY, "vdd_tree") for line in tree],
        *loads,
        control_block(stop, ANALOG_STEP, voltages, currents),
        ".end",
    ])
    return text, start, stop, supplies, moving, list(leaves)


def controller_pin_caps(controller):
    caps = {}
    for instance in controller.instances:
        for pin, node in instance.pins.items():
            if pin == netlist.CLOCK_PIN and node in controller.leaves:
                caps[node] = caps.get(node, 0.0) + (FLOP_CLOCK if instance.cell in netlist.FLOPS else GATE_CLOCK)
    return caps


def analog_figures(data, vdd, start, stop, supplies, moving, leaves):
    figures = {group: power.average_power(data.time, vdd, branch(data, f"vsup_{group}"), start, stop)
               for group in supplies}
    figures["code_lines"] = sum(power.average_power(data.time, data[source[1:]], branch(data, source), start, stop)
                                for source in moving)
    figures["leaf_swing"] = min(power.swing(data.time, data[leaf], start, stop) for leaf in leaves)
    rises = measure.crossings(data.time, data["ctl_clk"], vdd / 2, "rise", "ctl_clk")
    if np.count_nonzero((rises > start) & (rises < stop)) != WINDOW // 8:
        raise BenchError("ctl_clk did not rise once a controller cycle in the analog window")
    return figures


# ------------------------------------------------------------------------------
# Controller deck
# ------------------------------------------------------------------------------

def word_sources(vdd, words, first_edge, delay, edge):
    """Word inputs as decision_shift's register drives them, delay behind each root edge."""
    lines = []
    for side in ("rise", "fall"):
        for bit in range(8):
            values = [(word[side] >> bit) & 1 for word in words]
            node = f"word_{side}_{bit}"
            points = [(0.0, values[0])]
            for index in range(1, len(values)):
                if values[index] != values[index - 1]:
                    moment = first_edge + (index - 1) * CTL + delay
                    points += [(moment, values[index - 1]), (moment + edge, values[index])]
            lines.append(f"v{node} {node} 0 pwl(" + " ".join(f"{t:.6g} {vdd * v:g}" for t, v in points) + ")")
    return lines


def constant_inputs(vdd, inputs):
    lines = []
    for name, width in (("rst_n", 1), ("reg_write", 1), ("reg_addr", 4), ("reg_wdata", 16), ("freeze", 1),
                        ("dvfs_point", 2)):
        value = int(inputs[name])
        for bit in range(width):
            node = name if width == 1 else f"{name}_{bit}"
            level = (value >> bit) & 1
            lines.append(f"v{node} {node} 0 {vdd * level:g}")
    return lines


def start_conditions(corner, controller, kit_library, cells, merged, state, folder):
    """Initial voltages of every node from the gate-level state.

    A start from zero, or from the net levels alone, stalls the transient in its first tens of
    picoseconds, and the operating point of the whole controller falls back to gmin stepping that
    takes longer than the run. The inner nets take their levels from one operating point of each
    cell at each input setting that occurs.
    """
    low = ["ctl_clk", *controller.clock_nets, *gated_nets(controller)]
    values = netlist.net_values(controller, state["nets"], merged, low=low)
    slaves = netlist.slave_levels(controller, cells, state["state"], merged)
    instances = controller.instances + netlist.tree_instances(controller)
    keys_of = {instance.name: netlist.cell_key(instance, values, slaves) for instance in instances}
    keys = {key for key in keys_of.values() if key is not None}
    text, order = netlist.level_deck(keys, cells, corner.header, kit_library, corner.vdd)
    folder.mkdir(parents=True, exist_ok=True)
    levels_raw = folder / "levels.raw"
    text += f".control\nop\nwrite {levels_raw} all\n.endc\n.end\n"
    (folder / "levels.sp").write_text(text)
    levels_raw.unlink(missing_ok=True)
    with open(folder / "levels.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(folder / "levels.sp")], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    bad = [line for line in (folder / "levels.log").read_text(errors="replace").splitlines()
           if ngspice.FAILURES.search(line)]
    if done.returncode != 0 or bad or not levels_raw.is_file():
        raise BenchError(f"the cell level deck failed (exit {done.returncode}): {bad[:3]}")
    data = raw.read_raw(levels_raw)
    levels = {}
    for index, key in enumerate(order):
        prefix = f"v(xlevel{index}."
        levels[key] = {name[len(prefix):-1]: float(data[name][0]) for name in data.names if name.startswith(prefix)}
    lines = [f".ic v({node})={corner.vdd * value:g}" for node, value in sorted(values.items())
             if node not in (netlist.SUPPLY, netlist.GROUND)]
    lines += netlist.inner_conditions(instances, keys_of, levels, cells, corner.vdd)
    unknown = sum(key is None for key in keys_of.values())
    return lines, unknown


def controller_deck(corner, controller, kit_library, cells, state, word_timing, conditions):
    stop = FIRST_EDGE - LEAD + 4 * CTL
    words = state["words"]
    high = CTL / 2
    text = "\n".join([
        f"lubin-edge power, controller on kit transistors, {corner.name}, mode {state['mode']}",
        f'.include "{corner.header}"',
        f'.include "{kit_library}"',
        *[f"vsup_{name} vdd_{name} 0 {corner.vdd:g}" for name in ("ctrl", "tree", "drive")],
        "vvss vss 0 0",
        "* root driver, the divider's output inverter",
        f"vroot root_in 0 pulse({corner.vdd:g} 0 {FIRST_EDGE:.6g} {deck.REF_EDGE:.3g} {deck.REF_EDGE:.3g} "
        f"{high - deck.REF_EDGE:.6g} {CTL:.6g})",
        "Nnroot ctl_clk root_in 0 0 nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}",
        "Nproot ctl_clk root_in vdd_drive vdd_drive pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} "
        "psej={2*sd_perim} pdej={2*sd_perim}",
        "* gate-level state of every net and the cells' inner nets, clock nets low",
        *conditions,
        "* inputs",
        *constant_inputs(corner.vdd, state["inputs"]),
        *word_sources(corner.vdd, words, FIRST_EDGE, word_timing["delay"], word_timing["edge"]),
        "* clock tree",
        *controller.tree,
        "* controller",
        netlist.controller_text(controller, cells),
        *netlist.wire_loads(controller),
        "* code outputs, the wire across to the lines",
        *[f"cout_{node} {node} vss {CODE_WIRE}" for node in output_nodes()],
        control_block(stop, CONTROL_STEP, ["ctl_clk", *controller.leaves, *checked_nodes()],
                      ["vsup_ctrl", "vsup_tree", "vsup_drive"]),
        ".end",
    ])
    return text.replace(netlist.SUPPLY, "vdd_ctrl").replace(netlist.TREE_SUPPLY, "vdd_tree"), stop


def gated_nets(controller):
    return [instance.pins[netlist.CLOCK_GATES[instance.cell][1]] for instance in controller.instances
            if instance.cell in netlist.CLOCK_GATES]


def output_nodes():
    return (["pol", "fall_enable"] + [f"coarse_{bit}" for bit in range(path.COARSE_UNITS)]
            + [f"{edge}_t_{line}" for edge in ("rise", "fall") for line in range(path.FINE_LINES)])


def checked_nodes():
    return ["pol"] + [f"{edge}_{bit}" for edge in ("rise", "fall") for bit in range(path.FINE_BITS)]


def code_at(data, moment, vdd):
    index = np.searchsorted(data.time, moment)
    value = {}
    for edge in ("rise", "fall"):
        bits = [data[f"{edge}_{bit}"][index] > vdd / 2 for bit in range(path.FINE_BITS)]
        value[edge] = sum(int(bit) << position for position, bit in enumerate(bits))
    return value


def controller_figures(data, vdd, state):
    start = FIRST_EDGE - LEAD
    stop = start + 4 * CTL
    figures = {name: power.average_power(data.time, vdd, branch(data, f"vsup_{name}"), start, stop)
               for name in ("ctrl", "tree", "drive")}
    figures["leaf_swing"] = min(power.swing(data.time, data[leaf], start, stop) for leaf in state["leaves"]
                                if leaf.startswith("ctl_clk_leaf"))

    # The controller must make the gate-level run's moves
    expected = state["outputs"]
    moments = [FIRST_EDGE - 0.2e-9] + [FIRST_EDGE + index * CTL + CHECK_AFTER for index in range(4)]
    misses = []
    for index, moment in enumerate(moments):
        seen = code_at(data, moment, vdd)
        wanted = {edge: expected[index][edge] for edge in ("rise", "fall")}
        if seen != wanted:
            misses.append(f"after edge {index}: {seen} against {wanted}")
    if misses:
        raise BenchError("the transistor controller left the gate-level run: " + "; ".join(misses))
    moves = sum(expected[index + 1][edge] != expected[index][edge] for index in range(4) for edge in ("rise", "fall"))
    figures["moves"] = moves
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

ANALOG_BLOCKS = ("fine", "coarse", "select", "buffer", "detectors", "divider")


def cell_devices(cells, name):
    return sum(1 for line in cells[name].body if line[0] in "Mm")


def prepare(corner, folder):
    """Lock codes from the loop bench's table, the controller on kit cells and the word timing."""
    with ThreadPoolExecutor(3) as pool:
        detectors = pool.submit(path.detector_thresholds, corner, FREQUENCY, DUTY)
        cells_job = pool.submit(netlist.kit_cells)
        wiring_job = pool.submit(netlist.wiring)
        words_job = pool.submit(flow_bench.word_run, "tt")
        table = model.shared_table(corner, FREQUENCY, DUTY, loop_bench.TABLE_RUNS, cycles=loop_bench.TABLE_CYCLES,
                                   hold=loop_bench.TABLE_HOLD, measured=loop_bench.TABLE_MEASURED)
        params = model.fit_line(table)
        params.update(detectors.result())
        cells, wiring, words = cells_job.result(), wiring_job.result(), words_job.result()
    preset = model.preset_codes(params, FREQUENCY, DUTY, 0.0, pol=0)
    (folder / "preset.json").write_text(json.dumps(preset, indent=1))

    spice = netlist.write_spice(netlist.SYNTH_NETLIST, cells, folder / "controller")
    instances, merged = netlist.instances_of(spice, cells)
    controller = netlist.Controller(instances, set())
    netlist.clock_tree(controller, cells)
    library = folder / "controller" / "kit_cells.spice"
    used = {instance.cell for instance in instances} | {netlist.ROOT_BUFFER, netlist.LEAF_BUFFER}
    library.write_text(netlist.cell_library(cells, used, wiring))
    timing = {"delay": (words["delay_max"] + words["delay_min"]) / 2, "edge": words["edge_max"] / 0.8}
    return preset, cells, controller, merged, library, timing


def main():
    corner = path.Corner.from_environment()
    started, cpu_started = time.monotonic(), cpu_seconds()
    folder = corner.folder
    try:
        preset, cells, controller, merged, library, timing = prepare(corner, folder)
        instances = controller.instances
        word_sinks = {f"word_{side}{bit}": sum(1 for instance in instances for pin, node in instance.pins.items()
                                               if node == f"word_{side}_{bit}" and pin not in netlist.OUTPUT_PINS)
                      for side in ("rise", "fall") for bit in range(8)}

        # Gate-level state at the lock codes in each mode
        targets = {"rise": preset["rise_lock"], "fall": preset["fall_lock"]}
        start = dict(preset, rise=preset["rise_lock"], fall=preset["fall_lock"])
        states = {}
        for name, mode in MODES.items():
            states[name] = gate_state.run(start, targets, folder / "gates" / name, mode=mode)
            states[name]["leaves"] = list(controller.leaves)

        # Mode and status read back through the register port
        modes_read = power.check_readback({mode: states[name].get("readback")
                                           for name, mode in MODES.items()})

        def analog(name):
            text, begin, end, supplies, moving, leaves = analog_deck(
                corner, controller, library, states[name]["outputs"][:5], 1 - MODES[name], word_sinks)
            data, seconds, cpu = run(text, folder / "analog" / name, "analog", end)
            return analog_figures(data, corner.vdd, begin, end, supplies, moving, leaves), cpu

        def control(name):
            conditions, _ = start_conditions(corner, controller, library, cells, merged, states[name],
                                             folder / "controller" / name)
            text, stop = controller_deck(corner, controller, library, cells, states[name], timing,
                                         conditions)
            data, seconds, cpu = run(text, folder / "controller" / name, "controller", stop)
            return controller_figures(data, corner.vdd, states[name]), cpu

        # Controller decks first, the longest
        with ThreadPoolExecutor(4) as pool:
            control_jobs = {name: pool.submit(control, name) for name in MODES}
            analog_jobs = {name: pool.submit(analog, name) for name in MODES}
            results = {name: (analog_jobs[name].result(), control_jobs[name].result()) for name in MODES}
    except (BenchError, netlist.NetlistError, gate_state.GateStateError, power.PowerError, OSError,
            ValueError, RuntimeError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        return 1

    totals = {}
    for name in MODES:
        (analog_result, _), (control_result, _) = results[name]
        blocks = {block: analog_result[block] for block in ANALOG_BLOCKS}
        blocks["code_lines"] = analog_result["code_lines"]
        blocks["tree"] = control_result["tree"]
        blocks["controller"] = control_result["ctrl"]
        totals[name] = sum(blocks.values())
        prefix = "" if name == "double" else "fallback_"
        for block, value in blocks.items():
            print(f"{prefix}{block}_uw = {value * 1e6:.1f}")
        print(f"{prefix}tree_lumped_pins_uw = {analog_result['tree'] * 1e6:.1f}")
        print(f"{prefix}root_driver_uw = {control_result['drive'] * 1e6:.1f}")
        print(f"{prefix}leaf_swing_v = {control_result['leaf_swing']:.3f}")
        print(f"{prefix}analog_leaf_swing_v = {analog_result['leaf_swing']:.3f}")
        print(f"{prefix}controller_moves = {control_result['moves']}")
        print(f"{prefix}analog_cpu_seconds = {results[name][0][1]:.0f}")
        print(f"{prefix}controller_cpu_seconds = {results[name][1][1]:.0f}")

    devices = sum(cell_devices(cells, instance.cell) for instance in instances)
    tree = sum(cell_devices(cells, instance.cell) for instance in netlist.tree_instances(controller))
    analog_tree = sum(cell_devices(cells, instance.cell) for instance in netlist.tree_instances(controller)
                      if instance.name.startswith(("xclk_root", "xclk_ctl_clk_")))
    texts = [corner.netlist.read_text()] + [(path.ROOT / "circuits" / name).read_text()
                                            for name in ("coarse_line.sp", "fine_line.sp", "lubin_edge.sp")]
    print(f"analog_instances = {path.device_count(texts) + analog_tree}")
    print(f"controller_instances = {devices + tree}")
    print(f"preset_coarse = {preset['coarse']}")
    print(f"lock_rise = {preset['rise_lock']}")
    print(f"lock_fall = {preset['fall_lock']}")
    print(f"mode_read_double_edge = {modes_read[MODES['double']]}")
    print(f"mode_read_fallback = {modes_read[MODES['fallback']]}")
    print(f"total_mw = {totals['double'] * 1e3:.4f}")
    print(f"fallback_total_mw = {totals['fallback'] * 1e3:.4f}")
    print(f"double_over_fallback = {totals['double'] / totals['fallback']:.4f}")
    print(f"cpu_seconds = {cpu_seconds() - cpu_started:.0f}")
    print(f"seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
