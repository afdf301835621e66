"""Behavioural calibration runs: the case set of the loop design and the co-simulation's setting.

The case set: three RC factors (design.design.CORNERS) x CAL_FAST 0 and 1 x three dither seeds x seven
inputs = 126 calibrations from code 63, each judged against its corner's least-IBN code. The
co-simulation's setting: the logic's test build of `make cosim-bench` (COSIM_BUILD: the product's
64-clock FAST windows, WDIV4 = 0, with SETTLE = 16 and T0_Q4 = 1, BIAS 0), CAL_FAST = 1, typical RC
factor, -3 dBFS at 7.5 kHz, over benches/cosim.sp's 160 clocks, at several tone phases and dither
seeds, with the logic's own window alignment (cosim_rule).

    python3 -m design.cal_runs set       the case set (least-IBN codes from design/loop_design.json)
    python3 -m design.cal_runs cosim     steps down from 63 at the co-simulation's setting
                                         (--t0-q4, --wdiv4, --settle, --clocks: another build)
    python3 -m design.cal_runs windows   the first two windows' sums at the co-simulation's
                                         setting: mean, standard deviation and the distance of
                                         each threshold (T, 4 T, 8 T, 16 T) from the mean in
                                         standard deviations
    python3 -m design.cal_runs zero      where the correlation crosses zero, per corner and input,
                                         against the least-IBN code (what the estimate finds)

Behavioural (design/loop.py), fixed seeds; no transistor is simulated here.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from design import loop as L

ROOT = Path(__file__).resolve().parent.parent
SEEDS = (0xACE1, 0x3B5D, 0x9C27)  # the dither LFSR's seeds; 0xACE1 is the logic's
# Inputs: (amplitude in dBFS or None for none, frequency in Hz). 6.67 kHz is fB/3, the design's tone.
INPUTS = {
    "zero": (None, 0.0),
    "1k_-60dBFS": (-60.0, 1e3),
    "1k_-20dBFS": (-20.0, 1e3),
    "1k_-6dBFS": (-6.0, 1e3),
    "6k67_-3dBFS": (-3.0, L.FB / 3),
    "19k_-3dBFS": (-3.0, 19e3),
    "100_-1dBFS": (-1.0, 100.0),
}
COSIM_FIN = 3 * L.FS / 1024  # 7.5 kHz
PRODUCT_T0_Q4 = 8  # rtl/cal_ctrl.sv's T0_Q4 for the design's T0 (design/loop_design.json)
# The cosim bench: its clocks (benches/cosim.sp, edges 1..clocks) and the logic's test build (the
# Makefile's cosim-bench target). Chosen by `windows --phases 100` (400 runs, behavioural): at code
# 63 the first 64-clock window's sum of v w2 is -9.7 (standard deviation 2.8) against T = 0.5,
# 4 T = 2, 8 T = 4, so its step (3.3 sd beyond T) and a step of 2 codes or more (2.8 sd) are
# sure, one of 4 or more likely (2.0 sd); the second window's step 2.9 sd. `cosim --phases 100`:
# 5-16 steps in 400 of 400 runs. The 16-clock windows of the build before (--wdiv4 1 --settle 32
# --t0-q4 2 --clocks 120) read -2.1 (sd 1.2) against T = 0.5: 1.4 sd; 341 of 400 runs 3 steps or more.
COSIM_BUILD = {"wdiv4": 0, "settle": 16, "t0_q4": 1, "clocks": 160}
# The logic's first active edge: CLK rises at n Ts (n = 1, 2, ...), RST_N at 5.13 Ts, and the
# reset synchroniser releases the logic after edges 6 and 7, so edge 8 launches sample 0 of the
# test sequence (the behavioural loop's clock 0).
COSIM_FIRST_EDGE = 8


def sine(n_clocks, dbfs, freq, phase=0.0, sub=8):
    """A sine of dbfs (full-scale units) at freq, sub points a clock, or zeros for dbfs None."""
    if dbfs is None:
        return np.zeros(n_clocks * sub)
    t = (np.arange(n_clocks * sub) + 0.5) / sub / L.FS
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * freq * t + phase)


def loop_of(design, corner="tt"):
    """The behavioural loop of the nominal design at a corner: loop_design.json's "nominal" table with
    that corner's lags and edge delays (the delayed loop of design/loop.py)."""
    n = design["nominal"]
    return L.DelayedLoop(n["a1"], n["c2"], n["a2"], n["d2"], n["a3"], k1=n["k1"], k2=n["k2"], kd=n["kd"],
                         lags=design["lags_ts"][corner], edges=design["edges_ts"][corner])


def calibration_set(loop, corners, cal, t0, max_clocks=70000):
    """The 126 calibrations. loop: the loop, or a dict of each corner's; corners: name -> (RC factor,
    least-IBN code); cal: D, BIAS, CORR_SIGN, FRAC."""
    rows = []
    loops = loop if isinstance(loop, dict) else {name: loop for name in corners}
    for name, (rho, best) in corners.items():
        loop = loops[name]
        for source, (dbfs, freq) in INPUTS.items():
            u = sine(max_clocks + 8192, dbfs, freq)
            for fast in (False, True):
                for seed in SEEDS:
                    rule = L.Calibration(d=cal["D"], bias=cal["BIAS"], t0=t0, sign=cal["CORR_SIGN"],
                                         cal_fast=fast, frac=cal["FRAC"], seed=seed)
                    code, clocks, saturated, _ = rule.run(loop, rho, lambda n0, n: u[n0 * 8:(n0 + n) * 8],
                                                          max_clocks=max_clocks)
                    rows.append({"corner": name, "input": source, "cal_fast": fast, "seed": seed, "code": code,
                                 "clocks": clocks, "saturated": bool(saturated), "code_error_lsb": abs(code - best)})
    return rows


def summary(rows, limit=1.0):
    """Misses (error above limit LSB), the largest error, and the calibration times."""
    errors = np.array([r["code_error_lsb"] for r in rows])
    clocks = np.array([r["clocks"] for r in rows])
    out = {"runs": len(rows), "misses": int(np.sum(errors > limit)), "error_max": float(errors.max()),
           "error_median": float(np.median(errors)), "clocks_max": int(clocks.max()),
           "clocks_median": float(np.median(clocks))}
    for fast in (False, True):
        part = [r for r in rows if r["cal_fast"] == fast]
        out[f"cal_fast{int(fast)}"] = {
            "misses": sum(r["code_error_lsb"] > limit for r in part),
            "error_max": max(r["code_error_lsb"] for r in part),
            "clocks_max": max(r["clocks"] for r in part), "clocks_median": float(np.median([r["clocks"] for r in part]))}
    return out


def cosim_rule(cal, wdiv4, settle, t0_q4, seed):
    """The behavioural rules of the logic's cosim build, with the logic's window alignment.

    The logic correlates, at the edge that launches sample m, v(m - 1) (the decision of the edge
    before) with w2(m - 1 - D); its first window's first edge is the one that launches sample
    SETTLE, so it correlates v(SETTLE - 1 ..). design.loop.Calibration counts the reset
    synchroniser's two clocks inside its own sequence and sums v(clock) from 2 + settle on:
    settle - 3 there gives the logic's windows on the same samples of v and w2."""
    if settle < 3:
        raise ValueError(f"settle {settle}: the logic's alignment needs at least 3 clocks")
    return L.Calibration(d=cal["D"], bias=0, t0=cal["T0"] * t0_q4 / PRODUCT_T0_Q4, sign=cal["CORR_SIGN"],
                         settle=settle - 3, cal_fast=True, frac=cal["FRAC"], wdiv4=wdiv4, seed=seed)


def cosim_runs(loop, cal, phases=5, seeds=(0xACE1, 0x3B5D, 0x9C27, 0x52F1), build=None):
    """One run per (tone phase, seed) of the cosim bench's logic build: (steps from 63, trace).

    build: wdiv4, settle, t0_q4, clocks (default COSIM_BUILD). A window counts if its last edge
    comes by the bench's last edge `clocks`; trace holds (clock, N, acc, code) per window, acc in
    units of 1/FRAC of v w2."""
    b = dict(COSIM_BUILD, **(build or {}))
    until = b["clocks"] - COSIM_FIRST_EDGE  # a window whose clock count ends at c ends on edge c + 8
    out = []
    for k in range(phases):
        u = sine(until + 64, -3.0, COSIM_FIN, 2 * math.pi * k / phases)
        for seed in seeds:
            rule = cosim_rule(cal, b["wdiv4"], b["settle"], b["t0_q4"], seed)
            trace = []
            code, _, _, _ = rule.run(loop, 1.0, lambda n0, n: u[n0 * 8:(n0 + n) * 8], until=until, trace=trace)
            out.append((63 - code, trace))
    return out


def cosim_steps(loop, cal, phases=5, seeds=(0xACE1, 0x3B5D, 0x9C27, 0x52F1), build=None):
    """Steps down from 63 within the co-simulation's clocks, one count per (tone phase, seed)."""
    return [steps for steps, _ in cosim_runs(loop, cal, phases, seeds, build)]


def window_margins(loop, cal, phases=25, build=None):
    """Per window (first, second): its sums of v w2 over the runs, their mean and standard deviation,
    and (mean - k T) / sd for the thresholds k T, k = 1, 4, 8, 16, with the mean taken as |mean|."""
    b = dict(COSIM_BUILD, **(build or {}))
    runs = cosim_runs(loop, cal, phases, build=b)
    n_fast = 64 >> (2 * b["wdiv4"])
    t = cal["T0"] * b["t0_q4"] / PRODUCT_T0_Q4 * math.sqrt(n_fast) / cal["FRAC"]  # T in units of v w2
    rows = []
    for index in (0, 1):
        sums = np.array([trace[index][2] / cal["FRAC"] for _, trace in runs if len(trace) > index])
        if sums.size < 2:
            raise ValueError(f"window {index + 1}: fewer than two runs reach it")
        mean, sd = float(np.mean(sums)), float(np.std(sums))
        rows.append({"window": index + 1, "runs": int(sums.size), "mean": mean, "sd": sd, "T": t,
                     "sd_from": {f"{k}T": (abs(mean) - k * t) / sd for k in (1, 4, 8, 16)}})
    return rows


def correlation_zero(loop, rho, cal, dbfs, freq, codes, n_clocks=2 ** 16):
    """The code where the mean of acc per clock (dither 0xACE1) crosses zero: a line through codes."""
    w1, w2 = L.test_sequences(n_clocks)
    r = L.lfsr_bits(n_clocks)
    u = sine(n_clocks, dbfs, freq)
    means = []
    for code in codes:
        loop.reset()
        v = loop.run(u, 1 / (rho * L.cap_factor(code)), w1, w2, r)
        lag = w2[512 - cal["D"]:n_clocks - cal["D"]]
        means.append(np.mean(cal["CORR_SIGN"] * cal["FRAC"] * 2 * v[512:] * lag) - cal["BIAS"])
    slope, offset = np.polyfit(codes, means, 1)
    return -offset / slope, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=("set", "cosim", "windows", "zero"))
    parser.add_argument("--phases", type=int, default=5, help="cosim, windows: tone phases (4 dither seeds each)")
    parser.add_argument("--t0-q4", type=int, default=COSIM_BUILD["t0_q4"],
                        help="cosim, windows: the test build's T0_Q4 (default %(default)s; the product's: 8)")
    parser.add_argument("--wdiv4", type=int, default=COSIM_BUILD["wdiv4"], choices=(0, 1, 2, 3),
                        help="cosim, windows: the test build's WDIV4 (default %(default)s)")
    parser.add_argument("--settle", type=int, default=COSIM_BUILD["settle"],
                        help="cosim, windows: the test build's SETTLE (default %(default)s)")
    parser.add_argument("--clocks", type=int, default=COSIM_BUILD["clocks"],
                        help="cosim, windows: the bench's clocks (default %(default)s)")
    args = parser.parse_args(argv)
    if args.phases < 1:
        parser.error("--phases must be at least 1")
    if args.t0_q4 < 1:
        parser.error("--t0-q4 must be at least 1")
    if args.settle < 3:
        parser.error("--settle must be at least 3")
    if args.clocks < COSIM_FIRST_EDGE + args.settle:
        parser.error(f"--clocks must be at least {COSIM_FIRST_EDGE} + SETTLE")
    design = json.loads((ROOT / "design" / "loop_design.json").read_text())
    loop, cal = loop_of(design), design["calibration"]
    build = {"wdiv4": args.wdiv4, "settle": args.settle, "t0_q4": args.t0_q4, "clocks": args.clocks}
    if args.what == "cosim":
        counts = cosim_steps(loop, cal, args.phases, build=build)
        hist = {s: counts.count(s) for s in range(max(counts) + 1)}
        print(json.dumps({"build": build, "runs": len(counts), "steps_histogram": hist,
                          "at_least_3": sum(c >= 3 for c in counts)}))
        return 0
    if args.what == "windows":
        for row in window_margins(loop, cal, args.phases, build=build):
            print(json.dumps({"build": build} | {k: (round(v, 2) if isinstance(v, float) else v) for k, v in row.items()
                                                 if k != "sd_from"}
                             | {"sd_from": {k: round(v, 2) for k, v in row["sd_from"].items()}}))
        return 0
    corners = {name: (c["rc_factor"], c["least_ibn_code"]) for name, c in design["corners"].items()}
    if args.what == "zero":
        for name, (rho, best) in corners.items():
            codes = list(range(int(best) - 2, int(best) + 4))
            for source, (dbfs, freq) in INPUTS.items():
                zero, slope = correlation_zero(loop_of(design, name), rho, cal, dbfs, freq, codes)
                print(f"{name:8s} {source:12s} least-IBN {best:5.2f} zero {zero:5.2f} ({zero - best:+.2f}) "
                      f"slope {slope:6.2f} per code and clock", flush=True)
        return 0
    rows = calibration_set({name: loop_of(design, name) for name in corners}, corners, cal, cal["T0"])
    for r in rows:
        print(f"{r['corner']:8s} {r['input']:12s} fast={int(r['cal_fast'])} seed={r['seed']:04x} code {r['code']:2d} "
              f"err {r['code_error_lsb']:5.2f} clocks {r['clocks']:6d} sat {int(r['saturated'])}")
    print(json.dumps(summary(rows), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
