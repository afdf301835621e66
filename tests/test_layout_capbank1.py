"""Tests of the capbank1 layout script (layout/capbank1.py) on the GDS it writes: ports labelled on
metal in the top cell, 63 units and the dummy ring, each bit's common centroid at the array's
centre, and clear errors for bad arguments. DRC and LVS are signoff's (signoff/capbank1.toml)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "capbank1.py"
PORTS = {"VDD", "VSS", "TOP", "BOT", "VCM", "D5", "D4", "D3", "D2", "D1", "D0"}
METAL_PIN = {68, 69, 70, 71}          # met1..met4, pin datatype 16
CAPM, VIA4 = (89, 44), (71, 44)


def load_script():
    spec = importlib.util.spec_from_file_location("capbank1_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("capbank1") / "capbank1.gds"
    run = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    lib = gdstk.read_gds(str(out))
    (top,) = lib.top_level()
    assert top.name == "capbank1"
    return top


def squares(cell, layer, side):
    """Centres of the layer's rectangles of the given side (um)."""
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if abs(x1 - x0 - side) < 1e-3 and abs(y1 - y0 - side) < 1e-3:
            out.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return np.array(out)


def test_ports_labelled_on_metal_in_top_cell(gds):
    pins = {}
    for lbl in gds.labels:
        if lbl.layer in METAL_PIN and lbl.texttype == 16:
            pins.setdefault(lbl.text, []).append(lbl)
    assert set(pins) == PORTS
    shapes = [p for p in gds.polygons if p.layer in METAL_PIN and p.datatype == 16]
    for name, labels in pins.items():
        for lbl in labels:   # each label sits on a pin shape of its own metal
            assert any(p.layer == lbl.layer and p.contain(lbl.origin) for p in shapes), name


def test_units_and_dummy_ring(gds):
    mod = load_script()
    units = squares(gds, CAPM, mod.UNIT)
    fixed = squares(gds, CAPM, mod.FIXED)
    assert len(units) == (mod.COLS + 2) * (mod.ROWS + 2) == 99
    assert len(fixed) == 5
    via4 = squares(gds, VIA4, 0.8)
    half = mod.UNIT / 2
    active = [u for u in units if any(abs(v[0] - u[0]) < half and abs(v[1] - u[1]) < half for v in via4)]
    assert len(active) == 63
    # the 36 dummies are the ring: the outer rows and columns of the 11 x 9 grid, and only those
    xs, ys = np.unique(np.round(units[:, 0], 3)), np.unique(np.round(units[:, 1], 3))
    assert (len(xs), len(ys)) == (11, 9)
    for u in units:
        i, j = np.searchsorted(xs, round(u[0], 3)), np.searchsorted(ys, round(u[1], 3))
        ring = i in (0, 10) or j in (0, 8)
        is_active = any(np.allclose(u, a) for a in active)
        assert ring != is_active


def test_each_bit_centroid_at_array_centre(gds):
    mod = load_script()
    units = squares(gds, CAPM, mod.UNIT)
    centre = units.mean(axis=0)
    xs = np.unique(np.round(units[:, 0], 3))
    bits = {k: [] for k in range(6)}
    for v in squares(gds, VIA4, 0.8):
        under = [u for u in units if abs(v[0] - u[0]) < mod.UNIT / 2 and abs(v[1] - u[1]) < mod.UNIT / 2]
        if not under:
            continue                      # a via4 on a bit bus, not on a unit
        (u,) = under
        col = int(np.searchsorted(xs, round(u[0], 3))) - 1
        slot = int(np.argmin([abs(v[0] - (u[0] - mod.PITCH / 2 + sx)) for sx in mod.SLOT_X]))
        bits[mod.slot_bits(col)[slot]].append(u)
    for k, us in bits.items():
        assert len(us) == 2 ** k, k
        assert np.allclose(np.mean(us, axis=0), centre, atol=1e-3), k


def test_map_is_point_symmetric_per_bit():
    mod = load_script()
    for (c, r), k in mod.MAP.items():
        assert mod.MAP[(mod.COLS - 1 - c, mod.ROWS - 1 - r)] == k
    assert sorted(mod.MAP.values()).count(5) == 32


@pytest.mark.parametrize("args, message", [
    ([], "the following arguments are required"),
    (["out.txt"], "output must be a .gds file"),
    (["no_such_folder/x.gds"], "folder does not exist"),
    (["x.gds", "--png", "x.jpg"], "--png must name a .png file"),
])
def test_bad_arguments(tmp_path, args, message):
    run = subprocess.run([sys.executable, str(SCRIPT)] + args, cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 2
    assert message in run.stderr
    assert not (tmp_path / "x.gds").exists()


def test_missing_kit_is_a_clear_error(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "x.gds")], env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "PDK_ROOT is not set" in run.stderr
    assert not (tmp_path / "x.gds").exists()
