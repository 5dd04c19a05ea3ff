# ------------------------------------------------------------------------------
# test_loop_bench.py   mismatch file of the transistor loop study
# ------------------------------------------------------------------------------

import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def record(tmp_path, digests=None, devices=None):
    if digests is None:
        digests = {name: hashlib.sha256((ROOT / "circuits" / name).read_bytes()).hexdigest()
                   for name in ("fine_stage.sp", "fine_line.sp")}
    if devices is None:
        devices = [{"device": "xstage0.npleg3", "model": "pmos_sram", "delvtrand_v": 0.0123},
                   {"device": "xstage15.nnbase", "model": "nmos_lvt", "delvtrand_v": -0.004}]
    file = tmp_path / "worst_seed.json"
    file.write_text(json.dumps({"seed": 7, "circuits_sha256": digests, "devices": devices}))
    return file


def test_mismatch_file_gives_one_alter_line_a_device(tmp_path):
    seed, lines = loop.fine_mismatch(record(tmp_path))
    assert seed == 7
    assert lines == ["alter @n.xdll.xfine.xstage0.npleg3[delvtrand]=1.230000e-02",
                     "alter @n.xdll.xfine.xstage15.nnbase[delvtrand]=-4.000000e-03"]


def test_mismatch_file_of_other_circuits_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="another circuits/fine_line.sp"):
        loop.fine_mismatch(record(tmp_path, digests={"fine_line.sp": "0" * 64}))
    with pytest.raises(ValueError, match="no devices"):
        loop.fine_mismatch(record(tmp_path, devices=[]))
    with pytest.raises(FileNotFoundError):
        loop.fine_mismatch(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"seed": 7, "devices": [')
    with pytest.raises(json.JSONDecodeError):
        loop.fine_mismatch(garbled)


def test_alter_lines_come_before_the_transient():
    class Corner:
        name, vdd = "tt_0p700v_25c", 0.7
        header = netlist = ROOT / "circuits" / "junction.inc"
    text = loop.loop_deck(Corner, 1e-9, ["alter @n.xdll.xfine.xstage0.npleg3[delvtrand]=1e-02"])
    control = text[text.index(".control"):]
    assert control.index("alter @n.xdll.xfine.xstage0.npleg3") < control.index("\ntran ")
    assert "alter" not in loop.loop_deck(Corner, 1e-9)
