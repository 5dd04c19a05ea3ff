#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# worst_seed_loop.py   transistor loop at tt with the worst fine-line seed
# ------------------------------------------------------------------------------
"""Runs the loop bench at tt with the fine-line offsets of the worst mismatch seed.

    python3 tools/worst_seed_loop.py

The offsets come from build/fine_line_records/worst_seed.json, which `make fine-line-records`
writes. The figures go into doc/records/worst_seed_loop.md; a run that fails, or that lacks a
figure, is recorded as failed and the script exits non-zero.
"""

import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEEDS = ROOT / "build" / "fine_line_records" / "worst_seed.json"
RECORD = ROOT / "doc" / "records" / "worst_seed_loop.md"
CORNER = "tt_0p700v_25c"
LOG = ROOT / "build" / "signoff" / "lubin_edge.sim.loop" / "spec" / "loop" / CORNER / "command.log"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

ROWS = [("settle_cycles", "Settling from cycle 0 (cycles)", "at most 224"),
        ("skew_mean_ps", "Skew (ps)", "-4 to 4"),
        ("dither_pp_ps", "Dither (ps peak to peak)", "at most 4"),
        ("duty_error_pts", "Duty error at 45 % input (points)", "-1.5 to 1.5"),
        ("settle_from_step", "Skew settling from the step (cycles)", ""),
        ("model_settle_from_step", "The same in the model, without mismatch (cycles)", ""),
        ("code_values_rise", "Rise code values in the last 96 cycles", ""),
        ("code_values_fall", "Fall code values in the last 96 cycles", ""),
        ("fine_mismatch_devices", "Fine-line devices with an offset", "")]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "circuits", "benches", "lubin"],
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    if not SEEDS.is_file():
        sys.exit(f"{SEEDS.relative_to(ROOT)} is missing; run make fine-line-records first")
    started = datetime.datetime.now(datetime.timezone.utc)
    environment = dict(os.environ, LUBIN_FINE_MISMATCH=str(SEEDS))
    done = subprocess.run(["signoff", "sim", "signoff/lubin_edge.toml", "loop", "--corner", CORNER],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    found = figures(LOG.read_text()) if LOG.is_file() else {}
    missing = [name for name, _, _ in ROWS if name not in found] + \
        ([] if "fine_mismatch_seed" in found else ["fine_mismatch_seed"])

    lines = ["# Transistor loop with the worst fine-line seed", "",
             f"The loop bench ran at {CORNER} with every fine-line device of the analog top offset as "
             f"in the worst of the fine line records' 20 mismatch seeds ({SEEDS.relative_to(ROOT)}), "
             f"by `python3 tools/worst_seed_loop.py` on {started:%Y-%m-%d %H:%M} UTC at commit {commit()}. "
             "The figures are schematic, and the model runs without mismatch.", ""]
    if done.returncode != 0 or missing:
        lines += ["The run failed" + (f" (missing: {', '.join(missing)})" if missing else "") + ". The last lines:",
                  "", "```", *(done.stdout + done.stderr).strip().splitlines()[-12:], "```"]
    else:
        lines += [f"Seed {int(found['fine_mismatch_seed'])} gives the figures below.", "",
                  "| Figure | Limit | Value |", "|---|---|---|"]
        lines += [f"| {label} | {limit} | {found[name]:g} |" for name, label, limit in ROWS]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if done.returncode != 0 or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
