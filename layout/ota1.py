"""Layout of ota1 (cells/ota1.spice) in sky130A, drawn with gdstk.

    python3 layout/ota1.py build/gds/ota1.gds [--png doc/img/ota1_layout.png]

Floorplan (x right, y up; about 144 x 145 um), the two halves of the OTA mirrored about the middle:

    P-side MIMs   left spine   n-tap, C0                          right spine   N-side MIMs
    Cc1a/b/c,     met3         R1: loads XM3/XM4 | stage 2 XM5/6  met3          Cc2a/b/c,
    Cf1, Ccm1,    columns      n-tap, C1, p-tap                   columns       Cf2, Ccm2,
    Cs1                        R2: input pair XM1/XM2                           Cs2
                               p-tap, C2
                               R3: sinks XM7/XM8 | tail XM0
                               p-tap, C3
                               R4: SC CMFB switches
                               C4, p-tap, C5
                               res_high_po: Rz1 | Rcm serpentines | Rz2

Rows R1..R4 hold the transistors; each channel C0..C5 between them holds horizontal met2 buses, one
a net. In a row, each source/drain strip leaves on met1 towards one channel and each gate (through
a poly head) towards the other, with a via1 onto its bus. The two spines are vertical met3
columns, one a net, that join a net's buses in several channels, the MIMs (met4 straps) and the
resistor block. Matching: the pairs XM1/XM2, XM3/XM4, XM5/XM6 and XM7/XM8 are each one row of
eight two-finger units A B B A A B B A (common centroid), with a dummy gate at each end; Rcm1 and
Rcm2 are each two serpentines placed A B B A and joined in metal; each MIM of the P side has its
mirror image on the N side.
"""

import argparse
import math
import os
import sys

import gdstk

GRID = 0.005

# (layer, datatype) of the sky130A GDS layer map (libs.tech/klayout/tech/sky130A.map and
# libs.tech/magic/sky130A.tech, section cifinput)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

BUS_W, BUS_P = 0.4, 1.0      # met2 bus width and pitch in a channel
COL_W, COL_P = 0.5, 1.0      # met3 spine column width and pitch
HEAD = 0.44                  # gate contact centre beyond the diffusion edge

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "NBIAS", "PHI1", "PHI1B", "PHI2", "PHI2B"]


def snap(v):
    return round(v / GRID) * GRID


class Layout:
    """The flat top cell and the nets' pins, buses and spine columns."""

    def __init__(self):
        self.lib = gdstk.Library("ota1_lib", unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("ota1")
        self.pins = {}        # channel -> list of (net, x, y_end, side); side +1: pin comes from below
        self.channels = {}    # channel -> (y_bottom, [nets top to bottom])
        self.cols = {}        # (spine, net) -> x centre of its met3 column
        self.col_pts = {}     # (spine, net) -> list of y where something lands on the column

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, w, h):
        self.rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def label(self, layer, x, y, text):
        lay, dt = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def cuts(self, layer, size, space, xc, yc, length, vertical=True):
        """A row of square cuts centred on (xc, yc) within `length` along one axis."""
        n = max(1, int((length + space) // (size + space)))
        span = n * (size + space) - space
        for i in range(n):
            c = -span / 2 + size / 2 + i * (size + space)
            if vertical:
                self.box(layer, xc, yc + c, size, size)
            else:
                self.box(layer, xc + c, yc, size, size)
        return span

    def via(self, x, y, lo, hi):
        """Stack of cuts from layer index lo to hi (0 li, 1 met1, 2 met2, 3 met3, 4 met4)."""
        steps = [(LI, MCON, M1, 0.17, 0.33, 0.32), (M1, VIA1, M2, 0.15, 0.32, 0.32),
                 (M2, VIA2, M3, 0.2, 0.4, 0.5), (M3, VIA3, M4, 0.2, 0.5, 0.5)]
        for a, cut, b, s, pa, pb in steps[lo:hi]:
            self.box(a, x, y, pa, pa)
            self.box(cut, x, y, s, s)
            self.box(b, x, y, pb, pb)

    # --- devices ---------------------------------------------------------------------------
    def mos(self, x0, y0, pmos, lvt, w, l, strips, gates, up, chan_s, chan_g, sw=0.29):
        """One diffusion island: gate i lies between strips i and i+1. Strips leave on met1 up
        (up=True) into channel chan_s, gates leave through poly heads the other way into chan_g.
        Returns the island's right edge."""
        assert len(strips) == len(gates) + 1
        pitch = l + sw
        x1 = x0 + len(gates) * pitch + sw
        self.rect(DIFF, x0, y0, x1, y0 + w)
        self.rect(PSDM if pmos else NSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
        if lvt:
            self.rect(LVTN, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + w + 0.2)
        s = 1 if up else -1
        edge_g = y0 if up else y0 + w           # gate side
        yh = edge_g - s * HEAD                  # gate head centre
        for i, net in enumerate(strips):
            xc = x0 + i * pitch + sw / 2
            span = self.cuts(LICON, 0.17, 0.17, xc, y0 + w / 2, w - 0.12)
            self.box(LI, xc, y0 + w / 2, 0.17, span + 0.16)
            mspan = self.cuts(MCON, 0.17, 0.19, xc, y0 + w / 2, span + 0.16)
            y_in = y0 + w / 2 - s * (mspan / 2 + 0.06)
            self.pins.setdefault(chan_s, []).append((net, xc, y_in, s))
        for i, net in enumerate(gates):
            xc = x0 + i * pitch + sw + l / 2
            far = y0 + w + 0.15 if up else y0 - 0.15
            self.rect(POLY, xc - l / 2, far, xc + l / 2, yh)
            self.box(POLY, xc, yh, max(l, 0.33), 0.33)
            self.box(LICON, xc, yh, 0.17, 0.17)
            self.box(LI, xc, yh, 0.33, 0.33)
            self.box(MCON, xc, yh, 0.17, 0.17)
            self.pins.setdefault(chan_g, []).append((net, xc, yh + s * 0.16, -s))
        g0, g1 = x0 + sw + l / 2, x0 + sw + (len(gates) - 1) * pitch + l / 2
        self.rect(NPC, g0 - 0.2, yh - 0.185, g1 + 0.2, yh + 0.185)
        return x1

    def tap_bar(self, x0, x1, y, ntap, net):
        """A tap stripe (tap, implant, li strap) joined at its left end to the left spine column
        of its supply."""
        spine_x = self.cols[("L", net)]
        self.rect(TAP, x0, y - 0.3, x1, y + 0.3)
        self.rect(NSDM if ntap else PSDM, x0 - 0.13, y - 0.43, x1 + 0.13, y + 0.43)
        self.rect(LI, x0 + 0.1, y - 0.165, x1 - 0.1, y + 0.165)
        self.cuts(LICON, 0.17, 0.51, (x0 + x1) / 2, y, x1 - x0 - 0.4, vertical=False)
        self.via(x0 + 0.4, y, 0, 2)
        self.rect(M2, spine_x, y - 0.2, x0 + 0.4, y + 0.2)
        self.via(spine_x, y, 2, 3)
        self.col_pts.setdefault(("L", net), []).append(y)

    # --- passives --------------------------------------------------------------------------
    def res_head(self, xc, y_end, w, s):
        """Head of a res_high_po leg ending at y_end (poly continues by 2.2 um in direction s):
        one 0.19 x 2.0 licon slot per 0.36 um of width, li, and mcons. Returns the contact
        centre."""
        self.rect(POLY, xc - w / 2, y_end, xc + w / 2, y_end + s * 2.2)
        yc = y_end + s * 1.1
        n = max(1, int(math.floor(0.5 + (w - 0.33) / 0.36)))
        for i in range(n):
            xs = xc + (i - (n - 1) / 2) * 0.36
            self.box(LICON, xs, yc, 0.19, 2.0)
        self.box(LI, xc, yc, max(w, 0.35), 2.0)
        self.cuts(MCON, 0.17, 0.19, xc, yc, 1.8)
        self.box(M1, xc, yc, 0.32, 1.98)
        return (xc, yc)

    def serpentine(self, x0, y0, legs, leg, w, pitch):
        """A res_high_po serpentine of `legs` vertical legs (even) of straight length `leg`,
        bends of width w at the ends; both heads on top. Returns the two contact centres."""
        for i in range(legs):
            x = x0 + i * pitch
            self.rect(POLY, x, y0, x + w, y0 + leg)
            self.rect(POLYRES, x, y0, x + w, y0 + leg)
        for i in range(legs - 1):
            x = x0 + i * pitch
            yb = y0 + leg if i % 2 else y0 - w
            self.rect(POLY, x, yb, x + pitch + w, yb + w)
            self.rect(POLYRES, x, yb, x + pitch + w, yb + w)
        a = self.res_head(x0 + w / 2, y0 + leg, w, 1)
        b = self.res_head(x0 + (legs - 1) * pitch + w / 2, y0 + leg, w, 1)
        return a, b

    def mim(self, x0, y0, side, top, bot, spine):
        """One cap_mim_m3_1 of side x side um (capm) at (x0, y0); met3 bottom plate 0.14 um wider
        with a tab on the spine side; met4 straps of the top plate (upper half) and of the bottom
        plate (lower tab) to the spine columns of the nets."""
        inner = 1 if spine == "L" else -1    # direction of the spine seen from the cap (+x: right)
        x1, y1 = x0 + side, y0 + side
        self.rect(CAPM, x0, y0, x1, y1)
        xe = x1 if inner > 0 else x0           # capm edge facing the spine
        self.rect(M3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
        tab_y = y0 + 0.36
        self.rect(M3, xe, y0 - 0.14, xe + inner * 1.6, y0 + 0.86)   # tab
        self.via(xe + inner * 1.1, tab_y, 3, 4)
        self.strap(spine, bot, xe + inner * 1.1, tab_y)
        # top plate: met4 over the capm, via3 on a 2 um grid 0.3 um inside it
        self.rect(M4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        n = max(1, int((side - 0.6) // 2.0) + 1)
        step = (side - 0.8) / max(n - 1, 1)
        for i in range(n):
            for j in range(n):
                self.box(VIA3, x0 + 0.4 + i * step, y0 + 0.4 + j * step, 0.2, 0.2)
        self.strap(spine, top, xe - inner * 0.5, y0 + side * 0.7)

    def strap(self, spine, net, x, y):
        """met4 from (x, y) to the spine column of net, with a via3 onto it."""
        xc = self.cols[(spine, net)]
        self.rect(M4, x, y - 0.3, xc, y + 0.3)
        self.via(xc, y, 3, 4)
        self.col_pts.setdefault((spine, net), []).append(y)

    # --- channels --------------------------------------------------------------------------
    def channel(self, name, y0, nets):
        """Reserve a channel at y0 with one bus a net (top to bottom); returns its top."""
        self.channels[name] = (y0, nets)
        return y0 + 0.8 + len(nets) * BUS_P

    def bus_y(self, name, net):
        y0, nets = self.channels[name]
        return y0 + 0.5 + (len(nets) - 1 - nets.index(net)) * BUS_P

    def route(self, spines):
        """Draw every channel: pins' met1 to their bus, via1, the buses, and their ends on the
        spine columns of nets that have one (spines: net -> list of 'L'/'R')."""
        for name, (y0, nets) in self.channels.items():
            ext, vias = {}, {}
            for net, x, y_end, side in self.pins.get(name, []):
                if net not in nets:
                    raise ValueError(f"channel {name} has no bus for {net}")
                yb = self.bus_y(name, net)
                self.rect(M1, x - 0.16, y_end, x + 0.16, yb + (0.16 if side > 0 else -0.16))
                near = [v for v in vias.get(net, []) if abs(v - x) < 0.6]
                if near:       # a pin from the other side lands here too: one via, met1 joined
                    self.rect(M1, near[0], yb - 0.16, x, yb + 0.16)
                else:
                    self.via(x, yb, 1, 2)
                    vias.setdefault(net, []).append(x)
                lo, hi = ext.get(net, (x, x))
                ext[net] = (min(lo, x), max(hi, x))
            self.check_pins(name)
            for net in nets:
                lo, hi = ext.get(net, (None, None))
                for sp in spines.get(net, []):
                    xc = self.cols[(sp, net)]
                    lo = xc if lo is None else min(lo, xc)
                    hi = xc if hi is None else max(hi, xc)
                    self.via(xc, self.bus_y(name, net), 2, 3)
                    self.col_pts.setdefault((sp, net), []).append(self.bus_y(name, net))
                if lo is None:
                    raise ValueError(f"bus {net} of channel {name} joins nothing")
                yb = self.bus_y(name, net)
                self.rect(M2, lo - 0.25, yb - BUS_W / 2, hi + 0.25, yb + BUS_W / 2)
                if net in PORTS and not spines.get(net):
                    self.label(M2, (lo + hi) / 2, yb, net)

    def check_pins(self, name):
        """met1 stubs of different nets that cross in a channel (from above and from below) would
        short: stop with the places."""
        stubs = []
        for net, x, y_end, side in self.pins.get(name, []):
            yb = self.bus_y(name, net)
            stubs.append((net, x, min(y_end, yb) - 0.16, max(y_end, yb) + 0.16))
        bad = [(a[0], b[0], round(a[1], 3)) for i, a in enumerate(stubs) for b in stubs[i + 1:]
               if a[0] != b[0] and abs(a[1] - b[1]) < 0.32 + 0.14 and a[2] < b[3] and b[2] < a[3]]
        if bad:
            raise ValueError(f"channel {name}: met1 stubs of different nets cross: {bad[:6]}")

    def spine(self, side, x_inner, nets):
        """met3 columns, one a net, from x_inner outwards (left spine: to smaller x)."""
        d = -1 if side == "L" else 1
        for i, net in enumerate(nets):
            self.cols[(side, net)] = x_inner + d * i * COL_P

    def draw_spines(self):
        for (side, net), xc in self.cols.items():
            ys = self.col_pts.get((side, net), [])
            if not ys:
                raise ValueError(f"spine column {side} {net} joins nothing")
            self.rect(M3, xc - COL_W / 2, min(ys) - 0.3, xc + COL_W / 2, max(ys) + 0.3)
            if net in PORTS:
                self.label(M3, xc, (min(ys) + max(ys)) / 2, net)


# --- the OTA ----------------------------------------------------------------------------------

def abba(s, a_d, b_d, a_g, b_g, dummy, units="ABBAABBA"):
    """Strips and gates of a row of two-finger units (source s, drains a_d/b_d) with a dummy
    gate at each end (its outer strip on s: a shorted device)."""
    strips, gates = [s, s], [dummy]
    for u in units:
        d, g = (a_d, a_g) if u == "A" else (b_d, b_g)
        strips += [d, s]
        gates += [g, g]
    return strips + [s], gates + [dummy]


def build():
    L = Layout()
    X0, WIDTH = 0.0, 70.0         # left edge and width of the centre column (devices, resistors)

    # spine nets: each joins buses of several channels, the MIMs of its side, or the resistors
    left = ["VSS", "VDD", "tail", "OUTP", "x1", "nz1", "cm1", "ctl", "sa1", "sb1"]
    right = ["OUTN", "x2", "nz2", "cm1", "ctl", "sa2", "sb2"]
    L.spine("L", X0 - 2.0, left)
    L.spine("R", X0 + WIDTH + 2.0, right)
    spines = {}
    for side, nets in (("L", left), ("R", right)):
        for n in nets:
            spines.setdefault(n, []).append(side)

    # --- resistor block (bottom). Rcm1 = A1 + A2 and Rcm2 = B1 + B2, each half a serpentine of
    # 20 legs, placed A1 B1 B2 A2 and joined in C5; Rz1 and Rz2 (W=1 L=18) at the two ends.
    w, pitch, legs, leg = 0.35, 0.8, 20, 52.99
    y_r = 3.0
    xr = X0 + 1.0
    xs = xr + 2.0
    heads = {}
    for k, name in enumerate(["A1", "B1", "B2", "A2"]):
        heads[name] = L.serpentine(xs + k * legs * pitch, y_r, legs, leg, w, pitch)
    x_end = xs + 4 * legs * pitch - pitch + w
    rz = {}
    for name, x in (("Rz1", xr), ("Rz2", x_end + 1.0)):
        L.rect(POLY, x, y_r + leg - 18.0, x + 1.0, y_r + leg)
        L.rect(POLYRES, x, y_r + leg - 18.0, x + 1.0, y_r + leg)
        rz[name] = (L.res_head(x + 0.5, y_r + leg, 1.0, 1), L.res_head(x + 0.5, y_r + leg - 18.0, 1.0, -1))
    rx0, rx1 = xr - 0.6, x_end + 2.0 + 0.6
    ry0, ry1 = y_r - w - 0.6, y_r + leg + 2.2 + 0.6
    L.rect(RPM, rx0, ry0, rx1, ry1)
    L.rect(PSDM, rx0 + 0.1, ry0 + 0.1, rx1 - 0.1, ry1 - 0.1)
    L.rect(NPC, rx0 + 0.2, ry0 + 0.2, rx1 - 0.2, ry1 - 0.2)

    # channel C5 above the resistor block: its nets, the halves' joins rA and rB
    top = L.channel("C5", ry1 + 0.8, ["x1", "nz1", "cm1", "rA", "rB", "nz2", "x2"])

    def up(net, pt):
        L.pins.setdefault("C5", []).append((net, pt[0], pt[1] + 0.99, 1))
    for name, (a, b) in (("A1", ("x1", "rA")), ("B1", ("cm1", "rB")), ("B2", ("rB", "x2")),
                         ("A2", ("rA", "cm1"))):
        up(a, heads[name][0])
        up(b, heads[name][1])
    for name, xnet, znet, d in (("Rz1", "x1", "nz1", -1.2), ("Rz2", "x2", "nz2", 1.2)):
        t, b = rz[name]
        up(xnet, t)
        # bottom head: met1 back up beside the leg
        L.rect(M1, b[0] - 0.16 * (d < 0 and -1 or 1), b[1] - 0.2, b[0] + d, b[1] + 0.2)
        L.pins["C5"].append((znet, b[0] + d, b[1] - 0.2, 1))

    # --- device rows, from the bottom up
    y = top + 0.6
    L.tap_bar(X0, X0 + WIDTH, y + 0.3, False, "VSS")
    top = L.channel("C4", y + 1.6, ["PHI1", "PHI2", "PHI1B", "PHI2B"])
    # R4: SC CMFB switches, two PMOS islands in their own n-well (left), two NMOS islands
    y4 = top + 0.9
    sw_o = (["OUTP", "sa1", "VCM", "sa2", "OUTN"], ["PHI2", "PHI1", "PHI1", "PHI2"])
    sw_c = (["ctl", "sb1", "NBIAS", "sb2", "ctl"], ["PHI2", "PHI1", "PHI1", "PHI2"])
    xnw0 = X0 + 0.5
    x = xnw0 + 2.2
    for strips, gates in (sw_o, sw_c):
        x = L.mos(x, y4, True, True, 1.0, 0.35, strips, [g + "B" for g in gates], True, "C3", "C4",
                  sw=0.4) + 3.0
    xnw1 = x - 2.0
    L.rect(NWELL, xnw0, y4 - 1.2, xnw1, y4 + 2.2)
    L.rect(TAP, xnw0 + 0.4, y4 - 0.6, xnw0 + 1.0, y4 + 1.6)           # n-tap of that well
    L.rect(NSDM, xnw0 + 0.27, y4 - 0.73, xnw0 + 1.13, y4 + 1.73)
    L.rect(LI, xnw0 + 0.535, y4 - 0.5, xnw0 + 0.865, y4 + 1.5)
    L.cuts(LICON, 0.17, 0.17, xnw0 + 0.7, y4 + 0.5, 1.9)
    L.via(xnw0 + 0.7, y4 + 1.3, 0, 2)
    vdd_x = L.cols[("L", "VDD")]
    L.rect(M2, vdd_x, y4 + 1.1, xnw0 + 0.7, y4 + 1.5)
    L.via(vdd_x, y4 + 1.3, 2, 3)
    L.col_pts.setdefault(("L", "VDD"), []).append(y4 + 1.3)
    x = xnw1 + 1.5
    for strips, gates in (sw_o, sw_c):
        x = L.mos(x, y4, False, True, 1.0, 0.15, strips, gates, True, "C3", "C4", sw=0.4) + 3.0
    top = L.channel("C3", y4 + 1.9, ["ctl", "NBIAS", "VSS", "OUTP", "OUTN", "sa1", "sa2", "sb1",
                                     "sb2", "VCM"])
    L.tap_bar(X0, X0 + WIDTH, top + 0.5, False, "VSS")
    # R3: sinks XM7 (A) / XM8 (B), 8 units, and the tail XM0, 2 units: strips up into C2, gates
    # down into C3
    y3 = top + 1.8
    s, g = abba("VSS", "OUTP", "OUTN", "ctl", "ctl", "VSS")
    x = L.mos(X0 + 2.0, y3, False, False, 4.5, 2.0, s, g, True, "C2", "C3")
    s, g = abba("VSS", "tail", "tail", "NBIAS", "NBIAS", "VSS", units="AA")
    L.mos(x + 2.5, y3, False, False, 4.0, 2.0, s, g, True, "C2", "C3")
    top = L.channel("C2", y3 + 4.5 + 0.6, ["INP", "INN", "tail", "VSS", "OUTP", "OUTN"])
    L.tap_bar(X0, X0 + WIDTH, top + 0.5, False, "VSS")
    # R2: input pair XM1 (A) / XM2 (B), lvt, 8 units: strips up into C1, gates down into C2
    y2 = top + 1.8
    s, g = abba("tail", "x1", "x2", "INP", "INN", "tail")
    L.mos(X0 + 5.0, y2, False, True, 12.5, 3.0, s, g, True, "C1", "C2")
    L.tap_bar(X0, X0 + WIDTH, y2 + 12.5 + 0.9, False, "VSS")
    top = L.channel("C1", y2 + 12.5 + 1.8, ["VDD", "x1", "x2", "tail"])
    # n-well of the PMOS band from here up, with an n-tap stripe at each side of the band
    ynw0 = top + 0.2
    L.tap_bar(X0 + 1.0, X0 + WIDTH - 1.0, ynw0 + 0.9, True, "VDD")
    y1 = ynw0 + 2.6
    # R1: loads XM3 (A) / XM4 (B): strips down into C1, gates up into C0; stage 2 XM5 (A) /
    # XM6 (B): strips up into C0, gates down into C1
    s, g = abba("VDD", "x1", "x2", "cm1", "cm1", "VDD")
    x = L.mos(X0 + 1.2, y1, True, True, 7.5, 2.0, s, g, False, "C1", "C0")
    s, g = abba("VDD", "OUTP", "OUTN", "x1", "x2", "VDD")
    L.mos(x + 2.0, y1, True, True, 13.5, 1.0, s, g, True, "C0", "C1")
    top = L.channel("C0", y1 + 13.5 + 0.6, ["cm1", "VDD", "OUTP", "OUTN"])
    L.tap_bar(X0 + 1.0, X0 + WIDTH - 1.0, top + 0.5, True, "VDD")
    L.rect(NWELL, X0 + 0.3, ynw0, X0 + WIDTH - 0.3, top + 1.5)
    L.route(spines)

    # --- MIMs: P side left of the left spine, N side mirrored right of the right spine
    caps = [(11.0, "sa1", "sb1", "sa2", "sb2"), (10.0, "x1", "cm1", "x2", "cm1"),
            (22.21, "OUTP", "ctl", "OUTN", "ctl")] + [(23.3, "nz1", "OUTP", "nz2", "OUTN")] * 3
    xl = min(L.cols[("L", n)] for n in left) - COL_W / 2 - 2.0 - 1.6
    xr_ = max(L.cols[("R", n)] for n in right) + COL_W / 2 + 2.0 + 1.6
    yc = 1.0
    for side, tp, bp, tn, bn in caps:
        L.mim(xl - side, yc, side, tp, bp, "L")
        L.mim(xr_, yc, side, tn, bn, "R")
        yc += side + 0.28 + 2.2
    L.draw_spines()
    return L


def render_png(cell, path):
    """A small picture of the layout: the main drawn layers, filled, with a legend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    shown = [(NWELL, "n-well", "#f3ead2", 1.0), (RPM, "res_high_po", "#ead1f5", 1.0),
             (DIFF, "diffusion", "#43a047", 0.9), (TAP, "tap", "#1b5e20", 0.9),
             (POLY, "poly", "#e53935", 0.8), (M1, "met1", "#1e88e5", 0.6),
             (M2, "met2", "#fb8c00", 0.7), (M3, "met3", "#8d6e63", 0.45),
             (CAPM, "MIM (capm)", "#fdd835", 0.9), (M4, "met4", "#26a69a", 0.35)]
    fig, ax = plt.subplots(figsize=(8.0, 6.6), dpi=100)
    for layer, name, colour, alpha in shown:
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"ota1, drawn by layout/ota1.py: {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=11)
    ax.legend(handles=[Patch(color=c, alpha=min(1, a + 0.2), label=n) for _, n, c, a in shown],
              loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw ota1 (cells/ota1.spice) as GDS.")
    ap.add_argument("gds", help="output GDS path, e.g. build/gds/ota1.gds")
    ap.add_argument("--png", help="also write a picture of the layout to this PNG path")
    args = ap.parse_args(argv)
    if not args.gds.endswith(".gds"):
        ap.error(f"the output path must end in .gds: {args.gds!r}")
    if args.png is not None and not args.png.endswith(".png"):
        ap.error(f"the picture's path must end in .png: {args.png!r}")
    for path in filter(None, (args.gds, args.png)):
        folder = os.path.dirname(path) or "."
        if not os.path.isdir(folder):
            ap.error(f"no folder {folder!r} for {path!r}")
    L = build()
    L.lib.write_gds(args.gds)
    if args.png:
        render_png(L.cell, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
