"""Tests of the spectrum and SNDR code against synthetic records with known answers."""

import math

import numpy as np
import pytest

from ctsd import spectrum

FS, BW, N = 2.56e6, 20e3, 8192


def record(amplitude, noise_rms, cycles=21, n=N, seed=7, offset=0.0):
    rng = np.random.default_rng(seed)
    t = np.arange(n)
    return offset + amplitude * np.sin(2 * np.pi * cycles * t / n + 0.3) + rng.normal(0, noise_rms, n)


def expected_sndr(amplitude, noise_rms, n=N):
    """A white noise of this rms puts the share 2 BW / FS of its power in the band."""
    in_band = noise_rms ** 2 * (2 * BW / FS) * (math.floor(BW / FS * n) + 1 - spectrum.DC_BINS) / (BW / FS * n)
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


def test_known_sndr_within_half_a_db():
    v = record(0.5, 1e-3)
    got = spectrum.sndr(v, FS, BW)
    assert got["sndr_db"] == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.6)
    assert got["amplitude"] == pytest.approx(0.5, rel=0.01)
    assert got["tone_hz"] == pytest.approx(21 * FS / N)


def test_factor_of_two_in_amplitude_is_six_db():
    a = spectrum.sndr(record(0.5, 1e-3), FS, BW)["sndr_db"]
    b = spectrum.sndr(record(0.25, 1e-3), FS, BW)["sndr_db"]
    assert a - b == pytest.approx(6.02, abs=0.3)


def test_factor_of_two_in_noise_is_six_db():
    a = spectrum.sndr(record(0.5, 1e-3), FS, BW)["sndr_db"]
    b = spectrum.sndr(record(0.5, 2e-3), FS, BW)["sndr_db"]
    assert a - b == pytest.approx(6.02, abs=0.5)


def test_sign_and_dc_do_not_matter_but_distortion_does():
    v = record(0.5, 1e-3)
    assert spectrum.sndr(-v, FS, BW)["sndr_db"] == pytest.approx(spectrum.sndr(v, FS, BW)["sndr_db"], abs=1e-9)
    assert spectrum.sndr(v + 0.2, FS, BW)["sndr_db"] == pytest.approx(spectrum.sndr(v, FS, BW)["sndr_db"], abs=0.01)
    t = np.arange(N)
    third = v + 0.5e-3 * np.sin(2 * np.pi * 63 * t / N)  # HD3 of the 21-cycle tone, in band
    assert spectrum.sndr(third, FS, BW)["sndr_db"] < spectrum.sndr(v, FS, BW)["sndr_db"] - 5


def test_out_of_band_noise_is_not_counted():
    t = np.arange(N)
    v = record(0.5, 1e-4) + 0.3 * np.sin(2 * np.pi * (N // 16) * t / N)  # a line at fs/16
    assert spectrum.sndr(v, FS, BW)["sndr_db"] == pytest.approx(spectrum.sndr(record(0.5, 1e-4), FS, BW)["sndr_db"], abs=0.3)


def test_named_tone_and_largest_tone_agree_and_a_wrong_tone_is_worse():
    v = record(0.5, 1e-3)
    assert spectrum.sndr(v, FS, BW, 21 * FS / N)["sndr_db"] == pytest.approx(spectrum.sndr(v, FS, BW)["sndr_db"])
    assert spectrum.sndr(v, FS, BW, 40 * FS / N)["sndr_db"] < 0


def test_bad_input_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(10), FS, BW)
    with pytest.raises(ValueError):
        spectrum.sndr(np.array([1.0, math.nan] * 100), FS, BW)
    with pytest.raises(ValueError):
        spectrum.sndr(record(0.5, 1e-3), FS, 2 * FS)
    with pytest.raises(ValueError):
        spectrum.sndr(record(0.5, 1e-3, n=128), FS, BW)  # one band bin
    with pytest.raises(ValueError):
        spectrum.sndr(np.ones(N), FS, BW)  # no signal, no noise


def test_read_sequence(tmp_path):
    good = tmp_path / "v.txt"
    good.write_text("* comment\n0 1\n1 -1.5\n\n2 0.5\n")
    assert list(spectrum.read_sequence(good)) == [1, -1.5, 0.5]
    garbled = tmp_path / "bad.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        spectrum.read_sequence(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no samples"):
        spectrum.read_sequence(empty)
    with pytest.raises(OSError):
        spectrum.read_sequence(tmp_path / "missing.txt")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "v.txt"
    np.savetxt(path, np.column_stack([np.arange(N), record(0.5, 1e-3)]))
    assert spectrum.main([str(path), str(FS), str(BW)]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.6)
    assert spectrum.main([str(path)]) == 2


def test_rect_window_on_a_short_coherent_record():
    n = 1024
    t = np.arange(n)
    rng = np.random.default_rng(3)
    v = 0.5 * np.sin(2 * np.pi * 3 * t / n) + rng.normal(0, 1e-3, n)
    got = spectrum.sndr(v, FS, BW, 3 * FS / n, window="rect")
    # 8 band bins (1..8), one the tone: 7 noise bins of a white noise spread over n/2 bins.
    expected = 10 * math.log10(0.125 / (1e-6 * 7 / (n / 2)))
    assert got["sndr_db"] == pytest.approx(expected, abs=2.5)
    assert got["amplitude"] == pytest.approx(0.5, rel=0.02)
    half = spectrum.sndr(v / 2, FS, BW, 3 * FS / n, window="rect")
    assert half["amplitude"] == pytest.approx(0.25, rel=0.02)


def test_rect_window_refuses_an_incoherent_tone_and_an_unknown_window():
    v = record(0.5, 1e-3)
    with pytest.raises(ValueError, match="coherent"):
        spectrum.sndr(v, FS, BW, 21.5 * FS / N, window="rect")
    with pytest.raises(ValueError, match="window"):
        spectrum.sndr(v, FS, BW, window="hann")
