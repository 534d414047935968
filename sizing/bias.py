#!/usr/bin/env python3
"""Sizes of the constant-gm bias, from the tt gm/ID tables."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import sizes  # noqa: E402
from conversionchannel.gmid import Table  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "bias.spice"

UNIT_CURRENT = 10e-6
UNIT_NMOS = (8.0, 2.0)
UNIT_PMOS = (24.0, 2.0)
CASCODE_LENGTH = 1.0
RATIO = 4
MARGIN = 0.1

# MN2's source sits about 0.11 V above vss, which raises its threshold by 27 mV
# (tt operating point of the core); the tables are taken at vsb = 0.
BODY_SHIFT = 0.027

# rppd at tt: sheet resistance, end resistance and width offset of the kit model
SHEET = 260.0
END = 35e-6
WIDTH_OFFSET = 0.006
RESISTOR_WIDTH = 1.0


def rppd_length(resistance):
    body = resistance - 2 * END / (RESISTOR_WIDTH * 1e-6)
    return round(body / SHEET * (RESISTOR_WIDTH + WIDTH_OFFSET), 1)


def unit_gm_id(table, unit):
    width, length = unit
    curve = table.curve(length)
    order = numpy.argsort(curve["id_per_um"])
    return float(numpy.interp(numpy.log(UNIT_CURRENT / width), numpy.log(curve["id_per_um"][order]),
                              curve["gm_id"][order]))


def main():
    nmos, pmos = Table("tt", "nmos"), Table("tt", "pmos")
    branch = UNIT_CURRENT / 2
    width_n = UNIT_NMOS[0] / 2
    width_p = UNIT_PMOS[0] / 2
    density = UNIT_CURRENT / UNIT_NMOS[0]

    # core resistor from the gate-voltage difference of MN1 and MN2
    difference = nmos.vgs_at(UNIT_NMOS[1], density) - nmos.vgs_at(UNIT_NMOS[1], density / RATIO) - BODY_SHIFT
    core = difference / branch

    # Cascode gates put each unit drain MARGIN beyond 2/(gm/ID); that estimate reads about
    # 40 mV above the model's own vdsat, so the drains sit about 0.15 V clear.
    gm_id_n = unit_gm_id(nmos, UNIT_NMOS)
    gm_id_p = unit_gm_id(pmos, UNIT_PMOS)
    drop_n = 2 / gm_id_n + MARGIN
    drop_p = 2 / gm_id_p + MARGIN

    result = {
        "XMN1": {"w": width_n, "l": UNIT_NMOS[1]},
        "XMN2": {"w": RATIO * width_n, "l": UNIT_NMOS[1], "ng": RATIO},
        "XR1": {"w": RESISTOR_WIDTH, "l": rppd_length(core)},
        "XMP1": {"w": width_p, "l": UNIT_PMOS[1]},
        "XMP2": {"w": width_p, "l": UNIT_PMOS[1]},
        "XMP3": {"w": width_p, "l": UNIT_PMOS[1]},
        "XMN3": {"w": width_n, "l": CASCODE_LENGTH},
        "XR2": {"w": RESISTOR_WIDTH, "l": rppd_length(drop_n / branch)},
        "XMN4": {"w": width_n, "l": UNIT_NMOS[1]},
        "XMP4": {"w": width_p, "l": CASCODE_LENGTH},
        "XR3": {"w": RESISTOR_WIDTH, "l": rppd_length(drop_p / branch)},
    }
    print(f"core {core / 1e3:.1f} kohm, unit drains {drop_n:.3f} V and {drop_p:.3f} V")
    sizes.write(CIRCUIT, result)


if __name__ == "__main__":
    main()
