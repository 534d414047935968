"""Running ngspice in batch mode, one thread a run."""

import os
import re
import subprocess
import time
from pathlib import Path

from .corners import pdk_root

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    def __init__(self, message, seconds=0.0):
        super().__init__(message)
        self.seconds = seconds


def spiceinit(folder):
    """ngspice reads .spiceinit from its working folder: one thread, the kit's compact models."""
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def progress_cycles(text):
    """Cycle numbers of the sequencer's progress lines in a log, in order."""
    return [int(number) for number in re.findall(r"(?m)^sequencer cycle (\d+)\b", text)]


def run(deck_text, folder, name="run", progress=None, poll=20.0):
    """Write NAME.sp in FOLDER, simulate it, and return (log text, CPU seconds of that run).

    With PROGRESS, each new sequencer cycle in the log is passed on as progress(cycle, seconds since the start)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        started, reported = time.monotonic(), 0
        while True:
            pid, status, usage = os.wait4(process.pid, 0 if progress is None else os.WNOHANG)
            if pid:
                break
            time.sleep(poll)
            cycles = progress_cycles(log.read_text(errors="replace"))
            if len(cycles) > reported:
                progress(cycles[-1], time.monotonic() - started)
                reported = len(cycles)
    seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    check(text, code, log, seconds)
    return text, seconds


def check(text, code, log, seconds=0.0):
    if code != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise SimulationError(f"ngspice failed (exit {code}); see {log}", seconds)


def values(text):
    """The 'name = number' lines that ngspice printed, as {name: float}; a measure's 'from= to=' may follow."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([\w.\[\]()@:]+)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(number)
    return found
