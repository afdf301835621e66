"""res_high_po as the kit's model computes it, and the distributed RC that its model lumps.

The kit's sky130_fd_pr__res_high_po (libs.tech/combined/continuous/models_resistors.spice) is one
contact head and a body:
    weff   = W - 0.001 - 0.0672 max(0.69 - W, 0)            (um; sw_polycd = 0 at tt)
    R_head = 345.8312 / (weff + 0.1558)                      (Ohm)
    R_body = rs (L + 0.247) / weff  (1 + tc1 (T - 30) + tc2 (T - 30)^2), rs = 325 Ohm/sq at tt,
             tc1 = 0.514e-3, tc2 = 0.122e-5
and its substrate capacitance 1.06e-4 F/m^2 x weff x (L + 2.08), half at each end. A resistor
driven at one end into a virtual ground at the other delays its current by the first moment of its
distributed RC, R C / 6, which the lumped halves hide (a half at the driven end is charged by the
switch, the other sits on the virtual ground). The cells therefore split each long resistor into
SEGMENTS pieces in series: the kit's halves then land on the inner nodes (C / SEGMENTS each), and the
cells add the body's edge capacitance there, which the kit's model leaves out: 55.27 aF per um of
each edge (the poly-to-substrate perimeter figure of the kit's Magic extraction rules, sky130A.tech).
An N-piece ladder delays by R C (N^2 - 1) / (6 N^2): 94 % of the distributed line's at N = 4.
"""

import math

RS_TT = 325.0  # Ohm/sq, body sheet resistance at tt
HEAD_RSH = 345.8312  # Ohm, the contact head's sheet figure
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0
AREA_CAP = 1.06e-4  # F/m^2: the kit's model
EDGE_CAP = 55.27e-18  # F/um of each edge: the kit's Magic rules (poly to substrate, perimeter)
SEGMENTS = 4  # pieces of a segmented resistor in the cells


def weff(w):
    if w < 0.35:
        raise ValueError(f"res_high_po width {w} um is under the kit's 0.35 um")
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def resistance(w, length, pieces=1, temp=27.0):
    """Ohms of `pieces` kit resistors of width w and length length/pieces each, in series, at tt."""
    if length <= 0 or pieces < 1:
        raise ValueError("length must be positive and pieces at least 1")
    we = weff(w)
    dt = temp - TNOM
    body = RS_TT * (length / pieces + 0.247) / we * (1 + TC1 * dt + TC2 * dt * dt)
    return pieces * (HEAD_RSH / (we + 0.1558) + body)


def length_for(r_ohm, w, pieces=1, temp=27.0):
    """The total drawn length (um) whose resistance is r_ohm (the inverse of resistance)."""
    fixed = resistance(w, 1e-9 * pieces, pieces, temp)
    slope = (resistance(w, 1.0 * pieces, pieces, temp) - fixed) / pieces
    if r_ohm <= fixed:
        raise ValueError(f"{r_ohm} Ohm is below the heads' {fixed:.0f} Ohm")
    return (r_ohm - fixed) / slope


def area_capacitance(w, length):
    """F: the kit model's substrate capacitance of the body (both halves)."""
    return AREA_CAP * 1e-12 * weff(w) * length


def edge_capacitance(length):
    """F: both edges' capacitance to substrate, which the kit's model leaves out."""
    return 2 * EDGE_CAP * length


def distributed_lag(r_ohm, w, length):
    """Seconds: the first moment R C / 6 of the distributed line, C = area + edges."""
    return r_ohm * (area_capacitance(w, length) + edge_capacitance(length)) / 6


def ladder_lag(r_ohm, w, length, pieces=SEGMENTS):
    """Seconds: what an N-piece ladder of the cells shows, R C (N^2 - 1) / (6 N^2)."""
    return distributed_lag(r_ohm, w, length) * (pieces * pieces - 1) / (pieces * pieces)
