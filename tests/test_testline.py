"""Tests of the fs/16 test-line measurement: synthetic lines of known amplitude over white and shaped
floors, synthetic records of known v(n), and one ngspice record read end to end."""

import math

import numpy as np
import pytest

from ctsd import testline

TS, VDD = 390.625e-9, 1.8
SLOTS = 8
SQUARE_GAIN = 1 / (4 * math.sin(math.pi / 16))  # fundamental of a sampled +-1 square of period 16: 1.2815


def square(n, amplitude):
    """The test sequence w(n): 8 x +amplitude, 8 x -amplitude."""
    return np.where(np.arange(n) % 16 < 8, amplitude, -amplitude)


def dbfs(amplitude):
    """A sine of this amplitude in v units, in dB of full scale (v/2 = 1)."""
    return 20 * math.log10(amplitude / 2)


def shaped(u, seed):
    """A second-order five-level modulator (error feedback, NTF = (1 - z^-1)^2, STF = 1) of u plus a
    uniform dither of +-0.25 LSB; u may be one row or one row a seed (the last axis is time)."""
    u = np.asarray(u, float)
    dither = np.random.default_rng(seed).uniform(-0.25, 0.25, u.shape)
    v = np.zeros(u.shape, int)
    e1 = e2 = np.zeros(u.shape[:-1])
    for n in range(u.shape[-1]):
        x = u[..., n] + dither[..., n] - 2 * e1 + e2
        v[..., n] = np.clip(np.round(x), -2, 2)
        e1, e2 = v[..., n] - (x - dither[..., n]), e1  # the error, dither included, is shaped
    return v


# --- line(): known amplitudes over white and shaped floors -------------------------------------


def white(n, sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(n)


@pytest.mark.parametrize("floor", ["white", "shaped"])
@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_square_line_reads_its_amplitude(floor, amplitude):
    n = 4096
    if floor == "white":
        v = square(n, amplitude) + white(n, 0.03, seed=1)
    else:
        v = shaped(square(n, amplitude), seed=1)
        assert set(np.unique(v)) <= {-2, -1, 0, 1, 2} and len(np.unique(v)) >= 3
    got = testline.line(v)
    assert got["bin"] == n // 16 and got["clocks"] == n
    assert got["line_dbfs"] == pytest.approx(dbfs(amplitude * SQUARE_GAIN), abs=0.2)
    assert got["line_dbfs"] - got["floor_dbfs"] > 30  # a line well above its floor


@pytest.mark.parametrize("floor", ["white", "shaped"])
def test_factor_of_two_in_amplitude_is_six_db(floor):
    n = 4096
    if floor == "white":
        big, small = (square(n, a) + white(n, 0.03, seed=2) for a in (0.5, 0.25))
    else:
        big, small = (shaped(square(n, a), seed=2) for a in (0.5, 0.25))
    assert testline.line(big)["line_dbfs"] - testline.line(small)["line_dbfs"] == pytest.approx(6.02, abs=0.2)


def test_noiseless_square_is_exact_and_its_harmonics_stay_out_of_the_floor():
    got = testline.line(square(256, 1.0))
    assert got["line_dbfs"] == pytest.approx(dbfs(SQUARE_GAIN), abs=1e-9)
    assert got["amplitude"] == pytest.approx(SQUARE_GAIN, rel=1e-12)
    assert got["line_dbfs"] - got["floor_dbfs"] > 200  # the 3rd harmonic lies in the floor's bins at 256 clocks
    # The square adds nothing to the floor's bins: the floor of square + noise is that of the noise.
    noise = white(256, 0.05, seed=4)
    assert testline.line(square(256, 1.0) + noise)["floor_dbfs"] == pytest.approx(testline.line(noise)["floor_dbfs"], abs=1e-9)


def test_third_harmonic_of_the_square():
    # A sampled +-1 square of period 16: |sum of e^(-j 3 pi k / 8), k = 0..7| = 1 / sin(3 pi / 16), so
    # its 3rd harmonic has the amplitude 1 / (4 sin(3 pi / 16)) = 0.4502; it has no even harmonics.
    got = testline.line(square(1024, 1.0), harmonic=3)
    assert got["bin"] == 3 * 1024 // 16
    assert got["line_dbfs"] == pytest.approx(dbfs(1 / (4 * math.sin(3 * math.pi / 16))), abs=1e-9)
    assert testline.line(square(1024, 1.0), harmonic=2)["line_dbfs"] < -200  # no even harmonics


def test_white_floor_reads_its_level():
    # sigma^2 spread over n/2 bins: 7 bins read 14 sigma^2 / n; the median of one segment scatters about 1 dB.
    n, sigma = 4096, 0.3
    want = 10 * math.log10(14 * sigma ** 2 / n / 2)
    ratio = [10 ** ((testline.line(white(n, sigma, seed))["floor_dbfs"] - want) / 10) for seed in range(200)]
    assert 0.9 < np.mean(ratio) < 1.12  # a floor without the ln 2 would read 0.69, one bin instead of 7 0.14


@pytest.mark.parametrize("floor", ["white", "shaped"])
def test_line_absent_reads_at_the_floor(floor):
    n, seeds = 4096, 200
    if floor == "white":
        rows = [white(n, 0.3, seed) for seed in range(seeds)]
    else:
        rows = shaped(np.full((seeds, n), 0.3), seed=7)  # a DC input keeps the loop busy
    got = [testline.line(v) for v in rows]
    excess = np.array([g["line_dbfs"] - g["floor_dbfs"] for g in got])
    assert abs(excess[0]) < 6
    assert 0.85 < np.mean(10 ** (excess / 10)) < 1.2  # on average the 7-bin sum of noise is the floor
    # A line 20 dB above that floor stands out of it.
    amplitude = 2 * 10 ** ((got[0]["floor_dbfs"] + 20) / 20) / SQUARE_GAIN
    with_line = testline.line(rows[0] + square(n, amplitude))
    assert with_line["line_dbfs"] - with_line["floor_dbfs"] == pytest.approx(20, abs=1.5)


@pytest.mark.parametrize("v, kwargs, message", [
    (square(4100, 1.0), {}, "not a whole number of 16-clock periods"),
    (square(0, 1.0), {}, "not a whole number"),
    (square(128, 1.0), {}, "only .* bins for the floor"),
    (square(256, 1.0), {"harmonic": 8}, "within 3 bins of DC or fs/2"),
    (square(256, 1.0), {"harmonic": 0}, "harmonic >= 1"),
    (square(256, 1.0), {"period_clocks": 1.5}, "period_clocks must be an integer"),
    (square(256, 1.0), {"harmonic": True}, "harmonic must be an integer"),
    (np.ones((16, 16)), {}, "one sequence"),
    (np.r_[square(255, 1.0), np.nan], {}, "not a finite number"),
])
def test_line_errors(v, kwargs, message):
    with pytest.raises(ValueError, match=message):
        testline.line(v, **kwargs)


# --- clock_levels(): records of known v(n) -----------------------------------------------------


def bits_of(v):
    """Q3..Q0 (0/1) of v in {-2..2}: one row a value."""
    v = np.asarray(v)
    return np.stack([v + 2 > 3, v + 2 > 2, v + 2 > 1, v + 2 > 0], axis=1).astype(int)


def record(v, first_slot=3, t0=0.0, tail=2):
    """(names, rows) of a record of v(n): clock n = 0, 1, ... rises at t0 + n TS; the retimed bits of
    clock n hold from slot 4 of clock n (after its falling edge) to slot 3 of clock n + 1; the first
    row is slot first_slot of clock 0, the last slot tail - 1 of the clock after the last whole one.
    The first whole clock is clock 1 if first_slot > 0 (clock 0 if 0). An extra column follows."""
    v = np.asarray(v)
    clocks = len(v)
    index = np.arange(first_slot, clocks * SLOTS + tail) if first_slot else np.arange(clocks * SLOTS + tail)
    n, slot = np.divmod(index, SLOTS)
    held = np.where(slot >= 4, n, n - 1)  # the clock whose output the bits hold
    q = bits_of(v[np.clip(held, 0, clocks - 1)])
    times = t0 + (index + 0.5) * TS / SLOTS
    clk = (slot < 4).astype(float)
    names = ["time", "V(Q3)", "v(q2)", "v(q1)", "v(Q0)", "v(clk)"]
    return names, np.column_stack([times, VDD * q, VDD * clk])


def levels(names, rows, slot=6, edge=0.0, **kwargs):
    return testline.clock_levels(names, rows, VDD, TS, edge, slot, **kwargs)


def test_levels_of_a_known_sequence():
    v = np.random.default_rng(5).integers(-2, 3, 40)
    names, rows = record(v)  # whole clocks 1..39 (clock 0 starts at slot 3, clock 40 is cut at slot 1)
    for slot in (4, 5, 6, 7):
        got = levels(names, rows, slot)
        assert got.dtype.kind == "i" and list(got) == list(v[1:40])
    for slot in (0, 1, 2, 3):  # before the falling edge: the previous clock's output
        assert list(levels(names, rows, slot)) == list(v[0:39])
    names, rows = record(v, first_slot=0)
    assert list(levels(names, rows)) == list(v[0:40])


def test_edge_elsewhere_moves_the_clocks():
    v = np.random.default_rng(6).integers(-2, 3, 40)
    names, rows = record(v, t0=2.5 * TS)
    assert list(levels(names, rows, edge=2.5 * TS)) == list(v[1:40])
    assert list(levels(names, rows, edge=-7.5 * TS)) == list(v[1:40])  # any rising edge of the same clock
    # The falling edge taken for the rising one: each clock's slot 6 lands before the next falling
    # edge and reads the output of the clock before: the same record reads one clock early.
    assert list(levels(names, rows, edge=3 * TS)) == list(v[0:39])


def test_names_are_matched_whatever_their_case_and_order():
    v = np.array([0, 1, -1, 2, -2, 0, 1])
    names, rows = record(v)
    order = [0, 5, 4, 2, 3, 1]  # time, clk, Q0, Q2, Q1, Q3
    got = levels([names[i].upper() for i in order], rows[:, order])
    assert list(got) == list(v[1:])


def test_levels_errors():
    v = np.array([0, 1, -1, 2, -2, 0, 1, 1])
    names, rows = record(v)  # row 5 is slot 0 of whole clock 0
    q3, q2 = 1, 2

    with pytest.raises(ValueError, match="v\\(q1\\) not in the record"):
        levels([n if n != "v(q1)" else "v(q1x)" for n in names], rows)
    bad = rows.copy()
    bad[5 + 3 * SLOTS + 6, q3] = 0.5 * VDD  # slot 6 of whole clock 3
    with pytest.raises(ValueError, match="between 20 % and 80 % of VDD at slot 6: first clock 3"):
        levels(names, bad)
    assert len(levels(names, bad, slot=5)) == 7  # a level between the slots read is not judged
    bad = rows.copy()
    bad[5 + 2 * SLOTS + 6, q3], bad[5 + 2 * SLOTS + 6, q2] = VDD, 0.0  # Q3 high, Q2 low
    with pytest.raises(ValueError, match="not a thermometer code .*first clock 2"):
        levels(names, bad)
    with pytest.raises(ValueError, match="not a thermometer"):  # the bits named from Q0 up
        levels(names, rows, bits=("v(q0)", "v(q1)", "v(q2)", "v(q3)"))


def test_grid_errors():
    v = np.array([0, 1, -1, 2, -2, 0, 1, 1])
    names, rows = record(v)
    with pytest.raises(ValueError, match="4.000 samples a clock, not 8"):
        levels(names, rows[::2])
    with pytest.raises(ValueError, match="off the grid"):  # samples on the edges: T0 off by half a step
        levels(names, rows, edge=TS / 16)
    uneven = rows.copy()
    uneven[10, 0] += 0.2 * TS / SLOTS
    with pytest.raises(ValueError, match="not uniform"):
        levels(names, uneven)
    with pytest.raises(ValueError, match="no whole clock"):
        levels(names, rows[1:8])
    for slot, message in ((8, "slot must be 0..7"), (-1, "slot must be 0..7"), (6.0, "slot must be an integer")):
        with pytest.raises(ValueError, match=message):
            levels(names, rows, slot=slot)
    with pytest.raises(ValueError, match="supply V must be positive"):
        testline.clock_levels(names, rows, 0.0, TS, 0.0, 6)
    with pytest.raises(ValueError, match="first column must be time"):
        levels(["t", *names[1:]], rows)
    with pytest.raises(ValueError, match="do not match"):
        levels(names, rows[:, :5])
    with pytest.raises(ValueError, match="given twice"):
        levels([*names[:5], "V(Q2)"], rows)


# --- the command line ---------------------------------------------------------------------------


def write(path, names, rows):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += [" " + "".join(f"{value: .8e}     " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(out):
    return {key: float(value) for key, value in (line.split(" = ") for line in out.strip().split("\n"))}


def bench(amplitude_on, amplitude_off, clocks_on=1024, clocks_off=1024, seed=8):
    """v(n) of a bench: a settling part, DACk2 on, then off; the line through a shaped floor."""
    u = np.r_[square(32, amplitude_off), square(clocks_on, amplitude_on), square(clocks_off, amplitude_off)]
    return shaped(u, seed)


def run(tmp_path, capsys, v, on, off):
    """main() on the record of v(n): whole clock i holds v[i + 1]."""
    path = write(tmp_path / "r.txt", *record(v))
    testline.main([str(path), "--vdd", "1.8", "--period", str(TS), "--edge", "0", "--slot", "6", f"--on={on}", f"--off={off}"])
    return figures(capsys.readouterr().out)


def test_cancellation_of_a_known_drop_in_both_orders(tmp_path, capsys):
    v = bench(0.125, 0.5)  # v[32..1055] on, v[1056..2079] off: whole clocks 31:1055 and 1055:2079
    got = run(tmp_path, capsys, v, "31:1055", "1055:2079")
    assert got["clocks"] == len(v) - 1
    assert got["line_on_dbfs"] == pytest.approx(dbfs(0.125 * SQUARE_GAIN), abs=0.3)
    assert got["line_off_dbfs"] == pytest.approx(dbfs(0.5 * SQUARE_GAIN), abs=0.2)
    assert got["cancel_db"] == pytest.approx(12.04, abs=0.3)
    assert got["floor_on_dbfs"] < got["line_on_dbfs"] - 20 and got["floor_off_dbfs"] < got["line_off_dbfs"] - 20
    swapped = run(tmp_path, capsys, v, "1055:2079", "31:1055")
    assert swapped["cancel_db"] == pytest.approx(-got["cancel_db"], abs=1e-3)
    assert (swapped["line_on_dbfs"], swapped["line_off_dbfs"]) == (got["line_off_dbfs"], got["line_on_dbfs"])
    assert (swapped["floor_on_dbfs"], swapped["floor_off_dbfs"]) == (got["floor_off_dbfs"], got["floor_on_dbfs"])


def test_line_that_grows_with_dack2_on_gives_a_negative_cancellation(tmp_path, capsys):
    got = run(tmp_path, capsys, bench(0.5, 0.25), "31:1055", "1055:2079")
    assert got["cancel_db"] == pytest.approx(-6.02, abs=0.3)


@pytest.mark.parametrize("on, off, message", [
    ("0:256", "256:600", "--off 256:600 lies outside the record's whole clocks 0:599"),
    ("-16:240", "256:512", "--on -16:240 lies outside"),
    ("0:240", "256:512", "--on 0:240 holds 240 clocks: at least 256"),
    ("0:256", "256:520", "--off 256:520 holds 264 clocks, not a multiple of 16"),
    ("0:320", "256:512", "overlap"),
    ("256:512", "0:320", "overlap"),
    ("0:256", "0:256", "overlap"),
    ("0-256", "256:512", "expected A:B"),
    ("256:0", "256:512", "A < B"),
    ("0:256", "256:", "expected A:B"),
])
def test_range_errors(tmp_path, capsys, on, off, message):
    v = np.zeros(600, int)
    with pytest.raises(ValueError, match=message):
        run(tmp_path, capsys, v, on, off)


def test_record_without_a_line_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="no fs/16 line in either segment"):
        run(tmp_path, capsys, np.ones(600, int), "0:256", "256:512")


def test_garbled_or_missing_record_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="cannot read"):
        testline.main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--period", str(TS), "--edge", "0",
                       "--slot", "6", "--on", "0:256", "--off", "256:512"])
    names, rows = record(np.zeros(600, int))
    path = write(tmp_path / "r.txt", [n if n != "v(q2)" else "v(q2b)" for n in names], rows)
    with pytest.raises(ValueError, match="v\\(q2\\) not in the record"):
        testline.main([str(path), "--vdd", "1.8", "--period", str(TS), "--edge", "0",
                       "--slot", "6", "--on", "0:256", "--off", "256:512"])


# --- one ngspice record, end to end -------------------------------------------------------------


def test_ngspice_record_end_to_end(capsys, testline_record):
    # testline_record.sp: a +-1 square with DACk2 idle and a 0..1 square (half the line, 6.02 dB
    # down) with it on, through a dithered five-level quantizer; whole clocks 0..255 on, 256..511 off.
    argv = [str(testline_record), "--vdd", "1.8", "--period", "390.625e-9", "--edge", "0", "--slot", "6"]
    testline.main([*argv, "--on", "0:256", "--off", "256:512"])
    got = figures(capsys.readouterr().out)
    assert got["clocks"] == 512
    assert got["line_off_dbfs"] == pytest.approx(dbfs(SQUARE_GAIN), abs=0.5)
    assert got["line_on_dbfs"] == pytest.approx(dbfs(0.5 * SQUARE_GAIN), abs=1.0)
    assert got["cancel_db"] == pytest.approx(6.02, abs=1.0)
    assert got["floor_on_dbfs"] < got["line_on_dbfs"] - 10 and got["floor_off_dbfs"] < got["line_off_dbfs"] - 10

    # The same figures from the file read independently: row 0 is slot 3 of clock 0, so whole clock
    # n's slot 6 is row 8 n + 11; a bit is high above VDD/2.
    table = np.loadtxt(testline_record, skiprows=1)
    v = (table[11::SLOTS, 1:5] > 0.9).sum(axis=1) - 2
    assert len(v) == 512
    for key, segment in (("on", v[:256]), ("off", v[256:])):
        want = testline.line(segment)
        assert got[f"line_{key}_dbfs"] == pytest.approx(want["line_dbfs"], abs=1e-3)
        assert got[f"floor_{key}_dbfs"] == pytest.approx(want["floor_dbfs"], abs=1e-3)
