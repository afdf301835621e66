"""The fs/16 test line in the modulator's output: its depth of cancellation between DACk1 and DACk2.

The start-up calibration drives a period-16 test sequence (8 x +1, 8 x -1) through DACk1 into the
first integrator and, with the opposite sign, through DACk2 at the quantizer; at the right RC product
the two paths cancel in v(n). A bench that holds the capacitor code and drives the test patterns
itself keeps DACk1 on throughout and DACk2 on for one part of the record only; the depth of
cancellation is the drop of the fs/16 line (160 kHz at fs = 2.56 MHz) from the clocks with DACk2 off
to the clocks with it on.

Record: ngspice's wrdata (after linearize, with wr_singlescale and wr_vecnames) on a grid of 8
samples a clock at T0 + n TS + TS/16 + k TS/8 (slot k = 0..7), CLK rising at T0 + n TS. Clock 0 is
the first whole clock of the record (all 8 of its slots in it); v(n) of each whole clock is read from
its sample at one slot: the retimed bits Q3..Q0 are valid from the falling edge of clock n to the
falling edge of n + 1, so slots 4..7 read the output of clock n itself and slots 0..3 that of clock
n - 1. Each bit read must be a clean level (below 20 % or above 80 % of VDD) and the four a
thermometer code (Q3 <= Q2 <= Q1 <= Q0); v(n) = popcount - 2, full scale v/2 = +-1.

Line: the 4-term Blackman-Harris spectrum of a segment of a whole number of sequence periods, so
that the line sits on a bin k; its power is the sum of bins k - 3 .. k + 3 (the window's main lobe),
the amplitude A = sqrt(2 P) of a sine, in dBFS 20 log10(A / 2). Floor: the level the same 7-bin sum
reads from the noise around the line alone: 7 x the mean bin power, the mean taken as the median
/ ln 2 (the median of an exponentially distributed bin power) of the bins 8 to 40 bins from the line
on both sides, leaving out DC and the bins within 3 of each harmonic of the sequence. A segment
without the line reads at its floor on average; one segment scatters by several dB about it (seven
neighbouring bins of noise), so a line is told from the floor only well above it.

python3 -m ctsd.testline FILE --vdd V --period TS --edge T0 --slot K --on A:B --off C:D prints
`line_on_dbfs`, `line_off_dbfs`, `cancel_db` (off minus on), `floor_on_dbfs`, `floor_off_dbfs`
and `clocks` (the record's whole clocks); A:B and C:D are half-open ranges of whole clocks, as a
Python slice: the clocks with DACk2 on and with it off, each a multiple of 16 and at least 256 long,
not overlapping. On stderr, one line a segment: its clocks, times and bins.
"""

import argparse
import math
import sys

import numpy as np

from ctsd import digital, spectrum

BITS = ("v(q3)", "v(q2)", "v(q1)", "v(q0)")  # thermometer, from the last to rise to the first
SLOTS = 8  # grid samples a clock
PERIOD_CLOCKS = 16  # the test sequence's period
FLOOR_NEAR, FLOOR_FAR = 8, 40  # the floor's bins lie this many bins from the line, both sides
MIN_FLOOR_BINS = 16
MIN_SEGMENT = 256  # clocks a segment of the command line


def _integer(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} must be an integer, not {value!r}")
    return int(value)


def clock_grid(times, period, edge):
    """(first, clocks): the row of the first whole clock's slot 0 and the number of whole clocks on a
    grid of 8 samples a clock at edge + n period + period/16 + k period/8; raises otherwise."""
    period, edge = float(period), float(edge)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the period TS must be positive, not {period}")
    if not math.isfinite(edge):
        raise ValueError(f"the CLK edge T0 must be a time, not {edge}")
    t = np.asarray(times, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)):
        raise ValueError("times must be one row of finite numbers")
    step = digital.grid_step(t, period)
    if abs(period / step - SLOTS) > SLOTS * digital.GRID_TOLERANCE:
        raise ValueError(f"the grid holds {period / step:.3f} samples a clock, not {SLOTS} "
                         f"(linearize with a step of TS/{SLOTS} = {period / SLOTS:.6e} s)")
    place = (t - edge) / (period / SLOTS) - 0.5  # whole numbers on the grid: SLOTS n + k
    index = np.round(place)
    off = np.flatnonzero(np.abs(place - index) > digital.GRID_TOLERANCE)
    if off.size:
        i = off[0]
        raise ValueError(f"the sample at {t[i]:.9e} s is {place[i] - index[i]:+.3f} of a step off the grid "
                         f"T0 + n TS + TS/16 + k TS/8 with T0 = {edge:.9e} s ({off.size} such samples)")
    first = int(-index[0]) % SLOTS
    clocks = (t.size - first) // SLOTS
    if clocks < 1:
        raise ValueError(f"the record ({t[0]:.6e} s to {t[-1]:.6e} s) holds no whole clock")
    return first, clocks


def clock_levels(names, rows, vdd, period, edge, slot, bits=BITS):
    """v(n) = popcount(bits) - len(bits)/2 of each whole clock, read at its grid sample `slot` (0..7).

    names: the record's names, time first (matched case-insensitively); rows: one row a sample;
    vdd, period, edge: the supply, TS and a rising CLK edge T0; bits: the thermometer's columns from
    the one that rises last (Q3) to the one that rises first (Q0). Returns a numpy int array, index 0
    the first whole clock. Raises on a missing column, a grid that is not 8 samples a clock on the
    slots, a level between 20 % and 80 % of vdd, or a code that is not a thermometer.
    """
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"the supply V must be positive, not {vdd}")
    slot = _integer(slot, "the slot")
    if not 0 <= slot < SLOTS:
        raise ValueError(f"the slot must be 0..{SLOTS - 1} (the sample at T0 + n TS + TS/16 + slot TS/8), not {slot}")
    bits = [str(bit) for bit in bits]
    if not bits or len(bits) % 2:
        raise ValueError(f"bits must name an even number of thermometer columns, not {len(bits)}")
    names = [str(name) for name in names]
    lowered = [name.lower() for name in names]
    if not names or lowered[0] != "time":
        raise ValueError(f"the first column must be time, not {names[0] if names else 'nothing'!r}")
    twice = digital.repeated(lowered)
    if twice:
        raise ValueError(f"names given twice (case aside): {', '.join(twice)}")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"rows of shape {rows.shape} do not match the {len(names)} names")
    missing = [bit for bit in bits if bit.lower() not in lowered]
    if missing:
        known = ", ".join(names[:10]) + (", ..." if len(names) > 10 else "")
        raise ValueError(f"column(s) {', '.join(missing)} not in the record (it has: {known})")
    columns = [lowered.index(bit.lower()) for bit in bits]

    first, clocks = clock_grid(rows[:, 0], period, edge)
    at = first + SLOTS * np.arange(clocks) + slot
    level = digital.levels(rows[np.ix_(at, columns)], vdd)  # one row a clock, one column a bit
    bad = np.argwhere(level < 0)
    if bad.size:
        n, b = bad[0]
        raise ValueError(f"{len(np.unique(bad[:, 0]))} clocks have a bit between 20 % and 80 % of VDD at slot {slot}: "
                         f"first clock {n}, {bits[b]} = {rows[at[n], columns[b]]:.4g} V at {rows[at[n], 0]:.9e} s")
    broken = np.flatnonzero(np.any(np.diff(level, axis=1) < 0, axis=1))
    if broken.size:
        n = broken[0]
        code = " ".join(f"{bit}={value}" for bit, value in zip(bits, level[n]))
        raise ValueError(f"{broken.size} clocks are not a thermometer code ({' <= '.join(bits)}): "
                         f"first clock {n} at {rows[at[n], 0]:.9e} s, {code}")
    return level.sum(axis=1) - len(bits) // 2


def _dbfs(power):
    """A line's power (the sum of its bins) as the amplitude of a sine in dB of full scale, v/2 = 1."""
    return 10 * math.log10(power / 2) if power > 0 else -math.inf


def line(v, period_clocks=PERIOD_CLOCKS, harmonic=1):
    """The line at harmonic x fs/period_clocks of v(n), from a Blackman-Harris spectrum.

    v: a segment of a whole number of periods. Returns {line_dbfs, floor_dbfs, amplitude (of the
    sine in v units), bin, floor_bins, clocks}; floor_dbfs is what the line's 7-bin sum reads from
    the noise around it alone. Raises on a length that is not a multiple of period_clocks, a line
    whose main lobe reaches DC or fs/2, or fewer than 16 bins left for the floor.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1:
        raise ValueError(f"v must be one sequence, not shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("v holds a value that is not a finite number")
    period_clocks = _integer(period_clocks, "period_clocks")
    harmonic = _integer(harmonic, "harmonic")
    if period_clocks < 2 or harmonic < 1:
        raise ValueError(f"need period_clocks >= 2 and harmonic >= 1, not {period_clocks} and {harmonic}")
    n = v.size
    if n == 0 or n % period_clocks:
        raise ValueError(f"a segment of {n} clocks is not a whole number of {period_clocks}-clock periods")
    spread, dc_bins = spectrum.SPREAD, spectrum.DC_BINS
    fundamental = n // period_clocks  # the sequence's bin spacing
    k = harmonic * fundamental
    if k - spread < dc_bins or k + spread >= n // 2:
        raise ValueError(f"the line at bin {k} of {n} (harmonic {harmonic} of fs/{period_clocks}) lies within "
                         f"{spread} bins of DC or fs/2")
    power = spectrum.power_spectrum(v)
    bins = np.arange(dc_bins, n // 2)
    distance = np.abs(bins - k)
    nearest = np.abs(bins - fundamental * np.round(bins / fundamental))  # to DC or a harmonic of the sequence
    floor_bins = bins[(distance >= FLOOR_NEAR) & (distance <= FLOOR_FAR) & (nearest > spread)]
    if floor_bins.size < MIN_FLOOR_BINS:
        raise ValueError(f"only {floor_bins.size} bins for the floor around bin {k} of a {n}-clock segment "
                         f"(at least {MIN_FLOOR_BINS}): take a longer segment")
    signal = float(power[k - spread:k + spread + 1].sum())
    floor = (2 * spread + 1) * float(np.median(power[floor_bins])) / math.log(2)
    return dict(line_dbfs=_dbfs(signal), floor_dbfs=_dbfs(floor), amplitude=math.sqrt(2 * signal),
                bin=k, floor_bins=int(floor_bins.size), clocks=n)


def parse_range(text, what):
    """'A:B' -> (A, B), a half-open range of clocks; raises on a bad syntax or A >= B."""
    start, colon, stop = str(text).partition(":")
    try:
        start, stop = int(start), int(stop)
    except ValueError:
        raise ValueError(f"{what} {text!r}: expected A:B, whole clocks A up to B - 1, e.g. 256:4352") from None
    if not colon or start >= stop:
        raise ValueError(f"{what} {text!r}: expected A:B with A < B")
    return start, stop


def check_segments(on, off, clocks):
    """Raise unless both ranges lie in 0..clocks, are multiples of 16 and 256 or more long and do not overlap."""
    for what, (start, stop) in (("--on", on), ("--off", off)):
        if start < 0 or stop > clocks:
            raise ValueError(f"{what} {start}:{stop} lies outside the record's whole clocks 0:{clocks}")
        if stop - start < MIN_SEGMENT:
            raise ValueError(f"{what} {start}:{stop} holds {stop - start} clocks: at least {MIN_SEGMENT} are needed")
        if (stop - start) % PERIOD_CLOCKS:
            raise ValueError(f"{what} {start}:{stop} holds {stop - start} clocks, not a multiple of {PERIOD_CLOCKS}")
    if max(on[0], off[0]) < min(on[1], off[1]):
        raise ValueError(f"--on {on[0]}:{on[1]} and --off {off[0]}:{off[1]} overlap")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Depth of cancellation of the fs/16 test line: DACk2 on against off")
    digital.record_arguments(parser, "of 8 samples a clock")
    parser.add_argument("--slot", type=int, required=True, help="the sample of a clock that reads its output, 0..7")
    parser.add_argument("--on", required=True, metavar="A:B", help="whole clocks A..B-1 with DACk2 on")
    parser.add_argument("--off", required=True, metavar="C:D", help="whole clocks C..D-1 with DACk2 idle")
    args = parser.parse_args(argv)
    on, off = parse_range(args.on, "--on"), parse_range(args.off, "--off")
    names, rows = digital.read(args.file)
    v = clock_levels(names, rows, args.vdd, args.period, args.edge, args.slot)
    check_segments(on, off, v.size)
    first, _ = clock_grid(rows[:, 0], args.period, args.edge)
    start = rows[first, 0] - args.period / (2 * SLOTS)  # the rising edge of whole clock 0
    got = {}
    for what, (a, b) in (("on", on), ("off", off)):
        got[what] = line(v[a:b])
        print(f"{what}: clocks {a}:{b} ({start + a * args.period:.9e} s to {start + b * args.period:.9e} s), "
              f"line at bin {got[what]['bin']} of {b - a}, floor from {got[what]['floor_bins']} bins", file=sys.stderr)
    if got["on"]["line_dbfs"] == got["off"]["line_dbfs"] == -math.inf:
        raise ValueError("no fs/16 line in either segment: nothing to compare (is the test sequence driven?)")
    print(f"line_on_dbfs = {got['on']['line_dbfs']:.3f}")
    print(f"line_off_dbfs = {got['off']['line_dbfs']:.3f}")
    print(f"cancel_db = {got['off']['line_dbfs'] - got['on']['line_dbfs']:.3f}")
    print(f"floor_on_dbfs = {got['on']['floor_dbfs']:.3f}")
    print(f"floor_off_dbfs = {got['off']['floor_dbfs']:.3f}")
    print(f"clocks = {v.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
