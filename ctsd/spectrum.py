"""Spectrum and SNDR of a modulator's output sequence.

Two windows. "blackman-harris" (4 terms, sidelobes below -92 dB, so a -3 dBFS tone leaks nothing that
counts against 70-90 dB): the signal is the tone's bin and SPREAD bins on each side, the noise and
distortion every other bin from DC_BINS up to the band edge. "rect", for a coherent record (a whole
number of tone cycles, no start-up transient): the tone and each harmonic fill exactly one bin, so
the signal is the tone's bin alone and the noise every other bin from bin 1 up to the band edge;
a short record then keeps more of its few in-band bins, but a modulator's shaped noise is not
periodic in the record and leaks into them: on the loop benches' records of 1,024-4,096 clocks it
reads low by several dB, by 30 dB and more on some (ctsd.decimated, whose estimator the loop
benches use). Powers are
scaled for the window's noise bandwidth: a sine of amplitude A sums to A^2/2 over its bins, and white
noise of variance s^2 to s^2 over all bins.
"""

import math
import sys

import numpy as np

SPREAD = 3  # bins each side of the tone that belong to it (the window's main lobe is +-4 bins wide)
DC_BINS = 3  # bins 0..2: DC and the window's spread of it


def blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return a[0] - a[1] * np.cos(2 * np.pi * k / n) + a[2] * np.cos(4 * np.pi * k / n) - a[3] * np.cos(6 * np.pi * k / n)


WINDOWS = {"blackman-harris": (SPREAD, DC_BINS), "rect": (0, 1)}


def power_spectrum(v, window="blackman-harris"):
    """One-sided power of each bin, scaled so that a sine of amplitude A sums to A^2/2 over its bins."""
    v = np.asarray(v, float)
    if v.ndim != 1 or len(v) < 64:
        raise ValueError(f"need a one-dimensional sequence of at least 64 samples, got shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("the sequence holds a value that is not a finite number")
    if window not in WINDOWS:
        raise ValueError(f"window must be one of {', '.join(WINDOWS)}, not {window!r}")
    taper = blackman_harris(len(v)) if window == "blackman-harris" else np.ones(len(v))
    spectrum = np.fft.rfft((v - v.mean()) * taper)
    return 2 * np.abs(spectrum) ** 2 / (len(v) * np.sum(taper ** 2))


def sndr(v, fs, bandwidth, tone_hz=None, window="blackman-harris"):
    """SNDR in dB of v in [0, bandwidth], and the tone's frequency and amplitude.

    tone_hz: the tone's frequency (its nearest bin is taken); None finds the largest in-band bin.
    Returns a dict: sndr_db, tone_hz, amplitude, noise_rms, band_bins.
    """
    if fs <= 0 or not 0 < bandwidth <= fs / 2:
        raise ValueError(f"bandwidth {bandwidth!r} must lie in (0, fs/2] with fs = {fs!r} > 0")
    power = power_spectrum(v, window)
    spread, dc_bins = WINDOWS[window]
    n = len(v)
    top = int(math.floor(bandwidth / fs * n))
    if top < dc_bins + 2 * spread + 4:
        raise ValueError(f"only {top} bins in the band: a record of {n} samples is too short for SNDR")
    if tone_hz is None:
        k = dc_bins + int(np.argmax(power[dc_bins:top + 1]))
    else:
        k = int(round(tone_hz / fs * n))
        if not dc_bins + spread <= k <= top - spread:
            raise ValueError(f"tone at {tone_hz!r} Hz is not inside the band's usable bins")
        if window == "rect" and abs(tone_hz / fs * n - k) > 1e-6:
            raise ValueError(f"tone at {tone_hz!r} Hz is not coherent with {n} samples: use the windowed spectrum")
    low, high = max(dc_bins, k - spread), min(top, k + spread)
    signal = power[low:high + 1].sum()
    noise = power[dc_bins:top + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise ValueError("no noise or no signal in the band: the record cannot give an SNDR")
    return {"sndr_db": 10 * math.log10(signal / noise), "tone_hz": k * fs / n,
            "amplitude": math.sqrt(2 * signal), "noise_rms": math.sqrt(noise), "band_bins": top + 1 - dc_bins}


def read_sequence(path, column=-1):
    """Numbers from a text file of whitespace-separated columns (ngspice wrdata); lines starting with
    '#' or '*' are comments. Any other line that is not all numbers is an error."""
    values = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0][0] in "#*":
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
            values.append(row[column])
    if not values:
        raise ValueError(f"{path}: no samples")
    return np.array(values)


def main(argv=None):
    """python3 -m ctsd.spectrum FILE FS BANDWIDTH [TONE_HZ]: prints sndr_db = N."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: python3 -m ctsd.spectrum FILE FS BANDWIDTH [TONE_HZ]", file=sys.stderr)
        return 2
    result = sndr(read_sequence(argv[0]), float(argv[1]), float(argv[2]), float(argv[3]) if len(argv) == 4 else None)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
