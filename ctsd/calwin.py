"""The calibration logic's windows in a co-simulation record: what it decided, checked against a replay.

The cosim bench (benches/cosim.sp) records, beside the loop's nodes, the code C5..C0, the logic's
DACk2 drive K2A/K2B and the window trace of its test build (rtl/cal_ctrl_cosim.sv), all on a grid
of TS/8 placed away from the edges. The logic acts on the rising CLK edges T0 + n TS; each clock
is read at its first sample in (0.03 TS, 0.25 TS) after the edge, when the logic's outputs of that
edge have settled and retime's D latches still hold the decision that the logic took:

- v(n) = popcount(D3..D0) - 2, the quantizer output the logic took at edge n (the comparators'
  decision of edge n - 1, held by retime's latches until n + 1/2),
- w2(n) from K2 = enc(-w2) of the sample launched at edge n (11: w2 = -1, 10: 0, 00: +1),
- the trace: T_COR (edge n correlated), T_O2..T_O0 (the popcount the logic took), T_WTOG (toggles
  at a window's end), T_UP/T_DN (that window's decision), T_S7..T_S0 (its acc / 16, two's
  complement, saturated to -128..127), and the code after edge n.

The replay: the logic's increment at edge n is sign x v(n) x w2(n - 1 - D) (in units of v w2, 16 in
the logic's), so each window's sum is the sum of those over its correlated clocks, from the record's
own v and w2. Counted faults:
  q_mismatches        clocks where the popcount the logic took differs from the record's D,
  sum_mismatches      windows whose traced sum differs from the replay (saturated as the trace),
  decision_mismatches windows whose decision disagrees with the sign of their sum, or whose code
                      does not move as the decision says (a step blocked at a rail aside), or a
                      code that moves where no window ends.
The trace is exact for a build with BIAS_Q4 = 0 (acc is then 16 x the sum of v w2). Made for the
walking windows (FAST, COARSE, FINE): the first estimate window moves the code up on a zero sum,
which its decision bits (acc > 0, acc < 0) do not show, and counts as a decision mismatch.

python3 -m ctsd.calwin FILE --vdd V --period TS --edge T0 [--d 2] [--sign 1] [--start 63] prints
`windows`, the three mismatch counts and per window k `windowK_first_edge`, `_last_edge`,
`_clocks`, `_sum`, `_code` (the code after it), as "name = number" lines, and the line
"codes in order: ..." (the start code, then the code after each window).
"""

import argparse
import math
import sys

import numpy as np

from ctsd import digital

READ_FROM, READ_TO = 0.03, 0.25  # the clock's sample: this far after its rising edge, in TS
CODE_BITS = ("v(c5)", "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)")
D_BITS = ("v(xdut.d3)", "v(xdut.d2)", "v(xdut.d1)", "v(xdut.d0)")
K2_BITS = ("v(k2a)", "v(k2b)")
TRACE = ("v(t_cor)", "v(t_o2)", "v(t_o1)", "v(t_o0)", "v(t_wtog)", "v(t_up)", "v(t_dn)")
SUM_BITS = tuple(f"v(t_s{k})" for k in range(7, -1, -1))
W2_OF_K2 = {(1, 1): -1, (1, 0): 0, (0, 0): 1}  # k2 = enc(-w2)


def clock_samples(times, columns, vdd, period, edge):
    """(edges n, {name: levels at each clock's sample}) for every whole clock of the record.

    columns: {name: volts}, names matched case-insensitively. Raises on a missing node, a grid
    without a sample in each clock's window, or an undecided level."""
    vdd, period, edge = digital.clock_of(vdd, period, edge)
    t = np.asarray(times, dtype=float)
    digital.grid_step(t, period)
    lowered = {str(name).lower(): np.asarray(values, dtype=float) for name, values in columns.items()}
    wanted = CODE_BITS + D_BITS + K2_BITS + TRACE + SUM_BITS
    missing = [name for name in wanted if name not in lowered]
    if missing:
        raise ValueError(f"the record lacks {', '.join(missing)} (the cosim bench's code, D, K2 and window trace)")
    first = math.ceil((t[0] - edge) / period - READ_TO)
    last = math.floor((t[-1] - edge) / period - READ_FROM)
    while last >= first and t[-1] <= edge + (last + READ_FROM) * period:
        last -= 1
    if last - first < 1:
        raise ValueError(f"the record ({t[0]:.6e} s to {t[-1]:.6e} s) holds fewer than two clocks")
    edges = np.arange(first, last + 1)
    at = np.searchsorted(t, edge + (edges + READ_FROM) * period, side="right")
    late = t[at] > edge + (edges + READ_TO) * period
    if np.any(late):
        raise ValueError(f"no sample between {READ_FROM} and {READ_TO} TS after the edge at "
                         f"{edge + edges[np.argmax(late)] * period:.9e} s: the grid is too coarse")
    out = {}
    for name in wanted:
        level = digital.levels(lowered[name][at], vdd)
        bad = np.flatnonzero(level < 0)
        if bad.size:
            raise ValueError(f"{name} is undecided ({lowered[name][at][bad[0]]:.3f} V) at "
                             f"{t[at][bad[0]]:.9e} s, edge {edges[bad[0]]}: the trace cannot be read")
        out[name] = level
    return edges, out


def bits_value(levels, names, signed=False):
    """The number whose bits, most significant first, are the levels of names."""
    value = np.zeros(len(levels[names[0]]), dtype=int)
    for name in names:
        value = 2 * value + levels[name]
    if signed:
        value = np.where(value >= 2 ** (len(names) - 1), value - 2 ** len(names), value)
    return value


def windows(times, columns, vdd, period, edge, d=2, sign=1, start=63):
    """Read the logic's windows and replay them. Returns {windows: [...], codes, q_mismatches,
    sum_mismatches, decision_mismatches, clocks}; each window a dict with first_edge, last_edge,
    clocks, sum (traced), replay, up, dn, code_before, code (after)."""
    if sign not in (1, -1):
        raise ValueError(f"the correlation's sign must be +1 or -1, not {sign}")
    if not (isinstance(d, int) and 0 <= d <= 15):
        raise ValueError(f"D must be an integer 0..15, not {d!r}")
    edges, lev = clock_samples(times, columns, vdd, period, edge)
    code = bits_value(lev, CODE_BITS)
    v = bits_value(lev, D_BITS[:1]) + bits_value(lev, D_BITS[1:2]) + bits_value(lev, D_BITS[2:3]) \
        + bits_value(lev, D_BITS[3:]) - 2
    pairs = list(zip(lev["v(k2a)"], lev["v(k2b)"]))
    bad = [i for i, pair in enumerate(pairs) if pair not in W2_OF_K2]
    if bad:
        raise ValueError(f"K2 = 01 at edge {edges[bad[0]]}: not a code of the three-level DAC")
    w2 = np.array([W2_OF_K2[pair] for pair in pairs])
    cor = lev["v(t_cor)"].astype(bool)
    ones = bits_value(lev, ("v(t_o2)", "v(t_o1)", "v(t_o0)"))
    tog = lev["v(t_wtog)"]
    wsum = bits_value(lev, SUM_BITS, signed=True)
    if tog[0] != 0 or code[0] != start:
        raise ValueError(f"at the record's first clock (edge {edges[0]}) the window toggle is {tog[0]} and the code "
                         f"{code[0]}: a window may have ended before the record (expected 0 and {start})")
    lag = d + 1
    q_mismatches = int(np.sum(ones != v + 2))
    ends = np.flatnonzero(np.diff(tog) != 0) + 1
    found, previous, sum_bad, decision_bad = [], 0, 0, 0
    for end in ends:
        inside = np.flatnonzero(cor[previous + 1:end + 1]) + previous + 1
        if inside.size == 0 or inside[-1] != end:
            raise ValueError(f"the window ending at edge {edges[end]} has no correlated clock at its end")
        if inside[0] < lag:
            raise ValueError(f"the window ending at edge {edges[end]} starts {inside[0]} clocks into the record: "
                             f"its replay needs w2 from {lag} clocks before (start the record earlier)")
        replay = int(sign * np.sum(v[inside] * w2[inside - lag]))
        traced = int(wsum[end])
        up, dn = bool(lev["v(t_up)"][end]), bool(lev["v(t_dn)"][end])
        before, after = int(code[end - 1]), int(code[end])
        if traced != max(-128, min(127, replay)):
            sum_bad += 1
        moved = (after > before) if up else (after < before) if dn else (after == before)
        blocked = (up and before == 63) or (dn and before == 0)
        if (up and dn) or (up and traced <= 0) or (dn and traced >= 0) or not (moved or (blocked and after == before)):
            decision_bad += 1
        found.append(dict(first_edge=int(edges[inside[0]]), last_edge=int(edges[end]), clocks=int(inside.size),
                          sum=traced, replay=replay, up=up, dn=dn, code_before=before, code=after))
        previous = end
    stray = np.flatnonzero(np.diff(code) != 0) + 1
    decision_bad += int(np.sum(~np.isin(stray, ends)))
    return dict(windows=found, codes=[int(code[0])] + [w["code"] for w in found], q_mismatches=q_mismatches,
                sum_mismatches=sum_bad, decision_mismatches=decision_bad, clocks=int(edges.size),
                final_code=int(code[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    digital.record_arguments(parser, "with the cosim bench's code, D, K2 and window trace on a grid of TS/8")
    parser.add_argument("--d", type=int, default=2, help="the logic's correlation delay D (default %(default)s)")
    parser.add_argument("--sign", type=int, default=1, choices=(1, -1), help="the logic's CORR_SIGN (default %(default)s)")
    parser.add_argument("--start", type=int, default=63, help="the code before the first window (default %(default)s)")
    args = parser.parse_args(argv)
    names, rows = digital.read(args.file)
    columns = {name: rows[:, i] for i, name in enumerate(names) if i}
    result = windows(rows[:, 0], columns, args.vdd, args.period, args.edge, args.d, args.sign, args.start)
    print(f"windows = {len(result['windows'])}")
    for key in ("q_mismatches", "sum_mismatches", "decision_mismatches"):
        print(f"{key} = {result[key]}")
    for k, w in enumerate(result["windows"], 1):
        for key in ("first_edge", "last_edge", "clocks", "sum", "code"):
            print(f"window{k}_{key} = {w[key]}")
    print("codes in order: " + " ".join(map(str, result["codes"])))
    for k, w in enumerate(result["windows"], 1):
        decision = "up" if w["up"] else "down" if w["dn"] else "hold"
        print(f"window {k}: edges {w['first_edge']}-{w['last_edge']} ({w['clocks']} clocks), sum {w['sum']} "
              f"(replay {w['replay']}), {decision}, code {w['code_before']} -> {w['code']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
