"""Look-ups in the gm/ID tables that sizing/gmid.py writes."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy

from .corners import ROOT

TABLES = ROOT / "build" / "gmid"


@dataclass
class Point:
    width_um: float
    vgs: float
    gm: float
    gds: float
    vth: float
    cgg: float


class Table:
    def __init__(self, corner, device, folder=TABLES):
        path = Path(folder) / f"{corner}_{device}.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
        with open(path) as handle:
            self.rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
        if not self.rows:
            raise ValueError(f"{path} holds no points")
        self.lengths = sorted({row["l_um"] for row in self.rows})

    def curve(self, length):
        if length not in self.lengths:
            raise ValueError(f"no table at l = {length} um; the tables hold {self.lengths}")
        rows = [row for row in self.rows if row["l_um"] == length]
        return {key: numpy.array([row[key] for row in rows]) for key in rows[0]}

    def size(self, length, gm_id, current):
        """Width and operating point of a device at this length carrying CURRENT at GM_ID (strong to weak)."""
        curve = self.curve(length)
        order = numpy.argsort(curve["gm_id"])
        ratio = curve["gm_id"][order]
        if not ratio[0] <= gm_id <= ratio[-1]:
            raise ValueError(f"gm/ID {gm_id} lies outside {ratio[0]:.2f} to {ratio[-1]:.2f} at l = {length} um")

        def at(key):
            return float(numpy.interp(gm_id, ratio, curve[key][order]))

        width = current / at("id_per_um")
        return Point(width, at("vgs"), gm_id * current, at("gds_id") * current, at("vth"), at("cgg_per_um") * width)

    def vgs_at(self, length, density):
        """Gate voltage that gives DENSITY (A/um) at this length, interpolated on a log scale."""
        curve = self.curve(length)
        order = numpy.argsort(curve["id_per_um"])
        return float(numpy.interp(numpy.log(density), numpy.log(curve["id_per_um"][order]), curve["vgs"][order]))

    def current_density(self, length, vgs):
        curve = self.curve(length)
        return float(numpy.interp(vgs, curve["vgs"], curve["id_per_um"]))
