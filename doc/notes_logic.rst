Calibration logic, clocking and retiming: design notes
======================================================

Blocks: ``rtl/cal_ctrl.sv`` (calibration controller), ``rtl/cal_ctrl_cosim.sv`` (its d_cosim
wrapper), ``cells/clkgen.spice``, ``cells/retime.spice``; checks: ``tests/rtl/cal_ctrl_tb.sv``
(Icarus), ``tests/cosim/smoke.sp`` (ngspice, d_cosim + transistors); ``Makefile`` targets
``rtl-test``, ``cosim``, ``cosim-smoke``, ``smoke``.

Figures below are schematic (kit cell netlists, estimated wire loads) and name the run that
made them. Scratch benches ran standalone with the kit's combined library and the sign-off
corner swaps (ss: res high, cap high, 1.7 V, -20 C; ff: res low, cap low, 1.9 V, 85 C).

cal_ctrl
--------

Timing convention. Everything moves on the rising edge of ``clk`` (LCLK). After edge n the
outputs carry ``k1 = enc(w1(n))``, ``k2 = enc(-w2(n))``; at edge n+1 the logic samples
``q = v(n)``, the comparator decision of edge n. ``q`` must therefore be the retime block's
falling-edge outputs D3..D0 (stable from n + 1/2 to n + 3/2), not the comparators' latches,
which change a few ns after the same rising edge that clocks the logic.

Choices beyond the brief:

- Reset: asynchronous assertion, release synchronised by two flops. Sample 0 of the test
  sequence is launched on the third rising edge after ``rst_n`` rises; the first window ends on
  edge ``SETTLE + 2 + N``. ``cal_fast`` is read when SETTLE ends (an asynchronous reset value
  cannot depend on an input).
- SKIP is counted inside the window: a window that follows a step accumulates N - SKIP clocks
  against the same threshold, so the calibration time stays that of the brief. Worst case at
  ``cal_fast = 0``: 2 + 512 + 64 x 256 + 11 x 4096 = 61,954 clocks (63 coarse steps, one
  blocked window at 0, the capped fine phase), < 65,536.
- A reversal is a step opposite to the last step taken; the last direction resets to "down",
  which is exact because the first step from 63 can only be down (a blocked step is a hold and
  does not set a direction).
- ``cal_sat`` = a step was blocked at a rail and no step has been taken since (so the code is at
  that rail), evaluated at the freeze.
- The direction of the correlation: positive ``acc`` steps the code up; positive ``BIAS_Q4``
  pushes ``acc`` down.
- ``acc`` width is derived from the parameters (20 bits at the defaults: 4096 x (32 + |BIAS|)
  and 64 x T0 both fit, signed).
- Dither: 16-bit LFSR x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1, period 65,535 (odd, so
  uncorrelated with the period-16 sequence), ``enc(+1)`` / ``enc(-1)`` from bit 0.
- ``WDIV4`` (default 0) is for test builds only: windows divided by 4^WDIV4 and thresholds by
  2^WDIV4, so T = T0 sqrt(N) holds. The smoke run uses WDIV4 = 1.

Synthesis check (yosys generic ``synth``, not the kit flow): 80 flops, 350 gates.

Bench (``make rtl-test``): 20 rigs, each a cal_ctrl with its own parameters and a synthetic
quantizer that reads w2 back from the DUT's own k2 output, ``v(m) = pol x sign(target - code)
x w2(m - PD)``, or a quiet quantizer (v = 0) for which ``acc = -BIAS_Q4`` per clock exactly.
It checks exact step edges and codes for: FAST -> COARSE -> FINE with reversal steps taken
(cal_fast 1 and 0), rails 63 and 0 with cal_sat, the 11-window cap, CORR_SIGN = -1, the
correlation delay D (a plant one clock off holds where the matched one steps), thresholds
at each window size both at |acc| = T (hold) and just above (step), up and down, SKIP only after
a step, cal_sat kept through a threshold hold and cleared by a step, the WDIV4 scaling, idle
outputs and a frozen code after the freeze, reset mid-run and after a freeze, the k1/k2
sequences sample by sample, dither balance, correlation and non-periodicity, and no unknown
output from reset on. Result: 424 passed, 0 failed, 12-18 s of Icarus (``make rtl-test``).

The bench was itself checked by mutation (scratch script, not committed): 32 single-line
changes of the RTL (threshold > vs >= both ways, D off by one either way, SKIP never or always,
cap 11 -> 12, hold/reversal phase rules, hold/reversal counts, cal_sat rules, rail blocking,
each threshold and the WDIV4 scaling, enc and sequence shifts, BIAS and CORR_SIGN signs, freeze
outputs, LFSR seed and period, cal_fast ignored, reset code, reset synchroniser): all 32 fail
the bench.

clkgen
------

Ports: ``VDD VSS CLKIN RST_N CAL_DONE CLK CLKB CLKD PHI1 PHI1B PHI2 PHI2B LCLK RST RSTB``.

- CLK = clkbuf_4, CLKB = clkinv_4 from one input clkbuf_1.
- CLKD: an RC ramp (res_high_po 0.35 x 88 um, MIM 10 x 10 um) from its own clkbuf_1 trips a
  dlygate4sd3_1, then 6 more dlygate4sd3_1 and a clkbuf_1.
- PHI2 = CLK.TAP, PHI1 = not(CLK + TAP), TAP = CLKD before its buffer, gated by RST_N resampled
  twice on the TAP falling edge; complements from the same nodes.
- LCLK = dlclkp_1(CLK, GATE = not CAL_DONE) + clkbuf_2. RST = inv_2(RST_N), RSTB = buf_2(RST_N).
- 210 transistors, one resistor, one MIM capacitor.

Scratch bench (clkgen with next-stage loads: 120 fF on CLK, 40 fF on CLKB and each phase, 100 fF
on LCLK, 40 fF on RST/RSTB; CLKIN and RST_N through kit buffers; VDD ramp; RST_N low to 3 us;
CAL_DONE high from 9.97 to 12 us), gear, reltol 1e-4, 1 ns step limit:

===============================  =========  =========  =========  =========
figure                           tt         ss_cold    ff_hot     ff_cold*
===============================  =========  =========  =========  =========
CLKD delay, CLK rise (ns)        14.9       18.5       11.4       10.7
CLKD delay, CLK fall (ns)        19.3       25.7       15.2       14.6
gap PHI1 fall -> PHI2 rise (ns)  14.2       17.5       10.8       10.2
gap PHI2 fall -> PHI1 rise (ns)  18.9       25.1       14.8       14.3
(gaps at 10 % of VDD; complements at 90 %: within 0.1 ns of these)
PHI true/complement skew (ns)    < 0.09     < 0.17     < 0.09     < 0.11
PHI1 / PHI2 in reset (V)         1.8 / 0    1.7 / 0    1.9 / 0    1.9 / 0
LCLK max while gated (V)         0.04       0.03       0.17       0.04
LCLK restarts (first CLK edge)   yes        yes        yes        yes
I(VDD), running (uA)             5.0        5.4        5.6        5.2
I(VDD), LCLK gated (uA)          4.4        4.8        4.9        4.6
===============================  =========  =========  =========  =========

\* ff_cold (ff, 1.9 V, -20 C, res/cap low) is not a locked corner; it is the fastest point for
the RC and is shown because it sets the lower end of CLKD. Budget 10 uA: met with margin.
Other crossings of the RC-only delay (earlier cut, same RC): ss at 85 C 18.4 ns, ff at 1.7 V
85 C 11.3 ns; the cells narrowed the spread from 1.87:1 to 1.76:1.

retime
------

Ports: ``VDD VSS CLK CLKB CLKD RST_N Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB D3 D2 D1 D0 DB3 DB2
DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB`` (CLK unused: the
falling edge is the CLKB rising edge).

- dfrbp_1 (reset value 0) / dfsbp_1 (reset value 1) on CLKB for D, K2, DT and the first K1
  stage; dfsbp_1 / dfrbp_1 on CLKD for the second K1 stage; buf_1 on every Q and Q_N.
- 476 transistors.

Scratch bench (retime with clkgen, comparator outputs changing 5 ns and logic outputs 3 ns after
the CLK rising edge, 18 fF of rail-inverter gates on each output), gear, reltol 1e-4, 1 ns:

===================================  =========  =========  =========
figure                               tt         ss_cold    ff_hot
===================================  =========  =========  =========
D after CLK fall (ns)                0.55       0.87       0.44
D / DB skew, DB first (ns)           0.19       0.37       0.15
K1D after the launching CLK edge     406.5 ns   410.6 ns   402.7 ns
  (= Ts + CLKD + flop delay)         Ts + 15.9  Ts + 20.0  Ts + 12.1
K1D after its CLKD edge (ns)         0.82       1.31       0.61
K2D after the launching CLK edge     195.9 ns   196.2 ns   195.7 ns
Reset: D / K1D / K2D / DTD           0011 / 10 / 10 / 10 at every corner
I(VDD), toggling inputs (uA)         1.95       1.81       2.17
===================================  =========  =========  =========

The D / DB skew (measured on a rising D) comes from the flop: Q_N is one inverter from the slave
node, Q two, so Q_N leads for either transition. It is a fixed 0.15-0.4 ns delay between the two
halves of each differential element, linear, not a data-dependent error.

Budget 15 uA: met with margin (the outputs' loads are charged from this supply).

Smoke run
---------

``make smoke`` (``tests/cosim/smoke.sp``, tt): the logic in d_cosim (Verilator test build
``build/cosim_smoke``: SETTLE = 4, WDIV4 = 1, so FAST windows of 16 clocks with the threshold
scaled to match; CAL_FAST = 1) with clkgen and retime on transistors, the logic reading D3..D0
from retime and driving retime and clkgen through dac_bridge and kit buffers. Kit flops on the
CLK rising edge stand in for the comparators and feed the retimed DACk2 drive back as the
quantizer decision (v(n + 1) = -w2(n)), so the correlation is negative and every window steps the
code down. VDD ramp, RST_N released at 3.1 us, CLKIN 2.56 MHz through a kit buffer, 26 us
(66 clocks); gear, reltol 1e-4, 1 ns step limit, xtrtol = 7.

========================================  ==========================================
figure (smoke, tt, schematic)             value
========================================  ==========================================
code after 26 us                          60 (3 steps from 63)
step times                                11.36, 17.61, 23.86 us: 16 clocks apart;
                                          the first on the 22nd clock after release
DACk2 drive (K2DA) after the launching    195.75 ns (Ts/2 + 0.44 ns)
CLK edge
DACk1 drive (K1DB) after the same edge    406.27 ns (Ts + 15.65 ns)
DACk1 - DACk2                             210.52 ns
CLKD delay                                15.01 ns
PHI1 fall -> PHI2 rise / PHI2 -> PHI1     14.41 / 19.02 ns (at 10 % of VDD)
clkgen / retime supply current            4.02 / 0.76 uA (calibrating, LCLK running)
CPU                                       2016 s (33.6 min), 75,228 time points,
                                          ~30 s per clock
========================================  ==========================================

Both test-sequence drives were taken from the same logic edge (sample 9 of the period, where
k2 goes 00 -> 10 and k1 goes 00 -> 11): DACk1 lands exactly one clock plus the CLKD delay after
the launching edge, DACk2 half a clock after it. An earlier run (SETTLE = 16, 38 us, 10 ns
step limit) gave the same edge figures and code 59 after 4 steps; it took 85 min because
XSPICE devices cut ngspice's trtol from 7 to 1 (``set xtrtol=7`` restores it).

Builds: ``make cosim`` (Verilator 5.046 through ``ngspice vlnggen``, one job) takes 19-21 s of
wall time; ``make cosim-smoke`` the same.

Design failures met (cause and fix)
-----------------------------------

1. clkgen CLKD, first cut: a chain of 40 kit delay cells (dlygate4sd3_1 and clkdlybuf4s50_1
   alternately; 11.3-17.4 ns over the corners and crossings). Cause of failure: simulation cost.
   The 40 staggered edges per clock edge need ~350 time points per clock; clkgen alone took
   8 s per clock at tt (295 s for 36 clocks), which the loop benches cannot afford. Fix: an RC
   ramp into a kit delay cell (26 s for the same run), plus 6 dlygate4sd3_1, whose delay hardly
   moves between ss_cold and ff, to narrow the RC's corner spread.
2. clkgen CLKD with the RC alone: 10.0-18.8 ns over the corners and crossings, 3 % from either
   limit; the RC moves 0.74-1.24 with the passives and the trip point adds +-6 %. Fix: the
   6-cell flat part (10.7-18.5 ns).
3. clkgen PHI gap from a second, short RC (2.7-5.5 ns planned): 1.7 ns at 10 % of VDD at
   ff_hot, below the 2 ns floor. Fix: the gap uses the CLKD node itself (10-25 ns); each phase
   still lasts > 170 ns.
4. Simulator: kit flop latches flip with static inputs. Seen in clkgen's reset synchroniser
   (tt and ff_hot) and retime's CLKD flop (ss_cold): the storage node of a holding latch jumps
   to the other rail at the end of a long time step. gear with reltol 1e-3 and a 0.5-1 ns step
   limit, gear with reltol 1e-4 and 10 ns, and trap with reltol 1e-4 and 10 ns all showed it;
   gear with reltol 1e-4 and <= 2 ns, gear with 0.2 ns, showed none. trap also rings
   point-to-point on the cells' internal nodes (the kit netlists carry no junction
   capacitance) and misplaces the RC trip of CLKD by up to 2 ns at 1-2 ns steps. Fix in these
   benches: gear, reltol 1e-4, 1 ns step limit. Any bench with kit flops should check a
   flop that must not move (e.g. a reset synchroniser) before trusting its figures.
5. Bench: ``$isunknown`` of a concatenation reads 1 in Icarus 13 even when every bit is known.
   Fix: test a declared 14-bit vector of all outputs.
6. Bench: a signed target compared with ``2 * code`` (unsigned) was compared unsigned, so a
   negative target pulled up. Fix: ``int'(code)``.
7. Bench: concurrent tasks updating shared pass/fail counters through ``inout`` arguments lost
   counts (each copy-out overwrote the other). Fix: each rig keeps its own counters.
8. Bench: the first version missed four mutations (up threshold at equality, cal_sat not
   cleared by a step, cal_sat lost through a threshold hold, SKIP after a hold). Fix: rigs
   thr_fine_eq_up, sat_clear, sat_hold, sat_step, skip_hold. A fifth (reversal without a prior
   step) could not fail: the RTL's "have a direction" flag was redundant and was removed.
   Later, an unscaled FAST threshold under WDIV4 passed the WDIV4 rig (its FAST window held
   either way); the rig's bias now sits between the scaled and unscaled thresholds.
9. Smoke run, first cut: ~1,500 time points per clock, 85 min for 38 us. Cause: XSPICE devices
   (bridges, d_cosim) make ngspice cut trtol from 7 to 1 for the whole circuit. Fix:
   ``set xtrtol=7`` before the run (the project's loop benches do the same), 1,130 points per
   clock with a tighter 1 ns step limit.
