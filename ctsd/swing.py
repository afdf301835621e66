"""Output swing and common mode of the loop's integrators, from a loop bench's record.

A loop bench saves each integrator's two outputs, p and n, on the uniform grid of its record
(ngspice's linearize and wrdata with wr_singlescale and wr_vecnames: a line of names, time first,
then one row a sample; read with ctsd.digital.read). For each pair, over the samples after the first
SKIP recorded clocks (the clocks counted from the record's first sample, TS each):

- peak: the largest |p - n|, the differential swing that sets the OTA's headroom;
- common mode: the least and the largest (p + n) / 2, which the CMFB should hold near VCM.

python3 -m ctsd.swing FILE --period TS --skip CLOCKS --pair NAME=P,N [--pair ...] prints, for each
pair, `NAME_peak_mv`, `NAME_cm_min_mv` and `NAME_cm_max_mv` (mV), then `samples` (the samples
judged) and `clocks` (the whole clocks among them), as `name = number` lines. For example
`--pair int1=v(xdut.o1p),v(xdut.o1n) --pair int2=v(xdut.o2p),v(xdut.o2n)`. A missing column, a
grid that is not uniform, a garbled line or fewer than MIN_CLOCKS clocks after SKIP fail.
"""

import argparse
import math
import re
import sys

import numpy as np

from ctsd import digital

MIN_CLOCKS = 16  # clocks judged at least: one period of the test sequence
NAME = re.compile(r"[a-z][a-z0-9_]*$")


def parse_pair(text):
    """'NAME=P,N' -> (NAME, P, N); raises on a bad syntax."""
    name, equals, nodes = str(text).partition("=")
    p, comma, n = nodes.partition(",")
    name, p, n = name.strip(), p.strip(), n.strip()
    if not (equals and comma and p and n) or "," in n:
        raise ValueError(f"pair {text!r}: expected NAME=P,N, e.g. int1=v(xdut.o1p),v(xdut.o1n)")
    if not NAME.match(name):
        raise ValueError(f"pair {text!r}: the name {name!r} must be lower-case letters, digits and _, a letter first")
    if p.lower() == n.lower():
        raise ValueError(f"pair {text!r}: P and N are the same column")
    return name, p, n


def swing(names, rows, period, skip, pairs):
    """{NAME_peak_mv, NAME_cm_min_mv, NAME_cm_max_mv for each pair, samples, clocks}.

    names: the record's names, time first (matched case-insensitively); rows: one row a sample, volts;
    period: the clock period TS (s); skip: the clocks left out from the record's first sample; pairs:
    (NAME, P, N) tuples or 'NAME=P,N' strings. Raises on a missing column, a bad grid or too few
    samples after skip.
    """
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the period TS must be positive, not {period}")
    if isinstance(skip, (bool, np.bool_)) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"the clocks to skip must be a whole number, 0 or more, not {skip!r}")
    pairs = [parse_pair(p) if isinstance(p, str) else tuple(p) for p in pairs]
    if not pairs:
        raise ValueError("no pairs: name at least one --pair NAME=P,N (nothing judged is no figure)")
    twice = digital.repeated([name for name, _, _ in pairs])
    if twice:
        raise ValueError(f"pair names given twice: {', '.join(twice)}")
    lowered = [str(name).lower() for name in names]
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(lowered) or not lowered or lowered[0] != "time":
        raise ValueError(f"need names with time first and rows of as many columns, not {len(lowered)} names "
                         f"and rows of shape {rows.shape}")
    missing = [node for _, p, n in pairs for node in (p, n) if node.lower() not in lowered]
    if missing:
        known = ", ".join(names[:10]) + (", ..." if len(names) > 10 else "")
        raise ValueError(f"column(s) {', '.join(missing)} not in the record (it has: {known})")

    t = rows[:, 0]
    step = digital.grid_step(t, period)
    kept = t >= t[0] + skip * period - step / 2  # the samples of the clocks after the first `skip`
    samples = int(np.count_nonzero(kept))
    clocks = int(math.floor(samples * step / period + 1e-6))
    if clocks < MIN_CLOCKS:
        raise ValueError(f"skip {skip} leaves {samples} samples ({clocks} whole clocks of {period:.6e} s) of the "
                         f"record's {t.size}: at least {MIN_CLOCKS} clocks are needed")
    out = {}
    for name, p, n in pairs:
        vp, vn = rows[kept, lowered.index(p.lower())], rows[kept, lowered.index(n.lower())]
        cm = (vp + vn) / 2
        out[f"{name}_peak_mv"] = 1e3 * float(np.max(np.abs(vp - vn)))
        out[f"{name}_cm_min_mv"] = 1e3 * float(np.min(cm))
        out[f"{name}_cm_max_mv"] = 1e3 * float(np.max(cm))
    out["samples"], out["clocks"] = samples, clocks
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrators' peak differential output and output common mode")
    parser.add_argument("file", help="wrdata record (wr_singlescale, wr_vecnames) on a uniform grid")
    parser.add_argument("--period", type=float, required=True, help="the clock period TS in seconds")
    parser.add_argument("--skip", type=int, required=True, help="recorded clocks left out at the start")
    parser.add_argument("--pair", action="append", default=[], metavar="NAME=P,N",
                        help="an integrator's outputs, e.g. int1=v(xdut.o1p),v(xdut.o1n)")
    args = parser.parse_args(argv)
    pairs = [parse_pair(text) for text in args.pair]
    names, rows = digital.read(args.file)
    for key, value in swing(names, rows, args.period, args.skip, pairs).items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
