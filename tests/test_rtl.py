# ------------------------------------------------------------------------------
# test_rtl.py   Verilator build and run of the controller testbench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build" / "tests" / "rtl"
COSIM   = ROOT / "build" / "cosim" / "lubin_ctrl_cosim.so"
DECK    = ROOT / "benches" / "blocks" / "ctrl_cosim_tb.sp"
MODULES = ["lubin_clock_gate", "lubin_sync", "lubin_gear", "lubin_steps", "lubin_table",
           "lubin_search", "lubin_ctrl"]
SOURCES = ([ROOT / "rtl" / f"{module}.sv" for module in MODULES]
           + [ROOT / "tests" / "rtl" / "lubin_ctrl_tb.sv"])
TOP     = "lubin_ctrl_tb"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.fixture(scope="module")
def testbench():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on PATH"

    objects = BUILD / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    BUILD.mkdir(parents=True, exist_ok=True)

    # The unit testbench leaves the thermometer pins open, and the logic
    # bench checks them at every controller edge.
    command = [verilator, "--binary", "--timing", "--timescale", "1ps/1ps",
               "-j", "2", "-Wno-PINMISSING", "--Mdir", str(objects), "--top-module", TOP,
               "-o", TOP] + [str(source) for source in SOURCES]
    build = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
    (BUILD / "build.log").write_text(build.stdout + build.stderr)
    assert build.returncode == 0, f"Verilator build failed:\n{build.stderr[-4000:]}"

    binary = objects / TOP
    assert binary.is_file(), f"no testbench binary at {binary}"
    return binary


@pytest.fixture(scope="module")
def run(testbench):
    result = subprocess.run([str(testbench)], cwd=BUILD, capture_output=True,
                            text=True, timeout=300)
    (BUILD / "run.log").write_text(result.stdout + result.stderr)
    return result


def test_testbench_exits_cleanly(run):
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-4000:]


def test_testbench_summary(run):
    summaries = SUMMARY.findall(run.stdout)
    assert summaries, f"no summary line in testbench output:\n{run.stdout[-4000:]}"
    passed, failed = (int(count) for count in summaries[-1])
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed > 0


def test_summary_pattern_rejects_garbled_lines():
    assert SUMMARY.findall("61 passed, 0 failed\n") == [("61", "0")]
    assert not SUMMARY.findall("61 passed 0 failed\n")
    assert not SUMMARY.findall("passed, failed\n")


# ------------------------------------------------------------------------------
# Controller under d_cosim
# ------------------------------------------------------------------------------

def test_cosim_deck_passes():
    assert COSIM.is_file(), f"no d_cosim library at {COSIM}; run make cosim"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([ngspice, "-b", str(DECK.relative_to(ROOT))], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    (BUILD / "ctrl_cosim.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-4000:]
    assert "ctrl_cosim: pass" in run.stdout.splitlines(), run.stdout[-4000:]
