"""Tests of layout/ota1.py: it writes a GDS whose top cell labels every port on metal, its devices
are where the schematic wants them, and a bad argument stops it with a clear error."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ota1.py"
METAL_TEXT = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, timeout=120, cwd=ROOT)


def subckt_ports():
    text = (ROOT / "cells" / "ota1.spice").read_text()
    return re.search(r"^\.subckt ota1 (.*)$", text, re.M).group(1).split()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota1")
    done = run(folder / "ota1.gds", "--png", folder / "ota1.png")
    assert done.returncode == 0, done.stderr
    assert (folder / "ota1.png").stat().st_size > 5000
    return gdstk.read_gds(str(folder / "ota1.gds"))


def test_one_top_cell_named_ota1(gds):
    assert [c.name for c in gds.top_level()] == ["ota1"]


def test_every_port_is_labelled_once_on_metal_of_its_layer(gds):
    cell = gds.top_level()[0]
    labels = [lb for lb in cell.labels if (lb.layer, lb.texttype) in METAL_TEXT]
    assert sorted(lb.text for lb in labels) == sorted(subckt_ports())
    for lb in labels:
        metal = METAL_TEXT[(lb.layer, lb.texttype)]
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == metal]
        assert any(p.contain(lb.origin) for p in shapes), f"label {lb.text} is not on its metal"


def test_mim_areas_are_the_schematics(gds):
    """Each cap_mim_m3_1 is one capm rectangle of the schematic's W x L (the extraction reads
    its capacitance from that)."""
    cell = gds.top_level()[0]
    sides = sorted(round(p.area() ** 0.5, 3) for p in cell.polygons if (p.layer, p.datatype) == (89, 44))
    assert sides == sorted([11.0, 11.0, 10.0, 10.0, 22.21, 22.21] + [23.3] * 6)


@pytest.mark.parametrize("args, words", [
    (["build/ota1.txt"], "must end in .gds"),
    (["no/such/folder/ota1.gds"], "no folder"),
    (["x.gds", "--png", "x.jpg"], "must end in .png"),
    ([], "required"),
])
def test_bad_arguments_stop_with_a_clear_error(args, words):
    done = run(*args)
    assert done.returncode == 2 and words in done.stderr
