"""Tests of ctsd.numerr (integrator 1's numerical charge error) on synthetic records with known answers."""

import math

import numpy as np
import pytest

from ctsd import numerr

FS, FB = numerr.FS, numerr.F_HIGH


def white_ceiling(sigma):
    """A white per-clock error of rms sigma (full-scale units) puts sigma^2 2 fB / fs in the band."""
    return 10 * math.log10(0.25 / (sigma ** 2 * 2 * FB / FS))


def test_white_error_gives_its_ceiling_within_half_a_db():
    # 65,536 clocks: 512 in-band bins, 1,024 degrees of freedom: 2 sigma of the estimate is 0.27 dB
    rng = np.random.default_rng(11)
    sigma = 3e-3
    d = rng.normal(0, sigma, 65536)
    p, k = numerr.in_band_power(d)
    assert k == 512
    assert numerr.ceiling_db(p) == pytest.approx(white_ceiling(sigma), abs=0.5)
    assert numerr.octaves(d)[0][2] == pytest.approx(1.0, abs=0.1)


def test_short_white_records_are_unbiased():
    # 519 clocks (the bench's record): 4 in-band bins each; the mean over 400 seeds within 10 %
    rng = np.random.default_rng(5)
    sigma = 1e-3
    powers = [numerr.in_band_power(rng.normal(0, sigma, 519))[0] for _ in range(400)]
    expected = sigma ** 2 * 2 * 4 / 519  # 4 bins of 2 sigma^2 / N each
    assert np.mean(powers) == pytest.approx(expected, rel=0.1)


def test_shaped_error_reads_its_own_in_band_power():
    # d = w(n) - w(n-1): density 4 sin^2(pi f / fs) times the white's, far below it in the band
    rng = np.random.default_rng(3)
    sigma = 1e-2
    w = rng.normal(0, sigma, 65537)
    d = np.diff(w)
    p, _ = numerr.in_band_power(d)
    f = np.linspace(0, FB, 20001)
    expected = sigma ** 2 * 2 / FS * np.trapezoid(4 * np.sin(np.pi * f / FS) ** 2, f)
    assert 10 * math.log10(p / expected) == pytest.approx(0, abs=0.5)
    assert numerr.octaves(d)[0][2] < 0.01


def test_error_from_the_records_is_the_difference_of_the_accumulated_charge():
    rng = np.random.default_rng(2)
    x_ref = np.cumsum(rng.normal(0, 0.1, 600))
    w = rng.normal(0, 1e-3, 599)
    x = x_ref + np.concatenate([[0.0], np.cumsum(w)]) * 0.32
    assert np.allclose(numerr.per_clock_error(x, x_ref, 0.32), w)
    with pytest.raises(ValueError):
        numerr.per_clock_error(x[:-1], x_ref, 0.32)
    with pytest.raises(ValueError):
        numerr.per_clock_error(x, x_ref, 0.0)


# --- records on disk, as the bench writes them ---------------------------------------------------

B_TRUE, A_TRUE = 0.3239, 0.3229  # volts a clock for a full-scale DAC level, and for the input


def dac_sequence(clocks, seed=4):
    rng = np.random.default_rng(seed)
    v = rng.integers(-2, 3, clocks) / 2
    v[:5] = 0
    return v


def integrator(times, v, lag=0.0):
    """x(t) of an integrator: (A u - B vdac) / Ts, u the tone, vdac v(m) on [(m+1/2) Ts, (m+3/2) Ts],
    less lag times the input current (u - vdac) at t: an OTA of finite bandwidth."""
    w = 2 * math.pi * numerr.FIN
    u_part = A_TRUE * numerr.AMPLITUDE * (1 - np.cos(w * times)) / (w * numerr.TS)
    edges = (np.arange(len(v)) + 0.5) * numerr.TS  # v(m) from edges[m]
    steps = np.diff(np.concatenate([[0.0], v]))  # v(m) - v(m-1) at edges[m]
    dac = np.array([np.sum(steps * np.clip(t - edges, 0, None)) for t in times]) / numerr.TS
    held = np.array([v[np.searchsorted(edges, t, side="right") - 1] if t >= edges[0] else 0.0 for t in times])
    current = numerr.AMPLITUDE * np.sin(w * times) - held
    return u_part - B_TRUE * dac - lag * current


def write_run(folder, name, x_extra=None, clocks=200, seconds=80.0, log_extra="", lag=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    v = dac_sequence(clocks + 18)
    t = (numerr.FIRST + 1 / 16 + np.arange(clocks * 8) / 8) * numerr.TS
    x = integrator(t, v, lag)
    if x_extra is not None:
        x = x + np.repeat(x_extra, 8)
    rows = "\n".join(f"{a:.12e} {0.9 + b / 2:.12e} {0.9 - b / 2:.12e}" for a, b in zip(t, x))
    (folder / "rec.txt").write_text("time v(outp) v(outn)\n" + rows + "\n")
    (folder / "numerr_seq.txt").write_text("# n v x1\n" + "\n".join(f"{n} {s:+.1f} 0" for n, s in enumerate(v)) + "\n")
    (folder / "numerr_run.spice").write_text(f"* setting {name}\n.param tmax=20n clocks={clocks}\n")
    (folder / "run.log").write_text(f"outp_max = 1.1\noutp_min = 0.7\noutn_max = 1.1\noutn_min = 0.7\n{log_extra}"
                                    f"Total analysis time (seconds) = {seconds}\n")
    return x


@pytest.mark.parametrize("lag", [0.0, 0.017])
def test_scale_fitted_from_an_integrator(tmp_path, lag):
    write_run(tmp_path / "ref", "ref", lag=lag)
    t, x = numerr.read_record(tmp_path / "ref" / "rec.txt")
    b, a, residual = numerr.fit_scale(numerr.clock_samples(t, x), numerr.read_sequence(tmp_path / "ref" / "numerr_seq.txt"))
    assert b == pytest.approx(B_TRUE, rel=1e-5)
    assert a == pytest.approx(A_TRUE, rel=1e-5)
    assert residual < 1e-9


def test_analysis_of_two_runs(tmp_path):
    clocks = 200
    rng = np.random.default_rng(9)
    w = rng.normal(0, 2e-3, clocks - 1)  # per-clock error, full-scale units
    write_run(tmp_path / "ref", "ref")
    write_run(tmp_path / "run", "run", x_extra=np.concatenate([[0.0], np.cumsum(w)]) * B_TRUE, seconds=32.0)
    rows, scale, fitted, _, drift = numerr.analyse(tmp_path / "ref", [tmp_path / "run"])
    assert scale == pytest.approx(B_TRUE, rel=1e-5)
    row = rows[1]
    assert np.allclose(row["d"], w, atol=1e-9)
    assert row["rms_pct"] == pytest.approx(100 * np.std(w), rel=1e-6)
    assert row["s_per_clock"] == pytest.approx(32.0 / (16 + clocks))
    assert "ref" in numerr.table(rows, scale, fitted, 0.32, drift)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        numerr.read_record(tmp_path / "rec.txt")
    write_run(tmp_path / "ref", "ref")
    (tmp_path / "run").mkdir()
    with pytest.raises(FileNotFoundError):
        numerr.analyse(tmp_path / "ref", [tmp_path / "run"])


@pytest.mark.parametrize("text", [
    "time v(outp)\n0 1\n",  # a column short
    "time v(outp) v(outn)\n" + "1e-9 0.9 zero\n" * 20,  # not numbers
    "time v(outp) v(outn)\n" + "".join(f"{k * 1e-9:e} 0.9 0.9\n" for k in range(40)),  # not a Ts/8 grid
    "time v(outp) v(outn)\n" + "".join(f"{k * numerr.TS / 8:e} nan 0.9\n" for k in range(40)),
    "",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "rec.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        numerr.read_record(path)


def test_aborted_run_fails(tmp_path):
    write_run(tmp_path / "ref", "ref")
    write_run(tmp_path / "run", "run", log_extra="doAnalyses: TRAN:  Timestep too small; time = 2e-06\n")
    with pytest.raises(ValueError, match="did not finish"):
        numerr.analyse(tmp_path / "ref", [tmp_path / "run"])
