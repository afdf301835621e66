"""The DAC sequence of the open-loop first-integrator bench (benches/int1_numerr.sp).

python3 -m design.int1_sequence CLOCKS OUT_FOLDER [--code 30] writes, in OUT_FOLDER:
    numerr_dac.spice   PWL sources of D3..D0 and DB3..DB0 (thermometer, D0 first), for the bench
    numerr_seq.txt     one row a clock n: n, v(n) (v/2 units), x1(n) of the behavioural loop

The sequence is v(n) of the behavioural loop (design/loop.py, the undelayed prototype of design/design.py at
the least-IBN gain, test DACs idle) at the given code at typical (g = 1 / C(code)/Cnom), driven by the
loop benches' tone: -3 dBFS at 3 fs / 1024 (7.5 kHz), sine phase 0 at t = 0. The bench's clock n
starts at t = n Ts; the integrator's reset opens at 41/8 Ts = 2.002 us (the loop benches release
RST_N at 2 us), so the behavioural loop starts from reset at clock RESET_CLOCK = 5 with the input's
first eighth of that clock left out. v(n) drives the DAC on [(n + 1/2) Ts, (n + 3/2) Ts], as the main
DAC switches on the clock's falling edge; before clock 5's falling edge the DAC holds level 0.

Level k = 2 v + 2 ones: Dj = 1 for j < k, DBj = not Dj. Bench pulses of 0.3 ns edges starting at
(n + 1/2) Ts, each through a kit buffer in the deck.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from design import loop as L

ROOT = Path(__file__).resolve().parent.parent
RESET_CLOCK = 5
RESET_EIGHTHS = 1  # eighths of clock RESET_CLOCK before the reset opens (5.125 Ts = 2.002 us)
SUB = 8
EDGE = 0.3e-9
AMPLITUDE = 10 ** (-3 / 20)
FIN = 3 * L.FS / 1024


def behavioural_sequence(clocks, code=30):
    """v(n) and x1(n) for bench clocks n = 0..clocks-1 (zero before RESET_CLOCK)."""
    from design.design import base_loop

    if clocks <= RESET_CLOCK + 1:
        raise ValueError(f"clocks must exceed {RESET_CLOCK + 1}, not {clocks!r}")
    design = json.loads((ROOT / "design" / "loop_design.json").read_text())
    loop = base_loop(design["prototype"]["g_least_ibn"])  # the undelayed prototype: the study's sequence
    loop.k1 = loop.k2 = loop.kd = 0.0  # test DACs idle
    loop.reset()
    n_run = clocks - RESET_CLOCK
    t = RESET_CLOCK + (np.arange(n_run * SUB) + 0.5) / SUB  # in clocks
    u = AMPLITUDE * np.sin(2 * np.pi * FIN * t * L.TS)
    u[:RESET_EIGHTHS] = 0.0
    v = np.zeros(clocks)
    x1 = np.zeros(clocks)
    g = 1.0 / L.cap_factor(code)
    for k in range(n_run):  # one clock at a time, to record x1 at each clock's start
        x1[RESET_CLOCK + k] = loop.x1
        v[RESET_CLOCK + k] = loop.run(u[k * SUB:(k + 1) * SUB], g)[0]
    return v, x1


def pwl_sources(v, vdd="{vdd}", ts=L.TS):
    """SPICE lines: a PWL source a thermometer line, switching only where its level changes."""
    level = np.rint(2 * np.asarray(v) + 2).astype(int)
    if np.any((level < 0) | (level > 4)):
        raise ValueError("v(n) must lie in {-1, -0.5, 0, 0.5, 1}")
    level = np.concatenate([[2], level])  # level 0 (v = 0) before the first update
    lines = []
    for j in (3, 2, 1, 0):
        for name, invert in (("d", False), ("db", True)):
            bit = (level > j) ^ invert
            points = [f"0 {vdd if bit[0] else 0}"]
            for n in range(1, len(bit)):
                if bit[n] != bit[n - 1]:
                    t0 = (n - 1 + 0.5) * ts
                    points.append(f"{t0:.12e} {vdd if bit[n - 1] else 0} {t0 + EDGE:.12e} {vdd if bit[n] else 0}")
            body = " ".join(points)
            lines.append(f"VP{name.upper()}{j} p{name}{j} 0 pwl({body})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("clocks", type=int, help="bench clocks to cover (the run's length)")
    parser.add_argument("out", type=Path, help="folder for numerr_dac.spice and numerr_seq.txt")
    parser.add_argument("--code", type=int, default=30)
    args = parser.parse_args(argv)
    v, x1 = behavioural_sequence(args.clocks, args.code)
    args.out.mkdir(parents=True, exist_ok=True)
    header = (f"* D3..D0, DB3..DB0 of the behavioural loop at code {args.code} (design/int1_sequence.py, "
              f"generated: do not edit), {args.clocks} clocks\n")
    (args.out / "numerr_dac.spice").write_text(header + "\n".join(pwl_sources(v)) + "\n")
    rows = "\n".join(f"{n} {v[n]:+.1f} {x1[n]:+.6f}" for n in range(args.clocks))
    (args.out / "numerr_seq.txt").write_text("# n v x1\n" + rows + "\n")
    print(f"{args.clocks} clocks: x1 peak {np.max(np.abs(x1)):.3f} full-scale units, "
          f"mean v {np.mean(v[RESET_CLOCK:]):+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
