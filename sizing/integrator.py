#!/usr/bin/env python3
"""Unit capacitor and switch sizes of the integrator and the reference subtractor."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from conversionchannel import corners, spice, sizes  # noqa: E402

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
CORNER = "ss_cold"

# cap_cmim at typical: 1.5 fF/um2 and 40 aF/um of edge
UNIT_CAP = 400e-15
AREA_DENSITY = 1.5e-15
EDGE_DENSITY = 40e-18

# on-resistance of a transmission gate at 1.6 V, its worst level in use
LEVEL = 1.6
BOTTOM_OHMS = 400.0
TOP_OHMS = 1200.0
RESET_OHMS = 1200.0
LENGTH = 0.45


def unit_side():
    a, b, c = AREA_DENSITY * 1e15, 4 * EDGE_DENSITY * 1e15, -UNIT_CAP * 1e15
    return (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)


def gate_ohm_um():
    """On-resistance times width of an equal-width sg13_hv gate at LEVEL, from one operating point."""
    deck = f"""transmission gate at {LEVEL} V
{corners.header(CORNER)}
Vdd vdda 0 {{vdd}}
Vs s 0 {LEVEL}
Vd d s 1m
XN d vdda s 0 sg13_hv_nmos w=10u l={LENGTH}u
XP d 0 s vdda sg13_hv_pmos w=10u l={LENGTH}u
.control
op
let ohms = 1m/(-i(vd))
echo "ohms = $&ohms"
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log, _ = spice.run(deck, folder, "gate")
    return spice.values(log)["ohms"] * 10.0


def compute():
    side = round(unit_side(), 2)
    ohm_um = gate_ohm_um()
    bottom = round(ohm_um / BOTTOM_OHMS)
    top = round(ohm_um / TOP_OHMS)
    reset = round(ohm_um / RESET_OHMS)

    def gate(width):
        return {"w": float(width), "l": LENGTH, "ng": 2 if width > 10 else 1}

    integrator = {f"XCI{index}": {"w": side, "l": side} for index in range(1, 9)}
    integrator["XCS"] = {"w": side, "l": side}
    integrator.update({name: gate(bottom) for name in ("XMSCN", "XMSCP", "XMSRN", "XMSRP")})
    integrator.update({name: gate(top) for name in ("XMTCN", "XMTCP", "XMTSN", "XMTSP")})
    integrator.update({name: gate(reset) for name in ("XMIRN", "XMIRP")})
    refsub = {"XCR": {"w": side, "l": side}}
    refsub.update({name: gate(bottom) for name in ("XMRPN", "XMRPP", "XMRNN", "XMRNP")})
    refsub.update({name: gate(top) for name in ("XMTCN", "XMTCP", "XMTSN", "XMTSP")})
    summary = f"unit {side} um, gate {ohm_um:.0f} ohm um at {LEVEL} V {CORNER}, widths {bottom} {top} {reset} um"
    return integrator, refsub, summary


def main():
    integrator, refsub, summary = compute()
    print(summary)
    sizes.write(CIRCUITS / "integrator.spice", integrator)
    sizes.write(CIRCUITS / "refsub.spice", refsub)


if __name__ == "__main__":
    main()
