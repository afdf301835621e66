"""SNDR of a short record of the modulator's output: decimate, fit the tone, taper the rest.

The loop benches on transistors record 768 clocks of v(n) after 32 settling clocks. The FFT
of such a record with a rectangular window (ctsd.spectrum, window "rect") puts a coherent tone in one
bin, but the shaped quantization noise is not periodic in the record: the window's sidelobes carry
its large high-frequency part into the 8-16 in-band bins, and the figure reads low by several dB, by
30 dB and more on some records (rows "fft" of the table below). This estimator, the default of
`python3 -m ctsd.bitstream`, holds for those records.

The estimate, in four steps:

1. Decimator: sinc^4 (four moving averages of RATIO = 16 samples), 2.56 MHz -> 160 kHz. Only its
   whole outputs are used: the first 60 analysed samples are its start-up, so N analysed samples
   give floor((N - 61) / 16) + 1 decimated ones (45, 61, 125 and 253 for 768, 1,024, 2,048 and 4,096). It
   takes the shaped noise above about 80 kHz away before the tapers of step 3, whose sidelobes fall
   in power only as 1/f^4 while that noise rises as f^4; the band folds onto itself from 140-180
   kHz, around the filter's null at 160 kHz (150 kHz comes back 94 dB down, from sinc_gain). Its
   droop in the band (0.9 dB at 20 kHz, from sinc_gain) is divided out of the noise, and the tone's amplitude is referred back through
   |H(f0)|. On the behavioural records the order and the ratio hardly matter (variants below), nor
   does leaving the decimator out; sinc^4 / 16 is one order above the loop's, as a product's first
   decimation stage would be, at 6 % of a 1,024-sample record for its start-up (8 % of 768).
2. Tone fit: weighted least squares at the tone's frequency, of the mean, the tone's cosine and sine,
   and the cosines and sines of its first HARMONICS = 3 harmonics above the band (for 7.5 kHz: 22.5,
   30 and 37.5 kHz). The weights are the tapers' mean power, so that the fit looks at the record as
   the tapered noise integral does: an unweighted fit lets the noise at the record's ends, which the
   tapers leave out, set the tone, and the error is then seen through the tapers. The harmonics in
   the band (HD2 at 15 kHz) are not fitted: they are distortion and count as noise. Those above it
   do not count in the reference, but within a few bins of the band's edge the tapers would carry
   them in: unfitted, an HD3 and an HD4 of -73.5 dBFS read a 1,024-sample figure more than 10 dB
   low (tests/test_decimated.py, test_lines_above_the_band_do_not_count); fitted, they come out.
   DC: the mean is fitted and taken out with the tone, so an offset is not noise (the reference
   leaves its 3 lowest bins, 0-117 Hz, out for the same reason); the noise integral runs from 0 Hz,
   and the noise that the mean took with it comes back through step 4.
3. Noise: the residual's power in 0-20 kHz, from TAPERS = 3 sine tapers (the minimum-bias tapers of
   Riedel and Sidorenko, 1995): each taper's transform, zero-padded to 1/16 of a bin, squared,
   averaged over the tapers, divided by the decimator's |H(f)|^2 and integrated by trapezoids over
   0-20 kHz exactly. Three tapers are three nearly independent looks at the few in-band degrees of
   freedom; one taper scatters more, five blur the band's edge on 1,024 samples (variants below).
4. Fit correction: the fit takes 3 + 2 HARMONICS parameters out of the record and with them a share
   of the in-band noise (near DC, the tone and the band's edge). The factor that gives it back is
   the exact expected value for a noise white at the modulator's output (correlated, after the
   decimator, over its length), from the fit's and the tapers' matrices: 1.579, 1.349, 1.127 and
   1.058 at 768, 1,024, 2,048 and 4,096 samples. A shaped noise loses less to the fit (little of it
   lies near DC and 7.5 kHz), so there the figure reads a little low; without the factor a white noise would read
   26 % low in power (SNDR 1.3 dB high) on 1,024 samples (tests/test_decimated.py).

Tone frequency: it need not be coherent (the fit needs no whole number of cycles). The record's own
tone is found (largest in-band line of the periodogram with the fit's weights as window, refined by
least squares) and must lie within TONE_TOLERANCE_BINS = 0.005 of a bin (1/T: 13 Hz at 1,024
samples, 6.4 Hz at 2,048) of the frequency named; else the estimate fails with both frequencies.
On the 240 records of the table it lay within 4.4e-4 of a bin of 7.5 kHz. Inside the tolerance a
wrong frequency leaves some of the tone in the residual: the figure reads low, never high (3 Hz off
on 1,024 samples: more than 10 dB low, tests/test_decimated.py).

Scatter on records of the behavioural loop (ctsd.loopcases: design/design.py's base_loop(), the
loop benches' -3 dBFS tone at 7.5 kHz, 20 seeds of tone phase and starting state at each of four
input white-noise levels; the reference of each is the Blackman-Harris SNDR of 65,536 clocks, 59.7
to 85.7 dB), estimate - reference in dB, mean / standard deviation [least, largest] over the seeds,
from `python3 -m ctsd.loopcases --seeds 20 --fft`:

    samples  method     noise-free (81.6-85.7 dB)  input noise 5e-4 (76.4-77.7) 2e-3 (65.6-66.5)       4e-3 (59.7-60.5)           all 80
    1,024    decimated  -0.11 / 2.11 [-5.4, +3.1]  -0.05 / 1.61 [-2.7, +3.6]  -0.20 / 1.60 [-3.7, +2.2]  -0.12 / 1.63 [-3.7, +2.3]  -0.12 / 1.75 [-5.4, +3.6]
    2,048    decimated  -0.00 / 1.79 [-3.8, +3.9]  -0.30 / 1.06 [-2.1, +1.7]  -0.12 / 1.18 [-2.0, +2.2]  -0.08 / 1.16 [-2.2, +2.3]  -0.12 / 1.33 [-3.8, +3.9]
    4,096    decimated  -0.18 / 1.19 [-2.5, +1.8]  -0.18 / 0.74 [-1.6, +1.0]  -0.08 / 0.83 [-2.0, +1.9]  -0.07 / 0.84 [-2.0, +1.7]  -0.13 / 0.92 [-2.5, +1.9]
    1,024    fft, rect  -6.51 / 12.08 [-36.0, +3.7] -6.12 / 9.54 [-28.8, +3.0] -7.63 / 7.11 [-17.4, +0.9] -4.92 / 4.07 [-11.8, +1.4] -6.29 / 8.77 [-36.0, +3.7]
    2,048    fft, rect  -5.37 / 11.28 [-32.2, +3.2] -7.77 / 10.31 [-26.0, +0.6] -7.00 / 5.75 [-14.8, +0.4] -3.86 / 3.41 [-10.4, +1.0] -6.00 / 8.47 [-32.2, +3.2]
    4,096    fft, rect  -3.43 / 8.61 [-29.3, +2.2]  -8.78 / 9.38 [-23.1, +0.3]  -4.88 / 4.34 [-12.0, +1.1]  -1.63 / 1.94 [-5.3, +0.7]  -4.68 / 7.28 [-29.3, +2.2]

Shorter records, the same 80 records, from `python3 -m ctsd.loopcases --seeds 20 --lengths 512 576
640 704 768 1024 --below-minimum` (below MIN_SAMPLES the estimator's two guards are lifted, only to
measure it there; the 1,024 row is the one above again):

    samples  decimated  noise-free                 input noise 5e-4           2e-3                       4e-3                       all 80                    fit correction
    512      29         -1.85 / 3.50 [-6.3, +6.2]  -0.17 / 2.31 [-4.4, +4.8]  +1.65 / 3.22 [-4.5, +10.2] +2.18 / 3.52 [-4.2, +12.9] +0.45 / 3.55 [-6.3, +12.9] 2.434
    576      33         -1.60 / 2.50 [-7.1, +3.6]  -0.05 / 2.13 [-3.4, +5.9]  +1.33 / 3.91 [-5.7, +11.8] +1.65 / 4.00 [-5.9, +12.6] +0.33 / 3.49 [-7.1, +12.6] 1.997
    640      37         -1.19 / 2.05 [-4.9, +2.1]  +0.14 / 2.06 [-2.4, +5.7]  +0.96 / 3.41 [-4.8, +8.8]  +1.22 / 3.58 [-4.9, +9.7]  +0.28 / 3.02 [-4.9, +9.7]  1.793
    704      41         -0.76 / 2.37 [-4.4, +4.4]  +0.37 / 1.87 [-2.3, +4.3]  +0.79 / 2.79 [-3.9, +7.6]  +0.98 / 2.94 [-4.0, +8.2]  +0.34 / 2.62 [-4.4, +8.2]  1.673
    768      45         -0.79 / 2.31 [-4.9, +4.8]  +0.25 / 1.88 [-2.6, +3.9]  +0.44 / 2.30 [-4.1, +6.4]  +0.73 / 2.54 [-4.0, +6.9]  +0.16 / 2.34 [-4.9, +6.9]  1.579
    1,024    61         -0.11 / 2.11 [-5.4, +3.1]  -0.05 / 1.61 [-2.7, +3.6]  -0.20 / 1.60 [-3.7, +2.2]  -0.12 / 1.63 [-3.7, +2.3]  -0.12 / 1.75 [-5.4, +3.6]  1.349

The scatter is that of the record, not of the estimator: the in-band noise of N samples has N/64
degrees of freedom (DOF) when white (16 at 1,024), which alone scatters its power by about
sqrt(2 / DOF): 2.2, 1.8, 1.5, 1.1 and 0.8 dB at 512, 768, 1,024, 2,048 and 4,096 samples; from
1,024 on, the rows with input noise sit at that floor. A shaped noise has its power in the band's
top bins, so fewer degrees of freedom and more scatter (noise-free column). Only a longer record
does better. Below 1,024 the estimate scatters above that floor and reads high on average on the
records with input noise. Three likely causes, not separated here: the fit takes its 9 parameters
from fewer decimated samples (the fit correction grows from 1.35 to 1.58 at 768 and 2.43 at 512);
the three tapers on 45 or 29 samples each reach about 7 or 11 kHz either side, a third or half of
the band; and a figure in dB of a power with few degrees of freedom reads high on average.

Design variants, the standard deviation over all 80 records at 1,024 / 2,048 / 4,096 samples, from
`python3 -m ctsd.loopcases --seeds 20` with the flags shown: this design 1.75 / 1.33 / 0.92;
--order 3: 1.74 / 1.35 / 0.94; --ratio 8: 1.73 / 1.33 / 0.92; --ratio 32: 1.82 / 1.36 / 0.94;
--order 1 --ratio 1 (no decimator): 1.68 / 1.32 / 0.91; --tapers 1: 1.94 / 1.55 / 1.09; --tapers 2:
1.78 / 1.38 / 1.00; --tapers 5: 1.81 / 1.27 / 0.90, but -1.20 dB mean on the noise-free records at
1,024; --harmonics 0: 1.68 / 1.32 / 0.92 and --harmonics 8: 1.76 / 1.33 / 0.92 (the behavioural
loop has no harmonics to speak of: the fit of those above the band is for the transistor loop's).

Shortest record: MIN_SAMPLES = 768 analysed samples (16 + 32 + 768 = 816 clocks a loop bench,
against 16 + 128 + 1,024 = 1,168 before). At 768 the decimator leaves 45 samples for the fit's 9 parameters, the
band holds 12 degrees of freedom of a white noise, the fit correction is 1.58 (the fit takes 37 %
of such a noise's in-band power, which the correction's model gives back), and the 80 records
scatter by 2.34 dB, none reading high by more than three standard deviations (+6.9 dB against 7.0):
high is the side on which a figure could pass a row it should fail. Shorter, the estimator is not
sound: at 512 the decimator leaves 29 samples, the tone at 7.5 kHz lies 1.36 of the record's bins
(5.5 kHz) from DC, inside the 1.5 bins that the estimator refuses (the mean's and the tone's
columns of the fit nearly alike), the band holds 8 degrees of freedom, the fit correction is 2.43
(more than half the noise power it gives comes from the correction's model, not from the record),
and one record reads 12.9 dB high (3.6 standard deviations); from 576 to 704 the largest high
readings are 3.6 to 3.1 standard deviations (+12.6 to +8.2 dB). Variants do not take the minimum
lower (standard deviation over the 80 records at 512 / 768 samples, the same command with
--lengths 512 768 and the flag shown): --tapers 2: 3.77 / 2.43, and +14.1 dB at 512; --harmonics 1:
3.62 / 2.35.

So a row can be judged on a 768-sample record when its figure clears its limit by more than 7.0 dB
(three standard deviations), as the typical code's record on transistors does (81.8 dB against 70
on 768 samples in CI, 82.8 on 1,024 before; schematic, bench loop_cal).
1,024 samples take the standard deviation to 1.75 dB (5.3 dB for three), 2,048 to 1.33 dB and the
fit correction to 1.13 (less weight on its white-noise model), 4,096 to 0.92 dB. The tests hold every record of their own seeds within 4.0 dB (three standard deviations) of its
reference at 2,048 samples and within 7.0 dB at 768 (tests/test_short_record_sndr.py).
"""

import math

import numpy as np
from scipy import optimize

FS = 2.56e6
BANDWIDTH = 20e3
ORDER = 4  # sinc^4: one order above the loop's, so the shaped noise folds back well below the band's
RATIO = 16  # 2.56 MHz -> 160 kHz: the band 0-20 kHz folds from 140-180 kHz, beside the sinc nulls
TAPERS = 3  # sine tapers of the residual
HARMONICS = 3  # the tone's lowest harmonics above the band, fitted and removed with it (they do not count)
PAD = 16  # zero padding of the tapered transforms: the band's integral on a grid of 1/16 of a bin
MIN_SAMPLES = 768  # analysed samples: 45 decimated, 12 degrees of freedom in the band (the shortest sound row above)
TONE_TOLERANCE_BINS = 0.005  # the record's tone must lie this close to the named one (in 1/T of the record)


def sinc_taps(order=ORDER, ratio=RATIO):
    """Impulse response of the sinc^order decimator: a moving sum of `ratio` samples, `order` times, unit DC gain."""
    taps = np.ones(ratio)
    for _ in range(order - 1):
        taps = np.convolve(taps, np.ones(ratio))
    return taps / taps.sum()


def sinc_gain(f, fs=FS, order=ORDER, ratio=RATIO):
    """|H(f)| of the sinc^order decimator at f (Hz)."""
    x = np.pi * np.asarray(f, float) / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        g = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return np.abs(g) ** order


def decimate(v, order=ORDER, ratio=RATIO):
    """The decimator's output: only whole outputs, so its start-up (order (ratio - 1) inputs) is dropped."""
    y = np.convolve(np.asarray(v, float), sinc_taps(order, ratio), mode="valid")
    return y[::ratio]


def sine_tapers(m, k=TAPERS):
    """The first k sine tapers of length m, each of unit energy (rows)."""
    n = np.arange(1, m + 1)
    return np.array([math.sqrt(2 / (m + 1)) * np.sin(math.pi * j * n / (m + 1)) for j in range(1, k + 1)])


def sndr(v, fs=FS, bandwidth=BANDWIDTH, tone_hz=None, order=ORDER, ratio=RATIO, tapers=TAPERS, harmonics=HARMONICS,
         guarded=True):
    """SNDR in dB of v in [0, bandwidth] from a short record, with the tone's amplitude and frequency.

    v: the modulator's output, one sample a clock, the settling clocks already left out. tone_hz: the
    input tone's frequency; it need not be coherent, but the record's own tone must lie within
    TONE_TOLERANCE_BINS of it. None: the tone's frequency is estimated (one more fitted parameter).
    Returns a dict: sndr_db, amplitude (of the tone, units of v), noise_rms (in-band noise and
    distortion, units of v), tone_hz (the one fitted), tone_found_hz (the record's own), samples,
    decimated (samples after the decimator's start-up), fit_correction (the in-band noise power
    restored for what the fit removed, as a factor), residual_psd (frequencies in Hz up to fs/(2
    ratio), and the residual's one-sided density in units of v squared per Hz, droop compensated and
    fit corrected).
    order, ratio, tapers, harmonics: the design's choices (ORDER, RATIO, TAPERS, HARMONICS); others
    only to compare. guarded=False lifts the two guards of a record too short for the estimator
    (MIN_SAMPLES, and the tone at least 1.5 bins of the record from DC), only to measure its scatter
    there (ctsd.loopcases --below-minimum): never for a figure.
    """
    v = np.asarray(v, float)
    if v.ndim != 1:
        raise ValueError(f"need a one-dimensional sequence, got shape {v.shape}")
    if guarded and len(v) < MIN_SAMPLES:
        raise ValueError(f"a record of {len(v)} samples is too short: the estimator needs at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(v)):
        raise ValueError("the sequence holds a value that is not a finite number")
    if not (fs > 0 and 0 < bandwidth <= fs / (4 * ratio)):
        raise ValueError(f"bandwidth {bandwidth!r} must lie in (0, fs/{4 * ratio}] with fs = {fs!r} > 0")
    x = decimate(v, order, ratio)
    fsd = fs / ratio
    m = len(x)
    resolution = fsd / m  # 1/T of the decimated record
    tapers = sine_tapers(m, tapers)
    weight = np.mean(tapers ** 2, axis=0) * m  # the tapers' mean power: the fit's weights (mean 1)
    found = find_tone(x, fsd, weight, bandwidth)
    if tone_hz is None:
        tone = found
    else:
        tone = float(tone_hz)
        if not (0 < tone < bandwidth and (tone >= 1.5 * resolution or not guarded)):
            raise ValueError(f"tone at {tone_hz!r} Hz is not inside the band's usable part "
                             f"({1.5 * resolution:.0f} Hz to {bandwidth:.0f} Hz for {len(v)} samples)")
        if abs(found - tone) > TONE_TOLERANCE_BINS * resolution:
            raise ValueError(f"the record's tone is at {found:.2f} Hz, not at the given {tone:.2f} Hz "
                             f"(tolerance {TONE_TOLERANCE_BINS * resolution:.2f} Hz): wrong --tone, or no tone")
    model, gain = _fit_matrices(m, tone, fsd, weight, _harmonics_above(tone, bandwidth, fsd, harmonics))
    coefficients = gain @ x
    residual = x - model @ coefficients
    amplitude = math.hypot(coefficients[1], coefficients[2]) / float(sinc_gain(tone, fs, order, ratio))
    length = PAD * m
    grid = np.arange(length // 2 + 1) * fsd / length
    compensation = 1 / sinc_gain(grid, fs, order, ratio) ** 2
    spectrum = np.mean(np.abs(np.fft.rfft(tapers * residual, length, axis=1)) ** 2, axis=0)
    noise = 2 / fsd * _band_integral(spectrum * compensation, fsd / length, bandwidth)
    if tone_hz is None:  # the frequency is fitted too: its derivative column takes one more share
        slope = np.arange(m) * (-coefficients[1] * model[:, 2] + coefficients[2] * model[:, 1])
        model = np.column_stack([model, slope])
        gain = _weighted_gain(model, weight)
    correction = _fit_correction(model, gain, tapers, sinc_taps(order, ratio), ratio, fsd, length, bandwidth, compensation)
    noise *= correction
    signal = amplitude ** 2 / 2
    if not (noise > 0 and signal > 0):
        raise ValueError("no noise or no signal in the band: the record cannot give an SNDR")
    return {"sndr_db": 10 * math.log10(signal / noise), "amplitude": amplitude, "noise_rms": math.sqrt(noise),
            "tone_hz": tone, "tone_found_hz": found, "samples": len(v), "decimated": m, "fit_correction": correction,
            "residual_psd": (grid, 2 / fsd * correction * spectrum * compensation)}


def _weighted_gain(model, weight):
    """G of the weighted least-squares fit: coefficients = G x."""
    weighted = model * weight[:, None]
    return np.linalg.solve(weighted.T @ model, weighted.T)


def _harmonics_above(tone, bandwidth, fsd, count):
    """The orders of the tone's first `count` harmonics above the band and below fsd/2."""
    orders, k = [], 2
    while len(orders) < count and k * tone < fsd / 2:
        if k * tone > bandwidth:
            orders.append(k)
        k += 1
    return orders


def _fit_matrices(m, tone, fsd, weight, orders=()):
    """The model's columns (the mean, the tone's cosine and sine at tone Hz, then those of each
    harmonic order in orders) and the fit's G."""
    columns = [np.ones(m)]
    for k in (1, *orders):
        phase = 2 * np.pi * k * tone / fsd * np.arange(m)
        columns += [np.cos(phase), np.sin(phase)]
    model = np.column_stack(columns)
    return model, _weighted_gain(model, weight)


def find_tone(x, fsd, weight, bandwidth):
    """The frequency of the record's largest in-band line, refined by least squares (Hz).

    The coarse search is the periodogram with the fit's weights as its window (one main lobe, not
    the multitaper's flat top, which can put a coarse peak a few bins off); the refinement minimises
    the weighted misfit of the fit's model within two grid steps of it."""
    m = len(x)
    length = PAD * m
    centred = x - np.sum(weight * x) / np.sum(weight)
    spectrum = np.abs(np.fft.rfft(weight * centred, length)) ** 2
    grid = np.arange(length // 2 + 1) * fsd / length
    usable = np.flatnonzero((grid >= fsd / m) & (grid <= bandwidth))
    if not np.max(spectrum[usable]) > 0:
        raise ValueError("the record holds no line in the band: no tone to fit")
    coarse = grid[usable[np.argmax(spectrum[usable])]]
    step = fsd / length

    def misfit(f):
        model, gain = _fit_matrices(m, f, fsd, weight)
        residual = x - model @ (gain @ x)
        return float(np.sum(weight * residual ** 2))

    best = optimize.minimize_scalar(misfit, bounds=(coarse - 2 * step, coarse + 2 * step), method="bounded",
                                    options={"xatol": 1e-6 * fsd / m})
    return float(best.x)


def _band_integral(values, step, top):
    """Trapezoidal integral from 0 to top of values given on the grid 0, step, 2 step, ..."""
    last = int(math.floor(top / step))
    whole = np.sum(values[:last + 1]) - (values[0] + values[last]) / 2
    fraction = top / step - last
    if fraction > 0:
        edge = values[last] + fraction * (values[last + 1] - values[last])
        whole += fraction * (values[last] + edge) / 2
    return step * whole


def _fit_correction(model, gain, tapers, taps, ratio, fsd, length, bandwidth, compensation):
    """Expected in-band power of a white input noise, tapered and compensated as the estimate is,
    without the fit over with it: the factor that restores what the fit took from such a noise.

    A noise white at the modulator's output is, after the decimator, correlated over a few
    samples: covariance S(j) = sum_n h(n) h(n + j ratio). With F a taper's transform at f and
    Q = I - model G the fit's residual map, E|F Q n|^2 = F S F' - 2 Re(F S G' model' F') + F model G S G' model' F'.
    """
    lags = np.array([np.sum(taps[:len(taps) - j * ratio] * taps[j * ratio:]) for j in range(-(-len(taps) // ratio))])
    kernel = np.concatenate([lags[:0:-1], lags])
    spread = np.array([np.convolve(row, kernel, mode="same") for row in gain])  # (S G')' : p x m
    inner = spread @ gain.T  # G S G'
    grid = np.arange(length // 2 + 1) * fsd / length
    without, kept = np.zeros(len(grid)), np.zeros(len(grid))
    for taper in tapers:
        auto = [np.sum(taper[:len(taper) - j] * taper[j:]) for j in range(len(lags))]
        plain = lags[0] * auto[0] + 2 * sum(lags[j] * auto[j] * np.cos(2 * np.pi * grid * j / fsd) for j in range(1, len(lags)))
        a = np.fft.rfft(taper[:, None] * model, length, axis=0)  # F model: rows f, columns p
        s = np.fft.rfft(taper[:, None] * spread.T, length, axis=0)  # F S G'
        cross = np.real(np.sum(s * np.conj(a), axis=1))
        quad = np.real(np.einsum("fi,ij,fj->f", a, inner, np.conj(a)))
        without += plain
        kept += plain - 2 * cross + quad
    step = fsd / length
    return _band_integral(without * compensation, step, bandwidth) / _band_integral(kept * compensation, step, bandwidth)
