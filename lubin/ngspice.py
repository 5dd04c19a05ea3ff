# ------------------------------------------------------------------------------
# ngspice.py   batch run with log, waveform and end-time checks
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from lubin import raw

FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                      r"|no such vector|cannot open|could not|unable to", re.I)


def run(deck, log, waves, stop, cwd, environment=None, usage=None) -> raw.Waveforms:
    """Run one deck in batch mode and return its waveforms.

    ngspice can exit 0 after an aborted analysis, so the log, the raw file and
    its end time decide as well. A dict given as usage receives the run's CPU seconds.
    """
    deck, log, waves = Path(deck), Path(log), Path(waves)
    waves.unlink(missing_ok=True)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, env=environment,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_seconds"] = resources.ru_utime + resources.ru_stime
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {process.returncode}): {bad[:3]}; see {log}")
    if not waves.is_file():
        raise RuntimeError(f"ngspice wrote no waveforms for {deck.name}; see {log}")
    data = raw.read_raw(waves)
    if data.time[-1] < stop * (1 - 1e-9):
        raise RuntimeError(f"{deck.name} stopped at {data.time[-1]:.6g} s of {stop:.6g} s; see {log}")
    return data


def run_plain(deck, log, cwd, environment=None, usage=None):
    """Run one deck in batch mode for what it writes itself; the log and exit status decide."""
    deck, log = Path(deck), Path(log)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, env=environment,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, resources = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_seconds"] = resources.ru_utime + resources.ru_stime
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {code}): {bad[:3]}; see {log}")
