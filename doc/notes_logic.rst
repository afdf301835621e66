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

Rules (header of ``rtl/cal_ctrl.sv``; ``design/loop.py``, class Calibration, is the same in
Python). The walk: windows of 64 (FAST, with ``cal_fast``), 256 (COARSE) and 4,096 (FINE) clocks,
threshold T = T0 sqrt(N); a step of 1 code, or 2, 4 or 8 codes for \|acc\| above 4 T, 8 T or 16 T;
each phase keeps its own direction (that of its first step) and ends on a step against it (taken),
on two holds in a row, or on a step blocked at a rail. Then the estimate: 16,384 clocks at the
walk's last code c, whose sign picks the neighbour c2 = c +- 1, then 16,384 clocks at c2 into the
same accumulator: its sign at the end is the correlation at the midpoint of c and c2, and the
code on the zero crossing's side of the midpoint is kept. A clock budget ends the walk in time:
the freeze comes at most 65,535 clocks after ``rst_n`` rises, with ``cal_fast`` 0 or 1.

Design choices:

- Reset: asynchronous assertion, release synchronised by two flops. Sample 0 of the test
  sequence is launched on the third rising edge after ``rst_n`` rises; the first window ends on
  edge ``SETTLE + 2 + N``. ``cal_fast`` is read when SETTLE ends (an asynchronous reset value
  cannot depend on an input).
- SKIP comes before the window: a window that follows a step waits SKIP clocks (loop settling,
  not correlated), then correlates its N clocks, whole periods of the test sequence; so a window
  ends SKIP + N clocks after a step and N clocks after a hold. (Until this cut SKIP was counted
  inside the window, which left part of a period: design notes, "Loop design and integration",
  item 15.)
- Direction: each phase's own, set by its first step and cleared when the phase ends; the first
  step of a phase is never a reversal, whichever way it goes. The reversal step is taken.
- Long steps: \|acc\| grows by about 0.5 to 1.4 T per code of error in a 4,096-clock window at the
  three RC factors and seven inputs of the behavioural set (slope of ``python3 -m design.cal_runs
  zero``: 4.0 to 10.7 units per code and clock, T = 512 sqrt(N)), sqrt(N / 4096) times that in the
  shorter windows; so a step of 8 at 16 T, 4 at 8 T, 2 at 4 T leaves the code on the same side of
  the target, noise aside. A step past a rail stops at the rail; a step is blocked only when the code is
  already there.
- Estimate: the second code is c + 1 for acc >= 0 (a tie goes up), c - 1 otherwise. With both
  windows at 16,384 clocks the decision at the midpoint averages 32,768 clocks: about 0.4 codes of
  spread (behavioural: acc's noise is about 410 units times the square root of the clocks, its
  slope 4-11 units per code and clock). Only c or c2 can be chosen: the walk must end within
  about 1.5 codes of the zero.
- ``cal_sat`` = the estimate's step was blocked at a rail (c = 63 with acc >= 0, or c = 0 with
  acc < 0); the code freezes there. A walk blocked at a rail does not set it when the estimate
  moves away, and a code that ends at a rail without a blocked step does not either.
- Budget: a 16-bit count of clocks from the synchroniser's release; at the end of each walking
  window (and of SETTLE) the walk goes straight to the estimate when the longest walking window
  (SKIP + 4,096) and the estimate (2 x (SKIP + 16,384)) would no longer fit:
  ``WALK_LAST = 65,535 - 2 - 2 x 16,392 - 4,104 = 28,645``. Worst case: 2 + 28,645 + 4,104 +
  32,784 = 65,535 clocks, with either ``cal_fast`` (the budget, not the phase rules, bounds it).
  Until this cut the worst case was 61,954 clocks with ``cal_fast = 0`` and 65,794 with
  ``cal_fast = 1`` (design review RV-10).
- The direction of the correlation: positive ``acc`` steps the code up; positive ``BIAS_Q4``
  pushes ``acc`` down.
- ``acc`` width is derived from the parameters (23 bits at the defaults: 2 x 16,384 x
  (32 + \|BIAS\|) and 16 T_FINE both fit, signed).
- Dither: 16-bit LFSR x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1, period 65,535 (odd, so
  uncorrelated with the period-16 sequence), ``enc(+1)`` / ``enc(-1)`` from bit 0.
- ``WDIV4`` (default 0) is for test builds only: windows (the estimate's too) and the budget
  divided by 4^WDIV4, thresholds by 2^WDIV4, so T = T0 sqrt(N) holds. The smoke run and the
  co-simulation use WDIV4 = 1.

Synthesis check (yosys ``read_slang`` and generic ``synth``, not the kit flow): 97 flops, 677
gates (``yosys -p "read_slang rtl/cal_ctrl.sv --top cal_ctrl; synth -top cal_ctrl; stat"``); the
previous rules gave 80 flops and 350 gates. The added part is the 16-bit budget count, the wider
accumulator and the magnitude comparisons of the long steps.

Bench (``make rtl-test``): 26 rigs, each a cal_ctrl with its own parameters and a synthetic
quantizer that reads w2 back from the DUT's own k2 output, ``v(m) = pol x clamp(target4 - 4 code,
-2, 2) x w2(m - PD)`` (a correlation that grows with the code error up to 2 LSB: a window of N
clocks gets 14 N \|v\| exactly), or a quiet quantizer (v = 0) for which ``acc = -BIAS_Q4`` per
correlated clock exactly. It checks exact step edges and codes for: each phase's walk with
reversal steps taken (FAST, COARSE, FINE; ``cal_fast`` 1 and 0); a single hold going on in the
same phase and two holds in a row ending it; a phase whose first step goes against the previous
phase's direction; steps of 1, 2, 4 and 8 codes at \|acc\| = 4 T, 8 T, 16 T and just above; a step
past a rail stopping there; rails 63 and 0 ending phases and, through the estimate, raising
``cal_sat``; ``cal_sat`` 0 when the estimate leaves a rail the walk was blocked at, and at a rail
reached without a blocked step; the estimate's second code up and down, kept and restored, and
its tie (acc = 0 goes up); the budget: the longest path freezing on edge 65,535 exactly (a FINE
window starting on the last edge allowed) and, one clock later, the walk ending at once; thresholds
at each window size at \|acc\| = T (hold) and just above (step), up and down; SKIP after a step only,
never correlated; CORR_SIGN = -1; the correlation delay D (a plant one clock off holds where the
matched one steps); the WDIV4 scaling; idle outputs and a frozen code after the freeze; reset
mid-run and after a freeze; the k1/k2 sequences sample by sample, dither balance, correlation and
non-periodicity; no unknown output from reset on. Result: 513 passed, 0 failed, 56-72 s of
Icarus (``make rtl-test``; the budget rigs run 65,600 clocks).

The bench was checked by mutation (scratch script, not committed): 24 single-line changes of the
new rules (a reversal without a direction set, a single hold or no blocked step ending a phase,
holds in a row kept across phases, the 4 T limit at >=, a 16 T step of 4, no clamp at either rail,
the budget at > or one clock late or ignored, the estimate's tie, its keep inverted, its
accumulator cleared, its SKIP left out, the blocked estimate without ``cal_sat``, SKIP correlated
or counted inside the window, the reversal step not taken, the threshold at >=, FINE freezing
without the estimate, a 8,192-clock estimate, the direction set by every step, a blocked step
counted as a hold in a row): 22 fail the bench. The other two cannot fail: the direction changes
only at a reversal, which ends the phase, so setting it on every step is the same logic; and a
blocked step ends the phase whatever it counts as. The 32 mutations of the previous rules' bench
are in the history of this file.

Calibration rules: behavioural figures
--------------------------------------

Behavioural (``design/loop.py``: the loop's equations with the nominal coefficients of
``design/loop_design.json``, the Calibration rules above; fixed tone phases and LFSR seeds; no
transistor). "Before" is the same command at commit 5b400bd (the previous rules: FAST and COARSE
ended on the first hold or reversal, FINE froze after 2 holds, 2 reversals or 11 windows of one
code, SKIP inside the window); "after" is this cut.

The co-simulation's setting, ``python3 -m design.cal_runs cosim`` (20 runs: 5 tone phases x 4
dither seeds) and ``--phases 50`` (200 runs): the test build of ``make cosim-bench`` (SETTLE 32,
WDIV4 1: 16-clock FAST windows, T = 2,048 units, BIAS 0), ``cal_fast = 1``, typical RC factor,
-3 dBFS at 7.5 kHz, code from 63; steps down within the 115 clocks after the synchroniser that
the bench's 121 clocks hold:

==========================  ==============================  ===========================
steps in 121 clocks         before (runs: 0/1/2/3/4/5)      after (runs: 0/1/2/3)
==========================  ==============================  ===========================
20 runs                     2 / 14 / 0 / 0 / 1 / 3          10 / 4 / 4 / 2
200 runs                    33 / 124 / 1 / 0 / 3 / 39       107 / 47 / 30 / 16
3 or more                   4 of 20; 42 of 200 (21 %)       2 of 20; 16 of 200 (8 %)
==========================  ==============================  ===========================

So the test build does not expect the bench's 3 steps: at code 63 a 16-clock window's acc has a
mean of -2,400 and a spread of 1,870 units (1.2 T and 0.9 T; 40 tone phases, scratch count), so
it steps with a probability of about 0.45; a window after a step is now 24 clocks, three
decisions fit in the 121 clocks and all three must step. Before, the 8 correlated clocks of a
window after a step were half a period of w2: acc was the tone's value times about 8 x 2,048
(+-11,264 seen), and the 5-step runs were the tone phases where that was large and negative
(design notes, "Loop design and integration", item 15).

The co-simulation's logic was therefore built with T0_Q4 = 2 (16-clock windows, the threshold a
quarter of the product's). That build's count still hung on chance (design review, RV-17): at code
63 its first decision lay 1.4 standard deviations from its threshold and the second 0.4, and the
same logic on the same circuit stepped once in one CI run and five times in another. The
co-simulation now uses the product's 64-clock FAST windows (``make cosim-bench``: SETTLE 16,
WDIV4 0, T0_Q4 1, 160 clocks): at code 63 the first window's step lies 3.3 standard deviations
beyond its threshold in the behavioural loop, and ``python3 -m design.cal_runs cosim --phases
100`` gives 5 to 16 steps in all 400 runs (design notes, item 19; the table above is of the
earlier 16-clock build). With T0_Q4 = 1 a window steps on any clearly nonzero sum: the
co-simulation shows the loop's correlation and the logic on the transistors; the thresholds are
judged by the model.

The case set of the loop design, ``python3 -m design.cal_runs set`` (also in ``make design``,
``design/loop_design.json``: ``calibration_summary``): three RC factors (tt 1.0, ss_cold 1.236,
ff_hot 0.784) x ``cal_fast`` 0 and 1 x three LFSR seeds (0xACE1, 0x3B5D, 0x9C27) x seven inputs
(none; 1 kHz at -60, -20 and -6 dBFS; -3 dBFS at 6.67 kHz and 19 kHz; -1 dBFS at 100 Hz), each
from code 63 against its corner's least-IBN code:

==============================================  ======================  ======================
figure (126 runs)                               before                  after
==============================================  ======================  ======================
more than 1 LSB from the least-IBN code         42 (19 / 23)            24 (10 / 14)
  (cal_fast 0 / 1)
largest error (LSB)                             13.18                   1.88
median error (LSB)                              0.82                    0.82
more than 1 code from the correlation's zero    62 (largest 13.5)       10 (largest 2.09)
calibration clocks, largest (cal_fast 0 / 1)    56,834 / 56,002         65,258 / 64,978
calibration clocks, median (cal_fast 0 / 1)     45,826 / 45,890         62,474 / 60,370
worst case by the rules (cal_fast 0 / 1)        61,954 / 65,794         65,535 / 65,535
==============================================  ======================  ======================

The correlation's zero (``python3 -m design.cal_runs zero``: the mean of acc per clock at six
codes around the least-IBN code, 65,536 clocks each, a line through them) lies 0.03-1.57 codes
below the least-IBN code: -0.03 to -1.18 at tt, -0.72 to -1.57 at ss_cold, -0.44 to -1.44 at
ff_hot, furthest with no input. The "correlation's zero" row compares each run's code with the
zero of its corner and input (the outputs of ``set`` and ``zero``). 18 of the 24 misses are in the
six corner-and-input cases whose zero sits 1.1-1.6 codes below the least-IBN code (no input,
-60 and -20 dBFS at ss_cold and ff_hot), where rounding the zero itself misses; the rules find
the zero, the constants (D, BIAS) set where it lies. Not done: centring the zero on the least-IBN
code; the shift it needs, about 5 units of 1/1,024 LSB a clock, is below BIAS_Q4's step of 64
such units (design notes, item 17). The calibration now takes most of its 65,535-clock budget
(median 61,942 clocks over the set): the estimate's two windows are half of it, and the walk ran
into the budget in 68 of the 126 runs (frozen after clock 61,431: FINE still stepping back and
forth by one code, neither two holds in a row nor a reversal).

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

Both runs below had the previous rules, whose window after a step kept 16 clocks (SKIP inside it).
With the present rules a window after a step is 24 clocks, so the smoke deck's plant (every window
steps) gives steps 24 clocks apart: 11.36 and 20.74 us, code 61 after 26 us, not the 3 steps its
header comment states (worked out from the rules; the smoke run was not repeated).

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
10. Bench, present rules: the first version missed four mutations: a reversal counted without a
    direction set (every phase's first step went down), the budget at > instead of >= and one
    clock late (no FINE window ended on the first late edge), and the estimate's tie going down
    (no estimate saw acc = 0). Fix: in rig hold1 COARSE's first step goes up after a FAST that went
    down, and the estimate starts at a code where the plant is quiet (acc = 0); rig budget_fast0
    ends a FINE window on edge 28,648, the first late one.
11. Calibration rules: the phase ends, the SKIP window, the slow fine walk and the clock budget
    are design failures of the loop's calibration (design review RV-7, RV-10); they are in
    ``doc/design_notes.rst``, "Loop design and integration", items 14-18.
