"""The digital state of a transistor run: held flops, followed flops and firing clock phases.

A loop bench writes, with ngspice's linearize and wrdata (wr_singlescale, wr_vecnames), a line of
names (time, then the nodes) and one row a sample on a uniform grid placed away from the clock's
edges. With V the supply, a sample below 0.2 V is level 0, above 0.8 V level 1, and undecided
between. CLK rises at T0 + n TS; a clock is the time from one rising edge to the next, and only the
clocks whose every grid point is in the record are judged (`clocks`).

- hold NODE (a flop or latch whose inputs are constant): the held level is the level of its first
  decided sample; each run of consecutive samples off that level (the other level or undecided) is
  one flip, so a state upset and restored one sample later counts 1, as does an upset that stays.
- follow Q=D@PHASE (a flop clocked at T0 + (n + PHASE) TS): each whole interval between two of its
  edges in which a sample of Q differs from D's level at the last sample before the opening edge,
  or either of them is undecided, is one flip.
- fires NODE: each clock without one sample of NODE high and one low is one missing phase.

`undecided` counts the undecided samples the hold and follow checks judge (Q in its intervals, D at
the samples its flop takes), each node's sample once. A sample within 1 % of the step from an edge
the checks use is refused, as is a check list that judges nothing.

python3 -m ctsd.digital FILE --vdd V --period TS --edge T0 [--hold NODE] [--follow Q=D@PHASE]
[--fires NODE] prints `flips`, `missing_phases`, `undecided` and `clocks`, and on stderr one line a
check with its counts and the time of its first fault.
"""

import argparse
import math
import sys
from collections import Counter

import numpy as np

LOW, HIGH = 0.2, 0.8  # fractions of the supply: the logic-level thresholds
GRID_TOLERANCE = 0.01  # each step within 1 % of the mean step; no sample within 1 % of a step of an edge
MIN_SAMPLES_A_PERIOD = 4
MIN_CLOCKS = 2


def read(path):
    """(names, rows) of a wrdata file written with wr_singlescale and wr_vecnames; raises on a bad file."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as err:
        raise ValueError(f"{path}: cannot read the record: {err.strerror}") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: the record is empty")
    number, names = numbered[0]
    if all(_is_number(word) for word in names):
        raise ValueError(f"{path}:{number}: no name line (write the record with `set wr_vecnames`)")
    lowered = [name.lower() for name in names]
    if lowered[0] != "time":
        raise ValueError(f"{path}:{number}: the first column is {names[0]!r}, not time")
    if lowered.count("time") > 1:
        raise ValueError(f"{path}:{number}: time appears {lowered.count('time')} times (write the record with `set wr_singlescale`)")
    twice = repeated(lowered)
    if twice:
        raise ValueError(f"{path}:{number}: names given twice (case aside): {', '.join(twice)}")
    rows = []
    for number, words in numbered[1:]:
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {' '.join(words)[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value is not finite: {' '.join(words)[:80]!r}")
        if len(values) != len(names):
            raise ValueError(f"{path}:{number}: {len(values)} columns, but the name line has {len(names)}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no samples after the name line")
    return names, np.array(rows)


def repeated(names):
    """The names that stand more than once in names, sorted (an empty list if none)."""
    counts = Counter(names)
    return sorted(name for name, count in counts.items() if count > 1)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def parse_follow(text):
    """'Q=D@PHASE' -> (Q, D, PHASE); raises on a bad syntax or a PHASE outside [0, 1)."""
    nodes, at, phase = str(text).rpartition("@")
    q, equals, d = nodes.partition("=")
    if not at or not equals or not q.strip() or not d.strip() or "=" in d:
        raise ValueError(f"follow check {text!r}: expected Q=D@PHASE, e.g. v(q)=v(d)@0.5")
    try:
        phase = float(phase)
    except ValueError:
        raise ValueError(f"follow check {text!r}: PHASE {phase!r} is not a number") from None
    return _follow(q.strip(), d.strip(), phase)


def _follow(q, d, phase):
    if not (math.isfinite(phase) and 0 <= phase < 1):
        raise ValueError(f"follow check {q}={d}@{phase}: PHASE must be in [0, 1) of the period, not {phase}")
    return q, d, float(phase)


def levels(values, vdd):
    """0 below 20 % of vdd, 1 above 80 %, -1 (undecided) between."""
    return np.where(values < LOW * vdd, 0, np.where(values > HIGH * vdd, 1, -1))


def grid_step(times, period):
    """The mean step of a uniform, increasing grid with at least 4 samples a period; raises otherwise."""
    if times.size < 2:
        raise ValueError(f"{times.size} samples: a grid needs at least 2")
    step = (times[-1] - times[0]) / (times.size - 1)
    if not step > 0:
        raise ValueError("time does not increase over the record")
    off = np.flatnonzero(np.abs(np.diff(times) - step) > GRID_TOLERANCE * step)
    if off.size:
        i = off[0]
        raise ValueError(f"the time grid is not uniform: the step after {times[i]:.9e} s is {times[i + 1] - times[i]:.4e} s, "
                         f"more than 1 % off the mean step {step:.4e} s ({off.size} such steps; linearize the vectors)")
    if period / step < MIN_SAMPLES_A_PERIOD:
        raise ValueError(f"{period / step:.2f} samples a period: at least {MIN_SAMPLES_A_PERIOD} are needed")
    return step


def clock_of(vdd, period, edge):
    """(V, TS, T0) as floats; raises unless V and TS are positive and T0 a time."""
    vdd, period, edge = float(vdd), float(period), float(edge)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"the supply V must be positive, not {vdd}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the period TS must be positive, not {period}")
    if not math.isfinite(edge):
        raise ValueError(f"the CLK edge T0 must be a time, not {edge}")
    return vdd, period, edge


def check(times, columns, vdd, period, edge, holds=(), follows=(), fires=()):
    """Judge a record: times (s), columns {name: volts} (names matched case-insensitively), the supply,
    the clock period and one rising CLK edge (s); holds and fires are node names, follows are
    (Q, D, PHASE) tuples or 'Q=D@PHASE' strings. Returns {flips, missing_phases, undecided, clocks,
    checks}, checks one dict a check with its node(s), counts and first_fault (s, None without a fault).
    """
    vdd, period, edge = clock_of(vdd, period, edge)
    holds, fires = list(holds), list(fires)
    follows = [parse_follow(f) if isinstance(f, str) else _follow(f[0], f[1], float(f[2])) for f in follows]
    if not (holds or follows or fires):
        raise ValueError("no checks: name at least one --hold, --follow or --fires node (nothing judged is no pass)")

    t = np.asarray(times, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)):
        raise ValueError("times must be one row of finite numbers")
    nodes = {}
    for name, values in columns.items():
        key = str(name).lower()
        if key in nodes:
            raise ValueError(f"node {name!r} is given twice (case aside)")
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"node {name!r}: {values.size} values for {t.size} times, or a value not finite")
        nodes[key] = values

    def level_of(name):
        if str(name).lower() not in nodes:
            known = ", ".join(list(columns)[:10]) + (", ..." if len(columns) > 10 else "")
            raise ValueError(f"node {name!r} is not in the record (it has: {known})")
        return levels(nodes[str(name).lower()], vdd)

    step = grid_step(t, period)
    for phase in sorted({0.0} | {phase for _, _, phase in follows}):
        x = (t - edge) / period - phase
        near = np.flatnonzero(np.abs(x - np.round(x)) * period < GRID_TOLERANCE * step)
        if near.size:
            raise ValueError(f"the sample at {t[near[0]]:.9e} s lies on an edge at phase {phase:g} of the clock "
                             f"(within 1 % of the step): place the grid away from the edges")

    # Whole intervals of a clock at this phase: every grid point of [E_k, E_k+1) is in the record.
    def whole(phase, need_before):
        first = math.floor((t[0] - (0 if need_before else step) - edge) / period - phase) + 1
        last = math.floor((t[-1] + step - edge) / period - phase) - 1
        return [edge + (k + phase) * period for k in range(first, last + 2)]  # opening edges and the last closing one

    clock_edges = whole(0.0, False)
    clocks = len(clock_edges) - 1
    if clocks < MIN_CLOCKS:
        raise ValueError(f"the record ({t[0]:.6e} s to {t[-1]:.6e} s) holds {max(clocks, 0)} whole periods: at least {MIN_CLOCKS} are needed")
    bounds = np.searchsorted(t, clock_edges, side="left")  # clock n holds samples bounds[n]:bounds[n + 1]

    undecided = {}  # node -> mask of its judged undecided samples

    def mark(name, index):
        mask = undecided.setdefault(str(name).lower(), np.zeros(t.size, bool))
        mask[index] = True

    results = []
    for name in holds:
        lo, hi = bounds[0], bounds[-1]
        lev = level_of(name)[lo:hi]
        decided = lev[lev >= 0]
        off = lev != (decided[0] if decided.size else -2)
        starts = np.flatnonzero(off & ~np.r_[False, off[:-1]])
        unsure = np.flatnonzero(lev < 0)
        mark(name, lo + unsure)
        results.append(dict(check="hold", node=name, flips=int(starts.size), undecided=int(unsure.size),
                            first_fault=float(t[lo + starts[0]]) if starts.size else None))
    for q, d, phase in follows:
        qlev, dlev = level_of(q), level_of(d)
        edges = np.searchsorted(t, whole(phase, True), side="left")
        flips, unsure, first = 0, 0, None
        for a, b in zip(edges[:-1], edges[1:]):
            want = dlev[a - 1]
            wrong = np.flatnonzero(qlev[a:b] != want)
            unsure_q = np.flatnonzero(qlev[a:b] < 0)
            mark(q, a + unsure_q)
            unsure += unsure_q.size
            if want < 0:
                mark(d, a - 1)
                unsure += 1
            if want < 0 or wrong.size:
                flips += 1
                if first is None:
                    first = float(t[a - 1] if want < 0 else t[a + wrong[0]])
        results.append(dict(check="follow", node=f"{q}={d}@{phase:g}", q=q, d=d, phase=phase, flips=flips,
                            undecided=unsure, first_fault=first, intervals=len(edges) - 1))
    for name in fires:
        lev = level_of(name)
        missing = [n for n in range(clocks)
                   if not (np.any(lev[bounds[n]:bounds[n + 1]] == 1) and np.any(lev[bounds[n]:bounds[n + 1]] == 0))]
        results.append(dict(check="fires", node=name, missing_phases=len(missing),
                            first_fault=clock_edges[missing[0]] if missing else None))

    return dict(flips=sum(r.get("flips", 0) for r in results),
                missing_phases=sum(r.get("missing_phases", 0) for r in results),
                undecided=int(sum(mask.sum() for mask in undecided.values())),
                clocks=clocks, checks=results)


def describe(result):
    """One line of a check's counts and its first fault, for stderr."""
    if result["check"] == "fires":
        counts = f"missing_phases = {result['missing_phases']}"
    else:
        counts = f"flips = {result['flips']}, undecided = {result['undecided']}"
    fault = "no fault" if result["first_fault"] is None else f"first fault at {result['first_fault']:.9e} s"
    return f"{result['check']} {result['node']}: {counts}, {fault}"


def record_arguments(parser, grid):
    """The arguments every reader of a loop bench's record takes: the file, V, TS and T0."""
    parser.add_argument("file", help=f"wrdata record (wr_singlescale, wr_vecnames) {grid}")
    parser.add_argument("--vdd", type=float, required=True, help="the supply V in volts")
    parser.add_argument("--period", type=float, required=True, help="the clock period TS in seconds")
    parser.add_argument("--edge", type=float, required=True, help="the time T0 of one rising CLK edge in seconds")


class _ArgumentsFromFile(argparse.ArgumentParser):
    """An @FILE argument reads more arguments from FILE: words split at white space, a line
    starting with # a comment. One list of checks then serves every bench that needs it."""

    def convert_arg_line_to_args(self, arg_line):
        line = arg_line.strip()
        return [] if not line or line.startswith("#") else line.split()


def main(argv=None):
    parser = _ArgumentsFromFile(description="Digital state of a loop bench's record: held flops, followed flops, firing phases",
                                fromfile_prefix_chars="@")
    record_arguments(parser, "on a uniform grid")
    parser.add_argument("--hold", action="append", default=[], metavar="NODE", help="a flop or latch with constant inputs")
    parser.add_argument("--follow", action="append", default=[], metavar="Q=D@PHASE", help="a flop clocked at T0 + (n + PHASE) TS")
    parser.add_argument("--fires", action="append", default=[], metavar="NODE", help="a clock phase: high and low in every clock")
    args = parser.parse_args(argv)
    names, rows = read(args.file)
    columns = {name: rows[:, i] for i, name in enumerate(names) if i}
    result = check(rows[:, 0], columns, args.vdd, args.period, args.edge, args.hold, args.follow, args.fires)
    for key in ("flips", "missing_phases", "undecided", "clocks"):
        print(f"{key} = {result[key]}")
    for one in result["checks"]:
        print(describe(one), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
