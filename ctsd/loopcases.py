"""Records of the behavioural loop with a long-record reference, for checking the short-record SNDR.

Each case is the loop of design/design.py (base_loop(): the prototype NTF with H_inf = 2.0, test
DACs and dither idle) run by design/loop.py from its reset state for SETTLE + REFERENCE_SAMPLES
clocks, with the loop benches' input: a -3 dBFS tone at 7.5 kHz (3 fs/1024), here with a phase drawn
from the seed, plus an optional white noise at the input (one value a clock) that stands for the
transistor loop's white-ish floor. The seed also draws the two integrators' starting states
(uniform within +-0.1 full scale). The reference of a case is the SNDR of its REFERENCE_SAMPLES
clocks after SETTLE with the 4-term Blackman-Harris window (ctsd.spectrum.sndr); the short record
that a bench would analyse is the first N of those clocks, as the bench drops its first SETTLE.

python3 -m ctsd.loopcases [--seeds S] [--lengths N ...] [--fft] [--order K --ratio R --tapers T --harmonics H]
[--below-minimum] prints, for each analysed length, the mean and standard deviation of (estimate -
reference) in dB, and their least and largest, over S seeds at each input noise level and over all
of them, for ctsd.decimated.sndr (with its own design, or the one of the flags) and, with --fft, for
the rectangular-window FFT of ctsd.spectrum. A length below ctsd.decimated.MIN_SAMPLES is refused
unless --below-minimum lifts the estimator's guards for it (to measure why it is the minimum).
"""

import argparse
import sys

import numpy as np

from ctsd import decimated, spectrum

FS = 2.56e6
BANDWIDTH = 20e3
TONE_HZ = 3 * FS / 1024  # 7.5 kHz: the loop benches' coherent bin
AMPLITUDE = 10 ** (-3 / 20)  # -3 dBFS, full scale v/2 = +-1
SETTLE = 128
REFERENCE_SAMPLES = 65536
SUB = 8  # input points a clock (design.loop's staircase)
NOISE_LEVELS = (0.0, 5e-4, 2e-3, 4e-3)  # input white noise rms, full-scale units: references about 84, 76, 66, 60 dB


def record(seed, noise_rms=0.0, clocks=SETTLE + REFERENCE_SAMPLES):
    """v(n) in {-2..2} of the behavioural loop from reset: tone phase and starting states drawn from seed."""
    from design import design, loop

    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi)
    t = (np.arange(clocks * SUB) + 0.5) / SUB
    u = AMPLITUDE * np.sin(2 * np.pi * TONE_HZ / FS * t + phase)
    if noise_rms:
        u = u + np.repeat(rng.normal(0, noise_rms, clocks), SUB)
    modulator = design.base_loop()
    modulator.reset()
    modulator.x1, modulator.x2 = rng.uniform(-0.1, 0.1, 2)
    return np.rint(2 * modulator.run(u, sub=SUB)).astype(int)


def reference_sndr(v):
    """SNDR of the REFERENCE_SAMPLES clocks after SETTLE, Blackman-Harris window."""
    v = np.asarray(v)
    if len(v) < SETTLE + REFERENCE_SAMPLES:
        raise ValueError(f"the reference needs {SETTLE + REFERENCE_SAMPLES} clocks, the record has {len(v)}")
    return spectrum.sndr(v[SETTLE:SETTLE + REFERENCE_SAMPLES], FS, BANDWIDTH, TONE_HZ)["sndr_db"]


def short_result(v, samples, method="decimated", **design):
    """The estimator's result for the first `samples` clocks after SETTLE, as a loop bench takes it.
    design: order, ratio, tapers, harmonics (and guarded) of ctsd.decimated.sndr, to compare with
    its own choices."""
    part = np.asarray(v)[SETTLE:SETTLE + samples]
    if len(part) < samples:
        raise ValueError(f"the record holds {len(part)} clocks after the first {SETTLE}, not {samples}")
    if method == "decimated":
        return decimated.sndr(part, FS, BANDWIDTH, TONE_HZ, **design)
    return spectrum.sndr(part, FS, BANDWIDTH, TONE_HZ, "rect")


def short_sndr(v, samples, method="decimated", **design):
    """The short-record SNDR in dB (short_result's sndr_db)."""
    return short_result(v, samples, method, **design)["sndr_db"]


def scatter(seeds, lengths, levels=NOISE_LEVELS, methods=("decimated",), first_seed=1, **design):
    """{(method, length, level): [estimate - reference, ...]}, {level: [reference, ...]} and, for the
    decimated method, {length: (largest |tone found - TONE_HZ| in bins of the record, fit correction,
    decimated samples)}."""
    errors, references, details = {}, {}, {}
    for level in levels:
        for seed in range(first_seed, first_seed + seeds):
            v = record(seed, level)
            reference = reference_sndr(v)
            references.setdefault(level, []).append(reference)
            for method in methods:
                for length in lengths:
                    result = short_result(v, length, method, **design)
                    errors.setdefault((method, length, level), []).append(result["sndr_db"] - reference)
                    if method == "decimated":
                        offset = abs(result["tone_found_hz"] - TONE_HZ) * result["decimated"] * design.get("ratio", decimated.RATIO) / FS
                        worst = max(details.get(length, (0.0,))[0], offset)
                        details[length] = (worst, result["fit_correction"], result["decimated"])
    return errors, references, details


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scatter of short-record SNDR estimates against the long-record reference")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--lengths", type=int, nargs="+", default=[1024, 2048, 4096])
    parser.add_argument("--fft", action="store_true", help="also the rectangular-window FFT of ctsd.spectrum")
    parser.add_argument("--order", type=int, default=decimated.ORDER, help="sinc order of the decimator")
    parser.add_argument("--ratio", type=int, default=decimated.RATIO, help="decimation ratio")
    parser.add_argument("--tapers", type=int, default=decimated.TAPERS, help="number of sine tapers")
    parser.add_argument("--harmonics", type=int, default=decimated.HARMONICS, help="harmonics above the band fitted")
    parser.add_argument("--below-minimum", action="store_true",
                        help=f"lift the estimator's guards, to measure lengths below its minimum ({decimated.MIN_SAMPLES})")
    args = parser.parse_args(argv)
    short = [n for n in args.lengths if n < decimated.MIN_SAMPLES]
    if short and not args.below_minimum:
        parser.error(f"lengths {short} lie below the estimator's minimum of {decimated.MIN_SAMPLES} samples: "
                     f"add --below-minimum to measure them anyway")
    methods = ("decimated", "fft") if args.fft else ("decimated",)
    errors, references, details = scatter(args.seeds, args.lengths, methods=methods,
                                 order=args.order, ratio=args.ratio, tapers=args.tapers, harmonics=args.harmonics,
                                 guarded=not args.below_minimum)
    print(f"decimated: sinc^{args.order}, ratio {args.ratio}, {args.tapers} sine tapers, {args.harmonics} harmonics above the band fitted")
    print("reference SNDR (dB), 65,536 samples, Blackman-Harris: " + "; ".join(
        f"input noise {level:g}: {np.min(r):.1f}-{np.max(r):.1f}" for level, r in references.items()))
    print("estimate - reference (dB): mean / std [min, max] over the seeds")
    header = ["method", "samples"] + [f"noise {level:g}" for level in references] + ["all"]
    print(" | ".join(header))
    for method in methods:
        for length in args.lengths:
            cells = [method, str(length)]
            pooled = []
            for level in references:
                e = np.array(errors[(method, length, level)])
                pooled.extend(e)
                cells.append(f"{e.mean():+.2f} / {e.std():.2f} [{e.min():+.1f}, {e.max():+.1f}]")
            e = np.array(pooled)
            cells.append(f"{e.mean():+.2f} / {e.std():.2f} [{e.min():+.1f}, {e.max():+.1f}]")
            print(" | ".join(cells))
    for length, (offset, correction, kept) in details.items():
        print(f"decimated, {length} samples: {kept} after the decimator, fit correction {correction:.3f}, "
              f"largest |tone found - {TONE_HZ:g} Hz| {offset:.1e} of a bin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
