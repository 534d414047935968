#!/usr/bin/env python3
"""Thresholds bench: runs benches/thresholds.sp on the channel blocks, again after a stalled step."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from conversionchannel import blocks, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "thresholds" / args.corner)

    try:
        text, seconds, attempt = blocks.run_thresholds(args.corner, folder)
    except spice.SimulationError as error:
        sys.exit(str(error))
    found = spice.values(text)
    missing = [figure for figure in blocks.THRESHOLD_FIGURES if figure not in found]
    if missing:
        sys.exit(f"ngspice printed no {', '.join(missing)}")
    print(f"# {attempt}, {seconds:.0f} CPU s")
    for figure in blocks.THRESHOLD_FIGURES:
        print(f"{figure} = {found[figure]:.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
