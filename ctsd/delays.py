"""The loop's analog lags from benches/loop_delays.sp's record: one figure per path, in ns.

Each path gets a one-clock pulse of its input (the bench's table). For an integrator path the output
settles to a step dV; against the ideal integral of the pulse (a ramp over the pulse, then flat) the
real output lags by

    tau = integral over [t_a, t_b] of (dV - dv(t)) dt / dV  -  T / 2

(t_a, T: the pulse's start and width, from its edges; t_b several lags after its end; dv with the
output's own drift before the pulse taken out by a straight-line fit). For the summer the response
returns to zero, and its lag is the shift of its centroid against the pulse's:

    tau = integral t q(t) dt / integral q(t) dt  -  (t_a + T / 2)

with q less its mean over the two clocks before the pulse.
Both are the first moments of the path's impulse response, which a delayed loop model adds as a
first-order lag of that time constant.

python3 -m ctsd.delays rec.txt [--period TS] prints tau_in_ns, tau_dac1_ns, tau_k1_ns, tau_r2_ns,
tau_dac2_ns, tau_x2_ns, tau_eld_ns, and each path's step (mV) as a check of its size.
"""

import argparse
import sys

import numpy as np

from ctsd.digital import read

TS = 390.625e-9

# name, the pulse's edge signal (a logic line at VDD/2, or a differential source pair), response,
# kind ("int": integrator output that steps; "sum": summer node that returns; "behind": a node that
# steps after int2's output, judged against it), pulse slot n
PATHS = [
    ("in", ("diff", "v(inp0)", "v(inn0)"), ("v(o1p)", "v(o1n)"), "int", 20),
    ("dac1", ("line", "v(d0_1)"), ("v(o1p)", "v(o1n)"), "int", 30),
    ("k1", ("line", "v(k1b_1)"), ("v(o1p)", "v(o1n)"), "int", 40),
    ("r2", ("diff", "v(i2p0)", "v(i2n0)"), ("v(o2p)", "v(o2n)"), "int", 50),
    ("dac2", ("line", "v(d0_2)"), ("v(o2p)", "v(o2n)"), "int", 60),
    ("x2", ("line", "v(d0_2)"), ("v(xq.qp)", "v(xq.qn)"), "behind", 60),
    ("eld", ("line", "v(d0_q)"), ("v(xq.qp)", "v(xq.qn)"), "sum", 70),
]


def crossings(t, x, level):
    """Times where x crosses level (linear interpolation), in order."""
    s = np.sign(x - level)
    idx = np.nonzero(s[1:] * s[:-1] < 0)[0]
    return t[idx] + (level - x[idx]) * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def pulse_edges(t, signal, slot, period):
    """(start, end) of the one-clock pulse expected at (slot + 1/2) Ts: the signal's two mid-level crossings."""
    lo, hi = np.min(signal), np.max(signal)
    if hi - lo <= 0:
        raise ValueError("the pulse's signal does not move")
    found = crossings(t, signal, (lo + hi) / 2)
    near = found[(found > (slot + 0.25) * period) & (found < (slot + 1.75) * period)]
    if len(near) != 2:
        raise ValueError(f"expected two edges of the pulse at slot {slot}, found {len(near)}")
    return near[0], near[1]


def cleaned(t, x, t_a, period, span):
    """x(t) - x(t - span Ts) less its mean over the two clocks before t_a: the pulse's own response,
    free of the node's drift (a constant after the difference) and of the clocked feedthrough (it
    repeats every clock). The span clocks before t_a must be quiet."""
    dt = t[1] - t[0]
    if not np.allclose(np.diff(t), dt, rtol=1e-6, atol=1e-15):
        raise ValueError("the record is not on a uniform grid (ngspice's linearize)")
    shift = int(round(span * period / dt))
    if abs(shift * dt - span * period) > 1e-3 * period:
        raise ValueError("the record's step does not divide the clock period")
    if t_a - (span + 2) * period < t[0] or t_a + span * period > t[-1]:
        raise ValueError("the record does not cover the pulse's window")
    d = np.full_like(x, np.nan)
    d[shift:] = x[shift:] - x[:-shift]
    pre = (t >= t_a - 2 * period) & (t < t_a)
    return d - float(np.mean(d[pre]))


def settled(t, x, t_a, period, span):
    """The cleaned response after a pulse or step at t_a, its new level (the last clock of the
    window's mean) and the window's end."""
    dx = cleaned(t, x, t_a, period, span)
    t_b = t_a + span * period
    step = float(np.mean(dx[(t >= t_b - period) & (t < t_b)]))
    if abs(step) < 1e-4:
        raise ValueError("the response's step is under 0.1 mV")
    return dx, step, t_b


def integrator_lag(t, v, t_a, t_e, period, span=6):
    """Lag of an integrator's output v behind the ideal integral of a pulse on [t_a, t_e]."""
    dv, step, t_b = settled(t, v, t_a, period, span)
    win = (t >= t_a) & (t < t_b)
    return np.trapezoid(step - dv[win], t[win]) / step - (t_e - t_a) / 2, step


def rise_centroid(t, x, t_a, period, span=6):
    """Integral of a node's shortfall from its new level after t_a: its rise's first moment."""
    dx, step, t_b = settled(t, x, t_a, period, span)
    win = (t >= t_a - 0.5 * period) & (t < t_b)
    return np.trapezoid(np.where(t[win] >= t_a, 1.0, 0.0) - dx[win] / step, t[win]), step


def summer_lag(t, q, t_a, t_e, period, span=6):
    """Centroid shift of a summer node's response q to a pulse on [t_a, t_e] (q returns to its level)."""
    dq = cleaned(t, q, t_a, period, span)
    win = (t >= t_a - 0.5 * period) & (t < t_a - 0.5 * period + span * period)
    area = np.trapezoid(dq[win], t[win])
    peak = float(np.max(np.abs(dq[win])))
    if peak < 1e-4 or abs(area) < 1e-3 * peak * period:
        raise ValueError("the summer's response is under 0.1 mV, or has no area")
    return np.trapezoid(t[win] * dq[win], t[win]) / area - (t_a + t_e) / 2, peak


def measure(names, data, period=TS):
    col = {n.lower(): i for i, n in enumerate(names)}

    def get(n):
        if n not in col:
            raise ValueError(f"the record has no column {n}")
        return data[:, col[n]]

    t = get("time")
    out = {}
    for name, edge, (p, n), kind, slot in PATHS:
        sig = get(edge[1]) if edge[0] == "line" else get(edge[1]) - get(edge[2])
        t_a, t_e = pulse_edges(t, sig, slot, period)
        v = get(p) - get(n)
        if kind == "int":
            out[name] = integrator_lag(t, v, t_a, t_e, period)
        elif kind == "sum":
            out[name] = summer_lag(t, v, t_a, t_e, period)
        else:  # "behind": the centroids of the two nodes' rises after int2's pulse
            lag, step = rise_centroid(t, v, t_a, period)
            lag_i2, _ = rise_centroid(t, get("v(o2p)") - get("v(o2n)"), t_a, period)
            out[name] = (lag - lag_i2, step)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--period", type=float, default=TS)
    args = parser.parse_args(argv)
    try:
        names, data = read(args.record)
        res = measure(names, data, args.period)
    except ValueError as err:
        print(f"ctsd.delays: {err}", file=sys.stderr)
        return 1
    for name, _, _, _, _ in PATHS:
        tau, step = res[name]
        print(f"tau_{name}_ns = {tau * 1e9:.3f}")
        print(f"step_{name}_mv = {step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
