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

Ports: ``VDD VSS CLKIN RST_N CAL_DONE S3 R3 S2 R2 S1 R1 S0 R0 CLK CLKD CLKH PHI1 PHI1B PHI2 PHI2B
LCLK RST RSTB`` (second cut; S3..R0 are the comparators' SET/RES, CLKH is new, CLKB is local now).

- CLK = clkbuf_4 from an input clkbuf_1; CLKB = clkinv_1, local to the CLKD gates.
- CLKD = CLK.(all comparators decided) + CLKB.DL2: two o22ai_1 on the eight SET/RES lines, a
  nor3_1 with CLKB, an a21o_1. It rises ~0.4 ns after the last SET/RES edge; when a comparator
  has not decided by the CLK falling edge it rises there (a ~0.6 ns pulse); it falls two delay
  cells after CLK falls.
- DL: ten kit delay cells (clkdlybuf4s50_1 and dlygate4sd3_1 alternately) from CLK, taps DL2 and
  DL4. PHI2 = CLK.DL.RSYNC (nand3_1), PHI1 = not((CLK + DL).RSN1.RSYNC) (o211ai_1);
  complements from the same nodes (clkbuf_2 / clkinv_2).
- CLKH = not(CLK + DL4) (nor2_1): gate of retime's DACk1 hold latches.
- RSN1, RSYNC: RST_N through dlxtn_1 (open while CLK is low) and dlxtp_1 (open while CLK is high).
- LCLK = dlclkp_1(CLK, GATE = not CAL_DONE), no output buffer. RST = inv_2(RST_N), RSTB = buf_2.
- 235 transistors (first cut: 210 with its RC ramp, 7 delay cells, 2 reset flops and buffers),
  80 of them the delay line.

retime
------

Ports: ``VDD VSS CLK CLKH CLKD Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB D3 D2 D1 D0 DB3 DB2 DB1 DB0
K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB`` (no RST_N, no CLKB).

- D, K2, dither: latches open while CLK is low (the comparators' SR latches and the logic's LCLK
  flops are the masters). DACk1: hold latches open while CLKH is high, then drive latches open
  while CLKD is high. Outputs straight from the latches' Q and QB stages.
- No set or reset: CLK runs in reset, the logic holds k1 = k2 = dither = 10 asynchronously, and
  the integrators are shorted by RST meanwhile (cell header).
- Third cut: the latches are ``cells/dlat.spice``, dynamic latches on a 20 fF storage node, 150
  transistors in all. The kit latches of the second cut (dlxbn_1, dlxtp_1, dlxbp_1; 256
  transistors, first cut 476) jumped to their other state in one time step next to a slow
  comparator decision (design notes, "A wrong retime capture is a numerical jump of a kit
  latch"). The figures below are of the second cut; ``benches/dlat_edges.sp`` and
  ``benches/retime_captures.sp`` give the third cut's.

Figures (second cut). Scratch bench: clkgen + retime + the quantizer (summer, ladder, four
StrongARMs) with adc_core's loads, int1 at VCM, int2's output stepped every clock over +-1.3 V
(overloads and near-threshold cases included), k1 moving every clock 3 ns after the rising edge
through kit buffers, k2 and dither held at 10, VDD ramp, RST_N low to 2 us and again from 8.1 to
9.3 us, CAL_DONE high 11.05-12.2 us; 46 clocks. Run with ``signoff sim`` (the kit's models at the
locked corners) at reltol 1e-4 with a 0.1 ns step limit (gear), the whole run at tt and 16 clocks
at ss_cold and ff_hot. Gaps at 10 % of VDD, complements at 90 %:

======================================  ==============  ==============  ==============
figure (schematic)                      tt              ss_cold         ff_hot
======================================  ==============  ==============  ==============
gap PHI1 fall -> PHI2 rise (ns), min    3.11            3.26            2.44
gap PHI2 fall -> PHI1 rise (ns), min    3.38            3.63            2.68
same, complements at 90 % (ns), min     3.20 / 3.10     3.31 / 3.16     2.51 / 2.43
PHI1 / PHI2 width at 90 % (ns), min     191.0 / 191.1   190.4 / 190.7   191.9 / 191.9
last decision after CLK rise (ns)       2.73-7.69       2.92-8.42       2.82-7.44
CLKD rise after CLK rise (ns)           3.32-8.10       3.73-9.20       3.34-7.81
CLKD rise after last decision (ns)      0.35-0.50       0.64-0.78       0.27-0.38
K1D edge after its CLK rise (ns)        3.66-8.44       4.20-9.99       3.61-8.22
D / DB crossing skew (ns)               -0.32/+0.39     -0.55/+0.66     -0.30/+0.35
D mean edge after CLK fall, r / f (ns)  0.81 / 0.75     1.20 / 1.10     0.66 / 0.61
data, DACk1, CLKD, PHI each clock       all right       all right       all right
constant-input latches, p-p (mV)        <= 0.18         <= 0.11         <= 0.30
PHI1 / PHI2 in reset                    VDD / 0         VDD / 0         VDD / 0
======================================  ==============  ==============  ==============

The D / DB skew sign follows the data: in dlxbn_1 Q_N is one small inverter further from the
storage node than Q, and Q's pull-up is slower than its pull-down into ~50 fF, so DB leads on a
rising D and lags on a falling one. The element's switching instant is the mean of its two
crossings, which moves by < 0.1 ns between rising and falling data: a fixed delay, not a
data-dependent error.

The same bench under the loop benches' settings (``.option method=trap`` or ``gear``, ``klu
abstol=1e-10 vntol=1e-5 chgtol=1e-13``, reltol 1e-3, no step limit: the step grows to the run's
tstop/50), 41 clocks, at each corner: every clock had its PHI1, PHI2 and CLKD; no latch with a
constant input moved (<= 0.2 mV); the DACk1 sequence was right in all 36 checked clocks; one
comparator stalled at its metastable point (ff_hot, trap) and CLKD came at the CLK falling edge in
that clock; one quantizer-data sample in 984 was wrong (ss_cold, gear: a closed latch followed its
comparator, design note). Against the tight run at tt, clock by clock: the DACk1, DACk2 and dither
drives, PHI2 and CLKD were the same in all 37 clocks after reset; the quantizer data differed in
two clocks (gear), where the comparators themselves decided differently on near-threshold inputs
(the quantizer's reltol note). At ss_cold and ff_hot the 7 clocks that the short tight runs share
with the loose ones matched in every item.

Whole loop (adc_core, code 63, tt, -3 dBFS tone, k1 = k2 = dither = 10): a 40-clock copy of
``loop_bench.inc`` from time 0 whose control block ends in ``quit``, run with ``signoff sim``, one
ngspice thread, on a machine shared with other jobs (the same deck's transient time varied by 15 %
between two runs):

==========================================  ================  ================
figure (schematic, tt)                      first cut         second cut
==========================================  ================  ================
MOS in adc_core (clkgen / retime)           1,127 (210/476)   932 (235/256)
circuit equations                           6,341             5,305
transient time, s a clock (back to back)    4.03              4.11
Newton iterations / time points             20,325 / 2,480    21,724 / 2,768
clocks without PHI2 (of 31 after reset)     27                0
clocks without CLKD                         0                 0
K1/K2/dither drives, constant input, p-p    14 mV             11 mV
==========================================  ================  ================

In the first cut the reset synchroniser flipped and held the phases still; in the second cut every
clock has its phases and CLKD, but in 5 of the 31 clocks the simulator took one ~1 ns step across
the CLK rising edge and the whole delay line went high in it, so PHI2 rose with CLK: no solved point
had both phases above 10 % of VDD, but the gap was not resolved (design note 7). The same with
ngspice's default abstol, vntol and chgtol: 4 of 31 clocks, 6.2 s a clock; with gear: 2 of 31, 6.5 s
a clock; with ``bypass=1`` added to the loop settings: 5 of 31, 3.0 s a clock; with the bench clock
as a PWL with breakpoint vertices every 0.25 ns for 5 ns after each edge (loop settings otherwise):
none, gaps 3.5-3.6 ns, 7.3 s a clock. The retime outputs changed only on CLK falling edges except
for one 3.4 ns glitch on Q3 under the loop settings (none with the default tolerances).

Smoke run
---------

Second cut (``make smoke``, the same deck with the new ports: the comparator stand-ins are clocked
by a "decided" line, CLK through one kit delay cell, which also drives clkgen's SET inputs): code
60 after 26 us (3 steps, at 11.36, 17.61 and 23.86 us, as before); DACk2 drive 195.78 ns after the
launching edge (Ts/2 + 0.47 ns); DACk1 drive 392.02 ns after it (Ts + 1.40 ns: CLKD follows the
stand-ins' decision line, 0.88 ns after CLK, here); PHI1 fall -> PHI2 rise 3.39 ns, PHI2 fall ->
PHI1 rise 3.32 ns; clkgen / retime supply current 3.17 / 0.62 uA; 78,587 time points, 31 min.
The first cut's figures follow.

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
