"""Corners of the locked limits and the model lines that select them."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "conversionchannel.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corners():
    """{name: corner} in the order of the limits file."""
    data = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in data["corner"]:
        params = entry.get("params", {})
        found[entry["name"]] = {
            "name": entry["name"],
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "vddd": float(params["vddd"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
            "hbt": entry.get("hbt", "typ"),
        }
    return found


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; the limits give {', '.join(table)}")
    return table[name]


def header(name):
    """Model and condition lines for one corner, in the form of the sign-off header."""
    entry = corner(name)
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = entry["process"]
    # The kit has diode corners for ss and ff only; the skewed corners take typical diodes.
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{entry['res']}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{entry['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
        f".param vddd={entry['vddd']:g}",
        "",
    ])


def stdcells():
    """The kit's standard cells, for the buffers between the sequencer and the level shifters."""
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def model_lines(name, cells):
    """Models and cells of a command bench's deck: signoff's header and netlist when it runs the bench,
    otherwise the corner's models and the schematics of CELLS."""
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_header and signoff_netlist:
        return f".include {signoff_header}\n.include {signoff_netlist}\n"
    return header(name) + "\n".join(f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in cells) + "\n"
