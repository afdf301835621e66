"""Tests of the bitstream reader and its SNDR, with synthetic thermometer records."""

import numpy as np
import pytest

from ctsd import bitstream


def write(path, v, vdd=1.8, swap=False):
    """Write v(n) in {-2..2} as the four thermometer bits Q3..Q0 that a loop bench writes."""
    rows = []
    for n, value in enumerate(v):
        bits = [int(value + 2 > 3), int(value + 2 > 2), int(value + 2 > 1), int(value + 2 > 0)]  # Q3..Q0
        if swap:
            bits = bits[::-1]
        rows.append(" ".join(f"{n * 3.9e-7:.6e} {b * vdd:.4f}" for b in bits))
    path.write_text("\n".join(rows) + "\n")


def first_order(n, amplitude, cycles):
    """A first-order five-level modulator of a sine: a record with a known, shaped error."""
    u = 2 * amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    v, state = np.zeros(n, int), 0.0
    for k in range(n):
        v[k] = int(np.clip(np.round(state + u[k]), -2, 2))
        state += u[k] - v[k]
    return v


def test_levels_round_trip(tmp_path):
    v = np.array([-2, -1, 0, 1, 2, 1, 0])
    write(tmp_path / "b.txt", v)
    assert list(bitstream.levels(tmp_path / "b.txt", 1.8)) == list(v)


def test_swapped_bit_order_is_refused(tmp_path):
    write(tmp_path / "b.txt", np.array([-1, 0, 1]), swap=True)
    with pytest.raises(ValueError, match="thermometer"):
        bitstream.levels(tmp_path / "b.txt", 1.8)


def test_wrong_vdd_is_an_undecided_level(tmp_path):
    write(tmp_path / "b.txt", np.array([1, 0, -1]), vdd=1.8)
    with pytest.raises(ValueError, match="between 20 % and 80 %"):
        bitstream.levels(tmp_path / "b.txt", 3.3)


def test_garbled_and_short_rows_fail(tmp_path):
    (tmp_path / "g.txt").write_text("0 1.8 0 1.8 0 0 0 x\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        bitstream.levels(tmp_path / "g.txt", 1.8)
    (tmp_path / "s.txt").write_text("0 1.8 0 1.8\n")
    with pytest.raises(ValueError, match="8 columns"):
        bitstream.levels(tmp_path / "s.txt", 1.8)
    (tmp_path / "e.txt").write_text("\n")
    with pytest.raises(ValueError, match="no samples"):
        bitstream.levels(tmp_path / "e.txt", 1.8)


def test_sndr_of_a_known_record_and_its_amplitude(tmp_path, capsys):
    n, cycles = 4096 + 256, 11
    v = first_order(n, 10 ** (-3 / 20), cycles)
    write(tmp_path / "b.txt", v)
    assert bitstream.main([str(tmp_path / "b.txt"), "1.8", "256"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["tone_amplitude_dbfs"]) == pytest.approx(-3.0, abs=0.2)
    assert int(figures["samples"]) == 4096
    assert 40 < float(figures["sndr_db"]) < 80  # a first-order loop at OSR 64: about 60 dB
    # The same record with half the amplitude: the tone is 6 dB lower.
    write(tmp_path / "h.txt", first_order(n, 10 ** (-9 / 20), cycles))
    bitstream.main([str(tmp_path / "h.txt"), "1.8", "256"])
    half = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(half["tone_amplitude_dbfs"]) == pytest.approx(-9.0, abs=0.2)


def test_settle_must_leave_a_record(tmp_path):
    write(tmp_path / "b.txt", np.zeros(300, int))
    with pytest.raises(ValueError, match="settle"):
        bitstream.main([str(tmp_path / "b.txt"), "1.8", "100"])


def test_plot_is_written(tmp_path, capsys):
    n = 1024 + 128
    write(tmp_path / "b.txt", first_order(n, 10 ** (-3 / 20), 3 * n / 1024))
    out = tmp_path / "s.png"
    assert bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7500", "--window", "rect", "--plot", str(out)]) == 0
    assert out.stat().st_size > 1000
    fft = tmp_path / "f.png"
    assert bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7500", "--method", "fft", "--window", "rect", "--plot", str(fft)]) == 0
    assert fft.stat().st_size > 1000


def figures_of(capsys):
    """The `name = number` lines of the command line, as numbers (each must be one)."""
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def loop_record():
    """The behavioural loop's v(n): 128 settling clocks and 2,048 analysed (ctsd.loopcases)."""
    from ctsd import loopcases

    return loopcases.record(7, 1e-3, clocks=128 + 2048)


def test_default_is_the_decimated_estimate_and_fft_stays_selectable(tmp_path, capsys):
    from ctsd import decimated, spectrum

    v = loop_record()
    write(tmp_path / "b.txt", v)
    assert bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7500"]) == 0
    got = figures_of(capsys)
    expected = decimated.sndr(v[128:], 2.56e6, 20e3, 7500)
    assert got["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-3)
    assert got["tone_amplitude_dbfs"] == pytest.approx(-3.0, abs=0.1)
    assert got["samples"] == 2048 and got["decimated_samples"] == 125
    assert got["tone_found_hz"] == pytest.approx(7500, abs=1.0)
    # The loop benches' present line (--window rect) still gives the decimated estimate ...
    bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7500", "--window", "rect"])
    assert figures_of(capsys)["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-3)
    # ... and --method fft the FFT of the raw record.
    bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7500", "--method", "fft", "--window", "rect"])
    fft = figures_of(capsys)
    assert fft["sndr_db"] == pytest.approx(spectrum.sndr(v[128:], 2.56e6, 20e3, 7500, "rect")["sndr_db"], abs=1e-3)


def test_wrong_tone_and_short_record_fail_on_the_command_line(tmp_path):
    write(tmp_path / "b.txt", loop_record())
    with pytest.raises(ValueError, match="not at the given 7000"):
        bitstream.main([str(tmp_path / "b.txt"), "1.8", "128", "--tone", "7000"])
    with pytest.raises(ValueError, match="settle 1500 leaves 676 .* at least 768"):
        bitstream.main([str(tmp_path / "b.txt"), "1.8", "1500", "--tone", "7500"])
    with pytest.raises(OSError):
        bitstream.main([str(tmp_path / "missing.txt"), "1.8", "128", "--tone", "7500"])


def test_grid_record_reads_the_same_levels_as_testline(testline_record, capsys):
    """--grid reads a loop bench's named-column record (8 samples a clock) through
    ctsd.testline.clock_levels: the same v(n), and the SNDR command runs on it end to end."""
    from ctsd import digital, testline

    names, rows = digital.read(testline_record)
    want = testline.clock_levels(names, rows, 1.8, 390.625e-9, 0.0, 6)
    got = bitstream.grid_levels(testline_record, 1.8, "390.625e-9,0,6")
    assert np.array_equal(got, want) and len(got) == 512
    # one slot later in the clock (7) reads the same clock; slot 2 reads the clock before
    assert np.array_equal(bitstream.grid_levels(testline_record, 1.8, "390.625e-9,0,7"), want)
    assert not np.array_equal(bitstream.grid_levels(testline_record, 1.8, "390.625e-9,0,2"), want)


@pytest.mark.parametrize("grid", ["390.625e-9,0", "390.625e-9,0,6,1", "x,0,6", "390.625e-9,0,6.5", "390.625e-9,0,9"])
def test_grid_argument_garbled_fails(testline_record, grid):
    with pytest.raises(ValueError):
        bitstream.grid_levels(testline_record, 1.8, grid)
