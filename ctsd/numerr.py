"""Numerical charge error of integrator 1, open loop, from records of benches/int1_numerr.sp.

python3 -m ctsd.numerr REF RUN [RUN ...] [--slot 2] [--clocks N] [--scale V] [--plot PNG]

Each argument is a run folder of the bench (make int1-numerr): rec.txt (time, v(outp), v(outn) on a
grid of Ts/8 from (16 + 1/16) Ts), run.log (ngspice's log: "Total analysis time" and the .meas
lines of the outputs' extremes), numerr_run.spice (the setting; its "* setting" line names it) and
numerr_seq.txt (the DAC sequence and the behavioural loop's x1, design/int1_sequence.py). REF is the
reference run; every RUN is compared with it (a second reference among them shows how far REF
has converged).

The figures, for each run: x(n) = v(outp) - v(outn) once a clock at the grid's slot SLOT (default
2: n Ts + 5 Ts/16, 119 ns after PHI2 rises and 73 ns before the DAC's edge), e(n) = x(n) - x_ref(n),
and the per-clock charge error

    d(n) = (e(n) - e(n-1)) / dV_FS,

the charge the run put on C1 in clock n that the reference did not, as a fraction of the charge one
full-scale DAC level (VREFP - VREFN across Rin, |v/2| = 1) puts on C1 in a clock. dV_FS is that
charge as int1's differential output step, fitted on the reference record (fit_scale), with the
nominal (VREFP - VREFN) Ts / (Rin C1(code)) beside it.

In the loop a charge error at int1's input is not shaped: d(n) adds to the input u(n) (full-scale
units) directly, so its in-band power P (20 Hz-20 kHz; the mean, an offset, left out) against the
-3 dBFS tone's 0.25 gives the SNDR ceiling 10 log10(0.25 / P). P is the sum of bins 1..K of a
Hann-tapered periodogram, K = floor(20 kHz N / fs), scaled to be unbiased for a white d
(tests/test_numerr.py); for N = 513 (K = 4) 95 % of the estimates of a white d lie within -7.1
and +4.1 dB of its true in-band power (4,000 seeds), so a single ceiling is known to about 5 dB;
the taper's sidelobes
keep a high-pass d's out-of-band power out of the band. Whiteness: the mean density in the band
against the mean over 0-fs/2 (1 for a white d) and the octaves above the band (`octaves`). An
error of the samples alone (a point off the converged curve, charge kept) enters d as a first
difference and so lies mostly out of band; a charge lost or made stays, and is white or worse.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from ctsd import digital

FS = 2.56e6
TS = 1 / FS
OSR = 64
F_LOW, F_HIGH = 20.0, 20e3
SLOTS = 8  # grid points a clock
FIRST = 16  # the grid's first clock (the deck's .param first)
TONE_POWER = 0.5 * 10 ** (-3 / 10)  # -3 dBFS sine: (0.7071)^2 / 2 = 0.25 full-scale units squared
FIN = 3 * FS / 1024
AMPLITUDE = 10 ** (-3 / 20)
VREF = 1.0  # VREFP - VREFN: full scale, volts
RIN = 100e3
C1NOM = 12e-12


def nominal_scale(code=30):
    """int1's differential output step in a clock for a full-scale DAC level, nominal values."""
    return VREF * TS / (RIN * C1NOM * (0.66 + 0.0115 * code))


def read_record(path):
    """(time, differential output) of a rec.txt read by ctsd.digital.read: time, v(outp), v(outn)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no record (run the bench first: make int1-numerr)")
    names, data = digital.read(path)
    if [name.lower() for name in names] != ["time", "v(outp)", "v(outn)"]:
        raise ValueError(f"{path}: the name line must be time v(outp) v(outn), not {' '.join(names)[:60]!r}")
    if len(data) < 2 * SLOTS:
        raise ValueError(f"{path}: {len(data)} rows, fewer than {2 * SLOTS}")
    step = np.diff(data[:, 0])
    if np.any(np.abs(step - TS / SLOTS) > 1e-3 * TS / SLOTS):
        raise ValueError(f"{path}: the time grid is not Ts/8 (was the record linearized?)")
    return data[:, 0], data[:, 1] - data[:, 2]


def clock_samples(t, x, slot=2, clocks=None):
    """x(n) at grid slot `slot` of each whole clock, n = FIRST, FIRST + 1, ..."""
    if not 0 <= slot < SLOTS:
        raise ValueError(f"slot must lie in 0..{SLOTS - 1}, not {slot!r}")
    expected = (FIRST + 1 / 16 + slot / SLOTS) * TS
    if abs(t[slot] - expected) > 1e-3 * TS:
        raise ValueError(f"the record's slot {slot} is at {t[slot]:.6e} s, not {expected:.6e} s")
    samples = x[slot::SLOTS]
    if clocks is not None:
        if len(samples) < clocks:
            raise ValueError(f"the record holds {len(samples)} clocks, fewer than the {clocks} asked for")
        samples = samples[:clocks]
    return samples


def periodogram(d):
    """One-sided power of each bin of d with its mean out, Hann-tapered, scaled so that for a white d
    each bin but DC holds 2 var(d) / N on average (the bins then sum to var(d))."""
    d = np.asarray(d, float)
    if d.ndim != 1 or len(d) < 16:
        raise ValueError(f"need a one-dimensional sequence of at least 16 values, got shape {d.shape}")
    if not np.all(np.isfinite(d)):
        raise ValueError("the sequence holds a value that is not a finite number")
    n = len(d)
    taper = np.hanning(n + 2)[1:-1]  # Hann: its sidelobes keep a shaped d's high-frequency power out of the band
    power = np.abs(np.fft.rfft((d - d.mean()) * taper)) ** 2 / (n * np.sum(taper ** 2))
    power[1:(n + 1) // 2] *= 2  # every bin but DC and (even n) Nyquist stands for two
    return power


def white_share(n, k):
    """Expected sum of bins 1..k of `periodogram` for a white sequence of unit variance and length n.

    Taking the mean out takes a little of the lowest bins with it through the taper's main lobe
    (about 6 % of the band's power at n = 513, k = 4); in_band_power divides this back out."""
    taper = np.hanning(n + 2)[1:-1]
    t = np.arange(n)
    total = 0.0
    for j in range(1, k + 1):
        a = taper * np.exp(-2j * np.pi * j * t / n)
        total += 2 * np.sum(np.abs(a - a.mean()) ** 2) / (n * np.sum(taper ** 2))
    return total


def in_band_power(d, fs=FS, f_high=F_HIGH):
    """Power of d in (0, f_high]: periodogram bins 1..K, K = floor(f_high N / fs), scaled so that a
    white d reads its variance times 2K/N (= 2 f_high / fs) on average."""
    power = periodogram(d)
    n = len(d)
    k = int(math.floor(f_high * n / fs + 1e-9))
    if k < 1:
        raise ValueError(f"a record of {n} clocks has no bin in the band: too short")
    return float(power[1:k + 1].sum() * (2 * k / n) / white_share(n, k)), k


def octaves(d, fs=FS, f_high=F_HIGH):
    """Mean power density in the band and in octaves above it, each against the mean over 0-fs/2.

    Returns [(f_from, f_to, ratio)]: the band (bin 1 to f_high), then f_high-2 f_high, ... to fs/2."""
    power = periodogram(d)
    n = len(d)
    mean = power[1:].sum() / (len(power) - 1)
    edges = [f_high]
    while edges[-1] * 2 < fs / 2:
        edges.append(edges[-1] * 2)
    edges.append(fs / 2)
    out, low = [], 1
    for f_from, f_to in zip([0.0] + edges[:-1], edges):
        high = min(int(math.floor(f_to * n / fs + 1e-9)), len(power) - 1)
        if high >= low:
            out.append((f_from, f_to, float(power[low:high + 1].mean() / mean)))
        low = high + 1
    return out


def ceiling_db(p_in_band, tone_power=TONE_POWER):
    """SNDR ceiling of an unshaped input error of in-band power p (full-scale units squared)."""
    if not p_in_band > 0:
        raise ValueError(f"the in-band power must be positive, not {p_in_band!r}")
    return 10 * math.log10(tone_power / p_in_band)


def per_clock_error(x, x_ref, scale):
    """d(n) = (e(n) - e(n-1)) / scale, e = x - x_ref."""
    x, x_ref = np.asarray(x, float), np.asarray(x_ref, float)
    if x.shape != x_ref.shape:
        raise ValueError(f"the run and the reference differ in length: {x.shape} and {x_ref.shape}")
    if not scale > 0:
        raise ValueError(f"the scale must be positive, not {scale!r}")
    return np.diff(x - x_ref) / scale


def read_sequence(path):
    """v(n) (v/2 units) of every bench clock from numerr_seq.txt (design/int1_sequence.py)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no DAC sequence")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: a row is not numbers ({err})") from None
    if data.shape[1] != 3 or np.any(data[:, 0] != np.arange(len(data))):
        raise ValueError(f"{path}: need rows n v x1 for n = 0, 1, ...")
    return data[:, 1]


def fit_scale(x, v, slot=2):
    """dV_FS from the reference's steps: least squares of

        x(n) - x(n-1) = a U(n) - b V(n) + k (L(n) - L(n-1)) + c

    over the clocks of x (n = FIRST, ...): U(n) is the tone's mean over the step (full-scale units),
    V(n) the DAC's (v/2 units; v(m) holds on [(m + 1/2) Ts, (m + 3/2) Ts]) and L = u - v_DAC at the
    sample instant: the OTA's lag behind the ideal integral (its finite bandwidth) is k times the
    input current at that instant. Returns (b, a, rms residual in volts): b is dV_FS, int1's
    differential output step in a clock for a full-scale DAC level; a the same for the input."""
    x, v = np.asarray(x, float), np.asarray(v, float)
    phase = 1 / 16 + slot / SLOTS  # sample instant within the clock, in clocks
    n = np.arange(FIRST + 1, FIRST + len(x))
    if len(x) < 8:
        raise ValueError(f"need at least 8 clocks to fit the scale, got {len(x)}")
    if n[-1] + 1 > len(v):
        raise ValueError(f"the DAC sequence covers {len(v)} clocks, fewer than the record's {n[-1] + 1}")
    t1, t2 = (n - 1 + phase) * TS, (n + phase) * TS
    w = 2 * math.pi * FIN
    u_mean = AMPLITUDE * (np.cos(w * t1) - np.cos(w * t2)) / (w * TS)
    if phase < 0.5:  # within (n - 1 + phase, n + phase]: v(n - 2) until n - 1/2, then v(n - 1)
        early = 0.5 - phase
        v_mean = early * v[n - 2] + (1 - early) * v[n - 1]
        held_then, held_now = v[n - 2], v[n - 1]
    else:  # v(n - 1) until n + 1/2, then v(n)
        late = phase - 0.5
        v_mean = (1 - late) * v[n - 1] + late * v[n]
        held_then, held_now = v[n - 1], v[n]
    lag = (AMPLITUDE * np.sin(w * t2) - held_now) - (AMPLITUDE * np.sin(w * t1) - held_then)
    matrix = np.column_stack([u_mean, -v_mean, lag, np.ones_like(u_mean)])
    coef, *_ = np.linalg.lstsq(matrix, np.diff(x), rcond=None)
    residual = np.diff(x) - matrix @ coef
    return float(coef[1]), float(coef[0]), float(np.std(residual))


def read_log(folder):
    """(setting name, analysis seconds, clocks simulated, {meas: value}) of a run folder."""
    folder = Path(folder)
    log, setting = folder / "run.log", folder / "numerr_run.spice"
    for path in (log, setting):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing (run the bench first: make int1-numerr)")
    text = log.read_text(errors="replace")
    seconds = re.search(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)", text)
    if seconds is None or re.search(r"Timestep too small|simulation\(s\) aborted", text):
        raise ValueError(f"{log}: the transient did not finish (aborted, or no 'Total analysis time')")
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) *= *([0-9.eE+-]+)", text, re.M)}
    head = setting.read_text()
    name = re.search(r"^\* setting (.+)$", head, re.M)
    clocks = re.search(r"^\.param .*\bclocks=(\d+)", head, re.M)
    if name is None or clocks is None:
        raise ValueError(f"{setting}: no '* setting' line or no .param clocks=")
    return name.group(1).strip(), float(seconds.group(1)), FIRST + int(clocks.group(1)), meas


def analyse(ref_folder, run_folders, slot=2, clocks=None, scale=None):
    """Rows of the table (dicts), the reference's first; scale None: fitted from the reference."""
    ref_folder = Path(ref_folder)
    t, x = read_record(ref_folder / "rec.txt")
    x_ref = clock_samples(t, x, slot, clocks)
    fitted, gain_in, residual = fit_scale(x_ref, read_sequence(ref_folder / "numerr_seq.txt"), slot)
    if residual > 0.01 * fitted:
        raise ValueError(f"{ref_folder}: the reference's steps do not follow the drive (fit residual "
                         f"{1e3 * residual:.2f} mV against {1e3 * fitted:.1f} mV a level): a wrong sequence or slot?")
    scale = fitted if scale is None else scale
    x1 = np.loadtxt(ref_folder / "numerr_seq.txt", comments="#", ndmin=2)[FIRST:FIRST + len(x_ref), 2]
    gap = x_ref - x1  # against the behavioural loop's x1 (volts = full-scale units) at each clock's start
    drift = {"x_min": float(x_ref.min()), "x_max": float(x_ref.max()), "x1_min": float(x1.min()),
             "x1_max": float(x1.max()), "gap_max": float(np.max(np.abs(gap))),
             "trend_per_100": 100 * float(np.polyfit(np.arange(len(gap)), gap, 1)[0])}
    rows = []
    for folder in [ref_folder] + [Path(f) for f in run_folders]:
        name, seconds, simulated, meas = read_log(folder)
        row = {"folder": str(folder), "setting": name, "s_per_clock": seconds / simulated,
               "out_min": min(meas.get("outp_min", math.nan), meas.get("outn_min", math.nan)),
               "out_max": max(meas.get("outp_max", math.nan), meas.get("outn_max", math.nan))}
        if folder != ref_folder:
            t, x = read_record(folder / "rec.txt")
            x_run = clock_samples(t, x, slot, len(x_ref))
            d = per_clock_error(x_run, x_ref, scale)
            if math.floor(F_HIGH * len(d) / FS + 1e-9) >= 1:
                p, k = in_band_power(d)
            else:  # a record shorter than 128 clocks has no bin in the band: rms and max|e| only
                p, k = math.nan, 0
            band = octaves(d)
            row.update({"clocks": len(d), "bins": k, "rms_pct": 100 * float(np.std(d)),
                        "e_max_mv": 1e3 * float(np.max(np.abs(x_run - x_ref))),
                        "mean_pct": 100 * float(np.mean(d)), "in_band_rms_pct": 100 * math.sqrt(p),
                        "ceiling_db": ceiling_db(p) if p > 0 else (math.nan if k == 0 else math.inf),
                        "white_db_ceiling": ceiling_db(float(np.var(d)) * 2 * F_HIGH / FS) if np.var(d) > 0 else math.inf,
                        "flatness": band[0][2] if k else math.nan, "octaves": band, "d": d})
        rows.append(row)
    return rows, scale, fitted, gain_in, drift


def table(rows, scale, fitted, gain_in, drift=None):
    lines = [f"dV_FS = {1e3 * scale:.2f} mV a clock (fitted {1e3 * fitted:.2f}, nominal {1e3 * nominal_scale():.2f}; "
             f"input gain {1e3 * gain_in:.2f} mV a clock per full scale)",
             *([f"reference x(n) {drift['x_min']:+.3f}..{drift['x_max']:+.3f} V, behavioural x1(n) "
                f"{drift['x1_min']:+.3f}..{drift['x1_max']:+.3f}: largest gap {drift['gap_max']:.3f} V, "
                f"trend {1e3 * drift['trend_per_100']:+.2f} mV per 100 clocks"] if drift else []),
             f"{'setting':<62} {'s/clock':>7} {'rms d %':>8} {'in-band %':>10} {'band/all':>8} "
             f"{'ceiling dB':>10} {'white dB':>8} {'max|e| mV':>9} {'out V':>9}"]
    for row in rows:
        swing = f"{row['out_min']:.2f}-{row['out_max']:.2f}"
        if "rms_pct" not in row:
            lines.append(f"{row['setting']:<62} {row['s_per_clock']:7.2f} {'(reference)':>8}{'':>51} {swing:>9}")
            continue
        lines.append(f"{row['setting']:<62} {row['s_per_clock']:7.2f} {row['rms_pct']:8.5f} {row['in_band_rms_pct']:10.7f} "
                     f"{row['flatness']:8.3f} {row['ceiling_db']:10.1f} {row['white_db_ceiling']:8.1f} "
                     f"{row['e_max_mv']:9.4f} {swing:>9}")
    clocks = {row["clocks"] for row in rows if "clocks" in row}
    lines.append(f"d(n) over {', '.join(map(str, sorted(clocks)))} clocks, % of a full-scale DAC level's charge; "
                 f"in-band: Hann periodogram bins 1..K (to 20 kHz); band/all: mean density in the band over the "
                 f"mean over 0-fs/2 (1 if white); white dB: the ceiling were var(d) white; e = x - x_ref")
    return "\n".join(lines)


def plot(rows, path, command):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(8, 3.8))
    ax.set_prop_cycle(color=plt.get_cmap("tab10").colors)
    for row in rows:
        if "d" not in row:
            continue
        d = row["d"]
        power = periodogram(d)
        f = np.arange(len(power)) * FS / len(d)
        # bins averaged over steps of a quarter octave (single bins at the bottom); density per Hz
        edges = np.unique(np.round(np.geomspace(1, len(power), 40)).astype(int))
        centre = [f[a:b].mean() for a, b in zip(edges[:-1], edges[1:])]
        density = [power[a:b].mean() / (FS / len(d)) for a, b in zip(edges[:-1], edges[1:])]
        ax.semilogx(centre, 10 * np.log10(density), lw=1, label=f"{row['setting']} ({row['ceiling_db']:.0f} dB)")
    ax.axvline(F_HIGH, color="k", ls=":", lw=1)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("d(n) density (dB FS^2/Hz)")
    ax.set_title(f"int1 open loop, schematic, tt, code 30: per-clock charge error against {rows[0]['setting'].split(':')[0]}"
                 f"\n{command}", fontsize=7)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("ref", help="the reference run's folder")
    parser.add_argument("runs", nargs="+", help="run folders to compare with it")
    parser.add_argument("--slot", type=int, default=2, help="grid slot of the clock's sample (0..7)")
    parser.add_argument("--clocks", type=int, default=None, help="clocks to analyse (default: all)")
    parser.add_argument("--scale", type=float, default=None, help="dV_FS in volts (default: fitted)")
    parser.add_argument("--plot", default=None, help="write the spectra of d(n) to this PNG")
    args = parser.parse_args(argv)
    rows, scale, fitted, gain_in, drift = analyse(args.ref, args.runs, args.slot, args.clocks, args.scale)
    print(table(rows, scale, fitted, gain_in, drift))
    if args.plot:
        names = " ".join(Path(folder).name for folder in [args.ref] + args.runs)
        plot(rows, args.plot, f"python3 -m ctsd.numerr {names} (run folders of make int1-numerr)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
