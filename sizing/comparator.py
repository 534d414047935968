#!/usr/bin/env python3
"""Sizes of the comparator from the ss_cold gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import sizes  # noqa: E402
from conversionchannel.gmid import Table  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "comparator.spice"

# unit current of the bias at ss_cold, from its startup bench
UNIT = 7.3e-6
UNIT_NMOS = 8.0
UNIT_PMOS = 24.0

# first stage
FIRST_GM_ID = 15.0
FIRST_LOAD_GM_ID = 5.0
BLEED_SHARE = 2 / 3

# second stage and its noise pole
SECOND_GM_ID = 10.0
SECOND_LOAD_GM_ID = 4.0
POLE = 40e6
PARASITIC = 20e-15
MIM_PER_UM2 = 1.5e-15

# latch: peak current of the regenerating pair at ss_cold
LATCH_LENGTH = 0.45
LATCH_CURRENT = 20e-6
LATCH_GM_ID = 6.0

KT4_HOT = 4 * 1.380649e-23 * 358.15


def snap(value, step=0.5):
    return max(step, round(value / step) * step)


def main():
    nmos = Table("ss_cold", "nmos")
    pmos = Table("ss_cold", "pmos")

    first = nmos.size(1.0, FIRST_GM_ID, UNIT)
    first_load = pmos.size(1.0, FIRST_LOAD_GM_ID, (1 - BLEED_SHARE) * UNIT)
    bleed = pmos.size(2.0, 6.0, BLEED_SHARE * UNIT)
    first_gain = first.gm / (first_load.gm + first.gds + first_load.gds + bleed.gds)

    second = nmos.size(1.0, SECOND_GM_ID, UNIT / 2)
    second_load = pmos.size(1.0, SECOND_LOAD_GM_ID, UNIT / 2)
    second_gain = second.gm / (second_load.gm + second.gds + second_load.gds)
    node = second_load.gm / (2 * math.pi * POLE)
    mim_side = snap(math.sqrt(max(node - PARASITIC, 0.0) / MIM_PER_UM2))

    # thermal noise of the first stage, referred to its input, over the second stage's pole
    density = 2 * KT4_HOT / first.gm * (1 + (first_load.gm + bleed.gm) / first.gm)
    noise = math.sqrt(density * math.pi / 2 * POLE)

    cross_n = nmos.size(LATCH_LENGTH, LATCH_GM_ID, LATCH_CURRENT)
    cross_p = pmos.size(LATCH_LENGTH, LATCH_GM_ID, LATCH_CURRENT)
    cross_nw = snap(cross_n.width_um)
    cross_pw = snap(cross_p.width_um)

    print(f"preamp gain {first_gain:.1f} x {second_gain:.1f}, pole {POLE / 1e6:.0f} MHz "
          f"on {mim_side} um caps, input noise about {noise * 1e6:.0f} uV rms at 85 C")

    unit_first = snap(first.width_um)
    unit_second = snap(second.width_um)
    chosen = {
        "XMT1": {"w": 2 * UNIT_NMOS, "l": 2.0},
        "XM1": {"w": unit_first, "l": 1.0},
        "XM2": {"w": unit_first, "l": 1.0},
        "XM3": {"w": UNIT_PMOS * BLEED_SHARE, "l": 2.0},
        "XM4": {"w": UNIT_PMOS * BLEED_SHARE, "l": 2.0},
        "XM5": {"w": snap(first_load.width_um), "l": 1.0},
        "XM6": {"w": snap(first_load.width_um), "l": 1.0},
        "XMT2": {"w": UNIT_NMOS, "l": 2.0},
        "XM7": {"w": unit_second, "l": 1.0},
        "XM8": {"w": unit_second, "l": 1.0},
        "XM9": {"w": snap(second_load.width_um), "l": 1.0},
        "XM10": {"w": snap(second_load.width_um), "l": 1.0},
        "XCN": {"w": mim_side, "l": mim_side},
        "XCP": {"w": mim_side, "l": mim_side},
        "XL1": {"w": 2 * cross_nw, "l": LATCH_LENGTH},
        "XL2": {"w": 2 * cross_nw, "l": LATCH_LENGTH},
        "XL3": {"w": 2 * cross_nw, "l": LATCH_LENGTH},
        "XL4": {"w": cross_nw, "l": LATCH_LENGTH},
        "XL5": {"w": cross_nw, "l": LATCH_LENGTH},
        "XL6": {"w": cross_pw, "l": LATCH_LENGTH},
        "XL7": {"w": cross_pw, "l": LATCH_LENGTH},
    }
    sizes.write(CIRCUIT, chosen)


if __name__ == "__main__":
    main()
