"""Tests of the integrators' swing and common mode (ctsd.swing) on records with known answers."""

import numpy as np
import pytest

from conftest import write_record as write
from ctsd import swing

TS = 390.625e-9
SLOTS = 8  # samples a clock, as the loop benches' grid
PAIRS = ["int1=v(xdut.o1p),v(xdut.o1n)", "int2=v(xdut.o2p),v(xdut.o2n)"]
NAMES = ["time", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)", "v(q0)"]


def outputs(clocks):
    """(names, rows) of a record starting at (16 + 1/16) TS, 8 samples a clock. Sample i:
    int1: differential 0.4 sin(2 pi i / 64) about a common mode 0.95 + 0.01 cos(2 pi i / 128);
    int2: differential 0.5 sin(2 pi i / 64) - 0.15 (peaks +0.35 and -0.65) about 0.89 + 0.01 sin(2 pi i / 128).
    From sample 64 on, every extreme is on the grid: peaks 400 and 650 mV, common modes 940-960
    and 880-900 mV."""
    i = np.arange(clocks * SLOTS)
    t = (16 + 1 / 16) * TS + i * TS / SLOTS
    d1, c1 = 0.4 * np.sin(2 * np.pi * i / 64), 0.95 + 0.01 * np.cos(2 * np.pi * i / 128)
    d2, c2 = 0.5 * np.sin(2 * np.pi * i / 64) - 0.15, 0.89 + 0.01 * np.sin(2 * np.pi * i / 128)
    q = np.where(i % 16 < 8, 1.8, 0.0)
    return list(NAMES), np.column_stack([t, c1 + d1 / 2, c1 - d1 / 2, c2 + d2 / 2, c2 - d2 / 2, q])


def run(path, capsys, skip=8, pairs=PAIRS):
    argv = [path, "--period", str(TS), "--skip", str(skip)]
    for pair in pairs:
        argv += ["--pair", pair]
    assert swing.main(argv) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_swing_and_common_mode(tmp_path, capsys):
    got = run(write(tmp_path / "rec.txt", *outputs(200)), capsys)
    assert got["int1_peak_mv"] == pytest.approx(400.0, abs=1e-3)
    assert got["int1_cm_min_mv"] == pytest.approx(940.0, abs=1e-3)
    assert got["int1_cm_max_mv"] == pytest.approx(960.0, abs=1e-3)
    assert got["int2_peak_mv"] == pytest.approx(650.0, abs=1e-3)  # the negative peak: |-0.65| > 0.35
    assert got["int2_cm_min_mv"] == pytest.approx(880.0, abs=1e-3)
    assert got["int2_cm_max_mv"] == pytest.approx(900.0, abs=1e-3)
    assert got["samples"] == (200 - 8) * SLOTS and got["clocks"] == 192


def test_swapped_pair_gives_the_same_figures(tmp_path, capsys):
    """P and N swapped: p - n changes sign, its peak of magnitude does not (0.65 V, not 0.35 V in one
    order and 0.65 V in the other), nor does the common mode."""
    path = write(tmp_path / "rec.txt", *outputs(200))
    straight = run(path, capsys)
    swapped = run(path, capsys, pairs=["int1=v(xdut.o1n),v(xdut.o1p)", "int2=v(xdut.o2n),v(xdut.o2p)"])
    assert swapped == pytest.approx(straight, abs=1e-6)
    assert swapped["int2_peak_mv"] == pytest.approx(650.0, abs=1e-3)


def test_skipped_clocks_are_left_out_to_the_sample(tmp_path, capsys):
    """A 1.2 V differential step (common mode 1.2 V) in the last sample of clock 7: out with --skip 8,
    in with --skip 7."""
    names, rows = outputs(200)
    rows[8 * SLOTS - 1, 1:3] = (1.8, 0.6)
    path = write(tmp_path / "rec.txt", names, rows)
    assert run(path, capsys, skip=8)["int1_peak_mv"] == pytest.approx(400.0, abs=1e-3)
    got = run(path, capsys, skip=7)
    assert got["int1_peak_mv"] == pytest.approx(1200.0, abs=1e-3)
    assert got["int1_cm_max_mv"] == pytest.approx(1200.0, abs=1e-3)
    assert got["int2_peak_mv"] == pytest.approx(650.0, abs=1e-3)  # the other pair is untouched


def test_too_few_samples_fail(tmp_path, capsys):
    path = write(tmp_path / "rec.txt", *outputs(40))
    assert run(path, capsys, skip=40 - swing.MIN_CLOCKS)["clocks"] == swing.MIN_CLOCKS
    with pytest.raises(ValueError, match=f"skip 25 leaves 120 samples .* at least {swing.MIN_CLOCKS} clocks"):
        run(path, capsys, skip=25)
    with pytest.raises(ValueError, match="skip 40 leaves 0 samples"):
        run(path, capsys, skip=40)


def test_missing_column_fails(tmp_path, capsys):
    names, rows = outputs(200)
    path = write(tmp_path / "rec.txt", [name if name != "v(xdut.o2n)" else "v(xdut.o2b)" for name in names], rows)
    with pytest.raises(ValueError, match=r"v\(xdut.o2n\) not in the record"):
        run(path, capsys)


def test_garbled_line_and_missing_file_fail(tmp_path, capsys):
    names, rows = outputs(200)
    path = write(tmp_path / "rec.txt", names, rows, garble=(100, " 3.9e-05 0.9 0.9 0.9 O.9 1.8"))
    with pytest.raises(ValueError, match="rec.txt:102: not a row of numbers"):
        run(path, capsys)
    path = write(tmp_path / "short.txt", names, rows, garble=(100, " 3.9e-05 0.9 0.9"))
    with pytest.raises(ValueError, match="3 columns, but the name line has 6"):
        run(path, capsys)
    with pytest.raises(ValueError, match="cannot read"):
        run(str(tmp_path / "none.txt"), capsys)


def test_uneven_grid_fails(tmp_path, capsys):
    names, rows = outputs(200)
    rows[500:, 0] += TS / 32
    with pytest.raises(ValueError, match="not uniform"):
        run(write(tmp_path / "rec.txt", names, rows), capsys)


@pytest.mark.parametrize("pair, message", [
    ("int1=v(xdut.o1p)", "expected NAME=P,N"),
    ("v(xdut.o1p),v(xdut.o1n)", "expected NAME=P,N"),
    ("int1=v(xdut.o1p),v(xdut.o1n),v(q0)", "expected NAME=P,N"),
    ("Int 1=v(xdut.o1p),v(xdut.o1n)", "must be lower-case"),
    ("int1=v(xdut.o1p),V(XDUT.O1P)", "the same column"),
])
def test_bad_pair_fails(tmp_path, capsys, pair, message):
    with pytest.raises(ValueError, match=message):
        run(write(tmp_path / "rec.txt", *outputs(200)), capsys, pairs=[pair])


def test_no_pair_or_a_name_twice_fails(tmp_path, capsys):
    path = write(tmp_path / "rec.txt", *outputs(200))
    with pytest.raises(ValueError, match="no pairs"):
        run(path, capsys, pairs=[])
    with pytest.raises(ValueError, match="given twice: int1"):
        run(path, capsys, pairs=[PAIRS[0], PAIRS[0]])
    with pytest.raises(ValueError, match="whole number"):
        swing.swing(*outputs(200), TS, -1, PAIRS)
