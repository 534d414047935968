#!/usr/bin/env python3
"""Sizes of the folded-cascode OTA from the gm/ID tables, written into circuits/ota.spice."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import sizes  # noqa: E402
from conversionchannel.gmid import Table  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "ota.spice"
CORNER = "ss_cold"

# unit current of the bias cell at ss_cold (10.3 uA at tt)
UNIT = 7.7e-6

# bias references: unit sources at l = 2 um, replica cascodes at l = 1 um
NMOS_UNIT = (8.0, 2.0)
PMOS_UNIT = (24.0, 2.0)
NMOS_REPLICA = (8.0, 1.0)
PMOS_REPLICA = (24.0, 1.0)

TAIL_UNITS = 6
FOLD_UNITS = 6.5
INPUT_LENGTH = 1.0
INPUT_GM_ID = 15.0
PMOS_CASCODE_LENGTH = 0.6
NMOS_CASCODE_LENGTH = 2.0
MIRROR_LENGTH = 3.0

# load capacitor, square cap_cmim at 1.5 fF/um2 and 40 aF/um of edge
LOAD_CAP = 1.1e-12


def vgs_at(table, length, density):
    curve = table.curve(length)
    order = numpy.argsort(curve["id_per_um"])
    return float(numpy.interp(density, curve["id_per_um"][order], curve["vgs"][order]))


def width_for_vgs(table, length, vgs, current):
    """Width that carries CURRENT at the same vgs as a reference device."""
    return current / table.current_density(length, vgs)


def square_mim(capacitance):
    side = (-0.16 + (0.16 ** 2 + 4 * 1.5 * capacitance * 1e15) ** 0.5) / 3.0
    return round(side, 2)


def fingers(width, most=20.0):
    count = max(1, int(numpy.ceil(width / most)))
    return count + count % 2 if count > 1 else 1


def compute():
    nmos, pmos = Table(CORNER, "nmos"), Table(CORNER, "pmos")
    branch = (FOLD_UNITS - TAIL_UNITS / 2) * UNIT
    half_tail = TAIL_UNITS / 2 * UNIT

    unit_vgs_n = vgs_at(nmos, NMOS_UNIT[1], UNIT / NMOS_UNIT[0])
    replica_vgs_n = vgs_at(nmos, NMOS_REPLICA[1], UNIT / NMOS_REPLICA[0])
    replica_vgs_p = vgs_at(pmos, PMOS_REPLICA[1], UNIT / PMOS_REPLICA[0])

    pair = nmos.size(INPUT_LENGTH, INPUT_GM_ID, half_tail)
    widths = {
        "pair": pair.width_um,
        "tail": TAIL_UNITS * NMOS_UNIT[0],
        "fold": FOLD_UNITS * PMOS_UNIT[0],
        "pcascode": width_for_vgs(pmos, PMOS_CASCODE_LENGTH, replica_vgs_p, branch),
        "ncascode": width_for_vgs(nmos, NMOS_CASCODE_LENGTH, replica_vgs_n, branch),
        "mirror": width_for_vgs(nmos, MIRROR_LENGTH, unit_vgs_n, branch),
    }
    widths = {key: round(value, 1) for key, value in widths.items()}
    device = {
        "XM1": ("pair", INPUT_LENGTH), "XM2": ("pair", INPUT_LENGTH),
        "XM3": ("tail", NMOS_UNIT[1]),
        "XM4": ("fold", PMOS_UNIT[1]), "XM5": ("fold", PMOS_UNIT[1]),
        "XM6": ("pcascode", PMOS_CASCODE_LENGTH), "XM7": ("pcascode", PMOS_CASCODE_LENGTH),
        "XM8": ("ncascode", NMOS_CASCODE_LENGTH), "XM9": ("ncascode", NMOS_CASCODE_LENGTH),
        "XM10": ("mirror", MIRROR_LENGTH), "XM11": ("mirror", MIRROR_LENGTH),
    }
    result = {name: {"w": widths[role], "l": length, "ng": fingers(widths[role])}
              for name, (role, length) in device.items()}
    side = square_mim(LOAD_CAP)
    result["XCc"] = {"w": side, "l": side}
    summary = {"gm_pair_us": pair.gm * 1e6, "tail_ua": 2 * half_tail * 1e6, "branch_ua": branch * 1e6}
    return result, summary


def main():
    result, summary = compute()
    for name, values in result.items():
        print(f"{name:5s} " + " ".join(f"{key}={value}" for key, value in values.items()))
    print(" ".join(f"{key}={value:.1f}" for key, value in summary.items()) + f" at {CORNER}")
    sizes.write(CIRCUIT, result)


if __name__ == "__main__":
    main()
