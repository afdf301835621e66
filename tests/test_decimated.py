"""Tests of the short-record SNDR estimator (ctsd.decimated) against records with known answers."""

import math

import numpy as np
import pytest

from ctsd import decimated

FS, BW, F0 = 2.56e6, 20e3, 7500.0


def tone_and_noise(n, amplitude=0.5, noise_rms=1e-3, f=F0, seed=0):
    """A sine of a drawn phase plus a white noise of known variance, one value a clock."""
    rng = np.random.default_rng(seed)
    t = np.arange(n)
    return amplitude * np.sin(2 * np.pi * f / FS * t + rng.uniform(0, 2 * np.pi)) + rng.normal(0, noise_rms, n)


def in_band(noise_rms):
    """A white noise's power in [0, BW]: the share 2 BW / FS of its variance."""
    return noise_rms ** 2 * 2 * BW / FS


def test_decimator_taps_gain_and_start_up():
    taps = decimated.sinc_taps(4, 16)
    assert len(taps) == 4 * 15 + 1 and taps.sum() == pytest.approx(1.0)
    assert taps[0] == pytest.approx(16.0 ** -4) and np.all(taps > 0)
    # |H| at 20 kHz: (sin(pi/8) / (16 sin(pi/128)))^4 = 0.9018
    assert decimated.sinc_gain(20e3) == pytest.approx((math.sin(math.pi / 8) / (16 * math.sin(math.pi / 128))) ** 4)
    assert decimated.sinc_gain(160e3) == pytest.approx(0.0, abs=1e-12)  # the first null: fs / RATIO
    # Only whole outputs: 1,024 inputs give (1024 - 61) // 16 + 1 = 61 outputs, and a DC input stays DC.
    y = decimated.decimate(np.full(1024, 0.3))
    assert len(y) == 61 and np.allclose(y, 0.3)
    step = decimated.decimate(np.r_[np.zeros(100), np.ones(924)])
    assert step[0] == 0 and step[-1] == pytest.approx(1.0)


def test_sine_tapers_are_orthonormal():
    tapers = decimated.sine_tapers(61, 3)
    assert tapers @ tapers.T == pytest.approx(np.eye(3), abs=1e-12)


def test_known_answer_on_a_long_record():
    """A tone plus white noise of known variance: the in-band noise within 8 % (one record of 65,536
    samples, about 1,000 degrees of freedom in the band: 4.4 % rms), so a factor of 2 is far outside."""
    got = decimated.sndr(tone_and_noise(65536), FS, BW, F0)
    assert got["noise_rms"] ** 2 / in_band(1e-3) == pytest.approx(1.0, abs=0.08)
    assert got["sndr_db"] == pytest.approx(10 * math.log10(0.125 / in_band(1e-3)), abs=0.35)
    assert got["amplitude"] == pytest.approx(0.5, rel=1e-4)
    assert got["tone_found_hz"] == pytest.approx(F0, abs=0.01)
    assert got["fit_correction"] == pytest.approx(1.0, abs=0.01)  # three parameters among about 1,000


def test_twice_the_noise_power_is_three_db_and_half_the_amplitude_six():
    rng = np.random.default_rng(4)
    t = np.arange(4096)
    sine = np.sin(2 * np.pi * F0 / FS * t + 0.7)
    noise = rng.normal(0, 1e-3, len(t))
    base = decimated.sndr(0.5 * sine + noise, FS, BW, F0)
    assert base["sndr_db"] - decimated.sndr(0.5 * sine + math.sqrt(2) * noise, FS, BW, F0)["sndr_db"] == pytest.approx(3.010, abs=0.01)
    half = decimated.sndr(0.25 * sine + noise, FS, BW, F0)
    assert base["sndr_db"] - half["sndr_db"] == pytest.approx(6.021, abs=0.01)
    assert half["amplitude"] == pytest.approx(0.25, rel=1e-3)


def test_short_records_are_unbiased_with_the_fit_correction():
    """1,024 samples: the mean in-band noise of 100 records within 10 % of the known answer (each
    record scatters by about 35 %: 16 degrees of freedom). Without the correction for what the fit
    takes from the noise (a factor of 1.35 here), the mean would read about 26 % low."""
    results = [decimated.sndr(tone_and_noise(1024, seed=seed), FS, BW, F0) for seed in range(100)]
    ratio = np.mean([r["noise_rms"] ** 2 for r in results]) / in_band(1e-3)
    assert ratio == pytest.approx(1.0, abs=0.10)
    uncorrected = np.mean([r["noise_rms"] ** 2 / r["fit_correction"] for r in results]) / in_band(1e-3)
    assert uncorrected < 0.85


def test_incoherent_tone_is_handled():
    """7,321.3 Hz: no whole number of cycles in any record; the fit needs none."""
    got = decimated.sndr(tone_and_noise(65536, f=7321.3, seed=2), FS, BW, 7321.3)
    assert got["noise_rms"] ** 2 / in_band(1e-3) == pytest.approx(1.0, abs=0.08)
    assert got["amplitude"] == pytest.approx(0.5, rel=1e-4)
    short = [decimated.sndr(tone_and_noise(2048, f=7321.3, seed=s), FS, BW, 7321.3) for s in range(40)]
    assert np.mean([r["noise_rms"] ** 2 for r in short]) / in_band(1e-3) == pytest.approx(1.0, abs=0.12)


def test_harmonics_in_the_band_count_as_noise():
    t = np.arange(65536)
    v = tone_and_noise(65536, noise_rms=1e-4, seed=3)
    second = v + 1e-3 * np.sin(2 * np.pi * 2 * F0 / FS * t + 0.2)  # HD2 at 15 kHz: in the band
    got = decimated.sndr(second, FS, BW, F0)
    assert got["noise_rms"] ** 2 == pytest.approx(in_band(1e-4) + 0.5e-6, rel=0.05)
    assert got["sndr_db"] < decimated.sndr(v, FS, BW, F0)["sndr_db"] - 15


def test_lines_above_the_band_do_not_count():
    """HD3 (22.5 kHz) and HD4 (30 kHz) lie one and four bins above the band of a 1,024-sample
    record; fitted with the tone, they leave the figure as it is (unfitted, they read it 10 dB and
    more low). A line at 500 kHz is the decimator's; one at 25 kHz, not a harmonic, is kept out by
    the tapers on a long record."""
    t = np.arange(1024)
    v = tone_and_noise(1024, noise_rms=2e-4, seed=9)
    clean = decimated.sndr(v, FS, BW, F0)["sndr_db"]
    phase = 2 * np.pi * F0 / FS * t
    distorted = v + 3e-4 * np.sin(3 * phase + 0.4) + 3e-4 * np.sin(4 * phase + 1.1)
    assert decimated.sndr(distorted, FS, BW, F0)["sndr_db"] == pytest.approx(clean, abs=1e-6)
    assert decimated.sndr(distorted, FS, BW, F0, harmonics=0)["sndr_db"] < clean - 10
    assert decimated.sndr(v + 0.3 * np.sin(2 * np.pi * 500e3 / FS * t), FS, BW, F0)["sndr_db"] == pytest.approx(clean, abs=0.05)
    t = np.arange(65536)
    v = tone_and_noise(65536, noise_rms=1e-4, seed=3)
    clean = decimated.sndr(v, FS, BW, F0)["sndr_db"]
    assert decimated.sndr(v + 0.01 * np.sin(2 * np.pi * 25e3 / FS * t), FS, BW, F0)["sndr_db"] == pytest.approx(clean, abs=0.1)


def test_offset_and_sign_do_not_matter():
    v = tone_and_noise(2048, seed=5)
    base = decimated.sndr(v, FS, BW, F0)["sndr_db"]
    assert decimated.sndr(-v, FS, BW, F0)["sndr_db"] == pytest.approx(base, abs=1e-9)
    assert decimated.sndr(v + 0.2, FS, BW, F0)["sndr_db"] == pytest.approx(base, abs=1e-6)


def test_tone_found_when_not_given():
    v = tone_and_noise(2048, seed=6)
    given = decimated.sndr(v, FS, BW, F0)
    found = decimated.sndr(v, FS, BW)
    assert found["tone_hz"] == pytest.approx(F0, abs=0.05)
    assert found["sndr_db"] == pytest.approx(given["sndr_db"], abs=0.5)


def test_wrong_tone_frequency_fails_or_reads_low():
    v = tone_and_noise(1024, seed=7)
    with pytest.raises(ValueError, match="not at the given 7000"):
        decimated.sndr(v, FS, BW, 7000.0)
    with pytest.raises(ValueError, match="not at the given 7520"):  # 0.008 of a bin off (2.6 kHz bins)
        decimated.sndr(v, FS, BW, 7520.0)
    # Inside the tolerance a wrong frequency leaves some of the tone in the residual: the figure
    # reads low, never high.
    right = decimated.sndr(v, FS, BW, F0)["sndr_db"]
    assert decimated.sndr(v, FS, BW, F0 + 3.0)["sndr_db"] < right - 10
    noise_only = np.random.default_rng(8).normal(0, 1e-3, 2048)
    with pytest.raises(ValueError, match="tone"):
        decimated.sndr(noise_only, FS, BW, F0)


def test_bad_input_fails_with_a_clear_error():
    with pytest.raises(ValueError, match="767 samples is too short: the estimator needs at least 768"):
        decimated.sndr(tone_and_noise(767), FS, BW, F0)
    with pytest.raises(ValueError, match="finite"):
        decimated.sndr(np.r_[tone_and_noise(1024), math.nan], FS, BW, F0)
    with pytest.raises(ValueError, match="one-dimensional"):
        decimated.sndr(tone_and_noise(2048).reshape(2, 1024), FS, BW, F0)
    with pytest.raises(ValueError, match="no line"):
        decimated.sndr(np.ones(2048), FS, BW, F0)
    with pytest.raises(ValueError, match="not inside the band"):
        decimated.sndr(tone_and_noise(2048, f=25e3), FS, BW, 25e3)
    with pytest.raises(ValueError, match="not inside the band"):
        decimated.sndr(tone_and_noise(1024, f=2e3), FS, BW, 2e3)  # within 1.5 bins of DC
    with pytest.raises(ValueError, match="bandwidth"):
        decimated.sndr(tone_and_noise(2048), FS, 60e3, F0)


def test_guards_lifted_only_to_measure_below_the_minimum():
    """guarded=False lets a 512-sample record through (29 decimated samples, 7.5 kHz 1.36 bins from
    DC), as ctsd.loopcases --below-minimum measures it; at 768 and above it changes nothing."""
    short = tone_and_noise(512, seed=11)
    with pytest.raises(ValueError, match="too short"):
        decimated.sndr(short, FS, BW, F0)
    assert decimated.sndr(short, FS, BW, F0, guarded=False)["decimated"] == 29
    v = tone_and_noise(768, seed=12)
    lifted, guarded = decimated.sndr(v, FS, BW, F0, guarded=False), decimated.sndr(v, FS, BW, F0)
    assert (lifted["sndr_db"], lifted["amplitude"]) == (guarded["sndr_db"], guarded["amplitude"])
    with pytest.raises(ValueError, match="not inside the band"):
        decimated.sndr(tone_and_noise(1024, f=2e3), FS, BW, 2e3)  # 1.5 bins from DC: 3.9 kHz at 1,024
    with pytest.raises(ValueError, match="the record's tone is at"):  # lifted, the line search misses it
        decimated.sndr(tone_and_noise(1024, f=2e3), FS, BW, 2e3, guarded=False)
