#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbench and reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"

SOURCES = {
    "logic_bench": ["rtl/sequencer.sv", "rtl/channel_model.sv", "tests/logic/clocks.sv", "tests/logic/logic_bench.sv"],
    "reset_test": ["rtl/sequencer.sv", "tests/logic/clocks.sv", "tests/logic/reset_test.sv"],
}
CHECKS = 59
RESET_EDGES = 2400

CHECK_LINE = re.compile(r"(PASS|FAIL) ([a-z0-9_]+) expected=(.+?) got=(.+)")
RESULT_LINE = re.compile(r"RESULT( [a-z_]+=-?\d+)+")
INFO_LINE = re.compile(r"INFO .+")


class BenchError(Exception):
    pass


def results(line):
    pairs = [item.split("=") for item in line.split()[1:]]
    if len({key for key, _ in pairs}) != len(pairs):
        raise BenchError(f"a figure given twice: {line}")
    return {key: int(value) for key, value in pairs}


def parse_bench(text):
    """Checks in the order printed, as (name, passed, expected, got), and the closing count."""
    checks, closing = [], None
    for line in text.splitlines():
        if match := CHECK_LINE.fullmatch(line):
            if closing is not None:
                raise BenchError(f"check after the result line: {line}")
            checks.append((match[2], match[1] == "PASS", match[3], match[4]))
        elif RESULT_LINE.fullmatch(line):
            if closing is not None:
                raise BenchError("two result lines")
            closing = results(line)
        elif not INFO_LINE.fullmatch(line):
            raise BenchError(f"unparsed line: {line!r}")
    if closing is None:
        raise BenchError("no result line")
    names = [name for name, *_ in checks]
    if len(set(names)) != len(names):
        raise BenchError("a check is printed twice")
    if not len(checks) == closing.get("checks") == closing.get("planned") == CHECKS:
        raise BenchError(f"{len(checks)} checks printed, result line {closing}, {CHECKS} expected")
    return checks


def parse_reset(text):
    """Unknown output bits counted by the reset test."""
    closing = None
    for line in text.splitlines():
        if not RESULT_LINE.fullmatch(line) or closing is not None:
            raise BenchError(f"unparsed line: {line!r}")
        closing = results(line)
    if closing is None:
        raise BenchError("no result line")
    if closing.get("edges") != RESET_EDGES or "unknown_bits" not in closing:
        raise BenchError(f"result line {closing}, {RESET_EDGES} edges expected")
    return closing["unknown_bits"]


def read_misses(path):
    """Known misses as name: reason, one a line."""
    misses = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split(maxsplit=1)
        if len(fields) < 2:
            raise BenchError(f"a known miss without its reason: {line!r}")
        misses[fields[0]] = fields[1]
    return misses


def simulate(name, folder):
    """Compile and run one testbench; its output, which must come on stdout alone."""
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / source) for source in SOURCES[name]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"# iverilog {name}: {line}")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name} with exit {compiled.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name} with exit {run.returncode}")
    if run.stderr.strip():
        raise BenchError(f"vvp wrote to stderr on {name}: {run.stderr.strip().splitlines()[0]}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--misses", help="file of known misses; any other failed check fails the bench "
                        "(without it, the project's list only marks the failures)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        misses = read_misses(args.misses or MISSES)
        checks = parse_bench(simulate("logic_bench", folder))
        unknowns = parse_reset(simulate("reset_test", folder))
        names = {name for name, *_ in checks}
        strangers = sorted(set(misses) - names)
        if strangers:
            raise BenchError(f"known misses that are no check of the bench: {', '.join(strangers)}")
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # failed checks and the list
    failed = [(name, expected, got) for name, passed, expected, got in checks if not passed]
    for name, expected, got in failed:
        status = "listed miss" if name in misses else "not listed"
        print(f"# FAIL {name} ({status}): expected {expected}, got {got}")
    for name in sorted(set(misses) - {name for name, *_ in failed}):
        print(f"# {name} is on the list of known misses but passed")
    print(f"# {len(checks)} checks, {len(failed)} failed")

    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")

    unlisted = [name for name, *_ in failed if name not in misses]
    if args.misses and unlisted:
        for name in unlisted:
            print(f"not on the list of known misses: {name}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
