"""Loop design: NTF, the delayed loop's coefficients, g-sweep to the least in-band noise, component values
and calibration constants.

python3 -m design.design [--quick] writes design/loop_design.json (generated) and the plots
doc/img/ibn_vs_gain.png and doc/img/ibn_vs_code.png. Behavioural (design/loop.py), numpy and scipy;
no transistor is simulated here: the OTAs' and the summer's lags and the edge delays are figures of
transistor runs, typed in below with their commands.

The steps: (1) the prototype's (A, B, a3) from the NTF (no delay); (2) the delayed loop
(design/loop.py, DelayedLoop) with every lag of the circuit: its c2, a2 and a3 fitted so that its
sampled loop response matches the prototype's; (3) its g-sweep (common integrator gain, test DACs
idle) to the least in-band noise and the overload cliff; the nominal coefficients at the least-IBN
gain; (4) component values from the nominal, then the resistors' distributed lags from their values
and widths (design/resistors.py), and back to (2) until the lags settle; (5) the physical g-sweep of
the nominal (every integrator gain scaled by 1 / (RC factor x C(code)/Cnom)): the least-IBN gain and
the cliff's margin; (6) per corner, the code sweep to the least-IBN code; (7) the calibration
constants, BIAS at the typical least-IBN code; (8) the behavioural calibration set
(design/cal_runs.py).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from design import cal_runs
from design import loop as L
from design import resistors as R

ROOT = Path(__file__).resolve().parent.parent
H_INF = 2.0  # out-of-band gain of the prototype NTF: review finding DR-2 worked with this set
D2 = 0.2  # d2 feedforward: small, its share of the test leak is not cancelled (arch. sec. 4)
K2 = 0.5  # DACk2 = one quantizer LSB (0.5 in v/2 units)
KD = 0.25  # dither = half an LSB: keeps the quantizer busy with a quiet input
RIN, C1NOM, C2NOM = 100e3, 12e-12, 4e-12
RS2 = 50e3  # the summer's int2 branch; the others are ratios of it (summer node ~37 kOhm; its lag is measured)
# The summer's attenuation a: the threshold ladder's 52 equal units put the thresholds at +-2/52 and
# +-6/52 of VREFP - VREFN, which are +-0.25 a and +-0.75 a for this a. int2's volts per unit of y
# follow from it (1/scale = 1/a - d2 - a3 - k2 - kd); the design file gives int2's peak with the test
# signal on (int2_peak_v) beside the plan's budget X2_SWING.
ALPHA = (2 / 52) / 0.25
X2_SWING = 0.9  # the plan's budget: differential volts at int2's output at its peak with calibration on (+-0.45 V a side)
CORNERS = {"tt": 1.0, "ss_cold": 1.138 * 1.115 * (1 - 50 * 514e-6), "ff_hot": 0.862 * 0.885 * (1 + 55 * 514e-6)}
AMPLITUDE = 10 ** (-3 / 20)
T0 = 512  # threshold per sqrt(window), in the accumulator's units (FRAC = 1024 per LSB): about one sigma

# Path lags measured on the transistors (ns), on the cells as they are (each long resistor a 4-piece
# ladder, ota1 and capbank1 extracted): `signoff sim signoff/adc.toml loop_delays --corner C` (code 30;
# ctsd.delays): in = tau_in (int1's input path: Rin's ladder and OTA1), r2 = tau_r2 (int2's: R2's
# ladder and OTA2), x2 = tau_x2 (QP - QN behind int2's output: the summer node). The OTAs' own lags
# are these less their resistor's ladder lag (lags_of); the summer node's is x2.
MEASURED_PATHS_NS = {
    "tt": {"in": 23.10, "r2": 20.29, "x2": 24.11},
    "ss_cold": {"in": 24.06, "r2": 21.08, "x2": 28.55},
    "ff_hot": {"in": 21.26, "r2": 18.17, "x2": 20.40},
}
# Edge delays (ns): dac, retime's latch outputs after CLK falls (their switching instant, `signoff sim
# signoff/adc.toml dlat_edges --corner tt,ss_cold,ff_hot`: 0.64, 1.01, 0.47); k1, DACk1's edge after
# the rising edge, CLKD (the last comparator's decision) and the K1 latch: 3.3-9.2 ns in the review
# of the second landing's loop records (design review RV-22), taken at its middle at every corner.
EDGES_NS = {"tt": {"dac": 0.64, "k1": 6.25}, "ss_cold": {"dac": 1.01, "k1": 6.25}, "ff_hot": {"dac": 0.47, "k1": 6.25}}
# res_high_po widths (um). Ru1, Rk1 and Rin at 2 um for matching (DAC1's elements are not shaped,
# review DR-8) and 1/f; the others at the kit's 0.35 um, where the distributed RC of a given
# resistance is least (C goes as L (106 aF/um^2 W + 110 aF/um) with L as W); R2 at 1 um (short).
WIDTHS = {"Rin": 2.0, "Ru1": 2.0, "Rk1": 2.0, "R2": 1.0, "Ru2": 0.35, "Rs1": 0.35, "Rs3": 0.35, "Rsk": 0.35, "Rsd": 0.35}
# Which resistor each lag of the delayed loop is (per element: the DAC and summer elements are the
# resistors of one element).
LAG_RESISTOR = {"in": "Rin", "ru1": "Ru1", "rk1": "Rk1", "r2": "R2", "ru2": "Ru2", "rs1": "Rs1", "re": "Rs3", "rsk": "Rsk", "rsd": "Rsd"}


def base_loop(gain=1.0, k2=K2, kd=KD, a1=None):
    """The prototype (no delay) at common gain `gain`: A and B scaled by gain^2 and gain, a1 fixed."""
    big_a, big_b, a3 = L.ct_coefficients(H_INF)
    big_a, big_b = big_a * gain * gain, big_b * gain
    a1 = a1 if a1 is not None else L.TS / (RIN * C1NOM)
    return L.Loop(a1, big_a / a1, big_b - a1 * D2, D2, a3, k1=2 * k2 / big_a, k2=k2, kd=kd)


def lags_of(values, corner):
    """The delayed loop's lags (Ts) at a corner: the resistors' distributed RC (the line's, as in
    silicon) from their values and widths, scaled by the corner's RC factor; the OTAs' and the summer
    node's from the measured paths."""
    lags, ladder = {}, {}
    for lag, name in LAG_RESISTOR.items():
        r_ohm, w = values[name], WIDTHS[name]
        length = R.length_for(r_ohm, w, R.SEGMENTS)
        lags[lag] = R.distributed_lag(r_ohm, w, length) * CORNERS[corner] / L.TS
        ladder[lag] = R.ladder_lag(r_ohm, w, length) * CORNERS[corner] / L.TS  # what the benches measured
    measured = {k: v * 1e-9 / L.TS for k, v in MEASURED_PATHS_NS[corner].items()}
    lags["ota1"] = measured["in"] - ladder["in"]
    lags["ota2"] = measured["r2"] - ladder["r2"]
    lags["sum"] = measured["x2"]
    return lags


def edges_of(corner):
    return {k: v * 1e-9 / L.TS for k, v in EDGES_NS[corner].items()}


def delayed(c, lags, edges, **override):
    """A DelayedLoop with the coefficients of c (a dict or a loop), some overridden."""
    get = (lambda k: c[k]) if isinstance(c, dict) else (lambda k: getattr(c, k))
    k = {name: override.get(name, get(name)) for name in ("a1", "c2", "a2", "d2", "a3", "k1", "k2", "kd")}
    return L.DelayedLoop(k["a1"], k["c2"], k["a2"], k["d2"], k["a3"], k["k1"], k["k2"], k["kd"], lags=lags, edges=edges)


def second_difference(r):
    """(1 - z^-1)^2 r: the integrators' ramps taken out, leaving a response that dies out."""
    r = np.asarray(r, float)
    return r - 2 * np.concatenate([[0.0], r[:-1]]) + np.concatenate([[0.0, 0.0], r[:-2]])


def fit_delayed(proto, lags, edges, clocks=12):
    """c2, a2, a3 of the delayed loop whose sampled loop response best matches the prototype's.

    The response is linear in each of them (a1, d2 and the lags fixed): least squares on the first
    `clocks` samples of the second-differenced responses. Returns (c2, a2, a3, rms residual)."""
    target = second_difference(delayed(proto, {}, {}).pulse_response())[:clocks]
    fixed = second_difference(delayed(proto, lags, edges, c2=0.0, a2=0.0, a3=0.0).pulse_response())[:clocks]
    columns = [second_difference(delayed(proto, lags, edges, **unit).pulse_response())[:clocks] - fixed
               for unit in ({"c2": 1.0, "a2": 0.0, "a3": 0.0}, {"c2": 0.0, "a2": 1.0, "a3": 0.0}, {"c2": 0.0, "a2": 0.0, "a3": 1.0})]
    matrix = np.array(columns).T
    solution, *_ = np.linalg.lstsq(matrix, target - fixed, rcond=None)
    residual = matrix @ solution - (target - fixed)
    return float(solution[0]), float(solution[1]), float(solution[2]), float(np.sqrt(np.mean(residual ** 2)))


def scaled(fit, a1, gain):
    """The fitted set at common gain `gain`, a1 fixed (as base_loop): c2 g^2, a2 + a1 d2 scaled by g."""
    c2, a2, a3 = fit
    return {"a1": a1, "c2": c2 * gain * gain, "a2": (a2 + a1 * D2) * gain - a1 * D2, "d2": D2, "a3": a3,
            "k1": 2 * K2 / (a1 * c2 * gain * gain), "k2": K2, "kd": KD}


def components(c, x2_peak):
    """Component values of a coefficient set c (dict) whose int2 peak is x2_peak (y units)."""
    scale = 1 / (1 / ALPHA - (c["d2"] + c["a3"] + K2 + KD))  # volts differential of int2 per y unit
    g_total = (1 / RS2) * scale / ALPHA
    ts = L.TS
    return {
        "int2_volts_per_unit": scale, "summer_alpha": ALPHA, "int2_peak_v": scale * x2_peak, "int2_budget_v": X2_SWING,
        "Rin": RIN, "Ru1": 4 * RIN, "Rk1": 4 * RIN / (2 * c["k1"]), "C1nom": C1NOM,
        "R2": ts / (scale * c["c2"] * C2NOM), "Ru2": 4 * ts / (scale * c["a2"] * C2NOM), "C2nom": C2NOM,
        "Rs2": RS2, "Rs1": 1 / (ALPHA * c["d2"] * g_total), "Rs3": 4 / (ALPHA * c["a3"] * g_total),
        "Rsk": 2 / (ALPHA * K2 * g_total), "Rsd": 2 / (ALPHA * KD * g_total),
        "thresholds_v": [ALPHA * t for t in (-0.75, -0.25, 0.25, 0.75)],
    }


def least_ibn(gains, ibn, sndr):
    """(least-IBN gain by a parabola over +-6 codes' worth of gain, cliff gain, peak SNDR)."""
    raw = float(gains[np.argmin(ibn)])
    g_star = L.parabola_minimum(gains, 10 * np.log10(ibn), raw, 6 * L.CODE_STEP)
    peak = float(np.max(sndr))
    cliff = next((float(g) for g, s in zip(gains, sndr) if g > g_star and s < peak - 10), float("nan"))
    return g_star, cliff, peak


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
    finish(fig, ax, "common integrator gain g of the fitted delayed loop", "SNDR, -3 dBFS at fB/3 (dB)",
           "Behavioural loop with every lag (DelayedLoop), test DACs idle (design/design.py)", "ibn_vs_gain.png")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for name, corner in out.get("corners", {}).items():
        ax.plot(range(64), corner["ibn_db"], label=f"{name} (RC x{corner['rc_factor']:.3f}), least {corner['least_ibn_code']:.1f}")
    lowest = min(min(c["ibn_db"]) for c in out.get("corners", {}).values())
    ax.set_ylim(lowest - 2, lowest + 12)
    finish(fig, ax, "capacitor-array code", "in-band noise (dB full scale)",
           "Behavioural loop with every lag, -3 dBFS at fB/3, test DACs idle (design/design.py)", "ibn_vs_code.png")


def baked_sweep(fit, a1, lags, edges, gains, n_clocks):
    """SNDR and in-band noise of the fitted set baked at each gain (test DACs idle)."""
    rows = []
    for g in gains:
        loop = delayed(scaled(fit, a1, g), lags, edges, k1=0.0, k2=0.0, kd=0.0)
        rows.append(L.sweep_gain(loop, [1.0], n_clocks=n_clocks)[0][1:])
    return np.array([r[1] for r in rows]), np.array([r[0] for r in rows]), rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--quick", action="store_true", help="shorter records (a smoke run, not the design)")
    args = parser.parse_args(argv)
    n_clocks = 2 ** 13 if args.quick else 2 ** 16
    out = {"generated_by": "", "h_inf": H_INF, "d2": D2, "k2": K2, "kd": KD, "records": n_clocks}
    gains = np.round(np.arange(0.80, 1.80, 0.025), 4)
    a1 = L.TS / (RIN * C1NOM)

    # 1. The prototype (no delay): its g-sweep, for comparison.
    proto = base_loop()
    proto.k1 = proto.k2 = proto.kd = 0.0
    ibn, sndr, _ = ibn_of_gains(proto, gains, n_clocks)
    g_proto, cliff_proto, _ = least_ibn(gains, ibn, sndr)
    out["prototype"] = {"g_least_ibn": g_proto, "g_cliff": cliff_proto, "cliff_margin_pct": 100 * (cliff_proto / g_proto - 1)}

    # 2-4. The delayed loop: its lags follow its component values, so fit, take the components at
    #      gain g and the lags from them until they settle; then the baked g-sweep moves g to its
    #      least-IBN gain, and once more; the lags settle again at the final gain.
    values = components(scaled((proto.c2, proto.a2, proto.a3), a1, g_proto), 0.0)
    history = []

    def settle(values, gain):
        for _ in range(12):
            lags, edges = lags_of(values, "tt"), edges_of("tt")
            fit = fit_delayed(proto, lags, edges)
            new = components(scaled(fit[:3], a1, gain), 0.0)
            change = max(abs(new[k] / values[k] - 1) for k in ("Rk1", "R2", "Ru2", "Rs1", "Rs3", "Rsk", "Rsd"))
            values = new
            if change < 1e-4:
                return values, fit, lags, edges
        raise RuntimeError(f"the delayed loop's lags did not settle at g = {gain}")

    g_star = g_proto
    for _ in range(2):
        values, fit, lags, edges = settle(values, g_star)
        ibn, sndr, rows = baked_sweep(fit[:3], a1, lags, edges, gains, n_clocks)
        g_star, cliff, _ = least_ibn(gains, ibn, sndr)
        history.append({"g_least_ibn": g_star, "g_cliff": cliff, "c2": fit[0], "a2": fit[1], "a3": fit[2]})
    values, fit, lags, edges = settle(values, g_star)
    nominal = scaled(fit[:3], a1, g_star)
    lags = {c: lags_of(values, c) for c in CORNERS}
    edges = {c: edges_of(c) for c in CORNERS}
    out["lags_ts"], out["edges_ts"] = lags, edges
    out["fit"] = {"c2": fit[0], "a2": fit[1], "a3": fit[2], "rms_residual": fit[3], "iterations": history}
    out["gain_sweep"] = [{"g": float(g), "sndr_db": float(s), "x1_peak": float(r[2]), "x2_peak": float(r[3])}
                         for g, s, r in zip(gains, sndr, rows)]
    out["g_least_ibn"], out["g_cliff"] = g_star, cliff
    out["cliff_margin_pct"] = 100 * (cliff / g_star - 1)

    # 5. The nominal's physical g-sweep (what the code and the corners do to it): its least IBN and cliff.
    loop = delayed(nominal, lags["tt"], edges["tt"], k1=0.0, k2=0.0, kd=0.0)
    ibn, sndr, rows = ibn_of_gains(loop, gains, n_clocks)
    g_phys, cliff_phys, _ = least_ibn(gains, ibn, sndr)
    out["nominal_sweep"] = [{"g": float(g), "sndr_db": float(s)} for g, s in zip(gains, sndr)]
    out["nominal_least_ibn_g"], out["nominal_cliff_g"] = g_phys, cliff_phys
    out["nominal_cliff_margin_pct"] = 100 * (cliff_phys / g_phys - 1)

    # The swings with the test signal on, at the nominal.
    cycles = int(round(L.FB / 3 / L.FS * n_clocks)) | 1
    w1, w2 = L.test_sequences(n_clocks)
    dither = L.lfsr_bits(n_clocks)
    nominal_loop = delayed(nominal, lags["tt"], edges["tt"])
    nominal_loop.reset()
    nominal_loop.run(L.tone(n_clocks, AMPLITUDE, cycles), 1.0, w1, w2, dither)
    values = components(nominal, nominal_loop.peak2)
    out["nominal"] = dict(nominal) | {"A": nominal["a1"] * nominal["c2"], "B": nominal["a2"] + nominal["a1"] * D2} | values
    out["nominal"]["x1_peak_cal_v"], out["nominal"]["x2_peak_cal_units"] = nominal_loop.peak1, nominal_loop.peak2
    # What benches/loop_delays.sp should read on the cells (their 4-piece ladders, not the line), per
    # path: the measured paths' resistor-free parts plus each resistor's ladder.
    ladder = {name: R.ladder_lag(values[name], w, R.length_for(values[name], w, R.SEGMENTS)) * 1e9 for name, w in WIDTHS.items()}
    out["bench_paths_ns"] = {}
    for corner, rho in CORNERS.items():
        t = {k: v * L.TS * 1e9 for k, v in lags[corner].items()}
        out["bench_paths_ns"][corner] = {
            "in": ladder["Rin"] * rho + t["ota1"], "dac1": ladder["Ru1"] * rho + t["ota1"], "k1": ladder["Rk1"] * rho + t["ota1"],
            "r2": ladder["R2"] * rho + t["ota2"], "dac2": ladder["Ru2"] * rho + t["ota2"], "x2": t["sum"],
            "eld": ladder["Rs3"] * rho + t["sum"]}
    out["resistors"] = {name: {"ohm": values[name], "w_um": w, "l_um": R.length_for(values[name], w, R.SEGMENTS),
                               "segments": R.SEGMENTS} for name, w in WIDTHS.items()}

    # 6. Per corner (its RC factor and lags): code sweep with the test DACs idle and the least-IBN code
    #    (parabola over +-6 codes of the raw minimum).
    u_tone = L.tone(n_clocks + 512, AMPLITUDE, cycles * (n_clocks + 512) / n_clocks)  # coherent over v[512:]
    out["corners"] = {}
    codes = np.arange(64)
    loops = {}
    for name, rho in CORNERS.items():
        idle = delayed(nominal, lags[name], edges[name], k1=0.0, k2=0.0, kd=0.0)
        loops[name] = delayed(nominal, lags[name], edges[name])
        noise = []
        for code in codes:
            idle.reset()
            v = idle.run(u_tone, 1 / (rho * L.cap_factor(int(code))))
            noise.append(L.in_band_noise(v[512:])[0])
        noise_db = 10 * np.log10(noise)
        raw_code = int(codes[np.argmin(noise_db)])
        best = L.parabola_minimum(codes, noise_db, raw_code, 6)
        out["corners"][name] = {"rc_factor": rho, "least_ibn_code": best, "ibn_db": [float(x) for x in noise_db]}
    # 7. Calibration constants: correlation delay D (largest slope against the code) and BIAS, which puts
    #    the correlation's zero at the typical corner's least-IBN code (the correlation there, interpolated).
    def correlation(code, rho=1.0, amplitude=AMPLITUDE, lags_=range(0, 8)):
        nominal_loop.reset()
        v = nominal_loop.run(L.tone(n_clocks, amplitude, cycles), 1 / (rho * L.cap_factor(code)), w1, w2, dither)
        return np.array([np.mean(2 * v[512:] * w2[512 - d:n_clocks - d]) for d in lags_])

    code_nom = int(round((1 - L.CODE_BASE) / L.CODE_STEP))
    best = out["corners"]["tt"]["least_ibn_code"]
    low = int(math.floor(best))
    slopes = (correlation(low - 8) - correlation(low + 8)) / 16
    lag = int(np.argmax(np.abs(slopes)))
    sign = 1 if slopes[lag] > 0 else -1  # acc must grow with the gain (too little C): then the code steps up
    mean = correlation(low)[lag] + (best - low) * (correlation(low + 1)[lag] - correlation(low)[lag])
    frac = 1024
    out["calibration"] = {"D": lag, "CORR_SIGN": sign, "FRAC": frac, "BIAS": int(round(sign * frac * mean)),
                          "slope_per_code": float(abs(slopes[lag])), "code_nominal": code_nom,
                          "bias_at_code": best}
    cal = out["calibration"]

    # 8. The calibration's case set (design/cal_runs.py: 7 inputs x CAL_FAST 0 and 1 x 3 dither seeds at
    #    each corner).
    cal["T0"] = T0
    rows = cal_runs.calibration_set(loops, {n: (c["rc_factor"], c["least_ibn_code"]) for n, c in out["corners"].items()}, cal, T0)
    for name, corner in out["corners"].items():
        corner["calibrations"] = [{k: v for k, v in r.items() if k != "corner"} for r in rows if r["corner"] == name]
    out["calibration_summary"] = cal_runs.summary(rows)
    plots(out)
    path = ROOT / "design" / "loop_design.json"
    out["generated_by"] = "design/design.py (generated: do not edit)"
    text = json.dumps(out, indent=1).replace('{\n "generated_by"', '{"generated_by"', 1)
    path.write_text(text + "\n")
    print(json.dumps({k: out[k] for k in ("prototype", "g_least_ibn", "g_cliff", "cliff_margin_pct", "nominal_least_ibn_g",
                                          "nominal_cliff_g", "nominal_cliff_margin_pct", "calibration")}, indent=1))
    print(json.dumps(out["fit"], indent=1))
    for name, corner in out["corners"].items():
        codes_reached = sorted({r["code"] for r in corner["calibrations"]})
        print(name, f"least-IBN code {corner['least_ibn_code']:.2f}, calibrated codes {codes_reached}")
    print(json.dumps(out["calibration_summary"], indent=1))
    print(json.dumps(out["nominal"], indent=1))
    print(json.dumps(out["resistors"], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
