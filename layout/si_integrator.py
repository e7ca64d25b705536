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

# PCell pin shapes and text, and the Substrate marker that MOS PCells put on a drain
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
            low = self.top - 0.23 if side == "top" else self.y + 0.07
            rect(CONT, x - 0.08, low, x + 0.08, low + 0.16)
            rect(METAL[1], x - 0.08, low - 0.05, x + 0.08, low + 0.21)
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

    def gate_bar(self, side, fingers=None, contacted=True):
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
        if not contacted:
            return base + sign * 0.31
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

    def gate_tap(self, side, x):
        """Two contacts on an uncontacted gate bar at x, under a Metal1 pad with a via up to Metal2."""
        y = self.top + 0.31 if side == "top" else self.y - 0.31
        for cx in (x - 0.25, x + 0.09):
            rect(CONT, cx, y - 0.08, cx + 0.16, y + 0.08)
        rect(METAL[1], x - 0.45, y - 0.13, x + 0.45, y + 0.13)
        via(x, y, 1, 2, pad1=False)
        return y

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


WIDTH = 116.0
SHIFT = 7.8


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


def bar_via(device, x, upper=2):
    via(x, device.top + 0.31, 1, upper, pad1=False)


def strap(device, net, y, reach=()):
    """Joins the strips of one net with a Metal2 wire at y, one via on each strip."""
    xs = [device.strip_x(i) for i, name in enumerate(device.strips) if name == net]
    for x in xs:
        via(x, y, 1, 2)
    xs += list(reach)
    hwire(2, min(xs), max(xs), y)


def memory_cell(name, mirror):
    place, at = placer(mirror), mirrored(mirror)

    def span(offset0, offset1):
        return sorted((at(offset0), at(offset1)))

    g, n, c, ps = "G" + name, "N" + name, "C" + name, "PS" + name
    x, bb, bl = name + "_X", name + "_BB", name + "_BL"
    ph, phb = ("PH1E", "PH1EB") if name == "A" else ("PH2E", "PH2EB")

    # gate capacitor: three fingers under two, in one well on VSS with its tie between the rows
    capbot = place("pmos", 10, 10, 3, 1.0, 3.0, ["VSS"] * 4, g)
    captop = place("pmos", 10, 10, 2, 1.0, 15.4, ["VSS"] * 3, g)
    tap("ntap1", min(span(1.0, 20.0)), 13.5, 19.0)
    left, right = span(0.69, 32.75)
    well(left, 2.69, right, 14.9)
    left, right = span(0.69, 22.37)
    well(left, 2.69, right, 25.71)

    # gate switch: PMOS in its own small well, NMOS beside it, tops aligned under the clock bars.
    # Each switch contacts the drain node only at its top end and the held gate only at its bottom
    # end, because full-length strips facing each other cost about 0.3 fF of drain-to-gate coupling.
    ends = {n: "top", g: "bottom"}
    dp = place("pmos", 1, 0.13, 1, 35.05, 4.2, [g, g], ph, ends)
    sp = place("pmos", 2, 0.13, 1, 36.1, 3.2, [g, n], phb, ends)
    sn = place("nmos", 1, 0.13, 1, 37.6, 4.2, [n, g], ph, ends)
    dn = place("nmos", 0.5, 0.13, 1, 38.65, 4.7, [g, g], phb, ends)
    left, right = span(34.6, 37.25)
    well(left, 2.9, right, 7.4)
    tap("ntap1", min(span(35.0, 36.8)), 6.1, 1.8)

    # memory transistor; in cell B the half-size copy sits between its two fingers
    if name == "A":
        memory = [place("nmos", 2, 2, 2, 40.3, 3.0, ["VSS", x, "VSS"], g)]
        bus_end = 45.36
    else:
        memory = [place("nmos", 2, 2, 2, 40.3, 3.0, [x, "VSS", "OX"], g),
                  place("nmos", 2, 2, 1, 45.65, 3.0, ["VSS", x], g)]
        bus_end = 48.33

    # held-gate bus on Metal2 along the bottom edge, under a VSS strip on Metal3. The capacitor
    # rows are joined by their poly bars and tapped once at the inner end, and no metal is laid
    # over the capacitor, since every fF on the held gate costs settling at ff_hot.
    capbot.gate_bar("bottom", contacted=False)
    captop.gate_bar("top", contacted=False)
    capbot.gate_tap("bottom", at(31.0))
    captop.gate_tap("top", at(21.0))
    vwire(2, at(22.5), 2.7, captop.top + 0.31)
    hwire(2, *sorted((at(21.0), at(22.5))), captop.top + 0.31)
    for device in memory:
        device.gate_bar("bottom")
        via(sum(device.gate_x(i) for i in range(device.fingers)) / device.fingers, 2.69, 1, 2, pad1=False)
    left, right = span(22.5, bus_end)
    hwire(2, left, right, 2.7, width=0.39)
    for device in (dp, sp, sn, dn):
        for index, net in enumerate(device.strips):
            if net == g:
                device.extend(index, 2.55)
                via(device.strip_x(index), 2.7, 1, 2)
    label(g, at(22.5), 10.0, 2)
    left, right = span(22.1, bus_end + 0.35)
    rect(METAL[3], left, 2.2, right, 3.65)
    left, right = span(22.1, 22.9)
    rect(METAL[3], left, 2.2, right, 26.0)

    # VSS band under the bus, capacitor strips and their well tie joined on Metal1
    left, right = span(0.5, bus_end + 0.35)
    rect(METAL[2], left, 0.9, right, 2.0)
    for offset in range(2, int(bus_end), 3):
        via(at(offset), 1.3, 1, 2)
    for device, y in ((capbot, 13.9), (captop, 13.9)):
        for index in range(len(device.strips)):
            device.extend(index, y)
    left, right = span(0.4, 32.37)
    rect(METAL[1], left, 13.68, right, 13.98)
    via(at(0.6), 13.83, 1, 2)
    vwire(2, at(0.6), 1.3, 13.83)
    vss = [d.strip_x(i) for d in memory for i, net in enumerate(d.strips) if net == "VSS"]
    for strip in vss:
        via(strip, 3.5, 1, 3)
    hwire(3, *sorted((at(34.0), max(vss, key=lambda strip: abs(strip - at(34.0))))), 3.5)
    riser(at(34.0), 1.5, 29.0, 2, 1)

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
    riser(at(35.9), 6.6, 32.7)

    # drain node: jumper across the switch tops, then a Metal3 riser to the PMOS cascode
    rect(METAL[1], min(sp.net_x(n), sn.net_x(n)) - 0.08, 4.87, max(sp.net_x(n), sn.net_x(n)) + 0.08, 5.17)
    riser(at(37.25), 5.02, 34.0)
    label(n, at(37.25), 20.0, 3)

    # cascode, drain node on two strips, X on three
    mc = place("nmos", 8, 1, 4, 38.6, 9.0, [x, n, x, n, x], c)
    strap(mc, n, 15.0, reach=[at(37.25)])
    via(at(37.25), 15.0, 2, 3)
    strap(mc, x, 10.0, reach=[at(37.9)])
    if name == "A":
        drain, inner = memory[0].net_x(x), mc.net_x(x, 2)
        rect(METAL[1], drain - 0.08, 5.0, drain + 0.08, 8.75)
        rect(METAL[1], min(drain, inner) - 0.08, 8.45, max(drain, inner) + 0.08, 8.75)
        rect(METAL[1], inner - 0.08, 8.45, inner + 0.08, 9.1)
    else:
        strap(memory[0], x, 4.6)
        strap(memory[1], x, 4.6, reach=[at(40.45)])
        riser(at(40.45), 4.6, 10.0, 2, 2)

    # X up to the booster's replica gate, which sits above the capacitor's lower row
    riser(at(37.9), 10.0, 15.89, 2, 2)
    booster = 26.0 if name == "A" else 29.0
    hwire(2, *sorted((at(37.9), at(booster + 3.0))), 15.89)

    # booster: replica of the memory device, its cascode, compensation; VSS up to the tie row
    mb = place("nmos", 2, 2, 2, booster, 16.2, ["VSS", bb, "VSS"], x)
    mbc = place("nmos", 2, 1, 1, booster + 2.38, 19.7, [bb, c], "VBC")
    cb = place("nmos", 4, 4, 1, booster, 23.2, ["VSS", "VSS"], c)
    mb.gate_bar("bottom")
    via(at(booster + 3.0), 15.89, 1, 2, pad1=False)
    rect(METAL[1], mb.net_x(bb) - 0.08, 18.1, mb.net_x(bb) + 0.08, 19.8)
    strap(mb, "VSS", 16.6, reach=[at(23.5)])
    strap(cb, "VSS", 25.2, reach=[at(23.5)])
    vwire(2, at(23.5), 16.6, 29.0)
    via(at(23.5), 29.0, 1, 2)

    # C: cascode gate, compensation plate, booster cascode drain, up to the load cascode
    column = at(32.0 if name == "A" else 29.33)
    mc.gate_bar("top")
    mbc.gate_bar("top")
    cb.gate_bar("top")
    bar_via(mc, mc.net_x(x, 1))
    hwire(2, *sorted((mc.net_x(x, 1), column)), 17.31)
    via(mbc.net_x(c), 20.7, 1, 2)
    hwire(2, *sorted((mbc.net_x(c), column)), 20.7)
    bar_via(cb, cb.gate_x(0))
    hwire(2, *sorted((cb.gate_x(0), column)), 27.51)
    for y in (17.31, 20.7, 27.51):
        via(column, y, 2, 3)
    riser(column, 17.31, 43.0, 2, 1)
    label(c, column, 30.0, 3)

    # booster cascode bias from the VBC line
    riser(mbc.gate_x(0), 22.01, 31.4, 1, 4, pad0=False)

    # upper well: source cascode, booster load and its cascode
    mp2 = place("pmos", 10, 1, 5, 35.72, 33.7, [ps, n, ps, n, ps, n], "VBPC")
    if name == "A":
        mbl = place("pmos", 8, 6, 1, 24.09, 33.7, ["VDD", bl], "VBPF")
        mblc = place("pmos", 4, 1, 1, 30.47, 42.6, [bl, c], "VBPC")
    else:
        mbl = place("pmos", 8, 6, 1, 27.8, 33.7, [bl, "VDD"], "VBPF")
        mblc = place("pmos", 4, 1, 1, 27.8, 42.6, [bl, c], "VBPC")
    load_pair(mbl, mblc, bl)
    mp2.gate_bar("top")
    strap(mp2, n, 35.0)
    strap(mp2, ps, 43.0)
    bar_via(mp2, mp2.gate_x(2))
    vwire(2, mp2.gate_x(2), mp2.top + 0.31, 47.5)
    riser(at(41.39), 43.0, 67.5 if name == "A" else 64.5, 2, 2)
    via(at(41.39), 53.0 if name == "A" else 56.0, 2, 3)
    return memory


def output_copy(memory):
    place, at = placer(True), mirrored(True)

    # copy cascode beside the cell's cascode, OX strips joined to the copy device below
    mcc = place("nmos", 8, 1, 2, 45.0, 9.0, ["OX", "OUT", "OX"], "CO")
    ox = memory[0].net_x("OX")
    above = min((mcc.net_x("OX", i) for i in (0, 1)), key=lambda x: abs(x - ox))
    rect(METAL[1], min(ox, above) - 0.08, 5.0, max(ox, above) + 0.08, 9.1)
    strap(mcc, "OX", 10.0)
    label("OX", ox, 7.0, 1)

    # copy booster above the capacitor, beside cell B's booster
    mbo = place("nmos", 2, 2, 2, 23.2, 16.2, ["VSS", "BBO", "VSS"], "OX")
    mboc = place("nmos", 2, 1, 1, 25.58, 19.7, ["BBO", "CO"], "VBC")
    cbo = place("nmos", 4, 4, 1, 23.2, 23.2, ["VSS", "VSS"], "CO")
    mbo.gate_bar("bottom")
    rect(METAL[1], mbo.net_x("BBO") - 0.08, 18.1, mbo.net_x("BBO") + 0.08, 19.8)
    strap(mbo, "VSS", 16.6)
    strap(cbo, "VSS", 25.2)

    # OX on Metal4 from the copy cascode over to the replica gate
    riser(at(47.91), 10.0, 18.9, 2, 4)
    hwire(4, *sorted((at(47.91), at(24.5))), 18.9)
    riser(at(24.5), 15.89, 18.9, 1, 4, pad0=False)

    # CO: copy cascode gate on Metal4, booster cascode drain, compensation, load cascode
    column = at(25.65)
    mcc.gate_bar("top")
    mboc.gate_bar("top")
    cbo.gate_bar("top")
    via(at(45.7), mcc.top + 0.31, 1, 4, pad1=False)
    hwire(4, *sorted((at(45.7), column)), 17.31)
    via(column, 17.31, 3, 4)
    via(mboc.net_x("CO"), 20.7, 1, 2)
    hwire(2, *sorted((mboc.net_x("CO"), column)), 20.7)
    bar_via(cbo, cbo.gate_x(0))
    hwire(2, *sorted((cbo.gate_x(0), column)), 27.51)
    for y in (20.7, 27.51):
        via(column, y, 2, 3)
    riser(column, 17.31, 43.0, 3, 1)
    riser(mboc.gate_x(0), 22.01, 31.4, 1, 4, pad0=False)
    label("CO", column, 30.0, 3)

    # OUT from the copy cascode up to the PMOS cascode of the copy source
    mck = place("pmos", 25 / 3, 1, 3, 45.0, 33.7, ["OPS", "OUT", "OPS", "OUT"], "VBPC")
    out = mcc.net_x("OUT")
    riser(out, 13.0, 34.0)
    strap(mck, "OUT", 34.6)
    strap(mck, "OPS", 41.0)
    label("OUT", out, 25.0, 3)
    mck.gate_bar("top")
    bar_via(mck, mck.gate_x(0))
    vwire(2, mck.gate_x(0), mck.top + 0.31, 47.5)
    riser(at(47.91), 41.0, 54.5, 2, 2)

    # copy booster load and its cascode
    mbol = place("pmos", 8, 6, 1, 20.5, 33.7, ["VDD", "BOL"], "VBPF")
    mbolc = place("pmos", 4, 1, 1, 25.5, 42.6, ["CO", "BOL"], "VBPC")
    load_pair(mbol, mbolc, "BOL")


def load_pair(load, cascode, net):
    """A PMOS load under its cascode: shared drain strip, VDD strip to the tie row, gate lines."""
    load.gate_bar("top")
    cascode.gate_bar("top")
    x = load.net_x(net)
    rect(METAL[1], x - 0.08, load.top - 0.1, x + 0.08, cascode.y + 0.1)
    vdd = load.net_x("VDD")
    rect(METAL[1], vdd - 0.08, load.top - 0.1, vdd + 0.08, 48.9)
    riser(load.gate_x(0), load.top + 0.31, 50.19, pad0=False, pad1=False)
    bar_via(cascode, cascode.gate_x(0))
    vwire(2, cascode.gate_x(0), cascode.top + 0.31, 47.5)


def bias_line():
    """VBC generator: PMOS source and cascode in the upper well, NMOS diodes and capacitor outside it."""
    mvs = Mos("pmos", 8, 6, 1, 15.5, 33.7, ["VDD", "VS1"], "VBPF")
    mvc = Mos("pmos", 4, 1, 1, 20.5, 42.6, ["VBC", "VS1"], "VBPC")
    load_pair(mvs, mvc, "VS1")
    label("VBPC", mvc.gate_x(0), 47.3, 2)

    mvd = Mos("nmos", 2, 2, 2, 2.0, 30.5, ["VSS", "VM", "VSS"], "VM")
    mvcd = Mos("nmos", 2, 1, 1, 4.38, 33.5, ["VM", "VBC"], "VBC")
    cvc = Mos("nmos", 10, 10, 1, 1.5, 37.0, ["VSS", "VSS"], "VBC")
    mvd.gate_bar("top")
    mvcd.gate_bar("top")
    cvc.gate_bar("bottom")
    rect(METAL[1], mvd.net_x("VM") - 0.08, 32.4, mvd.net_x("VM") + 0.08, 33.6)
    diode = mvcd.net_x("VBC")
    rect(METAL[1], diode - 0.08, 35.4, diode + 0.08, 35.94)
    rect(METAL[1], mvcd.gate_x(0), 35.68, diode + 0.08, 35.94)
    rect(METAL[1], mvcd.gate_x(0) - 0.43, 35.68, mvcd.gate_x(0) + 0.43, 36.82)

    # VBC over to the cascode's drain and down to the Metal4 line
    via(11.0, 36.69, 1, 2, pad1=False)
    hwire(2, 11.0, mvc.net_x("VBC"), 36.69)
    vwire(2, mvc.net_x("VBC"), 36.69, 43.0)
    via(mvc.net_x("VBC"), 43.0, 1, 2)
    riser(13.3, 36.69, 31.4, 2, 4)
    hwire(4, 13.3, WIDTH - 26.42, 31.4)
    label("VBC", 13.3, 34.0, 3)

    # substrate tie for the NMOS, joined to VSS at the capacitor's well tie
    tap("ptap1", 0.2, 30.5, 16.5, horizontal=False)
    strap(mvd, "VSS", 31.0, reach=[0.6])
    strap(cvc, "VSS", 42.0, reach=[0.6])
    for y in (31.0, 42.0):
        via(0.6, y, 1, 2)
    riser(0.6, 31.0, 14.0, 2, 2)
    return mvd


def cascode_line(mvd):
    """Local cascode line: NMOS source off VM below the VBC diodes, PMOS diode and capacitor on top."""
    mls = Mos("nmos", 2, 2, 6, 2.6, 26.9, ["VSS", "VBPCL"] * 3 + ["VSS"], "VM")
    mls.gate_bar("top")
    mvd.extend(1, mls.top + 0.31)
    strap(mls, "VSS", 27.4, reach=[0.6])
    via(0.6, 27.4, 2, 3)

    # VBPCL up the left edge of the booster line, across the cascode gate line, to the top row
    column = 22.3
    strap(mls, "VBPCL", 28.4, reach=[column])
    via(column, 28.4, 2, 3)
    via(column, 47.5, 2, 3)
    bar = 80.0 - 0.31
    via(column, bar, 1, 3, pad1=False)
    vwire(3, column, 28.4, bar)

    # top row: diode and the line's capacitor, gate bars joined on Metal1 below them
    mld = Mos("pmos", 5, 7, 1, 19.0, 80.0, ["VDD", "VBPCL"], "VBPCL")
    cld = Mos("pmos", 20, 20, 4, 30.0, 80.0, ["VDD"] * 5, "VBPCL")
    mld.gate_bar("bottom")
    cld.gate_bar("bottom")
    rect(METAL[1], mld.gate_x(0), bar - 0.13, cld.gate_x(0), bar + 0.13)
    mld.extend(1, bar)
    mld.extend(0, 101.2)
    for index in range(5):
        cld.extend(index, 101.2)
    label("VBPCL", column, 60.0, 3)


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
    via(37.25, 30.0, 3, 4)
    hwire(4, 37.25, drops["NA"], 30.0)
    via(drops["NA"], 30.0, 3, 4)
    via(WIDTH - 37.25, 30.6, 3, 4)
    hwire(4, drops["NB"], WIDTH - 37.25, 30.6)
    via(drops["NB"], 30.6, 3, 4)

    # well tie up to the VDD row
    riser(51.8 + SHIFT, 19.5, 32.7)

    # dump cascode in the upper well
    mdk = Mos("pmos", 25 / 3, 1, 3, drops["DUMP"] - 1.53, 33.7, ["DPS", "DUMP", "DPS", "DUMP"], "VBPC")
    via(drops["DUMP"], 34.0, 1, 3)
    strap(mdk, "DUMP", 34.6)
    strap(mdk, "DPS", 41.0)
    mdk.gate_bar("top")
    bar_via(mdk, mdk.gate_x(0))
    vwire(2, mdk.gate_x(0), mdk.top + 0.31, 47.5)
    riser(mdk.net_x("DPS"), 41.0, 66.0, 2, 2)


def sources():
    """Common-centroid array of the 12.5 uA PMOS units, rows A C B over B D A, a dummy at each end."""
    units = {1: ("PSA", "OPS", "PSB"), 2: ("PSB", "DPS", "PSA")}
    rows = {1: 50.5, 2: 62.8}
    tracks = {1: {"PSA": 53.0, "OPS": 54.5, "PSB": 56.0}, 2: {"PSB": 64.5, "DPS": 66.0, "PSA": 67.5}}
    start = (WIDTH - 112.36) / 2
    for row, y in rows.items():
        side = "bottom" if row == 1 else "top"
        other = "top" if row == 1 else "bottom"
        tie = 61.3 if row == 1 else 61.9
        dummies = [Mos("pmos", 10, 6, 1, x, y, ["VDD", "VDD"], "VDD") for x in (start, start + 105.68)]
        active = []
        for k, net in enumerate(units[row]):
            device = Mos("pmos", 10, 6, 5, start + 7.28 + 32.8 * k, y, ["VDD", net] * 3, "VBPF")
            device.gate_bar(side)
            active.append(device)
            for index in (0, 2, 4):
                device.extend(index, tie)
        for left, right in zip(active, active[1:]):
            base = left.top if side == "top" else left.y
            sign = 1 if side == "top" else -1
            rect(METAL[1], left.right - 0.5, base + sign * 0.18, right.x + 0.5, base + sign * 0.44)
        for dummy in dummies:
            dummy.gate_bar(other)
            edge = dummy.top if other == "top" else dummy.y
            for index in (0, 1):
                dummy.extend(index, tie)
            rect(METAL[1], dummy.strip_x(0) - 0.08, edge, dummy.strip_x(1) + 0.08, tie)
        rect(PSD, start - 0.18, y - 0.3, start + 112.36 + 0.18, y + 10.3)
        for net, track in tracks[row].items():
            for device in active:
                if net in device.strips:
                    strap(device, net, track)
            hwire(2, 18.0, 100.0, track)
    label("VBPF", 40.0, 50.19, 1)

    # bias line filter resistor above the array, its filtered end down both rows' gate bars
    resistor = kit_cell("rhigh", w="0.5u", l="34u", b="0")
    top.add(gdstk.Reference(resistor, (75.0, 76.0), rotation=1.5707963267948966))
    riser(75.28, 76.25, 50.19, pad0=False, pad1=False)
    via(75.28, 73.11, 1, 3, pad1=False)
    via(40.72, 76.25, 1, 2, pad1=False)
    label("VBP", 40.72, 76.25, 2)


def supplies():
    # substrate ties and well ties
    tap("ptap1", 0.5, 0.8, WIDTH - 1.0)
    tap("ptap1", 23.0, 28.5, WIDTH - 46.0)
    tap("ntap1", 15.5, 32.2, WIDTH - 35.3)
    tap("ntap1", 2.0, 48.5, WIDTH - 4.0)
    tap("ntap1", 2.0, 61.1, WIDTH - 4.0)
    tap("ntap1", 2.0, 73.8, WIDTH - 4.0)
    tap("ntap1", 2.0, 77.9, WIDTH - 4.0)
    tap("ntap1", 2.0, 101.0, WIDTH - 4.0)
    well(15.1, 31.96, WIDTH - 19.9, 48.3)
    well(1.5, 48.2, WIDTH - 1.5, 75.1)
    well(1.5, 77.6, WIDTH - 1.5, 102.3)
    rect(PSD, 15.4, 33.4, WIDTH - 20.2, 47.0)

    # VDD columns joining the six well tie rows
    for x in (16.0, WIDTH - 20.7):
        for y in (32.7, 49.0, 61.6, 74.3, 78.4, 101.5):
            via(x, y, 1, 3)
        vwire(3, x, 32.7, 101.5, width=1.0)
    label("VDD", 16.0, 45.0, 3)
    label("VSS", 20.0, 1.3, 1)

    # local cascode line, clear of the booster line cascode's gate at its left end
    label("VBPCL", 50.0, 47.5, 2)
    hwire(2, 22.3, WIDTH - 26.0, 47.5)


def draw():
    memory_cell("A", mirror=False)
    memory = memory_cell("B", mirror=True)
    output_copy(memory)
    cascode_line(bias_line())
    center()
    sources()
    supplies()


if __name__ == "__main__":
    main()
