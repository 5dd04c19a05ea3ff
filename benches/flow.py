#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   controller through the kit's stock OpenROAD flow
# ------------------------------------------------------------------------------
"""Places and routes lubin_ctrl with OpenROAD-flow-scripts (platform asap7) and prints

    route_violations   detailed-route violations
    setup_slack_ps     worst setup slack over the slow and fast Liberty corners, 5 % derate
    hold_slack_ps      worst hold slack over the same corners
    cells, area_um2    standard cells and their area, fill left out, taps, ties and buffers in
    flops, clock_gates flip-flops and clock-gating cells among them
    code_arrival_*     earliest and latest arrival of each line-pin group at ss, tt and ff
    code_skew_*        largest spread between a coarse and a fine pin at each of them

from the flow's own reports and from a timing run of the routed design at three Liberty
corners. The word inputs take their delay from a transistor run of decision_shift at ss and
ff made here first. The bench fails when a report is missing or unreadable, when ctl_clk is
not in the reports, when check_setup finds an unclocked pin or an unconstrained endpoint, or
when a corner's skew exceeds one reference period. When global routing leaves negative slack,
it prints the global-route figures and stops before detailed routing, so route_violations and
the arrivals are not printed and their rows fail.
"""

import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corner_runs  # noqa: E402
from lubin import flow, path  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
CONFIG    = ROOT / "flow" / "config.mk"
LIMITS    = ROOT / "signoff" / "lubin_edge.limits.toml"
BUILD     = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
WORK      = BUILD / "work"
STAGES    = WORK / "logs" / "asap7" / "lubin_ctrl" / "base"
REPORTS   = WORK / "reports" / "asap7" / "lubin_ctrl" / "base"
RESULTS   = WORK / "results" / "asap7" / "lubin_ctrl" / "base"
LIBERTY   = FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM"
ARRIVALS  = ROOT / "flow" / "code_arrival.tcl"
OPENROAD  = os.environ.get("OPENROAD_EXE") or "openroad"
HANG      = 3600        # s, guard against a hung tool only; no figure depends on it

# Two threads: the flow runs as one sign-off job beside seven single-threaded ngspice jobs
THREADS   = int(os.environ.get("FLOW_THREADS", "2"))

WORD_CYCLES = 48        # reference cycles of the word-timing run


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Word-input timing of decision_shift at ss and ff
# ------------------------------------------------------------------------------

def corner_of(process):
    corners = [entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["process"] == process]
    if len(corners) != 1:
        raise BenchError(f"{len(corners)} corners of process {process} in {LIMITS.name}, expected 1")
    entry = corners[0]
    return corner_runs.Corner(entry["name"], process, entry["vdd"], entry["temp"], entry["params"]["cap_scale"],
                              entry["params"]["res_scale"], entry["params"]["wire_scale"], entry["name"])


def word_run(process):
    """The divider and both decision registers on transistors, with the tile's decisions toggling."""
    corner = corner_of(process)
    folder = BUILD / "words" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(corner_runs.header_text(corner))
    cells.write_text("\n".join(file.read_text() for file in corner_runs.cell_files()))
    deck_corner = path.Corner(corner.name, corner.vdd, header, cells, folder)

    frequency = 5.0e9
    period = 1 / frequency
    source, last = path.pulse_train(frequency, 0.45, corner.vdd, WORD_CYCLES)
    stop = last + period
    words = [f"word_rise{bit}" for bit in range(flow.WORD_BITS)] + [f"word_fall{bit}" for bit in range(flow.WORD_BITS)]
    text = "\n".join([
        f"* word-input timing at {corner.name}", path.includes(deck_corner), path.supply(corner.vdd), source,
        "* decisions: early for six reference cycles, late for five",
        f"vdecide decide_source 0 pulse(0 {corner.vdd:g} {path.START + 0.6 * period:.6g} 15p 15p "
        f"{6 * period:.6g} {11 * period:.6g})",
        "rdecide decide_source decide 200",
        "xdivider ref ctl_clk vdd 0 tspc_div8",
        "xshift_rise ref decide ctl_clk " + path.bus("word_rise", 8) + " vdd 0 decision_shift",
        "xshift_fall ref decide ctl_clk " + path.bus("word_fall", 8) + " vdd 0 decision_shift",
        "* root buffer of the controller's clock tree and its wire",
        "cctl_clk ctl_clk 0 {1f*cap_scale}",
        "* wire across to the controller and its input buffer",
        *[f"c{word} {word} 0 {{1f*cap_scale}}" for word in words],
        path.transient(stop, 1e-12, ("ctl_clk", *words)), ".end"])
    data = path.run_ngspice(text, folder, "words", stop)
    waves = {word: data[word] for word in words}
    return flow.word_timing(data.time, data["ctl_clk"], waves, corner.vdd, path.START + flow.SETTLE_CYCLES * period)


# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

def make(target, delays):
    if not (FLOW_HOME / "Makefile").is_file():
        raise BenchError(f"no OpenROAD-flow-scripts Makefile under {FLOW_HOME}")
    command = ["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"LUBIN_ROOT={ROOT}", f"WORD_DELAY_SDC={delays}", f"NUM_CORES={THREADS}",
               target]
    log = BUILD / f"make_{target}.log"
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=WORK, env=environment, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=HANG)
        except subprocess.TimeoutExpired:
            raise BenchError(f"make {target} still running after {HANG} s; see {log}") from None
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").strip().splitlines()[-12:])
        raise BenchError(f"make {target} failed (exit {done.returncode}):\n{tail}")


def clock_checks(report, when):
    """The constraints reached the design: check_setup is clean and ctl_clk times the paths."""
    warnings = flow.setup_warnings((STAGES / "2_1_floorplan.log").read_text(errors="replace"))
    if warnings:
        raise BenchError("check_setup: " + "; ".join(warnings[:4]))
    clocks = flow.clock_periods(report.read_text(errors="replace"), when)
    if flow.CLOCK not in clocks:
        raise BenchError(f"{flow.CLOCK} is not in {report.name} (clocks: {', '.join(clocks) or 'none'})")
    return clocks[flow.CLOCK]


# ------------------------------------------------------------------------------
# Line-code arrivals of the routed design
# ------------------------------------------------------------------------------

def liberty_files(process):
    """The LVT NLDM Liberty files of one process corner, the same five families the flow reads."""
    files = []
    for family in ("AO", "INVBUF", "OA", "SEQ", "SIMPLE"):
        found = sorted(LIBERTY.glob(f"asap7sc7p5t_{family}_LVT_{process.upper()}_nldm_*.lib*"))
        if len(found) != 1:
            raise BenchError(f"{len(found)} {family} LVT {process} Liberty files in {LIBERTY}, expected 1")
        files += found
    return files


def code_arrival_run():
    environment = dict(os.environ, ARRIVAL_REPORT=str(WORK / "code_arrival.rpt"))
    for key, name in (("FINAL_ODB", "6_final.odb"), ("FINAL_SDC", "6_final.sdc"), ("FINAL_SPEF", "6_final.spef")):
        if not (RESULTS / name).is_file():
            raise BenchError(f"the flow wrote no {name} in {RESULTS}")
        environment[key] = str(RESULTS / name)
    for corner in flow.ARRIVAL_CORNERS:
        environment[f"{corner.upper()}_LIBS"] = " ".join(str(file) for file in liberty_files(corner))

    log = BUILD / "code_arrival.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run([OPENROAD, "-no_init", "-exit", str(ARRIVALS)], cwd=WORK, env=environment,
                                  stdout=out, stderr=subprocess.STDOUT, timeout=HANG)
        except subprocess.TimeoutExpired:
            raise BenchError(f"arrival run still running after {HANG} s; see {log}") from None
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").strip().splitlines()[-12:])
        raise BenchError(f"arrival run failed (exit {done.returncode}):\n{tail}")
    report = Path(environment["ARRIVAL_REPORT"])
    if not report.is_file():
        raise BenchError(f"arrival run wrote no {report.name}; see {log}")
    return flow.group_arrivals(flow.code_arrivals(report.read_text(errors="replace")))


def main():
    started = time.monotonic()
    try:
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)

        # Sign-off's own start-up file serves where it is set; a run outside sign-off writes one
        if not os.environ.get("SPICE_USERINIT_DIR"):
            os.environ["SPICE_USERINIT_DIR"] = str(corner_runs.spice_init(BUILD))
        with ThreadPoolExecutor(2) as pool:
            slow, fast = pool.map(word_run, ["ss", "ff"])
        delays = BUILD / "word_delay.sdc"
        delays.write_text(flow.word_delay_sdc(slow, fast))
        print(f"word_delay_max_ps = {slow['delay_max'] * 1e12:.1f}")
        print(f"word_delay_min_ps = {fast['delay_min'] * 1e12:.1f}")

        make("grt", delays)
        period = clock_checks(REPORTS / "5_global_route.rpt", "global route")
        setup = flow.metric(STAGES / "5_1_grt.json", "globalroute__timing__setup__ws")
        hold = flow.metric(STAGES / "5_1_grt.json", "globalroute__timing__hold__ws")
        if setup < 0 or hold < 0:
            # The missing figures fail their rows, and the negative slack fails flow_setup
            print(f"note: global route leaves {setup:.1f} ps of setup and {hold:.1f} ps of hold slack, "
                  "so the flow stops before detailed routing, and route_violations and the line-code "
                  "arrivals are not measured")
            print(f"setup_slack_ps = {setup:.1f}")
            print(f"hold_slack_ps = {hold:.1f}")
            print(f"seconds = {time.monotonic() - started:.0f}")
            return 0

        make("finish", delays)
        period = clock_checks(REPORTS / "6_finish.rpt", "finish")
        final = STAGES / "6_report.json"
        violations = flow.metric(STAGES / "5_2_route.json", "detailedroute__route__drc_errors")
        setup = flow.metric(final, "finish__timing__setup__ws")
        hold = flow.metric(final, "finish__timing__hold__ws")
        cells = flow.metric(final, "finish__design__instance__count__stdcell")
        area = flow.metric(final, "finish__design__instance__area__stdcell")
        flops = flow.metric(final, "finish__design__instance__count__class:sequential_cell")
        gates = flow.metric(final, "finish__design__instance__count__class:clock_gate_cell")

        print(f"route_violations = {violations:.0f}")
        print(f"setup_slack_ps = {setup:.1f}")
        print(f"hold_slack_ps = {hold:.1f}")
        print(f"min_period_ps = {period:.1f}")
        print(f"cells = {cells:.0f}")
        print(f"flops = {flops:.0f}")
        print(f"clock_gates = {gates:.0f}")
        print(f"area_um2 = {area:.1f}")
        sys.stdout.flush()

        arrivals = code_arrival_run()
    except (BenchError, flow.FlowError, OSError, ValueError, RuntimeError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # Line-code arrivals and hand-off skew
    wide = []
    for corner in flow.ARRIVAL_CORNERS:
        for group in flow.LINE_GROUPS:
            earliest, latest = arrivals[corner][group]
            print(f"code_arrival_max_{corner}_{group}_ps = {latest:.1f}")
            print(f"code_arrival_min_{corner}_{group}_ps = {earliest:.1f}")
        skew = flow.code_skew(arrivals[corner])
        print(f"code_skew_{corner}_ps = {skew:.1f}")
        if skew > flow.HANDOFF_SKEW_PS:
            wide.append(f"{corner} {skew:.1f} ps")
    print(f"seconds = {time.monotonic() - started:.0f}")
    if wide:
        print(f"flow bench: coarse-to-fine skew over {flow.HANDOFF_SKEW_PS:.0f} ps at {', '.join(wide)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
