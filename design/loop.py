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


# The delayed loop's lags (first-order, each path's first moment) and edge delays, in units of Ts:
#   in, ru1, rk1     Rin, Ru1 and Rk1's distributed RC: current into int1's summing node
#   ota1             int1's output behind its ideal integral (the OTA's finite bandwidth)
#   r2, ru2, ota2    R2 and Ru2's distributed RC into int2; int2's OTA
#   rs1, re, rsk, rsd  the summer's d2, ELD, DACk2 and dither resistors' distributed RC
#   sum              the summer node and the comparators' hold capacitors
#   dac              the main DACs', the ELD's, DACk2's and the dither's edges after Ts/2 (retime)
#   k1               DACk1's edge after the clock edge one clock on (CLKD and its latch)
LAG_NAMES = ("in", "ru1", "rk1", "ota1", "r2", "ru2", "ota2", "rs1", "re", "rsk", "rsd", "sum")
EDGE_NAMES = ("dac", "k1")
_TAU_MIN = 1e-6  # a lag of zero, as a time constant the exact discretisation still takes


class DelayedLoop:
    """The loop of Loop with every delay of the circuit: a linear state space, discretised exactly.

    States (x1, x2 and the summer in the units of Loop):
        i_u' = (u - i_u)/t_in      i_d1' = (vd - i_d1)/t_ru1      i_k1' = (w1d - i_k1)/t_rk1
        x1'  = a1 g (i_u - i_d1 - k1 i_k1)                       x1o' = (x1 - x1o)/t_ota1
        i_r2' = (x1o - i_r2)/t_r2  i_d2' = (vd - i_d2)/t_ru2
        x2'  = c2 g i_r2 - a2 g i_d2                              x2o' = (x2 - x2o)/t_ota2
        b_d2' = (x1o - b_d2)/t_rs1   b_e' = (vd - b_e)/t_re   b_k' = (w2d - b_k)/t_rsk   b_r' = (r - b_r)/t_rsd
        ys'  = (x2o + d2 b_d2 - a3 b_e + k2 b_k + kd b_r - ys)/t_sum
    v(n) = Q5(ys(n)). vd, w2d and r switch at (n + 1/2 + dac) Ts, w1d at (n + 1 + k1) Ts. With every
    lag and edge delay zero it is Loop. Between edges the inputs are constant and the tone a
    staircase of sub steps a clock, so each clock is x(n+1) = Phi x(n) + G e(n) + M u(n) exactly.
    """

    N_STATES = 14

    def __init__(self, a1, c2, a2, d2, a3, k1=0.0, k2=0.0, kd=0.0, lags=None, edges=None,
                 thresholds=(-0.75, -0.25, 0.25, 0.75)):
        self.a1, self.c2, self.a2, self.d2, self.a3 = a1, c2, a2, d2, a3
        self.k1, self.k2, self.kd = k1, k2, kd
        self.lags = {name: 0.0 for name in LAG_NAMES}
        self.edges = {name: 0.0 for name in EDGE_NAMES}
        for given, known, what in ((lags or {}, self.lags, "lag"), (edges or {}, self.edges, "edge delay")):
            for name, value in given.items():
                if name not in known:
                    raise ValueError(f"unknown {what} {name!r} (known: {', '.join(known)})")
                if not 0 <= value < 0.45:
                    raise ValueError(f"{what} {name} = {value!r} Ts: must lie in [0, 0.45)")
                known[name] = float(value)
        if self.edges["k1"] >= 0.5 + self.edges["dac"]:
            raise ValueError("DACk1's edge must come before the main DACs' edge")
        self.thresholds = tuple(sorted(thresholds))
        self._cache = {}

    def _continuous(self, g):
        t = {k: max(v, _TAU_MIN) for k, v in self.lags.items()}
        a = np.zeros((14, 14))
        b = np.zeros((14, 5))  # inputs: u, vd, w1d, w2d, r
        iu, id1, ik1, x1, x1o, ir2, id2, x2, x2o, bd2, be, bk, br, ys = range(14)

        def lag(state, source, tau, inp=None):
            a[state, state] = -1 / tau
            if inp is None:
                a[state, source] += 1 / tau
            else:
                b[state, inp] += 1 / tau

        lag(iu, None, t["in"], 0)
        lag(id1, None, t["ru1"], 1)
        lag(ik1, None, t["rk1"], 2)
        a[x1, iu], a[x1, id1], a[x1, ik1] = self.a1 * g, -self.a1 * g, -self.k1 * self.a1 * g
        lag(x1o, x1, t["ota1"])
        lag(ir2, x1o, t["r2"])
        lag(id2, None, t["ru2"], 1)
        a[x2, ir2], a[x2, id2] = self.c2 * g, -self.a2 * g
        lag(x2o, x2, t["ota2"])
        lag(bd2, x1o, t["rs1"])
        lag(be, None, t["re"], 1)
        lag(bk, None, t["rsk"], 3)
        lag(br, None, t["rsd"], 4)
        ts = t["sum"]
        a[ys, ys] = -1 / ts
        for src, w in ((x2o, 1.0), (bd2, self.d2), (be, -self.a3), (bk, self.k2), (br, self.kd)):
            a[ys, src] += w / ts
        return a, b

    @staticmethod
    def _step(a, b, h):
        """(Phi, Gamma) of x' = a x + b e over h with e constant (the augmented exponential)."""
        from scipy.linalg import expm

        n, m = b.shape
        big = np.zeros((n + m, n + m))
        big[:n, :n], big[:n, n:] = a * h, b * h
        e = expm(big)
        return e[:n, :n], e[:n, n:]

    def _matrices(self, g, sub):
        key = (round(g, 12), sub)
        if key in self._cache:
            return self._cache[key]
        a, b = self._continuous(g)
        tk, td = self.edges["k1"], 0.5 + self.edges["dac"]
        p1, g1 = self._step(a, b, tk) if tk > 0 else (np.eye(14), np.zeros((14, 5)))
        p2, g2 = self._step(a, b, td - tk)
        p3, g3 = self._step(a, b, 1 - td)
        phi = p3 @ p2 @ p1
        s1, s2 = p3 @ p2 @ g1, p3 @ g2
        # e(n) = [v(n-1), v(n), w1(n-2), w1(n-1), w2(n-1), w2(n), r(n-1), r(n)]
        gm = np.column_stack([
            s1[:, 1] + s2[:, 1], g3[:, 1],
            s1[:, 2], s2[:, 2] + g3[:, 2],
            s1[:, 3] + s2[:, 3], g3[:, 3],
            s1[:, 4] + s2[:, 4], g3[:, 4],
        ])
        # the tone's sub steps: step k holds over [k/sub, (k+1)/sub)
        ph, gh = self._step(a, b[:, :1], 1.0 / sub)
        mu = np.empty((14, sub))
        acc = gh[:, 0]
        for k in range(sub - 1, -1, -1):
            mu[:, k] = acc
            acc = ph @ acc
        self._cache[key] = (phi, gm, mu)
        return self._cache[key]

    def q(self, y):
        return (sum(y > t for t in self.thresholds) - 2) / 2

    def pulse_response(self, clocks=24, g=1.0):
        """ys(n), n = 0..clocks-1, of the open loop after one DAC pulse v(0) = 1 (no input, test DACs
        idle): the sampled loop response that design/design.py fits."""
        phi, gm, _ = self._matrices(g, 8)
        x, y = np.zeros(self.N_STATES), np.empty(clocks)
        for n in range(clocks):
            y[n] = x[13]
            # e(n) = [v(n-1), v(n), ...]: v(0) = 1 enters in clock 0 and is the previous one in clock 1
            x = phi @ x + gm[:, 0] * (n == 1) + gm[:, 1] * (n == 0)
        return y

    def reset(self):
        """Integrators discharged, DACs at zero: the state after RST_N."""
        self.x = np.zeros(14)
        self.vprev = self.w1prev = self.w1prev2 = self.w2prev = self.rprev = 0.0
        self.peak1 = self.peak2 = 0.0

    def run(self, u, g=1.0, w1=None, w2=None, dither=None, sub=8):
        """As Loop.run: v (v/2 units) of each clock; peaks of |x1| and |x2| (the OTAs' outputs)."""
        if not hasattr(self, "x"):
            self.reset()
        u = np.asarray(u, float).reshape(-1, sub)
        n_clocks = u.shape[0]
        phi, gm, mu = self._matrices(g, sub)
        bu = u @ mu.T
        zero = np.zeros(n_clocks)
        w1 = zero if w1 is None else np.asarray(w1, float)
        w2 = zero if w2 is None else np.asarray(w2, float)
        dither = zero if dither is None else np.asarray(dither, float)
        x = self.x.copy()
        vprev, w1p, w1p2, w2p, rp = self.vprev, self.w1prev, self.w1prev2, self.w2prev, self.rprev
        peak1, peak2 = self.peak1, self.peak2
        t0, t1, t2, t3 = self.thresholds
        out = np.empty(n_clocks)
        e = np.empty(8)
        for n in range(n_clocks):
            y = x[13]
            v = (int(y > t0) + int(y > t1) + int(y > t2) + int(y > t3) - 2) / 2
            out[n] = v
            e[0], e[1], e[2], e[3], e[4], e[5], e[6], e[7] = vprev, v, w1p2, w1p, w2p, w2[n], rp, dither[n]
            x = phi @ x + gm @ e + bu[n]
            peak1, peak2 = max(peak1, abs(x[4])), max(peak2, abs(x[8]))
            vprev, w1p2, w1p, w2p, rp = v, w1p, w1[n], w2[n], dither[n]
        self.x = x
        self.vprev, self.w1prev, self.w1prev2, self.w2prev, self.rprev = vprev, w1p, w1p2, w2p, rp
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
