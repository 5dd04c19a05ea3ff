# ------------------------------------------------------------------------------
# noise.py   stage noise at switching bias and jitter sums
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lubin import ngspice, raw

BOLTZMANN = 1.380649e-23
RAILS     = frozenset({"0", "vdd"})
FLICKER   = "1overf"
FORCE_HENRY = 1e6          # H, open above a few hundred hertz, a short for the operating point
NOISE_POINTS = 10          # points a decade


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str              # "n" transistor, "c" capacitor
    nodes: tuple
    rest: str              # model and parameters, or value

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return (self.nodes[0], self.nodes[2])


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseError(f"continuation with nothing before it: {stripped[:40]!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(texts):
    library = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = (words[1], words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise NoiseError(".ends without .subckt")
                library[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
    return library


def flatten(lines, library, prefix="", nodes=None):
    """Transistors and capacitors of a netlist, with node and device names as ngspice gives them."""
    nodes = nodes or {}

    def node(name):
        if name in nodes:
            return nodes[name]
        if name in RAILS or not prefix:
            return name
        return f"{prefix}{name}"

    devices = []
    for line in lines:
        words = line.split()
        letter = words[0][0]
        if letter == "x":
            cell = words[-1]
            if cell not in library:
                raise NoiseError(f"no subcircuit {cell!r} for {words[0]}")
            ports, body = library[cell]
            pins = words[1:-1]
            if len(pins) != len(ports):
                raise NoiseError(f"{words[0]} gives {len(pins)} pins to {cell}, which has {len(ports)}")
            mapping = {port: node(pin) for port, pin in zip(ports, pins)}
            mapping.update({rail: rail for rail in RAILS if rail not in mapping})
            devices += flatten(body, library, f"{prefix}{words[0]}.", mapping)
        elif letter == "n":
            devices.append(Device(f"{prefix}{words[0]}", "n", tuple(node(name) for name in words[1:5]),
                                  " ".join(words[5:])))
        elif letter == "c":
            devices.append(Device(f"{prefix}{words[0]}", "c", tuple(node(name) for name in words[1:3]),
                                  " ".join(words[3:])))
        elif letter in "rlvie":
            raise NoiseError(f"{words[0]}: only transistors, capacitors and subcircuits are flattened")
        elif letter == ".":
            continue
        else:
            raise NoiseError(f"unknown element {words[0]!r}")
    return devices


class Netlist:
    def __init__(self, devices):
        self.devices = devices
        self.channel = {}
        self.gates = {}
        for device in devices:
            if device.kind != "n":
                continue
            for name in device.channel:
                self.channel.setdefault(name, []).append(device)
            self.gates.setdefault(device.gate, []).append(device)

    def stage(self, node):
        """Nodes and transistors joined to node through channels, rails excluded."""
        nodes, devices, todo = {node}, [], [node]
        seen = set()
        while todo:
            for device in self.channel.get(todo.pop(), []):
                if device.name in seen:
                    continue
                seen.add(device.name)
                devices.append(device)
                for name in device.channel:
                    if name not in RAILS and name not in nodes:
                        nodes.add(name)
                        todo.append(name)
        return nodes, devices

    def inputs(self, node):
        nodes, devices = self.stage(node)
        return sorted({device.gate for device in devices} - nodes - RAILS)


# ------------------------------------------------------------------------------
# Edge path
# ------------------------------------------------------------------------------

@dataclass
class Crossing:
    node: str
    time: float
    slope: float           # V/s at the half-supply crossing


def crossings(time, wave, level):
    """Half-supply crossings in both directions, with the slope of the crossing interval."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    v0, v1, t0, t1 = wave[index], wave[index + 1], time[index], time[index + 1]
    moments = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return moments, (v1 - v0) / (t1 - t0)


def trace(netlist, waves, node, moment, vdd, origin, window=120e-12, lead=12e-12, limit=400):
    """Stages that carried one edge, back from node at moment to origin.

    Each step takes the input of the driving stage that crossed half the supply last, from window
    before its output crossing up to lead after it, because a strong stage on a slow input edge
    can cross first.
    """
    level = vdd / 2
    cache = {}

    def edges(name):
        if name not in cache:
            if name not in waves:
                raise NoiseError(f"no waveform of node {name}")
            cache[name] = crossings(waves.time, waves[name], level)
        return cache[name]

    moments, slopes = edges(node)
    near = int(np.argmin(np.abs(moments - moment)))
    if abs(moments[near] - moment) > 1e-12:
        raise NoiseError(f"{node} does not cross half the supply at {moment * 1e12:.2f} ps")
    path = [Crossing(node, float(moments[near]), float(slopes[near]))]
    seen = {node}
    while True:
        current = path[-1]
        if current.node == origin:
            break
        nodes, devices = netlist.stage(current.node)
        if not devices:
            raise NoiseError(f"the edge path stops at {current.node}, which no transistor drives")
        best = None
        for name in netlist.inputs(current.node):
            times, rates = edges(name)
            pick = np.flatnonzero((times > current.time - window) & (times < current.time + lead))
            if pick.size and (best is None or times[pick[-1]] > best.time):
                best = Crossing(name, float(times[pick[-1]]), float(rates[pick[-1]]))
        if best is None:
            raise NoiseError(f"no input of the stage driving {current.node} crossed before "
                             f"{current.time * 1e12:.2f} ps")
        if best.node in seen:
            raise NoiseError(f"edge path loops back to {best.node}")
        if len(path) >= limit:
            raise NoiseError(f"edge path longer than {limit} stages")
        seen.add(best.node)
        path.append(best)
    return path[::-1]


# ------------------------------------------------------------------------------
# Stage copies at a bias point
# ------------------------------------------------------------------------------

@dataclass
class Copy:
    text: str
    output: str
    source: str
    devices: dict = field(default_factory=dict)     # copy name -> device name


def voltage(waves, node, moment):
    if node == "0":
        return 0.0
    return float(np.interp(moment, waves.time, waves[node]))


def stage_copy(netlist, node, moment, waves, tag, force_output=True):
    """The stage that drives node, its gate loads and wiring, biased as the transient had them at moment.

    The supply and the stage's inputs and the far nodes of its loads sit on sources at their transient levels.
    The output sits on a source through an inductor, which holds its level for the operating
    point and leaves the node free for noise. A current source of 1 A (ac) on the output turns
    the input-referred noise into the node's noise current.
    """
    nodes, drivers = netlist.stage(node)
    if not drivers:
        raise NoiseError(f"no transistor drives {node}")
    names = {device.name for device in drivers}
    loads = [device for name in sorted(nodes) for device in netlist.gates.get(name, [])
             if device.name not in names]
    caps = [device for device in netlist.devices if device.kind == "c" and set(device.nodes) & nodes]
    local, fixed = {}, {}

    def mapped(name):
        if name in RAILS:
            return name
        if name in nodes:
            return local.setdefault(name, f"{tag}_n{len(local)}")
        return fixed.setdefault(name, f"{tag}_f{len(fixed)}")

    lines, devices = [], {}
    for index, device in enumerate(drivers + loads + caps):
        if device.name in devices.values():
            continue
        copy = f"{device.kind}{tag}_{index}"
        devices[copy] = device.name
        lines.append(f"{copy} {' '.join(mapped(name) for name in device.nodes)} {device.rest}")
    output = mapped(node)
    lines.append(f"v{tag}_supply vdd 0 {voltage(waves, 'vdd', moment):.6f}")
    for name, alias in fixed.items():
        lines.append(f"v{alias} {alias} 0 {voltage(waves, name, moment):.6f}")
    if force_output:
        lines.append(f"v{tag}_hold {tag}_hold 0 {voltage(waves, node, moment):.6f}")
        lines.append(f"l{tag}_hold {tag}_hold {output} {FORCE_HENRY:g}")
    lines.append(f"i{tag} 0 {output} dc 0 ac 1")
    return Copy("\n".join(lines), output, f"i{tag}", devices)


def noise_control(output, source, low, high, folder, before=()):
    """One noise analysis and its spectra and integrated figures, written as binary raw files."""
    if not 0 < low < high:
        raise NoiseError(f"noise band {low:.3g} to {high:.3g} Hz is empty")
    return "\n".join([
        ".options sparse",
        ".control",
        "set filetype=binary",
        *before,
        f"noise v({output}) {source} dec {NOISE_POINTS} {low:.6g} {high:.6g} 1",
        "setplot noise2",
        f"write {folder}/integrated.raw",
        "setplot noise1",
        f"write {folder}/spectrum.raw",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Noise results
# ------------------------------------------------------------------------------

GENERATOR = re.compile(r"^(?:onoise|inoise)(?:_total)?_(.+)_([a-z0-9]+)$")


def generators(plot, prefix="onoise_total_"):
    """Output noise of each generator as {(device, generator): value}, repeated names added in power.

    A device's own sum has the vector prefix + device, which is how a generator is told from it.
    """
    plain = [(re.sub(r"^[vi]\((.*)\)$", r"\1", name.lower().split("#")[0]), name) for name in plot.names]
    known = {lower for lower, _ in plain}
    found = {}
    for lower, name in plain:
        if not lower.startswith(prefix):
            continue
        device, _, generator = lower[len(prefix):].rpartition("_")
        if not device or prefix + device not in known:
            continue
        values = plot.vectors[name]
        key = (device, generator)
        found[key] = np.sqrt(found.get(key, 0.0) ** 2 + values ** 2)
    return found


def split(found):
    """White and flicker parts of a set of generators, in quadrature."""
    flicker = sum(value ** 2 for (device, generator), value in found.items() if generator == FLICKER)
    white = sum(value ** 2 for (device, generator), value in found.items() if generator != FLICKER)
    return np.sqrt(white), np.sqrt(flicker)


@dataclass
class StageNoise:
    total: float           # V rms in band
    white: float
    flicker: float
    pole: float            # Hz, where the node impedance falls by 3 dB
    devices: dict          # device -> (white, flicker) V rms


def rolloff(frequency, impedance):
    """Frequency at which an impedance has fallen 3 dB from its value at the first point,
    interpolated in log-log; None if it never does."""
    target = impedance[0] / math.sqrt(2)
    below = np.flatnonzero(impedance < target)
    if below.size == 0:
        return None
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    z0, z1 = math.log(impedance[index - 1]), math.log(impedance[index])
    return math.exp(f0 + (math.log(target) - z0) * (f1 - f0) / (z1 - z0))


def read_stage(folder, copy):
    try:
        integrated = raw.read_raw_plots(Path(folder) / "integrated.raw", repeated=True)[0]
        spectrum = raw.read_raw_plots(Path(folder) / "spectrum.raw", repeated=True)[0]
    except ValueError as error:
        raise NoiseError(f"noise results of {folder}: {error}") from None
    if "onoise_total" not in integrated:
        raise NoiseError(f"{folder}: no onoise_total, the noise analysis did not run")
    total = float(integrated["onoise_total"][0])
    found = {key: float(value[0]) for key, value in generators(integrated).items()}
    white, flicker = split(found)
    if not total > 0 or not white > 0 or not flicker > 0:
        raise NoiseError(f"{folder}: noise total {total:.3g}, white {white:.3g}, flicker {flicker:.3g} V; "
                         "each must be above zero")
    if abs(math.hypot(white, flicker) / total - 1) > 0.01:
        raise NoiseError(f"{folder}: generators add to {math.hypot(white, flicker):.4g} V against the total "
                         f"{total:.4g} V")
    frequency = spectrum.time
    impedance = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    pole = rolloff(frequency, impedance)
    if pole is None:
        raise NoiseError(f"{folder}: the node impedance does not fall 3 dB inside the band")
    per_device = {}
    for (device, generator), value in found.items():
        name = copy.devices.get(device)
        if name is None:
            continue
        white_part, flicker_part = per_device.get(name, (0.0, 0.0))
        if generator == FLICKER:
            flicker_part = math.hypot(flicker_part, value)
        else:
            white_part = math.hypot(white_part, value)
        per_device[name] = (white_part, flicker_part)
    return StageNoise(total, white, flicker, pole, per_device)


def current_density(folder, copy, frequency):
    """White and flicker noise current densities at the node at one frequency, A^2/Hz."""
    spectrum = raw.read_raw_plots(Path(folder) / "spectrum.raw", repeated=True)[0]
    axis = spectrum.time
    if not axis[0] <= frequency <= axis[-1]:
        raise NoiseError(f"{folder}: {frequency:.3g} Hz outside the spectrum")
    transfer = np.interp(frequency, axis, spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"])
    found = {key: float(np.interp(frequency, axis, value))
             for key, value in generators(spectrum, prefix="onoise_").items() if key[0] in copy.devices}
    white, flicker = split(found)
    return (white / transfer) ** 2, (flicker / transfer) ** 2


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(header, body, folder, environment=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    log = folder / "noise.log"
    deck.write_text("\n".join([f"* {folder.name}", f'.include "{header}"', body, ".end"]) + "\n")
    ngspice.run_plain(deck, log, folder, environment)
    return folder


def kt_over_c(temperature_c, capacitance):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def drain_thermal(temperature_c, gm):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * gm
