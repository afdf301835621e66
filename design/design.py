"""Loop design: NTF, g-sweep to the least in-band noise, component values and calibration constants.

python3 -m design.design [--quick] writes design/loop_design.json (generated) and the plots
doc/img/ibn_vs_gain.png and doc/img/ibn_vs_code.png. Behavioural (design/loop.py), numpy and scipy;
no transistor is simulated here.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from design import cal_runs
from design import loop as L

ROOT = Path(__file__).resolve().parent.parent
H_INF = 2.0  # out-of-band gain of the prototype NTF: review finding DR-2 worked with this set
D2 = 0.2  # d2 feedforward: small, its share of the test leak is not cancelled (arch. sec. 4)
K2 = 0.5  # DACk2 = one quantizer LSB (0.5 in v/2 units)
KD = 0.25  # dither = half an LSB: keeps the quantizer busy with a quiet input
RIN, C1NOM, C2NOM = 100e3, 12e-12, 4e-12
RS2 = 50e3  # the summer's int2 branch; the others are ratios of it (summer node ~38 kOhm: fast enough with 0.2 pF)
X2_SWING = 0.9  # differential volts at int2's output at its peak with calibration on (+-0.45 V a side)
CORNERS = {"tt": 1.0, "ss_cold": 1.138 * 1.115 * (1 - 50 * 514e-6), "ff_hot": 0.862 * 0.885 * (1 + 55 * 514e-6)}
AMPLITUDE = 10 ** (-3 / 20)
T0 = 512  # threshold per sqrt(window), in the accumulator's units (FRAC = 1024 per LSB): about one sigma


def base_loop(gain=1.0, k2=K2, kd=KD, a1=None):
    big_a, big_b, a3 = L.ct_coefficients(H_INF)
    big_a, big_b = big_a * gain * gain, big_b * gain
    a1 = a1 if a1 is not None else L.TS / (RIN * C1NOM)
    return L.Loop(a1, big_a / a1, big_b - a1 * D2, D2, a3, k1=2 * k2 / big_a, k2=k2, kd=kd)


def ibn_of_gains(loop, gains, n_clocks):
    rows = L.sweep_gain(loop, gains, n_clocks=n_clocks)
    return np.array([row[2] for row in rows]), np.array([row[1] for row in rows]), rows


def plots(out):
    """IBN against g and against the code at each corner, for the datasheet."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = ROOT / "doc" / "img"
    folder.mkdir(parents=True, exist_ok=True)

    def finish(fig, ax, xlabel, ylabel, title, name):
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        ax.set_title(title, fontsize=8)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(folder / name, dpi=110)
        plt.close(fig)

    sweep = out["gain_sweep"]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot([r["g"] for r in sweep], [r["sndr_db"] for r in sweep], "o-", ms=3)
    ax.axvline(out["g_least_ibn"], color="g", ls="--", label=f"least IBN g = {out['g_least_ibn']:.3f}")
    ax.axvline(out["g_cliff"], color="r", ls=":", label=f"cliff g = {out['g_cliff']:.3f}")
    finish(fig, ax, "common integrator gain g (prototype = 1)", "SNDR, -3 dBFS at fB/3 (dB)",
           "Behavioural loop, test DACs idle (design/design.py)", "ibn_vs_gain.png")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for name, corner in out.get("corners", {}).items():
        ax.plot(range(64), corner["ibn_db"], label=f"{name} (RC x{corner['rc_factor']:.3f}), least {corner['least_ibn_code']:.1f}")
    lowest = min(min(c["ibn_db"]) for c in out.get("corners", {}).values())
    ax.set_ylim(lowest - 2, lowest + 12)
    finish(fig, ax, "capacitor-array code", "in-band noise (dB full scale)",
           "Behavioural loop, -3 dBFS at fB/3, test DACs idle (design/design.py)", "ibn_vs_code.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--quick", action="store_true", help="shorter records (a smoke run, not the design)")
    args = parser.parse_args(argv)
    n_clocks = 2 ** 13 if args.quick else 2 ** 16
    out = {"generated_by": "", "h_inf": H_INF, "d2": D2, "k2": K2, "kd": KD, "records": n_clocks}

    # 1. g-sweep of the prototype, test DACs idle: least in-band noise and the overload cliff.
    proto = base_loop()
    proto.k1 = proto.k2 = proto.kd = 0.0
    gains = np.round(np.arange(0.80, 1.80, 0.025), 4)
    ibn, sndr, rows = ibn_of_gains(proto, gains, n_clocks)
    raw = float(gains[np.argmin(ibn)])
    half = 6 * L.CODE_STEP  # the +-6 codes of the code sweep, in gain
    g_star = L.parabola_minimum(gains, 10 * np.log10(ibn), raw, half)
    peak = float(np.max(sndr))
    cliff = next((float(g) for g, s in zip(gains, sndr) if g > g_star and s < peak - 10), float("nan"))
    out["gain_sweep"] = [{"g": float(g), "sndr_db": float(s), "x1_peak": float(r[3]), "x2_peak": float(r[4])} for g, s, r in zip(gains, sndr, rows)]
    out["g_least_ibn"], out["g_cliff"] = g_star, cliff
    out["cliff_margin_pct"] = 100 * (cliff / g_star - 1)

    # 2. Nominal coefficients at the least-IBN point, and the swings with the test signal on.
    nominal = base_loop(g_star)
    big_a = nominal.a1 * nominal.c2
    cycles = int(round(L.FB / 3 / L.FS * n_clocks)) | 1
    w1, w2 = L.test_sequences(n_clocks)
    dither = L.lfsr_bits(n_clocks)
    nominal.reset()
    nominal.run(L.tone(n_clocks, AMPLITUDE, cycles), 1.0, w1, w2, dither)
    x1_cal, x2_cal = nominal.peak1, nominal.peak2
    scale = X2_SWING / max(x2_cal, 1e-9)  # volts differential of int2 per y-unit
    alpha = 1 / (1 / scale + D2 + nominal.a3 + K2 + KD)
    g_total = (1 / RS2) * scale / alpha
    ts = L.TS
    values = {
        "a1": nominal.a1, "c2": nominal.c2, "a2": nominal.a2, "a3": nominal.a3, "d2": D2, "k1": nominal.k1, "k2": K2, "kd": KD,
        "A": big_a, "B": nominal.a2 + nominal.a1 * D2, "int2_volts_per_unit": scale, "summer_alpha": alpha,
        "Rin": RIN, "Ru1": 4 * RIN, "Rk1": 4 * RIN / (2 * nominal.k1), "C1nom": C1NOM,
        "R2": ts / (scale * nominal.c2 * C2NOM), "Ru2": 4 * ts / (scale * nominal.a2 * C2NOM), "C2nom": C2NOM,
        "Rs2": RS2, "Rs1": 1 / (alpha * D2 * g_total), "Rs3": 4 / (alpha * nominal.a3 * g_total),
        "Rsk": 2 / (alpha * K2 * g_total), "Rsd": 2 / (alpha * KD * g_total),
        "thresholds_v": [alpha * t for t in (-0.75, -0.25, 0.25, 0.75)],
        "x1_peak_cal_v": x1_cal, "x2_peak_cal_units": x2_cal,
    }
    out["nominal"] = values

    # 3. Calibration constants: correlation delay D (largest slope against the code) and BIAS.
    def correlation(code, rho=1.0, amplitude=AMPLITUDE, lags=range(0, 8)):
        nominal.reset()
        v = nominal.run(L.tone(n_clocks, amplitude, cycles), 1 / (rho * L.cap_factor(code)), w1, w2, dither)
        return np.array([np.mean(2 * v[512:] * w2[512 - d:n_clocks - d]) for d in lags])

    code_nom = int(round((1 - L.CODE_BASE) / L.CODE_STEP))
    slopes = (correlation(code_nom - 8) - correlation(code_nom + 8)) / 16
    lag = int(np.argmax(np.abs(slopes)))
    sign = 1 if slopes[lag] > 0 else -1  # acc must grow with the gain (too little C): then the code steps up
    mean = correlation(code_nom)[lag]
    frac = 1024
    out["calibration"] = {"D": lag, "CORR_SIGN": sign, "FRAC": frac, "BIAS": int(round(sign * frac * mean)),
                          "slope_per_code": float(abs(slopes[lag])), "code_nominal": code_nom}
    cal = out["calibration"]

    # 4. Per corner (RC factor only): code sweep with the test DACs idle and the least-IBN code
    #    (parabola over +-6 codes of the raw minimum); then the calibration's case set
    #    (design/cal_runs.py: 7 inputs x CAL_FAST 0 and 1 x 3 dither seeds at each corner).
    u_tone = L.tone(n_clocks + 512, AMPLITUDE, cycles * (n_clocks + 512) / n_clocks)  # coherent over v[512:]
    out["corners"] = {}
    idle = base_loop(g_star)
    idle.k1 = idle.k2 = idle.kd = 0.0
    codes = np.arange(64)
    for name, rho in CORNERS.items():
        noise = []
        for code in codes:
            idle.reset()
            v = idle.run(u_tone, 1 / (rho * L.cap_factor(int(code))))
            noise.append(L.in_band_noise(v[512:])[0])
        noise_db = 10 * np.log10(noise)
        raw_code = int(codes[np.argmin(noise_db)])
        best = L.parabola_minimum(codes, noise_db, raw_code, 6)
        out["corners"][name] = {"rc_factor": rho, "least_ibn_code": best, "ibn_db": [float(x) for x in noise_db]}
    cal["T0"] = T0
    rows = cal_runs.calibration_set(nominal, {n: (c["rc_factor"], c["least_ibn_code"]) for n, c in out["corners"].items()}, cal, T0)
    for name, corner in out["corners"].items():
        corner["calibrations"] = [{k: v for k, v in r.items() if k != "corner"} for r in rows if r["corner"] == name]
    out["calibration_summary"] = cal_runs.summary(rows)
    plots(out)
    path = ROOT / "design" / "loop_design.json"
    out["generated_by"] = "design/design.py (generated: do not edit)"
    text = json.dumps(out, indent=1).replace('{\n "generated_by"', '{"generated_by"', 1)
    path.write_text(text + "\n")
    print(json.dumps({k: out[k] for k in ("g_least_ibn", "g_cliff", "cliff_margin_pct", "calibration")}, indent=1))
    for name, corner in out["corners"].items():
        codes_reached = sorted({r["code"] for r in corner["calibrations"]})
        print(name, f"least-IBN code {corner['least_ibn_code']:.2f}, calibrated codes {codes_reached}")
    print(json.dumps(out["calibration_summary"], indent=1))
    print(json.dumps(values, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
