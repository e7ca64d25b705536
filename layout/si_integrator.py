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

    def __init__(self, kind, width, length, fingers, x, y, strips, gate):
        self.kind, self.length, self.fingers = kind, length, fingers
        self.x, self.y, self.width = x, y, width
        self.strips, self.gate = strips, gate
        cell = kit_cell(kind, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=fingers)
        top.add(gdstk.Reference(cell, (x, y)))
        self.pitch = length + 0.38
        self.top = y + max(width, 0.3)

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


WIDTH = 100.0


def placer(mirror):
    """Places devices by their offset from the cell's outer edge, strips listed outer first."""
    def place(kind, finger_width, length, fingers, offset, y, strips, gate):
        span = 0.3 + fingers * (length + 0.38)
        if mirror:
            return Mos(kind, finger_width, length, fingers, WIDTH - offset - span, y, strips[::-1], gate)
        return Mos(kind, finger_width, length, fingers, offset, y, strips, gate)
    return place


def memory_cell(name, mirror):
    place = placer(mirror)

    def at(offset):
        return WIDTH - offset if mirror else offset

    def span(offset0, offset1):
        return sorted((at(offset0), at(offset1)))

    g, n, c, ps = "G" + name, "N" + name, "C" + name, "PS" + name
    x = name + "_X"
    ph, phb = ("PH1E", "PH1EB") if name == "A" else ("PH2E", "PH2EB")

    # gate capacitor, two fingers in a well on VSS with its tie between them
    caps = [place("pmos", 25, 10, 1, offset, 3.0, ["VSS", "VSS"], g) for offset in (1.0, 13.7)]
    well(*span(0.69, 24.69)[:1], 2.69, span(0.69, 24.69)[1], 28.5)
    tap("ntap1", min(span(12.2, 13.2)), 3.0, 25.0, horizontal=False)

    # gate switch: PMOS in its own small well, NMOS beside it, held-gate strips facing the bus
    dp = place("pmos", 1, 0.13, 1, 26.95, 3.2, [g, g], ph)
    sp = place("pmos", 2, 0.13, 1, 28.0, 3.2, [g, n], phb)
    sn = place("nmos", 1, 0.13, 1, 29.5, 3.2, [n, g], ph)
    dn = place("nmos", 0.5, 0.13, 1, 30.55, 3.2, [g, g], phb)
    left, right = span(26.5, 29.15)
    well(left, 2.9, right, 7.4)
    tap("ntap1", min(span(26.9, 28.7)), 6.1, 1.8)

    # memory transistor; in cell B the half-size copy sits between its two fingers
    if name == "A":
        memory = [place("nmos", 2, 2, 2, 32.2, 3.0, ["VSS", x, "VSS"], g)]
    else:
        memory = [place("nmos", 2, 2, 2, 32.2, 3.0, [x, "VSS", "OX"], g),
                  place("nmos", 2, 2, 1, 37.55, 3.0, ["VSS", x], g)]

    # cascode, booster and its compensation
    mc = place("nmos", 16, 1, 2, 30.6, 10.0, [x, n, x], c)
    booster_offset = 35.0 if name == "A" else 38.7
    mb = place("nmos", 8, 4, 1, booster_offset, 10.0, ["VSS", c], x)
    cb = place("nmos", 4, 4, 1, booster_offset, 20.0, ["VSS", "VSS"], c)

    # PMOS source cascode and booster load
    mp2 = place("pmos", 25, 1, 2, 27.62, 33.7, [ps, n, ps], "VBPC")
    load_offset = 33.0 if name == "A" else 36.7
    mbl = place("pmos", 12, 6, 1, load_offset, 46.7, ["VDD", c], "VBPF")

    # held-gate bus along the bottom edge, under a VSS Metal2 shield
    for device in caps + memory:
        device.gate_bar("bottom")
    bus_end = 37.26 if name == "A" else 40.23
    rect(METAL[1], *span(1.34, bus_end)[:1], 2.56, span(1.34, bus_end)[1], 2.82)
    for device in (dp, sp, sn, dn):
        for index, net in enumerate(device.strips):
            if net == g:
                device.extend(index, 2.6)
    shield_end = 37.6 if name == "A" else 41.3
    left, right = span(0.5, shield_end)
    rect(METAL[2], left, 0.9, right, 3.395)
    left, right = span(0.5, 24.9)
    rect(METAL[2], left, 0.9, right, 28.6)
    for device in caps:
        for index in range(2):
            for y in (5.0, 10.0, 15.0, 20.0, 25.0):
                via(device.strip_x(index), y, 1, 2)
    for y in (5.0, 10.0, 15.0, 20.0, 25.0):
        via(at(12.7), y, 1, 2)
    for offset in range(2, int(shield_end), 3):
        via(at(offset), 1.3, 1, 2)
    for device in memory:
        for index, net in enumerate(device.strips):
            if net == "VSS":
                via(device.strip_x(index), 3.2, 1, 2)
    label(g, at(20.0), 2.69, 1)

    # switch clocks
    for device in (dp, sp, sn, dn):
        device.gate_bar("top")
    via(dp.gate_x(0), dp.top + 0.31, 1, 2, pad1=False)
    via(sn.gate_x(0), sn.top + 0.31, 1, 2, pad1=False)
    hwire(2, *sorted((dp.gate_x(0), sn.gate_x(0))), 4.51)
    via(sp.gate_x(0), sp.top + 0.31, 1, 2, pad1=False)
    via(dn.gate_x(0), dn.top + 0.31, 1, 2, pad1=False)
    hwire(2, *sorted((sp.gate_x(0), dn.gate_x(0))), 5.51)
    vwire(2, dn.gate_x(0), 4.01, 5.51)
    label(ph, dp.gate_x(0), 4.51, 2)
    label(phb, sp.gate_x(0), 5.51, 2)

    # drain node: switch jumper, then a Metal3 riser to the cascodes
    rect(METAL[1], min(sp.net_x(n), sn.net_x(n)), 3.65, max(sp.net_x(n), sn.net_x(n)), 3.95)
    via(at(29.15), 3.8, 1, 3)
    vwire(3, at(29.15), 3.8, 34.0)
    via(at(29.15), 34.0, 1, 3)
    via(mc.strip_x(1), 25.0, 1, 2)
    hwire(2, *sorted((at(29.15), mc.strip_x(1))), 25.0)
    via(at(29.15), 25.0, 2, 3)
    label(n, at(29.15), 20.0, 3)

    # memory drain X to the cascode source and the booster gate
    mb.gate_bar("bottom")
    if name == "A":
        riser = memory[0].net_x(x)
        rect(METAL[1], riser - 0.08, 5.0, riser + 0.08, 10.7)
        left, right = sorted((riser, mb.gate_x(0)))
        rect(METAL[1], left - 0.08, 9.56, right, 9.82)
        via(riser, 10.5, 1, 2)
        hwire(2, *sorted((mc.strip_x(0), riser)), 10.5)
    else:
        memory[0].strap(x, 4.6)
        memory[1].strap(x, 4.6)
        hwire(2, *sorted((at(32.35), memory[1].net_x(x))), 4.6)
        riser = memory[1].net_x(x)
        rect(METAL[1], riser - 0.08, 5.0, riser + 0.08, 9.7)
        via(at(32.35), 4.6, 2, 3)
        vwire(3, at(32.35), 4.6, 10.5)
        via(at(32.35), 10.5, 2, 3)
        hwire(2, *sorted((mc.strip_x(0), mc.strip_x(2))), 10.5)
    via(mc.strip_x(0), 10.5, 1, 2)
    via(mc.strip_x(2), 10.5, 1, 2)
    hwire(2, *sorted((mc.strip_x(0), mc.strip_x(2))), 10.5)

    # booster output C: cascode gate, compensation, booster load
    mc.gate_bar("top")
    cb.gate_bar("top")
    via(mc.strip_x(1), mc.top + 0.31, 1, 2, pad1=False)
    via(cb.gate_x(0), cb.top + 0.31, 1, 2, pad1=False)
    vwire(2, cb.gate_x(0), cb.top + 0.31, 26.31)
    via(mb.net_x(c), 17.0, 1, 3)
    hwire(2, *sorted((mc.strip_x(1), mb.net_x(c))), 26.31)
    via(mb.net_x(c), 26.31, 2, 3)
    vwire(3, mb.net_x(c), 17.0, 47.0)
    via(mbl.net_x(c), 47.0, 1, 3)
    label(c, mb.net_x(c), 30.0, 3)

    # local VSS: booster source, compensation plates, down to the shield and up to the tie row
    column = at(36.9 if name == "A" else 41.0)
    via(mb.net_x("VSS"), 12.0, 1, 2)
    hwire(2, *sorted((mb.net_x("VSS"), column)), 12.0)
    via(cb.strip_x(0), 21.0, 1, 2)
    via(cb.strip_x(1), 21.0, 1, 2)
    hwire(2, *sorted((cb.strip_x(0), cb.strip_x(1))), 21.0)
    for y in (3.2, 12.0, 21.0):
        via(column, y, 2, 3)
    vwire(3, column, 3.2, 29.0)
    via(column, 29.0, 1, 3)

    # well tie of the switch well up to the VDD row
    via(at(27.8), 6.6, 1, 3)
    vwire(3, at(27.8), 6.6, 32.7)
    via(at(27.8), 32.7, 1, 3)

    # cascode and load in the upper well
    mp2.gate_bar("top")
    mbl.gate_bar("top")
    mp2.strap(ps, 57.5)
    via(mp2.strip_x(2) if not mirror else mp2.strip_x(0), 57.5, 2, 3)
    outer = mp2.strip_x(2) if not mirror else mp2.strip_x(0)
    vwire(3, outer, 57.5, 65.0 if name == "A" else 66.5)
    via(outer, 65.0 if name == "A" else 66.5, 2, 3)
    via(mp2.gate_x(0) / 2 + mp2.gate_x(1) / 2, mp2.top + 0.31, 1, 2, pad1=False)
    vwire(2, mp2.gate_x(0) / 2 + mp2.gate_x(1) / 2, mp2.top + 0.31, 59.8)
    vdd = mbl.net_x("VDD")
    rect(METAL[1], vdd - 0.08, mbl.top - 0.1, vdd + 0.08, 60.8)
    riser = at(36.5 if name == "A" else 40.0)
    via(riser, mbl.top + 0.31, 1, 3, pad1=False)
    vwire(3, riser, mbl.top + 0.31, 62.19)
    via(riser, 62.19, 1, 3, pad1=False)

    # output copy of cell B: cascode, its source in the array, the OUT line
    if name == "B":
        mcc = place("nmos", 16, 1, 1, 36.4, 10.0, ["OX", "OUT"], c)
        ox, copy = memory[0].net_x("OX"), mcc.net_x("OX")
        rect(METAL[1], ox - 0.08, 5.0, ox + 0.08, 8.65)
        rect(METAL[1], ox, 8.35, copy, 8.65)
        rect(METAL[1], copy - 0.08, 8.35, copy + 0.08, 10.1)
        mcc.gate_bar("top")
        via(mcc.gate_x(0), mcc.top + 0.31, 1, 2, pad1=False)
        out = mcc.net_x("OUT")
        via(out, 20.0, 1, 3)
        vwire(3, out, 20.0, 30.5)
        via(out, 30.5, 2, 3)
        mck = place("pmos", 25, 1, 1, 34.0, 33.7, ["OPS", "OUT"], "VBPC")
        hwire(2, *sorted((out, mck.net_x("OUT"))), 30.5)
        via(mck.net_x("OUT"), 30.5, 2, 3)
        vwire(3, mck.net_x("OUT"), 30.5, 34.0)
        via(mck.net_x("OUT"), 34.0, 1, 3)
        label("OUT", out, 25.0, 3)
        label("OX", ox, 7.0, 1)
        mck.gate_bar("top")
        via(mck.gate_x(0), mck.top + 0.31, 1, 2, pad1=False)
        vwire(2, mck.gate_x(0), mck.top + 0.31, 59.8)
        ops = mck.net_x("OPS")
        via(ops, 57.5, 1, 3)
        vwire(3, ops, 57.5, 68.0)
        via(ops, 68.0, 2, 3)


def center():
    def n_row(kind, width, fingers, x, strips, gate, length=0.13):
        return Mos(kind, width, length, fingers, x, 5.0, strips, gate)

    tracks = {"NA": 4.4, "NB": 3.8, "SUM": 3.2, "DUMP": 2.6}
    p_tracks = {"NA": 13.0, "NB": 12.4, "SUM": 11.8, "DUMP": 11.2}
    clocks = {"PH1": 8.2, "PH1B": 8.8, "PH2": 9.4, "PH2B": 10.0}
    drops = {"NA": 40.2, "NB": 53.8, "SUM": 54.4, "DUMP": 55.0}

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
        Mos("pmos", 2, 0.13, 1, 41.4, 14.0, ["NA", "NA"], "PH1"),
        Mos("pmos", 4, 0.13, 2, 42.7, 14.0, ["NA", "SUM", "NB"], "PH1B"),
        Mos("pmos", 2, 0.13, 1, 44.5, 14.0, ["NB", "NB"], "PH1"),
        Mos("pmos", 4, 0.13, 1, 45.8, 14.0, ["NA", "NB"], "PH2B"),
        Mos("pmos", 2, 0.13, 1, 47.1, 14.0, ["NB", "NB"], "PH2"),
        Mos("pmos", 4, 0.13, 1, 48.4, 14.0, ["SUM", "DUMP"], "PH1"),
        Mos("pmos", 2, 0.13, 1, 49.7, 14.0, ["DUMP", "DUMP"], "PH1B"),
    ]
    well(40.9, 13.6, 52.6, 20.3)
    tap("ntap1", 41.5, 19.0, 10.8)
    rect(PSD, 41.2, 13.7, 50.7, 18.3)

    # each strip drops to its net's track below the row
    for row, track in ((nmos + [dump], tracks), (pmos, p_tracks)):
        for device in row:
            for index, net in enumerate(device.strips):
                if net in track:
                    device.extend(index, track[net])
                    via(device.strip_x(index), track[net], 1, 2)
    for net, y in tracks.items():
        xs = [d.strip_x(i) for d in nmos + [dump] for i, s in enumerate(d.strips) if s == net]
        hwire(2, min(xs + [drops[net]]), max(xs + [drops[net]]), y, width=0.39)
        via(drops[net], y, 2, 3)
    for net, y in p_tracks.items():
        xs = [d.strip_x(i) for d in pmos for i, s in enumerate(d.strips) if s == net]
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
    via(51.8, 19.5, 1, 3)
    vwire(3, 51.8, 19.5, 32.7)
    via(51.8, 32.7, 1, 3)

    # dump cascode in the upper well
    mdk = Mos("pmos", 25, 1, 1, 53.47, 33.7, ["DPS", "DUMP"], "VBPC")
    via(drops["DUMP"], 34.0, 1, 3)
    mdk.gate_bar("top")
    via(mdk.gate_x(0), mdk.top + 0.31, 1, 2, pad1=False)
    vwire(2, mdk.gate_x(0), mdk.top + 0.31, 59.8)
    dps = mdk.strip_x(0)
    via(dps, 57.5, 1, 3)
    vwire(3, dps, 57.5, 69.5)
    via(dps, 69.5, 2, 3)


def sources():
    """Common-centroid array of the 12.5 uA PMOS units: A B C D B A with a dummy at each end."""
    strips = ["VDD", "VDD", "PSA", "VDD", "PSB", "VDD", "OPS", "VDD", "DPS", "VDD", "PSB", "VDD", "PSA", "VDD", "VDD"]
    array = Mos("pmos", 25, 6, 14, (WIDTH - 89.62) / 2, 62.5, strips, "VBPF")
    array.gate_bar("bottom", fingers=range(1, 13))
    for index in (0, 13):
        array.gate_bar("top", fingers=[index])
    for index in (0, 13):
        left = array.strip_x(index) - 0.08
        right = array.strip_x(index + 1) + 0.08
        rect(METAL[1], left, array.top - 0.1, right, 88.4)
    for index, net in enumerate(strips):
        if net == "VDD":
            array.extend(index, 88.4)
    tracks = {"VDD": 63.5, "PSA": 65.0, "PSB": 66.5, "OPS": 68.0, "DPS": 69.5}
    risers = {"VDD": None, "PSA": 30.53, "PSB": WIDTH - 30.53, "OPS": WIDTH - 34.15, "DPS": 53.62}
    for net, y in tracks.items():
        array.strap(net, y, reach=risers[net])
    array.strap("VDD", 86.0)
    for net in ("OPS", "DPS"):
        label(net, array.strip_x(strips.index(net)), tracks[net], 2)
    label("VBPF", 40.0, 62.19, 1)

    # bias line filter resistor above the array
    resistor = kit_cell("rhigh", w="0.5u", l="34u", b="0")
    top.add(gdstk.Reference(resistor, (67.0, 90.6), rotation=1.5707963267948966))
    via(67.28, 90.85, 1, 3, pad1=False)
    vwire(3, 67.28, 62.19, 90.85)
    via(67.28, 62.19, 1, 3, pad1=False)
    via(32.72, 90.85, 1, 2, pad1=False)
    label("VBP", 32.72, 90.85, 2)


def supplies():
    # substrate ties and well ties
    tap("ptap1", 0.5, 0.8, WIDTH - 1.0)
    tap("ptap1", 26.5, 28.5, WIDTH - 53.0)
    tap("ntap1", 2.0, 32.2, WIDTH - 4.0)
    tap("ntap1", 2.0, 60.5, WIDTH - 4.0)
    tap("ntap1", 5.0, 88.2, WIDTH - 10.0)
    well(1.7, 31.96, WIDTH - 1.7, 89.45)

    # VDD columns at both edges of the upper well
    for x in (3.0, WIDTH - 3.0):
        for y in (32.7, 61.0, 88.7):
            via(x, y, 1, 3)
        vwire(3, x, 32.7, 88.7, width=1.0)
    for x in ((WIDTH - 89.62) / 2 + 0.15, (WIDTH + 89.62) / 2 - 0.15):
        via(x, 63.5, 2, 3)
        hwire(3, min(x, 3.0), max(x, 3.0), 63.5) if x < WIDTH / 2 else hwire(3, x, WIDTH - 3.0, 63.5)
    label("VDD", 3.0, 75.0, 3)
    label("VSS", 20.0, 1.3, 1)
    label("VBPC", 50.0, 59.8, 2)
    hwire(2, 29.15 - 1.0, WIDTH - 29.15 + 1.0, 59.8)


def draw():
    memory_cell("A", mirror=False)
    memory_cell("B", mirror=True)
    center()
    sources()
    supplies()


if __name__ == "__main__":
    main()
