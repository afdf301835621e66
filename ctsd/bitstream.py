"""The modulator's output from a transistor run: thermometer bits sampled once a clock -> v(n) -> SNDR.

A loop bench writes, with ngspice's linearize and wrdata, one row a clock, sampled while the retimed
outputs Q[3:0] are steady (after the CLK falling edge): time, Q3, time, Q2, time, Q1, time, Q0. Each
bit must be a clean logic level (below 20 % or above 80 % of VDD); any other level is an undecided
sample, and the run fails.

python3 -m ctsd.bitstream FILE VDD SETTLE [--tone HZ] [--method decimated|fft] [--window W] [--plot PNG]
prints `sndr_db = N` and a few more `name = number` lines for the samples after the first SETTLE
clocks. The default method, `decimated` (ctsd.decimated: sinc^4 decimator, least-squares fit of the
tone, sine-multitaper in-band noise), holds for the loop benches' short records of 768-4,096
clocks; it needs at least ctsd.decimated.MIN_SAMPLES = 768 samples after SETTLE (its scatter
against the record's length is tabled there: 2.34 dB at 768, 1.75 at 1,024), and --tone need not be
coherent, but the record's own tone must lie within ctsd.decimated.TONE_TOLERANCE_BINS of it. `--method fft` selects
the FFT of the raw record (ctsd.spectrum, with --window; rect needs a coherent tone), which on a
short record lets the shaped noise leak into the few in-band bins and reads several dB low, by 30
dB and more on some records (see ctsd.decimated). --window also sets the window of the plot's raw
spectrum.
"""

import argparse
import sys

import numpy as np

from ctsd import decimated, spectrum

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


def grid_levels(path, vdd, grid):
    """v(n) from a record of named columns (ngspice wr_vecnames, wr_singlescale) on a grid of 8 samples
    a clock; grid = "TS,T0,SLOT". Raises on a bad grid argument or record (ctsd.testline.clock_levels)."""
    from ctsd import digital, testline

    words = grid.split(",")
    if len(words) != 3:
        raise ValueError(f"--grid takes TS,T0,SLOT, not {grid!r}")
    try:
        period, edge, slot = float(words[0]), float(words[1]), int(words[2])
    except ValueError:
        raise ValueError(f"--grid takes two numbers and a whole slot, TS,T0,SLOT, not {grid!r}") from None
    names, rows = digital.read(path)
    return testline.clock_levels(names, rows, vdd, period, edge, slot)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a loop bench's bitstream")
    parser.add_argument("file")
    parser.add_argument("vdd", type=float)
    parser.add_argument("settle", type=int, help="clocks to drop at the start")
    parser.add_argument("--tone", type=float, default=None, help="the input tone's frequency in Hz")
    parser.add_argument("--method", default="decimated", choices=("decimated", "fft"),
                        help="decimated (default): short-record estimator; fft: the FFT of the raw record")
    parser.add_argument("--window", default="blackman-harris", choices=sorted(spectrum.WINDOWS),
                        help="window of the fft method and of the plot's raw spectrum (rect: coherent tone only)")
    parser.add_argument("--plot", default=None, help="write the spectrum to this PNG")
    parser.add_argument("--grid", default=None, metavar="TS,T0,SLOT",
                        help="the file is a loop bench's record of named columns on a grid of 8 samples a "
                             "clock (ctsd.testline.clock_levels): the clock period, a rising CLK edge and the "
                             "slot (0..7) at which each clock's bits are read")
    args = parser.parse_args(argv)
    if args.grid is None:
        v = levels(args.file, args.vdd)
    else:
        v = grid_levels(args.file, args.vdd, args.grid)
    least = decimated.MIN_SAMPLES if args.method == "decimated" else 256
    if not 0 <= args.settle <= len(v) - least:
        raise ValueError(f"settle {args.settle} leaves {max(len(v) - max(args.settle, 0), 0)} of the {len(v)} samples: "
                         f"the {args.method} method needs at least {least}")
    v = v[args.settle:]
    if args.method == "decimated":
        result = decimated.sndr(v, FS, BANDWIDTH, args.tone)
    else:
        result = spectrum.sndr(v, FS, BANDWIDTH, args.tone, args.window)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"tone_amplitude_dbfs = {20 * np.log10(result['amplitude'] / 2):.3f}")  # v/2 = 1 is full scale
    print(f"noise_dbfs = {20 * np.log10(result['noise_rms'] / 2 / np.sqrt(0.5)):.3f}")  # re a full-scale sine
    print(f"tone_hz = {result['tone_hz']:.3f}")
    if args.method == "decimated":
        print(f"tone_found_hz = {result['tone_found_hz']:.3f}")
        print(f"decimated_samples = {result['decimated']}")
    print(f"samples = {len(v)}")
    print(f"v_mean = {np.mean(v):.5f}")
    if args.plot:
        plot(v, args.window, result, args.plot, args.file, args.method)
    return 0


def plot(v, window, result, path, source, method):
    """The raw record's spectrum in dB full scale per bin (a full-scale sine, v/2 = +-1, at 0 dB)
    against log frequency; with the decimated method, also the in-band residual's spectrum that the
    estimate integrates (tone removed, droop compensated), in the same units."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(np.asarray(v) / 2, window)
    freq = np.arange(len(power)) * FS / len(v)
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.semilogx(freq[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), lw=0.8, color="0.5" if method == "decimated" else None,
                label=f"raw record, {window}")
    if method == "decimated":
        grid, density = result["residual_psd"]
        keep = grid > 0
        per_bin = density[keep] / 4 * FS / len(v)  # v/2 units, one raw bin wide
        ax.semilogx(grid[keep], 10 * np.log10(per_bin / 0.5 + 1e-30), lw=0.9, color="C0",
                    label="decimated, tone removed (sine tapers)")
        ax.legend(fontsize=6, loc="lower right")
    ax.axvline(BANDWIDTH, color="r", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_title(f"{source}: SNDR {result['sndr_db']:.1f} dB in 20 kHz ({len(v)} samples, {method})", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
