"""Behavioural calibration runs: the case set of the loop design and the co-simulation's setting.

The case set: three RC factors (design.design.CORNERS) x CAL_FAST 0 and 1 x three dither seeds x seven
inputs = 126 calibrations from code 63, each judged against its corner's least-IBN code. The
co-simulation's setting: the logic's test build of `make cosim-bench` (SETTLE = 32, WDIV4 = 1, so
16-clock FAST windows with halved thresholds, BIAS 0), CAL_FAST = 1, typical RC factor, -3 dBFS at
7.5 kHz, over the 115 clocks after the reset synchroniser that benches/cosim.sp's 121 clocks hold
(five window decisions), at several tone phases and dither seeds.

    python3 -m design.cal_runs set       the case set (least-IBN codes from design/loop_design.json)
    python3 -m design.cal_runs cosim     steps down from 63 at the co-simulation's setting
                                         (--t0-q4: the test build's threshold)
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
COSIM_CLOCKS = 115  # benches/cosim.sp: 120 rising edges, the logic's first on the 8th (reset synchroniser)
COSIM_FIN = 3 * L.FS / 1024  # 7.5 kHz
PRODUCT_T0_Q4 = 8  # rtl/cal_ctrl.sv's T0_Q4 for the design's T0 (design/loop_design.json)


def sine(n_clocks, dbfs, freq, phase=0.0, sub=8):
    """A sine of dbfs (full-scale units) at freq, sub points a clock, or zeros for dbfs None."""
    if dbfs is None:
        return np.zeros(n_clocks * sub)
    t = (np.arange(n_clocks * sub) + 0.5) / sub / L.FS
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * freq * t + phase)


def loop_of(nominal):
    """The behavioural loop of the nominal design (the "nominal" table of loop_design.json)."""
    n = nominal
    return L.Loop(n["a1"], n["c2"], n["a2"], n["d2"], n["a3"], k1=n["k1"], k2=n["k2"], kd=n["kd"])


def calibration_set(loop, corners, cal, t0, max_clocks=70000):
    """The 126 calibrations. corners: name -> (RC factor, least-IBN code); cal: D, BIAS, CORR_SIGN, FRAC."""
    rows = []
    for name, (rho, best) in corners.items():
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


def cosim_steps(loop, cal, phases=5, seeds=(0xACE1, 0x3B5D, 0x9C27, 0x52F1), t0_q4=PRODUCT_T0_Q4):
    """Steps down from 63 within the co-simulation's clocks, one count per (tone phase, seed).

    t0_q4: the test build's T0_Q4 (the product's is PRODUCT_T0_Q4, which is the design's T0)."""
    counts = []
    for k in range(phases):
        u = sine(COSIM_CLOCKS + 64, -3.0, COSIM_FIN, 2 * math.pi * k / phases)
        for seed in seeds:
            rule = L.Calibration(d=cal["D"], bias=0, t0=cal["T0"] * t0_q4 / PRODUCT_T0_Q4, sign=cal["CORR_SIGN"],
                                 settle=32, cal_fast=True,
                                 frac=cal["FRAC"], wdiv4=1, seed=seed)
            code, _, _, _ = rule.run(loop, 1.0, lambda n0, n: u[n0 * 8:(n0 + n) * 8], until=COSIM_CLOCKS)
            counts.append(63 - code)
    return counts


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
    parser.add_argument("what", choices=("set", "cosim", "zero"))
    parser.add_argument("--phases", type=int, default=5, help="cosim: tone phases (4 dither seeds each)")
    parser.add_argument("--t0-q4", type=int, default=PRODUCT_T0_Q4,
                        help="cosim: the test build's T0_Q4 (the product's: %(default)s)")
    args = parser.parse_args(argv)
    if args.phases < 1:
        parser.error("--phases must be at least 1")
    if args.t0_q4 < 1:
        parser.error("--t0-q4 must be at least 1")
    design = json.loads((ROOT / "design" / "loop_design.json").read_text())
    loop, cal = loop_of(design["nominal"]), design["calibration"]
    if args.what == "cosim":
        counts = cosim_steps(loop, cal, args.phases, t0_q4=args.t0_q4)
        hist = {s: counts.count(s) for s in range(max(counts) + 1)}
        print(json.dumps({"runs": len(counts), "steps_histogram": hist,
                          "at_least_3": sum(c >= 3 for c in counts)}))
        return 0
    corners = {name: (c["rc_factor"], c["least_ibn_code"]) for name, c in design["corners"].items()}
    if args.what == "zero":
        for name, (rho, best) in corners.items():
            codes = list(range(int(best) - 2, int(best) + 4))
            for source, (dbfs, freq) in INPUTS.items():
                zero, slope = correlation_zero(loop, rho, cal, dbfs, freq, codes)
                print(f"{name:8s} {source:12s} least-IBN {best:5.2f} zero {zero:5.2f} ({zero - best:+.2f}) "
                      f"slope {slope:6.2f} per code and clock", flush=True)
        return 0
    rows = calibration_set(loop, corners, cal, cal["T0"])
    for r in rows:
        print(f"{r['corner']:8s} {r['input']:12s} fast={int(r['cal_fast'])} seed={r['seed']:04x} code {r['code']:2d} "
              f"err {r['code_error_lsb']:5.2f} clocks {r['clocks']:6d} sat {int(r['saturated'])}")
    print(json.dumps(summary(rows), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
