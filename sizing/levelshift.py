#!/usr/bin/env python3
"""Sizes of the level shifters and switch-gate drivers from the gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import corners, sizes  # noqa: E402
from conversionchannel.gmid import Table  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "levelshift.spice"

SHORT = 0.45
TABLE_TOP = 2.5

# switch drivers: 50 fF of gate and wire, edges of about 1.5 ns at ss_cold
LOAD = 50e-15
EDGE = 1.5e-9
AVERAGE = 0.5

# level shifter: pull-down current over the cross-pair's at sf_cold, with the shortest logic supply
RATIO = 4.0
CROSS_W = 0.5
CROSS_L = 2.0

LINES = ["ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn"]


def snap_up(value, step=0.5):
    return max(step, math.ceil(value / step - 1e-9) * step)


def above_table(table, length, vgs):
    """Current density beyond the tables' 2.5 V, scaled with an exponent of 1.5 on the overdrive."""
    vth = float(table.curve(length)["vth"][0])
    top = table.current_density(length, TABLE_TOP)
    if vgs <= TABLE_TOP:
        return table.current_density(length, vgs)
    return top * ((vgs - vth) / (TABLE_TOP - vth)) ** 1.5


def main():
    slow = corners.corner("ss_cold")
    skewed = corners.corner("sf_cold")
    nmos_slow, pmos_slow = Table("ss_cold", "nmos"), Table("ss_cold", "pmos")
    nmos_skewed, pmos_skewed = Table("sf_cold", "nmos"), Table("sf_cold", "pmos")

    # drivers
    drive = LOAD * slow["vdd"] / EDGE / AVERAGE
    inverter_n = snap_up(drive / above_table(nmos_slow, SHORT, slow["vdd"]))
    inverter_p = snap_up(drive / above_table(pmos_slow, SHORT, slow["vdd"]))

    # level shifters
    cross = CROSS_W * above_table(pmos_skewed, CROSS_L, skewed["vdd"])
    pull_down = snap_up(RATIO * cross / nmos_skewed.current_density(SHORT, skewed["vddd"]))

    print(f"driver n {inverter_n} p {inverter_p} um, shifter pull-down {pull_down} um against {cross * 1e6:.0f} uA")

    chosen = {}
    for name in LINES + ["strobe"]:
        chosen[f"X{name}n1"] = {"w": pull_down, "l": SHORT}
        chosen[f"X{name}n2"] = {"w": pull_down, "l": SHORT}
        chosen[f"X{name}p1"] = {"w": CROSS_W, "l": CROSS_L}
        chosen[f"X{name}p2"] = {"w": CROSS_W, "l": CROSS_L}
        chosen[f"X{name}1"] = {"w": inverter_p, "l": SHORT}
        chosen[f"X{name}2"] = {"w": inverter_n, "l": SHORT}
    for name in LINES:
        chosen[f"X{name}b1"] = {"w": inverter_p, "l": SHORT}
        chosen[f"X{name}b2"] = {"w": inverter_n, "l": SHORT}
    sizes.write(CIRCUIT, chosen)


if __name__ == "__main__":
    main()
