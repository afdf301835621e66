"""Tests of the common-mode step figures (ctsd.cmstep) on records with known answers."""

from functools import partial

import numpy as np
import pytest

from conftest import write_record
from ctsd import cmstep

TS = 390.625e-9
SLOTS = 64  # samples a clock, as benches/cm_step.sp's grid
START = 56.25  # the record's first sample, in clocks (as the bench)
STEP1, STEP2 = 60.25, 96.25  # the steps, in clocks
CLOCKS = 76  # clocks in the record: to 132.25 TS


def record(clock_levels, ripple=0.2e-3, clocks=CLOCKS):
    """(names, rows): time and two columns cm1, cm2. Each column is 0.9 V plus a level that is
    constant over each clock counted from its step (clock_levels(name, k) for k = 1, 2, ...; 0 before
    the step) plus a sine of one period a clock and `ripple` peak-to-peak, which averages to zero over
    each clock."""
    i = np.arange(clocks * SLOTS)
    t = (START + i / SLOTS) * TS
    columns = [t]
    for name, step in (("cm1", STEP1), ("cm2", STEP2)):
        k = np.floor((t / TS - step) + 1e-9).astype(int) + 1  # clock k after the step; k <= 0 before it
        level = np.array([clock_levels(name, j) if j >= 1 else 0.0 for j in k])
        columns.append(0.9 + level + ripple / 2 * np.sin(2 * np.pi * (t / TS - step)))
    return ["time", "cm1", "cm2"], np.column_stack(columns)


def first_order(name, k):
    """cm1: jumps to 5 mV, decays halfway to 3 mV each clock (the SC CMFB's correction, no ringing).
    cm2: a negative step, -4 mV then halfway to -1 mV each clock."""
    if name == "cm1":
        return 3e-3 + 2e-3 * 0.5 ** (k - 1)
    return -1e-3 - 3e-3 * 0.5 ** (k - 1)


write = partial(write_record, digits=12)  # uV steps on 0.9 V need the digits
STEPS = [f"ota1=cm1@{STEP1 * TS!r}", f"ota2=cm2@{STEP2 * TS!r}"]


def run(paths, capsys, steps=STEPS, extra=()):
    argv = list(paths) + ["--period", repr(TS)] + list(extra)
    for step in steps:
        argv += ["--step", step]
    code = cmstep.main(argv)
    captured = capsys.readouterr()
    if code != 0:
        return code, captured.err
    lines = captured.out.strip().split("\n")
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_first_order_response(tmp_path, capsys):
    code, got = run([write(tmp_path / "rec.txt", *record(first_order))], capsys)
    assert code == 0
    assert got["ota1_dev_mv"] == pytest.approx(5.0, abs=1e-6)
    assert got["ota1_shift_mv"] == pytest.approx(3.0, abs=1e-6)  # 2 mV x 0.5^28.. at the end
    assert got["ota1_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    # band 2 % of 5 mV = 0.1 mV: 2 mV x 0.5^(k-1) > 0.1 mV up to k = 5
    assert got["ota1_settle_clocks"] == 5
    assert got["ota1_ripple_mv"] == pytest.approx(0.2, abs=1e-6)
    assert got["ota1_peak_excess_pct"] == pytest.approx(40.0, abs=1e-4)  # (5 - 3) / 5
    assert got["ota1_raw_peak_mv"] == pytest.approx(5.0, abs=1e-6)  # the ripple's shape taken out
    assert got["ota1_base_drift_uv"] == pytest.approx(0.0, abs=1e-6)
    # ota2: a negative step; dev 4 mV, shift -1 mV; 3 mV x 0.5^(k-1) > 0.08 mV up to k = 6
    assert got["ota2_dev_mv"] == pytest.approx(4.0, abs=1e-6)
    assert got["ota2_shift_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert got["ota2_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["ota2_settle_clocks"] == 6


def test_ringing_and_a_slow_drift(tmp_path, capsys):
    """cm1 rings: d(k) = 2 mV (1 - (-0.6)^k), so d(1) = 3.2 mV is the peak, d(2) = 1.28 mV lies
    0.72 mV past the settled 2 mV on the other side: 22.5 % of 3.2 mV; 2 mV x 0.6^k > 0.064 mV up to
    k = 6. cm2 creeps by 0.1 mV a clock: never settled (33)."""
    def levels(name, k):
        return 2e-3 * (1 - (-0.6) ** k) if name == "cm1" else 1e-4 * k
    code, got = run([write(tmp_path / "rec.txt", *record(levels))], capsys)
    assert code == 0
    assert got["ota1_dev_mv"] == pytest.approx(3.2, abs=1e-6)
    assert got["ota1_overshoot_pct"] == pytest.approx(22.5, abs=1e-4)
    assert got["ota1_settle_clocks"] == 6
    assert got["ota1_peak_excess_pct"] == pytest.approx(37.5, abs=1e-4)  # (3.2 - 2) / 3.2
    assert got["ota2_settle_clocks"] == 33
    assert got["ota2_dev_mv"] == pytest.approx(3.2, abs=1e-6)


def test_worst_of_two_records(tmp_path, capsys):
    """A second record with a larger, slower step: its figures are the worst ones."""
    def slower(name, k):
        return 4e-3 + 4e-3 * 0.7 ** (k - 1) if name == "cm1" else -2e-3 - 1e-3 * 0.5 ** (k - 1)
    a = write(tmp_path / "a.txt", *record(first_order))
    b = write(tmp_path / "b.txt", *record(slower))
    code, got = run([a, b], capsys)
    assert code == 0
    assert got["ota1_dev_mv"] == pytest.approx(8.0, abs=1e-6)
    # the last 4 clocks still hold 4 mV x 0.7^28..31 of the decay
    assert got["ota1_shift_mv"] == pytest.approx(4.0 + 4.0 * np.mean(0.7 ** np.arange(28, 32)), abs=1e-4)
    # 4 mV x 0.7^(k-1) > 0.16 mV up to k = 10
    assert got["ota1_settle_clocks"] == 10
    assert got["ota2_dev_mv"] == pytest.approx(4.0, abs=1e-6)  # record a's
    assert got["ota2_shift_mv"] == pytest.approx(-2.0, abs=1e-6)  # record b's, the larger magnitude
    assert got["ota2_settle_clocks"] == 6


@pytest.mark.parametrize("garble", [(100, " 1.0e-05 0.9 garbage"), (100, " 1.0e-05 0.9"), (100, " 1.0e-05 nan 0.9")])
def test_garbled_record_fails(tmp_path, capsys, garble):
    code, err = run([write(tmp_path / "rec.txt", *record(first_order), garble=garble)], capsys)
    assert code == 1 and "ctsd.cmstep" in err


def test_missing_column_short_record_and_no_response_fail(tmp_path, capsys):
    path = write(tmp_path / "rec.txt", *record(first_order))
    code, err = run([path], capsys, steps=[f"ota1=cm9@{STEP1 * TS!r}"])
    assert code == 1 and "cm9" in err
    # the step too late: the 32 clocks after it run past the record's end
    code, err = run([path], capsys, steps=[f"ota1=cm1@{120 * TS!r}"])
    assert code == 1 and "does not hold" in err
    # the step before the record's start: no level before it
    code, err = run([path], capsys, steps=[f"ota1=cm1@{57 * TS!r}"])
    assert code == 1 and "does not hold" in err
    flat = write(tmp_path / "flat.txt", *record(lambda name, k: 0.0))
    code, err = run([flat], capsys)
    assert code == 1 and "no response" in err


@pytest.mark.parametrize("step", ["ota1=cm1", "ota1cm1@1e-5", "OTA1=cm1@1e-5", "ota1=cm1@soon", "ota1=cm1@-1e-5", "ota1=@1e-5"])
def test_bad_step_syntax_fails(tmp_path, capsys, step):
    code, err = run([write(tmp_path / "rec.txt", *record(first_order))], capsys, steps=[step])
    assert code == 1 and "step" in err


def test_bad_settings_and_grid_fail(tmp_path, capsys):
    path = write(tmp_path / "rec.txt", *record(first_order))
    for extra in (["--clocks", "3"], ["--base", "0"], ["--band", "0"], ["--band", "150"]):
        code, err = run([path], capsys, extra=extra)
        assert code == 1, extra
    names, rows = record(first_order)
    rows = np.delete(rows, 500, axis=0)  # a hole in the grid
    code, err = run([write(tmp_path / "hole.txt", names, rows)], capsys)
    assert code == 1 and "not uniform" in err
    code, err = run([path], capsys, steps=[])
    assert code == 1 and "no steps" in err
    code, err = run([path], capsys, steps=[STEPS[0], STEPS[0]])
    assert code == 1 and "twice" in err


def drift(names_rows, per_clock=-0.13e-3):
    """The same record with a start-up residue added to both columns: a drift of per_clock a clock."""
    names, rows = names_rows
    rows = rows.copy()
    rows[:, 1:] += per_clock * (rows[:, :1] / TS - START)
    return names, rows


def test_reference_takes_out_the_start_up(tmp_path, capsys):
    """The record carries a drift of -0.13 mV a clock under the step (a start-up not yet died
    away); its reference run (the drift alone, no step) takes it out: the figures of the clean
    first-order response come back, and the reference's drift over 32 clocks is 4.16 mV."""
    rec = write(tmp_path / "rec.txt", *drift(record(first_order)))
    ref = write(tmp_path / "ref.txt", *drift(record(lambda name, k: 0.0)))
    code, got = run([rec, "--ref", ref], capsys)
    assert code == 0
    assert got["ota1_dev_mv"] == pytest.approx(5.0, abs=1e-6)
    assert got["ota1_shift_mv"] == pytest.approx(3.0, abs=1e-6)
    assert got["ota1_settle_clocks"] == 5
    assert got["ota1_base_drift_uv"] == pytest.approx(0.0, abs=1e-3)
    assert got["ota1_ref_drift_uv"] == pytest.approx(130 * 31, rel=1e-6)
    assert got["ota2_settle_clocks"] == 6
    # without the reference the drift is judged as response: base drift 390 uV, never settled
    code, got = run([rec], capsys)
    assert code == 0
    assert got["ota1_base_drift_uv"] == pytest.approx(390.0, rel=1e-6)
    assert got["ota1_settle_clocks"] == 33
    assert "ota1_ref_drift_uv" not in got


def test_reference_mismatch_fails(tmp_path, capsys):
    rec = write(tmp_path / "rec.txt", *record(first_order))
    names, rows = record(lambda name, k: 0.0)
    rows = rows.copy()
    rows[:, 0] += TS / 128  # half a sample late
    late = write(tmp_path / "late.txt", names, rows)
    code, err = run([rec, "--ref", late], capsys)
    assert code == 1 and "grid" in err
    code, err = run([rec, rec, "--ref", late], capsys)
    assert code == 1 and "references" in err


def test_plot_is_drawn(tmp_path, capsys):
    png = tmp_path / "cm.png"
    code, got = run([write(tmp_path / "rec.txt", *record(first_order))], capsys, extra=["--plot", str(png)])
    assert code == 0 and got["ota1_settle_clocks"] == 5
    assert png.stat().st_size > 1000
