#!/usr/bin/env python3
"""Thresholds bench: runs benches/thresholds.sp on the channel blocks, again after a stalled step."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from conversionchannel import corners, spice  # noqa: E402

CELLS = ["bias", "column", "ota", "refsub", "integrator", "comparator", "levelshift"]
FIGURES = ["ota_offset_mv", "stage1_threshold_mv", "stage2_threshold_mv", "threshold_difference_mv",
           "threshold_resolution_mv", "glitch_left_mv"]
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"
TRAN = "tran 1n 1710n 0 5n"

# With a stage-one strobe 11 ns after p1, a few runs stopped with "timestep too small" as it rose. Both
# solvers stopped at the same time point, and a step limit of 4 ns instead of 5 ns went through, so that is
# tried next.
ATTEMPTS = [("", "5n"), ("", "4n"), ("klu", "4n")]


def deck(corner_name, solver, limit):
    title, body = (ROOT / "benches" / "thresholds.sp").read_text().split("\n", 1)
    include = ".include circuits/channel.spice"
    if include not in body or OPTIONS not in body or TRAN not in body:
        raise RuntimeError("benches/thresholds.sp lost its channel include, option line or tran line")
    body = body.replace(include, f"{corners.model_lines(corner_name, CELLS)}.include {corners.stdcells()}\n"
                                 f".include {ROOT / 'circuits' / 'channel.spice'}")
    body = body.replace(OPTIONS, f"{OPTIONS} {solver}".rstrip())
    body = body.replace(TRAN, TRAN.replace(" 5n", f" {limit}"))
    return f"{title}\n{body}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "thresholds" / args.corner)

    text, seconds = None, 0.0
    for solver, limit in ATTEMPTS:
        name = f"thresholds_{solver or 'sparse'}_{limit}"
        try:
            text, spent = spice.run(deck(args.corner, solver, limit), folder, name)
            seconds += spent
            break
        except spice.SimulationError as error:
            seconds += error.seconds
            log = (folder / f"{name}.log").read_text(errors="replace")
            if "timestep too small" not in log.lower():
                raise
            print(f"# {solver or 'sparse'} solver, {limit} step limit, stopped with 'timestep too small'; "
                  f"see {folder / name}.log")
    if text is None:
        sys.exit("every attempt stopped with 'timestep too small'")

    found = spice.values(text)
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        sys.exit(f"ngspice printed no {', '.join(missing)}")
    print(f"# {solver or 'sparse'} solver, {limit} step limit, {seconds:.0f} CPU s")
    for figure in FIGURES:
        print(f"{figure} = {found[figure]:.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
