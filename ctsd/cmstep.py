"""Settling of an OTA's output common mode after a common-mode current step, from a bench's records.

A bench (benches/cm_step.sp) writes, with ngspice's linearize and wrdata (wr_singlescale,
wr_vecnames), a line of names (time, then columns) and one row a sample on a uniform grid with a
whole number of samples a clock; a column holds one OTA's output common mode (p + n) / 2 in volts.
A step of current into both outputs starts at time T. A reference record (the same run without
the steps, on the same grid) may be given with each record: its column is then subtracted, so that
what is left of the start-up and the clock's ripple cancels and only the step's response remains.
With TS the clock period, the response is judged on clock averages: clock k (k = 1 .. N) is the
mean over [T + (k - 1) TS, T + k TS), a whole period, so that each holds one of every clock phase
and the ripple of the switched-capacitor CMFB cancels. The level before the step is the mean over
[T - BASE TS, T).

- d(k): clock k's average less the level before the step;
- settled level F: the mean of d over the last 4 clocks judged;
- dev: the largest |d(k)| (mV), D the d(k) where it is reached;
- shift: F (mV), which a CMFB of finite loop gain leaves;
- overshoot: the largest excursion of d past F after the peak, on the side away from the peak
  (the side of D - F), in % of |D|: ringing, or the clock-to-clock alternation of a sampled loop
  near its limit; 0 for a response that approaches F from one side;
- settle: the last clock k whose |d(k) - F| exceeds the band (BAND % of |D|), 0 if none does;
  N + 1 (never settled) when one of the last 4 clocks is outside the band;
- peak excess: (|D| - |F|) / |D| in %, the part of the first response that the sampled correction
  takes back (the CMFB's continuous-time sense gain against its DC gain);
- raw peak: the largest deviation of the record itself (not clock-averaged) after the step, less
  the clock's own ripple shape before it (mV): a continuous-time ringing within a clock shows here;
- ripple: the largest peak-to-peak of the common mode within one of the last 4 clocks of the
  record with the step (mV), the CMFB's switching;
- base drift: the spread of the BASE clock averages before the step (uV): with a reference, the
  two runs' agreement before the step; without, whether the start-up had died away;
- reference drift (with a reference only): the spread of the reference's clock averages over the
  N clocks judged (uV), the start-up's residue that the subtraction took out.

Each file is one run (for example one array code); for each step the worst over the files is
printed: the largest dev, overshoot, settle, peak excess, raw peak, ripple and drifts, and the shift
of largest magnitude (with its sign).

python3 -m ctsd.cmstep FILE [FILE ...] [--ref REF ...] --period TS --step NAME=COLUMN@T [--step ...]
[--clocks N] [--base B] [--band PCT] prints `NAME_dev_mv`, `NAME_shift_mv`, `NAME_overshoot_pct`,
`NAME_settle_clocks`, `NAME_peak_excess_pct`, `NAME_raw_peak_mv`, `NAME_ripple_mv`,
`NAME_base_drift_uv` (and `NAME_ref_drift_uv`) as `name = number` lines, and on stderr one line a
step and file; --plot PNG draws each step's responses. The REFs pair with the FILEs in order. A missing column, a grid that is not uniform
or too coarse, a reference on another grid, a record that does not cover the clocks judged, or a
step without a response fail."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from ctsd import digital

SETTLED = 4  # clocks at the end that give the settled level, and must all lie inside the band
MIN_RESPONSE = 1e-6  # V: a step that moves the clock averages by less is no response
NAME = re.compile(r"[a-z][a-z0-9_]*$")


def parse_step(text):
    """'NAME=COLUMN@T' -> (NAME, COLUMN, T); raises on a bad syntax."""
    head, at, when = str(text).rpartition("@")
    name, equals, column = head.partition("=")
    name, column = name.strip(), column.strip()
    if not (at and equals and name and column) or "=" in column:
        raise ValueError(f"step {text!r}: expected NAME=COLUMN@T, e.g. ota1=cm1@23.53515625e-6")
    if not NAME.match(name):
        raise ValueError(f"step {text!r}: the name {name!r} must be lower-case letters, digits and _, a letter first")
    try:
        when = float(when)
    except ValueError:
        raise ValueError(f"step {text!r}: the time {when!r} is not a number") from None
    if not (math.isfinite(when) and when > 0):
        raise ValueError(f"step {text!r}: the time must be positive, not {when}")
    return name, column, when


def _clocks(t, v, when, period, count, step):
    """v over the `count` whole clocks from `when` on (a negative count: the clocks before it), as
    rows of one clock each; raises when the grid holds no whole number of samples a clock or the
    record does not hold those clocks."""
    slots = int(round(period / step))
    if slots < digital.MIN_SAMPLES_A_PERIOD or abs(slots * step - period) > 0.01 * step:
        raise ValueError(f"the grid step {step:.6e} s does not divide the period {period:.6e} s into a whole "
                         f"number of samples (at least {digital.MIN_SAMPLES_A_PERIOD})")
    first = int(round((when - t[0]) / step))
    lo, hi = (first + count * slots, first) if count < 0 else (first, first + count * slots)
    if lo < 0 or hi > t.size:
        raise ValueError(f"the record ({t[0]:.6e} to {t[-1]:.6e} s) does not hold the {abs(count)} clocks "
                         f"{'before' if count < 0 else 'from'} {when:.6e} s")
    return v[lo:hi].reshape(abs(count), slots)


def response(t, v, when, period, clocks=32, base=4, band=2.0, ref=None, trace=None):
    """The figures of one step in one record: {dev_mv, shift_mv, overshoot_pct, settle_clocks,
    peak_excess_pct, raw_peak_mv, ripple_mv, base_drift_uv} and ref_drift_uv with a reference.
    t: a uniform grid (s) with a whole number of samples a clock; v: the common mode (V); ref: the
    reference run's common mode on the same grid, or None; when: the step's time; period: TS;
    clocks: N judged after the step; base: clocks before it; band: % of |D|; trace: a dict that gets
    the clock averages d (V) and the raw deviation (V, one row a clock), for a plot."""
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the period TS must be positive, not {period}")
    for label, value, least in (("clocks", clocks, SETTLED + 1), ("base", base, 1)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
            raise ValueError(f"{label} must be a whole number, {least} or more, not {value!r}")
    band = float(band)
    if not (math.isfinite(band) and 0 < band < 100):
        raise ValueError(f"the band must be a percentage between 0 and 100, not {band}")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    step = digital.grid_step(t, period)
    own = _clocks(t, v, when, period, clocks, step)
    u = v if ref is None else v - np.asarray(ref, dtype=float)
    before = _clocks(t, u, when, period, -base, step)
    after = _clocks(t, u, when, period, clocks, step)
    level = float(np.mean(before))
    ripple_shape = np.mean(before, axis=0) - level  # the clock's own ripple before the step
    d = np.mean(after, axis=1) - level
    final = float(np.mean(d[-SETTLED:]))
    peak = int(np.argmax(np.abs(d)))
    dev = abs(float(d[peak]))
    if dev < MIN_RESPONSE:
        raise ValueError(f"the clock averages move by {dev:.3e} V at most after the step: no response to judge")
    e = d - final
    side = np.sign(d[peak] - final) or np.sign(final)  # the peak's side of the settled level
    overshoot = max(0.0, float(np.max(-side * e[peak:])))
    outside = np.flatnonzero(np.abs(e) > band / 100 * dev)
    if outside.size and outside[-1] >= clocks - SETTLED:
        settle = clocks + 1
    else:
        settle = int(outside[-1]) + 1 if outside.size else 0
    out = {"dev_mv": 1e3 * dev, "shift_mv": 1e3 * final, "overshoot_pct": 100 * overshoot / dev,
           "settle_clocks": settle, "peak_excess_pct": 100 * (dev - abs(final)) / dev,
           "raw_peak_mv": 1e3 * float(np.max(np.abs(after - level - ripple_shape))),
           "ripple_mv": 1e3 * float(np.max(np.ptp(own[-SETTLED:], axis=1))),
           "base_drift_uv": 1e6 * float(np.ptp(np.mean(before, axis=1)))}
    if trace is not None:
        trace["d"], trace["raw"] = d, after - level - ripple_shape
    if ref is not None:
        out["ref_drift_uv"] = 1e6 * float(np.ptp(np.mean(_clocks(t, np.asarray(ref, dtype=float), when, period,
                                                                 clocks, step), axis=1)))
    return out


def worst(results):
    """The worst of several runs' figures: the largest of each, but the shift of largest magnitude."""
    if not results:
        raise ValueError("no runs to judge")
    keys = [key for key in results[0] if key != "shift_mv"]
    out = {key: max(r[key] for r in results) for key in keys}
    out["shift_mv"] = max((r["shift_mv"] for r in results), key=abs)
    return out


def _column(label, names, rows, column):
    lowered = [str(n).lower() for n in names]
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(lowered) or not lowered or lowered[0] != "time":
        raise ValueError(f"{label}: need names with time first and rows of as many columns")
    if column.lower() not in lowered:
        raise ValueError(f"{label}: column {column} not in the record (it has: {', '.join(names)})")
    return rows[:, 0], rows[:, lowered.index(column.lower())]


def judge(records, steps, period, clocks=32, base=4, band=2.0, traces=None):
    """({NAME_FIGURE: value} over every step, each the worst over the records; the log's lines).

    records: (label, names, rows) or (label, names, rows, (ref_names, ref_rows)) tuples, names with
    time first; steps: (NAME, COLUMN, T) tuples or 'NAME=COLUMN@T' strings; traces: a list that gets
    (NAME, label, {d, raw}) for each step and record."""
    steps = [parse_step(s) if isinstance(s, str) else tuple(s) for s in steps]
    if not steps:
        raise ValueError("no steps: name at least one --step NAME=COLUMN@T (nothing judged is no figure)")
    twice = digital.repeated([name for name, _, _ in steps])
    if twice:
        raise ValueError(f"step names given twice: {', '.join(twice)}")
    if not records:
        raise ValueError("no records to judge")
    out, log = {}, []
    for name, column, when in steps:
        results = []
        for record in records:
            label, names, rows = record[:3]
            t, v = _column(label, names, rows, column)
            ref = None
            if len(record) > 3 and record[3] is not None:
                rt, ref = _column(f"{label} (reference)", *record[3], column)
                if rt.shape != t.shape or np.max(np.abs(rt - t)) > 1e-3 * (t[-1] - t[0]) / max(t.size - 1, 1):
                    raise ValueError(f"{label}: the reference is not on the record's time grid")
            trace = {}
            try:
                r = response(t, v, when, period, clocks, base, band, ref, trace)
            except ValueError as err:
                raise ValueError(f"{label}, step {name}: {err}") from None
            results.append(r)
            if traces is not None:
                traces.append((name, label, trace))
            log.append(f"{label} {name}: dev {r['dev_mv']:.3f} mV, shift {r['shift_mv']:.3f} mV, overshoot "
                       f"{r['overshoot_pct']:.2f} %, settled in {r['settle_clocks']} clocks, peak {r['peak_excess_pct']:.1f} % over "
                       f"the settled level, raw peak {r['raw_peak_mv']:.3f} mV, ripple {r['ripple_mv']:.3f} mV, "
                       f"base drift {r['base_drift_uv']:.1f} uV"
                       + (f", reference drift {r['ref_drift_uv']:.1f} uV" if "ref_drift_uv" in r else ""))
        for key, value in worst(results).items():
            out[f"{name}_{key}"] = value
    return out, log


def plot(traces, path, title):
    """One panel a step: each record's clock averages (markers) and its raw deviation (line), mV
    against clocks after the step."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = list(dict.fromkeys(name for name, _, _ in traces))
    labels = list(dict.fromkeys(label for _, label, _ in traces))
    stems = [Path(label).stem for label in labels]
    short = {label: (f"{Path(label).parent.name}/{stem}" if stems.count(stem) > 1 else stem)
             for label, stem in zip(labels, stems)}
    fig, axes = plt.subplots(1, len(names), figsize=(4.2 * len(names), 3.2), squeeze=False)
    for ax, name in zip(axes[0], names):
        for _, label, trace in (t for t in traces if t[0] == name):
            clocks, slots = trace["raw"].shape
            line, = ax.plot(np.arange(clocks * slots) / slots, 1e3 * trace["raw"].ravel(), lw=0.6, alpha=0.6)
            ax.plot(np.arange(1, clocks + 1) - 0.5, 1e3 * trace["d"], "o", ms=3, color=line.get_color(),
                    label=f"{short[label]}: clock averages (line: raw)")
        ax.set_xlabel("clocks after the step")
        ax.set_ylabel("output CM deviation (mV)")
        ax.set_title(name, fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output common-mode settling after a CM current step")
    parser.add_argument("files", nargs="+", help="wrdata records (wr_singlescale, wr_vecnames) on a uniform grid")
    parser.add_argument("--ref", action="append", default=[], metavar="REF",
                        help="the reference run (no step) of each FILE, in the same order")
    parser.add_argument("--period", type=float, required=True, help="the clock period TS in seconds")
    parser.add_argument("--step", action="append", default=[], metavar="NAME=COLUMN@T",
                        help="a step: its name, the common-mode column and the step's time, e.g. ota1=cm1@23.5e-6")
    parser.add_argument("--clocks", type=int, default=32, help="clocks judged after the step (default 32)")
    parser.add_argument("--base", type=int, default=4, help="clocks before the step that give its level (default 4)")
    parser.add_argument("--band", type=float, default=2.0, help="settling band, %% of the largest deviation (default 2)")
    parser.add_argument("--plot", metavar="PNG", help="also draw the responses into this file")
    parser.add_argument("--title", default="Output CM after a CM current step", help="the plot's title")
    args = parser.parse_args(argv)
    try:
        steps = [parse_step(text) for text in args.step]
        if args.ref and len(args.ref) != len(args.files):
            raise ValueError(f"{len(args.ref)} references for {len(args.files)} records: give one for each, or none")
        refs = [digital.read(path) for path in args.ref] or [None] * len(args.files)
        records = [(path, *digital.read(path), ref) for path, ref in zip(args.files, refs)]
        traces = []
        out, log = judge(records, steps, args.period, args.clocks, args.base, args.band, traces)
    except ValueError as err:
        print(f"ctsd.cmstep: {err}", file=sys.stderr)
        return 1
    for line in log:
        print(line, file=sys.stderr)
    if args.plot:
        plot(traces, args.plot, args.title)
    for key, value in out.items():
        print(f"{key} = {value}" if isinstance(value, (int, np.integer)) else f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
