#!/usr/bin/env python3
"""Layout of si_integrator on SG13G2, written to build/gds/si_integrator.gds."""

import argparse
import datetime
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_FOLDER = os.path.join(ROOT, "build", "gds", "kit")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL_TYPE = 25

# pin shapes, text and the bulk marker the PCells leave on MOS devices are not ours to keep
DROPPED = {(8, 2), (5, 2), (1, 2), (31, 2), (63, 0)}
DROPPED_MOS = DROPPED | {(40, 0)}

library = gdstk.Library("newsid", unit=1e-6, precision=5e-9)
top = library.new_cell("si_integrator")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(level, x0, x1, y, width=0.3):
    rect(METAL[level], x0, y - width / 2, x1, y + width / 2)


def vwire(level, x, y0, y1, width=0.3):
    rect(METAL[level], x - width / 2, y0, x + width / 2, y1)


def via(x, y, lower, upper, pad1=True):
    """Via stack from metal `lower` to metal `upper` with landing pads on every level."""
    for level in range(lower, upper + 1):
        if level == 1 and not pad1:
            continue
        half = 0.155 if level == 1 else 0.195
        rect(METAL[level], x - half, y - half, x + half, y + half)
    for level in range(lower, upper):
        rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(net, x, y, level):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL_TYPE))


# kit devices

def kit_cell(kind, **params):
    """One kit PCell, made once per size in its own KLayout process and cached as GDS."""
    text = "_".join(f"{key}{value}" for key, value in params.items())
    name = f"{kind}_{text}".replace(".", "p")
    if name in {cell.name for cell in library.cells}:
        return library[name]
    path = os.path.join(KIT_FOLDER, name + ".gds")
    if not os.path.exists(path):
        os.makedirs(KIT_FOLDER, exist_ok=True)
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([sys.executable, __file__, "--pcell", kind, path] + arguments, check=True)
    source = gdstk.read_gds(path).top_level()[0]
    dropped = DROPPED_MOS if kind in ("nmos", "pmos") else DROPPED
    cell = library.new_cell(name)
    for polygon in source.polygons:
        if (polygon.layer, polygon.datatype) not in dropped:
            cell.add(polygon)
    return cell


def make_pcell(kind, path, arguments):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    params = dict(argument.split("=", 1) for argument in arguments)
    layout = db.Layout()
    device = layout.create_cell(kind, "SG13_dev", params)
    holder = layout.create_cell("device")
    holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    holder.flatten(True)
    layout.write(path)


class Mos:
    """A kit MOS placed with its lower left Activ corner at (x, y), fingers vertical."""

    def __init__(self, kind, width, length, fingers, x, y, strips, gate, ends=None):
        self.kind, self.length, self.fingers = kind, length, fingers
        self.x, self.y, self.width = x, y, width
        self.strips, self.gate = strips, gate
        self.pitch = length + 0.38
        self.top = y + max(width, 0.3)
        cell = kit_cell(kind, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers)
        ends = {i: ends[net] for i, net in enumerate(strips) if ends and net in ends}
        if ends:
            cell = self.contacted_at_ends(cell, ends)
        top.add(gdstk.Reference(cell, (x, y)))

    def contacted_at_ends(self, cell, ends):
        """Contacts a strip only at one end of the finger, to keep its Metal1 away from the other strip."""
        name = cell.name + "_" + "".join(f"{i}{side[0]}" for i, side in sorted(ends.items()))
        if name not in {c.name for c in library.cells}:
            trimmed = library.new_cell(name)
            for polygon in cell.polygons:
                (x0, _), (x1, _) = polygon.bounding_box()
                centre = (x0 + x1) / 2
                on_strip = any(abs(centre - 0.15 - i * self.pitch) < 0.1 for i in ends)
                if not (on_strip and (polygon.layer, polygon.datatype) in (CONT, METAL[1])):
                    trimmed.add(polygon.copy())
        for i, side in ends.items():
            x = self.strip_x(i)
            count = 1
            if side == "top":
                high = self.top - 0.07
                low = high - count * 0.34 + 0.18
            else:
                low = self.y + 0.07
                high = low + count * 0.34 - 0.18
            for k in range(count):
                rect(CONT, x - 0.08, low + k * 0.34, x + 0.08, low + k * 0.34 + 0.16)
            rect(METAL[1], x - 0.08, low - 0.05, x + 0.08, high + 0.05)
        return library[name]

    def strip_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_x(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2

    def net_x(self, net, which=0):
        return [self.strip_x(i) for i, name in enumerate(self.strips) if name == net][which]

    @property
    def right(self):
        return self.x + 0.3 + self.fingers * self.pitch

    def gate_bar(self, side, fingers=None):
        """Poly bar over the gate ends with contacts and a Metal1 bar; returns the bar's centre y."""
        fingers = range(self.fingers) if fingers is None else fingers
        half = max(self.length, 0.36) / 2
        left = min(self.gate_x(i) for i in fingers) - half
        right = max(self.gate_x(i) for i in fingers) + half
        if side == "top":
            base, sign = self.top, 1
        else:
            base, sign = self.y, -1
        rect(POLY, left, base + sign * 0.16, right, base + sign * 0.46)
        # long gates sit 0.11 um from their strips, so the bar's Metal1 is pulled in to keep 0.18 um
        inset = 0.07 if self.length > 0.5 else 0.0
        rect(METAL[1], left + inset, base + sign * 0.18, right - inset, base + sign * 0.44)
        for i in fingers:
            count = max(1, int((self.length - 0.24 + 0.18) / 0.34))
            start = self.gate_x(i) - (count * 0.34 - 0.18) / 2
            for k in range(count):
                cx = start + k * 0.34
                rect(CONT, cx, base + sign * 0.23, cx + 0.16, base + sign * 0.39)
        return base + sign * 0.31

    def strap(self, net, y, level=2, reach=None):
        """Joins the strips of one net with a horizontal wire at y, one via on each strip."""
        xs = [self.strip_x(i) for i, name in enumerate(self.strips) if name == net]
        for x in xs:
            via(x, y, 1, level)
        left, right = min(xs), max(xs)
        if reach is not None:
            left, right = min(left, reach), max(right, reach)
        if right > left:
            hwire(level, left, right, y)
        return xs

    def extend(self, index, y):
        """Carries a strip's Metal1 on to y, above or below the device."""
        x = self.strip_x(index)
        if y > self.top:
            rect(METAL[1], x - 0.08, self.top - 0.1, x + 0.08, y)
        else:
            rect(METAL[1], x - 0.08, y, x + 0.08, self.y + 0.1)
        return x


def tap(kind, x, y, length, horizontal=True):
    """Substrate (ptap1) or well (ntap1) tie, 1 um wide, lower left corner at (x, y)."""
    cell = kit_cell(kind, w="1u", l=f"{length:g}u")
    if horizontal:
        top.add(gdstk.Reference(cell, (x + length, y), rotation=1.5707963267948966))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def well(x0, y0, x1, y1):
    rect(NWELL, x0, y0, x1, y1)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pcell", nargs="+", metavar="ARGUMENT")
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds", "si_integrator.gds"))
    options = parser.parse_args()
    if options.pcell:
        kind, path, *arguments = options.pcell
        make_pcell(kind, path, arguments)
        return
    draw()
    write(options.output)


WIDTH = 106.0
SHIFT = 1.7


def placer(mirror):
    """Places devices by their offset from the cell's outer edge, strips listed outer first."""
    def place(kind, finger_width, length, fingers, offset, y, strips, gate, ends=None):
        span = 0.3 + fingers * (length + 0.38)
        if mirror:
            return Mos(kind, finger_width, length, fingers, WIDTH - offset - span, y, strips[::-1], gate, ends)
        return Mos(kind, finger_width, length, fingers, offset, y, strips, gate, ends)
    return place


def mirrored(mirror):
    def at(offset):
        return WIDTH - offset if mirror else offset
    return at


def riser(x, y0, y1, lower0=1, lower1=1, pad0=True, pad1=True):
    """Metal3 column from (x, y0) to (x, y1) with via stacks down to the given metals at each end."""
    for y, lower, pad in ((y0, lower0, pad0), (y1, lower1, pad1)):
        if lower > 3:
            via(x, y, 3, lower)
        else:
            via(x, y, lower, 3, pad1=pad)
    vwire(3, x, min(y0, y1), max(y0, y1))


def memory_cell(name, mirror):
    place, at = placer(mirror), mirrored(mirror)

    def span(offset0, offset1):
        return sorted((at(offset0), at(offset1)))

    g, n, c, ps = "G" + name, "N" + name, "C" + name, "PS" + name
    x, bb, bl = name + "_X", name + "_BB", name + "_BL"
    ph, phb = ("PH1E", "PH1EB") if name == "A" else ("PH2E", "PH2EB")

    # gate capacitor, two fingers in a well on VSS with its tie between them
    caps = [place("pmos", 25, 10, 1, offset, 3.0, ["VSS", "VSS"], g) for offset in (1.0, 13.7)]
    left, right = span(0.69, 24.69)
    well(left, 2.69, right, 28.5)
    tap("ntap1", min(span(12.2, 13.2)), 3.0, 25.0, horizontal=False)

    # gate switch: PMOS in its own small well, NMOS beside it, tops aligned under the clock bars.
    # Each switch contacts the drain node only at its top end and the held gate only at its bottom
    # end, because full-length strips facing each other cost about 0.3 fF of drain-to-gate coupling.
    ends = {n: "top", g: "bottom"}
    dp = place("pmos", 1, 0.13, 1, 26.95, 4.2, [g, g], ph, ends)
    sp = place("pmos", 2, 0.13, 1, 28.0, 3.2, [g, n], phb, ends)
    sn = place("nmos", 1, 0.13, 1, 29.5, 4.2, [n, g], ph, ends)
    dn = place("nmos", 0.5, 0.13, 1, 30.55, 4.7, [g, g], phb, ends)
    left, right = span(26.5, 29.15)
    well(left, 2.9, right, 7.4)
    tap("ntap1", min(span(26.9, 28.7)), 6.1, 1.8)

    # memory transistor; in cell B the half-size copy sits between its two fingers
    if name == "A":
        memory = [place("nmos", 2, 2, 2, 32.2, 3.0, ["VSS", x, "VSS"], g)]
    else:
        memory = [place("nmos", 2, 2, 2, 32.2, 3.0, [x, "VSS", "OX"], g),
                  place("nmos", 2, 2, 1, 37.55, 3.0, ["VSS", x], g)]

    # cascode, and the booster beside it: replica, its cascode, compensation
    mc = place("nmos", 16, 1, 2, 30.6, 10.0, [x, n, x], c)
    booster = 35.0 if name == "A" else 36.6
    mb = place("nmos", 2, 2, 2, booster, 10.0, ["VSS", bb, "VSS"], x)
    mbc = place("nmos", 2, 1, 1, booster + 2.38, 14.0, [bb, c], "VBC")
    cb = place("nmos", 4, 4, 1, booster, 20.0, ["VSS", "VSS"], c)

    # PMOS source cascode, booster load and its cascode in the upper well
    mp2 = place("pmos", 25, 1, 2, 27.62, 33.7, [ps, n, ps], "VBPC")
    c_column = booster + 3.91
    mblc = place("pmos", 4, 1, 1, c_column - 1.53, 54.7, [bl, c], "VBPC")
    if name == "A":
        mbl = place("pmos", 8, 6, 1, 31.0, 44.7, ["VDD", bl], "VBPF")
    else:
        mbl = place("pmos", 8, 6, 1, c_column - 1.53, 44.7, [bl, "VDD"], "VBPF")

    # held-gate bus along the bottom edge, under a VSS Metal2 shield
    for device in caps + memory:
        device.gate_bar("bottom")
    bus_end = 37.26 if name == "A" else 40.23
    left, right = span(1.34, bus_end)
    rect(METAL[1], left, 2.56, right, 2.82)
    for device in (dp, sp, sn, dn):
        for index, net in enumerate(device.strips):
            if net == g:
                device.extend(index, 2.6)
    left, right = span(0.5, 37.6 if name == "A" else 41.3)
    rect(METAL[2], left, 0.9, right, 3.395)
    left, right = span(0.5, 24.9)
    rect(METAL[2], left, 0.9, right, 28.6)
    for y in (5.0, 10.0, 15.0, 20.0, 25.0):
        for device in caps:
            for index in range(2):
                via(device.strip_x(index), y, 1, 2)
        via(at(12.7), y, 1, 2)
    for offset in range(2, 37, 3):
        via(at(offset), 1.3, 1, 2)
    for device in memory:
        for index, net in enumerate(device.strips):
            if net == "VSS":
                via(device.strip_x(index), 3.2, 1, 2)
    label(g, at(20.0), 2.69, 1)

    # switch clocks on Metal4, the drain node's riser passing between them on Metal3
    for device in (dp, sp, sn, dn):
        device.gate_bar("top")
    for device in (dp, sn):
        via(device.gate_x(0), 5.51, 1, 4, pad1=False)
        vwire(4, device.gate_x(0), 5.51, 6.3)
    hwire(4, *sorted((dp.gate_x(0), sn.gate_x(0))), 6.3)
    for device in (sp, dn):
        via(device.gate_x(0), 5.51, 1, 3, pad1=False)
        vwire(3, device.gate_x(0), 5.51, 6.9)
        via(device.gate_x(0), 6.9, 3, 4)
    hwire(4, *sorted((sp.gate_x(0), dn.gate_x(0))), 6.9)
    label(ph, dp.gate_x(0), 6.3, 4)
    label(phb, dn.gate_x(0), 6.9, 4)

    # drain node: jumper across the switch tops, then a Metal3 riser past the cascode
    rect(METAL[1], min(sp.net_x(n), sn.net_x(n)) - 0.08, 4.87, max(sp.net_x(n), sn.net_x(n)) + 0.08, 5.17)
    riser(at(29.15), 5.02, 34.0)
    via(mc.net_x(n), 25.0, 1, 2)
    hwire(2, *sorted((at(29.15), mc.net_x(n))), 25.0)
    via(at(29.15), 25.0, 2, 3)
    label(n, at(29.15), 20.0, 3)

    # memory drain X to the cascode source and the replica gate
    mb.gate_bar("bottom")
    for index in (0, 2):
        via(mc.strip_x(index), 10.5, 1, 2)
    hwire(2, *sorted((mc.strip_x(0), mc.strip_x(2))), 10.5)
    if name == "A":
        inner = mc.strip_x(2)
        drain = memory[0].net_x(x)
        rect(METAL[1], drain - 0.08, 5.0, drain + 0.08, 9.82)
        rect(METAL[1], inner - 0.08, 9.56, inner + 0.08, 10.1)
        rect(METAL[1], inner - 0.08, 9.56, at(35.41), 9.82)
    else:
        memory[0].strap(x, 4.6)
        memory[1].strap(x, 4.6)
        hwire(2, *sorted((at(32.35), memory[1].net_x(x))), 4.6)
        drain = memory[1].net_x(x)
        rect(METAL[1], drain - 0.08, 5.0, drain + 0.08, 9.82)
        riser(at(32.35), 4.6, 10.5, 2, 2)

    # replica drain up into its cascode
    rect(METAL[1], mb.net_x(bb) - 0.08, 11.9, mb.net_x(bb) + 0.08, 14.1)

    # booster output C: cascode gate, compensation, booster load cascode
    mc.gate_bar("top")
    cb.gate_bar("top")
    mbc.gate_bar("top")
    via(mc.net_x(n), mc.top + 0.31, 1, 2, pad1=False)
    via(cb.gate_x(0), cb.top + 0.31, 1, 2, pad1=False)
    vwire(2, cb.gate_x(0), cb.top + 0.31, 26.31)
    hwire(2, *sorted((mc.net_x(n), at(c_column))), 26.31)
    riser(at(c_column), 15.0, 55.0)
    via(at(c_column), 26.31, 2, 3)
    label(c, at(c_column), 30.0, 3)

    # booster cascode bias from the VBC line
    riser(mbc.gate_x(0), 16.31, 31.3, 1, 4, pad0=False)

    # local VSS column: replica sources, compensation plates, shield and tie row
    column = at(34.4) if name == "A" else mb.net_x("VSS", 1)
    far = at(47.41) if name == "B" else mb.strip_x(2 if not mirror else 0)
    hwire(2, *sorted((column, far)), 11.0)
    hwire(2, *sorted((column, at(47.03) if name == "B" else cb.strip_x(1))), 21.0)
    for device, y in ((mb, 11.0), (cb, 21.0)):
        for index, net in enumerate(device.strips):
            if net == "VSS":
                via(device.strip_x(index), y, 1, 2)
    for y in (11.0, 21.0):
        via(column, y, 2, 3)
    riser(column, 3.2, 29.0, 2, 1)

    # switch well tie up to the VDD row
    riser(at(27.8), 6.6, 32.7)

    # upper well: cascode gates, load gates and the drain strips between the two loads
    mp2.gate_bar("top")
    mblc.gate_bar("top")
    mbl.gate_bar("top")
    mp2.strap(ps, 57.5)
    riser(at(30.53), 57.5, 65.0 if name == "A" else 66.5, 2, 2)
    for device in (mp2, mblc):
        centre = sum(device.gate_x(i) for i in range(device.fingers)) / device.fingers
        via(centre, device.top + 0.31, 1, 2, pad1=False)
        vwire(2, centre, device.top + 0.31, 59.8)
    load = mbl.net_x(bl)
    rect(METAL[1], load - 0.08, mbl.top - 0.1, load + 0.08, mblc.y + 0.1)
    vdd = mbl.net_x("VDD")
    rect(METAL[1], vdd - 0.08, mbl.top - 0.1, vdd + 0.08, 60.8)
    riser(mbl.gate_x(0), mbl.top + 0.31, 62.19, pad0=False, pad1=False)
    return memory


def output_copy(memory):
    place, at = placer(True), mirrored(True)

    # copy cascode above the copy device, its gate bar at the bottom, out of the way of CB
    mcc = place("nmos", 16, 1, 1, 34.3, 10.0, ["OX", "OUT"], "CO")
    ox, copy = memory[0].net_x("OX"), mcc.net_x("OX")
    rect(METAL[1], ox - 0.08, 5.0, ox + 0.08, 8.65)
    rect(METAL[1], copy, 8.35, ox, 8.65)
    rect(METAL[1], copy - 0.08, 8.35, copy + 0.08, 10.1)
    label("OX", ox, 7.0, 1)

    # copy booster: replica on OX, its cascode, compensation
    mbo = place("nmos", 2, 2, 2, 42.5, 10.0, ["VSS", "BBO", "VSS"], "OX")
    mboc = place("nmos", 2, 1, 1, 44.88, 14.0, ["BBO", "CO"], "VBC")
    cbo = place("nmos", 4, 4, 1, 42.5, 20.0, ["VSS", "VSS"], "CO")
    rect(METAL[1], mbo.net_x("BBO") - 0.08, 11.9, mbo.net_x("BBO") + 0.08, 14.1)
    mbo.gate_bar("bottom")
    via(ox, 8.5, 1, 2)
    hwire(2, *sorted((ox, at(43.3))), 8.5)
    vwire(2, at(43.3), 8.5, 9.69)
    via(at(43.3), 9.69, 1, 2, pad1=False)
    for index, net in enumerate(mbo.strips):
        if net == "VSS":
            via(mbo.strip_x(index), 11.0, 1, 2)
    for index in range(2):
        via(cbo.strip_x(index), 21.0, 1, 2)

    # CO: copy cascode gate, booster cascode drain, compensation, PMOS load cascode
    mcc.gate_bar("bottom")
    mboc.gate_bar("top")
    cbo.gate_bar("top")
    riser(mcc.gate_x(0), 9.69, 27.5, 1, 1, pad0=False)
    via(mcc.gate_x(0), 27.5, 3, 4)
    hwire(4, *sorted((at(25.35), at(46.41))), 27.5)
    riser(at(46.41), 15.0, 27.5)
    via(at(46.41), 27.5, 3, 4)
    via(cbo.gate_x(0), 24.31, 1, 2, pad1=False)
    hwire(2, *sorted((cbo.gate_x(0), at(46.41))), 24.31)
    via(at(46.41), 24.31, 2, 3)
    riser(at(25.35), 27.5, 55.0)
    via(at(25.35), 27.5, 3, 4)
    riser(mboc.gate_x(0), 16.31, 31.3, 1, 4, pad0=False)
    label("CO", at(46.41), 20.0, 3)

    # OUT from the copy cascode to the PMOS cascode of the copy source
    mck = place("pmos", 25, 1, 1, 33.0, 33.7, ["OPS", "OUT"], "VBPC")
    out = mcc.net_x("OUT")
    riser(out, 20.0, 30.5, 1, 2)
    hwire(2, *sorted((out, mck.net_x("OUT"))), 30.5)
    riser(mck.net_x("OUT"), 30.5, 34.0, 2, 1)
    label("OUT", out, 25.0, 3)
    mck.gate_bar("top")
    via(mck.gate_x(0), mck.top + 0.31, 1, 2, pad1=False)
    vwire(2, mck.gate_x(0), mck.top + 0.31, 59.8)
    riser(mck.net_x("OPS"), 57.5, 68.0, 1, 2)

    # copy booster load and its cascode
    mbol = place("pmos", 8, 6, 1, 20.2, 44.7, ["VDD", "BOL"], "VBPF")
    mbolc = place("pmos", 4, 1, 1, 25.2, 54.7, ["CO", "BOL"], "VBPC")
    load_pair(mbol, mbolc, "BOL")


def load_pair(load, cascode, net):
    """A PMOS load under its cascode: shared drain strip, VDD strip to the tie row, gate lines."""
    load.gate_bar("top")
    cascode.gate_bar("top")
    x = load.net_x(net)
    rect(METAL[1], x - 0.08, load.top - 0.1, x + 0.08, cascode.y + 0.1)
    vdd = load.net_x("VDD")
    rect(METAL[1], vdd - 0.08, load.top - 0.1, vdd + 0.08, 60.8)
    riser(load.gate_x(0), load.top + 0.31, 62.19, pad0=False, pad1=False)
    via(cascode.gate_x(0), cascode.top + 0.31, 1, 2, pad1=False)
    vwire(2, cascode.gate_x(0), cascode.top + 0.31, 59.8)


def bias_line():
    """VBC generator: PMOS source and cascode in the upper well, NMOS diodes and capacitor outside it."""
    mvs = Mos("pmos", 8, 6, 1, 20.2, 44.7, ["VDD", "VS1"], "VBPF")
    mvc = Mos("pmos", 4, 1, 1, 25.2, 54.7, ["VBC", "VS1"], "VBPC")
    load_pair(mvs, mvc, "VS1")

    cvc = Mos("nmos", 10, 10, 1, 2.0, 44.0, ["VSS", "VSS"], "VBC")
    mvd = Mos("nmos", 2, 2, 2, 14.0, 44.0, ["VSS", "VM", "VSS"], "VM")
    mvcd = Mos("nmos", 2, 1, 1, 16.38, 50.0, ["VM", "VBC"], "VBC")
    for device in (cvc, mvd, mvcd):
        device.gate_bar("top")
    rect(METAL[1], mvd.net_x("VM") - 0.08, 45.9, mvd.net_x("VM") + 0.08, 50.1)
    diode = mvcd.net_x("VBC")
    rect(METAL[1], diode - 0.08, 51.9, diode + 0.08, 52.44)
    rect(METAL[1], mvcd.gate_x(0), 52.18, diode + 0.08, 52.44)

    # VBC joins capacitor, diode and cascode, then drops to the Metal4 line
    via(cvc.gate_x(0), 54.31, 1, 2, pad1=False)
    hwire(2, cvc.gate_x(0), mvc.net_x("VBC"), 54.31)
    via(diode, 52.31, 1, 2)
    vwire(2, diode, 52.31, 54.31)
    via(mvc.net_x("VBC"), 55.0, 1, 2)
    vwire(2, mvc.net_x("VBC"), 54.31, 55.0)
    riser(13.3, 54.31, 31.3, 2, 4)
    hwire(4, 13.3, WIDTH - 39.82, 31.3)
    label("VBC", 13.3, 40.0, 3)

    # substrate tie for the NMOS, strapped to the cap shield
    tap("ptap1", 0.5, 34.0, 24.0, horizontal=False)
    hwire(2, 1.0, mvd.strip_x(2), 45.0)
    for x in (1.0, cvc.strip_x(0), cvc.strip_x(1), mvd.strip_x(0), mvd.strip_x(2)):
        via(x, 45.0, 1, 2)
    riser(1.0, 45.0, 28.0, 2, 2)


def center():
    def n_row(kind, width, fingers, x, strips, gate, length=0.13):
        return Mos(kind, width, length, fingers, x + SHIFT, 5.0, strips, gate)

    def p_row(width, fingers, x, strips, gate):
        return Mos("pmos", width, 0.13, fingers, x + SHIFT, 14.0, strips, gate)

    tracks = {"NA": 4.4, "NB": 3.8, "SUM": 3.2, "DUMP": 2.6}
    p_tracks = {"NA": 13.0, "NB": 12.4, "SUM": 11.8, "DUMP": 11.2}
    clocks = {"PH1": 8.2, "PH1B": 8.8, "PH2": 9.4, "PH2B": 10.0}
    drops = {"NA": 40.2 + SHIFT, "NB": 53.8 + SHIFT, "SUM": 54.4 + SHIFT, "DUMP": 55.0 + SHIFT}

    # NMOS halves of the summing-node switches, dump device at the end
    nmos = [
        n_row("nmos", 1, 1, 40.8, ["NA", "NA"], "PH1B"),
        n_row("nmos", 2, 2, 42.1, ["NA", "SUM", "NB"], "PH1"),
        n_row("nmos", 1, 1, 43.9, ["NB", "NB"], "PH1B"),
        n_row("nmos", 2, 1, 45.2, ["NA", "NB"], "PH2"),
        n_row("nmos", 1, 1, 46.5, ["NB", "NB"], "PH2B"),
        n_row("nmos", 2, 1, 47.8, ["SUM", "DUMP"], "PH1B"),
        n_row("nmos", 1, 1, 49.1, ["DUMP", "DUMP"], "PH1"),
    ]
    dump = n_row("nmos", 2, 1, 50.4, ["DUMP", "VSS"], "DUMP", length=2)

    # PMOS halves in their own well, shifted so that no two clock risers meet
    pmos = [
        p_row(2, 1, 41.4, ["NA", "NA"], "PH1"),
        p_row(4, 2, 42.7, ["NA", "SUM", "NB"], "PH1B"),
        p_row(2, 1, 44.5, ["NB", "NB"], "PH1"),
        p_row(4, 1, 45.8, ["NA", "NB"], "PH2B"),
        p_row(2, 1, 47.1, ["NB", "NB"], "PH2"),
        p_row(4, 1, 48.4, ["SUM", "DUMP"], "PH1"),
        p_row(2, 1, 49.7, ["DUMP", "DUMP"], "PH1B"),
    ]
    well(40.9 + SHIFT, 13.6, 52.6 + SHIFT, 20.3)
    tap("ntap1", 41.5 + SHIFT, 19.0, 10.8)
    rect(PSD, 41.2 + SHIFT, 13.7, 50.7 + SHIFT, 18.3)

    # each strip drops to its net's track below the row
    for row, track in ((nmos + [dump], tracks), (pmos, p_tracks)):
        for device in row:
            for index, net in enumerate(device.strips):
                if net in track:
                    device.extend(index, track[net])
                    via(device.strip_x(index), track[net], 1, 2)
        for net, y in track.items():
            xs = [d.strip_x(i) for d in row for i, s in enumerate(d.strips) if s == net]
            hwire(2, min(xs + [drops[net]]), max(xs + [drops[net]]), y, width=0.39)
            via(drops[net], y, 2, 3)
    vwire(3, drops["NA"], 4.4, 30.0)
    vwire(3, drops["NB"], 3.8, 30.6)
    vwire(3, drops["SUM"], 3.2, 11.8)
    vwire(3, drops["DUMP"], 2.6, 34.0)
    label("SUM", drops["SUM"], 7.0, 3)
    label("DUMP", drops["DUMP"], 20.0, 3)

    # dump device: diode connection and source to the substrate tie
    dump.gate_bar("top")
    rect(METAL[1], dump.strip_x(0) - 0.08, dump.top - 0.1, dump.strip_x(0) + 0.08, dump.top + 0.44)
    rect(METAL[1], dump.strip_x(0) - 0.08, dump.top + 0.18, dump.gate_x(0), dump.top + 0.44)
    dump.extend(1, 1.5)

    # clocks: a Metal3 riser from every gate bar to its track
    risers = {}
    for device in nmos + pmos:
        centre = sum(device.gate_x(i) for i in range(device.fingers)) / device.fingers
        bar = device.gate_bar("top")
        via(centre, bar, 1, 3, pad1=False)
        via(centre, clocks[device.gate], 2, 3)
        vwire(3, centre, *sorted((bar, clocks[device.gate])))
        risers.setdefault(device.gate, []).append(centre)
    for net, y in clocks.items():
        hwire(2, min(risers[net]), max(risers[net]), y, width=0.39)
        label(net, min(risers[net]), y, 2)

    # drain nodes in from the cells on Metal4
    via(29.15, 30.0, 3, 4)
    hwire(4, 29.15, drops["NA"], 30.0)
    via(drops["NA"], 30.0, 3, 4)
    via(WIDTH - 29.15, 30.6, 3, 4)
    hwire(4, drops["NB"], WIDTH - 29.15, 30.6)
    via(drops["NB"], 30.6, 3, 4)

    # well tie up to the VDD row
    riser(51.8 + SHIFT, 19.5, 32.7)

    # dump cascode in the upper well
    mdk = Mos("pmos", 25, 1, 1, drops["DUMP"] - 1.53, 33.7, ["DPS", "DUMP"], "VBPC")
    via(drops["DUMP"], 34.0, 1, 3)
    mdk.gate_bar("top")
    via(mdk.gate_x(0), mdk.top + 0.31, 1, 2, pad1=False)
    vwire(2, mdk.gate_x(0), mdk.top + 0.31, 59.8)
    riser(mdk.net_x("DPS"), 57.5, 69.5, 1, 2)
    return mdk.net_x("DPS")


def sources(dps):
    """Common-centroid array of the 12.5 uA PMOS units: A B C D B A with a dummy at each end."""
    strips = ["VDD", "VDD", "PSA", "VDD", "PSB", "VDD", "OPS", "VDD", "DPS", "VDD", "PSB", "VDD", "PSA", "VDD", "VDD"]
    array = Mos("pmos", 25, 6, 14, (WIDTH - 89.62) / 2, 62.5, strips, "VBPF")
    array.gate_bar("bottom", fingers=range(1, 13))
    for index in (0, 13):
        array.gate_bar("top", fingers=[index])
        rect(METAL[1], array.strip_x(index) - 0.08, array.top - 0.1, array.strip_x(index + 1) + 0.08, 88.4)
    for index, net in enumerate(strips):
        if net == "VDD":
            array.extend(index, 88.4)
    tracks = {"VDD": 63.5, "PSA": 65.0, "PSB": 66.5, "OPS": 68.0, "DPS": 69.5}
    risers = {"VDD": None, "PSA": 30.53, "PSB": WIDTH - 30.53, "OPS": WIDTH - 33.15, "DPS": dps}
    for net, y in tracks.items():
        array.strap(net, y, reach=risers[net])
    array.strap("VDD", 86.0)
    for net in ("OPS", "DPS"):
        label(net, array.strip_x(strips.index(net)), tracks[net], 2)
    label("VBPF", 40.0, 62.19, 1)

    # bias line filter resistor above the array
    resistor = kit_cell("rhigh", w="0.5u", l="34u", b="0")
    top.add(gdstk.Reference(resistor, (70.0, 90.6), rotation=1.5707963267948966))
    riser(70.28, 90.85, 62.19, pad0=False, pad1=False)
    via(35.72, 90.85, 1, 2, pad1=False)
    label("VBP", 35.72, 90.85, 2)


def supplies():
    # substrate ties and well ties
    tap("ptap1", 0.5, 0.8, WIDTH - 1.0)
    tap("ptap1", 26.5, 28.5, WIDTH - 53.0)
    tap("ntap1", 20.2, 32.2, WIDTH - 40.4)
    tap("ntap1", 8.0, 60.5, WIDTH - 16.0)
    tap("ntap1", 8.0, 88.2, WIDTH - 16.0)
    well(19.8, 31.96, WIDTH - 19.8, 60.2)
    well(7.6, 59.9, WIDTH - 7.6, 89.45)

    # VDD columns joining the three well tie rows and the array's VDD strap
    for x in (20.5, WIDTH - 20.5):
        for y in (32.7, 61.0, 88.7):
            via(x, y, 1, 3)
        via(x, 63.5, 2, 3)
        vwire(3, x, 32.7, 88.7, width=1.0)
    label("VDD", 20.5, 75.0, 3)
    label("VSS", 20.0, 1.3, 1)
    label("VBPC", 50.0, 59.8, 2)
    hwire(2, 25.9, WIDTH - 25.9, 59.8)


def draw():
    memory_cell("A", mirror=False)
    memory = memory_cell("B", mirror=True)
    output_copy(memory)
    bias_line()
    dps = center()
    sources(dps)
    supplies()


if __name__ == "__main__":
    main()
