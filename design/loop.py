"""Loop design of the second-order CT sigma-delta modulator (behavioural, numpy and scipy).

The loop, in units of the clock period Ts = 1/fs and of the full scale (VREFP - VREFN = 1 V, so the
quantizer levels v/2 are -1, -0.5, 0, 0.5, 1):

    dx1/dt = a1 g (u - vd) - k1 a1 g w1d            first integrator (Rin, DAC1, DACk1 into C1)
    dx2/dt = c2 g x1 - a2 g vd                      second integrator (R2, DAC2 into C2)
    y      = x2 + d2 x1 - a3 vd + k2 w2d + kd r     passive summer: quantizer input
    v(n)   = Q5(y(n))                               thresholds at -0.75, -0.25, 0.25, 0.75

vd is v delayed by Ts/2, held for one period (the main DACs and the ELD elements switch on the
falling clock edge), w1d is w1 delayed by one clock (DACk1), w2d and the dither r are delayed by Ts/2
(DACk2 and the dither elements switch with the main DACs). g is the common gain of both integrators:
1 / (RC factor of the corner x C(code)/C(code_nom)), with C(code) = Cnom (0.66 + 0.0115 code).

Sampled, the main loop is L(z) = A I2(z) + B I1(z) + a3 z^-1 with A = a1 c2, B = a2 + a1 d2 and
    I1(z) = 0.5 z^-1 + z^-2 / (1 - z^-1),   I2(z) = 0.125 z^-1 + z^-2 / (1 - z^-1)^2
(one and two integrations of an NRZ pulse on [0.5, 1.5]); so a target NTF(z) = (1 - z^-1)^2 / D(z)
with D(z) = 1 + p1 z^-1 + p2 z^-2 gives (n1 = p1 + 2, n2 = p2 - 1):
    B = n1,  A = n1 + n2,  a3 = n1 - A/8 - B/2.
"""

import math

import numpy as np
from scipy import signal

FS = 2.56e6
TS = 1 / FS
OSR = 64
FB = FS / (2 * OSR)
LEVELS = 5
CODE_STEP = 0.0115
CODE_BASE = 0.66


def cap_factor(code):
    """C(code) / Cnom."""
    if not 0 <= code <= 63 or int(code) != code:
        raise ValueError(f"code must be an integer 0..63, not {code!r}")
    return CODE_BASE + CODE_STEP * code


def ntf_denominator(h_inf):
    """D(z) = 1 + p1 z^-1 + p2 z^-2 of a maximally flat NTF (1 - z^-1)^2 / D(z) with |NTF(-1)| = h_inf."""
    if not 1.0 < h_inf < 4.0:
        raise ValueError(f"h_inf must lie between 1 and 4 for a second-order NTF, not {h_inf!r}")
    low, high = 1e-4, 0.9999
    for _ in range(80):
        cut = (low + high) / 2
        _, den = signal.butter(2, cut, "high")
        if 4 / abs(den[0] - den[1] + den[2]) > h_inf:
            high = cut
        else:
            low = cut
    _, den = signal.butter(2, (low + high) / 2, "high")
    return den / den[0]


def ct_coefficients(h_inf):
    """(A, B, a3) of the CT loop whose sampled NTF is (1 - z^-1)^2 / D(z)."""
    den = ntf_denominator(h_inf)
    n1, n2 = den[1] + 2, den[2] - 1
    big_a, big_b = n1 + n2, n1
    return big_a, big_b, n1 - big_a / 8 - big_b / 2


def quantize(y):
    """Five-level mid-tread quantizer: v/2 in {-1, -0.5, 0, 0.5, 1}."""
    return min(2.0, max(-2.0, math.floor(2 * y + 0.5))) / 2


class Loop:
    """Behavioural loop with exact state updates for the piecewise-constant DAC pulses.

    coefficients: a1, c2, a2, d2, a3 (at g = 1), k1, k2, kd; offsets: the four comparator thresholds'
    offsets in y units.
    """

    def __init__(self, a1, c2, a2, d2, a3, k1=0.0, k2=0.0, kd=0.0, thresholds=(-0.75, -0.25, 0.25, 0.75)):
        self.a1, self.c2, self.a2, self.d2, self.a3 = a1, c2, a2, d2, a3
        self.k1, self.k2, self.kd = k1, k2, kd
        self.thresholds = tuple(sorted(thresholds))

    def q(self, y):
        return (sum(y > t for t in self.thresholds) - 2) / 2

    def reset(self):
        """Integrators discharged, DACs at zero: the state after RST_N."""
        self.x1 = self.x2 = 0.0
        self.vprev = self.w1prev = self.w2prev = self.rprev = 0.0
        self.peak1 = self.peak2 = 0.0

    def run(self, u, g=1.0, w1=None, w2=None, dither=None, sub=8):
        """Run len(u)/sub clocks from the present state and return v (v/2 units) of each clock.

        u: input in full-scale units, sub points a clock. w1, w2: the test DACs' values of each clock
        (w1(n) drives DACk1 on [n+1, n+2], w2(n) DACk2 on [n+0.5, n+1.5]), or None for idle. dither: +-1
        of each clock on [n+0.5, n+1.5], or None. Peaks of |x1| and |x2| accumulate in peak1, peak2.
        """
        if not hasattr(self, "x1"):
            self.reset()
        u = np.asarray(u, float).reshape(-1, sub)
        n_clocks = u.shape[0]
        a1, c2, a2 = self.a1 * g, self.c2 * g, self.a2 * g
        # The input's contribution to (x1, x2) over one clock, exact for a staircase of sub steps.
        h = 1.0 / sub
        left = np.arange(sub)[::-1]
        ux1 = u @ (a1 * h * np.ones(sub))
        ux2 = u @ (c2 * a1 * (h * h / 2 + h * h * left))
        zero = np.zeros(n_clocks)
        w1 = zero if w1 is None else np.asarray(w1, float)
        w2 = zero if w2 is None else np.asarray(w2, float)
        dither = zero if dither is None else np.asarray(dither, float)
        x1, x2, vprev, w1prev, w2prev, rprev = self.x1, self.x2, self.vprev, self.w1prev, self.w2prev, self.rprev
        peak1, peak2 = self.peak1, self.peak2
        k1a1, k2, kd, d2, a3 = self.k1 * a1, self.k2, self.kd, self.d2, self.a3
        t0, t1, t2, t3 = self.thresholds
        out = np.empty(n_clocks)
        for n in range(n_clocks):
            y = x2 + d2 * x1 - a3 * vprev + k2 * w2prev + kd * rprev
            v = (int(y > t0) + int(y > t1) + int(y > t2) + int(y > t3) - 2) / 2
            out[n] = v
            # First half clock: the DACs hold v(n-1); second half: v(n). DACk1 holds w1(n-1) all clock.
            s1a = -a1 * vprev - k1a1 * w1prev
            s1b = -a1 * v - k1a1 * w1prev
            x2 += c2 * (x1 + s1a * 0.25) * 0.5 - a2 * vprev * 0.5
            x1 += s1a * 0.5
            x2 += c2 * (x1 + s1b * 0.25) * 0.5 - a2 * v * 0.5
            x1 += s1b * 0.5 + ux1[n]
            x2 += ux2[n]
            peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
            vprev, w1prev, w2prev, rprev = v, w1[n], w2[n], dither[n]
        self.x1, self.x2, self.vprev, self.w1prev, self.w2prev, self.rprev = x1, x2, vprev, w1prev, w2prev, rprev
        self.peak1, self.peak2 = peak1, peak2
        return out


def tone(n_clocks, amplitude, cycles, sub=8):
    """A sine of amplitude (full-scale units) with a whole number of cycles in n_clocks, sub points a clock."""
    t = (np.arange(n_clocks * sub) + 0.5) / sub
    return amplitude * np.sin(2 * np.pi * cycles * t / n_clocks)


def period16(n_clocks):
    """The test sequence w(n): 8 x +1 then 8 x -1."""
    return np.where((np.arange(n_clocks) % 16) < 8, 1.0, -1.0)


def in_band_noise(v, bandwidth_bins_from=3):
    """In-band error power of v (all but the tone), from ctsd.spectrum, in full-scale units squared."""
    from ctsd import spectrum

    result = spectrum.sndr(v, 1.0, 1.0 / (2 * OSR))
    return result["noise_rms"] ** 2, result["sndr_db"]


def sweep_gain(loop, gains, n_clocks=2 ** 14, amplitude_dbfs=-3.0, settle=512):
    """SNDR and peak states against the common integrator gain g (test DACs idle)."""
    cycles = int(round(FB / 3 / FS * n_clocks)) | 1
    u = tone(n_clocks + settle, 10 ** (amplitude_dbfs / 20), cycles * (n_clocks + settle) / n_clocks)
    rows = []
    for g in gains:
        loop.reset()
        v = loop.run(u, g)
        noise, sndr = in_band_noise(v[settle:])
        rows.append((g, sndr, noise, loop.peak1, loop.peak2))
    return rows


def lfsr_bits(n_clocks, seed=0xACE1):
    """+-1 from the logic's 16-bit LFSR x^16 + x^14 + x^13 + x^11 + 1 (period 65,535): bit 0 each clock."""
    state, out = seed & 0xFFFF or 1, np.empty(n_clocks)
    for n in range(n_clocks):
        out[n] = 1.0 if state & 1 else -1.0
        feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | feedback) & 0xFFFF
    return out


def test_sequences(n_clocks):
    """w1(n) = (w(n) - 2 w(n-1) + w(n-2))/2 for DACk1 and w2(n) = (w(n-1) + w(n-2))/2 for DACk2."""
    w = period16(n_clocks + 2)
    w1 = (w[2:] - 2 * w[1:-1] + w[:-2]) / 2
    w2 = (w[1:-1] + w[:-2]) / 2
    return w1, w2


class Calibration:
    """The calibration controller's rules (the same as rtl/cal_ctrl.sv), driving a Loop.

    acc += sign * FRAC * v(n) * w2(n - D) - bias over a window (v in LSB units -2..2).

    Walk: windows of 64 (FAST, cal_fast only), 256 (COARSE) and 4096 (FINE) clocks. At the end of
    each, acc > T steps the code up (more capacitance, less gain), acc < -T down, else it holds,
    with T = t0 sqrt(N). The step is 1 code, or 2, 4 or 8 for |acc| above 4 T, 8 T or 16 T: |acc|
    grows by about 0.5 to 1.4 T per code of error in a 4096-clock window (sqrt(N / 4096) times
    that in the others), so a long step never passes the target. A step past a rail stops there.
    A phase keeps its own direction, that of its first step, and ends on a step against it (the
    reversal step is taken), on two holds in a row, or on a step blocked at a rail; then the next
    phase. A window that follows a step first lets the loop settle for `skip` clocks, not
    correlated, then correlates its N clocks (whole periods of the test sequence).

    Estimate: after FINE, n_est clocks at the code c; the sign of acc picks c2 = c + 1 (acc >= 0)
    or c - 1 (a step blocked at a rail freezes there, saturated). Then, after `skip` clocks, n_est
    clocks at c2 add to the same acc, which is then the correlation at the midpoint of c and c2:
    c2 is kept if acc still has the sign of that step, else c; the code freezes.

    Budget: from the release of rst_n (with the reset synchroniser's two clocks) to the freeze
    takes at most `budget` clocks: a walking window starts only while the longest walking window
    and the estimate still fit; otherwise the estimate starts at once.
    """

    def __init__(self, d=2, bias=0, t0=512, sign=1, settle=512, skip=8, cal_fast=False, frac=1024,
                 wdiv4=0, seed=0xACE1, n_est=16384, budget=65535):
        self.d, self.bias, self.t0, self.sign, self.frac = d, bias, t0, sign, frac
        self.settle, self.skip, self.cal_fast = settle, skip, cal_fast
        self.wdiv4, self.seed = wdiv4, seed  # test builds' window division; the dither LFSR's seed
        div = 4 ** wdiv4
        self.walk = ([64 // div] if cal_fast else []) + [256 // div, 4096 // div]
        self.n_est = n_est // div
        # Clocks after the synchroniser by which a walking window must have started (WALK_LAST).
        self.walk_last = (budget >> (2 * wdiv4)) - 2 - 2 * (skip + self.n_est) - (skip + 4096 // div)

    def run(self, loop, rho, u_of, max_clocks=70000, dither=True, start_code=63, trace=None, until=None):
        """Calibrate at RC factor rho; u_of(n0, n) gives the input for clocks n0..n0+n-1.

        Returns (code, clocks, saturated, codes visited). trace, a list, gets (clock, N, acc, code)
        at the end of each window. until: stop before a window that would end past that clock (a
        short run, not frozen)."""
        loop.reset()
        code, clock = start_code, 0
        w1, w2 = test_sequences(max_clocks + 16)
        r = lfsr_bits(max_clocks + 16, self.seed) if dither else np.zeros(max_clocks + 16)
        visited = [code]

        def clocks(n):
            nonlocal clock
            sl = slice(clock, clock + n)
            v = loop.run(u_of(clock, n), 1.0 / (rho * cap_factor(code)), w1[sl], w2[sl], r[sl])
            clock += n
            return v

        def window(n, skip):
            """skip clocks of settling, then n correlated clocks: the window's acc."""
            clocks(skip)
            v = clocks(n)
            return np.sum(self.sign * self.frac * (2 * v) * w2[clock - n - self.d:clock - self.d] - self.bias)

        def note(n, acc):
            visited.append(code)
            if trace is not None:
                trace.append((clock, n, acc, code))

        clocks(2 + self.settle)  # the reset synchroniser's two clocks, then SETTLE
        skip = 0
        for n in self.walk:
            in_row, direction = 0, 0
            while clock - 2 <= self.walk_last:
                if until is not None and clock + skip + n > until:
                    return code, clock, False, visited
                acc = window(n, skip)
                size = next((k for k, m in ((8, 16), (4, 8), (2, 4), (1, 1)) if abs(acc) > m * self.t0 * math.sqrt(n)), 0)
                step = min(63, max(0, code + int(np.sign(acc)) * size)) - code
                code += step
                note(n, acc)
                step, skip = int(np.sign(step)), self.skip if step else 0
                in_row = 0 if step else in_row + 1
                if step and direction and step != direction:
                    break  # a reversal, its step taken
                direction = direction or step
                if (size and not step) or in_row == 2:
                    break  # a step blocked at a rail, or two holds in a row
        if until is not None and clock + skip + self.n_est > until:
            return code, clock, False, visited
        acc = window(self.n_est, skip)
        second = 1 if acc >= 0 else -1
        note(self.n_est, acc)
        if not 0 <= code + second <= 63:
            return code, clock, True, visited
        code += second
        acc += window(self.n_est, self.skip)
        if (acc >= 0) != (second > 0):
            code -= second
        note(self.n_est, acc)
        if clock > max_clocks:
            raise RuntimeError(f"calibration ran {clock} clocks, past {max_clocks}")
        return code, clock, False, visited


def parabola_minimum(xs, ys, around, half_width):
    """The x of the least y of a parabola fitted to the points with |x - around| <= half_width."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    keep = np.abs(xs - around) <= half_width + 1e-9
    if keep.sum() < 3:
        raise ValueError("fewer than three points to fit a parabola")
    c2, c1, _ = np.polyfit(xs[keep], ys[keep], 2)
    if c2 <= 0:
        return float(xs[keep][np.argmin(ys[keep])])
    return float(np.clip(-c1 / (2 * c2), xs[keep].min(), xs[keep].max()))
