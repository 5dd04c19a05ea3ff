# ------------------------------------------------------------------------------
# test_noise.py   stage noise, edge paths and the jitter band
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lubin import noise, raw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jitter  # noqa: E402

LIBRARY = """\
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2  $ pull-up
Nn out in vss vss nmos_lvt nfin=2
Cw out vss {0.15f}
.ends inv
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends pair
"""


def netlist():
    library = noise.subcircuits([LIBRARY])
    return noise.Netlist(noise.flatten(["xa in out vdd 0 pair", "xb out far vdd 0 inv"], library))


def waves(nodes):
    time = np.linspace(0, 100e-12, 1001)
    return raw.Waveforms("t", "tran", ["time"] + list(nodes), {"time": time, **nodes})


def ramp(time, centre, rising, vdd=0.7, width=10e-12):
    wave = np.clip((time - centre) / width + 0.5, 0, 1) * vdd
    return wave if rising else vdd - wave


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_flatten_names_nodes_and_devices_as_ngspice_does():
    devices = {device.name: device for device in netlist().devices}
    assert devices["xa.x1.np"].nodes == ("xa.mid", "in", "vdd", "vdd")
    assert devices["xa.x2.nn"].nodes == ("out", "xa.mid", "0", "0")
    assert devices["xa.x2.cw"].nodes == ("out", "0")
    assert devices["xa.x1.np"].rest == "pmos_lvt nfin=2"
    assert len(devices) == 9


def test_flatten_fails_on_unknown_cell_and_pin_count():
    library = noise.subcircuits([LIBRARY])
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.flatten(["xa in out vdd 0 nand"], library)
    with pytest.raises(noise.NoiseError, match="gives 3 pins"):
        noise.flatten(["xa in out vdd inv"], library)
    with pytest.raises(noise.NoiseError, match="only transistors"):
        noise.flatten(["rload out 0 1k"], library)


def test_stage_holds_the_channel_joined_nodes_and_inputs():
    nodes, devices = netlist().stage("xa.mid")
    assert nodes == {"xa.mid"}
    assert sorted(device.name for device in devices) == ["xa.x1.nn", "xa.x1.np"]
    assert netlist().inputs("out") == ["xa.mid"]
    assert netlist().stage("in") == ({"in"}, [])


# ------------------------------------------------------------------------------
# Edge path
# ------------------------------------------------------------------------------

def test_trace_walks_back_to_the_origin_in_order():
    time = np.linspace(0, 100e-12, 1001)
    data = waves({"in": ramp(time, 20e-12, True), "xa.mid": ramp(time, 30e-12, False),
                  "out": ramp(time, 45e-12, True), "far": ramp(time, 50e-12, False)})
    path = noise.trace(netlist(), data, "far", 50e-12, 0.7, "in")
    assert [crossing.node for crossing in path] == ["in", "xa.mid", "out", "far"]
    assert [round(crossing.time * 1e12, 3) for crossing in path] == [20, 30, 45, 50]
    assert path[1].slope == pytest.approx(-0.7 / 10e-12, rel=1e-6)
    assert path[2].slope == pytest.approx(0.7 / 10e-12, rel=1e-6)


def test_trace_fails_without_an_input_edge_or_at_a_wrong_moment():
    time = np.linspace(0, 100e-12, 1001)
    data = waves({"in": np.zeros_like(time), "xa.mid": ramp(time, 30e-12, False),
                  "out": ramp(time, 45e-12, True), "far": ramp(time, 50e-12, False)})
    with pytest.raises(noise.NoiseError, match="no input"):
        noise.trace(netlist(), data, "far", 50e-12, 0.7, "in")
    with pytest.raises(noise.NoiseError, match="does not cross"):
        noise.trace(netlist(), data, "far", 60e-12, 0.7, "in")


# ------------------------------------------------------------------------------
# Stage copy
# ------------------------------------------------------------------------------

def test_stage_copy_holds_inputs_and_loads_at_their_levels():
    time = np.linspace(0, 100e-12, 1001)
    data = waves({"in": ramp(time, 20e-12, True), "xa.mid": ramp(time, 30e-12, False),
                  "out": ramp(time, 45e-12, True), "far": ramp(time, 50e-12, False),
                  "vdd": np.full_like(time, 0.7)})
    copy = noise.stage_copy(netlist(), "out", 45e-12, data, "s")
    lines = copy.text.splitlines()
    assert copy.output == "s_n0"
    assert sorted(copy.devices.values()) == ["xa.x2.cw", "xa.x2.nn", "xa.x2.np", "xb.nn", "xb.np"]
    # input at 45 ps: the falling ramp of mid is at 0 V; the load's drain (far) at 0.7 V
    sources = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("vs_f")}
    assert sorted(sources.values()) == pytest.approx([0.0, 0.7])
    assert "vs_hold s_hold 0 0.350000" in lines
    assert "vs_supply vdd 0 0.700000" in lines
    assert f"ls_hold s_hold s_n0 {noise.FORCE_HENRY:g}" in lines
    assert lines[-1] == "is 0 s_n0 dc 0 ac 1"


def test_noise_control_writes_both_plots_and_rejects_an_empty_band(tmp_path):
    text = noise.noise_control("s_n0", "is", 1e7, 1e14, tmp_path, before=("op",))
    assert text.splitlines()[0] == ".options sparse"
    assert "noise v(s_n0) is dec 10 1e+07 1e+14 1" in text
    assert text.index("op") < text.index("noise v(")
    with pytest.raises(noise.NoiseError, match="empty"):
        noise.noise_control("s_n0", "is", 1e9, 1e8, tmp_path)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def plot(vectors):
    names = list(vectors)
    return raw.Waveforms("t", "noise", names, {name: np.atleast_1d(np.asarray(value, float))
                                                for name, value in vectors.items()})


def test_generators_add_repeated_names_in_power_and_skip_device_sums():
    found = noise.generators(plot({
        "v(onoise_total)": 5.0, "v(onoise_total_ns_0)": 5.0, "v(onoise_total_ns_0_id)": 3.0,
        "v(onoise_total_ns_0_id)#2": 4.0, "v(onoise_total_ns_0_1overf)": 1.0, "v(onoise_total_ns_1)": 0.0}))
    assert found[("ns_0", "id")] == pytest.approx(5.0)
    assert found[("ns_0", "1overf")] == pytest.approx(1.0)
    assert ("ns", "0") not in found and ("ns", "1") not in found
    white, flicker = noise.split(found)
    assert (white, flicker) == (pytest.approx(5.0), pytest.approx(1.0))


def test_rolloff_finds_a_single_pole_and_fails_on_a_flat_impedance():
    frequency = np.logspace(6, 12, 61)
    impedance = 1e4 / np.sqrt(1 + (frequency / 3e9) ** 2)
    assert noise.rolloff(frequency, impedance) == pytest.approx(3e9, rel=0.02)
    assert noise.rolloff(frequency, np.full_like(frequency, 1e4)) is None


def write_raw(path, names, rows):
    header = "\n".join(["Title: t", "Date: d", "Plotname: noise", "Flags: real",
                        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
                       + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:", ""])
    path.write_bytes(header.encode() + np.asarray(rows, "<f8").tobytes())


def stage_folder(tmp_path, white=3e-3, flicker=1e-3, total=None):
    total = math.hypot(white, flicker) if total is None else total
    write_raw(tmp_path / "integrated.raw",
              ["v(onoise_total_ns_0_id)", "v(onoise_total)", "v(onoise_total_ns_0)", "v(onoise_total_ns_0_1overf)"],
              [[white, total, total, flicker]])
    frequency = np.logspace(7, 14, 71)
    impedance = 1e4 / np.sqrt(1 + (frequency / 1e10) ** 2)
    rows = np.column_stack([frequency, 1e-9 * impedance, np.full_like(frequency, 1e-9)])
    write_raw(tmp_path / "spectrum.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"], rows)
    return noise.Copy("", "s_n0", "is", {"ns_0": "xa.x2.np"})


def test_read_stage_gives_parts_pole_and_device_shares(tmp_path):
    result = noise.read_stage(tmp_path, stage_folder(tmp_path))
    assert result.total == pytest.approx(math.hypot(3e-3, 1e-3))
    assert (result.white, result.flicker) == (pytest.approx(3e-3), pytest.approx(1e-3))
    assert result.pole == pytest.approx(1e10, rel=0.02)
    assert result.devices["xa.x2.np"] == (pytest.approx(3e-3), pytest.approx(1e-3))


def test_read_stage_fails_on_zero_noise_a_mismatched_total_and_missing_files(tmp_path):
    with pytest.raises(noise.NoiseError, match="above zero"):
        noise.read_stage(tmp_path, stage_folder(tmp_path, flicker=0.0))
    with pytest.raises(noise.NoiseError, match="add to"):
        noise.read_stage(tmp_path, stage_folder(tmp_path, total=5e-3))
    with pytest.raises(noise.NoiseError, match="noise results"):
        noise.read_stage(tmp_path / "none", stage_folder(tmp_path))


def test_raw_reader_keeps_repeated_names_apart_only_when_asked(tmp_path):
    write_raw(tmp_path / "r.raw", ["frequency", "v(a)", "v(a)"], [[1.0, 2.0, 3.0]])
    with pytest.raises(ValueError, match="repeated"):
        raw.read_raw_plots(tmp_path / "r.raw")
    plot = raw.read_raw_plots(tmp_path / "r.raw", repeated=True)[0]
    assert plot.names == ["frequency", "v(a)", "v(a)#2"]
    assert plot.vectors["v(a)#2"][0] == 3.0


# ------------------------------------------------------------------------------
# Known answers and band
# ------------------------------------------------------------------------------

def test_known_answer_formulas():
    assert noise.kt_over_c(25.0, 1e-15) * 1e3 == pytest.approx(2.0289, abs=1e-4)
    assert noise.kt_over_c(26.85, 1e-15) * 1e3 == pytest.approx(2.0352, abs=1e-4)
    assert noise.drain_thermal(25.0, 1e-3) == pytest.approx(1.6466e-23, rel=1e-4)


def test_tracking_band_follows_the_step():
    assert jitter.tracking_band(1.0) == pytest.approx(1 / (2 * math.pi * 2.0 * 16 * 200e-12), rel=1e-9)
    assert jitter.tracking_band(2.0) == pytest.approx(2 * jitter.tracking_band(1.0))


def test_block_of_names_every_path_block_and_fails_elsewhere():
    assert jitter.block_of("xselect.nref_b_p") == "ref_select"
    assert jitter.block_of("xunit3.nret_na") == "coarse_line"
    assert jitter.block_of("xfine.xstage3.npcore") == "fine_line"
    assert jitter.block_of("xbuffer.np5") == "tile_buffer"
    with pytest.raises(jitter.BenchError):
        jitter.block_of("xclocks.np1")


def test_stage_pins_follow_the_fine_line_wiring():
    assert jitter.stage_pins(2)[:2] == ["rise_t2", "rise_t18"]
    assert jitter.stage_pins(2)[8:10] == ["fall_t2", "fall_t18"]
    assert jitter.stage_pins(3)[:2] == ["fall_t3", "fall_t19"]
    assert jitter.stage_pins(3)[15] == "rise_t115"
