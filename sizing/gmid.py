#!/usr/bin/env python3
"""Build gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner of the limits."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import corners, spice  # noqa: E402

LENGTHS = [0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0]
WIDTH = 10.0
VDS = 1.0
STEP = 0.01
FIELDS = ["l_um", "vgs", "id_per_um", "gm_id", "gds_id", "vth", "cgg_per_um", "vdsat"]


def deck(name, device, length):
    sign = -1 if device == "pmos" else 1
    return f"""gm/ID sweep {device} l={length}u
{corners.header(name)}
XM1 d g 0 0 sg13_hv_{device} w={WIDTH}u l={length}u
Vd d 0 {sign * VDS}
Vg g 0 0
.control
save v(g) @n.xm1.nsg13_hv_{device}[ids] @n.xm1.nsg13_hv_{device}[gm] @n.xm1.nsg13_hv_{device}[gds] @n.xm1.nsg13_hv_{device}[vth] @n.xm1.nsg13_hv_{device}[cgg] @n.xm1.nsg13_hv_{device}[vdss]
dc Vg 0 {sign * 2.5} {sign * STEP}
let ids = abs(@n.xm1.nsg13_hv_{device}[ids])
let gm = abs(@n.xm1.nsg13_hv_{device}[gm])
let gds = abs(@n.xm1.nsg13_hv_{device}[gds])
let vth = abs(@n.xm1.nsg13_hv_{device}[vth])
let cgg = abs(@n.xm1.nsg13_hv_{device}[cgg])
let vdsat = abs(@n.xm1.nsg13_hv_{device}[vdss])
let vgs = abs(v(g))
wrdata sweep.txt vgs ids gm gds vth cgg vdsat
.endc
.end
"""


def table(name, device, folder):
    rows = []
    for length in LENGTHS:
        run = folder / f"{device}_{length}"
        spice.run(deck(name, device, length), run)
        for line in (run / "sweep.txt").read_text().split("\n"):
            words = line.split()
            if len(words) != 14:
                continue
            vgs, ids, gm, gds, vth, cgg, vdsat = (float(words[index]) for index in (1, 3, 5, 7, 9, 11, 13))
            if ids < 1e-12 or vgs < 0.2:
                continue
            rows.append({"l_um": length, "vgs": round(vgs, 4), "id_per_um": ids / WIDTH, "gm_id": gm / ids,
                         "gds_id": gds / ids, "vth": vth, "cgg_per_um": cgg / WIDTH, "vdsat": vdsat})
    if not rows:
        raise spice.SimulationError(f"no points in the {device} sweep at {name}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="default: every corner of the limits")
    args = parser.parse_args()
    out = Path(args.out)
    for name in args.corner or corners.corners():
        for device in ("nmos", "pmos"):
            rows = table(name, device, out / "runs" / name)
            with open(out / f"{name}_{device}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, FIELDS)
                writer.writeheader()
                writer.writerows(rows)
            print(f"{name} {device}: {len(rows)} points")


if __name__ == "__main__":
    main()
