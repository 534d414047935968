#!/usr/bin/env python3
"""Sizes of the column: row select, source follower and cascoded load, at ss_cold."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import sizes  # noqa: E402
from conversionchannel.gmid import Table  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "column.spice"

UNIT_NMOS = (8.0, 2.0)
CASCODE_LENGTH = 1.0
SLEW_CURRENT = 30e-6
FOLLOWER_GM = 350e-6
GM_MARGIN = 1.2
FOLLOWER_LENGTH = 0.45
SELECT_LENGTH = 0.45
SELECT_DROP = 0.05

# bias core as drawn in circuits/bias.spice
CORE_RATIO = 4
CORE_WIDTH = 4.0
CORE_RESISTANCE_TT = 22.0e3
BODY_SHIFT = 0.027

# rppd at ss_cold: wcs sheet 286 against 260 ohm, and its tc1 of 170 ppm/K at -40 C
RESISTANCE_SS = CORE_RESISTANCE_TT * 286 / 260 * (1 + 170e-6 * (-40 - 27))
SUPPLY_SS = 3.0


def unit_current(table):
    """Branch current of the beta multiplier at this corner, scaled to one unit device."""
    low, high = 1e-6, 20e-6
    for _ in range(60):
        branch = (low + high) / 2
        density = branch / CORE_WIDTH
        drop = table.vgs_at(UNIT_NMOS[1], density) - table.vgs_at(UNIT_NMOS[1], density / CORE_RATIO)
        if drop - BODY_SHIFT > branch * RESISTANCE_SS:
            low = branch
        else:
            high = branch
    return branch * UNIT_NMOS[0] / CORE_WIDTH


def main():
    nmos, pmos = Table("ss_cold", "nmos"), Table("ss_cold", "pmos")

    unit = unit_current(nmos)
    units = math.ceil(SLEW_CURRENT / unit)
    current = units * unit

    # follower at the gm/ID that gives its gm with margin
    follower = nmos.size(FOLLOWER_LENGTH, GM_MARGIN * FOLLOWER_GM / current, current)

    # Row select in triode: its conductance per um is taken as twice the saturated
    # density over the overdrive, at the highest gate drive the table holds.
    curve = pmos.curve(SELECT_LENGTH)
    top = int(numpy.argmax(curve["vgs"]))
    conductance = 2 * curve["id_per_um"][top] / (curve["vgs"][top] - curve["vth"][top])
    select_width = current / (SELECT_DROP * conductance)

    print(f"unit {unit * 1e6:.2f} uA at ss_cold, {units} units, {current * 1e6:.1f} uA, "
          f"follower gm/ID {GM_MARGIN * FOLLOWER_GM / current:.1f}")
    sizes.write(CIRCUIT, {
        "XMRS": {"w": 2 * math.ceil(select_width / 2), "l": SELECT_LENGTH, "ng": 2},
        "XMSF": {"w": 2 * math.ceil(follower.width_um / 2), "l": FOLLOWER_LENGTH, "ng": 2},
        "XMCS": {"w": units * UNIT_NMOS[0], "l": UNIT_NMOS[1], "ng": units},
        "XMCC": {"w": units * UNIT_NMOS[0], "l": CASCODE_LENGTH, "ng": units},
    })


if __name__ == "__main__":
    main()
