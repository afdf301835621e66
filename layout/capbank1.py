"""Layout of capbank1 (cells/capbank1.spice): integrator 1's 6-bit MIM capacitor array.

python3 layout/capbank1.py OUT.gds [--png PATH] writes the top cell capbank1 (sky130, um, 5 nm grid)
and, with --png, a picture of it. The kit's sky130_fd_sc_hd cells are read from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds.

Floorplan (x right, y up):
- MIM array: 63 unit cap_mim_m3_1 (8.16 x 8.16 um) on a 9 x 7 grid at a 9.6 um pitch, in a ring of
  36 dummy units (11 x 9 in all). Bit k has 2^k units placed point-symmetrically about the array's
  centre unit (MAP below), so every bit's centroid is the array's centre. Every unit sees the same
  neighbours: units or dummies at 1.44 um on all four sides.
- BOT: one met3 sheet is every bottom plate (units, dummies, fixed MIMs). Dummy top plates (capm)
  are tied to BOT (a narrow met4 pad and a via3 onto the sheet beside each dummy): shorted, they
  carry no charge. Over each dummy a met4 shield of a unit plate's outline is tied to TOP.
- Bit top plates: each unit has the same met4 plate over a via3 array, then one via4 onto a vertical
  met5 line of its bit over its column; three line slots per column, each column holding three bits.
  Equal wiring: the step DNL sees any BOT-to-bit-node capacitance that is not the same per unit
  (32 units x 1 fF = 0.22 LSB at the MSB step), so a line meets BOT only across the 0.4 um gaps
  between plates: over the array it runs on plates of bit nodes, over the bottom dummy row on the
  dummies' TOP shields; and a unit at the array's edge faces a TOP shield where an inner unit faces
  another unit's plate. The met5 lines run down to six met4 bit buses under the array, and met3
  drops take each bus to its bit's switches. Every unit has the same plate, via3 array and via4.
- Fixed part: five 27.99 um MIMs, two left and three right of the array, their vertical met4 landing
  strips joined and taken to TOP by a met4 line between the bit buses and the BOT sheet.
- Switches (bottom centre), one slice a bit: an nfet_01v8_lvt row (Tn to TOP, Vn to VCM, one
  diffusion sharing the bit node tk) and a pfet_01v8_lvt row in an n-well (Vp, Tp); gates of both
  rows joined on the slice's left (D) and right (Dk complement) by met3; the kit's inv_1 making the
  complement sits under each slice, with a kit tap cell beside it. TOP and VCM on met2 rails, a
  p-tap strip (VSS) under the n row, an n-tap strip (VDD) over the p row.
Ports are labelled on metal in the top cell: VDD VSS (met1), VCM (met2), BOT D5..D0 (met3), TOP (met4).
"""

import argparse
import os
import sys

import gdstk

GRID = 0.005
UNIT = 8.16          # unit MIM side (cells/capbank1.spice)
FIXED = 27.99        # fixed MIM side
GAP = 1.44           # capm to capm: >= 0.84 (capm.2a), room for a dummy's via3 beside it
PITCH = UNIT + GAP   # 9.6 um: three met5 line slots (1.6 wide, 1.6 apart) a column
COLS, ROWS = 9, 7    # active units; odd x odd so that bit 0 can sit on the centre
SLOT_X = (1.6, 4.8, 8.0)   # met5 line centres in a column's pitch cell
BITS = range(6)
NF = {5: 4, 4: 2, 3: 1, 2: 1, 1: 1, 0: 1}             # fingers of each switch (cells/capbank1.spice)
WF = {5: 4.0, 4: 4.0, 3: 4.0, 2: 2.0, 1: 1.0, 0: 0.5}  # finger width
LN, LP = 0.15, 0.35  # switch lengths, n and p
SD = 0.29            # source/drain strip between gates: licon 0.17 + 2 x 0.06 to the gates
STRIP_IN = 0.25      # a fixed MIM's landing strip ends inside the capm
PLATE_X = 0.52       # a unit's met4 plate past its capm left and right: 0.6 um past the outer slots
PLATE_Y = 0.52       # and above and below: 0.4 um between plates (wide met4), little sheet under a line
TIE_X = (2.3, 2.66)  # a dummy's tie pad (one via3 wide), 0.62 um from met5 slots 1 and 2

L = {  # (layer, datatype) from the kit's layer map
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
PIN = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}


def common_centroid_map():
    """{(col, row): bit} over the 9 x 7 active grid (row 0 at the bottom). The centre column holds
    bit 0 on the centre unit, bit 1 on the two beside it and bit 2 on the four outer rows. The other
    columns hold one unit of bit 3, two of bit 4 and four of bit 5 each, on diagonals (c + 2r mod 7)
    in columns 0-3 and point-mirrored, (c, r) -> (8 - c, 6 - r), in columns 5-8."""
    m = {}
    for r, b in enumerate((2, 2, 1, 0, 1, 2, 2)):
        m[(4, r)] = b
    for c in range(4):
        for r in range(ROWS):
            v = (c + 2 * r) % 7
            b = 3 if v == 0 else 4 if v in (2, 5) else 5
            m[(c, r)] = b
            m[(COLS - 1 - c, ROWS - 1 - r)] = b
    return m


MAP = common_centroid_map()


def slot_bits(col):
    """Bits of a column's three met5 slots, left to right (mirrored about the centre column)."""
    if col == COLS // 2:
        return (1, 0, 2)
    return (5, 4, 3) if col < COLS // 2 else (3, 4, 5)


def g(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = L[layer]
        self.cell.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))),
                                      (g(max(x0, x1)), g(max(y0, y1))), layer=lay, datatype=dt))

    def box(self, layer, xc, yc, half_w, half_h=None):
        h = half_w if half_h is None else half_h
        self.rect(layer, xc - half_w, yc - h, xc + half_w, yc + h)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many size x size cuts as fit in the box at the given spacing, centred in it."""
        nx = int((x1 - x0 + space) / (size + space) + 1e-9)
        ny = int((y1 - y0 + space) / (size + space) + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"no {layer} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        sx = g(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)   # snap the origin, not
        sy = g(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)   # each corner
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def pin(self, metal, name, x0, y0, x1, y1):
        """A port: pin shape and label (datatype 16) and a text label (5) on the metal."""
        lay = PIN[metal]
        self.rect(metal, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=lay, datatype=16))
        xc, yc = g((x0 + x1) / 2), g((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (xc, yc), layer=lay, texttype=16))
        self.cell.add(gdstk.Label(name, (xc, yc), layer=lay, texttype=5))

    # --- vias -----------------------------------------------------------------------------------
    def stack(self, xc, yc, lo, hi):
        """Via stack at (xc, yc) from metal lo to metal hi (0 = li), with its landing pads: m1 and m2
        pads 0.32/0.37 um (via enclosures 0.085), m3/m4 pads 0.4 um."""
        pads = {1: 0.16, 2: 0.185, 3: 0.2, 4: 0.2}
        cuts = {1: ("mcon", 0.085), 2: ("via1", 0.075), 3: ("via2", 0.1), 4: ("via3", 0.1)}
        for m in range(lo + 1, hi + 1):
            layer, h = cuts[m]
            self.box(layer, xc, yc, h)
            self.box(f"m{m}", xc, yc, pads[m])

    # --- MIM ------------------------------------------------------------------------------------
    def mim(self, x0, y0, side, landing):
        """capm square on the BOT sheet and its top-plate landing in met4 over a via3 array (0.2 um
        cuts 0.2 apart, at least 0.26 um inside the capm and 0.065 inside the met4):
        "plate": a unit's plate, past the capm by 0.22 um left and right (beyond all three met5
            slots) and 0.52 um above and below (0.4 um between plates in a column): a line over the
            array meets plates of bit nodes and little of the BOT sheet, the same for every unit;
        "strip": a fixed MIM's vertical strip 1.2 um wide down its middle (joined to TOP outside);
        "tie_down" (up, left, right): a dummy's narrow pad, tied to the sheet by a via3 just past
            the capm on that side (the side away from the active units)."""
        self.rect("capm", x0, y0, x0 + side, y0 + side)
        if landing == "plate":
            self.rect("m4", x0 - PLATE_X, y0 - PLATE_Y, x0 + side + PLATE_X, y0 + side + PLATE_Y)
            self.cuts("via3", x0 + 0.26, y0 + 0.26, x0 + side - 0.26, y0 + side - 0.26, 0.2, 0.2)
        elif landing == "strip":
            c = x0 + side / 2
            self.rect("m4", c - 0.6, y0 + STRIP_IN, c + 0.6, y0 + side - STRIP_IN)
            self.cuts("via3", c - 0.535, y0 + STRIP_IN + 0.065, c + 0.535, y0 + side - STRIP_IN - 0.065,
                      0.2, 0.2)
        elif landing.startswith("tie_"):
            self.rect(*self.tie_pad(x0, y0, side, landing[4:]))
            xl, yl, xr, yr = self.tie_pad(x0, y0, side, landing[4:])[1:]
            self.cuts("via3", max(xl + 0.065, x0 + 0.26), max(yl + 0.065, y0 + 0.26),
                      min(xr - 0.065, x0 + side - 0.26), min(yr - 0.065, y0 + side - 0.26), 0.2, 0.2)
            xv = {"left": x0 - 0.3, "right": x0 + side + 0.3}.get(landing[4:], (xl + xr) / 2)
            yv = {"down": y0 - 0.3, "up": y0 + side + 0.3}.get(landing[4:], (yl + yr) / 2)
            self.box("via3", xv, yv, 0.1)   # on the sheet, 0.2 um from the capm
        else:
            raise ValueError(f"unknown MIM landing {landing!r}")

    @staticmethod
    def tie_pad(x0, y0, side, way):
        """A dummy's tie pad (met4): across the capm's edge on side `way`, one via3 wide, between
        met5 slots 1 and 2 (down, up) or at the same height (left, right)."""
        a, b = TIE_X
        if way == "down":
            return ("m4", x0 + a, y0 - 0.465, x0 + b, y0 + 2.0)
        if way == "up":
            return ("m4", x0 + a, y0 + side - 2.0, x0 + b, y0 + side + 0.465)
        if way == "left":
            return ("m4", x0 - 0.465, y0 + a, x0 + 2.0, y0 + b)
        if way == "right":
            return ("m4", x0 + side - 2.0, y0 + a, x0 + side + 0.465, y0 + b)
        raise ValueError(f"unknown tie side {way!r}")

    def shield(self, box, notch):
        """met4 box less a notch (both x0, y0, x1, y1)."""
        lay, dt = L["m4"]
        a = gdstk.rectangle((g(box[0]), g(box[1])), (g(box[2]), g(box[3])))
        b = gdstk.rectangle((g(notch[0]), g(notch[1])), (g(notch[2]), g(notch[3])))
        for p in gdstk.boolean(a, b, "not", layer=lay, datatype=dt):
            self.cell.add(p)

    # --- switches -------------------------------------------------------------------------------
    def switch_row(self, kind, x0, yd0, wf, n, rails):
        """One switch row of a slice: devices T (to TOP) and V (to VCM) of n fingers each in one
        diffusion sharing the bit node tk. kind "n": diffusion from yd0 up, gates joined below,
        TOP/VCM strips go down to the rails, tk strips up; kind "p" mirrored (diffusion from yd0
        down). Strips, left to right: n >= 2: tk (X tk)*n/2 (Y tk)*n/2; n = 1: X tk Y. For the n row
        X = TOP (gates D), Y = VCM (gates Dk complement); the p row has X = VCM (gates D), Y = TOP
        (gates complement), so each row's left gates are D and its right gates the complement.
        rails: {net: y of its met2 rail's centre}. Returns the tk strips' x and the gate bar y."""
        length = LN if kind == "n" else LP
        s = 1 if kind == "n" else -1
        x_net, y_net = ("TOP", "VCM") if kind == "n" else ("VCM", "TOP")
        if n == 1:
            nets = [x_net, "tk", y_net]
        else:
            nets = ["tk"] + [x_net, "tk"] * (n // 2) + [y_net, "tk"] * (n // 2)
        ng = len(nets) - 1
        total = len(nets) * SD + ng * length
        ya, yb = sorted((yd0, yd0 + s * wf))
        self.rect("diff", x0, ya, x0 + total, yb)
        tk_x = []
        # contact strips: licons (0.17, 0.34 pitch, 0.06 inside the diffusion), li, mcons, met1
        for i, net in enumerate(nets):
            xc = x0 + i * (SD + length) + SD / 2
            nlic = int((wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1
            span = (nlic - 1) * 0.34 + 0.17
            yl = (ya + yb) / 2 - span / 2
            for j in range(nlic):
                self.box("licon", xc, yl + j * 0.34 + 0.085, 0.085)
            self.rect("li", xc - 0.085, yl - 0.08, xc + 0.085, yl + span + 0.08)
            nmc = int((span + 0.16 - 0.17) / 0.36 + 1e-9) + 1
            mspan = (nmc - 1) * 0.36 + 0.17
            ym = (ya + yb) / 2 - mspan / 2
            for j in range(nmc):
                self.box("mcon", xc, ym + j * 0.36 + 0.085, 0.085)
            if net == "tk":
                tk_x.append(xc)
                self.rect("m1", xc - 0.13, ym - 0.06, xc + 0.13, ym + mspan + 0.06)
                self.rect("m1", xc - 0.13, (ya + yb) / 2, xc + 0.13, Y_TK)   # on to the tk bar
            else:
                yr = rails[net]
                self.rect("m1", xc - 0.13, min(ym - 0.06, yr - 0.16), xc + 0.13,
                          max(ym + mspan + 0.06, yr + 0.16))
                self.box("via1", xc, yr, 0.075)
        # gates and their two bars (left: first half, right: second half), 0.13 past the diffusion
        y_gate0, y_gate1 = ya - 0.13, yb + 0.13
        bar = (ya - 0.46, ya - 0.13) if kind == "n" else (yb + 0.13, yb + 0.46)
        gx = [x0 + SD + i * (SD + length) for i in range(ng)]
        for x in gx:
            self.rect("poly", x, y_gate0, x + length, y_gate1)
        half = ng // 2
        yc = (bar[0] + bar[1]) / 2
        return tk_x, gx, half, length, bar, yc

    def gate_pad(self, xc, yc):
        """Poly contact (licon 0.17, poly and li 0.08 around, npc 0.1 around) with a stack to met3."""
        self.box("poly", xc, yc, 0.165)
        self.box("licon", xc, yc, 0.085)
        self.box("npc", xc, yc, 0.185)
        self.box("li", xc, yc, 0.165)
        self.stack(xc, yc, 0, 3)


# --- the drawing ---------------------------------------------------------------------------------
Y_VDD, Y_VSS = 0.0, 2.72         # inverter row rails (the kit cell mirrored: VPWR below)
Y_PTAP = 3.505                   # p-tap strip centre (VSS)
Y_NTOP, Y_NVCM = 4.4, 5.1        # n row's met2 rails
Y_N0 = 6.0                       # n diffusions' bottom
Y_TK = 10.65                     # tk met1 bar between the rows
Y_NW0, Y_NW1 = 10.5, 18.4        # switch n-well
Y_P1 = 15.2                      # p diffusions' top
Y_PVCM, Y_PTOP = 16.3, 17.0      # p row's met2 rails
Y_NTAP = 17.805                  # n-tap strip centre (VDD)
Y_BUS0, BUS_PITCH = 20.1, 1.8    # met4 bit buses (1.2 wide), bit order below
Y_TOPLINE = 30.5                 # met4 TOP line to the fixed MIMs, between the buses and the sheet
BUS_ORDER = (5, 4, 3, 2, 1, 0)   # lowest first
Y_SHEET = 32.0                   # BOT sheet's lower edge
SHEET_ENC = 0.5                  # BOT sheet around the outer capms


def load_kit_cells(lib):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (the kit's standard cells are read from it)")
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not os.path.isfile(path):
        raise RuntimeError(f"kit standard-cell GDS not found: {path}")
    kit = gdstk.read_gds(path)
    cells = {}
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
        found = [c for c in kit.cells if c.name == name]
        if not found:
            raise RuntimeError(f"{name} not in {path}")
        cells[name] = found[0]
        lib.add(found[0])
    return cells


def is_dummy(i, j):
    return 0 <= i < COLS + 2 and 0 <= j < ROWS + 2 and (i - 1, j - 1) not in MAP


def dummy(d, i, j, ux, uy):
    """Dummy (i, j) of the ring: its capm tied to BOT on the side away from the array, and a met4
    shield of a unit plate's outline over it, tied to TOP, so that a unit next to a dummy sees the
    same plate at the same distance as next to another unit, at a node that is not BOT. The shields
    join their ring neighbours across the gaps (the notch round the tie pad is on the outer side),
    and the bottom row's reach down to the TOP line; the bit lines leave the array over them."""
    way = "down" if j == 0 else "up" if j == ROWS + 1 else "left" if i == 0 else "right"
    d.mim(ux, uy, UNIT, "tie_" + way)
    box = [ux - PLATE_X, uy - PLATE_Y, ux + UNIT + PLATE_X, uy + UNIT + PLATE_Y]
    if j == 0:
        box[1] = Y_TOPLINE
    if is_dummy(i + 1, j):      # bridges over the gaps to the ring neighbours, right and up
        d.rect("m4", box[2], box[1], box[2] + PITCH - UNIT - 2 * PLATE_X, box[3])
    if is_dummy(i, j + 1):
        d.rect("m4", box[0], box[3], box[2], box[3] + PITCH - UNIT - 2 * PLATE_Y)
    _, x0, y0, x1, y1 = d.tie_pad(ux, uy, UNIT, way)
    notch = [x0 - 0.45, y0 - 0.45, x1 + 0.45, y1 + 0.45]     # wide met4 0.45 um from the pad
    outer = {"down": (1, Y_TOPLINE + 0.4), "up": (3, box[3] + 1), "left": (0, box[0] - 1),
             "right": (2, box[2] + 1)}[way]
    notch[outer[0]] = outer[1]
    d.shield(box, notch)


def build():
    lib = gdstk.Library("capbank1", unit=1e-6, precision=1e-9)
    kit = load_kit_cells(lib)
    top = lib.new_cell("capbank1")
    d = Drawing(top)

    # --- switch slices, bit 5 leftmost -----------------------------------------------------------
    slices = {}
    x0 = 3.6
    for k in (5, 4, 3, 2, 1, 0):
        n = NF[k]
        ns = 3 if n == 1 else 2 * n + 1
        lp = ns * SD + (ns - 1) * LP
        slices[k] = {"x0": x0, "lp": lp, "xd": x0 - 0.515, "xb": x0 + lp + 0.515,
                     "xt": x0 + lp / 2}
        x0 += lp + 3.0
    x_left = slices[5]["xd"] - 3.6
    x_right = slices[0]["xb"] + 2.2
    x_vdd = x_right - 0.6
    x_top, x_vcm = x_left + 0.6, x_left + 1.5

    for k, s in slices.items():
        x0, lp = s["x0"], s["lp"]
        tkn, gxn, half, ln, barn, ycn = d.switch_row("n", x0, Y_N0, WF[k], NF[k],
                                                      {"TOP": Y_NTOP, "VCM": Y_NVCM})
        tkp, gxp, _, lpp, barp, ycp = d.switch_row("p", x0, Y_P1, WF[k], NF[k],
                                                    {"TOP": Y_PTOP, "VCM": Y_PVCM})
        # gate bars and pads: left pads D, right pads the complement, both rows at xd / xb
        for gx, length, (b0, b1), yc in ((gxn, ln, barn, ycn), (gxp, lpp, barp, ycp)):
            d.rect("poly", s["xd"] - 0.165, b0, gx[half - 1] + length, b1)
            d.rect("poly", gx[half], b0, s["xb"] + 0.165, b1)
            d.gate_pad(s["xd"], yc)
            d.gate_pad(s["xb"], yc)
        # tk: met1 bar joining both rows' tk strips, stack to met3 and up to the bit bus
        xs = tkn + tkp
        d.rect("m1", min(xs) - 0.13, Y_TK - 0.2, max(xs) + 0.13, Y_TK + 0.2)
        d.stack(s["xt"], Y_TK, 1, 3)
        s["yn_pad"], s["yp_pad"] = ycn, ycp

    # implants, threshold layer and well of the switch rows (one strip each across the slices)
    xs0 = slices[5]["x0"] - 1.0
    xs1 = slices[0]["x0"] + slices[0]["lp"] + 1.0
    d.rect("nsdm", slices[5]["x0"] - 0.125, Y_N0 - 0.125, xs1 - 0.875, Y_N0 + 4.0 + 0.125)
    d.rect("psdm", slices[5]["x0"] - 0.125, Y_P1 - 4.0 - 0.125, xs1 - 0.875, Y_P1 + 0.125)
    d.rect("lvtn", xs0 - 0.3, Y_N0 - 0.6, xs1 + 0.3, Y_N0 + 4.0 + 0.3)
    d.rect("lvtn", xs0 - 0.3, Y_P1 - 4.0 - 0.3, xs1 + 0.3, Y_P1 + 0.6)
    d.rect("nwell", x_left + 2.2, Y_NW0, x_right - 1.2, Y_NW1)

    # tap strips: p-tap (VSS) under the n row, n-tap (VDD) over the p row
    for yc, impl in ((Y_PTAP, "psdm"), (Y_NTAP, "nsdm")):
        tx0, tx1 = x_left + 2.6, x_right - 1.6
        d.rect("tap", tx0, yc - 0.205, tx1, yc + 0.205)
        d.rect(impl, tx0 - 0.125, yc - 0.33, tx1 + 0.125, yc + 0.33)
        d.cuts("licon", tx0 + 0.12, yc - 0.085, tx1 - 0.12, yc + 0.085, 0.17, 0.17)
        d.rect("li", tx0 + 0.04, yc - 0.085, tx1 - 0.04, yc + 0.085)
        d.cuts("mcon", tx0 + 0.12, yc - 0.085, tx1 - 0.12, yc + 0.085, 0.17, 0.19)

    # met1 rails: VDD (inverter VPWR), VSS (inverter VGND and the p-tap), VDD (n-tap)
    d.pin("m1", "VDD", x_left, Y_VDD - 0.24, x_right, Y_VDD + 0.24)
    d.pin("m1", "VSS", x_left, Y_VSS - 0.24, x_right, Y_PTAP + 0.395)
    d.rect("m1", x_left + 2.2, Y_NTAP - 0.4, x_right, Y_NTAP + 0.4)
    # VDD: met3 at the right end joins the two VDD rails
    d.stack(x_vdd, Y_VDD, 1, 3)
    d.stack(x_vdd, Y_NTAP, 1, 3)
    d.rect("m3", x_vdd - 0.2, Y_VDD - 0.2, x_vdd + 0.2, Y_NTAP + 0.2)

    # TOP and VCM met2 rails of both rows, joined by met3 at the left end
    xr1 = slices[0]["xb"] + 0.6
    for y in (Y_NTOP, Y_NVCM, Y_PVCM, Y_PTOP):
        d.rect("m2", x_left + 0.3, y - 0.2, xr1, y + 0.2)
    for xv, ys in ((x_top, (Y_NTOP, Y_PTOP)), (x_vcm, (Y_NVCM, Y_PVCM))):
        for y in ys:
            d.stack(xv, y, 2, 3)
        d.rect("m3", xv - 0.2, ys[0] - 0.2, xv + 0.2, ys[1] + 0.2)
    d.pin("m2", "VCM", x_left + 0.3, Y_NVCM - 0.2, x_vcm - 0.4, Y_NVCM + 0.2)

    # inverters (kit inv_1, mirrored: VPWR at y = 0) with a kit tap cell on their left
    inv, tapc = kit["sky130_fd_sc_hd__inv_1"], kit["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    for k, s in slices.items():
        xi = s["xd"] - 0.445           # inverter A over the D line
        top.add(gdstk.Reference(inv, (g(xi), Y_VSS), x_reflection=True))
        top.add(gdstk.Reference(tapc, (g(xi - 0.46), Y_VSS), x_reflection=True))
        ya = Y_VSS - 1.19                 # A: mcon on its li pin
        yy = Y_VSS - 0.685                # Y: mcon on its li, below the A pad
        d.stack(s["xd"], ya, 0, 3)
        d.stack(xi + 0.905, yy, 0, 2)
        d.rect("m2", xi + 0.72, yy - 0.185, s["xb"] + 0.185, yy + 0.185)
        d.stack(s["xb"], yy, 2, 3)
        # D line: from the pin at the bottom edge to both rows' left pads; complement line
        d.pin("m3", f"D{k}", s["xd"] - 0.2, -1.2, s["xd"] + 0.2, -0.6)
        d.rect("m3", s["xd"] - 0.2, -1.2, s["xd"] + 0.2, s["yp_pad"] + 0.2)
        d.rect("m3", s["xb"] - 0.2, yy - 0.2, s["xb"] + 0.2, s["yp_pad"] + 0.2)

    # --- MIM array ------------------------------------------------------------------------------
    xc = (x_left + x_right) / 2
    xa = g(xc - (COLS + 2) * PITCH / 2)          # pitch grid's lower-left corner (with dummies)
    ya = Y_SHEET + SHEET_ENC - GAP / 2
    lines = {k: [] for k in BITS}                 # (x, y of the unit's via4) per bit
    for i in range(COLS + 2):
        for j in range(ROWS + 2):
            ux, uy = xa + i * PITCH + GAP / 2, ya + j * PITCH + GAP / 2
            act = (i - 1, j - 1)
            if act in MAP:
                d.mim(ux, uy, UNIT, "plate")
                k = MAP[act]
                sx = xa + i * PITCH + SLOT_X[slot_bits(act[0]).index(k)]
                d.box("via4", sx, uy + UNIT / 2, 0.4)
                lines[k].append((sx, uy + UNIT / 2))
            else:
                dummy(d, i, j, ux, uy)
    arr_x1 = xa + (COLS + 2) * PITCH
    arr_y1 = ya + (ROWS + 2) * PITCH

    # fixed MIMs: two on the left, three on the right, plates joined by met4
    fx_l = xa + GAP / 2 - GAP - FIXED
    fx_r = arr_x1 - GAP / 2 + GAP
    fpitch = FIXED + GAP
    yl0 = ya + (ROWS + 2) * PITCH / 2 - (2 * FIXED + GAP) / 2
    fixed = [(fx_l, yl0 + m * fpitch) for m in range(2)] + \
            [(fx_r, ya + GAP / 2 + m * fpitch) for m in range(3)]
    for x, y in fixed:
        d.mim(x, y, FIXED, "strip")
    for x, ys in ((fx_l, [f[1] for f in fixed[:2]]), (fx_r, [f[1] for f in fixed[2:]])):
        xm = x + FIXED / 2          # strips joined across the gaps and down to the TOP line
        d.rect("m4", xm - 0.6, Y_TOPLINE - 0.4, xm + 0.6, max(ys) + STRIP_IN)
    # BOT sheet under all plates
    sheet_x0, sheet_x1 = fx_l - SHEET_ENC, fx_r + FIXED + SHEET_ENC
    sheet_y1 = max(arr_y1 - GAP / 2, fixed[-1][1] + FIXED) + SHEET_ENC
    d.rect("m3", sheet_x0, Y_SHEET, sheet_x1, sheet_y1)
    d.pin("m3", "BOT", sheet_x0, Y_SHEET, sheet_x0 + 2.0, Y_SHEET + 2.0)

    # TOP: met4 line from the left fixed column to the right one, met3/via3 from the TOP rails
    d.pin("m4", "TOP", fx_l + FIXED / 2 - 2.0, Y_TOPLINE - 0.4, fx_r + FIXED / 2 + 2.0,
          Y_TOPLINE + 0.4)
    d.rect("m3", x_top - 0.2, Y_PTOP, x_top + 0.2, Y_TOPLINE + 0.2)
    d.stack(x_top, Y_TOPLINE, 3, 4)

    # bit lines (met5, over their columns) down to the bit buses (met4), met3 drops to the slices
    for n, k in enumerate(BUS_ORDER):
        yb = Y_BUS0 + n * BUS_PITCH
        cols = {}
        for x, y in lines[k]:
            cols.setdefault(x, []).append(y)
        xs = sorted(cols) + [slices[k]["xt"]]
        d.rect("m4", min(xs) - 0.6, yb - 0.6, max(xs) + 0.6, yb + 0.6)
        for x, ys in cols.items():
            d.rect("m5", x - 0.8, yb - 0.8, x + 0.8, max(ys) + 0.8)
            d.box("via4", x, yb, 0.4)
        xt = slices[k]["xt"]
        d.rect("m3", xt - 0.2, Y_TK, xt + 0.2, yb + 0.2)
        d.box("via3", xt, yb, 0.1)
    return lib, top


# --- picture -------------------------------------------------------------------------------------
def draw_png(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    bit_colour = {0: "#d62728", 1: "#ff7f0e", 2: "#bcbd22", 3: "#2ca02c", 4: "#17becf", 5: "#1f77b4"}
    fig, ax = plt.subplots(figsize=(7.5, 6.0), dpi=110)
    flat = top.copy("flat").flatten()

    def layer(name, **kw):
        lay, dt = L[name]
        polys = [p.points for p in flat.polygons if p.layer == lay and p.datatype == dt]
        ax.add_collection(PolyCollection(polys, **kw))

    layer("m3", facecolors="#d0d0d0", edgecolors="none")
    # capm coloured by bit (dummies white), from its place on the pitch grid
    lay, dt = L["capm"]
    units = [p for p in flat.polygons if p.layer == lay and p.datatype == dt]
    boxes = [p.bounding_box() for p in units]
    small = [b[0] for b in boxes if abs(b[1][0] - b[0][0] - UNIT) < 0.01]
    x_a, y_a = min(x for x, _ in small), min(y for _, y in small)
    colours = []
    for p in units:
        (x0, y0), (x1, _) = p.bounding_box()
        if abs(x1 - x0 - UNIT) > 0.01:
            colours.append("#9e9e9e")
            continue
        act = (round((x0 - x_a) / PITCH) - 1, round((y0 - y_a) / PITCH) - 1)
        colours.append(bit_colour.get(MAP.get(act), "#ffffff"))
    ax.add_collection(PolyCollection([p.points for p in units], facecolors=colours, edgecolors="k",
                                     linewidths=0.3))
    for name, colour, alpha in (("nwell", "#e8d8a0", 0.6), ("diff", "#4caf50", 1.0),
                                ("poly", "#e53935", 1.0), ("m1", "#3949ab", 0.5),
                                ("m2", "#8e24aa", 0.5), ("m4", "#6d4c41", 0.25),
                                ("m5", "#212121", 0.35)):
        layer(name, facecolors=colour, edgecolors="none", alpha=alpha)
    for lbl in top.labels:
        if lbl.texttype == 16:
            ax.text(lbl.origin[0], lbl.origin[1], lbl.text, fontsize=6, ha="center", va="center",
                    color="k", bbox={"facecolor": "white", "alpha": 0.7, "pad": 0.5, "lw": 0})
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ax.set_xlim(bx0 - 2, bx1 + 2)
    ax.set_ylim(by0 - 2, by1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    handles = [plt.Rectangle((0, 0), 1, 1, fc=bit_colour[k]) for k in sorted(bit_colour)]
    ax.legend(handles + [plt.Rectangle((0, 0), 1, 1, fc="white", ec="k")],
              [f"bit {k} ({2 ** k})" for k in sorted(bit_colour)] + ["dummy"],
              fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.set_title("capbank1 (layout/capbank1.py): unit MIMs by bit, met4 plates (brown), "
                 "met5 bit lines (grey), switches", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="GDS file to write (.gds)")
    ap.add_argument("--png", help="also write a picture of the layout (.png)")
    args = ap.parse_args(argv)
    if not args.out.endswith(".gds"):
        ap.error(f"output must be a .gds file: {args.out!r}")
    if args.png is not None and not args.png.endswith(".png"):
        ap.error(f"--png must name a .png file: {args.png!r}")
    for p in filter(None, (args.out, args.png)):
        parent = os.path.dirname(os.path.abspath(p))
        if not os.path.isdir(parent):
            ap.error(f"folder does not exist: {parent}")
    try:
        lib, top = build()
    except (RuntimeError, ValueError) as e:
        print(f"capbank1.py: error: {e}", file=sys.stderr)
        return 1
    lib.write_gds(args.out)
    if args.png:
        draw_png(top, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
