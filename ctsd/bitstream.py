"""The modulator's output from a transistor run: thermometer bits sampled once a clock -> v(n) -> SNDR.

A loop bench writes, with ngspice's linearize and wrdata, one row a clock, sampled while the retimed
outputs Q[3:0] are steady (after the CLK falling edge): time, Q3, time, Q2, time, Q1, time, Q0. Each
bit must be a clean logic level (below 20 % or above 80 % of VDD); any other level is an undecided
sample, and the run fails.

python3 -m ctsd.bitstream FILE VDD SETTLE [--tone HZ] [--window rect] prints `sndr_db = N` (and a few more figures) for
the samples after the first SETTLE clocks.
"""

import argparse
import sys

import numpy as np

from ctsd import spectrum

FS = 2.56e6
BANDWIDTH = 20e3


def levels(path, vdd):
    """v(n) = sum of the bits - 2, from the wrdata file of four bits. Raises on a bad file or level."""
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
            if len(values) != 8:
                raise ValueError(f"{path}:{number}: expected 8 columns (time and level of Q3..Q0), found {len(values)}")
            rows.append(values[1::2])
    if not rows:
        raise ValueError(f"{path}: no samples")
    bits = np.array(rows) / vdd
    undecided = np.flatnonzero(np.any((bits > 0.2) & (bits < 0.8), axis=1))
    if undecided.size:
        raise ValueError(f"{path}: {undecided.size} samples have a bit between 20 % and 80 % of VDD (first at row {undecided[0] + 1})")
    thermometer = bits > 0.5
    broken = np.flatnonzero(np.any(np.diff(thermometer.astype(int), axis=1) < 0, axis=1))  # Q3 <= Q2 <= Q1 <= Q0
    if broken.size:
        raise ValueError(f"{path}: {broken.size} samples are not a thermometer code (first at row {broken[0] + 1})")
    return thermometer.sum(axis=1) - 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a loop bench's bitstream")
    parser.add_argument("file")
    parser.add_argument("vdd", type=float)
    parser.add_argument("settle", type=int, help="clocks to drop at the start")
    parser.add_argument("--tone", type=float, default=None, help="the input tone's frequency in Hz")
    parser.add_argument("--window", default="blackman-harris", choices=sorted(spectrum.WINDOWS),
                        help="rect for a coherent tone (each line one bin)")
    parser.add_argument("--plot", default=None, help="write the spectrum to this PNG")
    args = parser.parse_args(argv)
    v = levels(args.file, args.vdd)
    if not 0 <= args.settle < len(v) - 256:
        raise ValueError(f"settle {args.settle} leaves fewer than 256 of the {len(v)} samples")
    v = v[args.settle:]
    result = spectrum.sndr(v, FS, BANDWIDTH, args.tone, args.window)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"tone_amplitude_dbfs = {20 * np.log10(result['amplitude'] / 2):.3f}")  # v/2 = 1 is full scale
    print(f"samples = {len(v)}")
    print(f"v_mean = {np.mean(v):.5f}")
    if args.plot:
        plot(v, args.window, result, args.plot, args.file)
    return 0


def plot(v, window, result, path, source):
    """The spectrum in dB full scale (a full-scale sine, v/2 = +-1, at 0 dB) against log frequency."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(np.asarray(v) / 2, window)
    freq = np.arange(len(power)) * FS / len(v)
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.semilogx(freq[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), lw=0.8)
    ax.axvline(BANDWIDTH, color="r", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_title(f"{source}: SNDR {result['sndr_db']:.1f} dB in 20 kHz ({len(v)} samples, {window})", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
