"""The cells' component values against design/loop_design.json (design review RV-4).

Each loop resistor of the cells is a ladder of kit res_high_po pieces (design/resistors.py): its
total resistance (the kit's formula at tt, 27 C) must be the design's within 0.2 %, its width and
piece count the design's, and every inner node must carry the pieces' edge capacitance. The summer's
ladder must give the design's thresholds, and each capacitor array its 0.66 Cnom fixed part and
0.0115 Cnom unit.
"""

import json
import re
from collections import defaultdict
from pathlib import Path

import pytest

from design import resistors as R

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "loop_design.json").read_text())

# cell -> {instance pattern (without the piece suffix): design resistor}
GROUPS = {
    "int1": {r"XRin[pn]": "Rin"},
    "dac1": {r"XR[pn][0-3]": "Ru1", r"XRk(a|an|b|bn)": "Rk1"},
    "int2": {r"XR2[pn]": "R2"},
    "dac2": {r"XR[pn][0-3]": "Ru2"},
    "summer": {r"XRs1[pn]": "Rs1", r"XRe[0-3][pn]": "Rs3", r"XRk[ab][pn]": "Rsk", r"XRd[ab][pn]": "Rsd"},
}
RES = re.compile(r"^(X\S+?)(?:_(\d+))? (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po W=(\S+) L=(\S+)\s*$")
CAP = re.compile(r"^(C\S+) (\S+) (\S+) ([0-9.]+)f\s*$")


def lines(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()


def ladders(cell):
    """instance -> list of (piece number, node a, node b, W, L), and node -> capacitance to VSS (F)."""
    found, caps = defaultdict(list), defaultdict(float)
    for line in lines(cell):
        m = RES.match(line)
        if m:
            found[m.group(1)].append((int(m.group(2) or 0), m.group(3), m.group(4), float(m.group(6)), float(m.group(7))))
        m = CAP.match(line)
        if m and m.group(3) == "VSS":
            caps[m.group(2)] += float(m.group(4)) * 1e-15
    return found, caps


def design_resistor(name):
    return DESIGN["resistors"][name]


CASES = [(cell, pattern, name) for cell, group in GROUPS.items() for pattern, name in group.items()]


@pytest.mark.parametrize("cell,pattern,name", CASES)
def test_ladders_equal_the_design(cell, pattern, name):
    found, caps = ladders(cell)
    instances = {k: v for k, v in found.items() if re.fullmatch(pattern, k)}
    assert instances, f"{cell}: no resistor {pattern}"
    want = design_resistor(name)
    for inst, pieces in instances.items():
        pieces.sort()
        assert [p[0] for p in pieces] == list(range(1, want["segments"] + 1)), f"{cell} {inst}: pieces {pieces}"
        widths = {p[3] for p in pieces}
        lengths = [p[4] for p in pieces]
        assert widths == {want["w_um"]}, f"{cell} {inst}: width {widths}"
        assert max(lengths) - min(lengths) < 0.01, f"{cell} {inst}: unequal pieces {lengths}"
        total = R.resistance(want["w_um"], sum(lengths), len(pieces))
        assert total == pytest.approx(want["ohm"], rel=2e-3), f"{cell} {inst}: {total:.0f} Ohm against {want['ohm']:.0f}"
        # a chain: piece k ends where piece k + 1 starts, and each inner node has the edge capacitance
        for (_, _, b, _, length), (_, a, _, _, _) in zip(pieces, pieces[1:]):
            assert a == b, f"{cell} {inst}: the pieces do not chain at {b}/{a}"
            assert caps[b] == pytest.approx(2 * R.EDGE_CAP * length, rel=0.02), f"{cell} {inst}: node {b} has {caps[b]}"


def test_summer_ladder_gives_the_design_thresholds():
    units = []
    for line in lines("summer"):
        m = re.match(r"^XRl\d+ (\S+)\s+(\S+)\s+VSS sky130_fd_pr__res_high_po W=(\S+) L=(\S+)", line)
        if m:
            units.append((m.group(1), m.group(2)))
    assert len(units) == 52, f"{len(units)} ladder units"
    order = [units[0][0]] + [b for _, b in units]
    taps = {name: order.index(name) for name in ("LT3", "LT2", "LT1", "LT0")}
    span = len(units)
    # tap voltages fall from VREFP (index 0) to VREFN (index 52); thresholds are differences of taps
    volts = {k: -i / span for k, i in taps.items()}
    got = sorted([volts["LT0"] - volts["LT3"], volts["LT1"] - volts["LT2"], volts["LT2"] - volts["LT1"], volts["LT3"] - volts["LT0"]])
    want = DESIGN["nominal"]["thresholds_v"]
    assert got == pytest.approx(want, rel=1e-3)


@pytest.mark.parametrize("cell,cnom", [("capbank1", "C1nom"), ("capbank2", "C2nom")])
def test_capacitor_array_equals_the_design(cell, cnom):
    mims = []
    for line in lines(cell):
        m = re.match(r"^X(\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", line)
        if m:
            mims.append((m.group(1), m.group(2), float(m.group(4)), float(m.group(5))))
    farad = lambda w, l: 2e-15 * (w + 0.15) * (l + 0.15)  # the cells' own figure: 2 fF/um^2, 0.15 um edge
    fixed = sum(farad(w, l) for name, top, w, l in mims if top == "TOP")
    units = [(name, top, w, l) for name, top, w, l in mims if re.fullmatch(r"t[0-5]", top)]
    c = DESIGN["nominal"][cnom]
    assert fixed == pytest.approx(0.66 * c, rel=0.01)
    assert len(units) == 63
    for _, _, w, l in units:
        assert farad(w, l) == pytest.approx(0.0115 * c, rel=0.01)
