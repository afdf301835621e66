"""The main job in seconds: the behavioural loop at typical, -3 dBFS tone, its SNDR and spectrum.

The delayed loop of design/loop.py (every lag of the circuit) with the nominal coefficients, lags and
edge delays of design/loop_design.json, at the typical corner (RC factor 1) and the capacitor code the
calibration froze at most often there with the -3 dBFS tone at fB/3 (the same file's typical
calibration runs; a tie goes to the code nearest the least-IBN one); the test DACs and the dither idle, as in the loop benches after
the freeze. From reset, SETTLE clocks (the loop benches' 16 + 128), then CLOCKS analysed ones with a
-3 dBFS tone at 7.5 kHz (3 fs/1024, coherent in the analysed clocks). No transistor is simulated.

python3 -m design.behavioural_run [--out FOLDER] [--code C] [--clocks N] [--bench-samples M] prints
a line that says what ran, then `name = number` lines: sndr_db (the analysed clocks, Blackman-Harris,
ctsd.spectrum), sndr_bench_record_db (ctsd.decimated on the first M of them, the length a loop bench
analyses), noise_dbfs, code, and the integrators' peak differential outputs int1_peak_mv and
int2_peak_mv (sampled once a clock over the analysed clocks; int2 through the design's
int2_volts_per_unit); and writes FOLDER/spectrum_behavioural.png.
"""

import argparse
import json
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from design import cal_runs, design
from design import loop as L

SETTLE = 16 + 128  # the loop benches' clocks before the analysed ones
CLOCKS = 65536  # analysed: 512 bins in the band
BENCH_SAMPLES = 768  # the loop_cal record's analysed clocks (benches/loop_cal.sp)
TONE_CYCLES_PER_1024 = 3  # 7.5 kHz at fs = 2.56 MHz
CORNER = "tt"


def typical_code(corner, source="6k67_-3dBFS"):
    """The code the corner's calibration runs with the design's input (-3 dBFS at fB/3) froze at most
    often; a tie goes to the code nearest the least-IBN code."""
    codes = Counter(run["code"] for run in corner.get("calibrations", []) if run["input"] == source)
    if not codes:
        raise ValueError("the design file holds no calibration runs at this corner: run `make design`")
    most = max(codes.values())
    return min((code for code, count in codes.items() if count == most), key=lambda c: abs(c - corner["least_ibn_code"]))


def run(design_file, code=None, clocks=CLOCKS, bench_samples=BENCH_SAMPLES):
    """The behavioural record and its figures: (v of the analysed clocks, figures dict)."""
    from ctsd import decimated, spectrum

    try:
        out = json.loads(Path(design_file).read_text())
        corner = out["corners"][CORNER]
        rho, volts_per_unit = corner["rc_factor"], out["nominal"]["int2_volts_per_unit"]
    except (OSError, ValueError, KeyError) as err:
        raise ValueError(f"{design_file}: not a loop design file with a typical corner ({err!r}): run `make design`") from None
    if clocks % 1024 or clocks < 4096:
        raise ValueError(f"--clocks must be a multiple of 1,024 and at least 4,096 (coherent tone), not {clocks}")
    if not decimated.MIN_SAMPLES <= bench_samples <= clocks:
        raise ValueError(f"--bench-samples must lie in {decimated.MIN_SAMPLES}..{clocks}, not {bench_samples}")
    code = typical_code(corner) if code is None else code
    gain = 1 / (rho * L.cap_factor(code))  # raises on a code outside 0..63
    cycles = TONE_CYCLES_PER_1024 * clocks // 1024
    u = L.tone(SETTLE + clocks, design.AMPLITUDE, cycles * (SETTLE + clocks) / clocks)  # coherent in the analysed clocks
    modulator = cal_runs.loop_of(out, CORNER)
    modulator.reset()
    modulator.run(u[:SETTLE * 8], gain)  # test DACs and dither idle
    modulator.peak1 = modulator.peak2 = 0.0
    v = modulator.run(u[SETTLE * 8:], gain)
    levels = 2 * v  # -2..2, as a loop bench reads the thermometer
    tone_hz = L.FS * cycles / clocks
    whole = spectrum.sndr(levels, L.FS, L.FB, tone_hz)
    short = decimated.sndr(levels[:bench_samples], L.FS, L.FB, tone_hz)
    figures = {"sndr_db": whole["sndr_db"], "sndr_bench_record_db": short["sndr_db"],
               "noise_dbfs": 20 * np.log10(whole["noise_rms"] / 2 / np.sqrt(0.5)),
               "code": code, "int1_peak_mv": 1e3 * modulator.peak1, "int2_peak_mv": 1e3 * modulator.peak2 * volts_per_unit}
    return levels, figures, whole, dict(g=gain, rho=rho, tone_hz=tone_hz, clocks=clocks, bench_samples=bench_samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/run", help="folder of the spectrum plot")
    parser.add_argument("--design", default=str(design.ROOT / "design" / "loop_design.json"), help="the loop design file")
    parser.add_argument("--code", type=int, default=None, help="capacitor code (default: the typical calibrated one)")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="analysed clocks (Blackman-Harris SNDR)")
    parser.add_argument("--bench-samples", type=int, default=BENCH_SAMPLES, help="clocks of the short-record estimate")
    args = parser.parse_args(argv)
    levels, figures, whole, setting = run(args.design, args.code, args.clocks, args.bench_samples)
    print(f"behavioural loop model (design/loop.py, no transistors): {CORNER}, code {figures['code']}, "
          f"integrator gain {setting['g']:.3f} of the nominal's, -3 dBFS at {setting['tone_hz']:.0f} Hz, test DACs and dither idle; "
          f"{SETTLE} clocks from reset, then {setting['clocks']} analysed")
    for key in ("sndr_db", "sndr_bench_record_db", "noise_dbfs", "int1_peak_mv", "int2_peak_mv"):
        print(f"{key} = {figures[key]:.3f}")
    print(f"code = {figures['code']}")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "spectrum_behavioural.png"
    from ctsd import bitstream

    source = f"behavioural model, {CORNER}, code {figures['code']}"
    bitstream.plot(levels, "blackman-harris", whole, str(path), source, "fft")  # the raw spectrum, Blackman-Harris
    print(f"spectrum: {path} (behavioural)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
