#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   controller testbench under Verilator and the reset test
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lubin import deck  # noqa: E402

BENCH   = ROOT / "benches" / "logic"
PENDING = ROOT / "signoff" / "pending"
MISS    = "logic_miss_"
BUILD   = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
TOP     = "lubin_logic_tb"
HANG    = 1800          # s, guard against a hung tool only; no figure depends on it

CASE    = re.compile(r"^case\s+(\S+)\s+(\S+)\s+(PASS|FAIL)\s*$")
SUMMARY = re.compile(r"^logic bench: (\d+) cases, (\d+) failed, out_of_range_raised ([01]), "
                     r"(\d+) reference cycles$")
UNKNOWN = re.compile(r"^unknown_outputs\s*=\s*(\d+)\s*$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parse_bench(text):
    """Cases and summary of one testbench run; a missing or inconsistent summary raises."""
    cases = []
    reasons = []
    summaries = []
    for line in text.splitlines():
        match = CASE.match(line)
        if match:
            cases.append((match[1], match[2], match[3] == "PASS"))
        elif line.startswith("FAIL ") or line.startswith("  also "):
            reasons.append(line.strip())
        match = SUMMARY.match(line)
        if match:
            summaries.append(match)
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines in the testbench output, expected 1")
    summary = summaries[0]
    count, failed = int(summary[1]), int(summary[2])
    if count == 0 or count != len(cases):
        raise BenchError(f"summary gives {count} cases but {len(cases)} case lines were printed")
    if failed != sum(not passed for *_, passed in cases):
        raise BenchError(f"summary gives {failed} failures but {sum(not p for *_, p in cases)} cases failed")
    if failed and not reasons:
        raise BenchError("failed cases without a FAIL line")
    return {"cases": cases, "reasons": reasons, "failures": failed,
            "out_of_range_raised": int(summary[3]), "reference_cycles": int(summary[4])}


def listed_misses(text):
    """Case names that the pending list carries as known misses, under keys logic_miss_NAME."""
    names = set()
    for line in text.splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].startswith(MISS):
            names.add(key[0][len(MISS):])
    return names


def split_misses(cases, listed):
    """Failures outside the list, failures on it, and listed cases that no longer fail or no longer exist."""
    names = {name for _, name, _ in cases}
    failures = [name for _, name, passed in cases if not passed and name not in listed]
    misses = [name for _, name, passed in cases if not passed and name in listed]
    stale = sorted(name for name in listed if name not in names
                   or all(passed for _, case, passed in cases if case == name))
    return failures, misses, stale


# Cases that run the 2.5 GHz reference on the ff law at the path's own
# insertion, one for each input duty; each gives a row of its own
OWN_CASES = {duty: f"out_of_range_2g5_own_{duty}" for duty in (45, 50, 55)}


def own_insertion_flags(cases):
    """1 where the case at that duty raised out_of_range, 0 where it did not; a duty whose case
    did not run, or ran more than once, is left out, so that its row is not measured."""
    flags = {}
    for duty, name in OWN_CASES.items():
        verdicts = [passed for _, case, passed in cases if case == name]
        if len(verdicts) == 1:
            flags[duty] = int(verdicts[0])
    return flags


def parse_reset(text):
    values = [int(match[1]) for match in map(UNKNOWN.match, text.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"the reset test printed {len(values)} unknown_outputs lines, expected 1")
    return values[0]


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

def sources():
    controller = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if not controller:
        raise BenchError("no controller sources under rtl/")
    return controller + [BENCH / f"{TOP}.sv"]


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} still running after {HANG} s; see {log}") from None
    log.write_text(done.stdout + done.stderr)
    return done


def code_lags():
    """Testbench parameters that give the codes the routed latency of each corner, in ps.

    The testbench moves every code at once, so it takes the latest group.
    """
    return [f"-GCODE_LAG_{process.upper()}={max(deck.code_latency(process).values()) * 1e12:.1f}"
            for process in ("ss", "tt", "ff")]


def build():
    verilator = shutil.which("verilator")
    if not verilator:
        raise BenchError("verilator is not on PATH")
    objects = BUILD / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    BUILD.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "--timing", "--timescale", "1ps/1fs", "-j", "2", "-Wno-fatal",
               "--Mdir", str(objects), "--top-module", TOP, "-o", TOP, f"-I{BENCH}", *code_lags(),
               *map(str, sources())]
    done = run(command, BUILD / "build.log", ROOT)
    binary = objects / TOP
    if done.returncode != 0 or not binary.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise BenchError(f"Verilator build failed (exit {done.returncode}):\n{tail}")
    return binary


def simulate(binary):
    done = run([str(binary)], BUILD / "run.log", BUILD)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise BenchError(f"testbench exited with {done.returncode}:\n{tail}")
    return parse_bench(done.stdout)


def reset_test():
    done = run(["make", "--no-print-directory", "reset-test"], BUILD / "reset.log", ROOT)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"make reset-test failed (exit {done.returncode}):\n{tail}")
    return parse_reset(done.stdout)


def main():
    started = time.monotonic()
    status = 0
    try:
        result = simulate(build())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    if not PENDING.is_file():
        print(f"logic bench: {PENDING} is missing", file=sys.stderr)
        return 1
    listed = listed_misses(PENDING.read_text())
    failures, misses, stale = split_misses(result["cases"], listed)

    for identifier, name, passed in result["cases"]:
        verdict = "PASS" if passed else "MISS (listed)" if name in misses else "FAIL"
        print(f"{identifier:<6} {name:<32} {verdict}")
    for reason in result["reasons"]:
        print(reason)
    for name in stale:
        print(f"FAIL {name} is listed as a known miss but does not fail; take {MISS}{name} off the pending list")

    # A listed miss stays on the pending list and out of the failure count; a stale entry counts
    print(f"failures = {len(failures) + len(stale)}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {len(result['cases'])}")
    print(f"out_of_range_raised = {result['out_of_range_raised']}")
    for duty, flag in own_insertion_flags(result["cases"]).items():
        print(f"out_of_range_own_{duty} = {flag}")
    for parameter in code_lags():
        name, value = parameter[2:].split("=")
        print(f"{name.lower()}_ps = {value}")
    try:
        print(f"unknown_outputs = {reset_test()}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        status = 1
    print(f"seconds = {time.monotonic() - started:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
