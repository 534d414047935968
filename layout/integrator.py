#!/usr/bin/env python3
"""Layout of the integrator and its OTA, drawn with gdstk."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# layers of the kit, drawing and pin
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, MIM, VMIM = (125, 0), (36, 0), (129, 0)
PIN_TYPE = 2

# switch and capacitor sizes, from the schematics
UNIT = 16.3
CC_SIDE = 27.0
SWITCH_L = 0.45

# width of the OTA's rows and ties
WIDTH = 63.0


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, level, text, x, y):
    layer = METAL[level][0]
    rect(cell, (layer, PIN_TYPE), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=PIN_TYPE))


def via(cell, level, x, y):
    """Via from metal level to level + 1, with 0.4 um pads on both metals."""
    rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        rect(cell, METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, level, x0, y0, x1, y1, width=0.3):
    """Straight wire, extended by half its width at both ends."""
    half = width / 2
    rect(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


class Block:
    """Devices of one cell with the access points of their nets."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = []    # (net, x0, x1, y) on Metal2
        self.verticals = []  # (net, x, y0, y1) on Metal3
        self.dummies = []   # (net, x, y) of the gate contacts of dummy fingers

    def mos(self, x0, y0, width, length, sequence, heads=None):
        """Fingers in one diffusion: sequence alternates source/drain nets and gate nets.

        A gate named ~NET is a dummy finger whose gate is tied to NET.
        """
        cell = self.cell
        fingers = (len(sequence) - 1) // 2
        pitch = 0.38 + length
        rect(cell, ACTIV, x0, y0, x0 + fingers * pitch + 0.3, y0 + width)
        contacts = int((width - 0.3) / 0.34 + 1e-6) + 1
        first = snap(y0 + (width - (contacts - 1) * 0.34 - 0.16) / 2)
        stripes, gates = [], []
        for index in range(fingers + 1):
            x = x0 + 0.15 + index * pitch
            for k in range(contacts):
                rect(cell, CONT, x - 0.08, first + k * 0.34, x + 0.08, first + k * 0.34 + 0.16)
            rect(cell, METAL[1], x - 0.13, y0, x + 0.13, y0 + width)
            stripes.append((sequence[2 * index], x))
        for index in range(fingers):
            left = x0 + 0.34 + index * pitch
            x = left + length / 2
            side = heads[index] if heads else "b"
            if side == "b":
                rect(cell, GATPOLY, left, y0 - 0.52, left + length, y0 + width + 0.18)
                yc = y0 - 0.37
            else:
                rect(cell, GATPOLY, left, y0 - 0.18, left + length, y0 + width + 0.52)
                yc = y0 + width + 0.37
            rect(cell, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            name = sequence[2 * index + 1]
            if name.startswith("~"):
                self.dummies.append((name[1:], x, yc))
            else:
                gates.append((name, x, side, yc))
        return stripes, gates

    def tie_dummies(self, y):
        """Metal1 from each dummy gate not yet tied to the tap whose centre line is at y."""
        for net, x, yc in self.dummies:
            rect(self.cell, METAL[1], x - 0.25, yc - 0.13, x + 0.25, yc + 0.13)
            rect(self.cell, METAL[1], x - 0.15, min(yc, y), x + 0.15, max(yc, y))
        self.dummies = []

    def straps(self, gates, left=None):
        """Metal1 strap for each gate net and side, optionally reaching left; returns {net: (x0, x1, y)}."""
        found = {}
        for net, x, side, yc in gates:
            x0, x1, _ = found.get((net, side), (x, x, yc))
            found[(net, side)] = (min(x0, x), max(x1, x), yc)
        result = {}
        for (net, side), (x0, x1, yc) in found.items():
            for other, x, other_side, _ in gates:
                assert other == net or other_side != side or not x0 - 0.5 < x < x1 + 0.5, (net, other)
            if left is not None:
                x0 = left + 0.25
            rect(self.cell, METAL[1], x0 - 0.25, yc - 0.13, x1 + 0.25, yc + 0.13)
            result[net] = (x0, x1, yc)
        return result

    def sd_tracks(self, stripes, y0, width, order, left=None):
        """One Metal2 track for each source/drain net, over the diffusion, from left on."""
        low, high = y0 + 0.6, y0 + width - 0.6
        step = (high - low) / max(len(order) - 1, 1)
        result = {}
        for index, net in enumerate(order):
            y = low + index * step if len(order) > 1 else (low + high) / 2
            xs = [x for name, x in stripes if name == net]
            assert xs, net
            x0 = min(xs) - 0.25 if left is None else left
            x1 = max(xs) + 0.25
            rect(self.cell, METAL[2], x0, y - 0.15, x1, y + 0.15)
            for x in xs:
                rect(self.cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            result[net] = (x0, x1, y)
            self.tracks.append((net, x0, x1, y))
        return result

    def tap(self, x0, x1, y0, net, ntype):
        """Substrate or well tie, 1 um of diffusion with a Metal2 track on it."""
        cell = self.cell
        rect(cell, ACTIV, x0, y0, x1, y0 + 1.0)
        if not ntype:
            rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 1.1)
        count = int((x1 - x0 - 0.3) / 0.34 + 1e-6) + 1
        start = snap(x0 + (x1 - x0 - (count - 1) * 0.34 - 0.16) / 2)
        for k in range(count):
            rect(cell, CONT, start + k * 0.34, y0 + 0.42, start + k * 0.34 + 0.16, y0 + 0.58)
        rect(cell, METAL[1], x0 + 0.05, y0 + 0.29, x1 - 0.05, y0 + 0.71)
        rect(cell, METAL[2], x0 + 0.05, y0 + 0.35, x1 - 0.05, y0 + 0.65)
        x = x0 + 0.4
        while x < x1 - 0.4:
            rect(cell, VIA[1], x - 0.095, y0 + 0.405, x + 0.095, y0 + 0.595)
            x += 2.0
        self.tracks.append((net, x0 + 0.05, x1 - 0.05, y0 + 0.5))

    def gate_drop(self, net, x, strap_y):
        """Via from a gate strap up to Metal3 at x."""
        rect(self.cell, VIA[1], x - 0.095, strap_y - 0.095, x + 0.095, strap_y + 0.095)
        rect(self.cell, METAL[2], x - 0.15, strap_y - 0.25, x + 0.15, strap_y + 0.25)
        rect(self.cell, VIA[2], x - 0.095, strap_y - 0.095, x + 0.095, strap_y + 0.095)
        self.tracks.append((net, x - 0.15, x + 0.15, strap_y))

    def vertical(self, net, x, y0, y1):
        """Metal3 line at x joining every Metal2 track of net that it crosses, from y0 to y1."""
        low, high = min(y0, y1), max(y0, y1)
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        for name, t0, t1, y in self.tracks:
            if t0 + 0.1 <= x <= t1 - 0.1 and low - 1e-6 <= y <= high + 1e-6:
                if name == net:
                    rect(self.cell, VIA[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, METAL[3], x - 0.15, low - 0.2, x + 0.15, high + 0.2)
        self.verticals.append((net, x, low - 0.2, high + 0.2))

    def check_verticals(self):
        for i, (net, x, y0, y1) in enumerate(self.verticals):
            for other, ox, oy0, oy1 in self.verticals[i + 1:]:
                if other != net and abs(x - ox) < 0.6 - 1e-6 and oy0 < y1 + 0.3 and y0 < oy1 + 0.3:
                    raise ValueError(f"Metal3 of {net} and {other} too close at x = {x:.2f}, {ox:.2f}")


def mim(cell, x0, y0, side):
    """cap_cmim as the kit's cell draws it, lower left corner of the MIM at (x0, y0)."""
    count = int((side - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = snap((side - (count * 1.26 - 0.84 + 0.72)) / 2)
    rect(cell, MIM, x0, y0, x0 + side, y0 + side)
    rect(cell, METAL[5], x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    first = 0.36 + offset
    for i in range(count):
        for j in range(count):
            vx, vy = x0 + first + i * 1.26, y0 + first + j * 1.26
            rect(cell, VMIM, vx, vy, vx + 0.42, vy + 0.42)
    top = first - 0.42
    end = first + (count - 1) * 1.26 + 0.42 + 0.42
    rect(cell, METAL[6], x0 + top, y0 + top, x0 + end, y0 + end)


def mim_taps(block, y0, top_net, bottom_net, top_x, bottom_x):
    """Top and bottom plate tabs at the lower edge of a MIM, brought down to Metal3."""
    cell = block.cell
    # top plate: TopMetal1 tab to a TopVia1 clear of the bottom plate
    rect(cell, METAL[6], top_x - 0.82, y0 - 1.94, top_x + 0.82, y0 + 0.5)
    yv = y0 - 1.31
    rect(cell, TOPVIA1, top_x - 0.21, yv - 0.21, top_x + 0.21, yv + 0.21)
    rect(cell, METAL[5], top_x - 0.31, yv - 0.31, top_x + 0.31, yv + 0.31)
    rect(cell, VIA[4], top_x - 0.095, yv - 0.095, top_x + 0.095, yv + 0.095)
    rect(cell, METAL[4], top_x - 0.2, yv - 0.2, top_x + 0.2, yv + 0.2)
    rect(cell, VIA[3], top_x - 0.095, yv - 0.095, top_x + 0.095, yv + 0.095)
    rect(cell, METAL[3], top_x - 0.15, yv - 0.2, top_x + 0.15, yv + 0.2)
    # bottom plate: Metal5 tab
    rect(cell, METAL[5], bottom_x - 0.3, y0 - 1.62, bottom_x + 0.3, y0 - 0.5)
    rect(cell, VIA[4], bottom_x - 0.095, yv - 0.095, bottom_x + 0.095, yv + 0.095)
    rect(cell, METAL[4], bottom_x - 0.2, yv - 0.2, bottom_x + 0.2, yv + 0.2)
    rect(cell, VIA[3], bottom_x - 0.095, yv - 0.095, bottom_x + 0.095, yv + 0.095)
    rect(cell, METAL[3], bottom_x - 0.15, yv - 0.2, bottom_x + 0.15, yv + 0.2)
    return [(top_net, top_x, yv), (bottom_net, bottom_x, yv)]


def cascode_row(block, y, width, length, gate, left, right):
    """Cascodes of both sides as A|BB|A on one gate strap; LEFT and RIGHT are their sources."""
    step = length + 0.38
    s1, g1 = block.mos(0.8, y, width, length, ["mirror", gate, left, gate, "mirror"])
    s2, g2 = block.mos(0.8 + 2 * step + 0.3 + 1.0, y, width, length,
                       ["out", gate, right, gate, "out", gate, right, gate, "out"])
    s3, g3 = block.mos(0.8 + 6 * step + 0.6 + 2.0, y, width, length, ["mirror", gate, left, gate, "mirror"])
    block.sd_tracks(s1 + s2 + s3, y, width, ["mirror", left, right, "out"], 0.75)
    return block.straps(g1 + g2 + g3)[gate]


def ota_cell():
    """Folded-cascode OTA: nmos rows below, pmos rows above, Cc to the right."""
    cell = gdstk.Cell("ota")
    block = Block(cell)
    gate = {"mirror": "mirror", "ncascode": "vbnc", "tail": "vbn", "pcascode": "vbpc", "source": "vbp"}

    # nmos mirror M10/M11, common-centroid in pairs of fingers, a dummy at each end
    y = 2.5
    block.tap(0, WIDTH, y - 2.4, "vss", False)
    seq = ["vss", "~vss"]
    for drain in ("na", "nb", "nb", "na"):
        seq += ["vss", gate["mirror"], drain, gate["mirror"]]
    seq += ["vss", "~vss", "vss"]
    stripes, gates = block.mos(0.8, y, 10.05, 3.0, seq, ["t"] + ["b"] * 16 + ["t"])
    block.sd_tracks(stripes, y, 10.05, ["vss", "na", "nb"], 0.75)
    mirror_strap = block.straps(gates, 0.75)[gate["mirror"]]
    row1 = (y, y + 10.05)

    # nmos cascodes M8/M9
    y = row1[1] + 3.4
    block.tap(0, WIDTH, y - 2.4, "vss", False)
    block.tie_dummies(y - 1.9)
    ncascode_strap = cascode_row(block, y, 11.675, 2.0, gate["ncascode"], "na", "nb")
    row2 = (y, y + 11.675)

    # input pair M1/M2 (ABBA, half-width fingers, a dummy at each end) and tail M3
    y = row2[1] + 3.4
    block.tap(0, WIDTH, y - 2.4, "vss", False)
    # The dummies stand apart, since a finger between tail nodes would be a device of its own.
    d1, _ = block.mos(0.8, y, 8.8, 1.0, ["vss", "~vss", "vss"])
    seq, heads = [], []
    for pair, drain in (("inp", "fa"), ("inn", "fb"), ("inn", "fb"), ("inp", "fa")):
        seq += ["tail", pair, drain, pair]
        heads += ["b" if pair == "inp" else "t"] * 2
    s1, g1 = block.mos(3.08, y, 8.8, 1.0, seq + ["tail"], heads)
    d2, _ = block.mos(3.08 + 8 * 1.38 + 0.3 + 0.6, y, 8.8, 1.0, ["vss", "~vss", "vss"])
    block.tie_dummies(y - 1.9)
    s2, g2 = block.mos(3.08 + 9 * 1.38 + 0.6 + 0.6 + 1.5, y, 12.0, 2.0,
                       ["vss", gate["tail"], "tail", gate["tail"], "vss", gate["tail"], "tail", gate["tail"], "vss"])
    block.sd_tracks(d1 + s1 + d2 + s2, y, 8.8, ["tail", "fa", "fb", "vss"], 0.75)
    pair_straps = block.straps(g1 + g2)
    row3 = (y, y + 12.0)

    # pmos cascodes M6/M7
    y = row3[1] + 6.0
    block.tap(0, WIDTH, y - 2.6, "vdda", True)
    pcascode_strap = cascode_row(block, y, 10.175, 0.6, gate["pcascode"], "fa", "fb")
    row4 = (y, y + 10.175)

    # fold sources M4/M5, a dummy at each end
    y = row4[1] + 3.6
    block.tap(0, WIDTH, y - 2.6, "vdda", True)
    seq = ["vdda", "~vdda"]
    for drain in ("fa", "fb", "fb", "fa", "fa", "fb", "fb", "fa"):
        seq += ["vdda", gate["source"], drain, gate["source"]]
    seq += ["vdda", "~vdda", "vdda"]
    stripes, gates = block.mos(0.8, y, 19.5, 2.0, seq, ["t"] + ["b"] * 16 + ["t"])
    block.sd_tracks(stripes, y, 19.5, ["vdda", "fa", "fb"], 0.75)
    source_strap = block.straps(gates)[gate["source"]]
    row5 = (y, y + 19.5)
    block.tap(0, WIDTH, row5[1] + 1.6, "vdda", True)
    block.tie_dummies(row5[1] + 2.1)
    top = row5[1] + 4.2

    # implants, wells and thick oxide
    rect(cell, TGO, -1.0, -1.0, WIDTH + 1.0, row3[1] + 1.5)
    well = (-1.0, row4[0] - 3.6, WIDTH + 1.0, row5[1] + 3.4)
    rect(cell, NWELL, *well)
    rect(cell, TGO, *well)
    rect(cell, PSD, 0.5, row4[0] - 0.8, 12.0, row4[1] + 0.4)
    rect(cell, PSD, 0.5, row5[0] - 0.8, 45.0, row5[1] + 0.8)

    # Cc, top plate on out
    cc_x, cc_y = 36.0, 3.0
    plates = mim_taps(block, cc_y + 3.0, "out", "vss", cc_x + 3.0, cc_x + 8.0)
    mim(cell, cc_x, cc_y + 3.0, CC_SIDE)

    # Metal3 columns, one for each net, at the left where every row reaches
    columns = ["vss", "na", "nb", "mirror", "vbnc", "out", "fa", "fb", "inp", "inn", "vbn",
               "vbpc", "vdda", "vbp"]
    xs = {net: 1.2 + 0.6 * index for index, net in enumerate(columns)}
    for key, strap in (("mirror", mirror_strap), ("ncascode", ncascode_strap), ("pcascode", pcascode_strap),
                       ("source", source_strap)):
        block.gate_drop(gate[key], xs[gate[key]], strap[2])
    block.gate_drop("inp", xs["inp"], pair_straps["inp"][2])
    block.gate_drop("inn", xs["inn"], pair_straps["inn"][2])
    tail_x, _, tail_y = pair_straps[gate["tail"]]
    block.gate_drop(gate["tail"], tail_x, tail_y)
    ports = {"vss", "out", "inp", "inn", "vbn", "vbnc", "vbp", "vbpc", "vdda"}
    spans = {}
    for name, t0, t1, ty in block.tracks:
        low, high = spans.get(name, (ty, ty))
        spans[name] = (min(low, ty), max(high, ty))
    for net in columns:
        low, high = spans.get(net, (top - 1.0, top))
        block.vertical(net, xs[net], low, top if net in ports else high)

    # the tail's gates are out of reach of the columns, so they join theirs on Metal4
    jog = row3[1] + 1.0
    block.vertical(gate["tail"], tail_x, tail_y, jog)
    wire(cell, 4, tail_x, jog, xs[gate["tail"]], jog, 0.4)
    via(cell, 3, tail_x, jog)
    via(cell, 3, xs[gate["tail"]], jog)

    # Cc plates to out and vss on Metal4 under the capacitor
    for net, x, yv in plates:
        level = row1[0] + 1.5 if net == "vss" else spans["out"][0]
        block.vertical(net, x, yv, level)
        via(cell, 3, x, level)
        wire(cell, 4, xs[net], level, x, level, 0.4)
        via(cell, 3, xs[net], level)
    block.check_verticals()

    for net in ports:
        label(cell, 3, net, xs[net], top)
    return cell, xs, top


def switch_block(block, x0, base, ntype):
    """Transmission-gate halves of the integrator and the reference subtractor, one row."""
    cell = block.cell
    suffix = "b" if ntype else ""
    y = base + 3.0
    segments = [
        (6.0, ["col", "scol", "bottom", "scol", "col"]),
        (6.0, ["vrefp", "sref", "bottom", "sref", "vrefp"]),
        (6.0, ["vrefp", "rrefp", "xref_bottom", "rrefp", "vrefp"]),
        (6.0, ["vrefn", "rrefn", "xref_bottom", "rrefn", "vrefn"]),
        (4.0, ["vcm", "stcm", "top", "stsum", "sum", "rtsum", "xref_top", "rtcm", "vcm"]),
        (4.0, ["sum", "ir", "vint"]),
    ]
    x = x0
    ups, downs = [], []
    for width, sequence in segments:
        sequence = [name + suffix if index % 2 else name for index, name in enumerate(sequence)]
        stripes, gates = block.mos(x, y, width, SWITCH_L, sequence)
        order = list(dict.fromkeys(name for name, _ in stripes))
        tracks = block.sd_tracks(stripes, y, width, order)
        straps = block.straps(gates)
        used = []
        for net in order:
            xs = [sx for name, sx in stripes if name == net]
            pick = next(sx for sx in xs if all(abs(sx - u) > 0.7 for u in used))
            used.append(pick)
            ups.append((net, pick, tracks[net][2]))
        for net, (g0, g1, gy) in straps.items():
            block.gate_drop(net, g0, gy)
            downs.append((net, g0, gy))
        x += (len(sequence) - 1) // 2 * (0.38 + SWITCH_L) + 0.3 + 1.5
    width = x - x0
    block.tap(x0, x0 + width, base + 0.2, "vdda" if ntype else "vss", ntype)
    ups.append(("vdda" if ntype else "vss", x0 + width - 0.6, base + 0.7))
    if ntype:
        rect(cell, NWELL, x0 - 1.0, base - 0.6, x0 + width + 1.0, y + 6.0 + 1.4)
        rect(cell, TGO, x0 - 1.0, base - 0.6, x0 + width + 1.0, y + 6.0 + 1.4)
        rect(cell, PSD, x0 - 0.3, y - 0.8, x0 + width + 0.3, y + 6.0 + 0.4)
    else:
        rect(cell, TGO, x0 - 1.0, base - 0.6, x0 + width + 1.0, y + 6.0 + 1.4)
    return ups, downs, x0 + width


def integrator_cell(ota):
    """OTA, switches and the capacitor row, joined by a Metal4 bus."""
    cell = gdstk.Cell("integrator")
    block = Block(cell)
    ota_layout, columns, ota_top = ota
    cell.add(gdstk.Reference(ota_layout, (0, 0)))

    # switches, just under the bus to keep the summing node short
    base = ota_top - 10.4
    n_ups, n_downs, n_end = switch_block(block, WIDTH + 6.0, base, False)
    p_ups, p_downs, _ = switch_block(block, n_end + 4.0, base, True)
    switch_top = base + 3.0 + 6.0 + 1.4

    # bus
    nets = ["vint", "vss", "sum", "vdda", "vcm", "top", "bottom", "xref_top", "xref_bottom",
            "vrefp", "vrefn", "col"]
    bus_low = max(ota_top, switch_top) + 1.2
    rows = {net: bus_low + 1.1 * index for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    # OTA ports onto the bus
    ota_nets = {"vss": "vss", "vdda": "vdda", "out": "vint", "inn": "sum", "inp": "vcm"}
    for port, net in ota_nets.items():
        x = columns[port]
        rect(cell, METAL[3], x - 0.15, ota_top - 0.2, x + 0.15, rows[net] + 0.2)
        block.verticals.append((net, x, ota_top - 0.2, rows[net] + 0.2))
        via(cell, 3, x, rows[net])
        reach[net].append(x)

    # switch nets onto the bus, switch gates down to the lower edge
    for net, x, y in n_ups + p_ups:
        block.vertical(net, x, y, rows[net])
        via(cell, 3, x, rows[net])
        reach[net].append(x)
    for net, x, y in n_downs + p_downs:
        block.vertical(net, x, y, base - 1.0)

    # capacitor row: dummy, Ci x 4, Cs, Cr, Ci x 4, dummy
    order = ["dummy"] + ["ci"] * 4 + ["cs", "cr"] + ["ci"] * 4 + ["dummy"]
    plates = {"dummy": ("vss", "vss"), "ci": ("sum", "vint"), "cs": ("top", "bottom"),
              "cr": ("xref_top", "xref_bottom")}
    cap_y = rows[nets[-1]] + 3.0
    taken = [x for _, x, _, _ in block.verticals]
    for index, kind in enumerate(order):
        x0 = 1.0 + index * (UNIT + 3.0)
        mim(cell, x0, cap_y, UNIT)
        free = [x0 + 1.5 + 0.3 * k for k in range(int((UNIT - 3.0) / 0.3))]
        free = [x for x in free if all(abs(x - t) > 1.0 for t in taken)]
        top_x = free[0]
        bottom_x = next(x for x in free if x > top_x + 2.2)
        top_net, bottom_net = plates[kind]
        for net, x, yv in mim_taps(block, cap_y, top_net, bottom_net, top_x, bottom_x):
            block.vertical(net, x, yv, rows[net])
            via(cell, 3, x, rows[net])
            reach[net].append(x)
            taken.append(x)

    # bus tracks
    for net, xs in reach.items():
        wire(cell, 4, min(xs), rows[net], max(xs), rows[net], 0.5)
    block.check_verticals()

    # ports
    for net in ("vdda", "vss", "vcm", "vrefp", "vrefn", "col", "vint"):
        label(cell, 4, net, min(reach[net]), rows[net])
    for port in ("vbn", "vbnc", "vbp", "vbpc"):
        x = columns[port]
        rect(cell, METAL[3], x - 0.15, ota_top - 0.6, x + 0.15, ota_top + 0.2)
        label(cell, 3, port, x, ota_top - 0.2)
    for net, x, y in n_downs + p_downs:
        label(cell, 3, net, x, base - 1.0)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    ota = ota_cell()
    library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
    library.add(ota[0])
    library.write_gds(out / "ota.gds")

    library = gdstk.Library("integrator", unit=1e-6, precision=1e-9)
    library.add(integrator_cell(ota), ota[0])
    library.write_gds(out / "integrator.gds")


if __name__ == "__main__":
    main()
