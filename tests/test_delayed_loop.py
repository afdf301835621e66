"""The delayed loop model (design/loop.py DelayedLoop), the resistor model (design/resistors.py) and
the lag measurement (ctsd/delays.py): known answers, and bad input that must fail."""

import numpy as np
import pytest

from ctsd import delays
from design import design as D
from design import loop as L
from design import resistors as R

TS = L.TS


def test_zero_lags_give_the_undelayed_loop_bit_for_bit():
    base = D.base_loop(1.3)
    n = 2048
    u = L.tone(n, 10 ** (-3 / 20), 11)
    w1, w2 = L.test_sequences(n)
    r = L.lfsr_bits(n)
    delayed = L.DelayedLoop(base.a1, base.c2, base.a2, base.d2, base.a3, base.k1, base.k2, base.kd)
    base.reset()
    delayed.reset()
    assert np.array_equal(base.run(u, 1.0, w1, w2, r), delayed.run(u, 1.0, w1, w2, r))


def test_a_dac_lag_delays_the_first_integrator_by_its_time_constant():
    """Open loop: one DAC pulse; x1 settles to the ideal step, late by the lag (first moment)."""
    base = D.base_loop(1.0)
    tau = 0.1
    for lag, edge in ((0.0, 0.0), (tau, 0.0), (0.0, 0.05)):
        loop = L.DelayedLoop(base.a1, base.c2, base.a2, base.d2, base.a3, lags={"ru1": lag}, edges={"dac": edge})
        a, b = loop._continuous(1.0)
        # x1 after the pulse [0.5 + edge, 1.5 + edge] with the lag: a1 (1 - (lag + edge) ...) exactly
        # the ideal step a1; the area under the shortfall gives the lag plus the edge delay
        steps = 4000
        h = 4.0 / steps
        phi, gam = L.DelayedLoop._step(a, b, h)
        x = np.zeros(14)
        x1 = []
        for k in range(steps):
            t = k * h
            vd = 1.0 if 0.5 + edge <= t < 1.5 + edge else 0.0
            x = phi @ x + gam @ np.array([0.0, vd, 0.0, 0.0, 0.0])
            x1.append(-x[3] / base.a1)
        x1 = np.array(x1)
        t = (np.arange(steps) + 1) * h
        ideal = np.clip(t - 0.5, 0.0, 1.0)
        assert x1[-1] == pytest.approx(1.0, rel=1e-6)
        assert np.trapezoid(ideal - x1, t) == pytest.approx(lag + edge, abs=2e-3)


@pytest.mark.parametrize("bad", [{"ota1": -0.01}, {"ota1": 0.5}, {"nokit": 0.1}])
def test_bad_lags_fail(bad):
    with pytest.raises(ValueError):
        L.DelayedLoop(0.3, 3.0, 1.6, 0.2, 0.6, lags=bad)


def test_resistor_model_matches_the_kits_figures_and_inverts():
    # the cells' earlier one-piece values, which ngspice gave at tt (cells' comments)
    assert R.resistance(0.35, 49.29) == pytest.approx(50.0e3, rel=2e-3)
    assert R.resistance(2, 615) == pytest.approx(100.0e3, rel=2e-3)
    for w, r in ((0.35, 1.2e6), (2, 4e5)):
        for pieces in (1, 4):
            assert R.resistance(w, R.length_for(r, w, pieces), pieces) == pytest.approx(r, rel=1e-9)
    # the ladder's lag: (N^2 - 1)/N^2 of the line's R C / 6
    assert R.ladder_lag(1e6, 0.35, 1000, 4) == pytest.approx(R.distributed_lag(1e6, 0.35, 1000) * 15 / 16)
    with pytest.raises(ValueError):
        R.weff(0.2)
    with pytest.raises(ValueError):
        R.length_for(100.0, 0.35)


def first_order_record(tau_int, tau_sum, period=TS):
    """A record of the bench's columns on a 0.5 ns grid: first-order lags of known time constants."""
    dt = 0.5e-9
    t = np.arange(0, 80 * period, dt)
    cols = {"time": t}

    def pulse(slot):
        return ((t >= (slot + 0.5) * period) & (t < (slot + 1.5) * period)).astype(float)

    def lag(x, tau):
        y, out = 0.0, np.empty_like(x)
        a = dt / tau
        for i, v in enumerate(x):
            y += (v - y) * a
            out[i] = y
        return out

    p = {s: pulse(s) for s in (20, 30, 40, 50, 60, 70)}
    cols["v(inp0)"], cols["v(inn0)"] = 0.9 + 0.125 * p[20], 0.9 - 0.125 * p[20]
    cols["v(i2p0)"], cols["v(i2n0)"] = 0.9 + 0.125 * p[50], 0.9 - 0.125 * p[50]
    cols["v(d0_1)"], cols["v(k1b_1)"] = 1.8 * (1 - p[30]), 1.8 * p[40]
    cols["v(d0_2)"], cols["v(d0_q)"] = 1.8 * (1 - p[60]), 1.8 * (1 - p[70])
    drive1 = 0.3 * p[20] + 0.5 * p[30] - 0.8 * p[40]
    o1 = np.cumsum(lag(drive1, tau_int)) * dt / period + 1e-3 * np.sin(2 * np.pi * t / period)  # ripple
    o2 = np.cumsum(lag(0.4 * p[50] + 0.5 * p[60], tau_int)) * dt / period
    q = lag(0.7 * (o2 - o2[0]) + 0.1 * p[70], tau_sum)
    cols["v(o1p)"], cols["v(o1n)"] = 0.9 + o1 / 2, 0.9 - o1 / 2
    cols["v(o2p)"], cols["v(o2n)"] = 0.9 + o2 / 2, 0.9 - o2 / 2
    cols["v(xq.qp)"], cols["v(xq.qn)"] = 0.9 + q / 2, 0.9 - q / 2
    names = list(cols)
    return names, np.column_stack([cols[n] for n in names])


def test_lags_of_a_known_record():
    names, data = first_order_record(20e-9, 15e-9)
    got = delays.measure(names, data)
    for name in ("in", "dac1", "k1", "r2", "dac2"):
        assert got[name][0] == pytest.approx(20e-9, abs=1.5e-9), name  # the record's own Euler lag: ~1 ns
    assert got["x2"][0] == pytest.approx(15e-9, abs=1.5e-9)
    assert got["eld"][0] == pytest.approx(15e-9, abs=1.5e-9)


def test_a_record_without_a_column_or_pulse_fails(tmp_path):
    names, data = first_order_record(20e-9, 15e-9)
    with pytest.raises(ValueError, match="no column"):
        delays.measure([n if n != "v(d0_q)" else "v(other)" for n in names], data)
    flat = data.copy()
    flat[:, names.index("v(d0_2)")] = 1.8
    with pytest.raises(ValueError):
        delays.measure(names, flat)
    bad = tmp_path / "rec.txt"
    bad.write_text("time v(o1p)\n0 1\nx y\n")
    assert delays.main([str(bad)]) == 1
