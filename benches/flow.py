#!/usr/bin/env python3
"""Flow bench: the sequencer through the stock OpenROAD flow, timed at the kit's slow and fast corners."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
SEED = "1"

# slow at 1.08 V and 125 C (the kit has no slow corner at -40 C), fast at 1.32 V and -40 C
CORNERS = [("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
           ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")]

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
COUNT = re.compile(r"^(cells|fillers|max_slew_violations|max_capacitance_violations) (\d+)$", re.MULTILINE)
ROUTER = re.compile(r"Number of violations = (\d+)")


def fail(message):
    sys.exit(f"flow bench: {message}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=log.parent, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        fail(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}\n{tail}")


def route_violations(work):
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    log = work / "logs" / DESIGN / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            fail(f"the detailed router left no {path}")

    # The report lists one 'violation type:' line per violation, and is empty when routing is clean.
    text = report.read_text(errors="replace")
    found = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if found == 0 and text.strip():
        fail(f"{report} holds no violation that could be read")

    counts = ROUTER.findall(log.read_text(errors="replace"))
    if not counts:
        fail(f"{log} gives no violation count")
    if int(counts[-1]) != found:
        fail(f"{report} lists {found} violations but the router's last count in {log} is {counts[-1]}")
    return found, report


def corner_timing(work, name, liberty, env):
    results = work / "results" / DESIGN
    log = work / f"timing_{name}.log"
    env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"), FLOW_LIBERTY=str(liberty))
    for key in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[key]).is_file():
            fail(f"the flow left no {env[key]}")
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "timing.tcl")], log, env)

    text = log.read_text(errors="replace")
    slack = dict(SLACK.findall(text))
    counts = {key: int(value) for key, value in COUNT.findall(text)}
    if set(slack) != {"max", "min"} or len(counts) != 4:
        fail(f"{log} lacks a slack or a count")
    try:
        setup, hold = float(slack["max"]), float(slack["min"])
    except ValueError:
        fail(f"{log} gives a slack that is not a number")
    if not (math.isfinite(setup) and math.isfinite(hold)):
        fail(f"{log} gives an unbounded slack, so some path is not timed")
    return setup, hold, counts


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name, file in CORNERS:
        if not (library / file).is_file():
            fail(f"the {name} corner's Liberty {library / file} is missing")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    env = dict(os.environ, WORK_HOME=str(work), OR_SEED=SEED)

    # fresh flow
    # make would keep results older than a changed configuration, so the design's folders are cleared first.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    cpu, wall = children_cpu(), time.monotonic()
    run(["sh", str(ROOT / "flow" / "run.sh")], work / "flow.log", env)
    flow_cpu, flow_wall = children_cpu() - cpu, time.monotonic() - wall

    violations, report = route_violations(work)

    # one corner a session
    timing = {}
    cpu, wall = children_cpu(), time.monotonic()
    for name, file in CORNERS:
        timing[name] = corner_timing(work, name, library / file, env)
    timing_cpu, timing_wall = children_cpu() - cpu, time.monotonic() - wall

    cores = min(len(os.sched_getaffinity(0)), 2)
    print(f"# flow on {cores} cores, OR_SEED {SEED}, in {work}")
    for name, file in CORNERS:
        setup, hold, counts = timing[name]
        print(f"# {name} ({file}): setup {setup:.4f} ns, hold {hold:.4f} ns, "
              f"{counts['max_slew_violations']} slew and {counts['max_capacitance_violations']} "
              f"capacitance violations")
    counts = timing["slow"][2]
    print(f"# {counts['cells']} cells besides {counts['fillers']} fillers")
    print(f"# route violations read from {report.relative_to(work)}")
    print(f"# flow {flow_cpu:.1f} CPU s and {flow_wall:.1f} s wall, "
          f"timing {timing_cpu:.1f} CPU s and {timing_wall:.1f} s wall")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in timing.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
