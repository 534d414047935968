#!/usr/bin/env python3
"""Sizes of the column: row select, source follower, cascoded load and its local bias."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import corners, sizes  # noqa: E402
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

# Load and its bias. The load runs at an eighth of the unit density so that the source and its
# cascode both stay saturated with the column at its lowest level. A copy of the core's half-unit
# device, cascoded like the bias block's own mirrors, feeds the local replica through a 2:1 PMOS
# mirror, and the replica sets both load gates.
COLUMN_BOTTOM = 0.4
LOAD_DILUTION = 8
REPLICA_FRACTION = 4
MIRROR_GM_ID = 10.0
MIRROR_LENGTH = 2.0
BYPASS_SIDE = 20.0
RESISTOR_WIDTH = 1.0

# The replica cascode's source sits about 0.17 V up, which raises its threshold by about 50 mV
# (tt operating point); the tables are taken at vsb = 0.
CASCODE_BODY_SHIFT = 0.05

# bias core as drawn in circuits/bias.spice
CORE_RATIO = 4
CORE_WIDTH = 4.0
CORE_RESISTANCE_TT = 22.0e3
BODY_SHIFT = 0.027

# rppd: sheet resistance at each corner of the kit, end resistance, width offset and tc1
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
END = 35e-6
WIDTH_OFFSET = 0.006
TC1 = 170e-6


def rppd_scale(corner):
    """Resistance of an rppd at this corner against the same resistor at tt."""
    return SHEET[corner["res"]] / SHEET["typ"] * (1 + TC1 * (corner["temp"] - 27))


def rppd_length(resistance):
    """Drawn length of an rppd of RESISTANCE at tt."""
    body = resistance - 2 * END / (RESISTOR_WIDTH * 1e-6)
    return round(body / SHEET["typ"] * (RESISTOR_WIDTH + WIDTH_OFFSET), 1)


def unit_current(table, resistance):
    """Branch current of the beta multiplier at this corner, scaled to one unit device."""
    low, high = 1e-6, 30e-6
    for _ in range(60):
        branch = (low + high) / 2
        density = branch / CORE_WIDTH
        drop = table.vgs_at(UNIT_NMOS[1], density) - table.vgs_at(UNIT_NMOS[1], density / CORE_RATIO)
        if drop - BODY_SHIFT > branch * resistance:
            low = branch
        else:
            high = branch
    return branch * UNIT_NMOS[0] / CORE_WIDTH


def at_density(table, length, density, key):
    curve = table.curve(length)
    order = numpy.argsort(curve["id_per_um"])
    return float(numpy.interp(numpy.log(density), numpy.log(curve["id_per_um"][order]), curve[key][order]))


def load_point(name):
    """Replica current, gate voltages and saturation voltages of the load at one corner."""
    nmos = Table(name, "nmos")
    corner = corners.corner(name)
    unit = unit_current(nmos, CORE_RESISTANCE_TT * rppd_scale(corner))
    density = unit / UNIT_NMOS[0] / LOAD_DILUTION
    return {
        "scale": rppd_scale(corner),
        "replica": unit / REPLICA_FRACTION,
        "source_gate": nmos.vgs_at(UNIT_NMOS[1], density),
        "cascode_vgs": nmos.vgs_at(CASCODE_LENGTH, density) + CASCODE_BODY_SHIFT,
        "source_vdsat": at_density(nmos, UNIT_NMOS[1], density, "vdsat"),
        "cascode_vdsat": at_density(nmos, CASCODE_LENGTH, density, "vdsat"),
    }


def margins(point, resistance):
    """Source and cascode drain margins over their saturation voltages, column at its bottom."""
    tail = point["source_gate"] + point["replica"] * resistance * point["scale"] - point["cascode_vgs"]
    return tail - point["source_vdsat"], COLUMN_BOTTOM - tail - point["cascode_vdsat"]


def replica_resistance(points):
    """The tt resistance that gives the largest least margin over every corner."""
    low, high = 1e3, 1e6
    for _ in range(80):
        middle = (low + high) / 2
        source = min(margins(point, middle)[0] for point in points)
        cascode = min(margins(point, middle)[1] for point in points)
        if source < cascode:
            low = middle
        else:
            high = middle
    return middle


def main():
    nmos, pmos = Table("ss_cold", "nmos"), Table("ss_cold", "pmos")

    unit = unit_current(nmos, CORE_RESISTANCE_TT * rppd_scale(corners.corner("ss_cold")))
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

    # load bias
    copy_width = UNIT_NMOS[0] / 2
    replica_width = UNIT_NMOS[0] * LOAD_DILUTION / REPLICA_FRACTION
    mirror = 2 * math.ceil(pmos.size(MIRROR_LENGTH, MIRROR_GM_ID, unit / REPLICA_FRACTION).width_um / 2)
    points = [load_point(name) for name in corners.corners()]
    resistance = replica_resistance(points)
    worst = min(min(margins(point, resistance)) for point in points)

    print(f"unit {unit * 1e6:.2f} uA at ss_cold, {units} units, {current * 1e6:.1f} uA, "
          f"follower gm/ID {GM_MARGIN * FOLLOWER_GM / current:.1f}")
    print(f"replica resistor {resistance / 1e3:.1f} kohm at tt, least load margin {worst * 1e3:.0f} mV "
          f"(table estimate)")
    load_width = units * UNIT_NMOS[0] * LOAD_DILUTION
    load_fingers = units * LOAD_DILUTION
    sizes.write(CIRCUIT, {
        "XMRS": {"w": 2 * math.ceil(select_width / 2), "l": SELECT_LENGTH, "ng": 2},
        "XMSF": {"w": 2 * math.ceil(follower.width_um / 2), "l": FOLLOWER_LENGTH, "ng": 2},
        "XMBS": {"w": copy_width, "l": UNIT_NMOS[1]},
        "XMBC": {"w": copy_width, "l": CASCODE_LENGTH},
        "XMBP": {"w": 2 * mirror, "l": MIRROR_LENGTH, "ng": 2},
        "XMBM": {"w": mirror, "l": MIRROR_LENGTH},
        "XRB": {"w": RESISTOR_WIDTH, "l": rppd_length(resistance)},
        "XCB": {"w": BYPASS_SIDE, "l": BYPASS_SIDE},
        "XMLC": {"w": replica_width, "l": CASCODE_LENGTH, "ng": 2},
        "XMLS": {"w": replica_width, "l": UNIT_NMOS[1], "ng": 2},
        "XMCS": {"w": load_width, "l": UNIT_NMOS[1], "ng": load_fingers},
        "XMCC": {"w": load_width, "l": CASCODE_LENGTH, "ng": load_fingers},
    })


if __name__ == "__main__":
    main()
