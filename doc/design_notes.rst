Design notes
============

Each design failure met while building the macro, with its cause and fix, block by block. Figures
are schematic (transistor netlists with junction areas and estimated wire loads) unless marked
behavioural (the Python loop model of ``design/``); each names the bench and corner it came from.

Loop design and integration
---------------------------

1. **In-band noise flat at -72.7 dB over most codes (behavioural code sweep).** The sweep analysed
   the last 65,024 samples of a 65,536-clock run of a tone with a whole number of cycles in 65,536:
   over the analysed part the tone was not coherent, and its window leakage beyond the signal bins
   set a floor. Fix: the tone is coherent over the analysed samples (``design/design.py``).
2. **The behavioural quantizer gave only two levels.** ``(y > t0) + (y > t1)`` of numpy booleans is a
   logical or, not a count. Fix: the comparisons are counted as integers.
3. **Calibration stalls with a quiet input (design review R2-1), confirmed.** In the behavioural
   loop at typical, zero input and no dither, v(n) = 0 for every clock and the correlation is exactly
   0. Fix: a half-LSB +-1 dither from the logic's LFSR into the summer while calibrating; with it the
   behavioural calibration then moves with zero input too; it lands 0.1-5.2 LSB from the least-IBN
   code at the three corners' RC factors (the 5.2 LSB at typical with zero input and CAL_FAST = 1),
   so the 1 LSB row is not met by these constants yet (model rows pending).
4. **Summer resistors of several megohms in 1 um poly.** The kit's lumped model puts half of each
   resistor's substrate capacitance (0.106 fF/um^2) on the summing node: 1.3 pF for a 4 MOhm, 1 um
   resistor, a node pole past Ts/2. Fix: Rs2 = 50 kOhm and every summer resistor 0.35 um wide
   (about 0.2 pF on QP/QN, 38 kOhm: 8 ns).
5. **DAC PMOS switches drew 41 mA from VREFP at the operating point.** Their n-well was on VDD, which
   ramps from 0 while the bench's references are already up: the source-well diodes conducted.
   Fix: the wells of dac1 and dac2 tied to VREFP, as in the summer.
6. **The transistor loop is 10-20 times slower than planned.** 50 clocks of adc_core at tt took
   about 20-25 s a clock with ngspice's default sparse solver and gear integration (6,700 equations,
   about 1,150 MOS of which about 680 in the kit flops, buffers and gates of clkgen and retime;
   6-9 Newton iterations a time point, 60-90 time points a clock; loads 56 %, factor 26 %). KLU,
   trapezoidal integration and absolute tolerances for microamp currents bring it to about 5 s a
   clock. Not enough for the 2,304-clock plan within CI: the loop benches' record was cut to 1,152
   clocks (128 to settle, 1,024 analysed with a coherent tone and a rectangular window) and they
   run whole only outside CI (``make loop-record``); the rows stay pending. The next step is fewer
   transistors in the logic-facing blocks (the retime's 12 set/reset flops are 430 MOS).
7. **A supply-current measure voided the run.** ``par()`` in ``.meas`` makes a hidden node that
   ``.save`` had not kept, and ngspice's error voids the whole run. Fix: a bench meter (a current-
   controlled source) turns the supply current into a saved voltage in uA.

8. **The loop benches ran their transient twice** (design review RV-2). ``ngspice -b`` runs a deck's
   ``.tran`` card again after a ``.control`` block that has ``run``. Fix: every loop deck's
   ``.control`` block ends with ``quit``; the seconds a clock were measured again on one pass.
9. **A 1,024-sample rectangular FFT read the loop's SNDR 4-36 dB low** (design review RV-3): shaped
   noise is not periodic in the record and leaks into the eight in-band bins. Fix:
   ``ctsd.decimated`` (sinc^4 decimator by 16, least-squares fit of the tone, three sine tapers of
   the residual, a correction for the noise the fit removes); on the behavioural loop's sequences
   its estimate lies -0.12 +- 1.75 dB from the 65,536-sample reference at 1,024 samples and
   -0.12 +- 1.33 dB at 2,048 (80 records, ``python3 -m ctsd.loopcases --seeds 20 --fft``).
10. **The loop cannot run in CI at the planned length.** With the second cut of clkgen and retime
    the transistor loop still takes about 98 accepted time points and 7 Newton iterations a clock
    (tt, code 30, ``rusage`` on one pass): 39 of the points fall within 10 ns of the rising edge
    (four StrongARM decisions, CLKD, the phase gates, the delay line), 34 within 10 ns of the
    falling edge (retime latches, up to 24 DAC and ELD elements, the delay line), and the 20 ns
    step limit sets the rest. Neither a 100 ns step limit nor reltol = 2e-3 changed the cost by
    more than 5 %, trtol = 15 by 10 %, device bypass by 30-45 % (all with the first cut's loose
    tolerances). The 1,168-clock record takes 70-90 minutes on one thread at those settings, two to
    four hours at the benches' default tolerances (item 11): the loop rows stay pending in CI (20-minute cap) and run whole
    with ``make loop-record``; ``loop50`` (50 clocks) holds the loop's digital state at every
    corner in CI. Not done: a leaner clock path (the ten-cell delay line and the kit latches'
    internal stages are most of the edge events).
11. **The loose tolerances of the first cut let latches follow a moving input.** The loop benches
    had abstol = 1e-10, vntol = 1e-5, chgtol = 1e-13 for speed; with them a closed retime latch
    was seen to follow its comparator's output (see Clock generator and retime, second cut,
    failure 6). Fix: the loop benches use ngspice's default tolerances with KLU and gear; this
    doubles their time (loop50: 580-640 s against 299 s at tt, ss_cold, ff_hot).
12. **The co-simulation does not fit CI with the product's windows.** Its 300 clocks ran past 30
    minutes; with a test build of the logic (SETTLE = 32, WDIV4 = 1: 16-clock FAST windows) its
    121 clocks take 17 minutes at tt, and the code stepped once (63 -> 62): the next 16-clock
    window held, which ends the FAST phase, and the first 64-clock COARSE window ends past the run
    (``signoff sim signoff/adc.toml cosim --corner tt``). cosim_steps (3 steps) stays pending.
13. **The co-simulation's figure was not judged by its digital state.** It ran with the first
    cut's loose tolerances and recorded nothing but the code. Fix: the loop benches' setting
    (default tolerances) and their record and check (``ctsd.digital`` with the test DACs' and the
    dither's latches following the logic's outputs), held by the project's rows cosim_flips and
    cosim_missing_phases. First run with the new delay line (``signoff sim signoff/adc.toml cosim
    --corner tt``, 954 s with about seven other runs on the machine): steps = 1 again, no missing
    phase, and one wrong capture in 104 clocks: retime's D1 latch took comparator 1's new decision
    in the CLK high phase, 4-5 ns after the rising edge, with its gate closed (the comparators
    decide 4.4 ns or more after the edge, so this is no race between the two). Not fixed: both
    rows stay pending; the same failure as item 6 of the second cut's clock notes, now at the
    default tolerances, once in 104 clocks (loop50: none in 102 clocks over three corners).
    Fixed with retime's dynamic latches ("A wrong retime capture is a numerical jump of a kit
    latch", below): cosim at tt with them, flips 0 and missing phases 0 in 104 clocks (with the
    logic's earlier rules, 954-1,520 s) and again with the present rules (item 18).
14. **One noisy hold or reversal ended a calibration phase far from the target** (design review
    RV-7). FAST and COARSE ended on their first hold or reversal, with a threshold of about one
    sigma of a window's correlation, and FINE moved one code per 4,096-clock window and froze
    after 2 holds, 2 reversals or 11 windows. Behavioural case set (``python3 -m design.cal_runs
    set``: three RC factors, CAL_FAST 0 and 1, three dither seeds, seven inputs): 42 of 126 runs
    more than 1 LSB from the least-IBN code, up to 13.2 LSB; 62 more than one code from the
    correlation's own zero. Fix (``rtl/cal_ctrl.sv``, ``design/loop.py``): each phase keeps the
    direction of its first step and ends on a step against it (taken), two holds in a row, or a
    step blocked at a rail; steps of 2, 4 or 8 codes for \|acc\| above 4, 8 or 16 T (never past the
    target at the slopes of the set); after FINE an estimate from two 16,384-clock windows at
    neighbouring codes, whose summed correlation is the one at their midpoint. After: 24 of 126
    more than 1 LSB off, at most 1.88 LSB; 10 more than one code from the correlation's zero.
15. **A window after a step correlated part of a period of the test sequence.** The SKIP clocks
    (loop settling after a step) were counted inside the window, which then correlated N - 8
    clocks: 3.5 or 15.5 periods of w2 in the product, half a period in the 16-clock windows of the
    test builds. The half period left over correlates the input itself: about 2 x 1,024 x 7 x u
    for an input u steady over the window (about 10,000 units at -3 dBFS, against T = 4,096 and
    8,192 for FAST and COARSE; in the test build acc read +-11,264 against T = 2,048 with the
    tone, the tone's sign deciding the step). Fix: SKIP comes before the window, which correlates
    its N clocks, whole periods; a step costs 8 clocks more.
16. **With CAL_FAST = 1 the worst case took 65,794 clocks, past 65,536** (design review RV-10),
    and the new phase ends alone have no bound short of 63 steps and 64 single holds a phase.
    Fix: a clock budget in the logic: a walking window starts only while the longest one and the
    estimate still fit, so the freeze comes by clock 65,535 from the release of RST_N with either
    CAL_FAST (``tests/rtl/cal_ctrl_tb.sv`` freezes a rig on that clock). Cost: the calibration now
    takes 42,818-65,258 clocks over the behavioural set, median 61,942 (before: 11,074-56,834,
    median 45,826); the walk ran into the budget in 68 of 126 runs.
17. **Not fixed: the correlation's zero lies below the least-IBN code.** ``python3 -m
    design.cal_runs zero`` puts it 0.03-1.57 codes below, furthest with no input and at -60 and
    -20 dBFS at ss_cold and ff_hot (1.1-1.6 codes), where 18 of the 24 remaining misses lie: a
    controller that rounds the zero exactly still misses there. The shift needed, about 5 units of
    1/1,024 LSB a clock (slope 4-11 units per code and clock), is below the step of BIAS_Q4 (64
    such units); a finer bias, or an offset in the estimate's midpoint, is the next step.
18. **Not fixed: the co-simulation's test build does not expect 3 steps in its 121 clocks.** With
    16-clock FAST windows a window at code 63 steps with a probability of about 0.45 (mean 1.2 T,
    spread 0.9 T); with the rules of items 14 and 15, 3 steps came in 16 of 200 behavioural runs
    at the bench's setting (``python3 -m design.cal_runs cosim --phases 50``; before: 42 of 200,
    mostly from the input leak of item 15), none in 107. Holding cosim_steps to 3 needs a longer
    run or a test build whose windows decide more surely. Fix: the bench's test build has
    T0_Q4 = 2, so that with WDIV4's halving its FAST threshold is the product's divided by 4, as
    its window is: a window's mean correlation at a given code error meets the threshold as the
    product's 64-clock window does (it steps on noise more often than the product; the thresholds
    are judged by the model). Behavioural, ``python3 -m design.cal_runs cosim --phases 10 --t0-q4
    2``: 3-7 steps in 40 of 40 runs. On the transistors (``signoff sim signoff/adc.toml cosim
    --corner tt``, retime's dynamic latches, 1,520 s with four other runs on the machine): 5
    steps, 63 -> 58, flips 0, missing phases 0 in 104 recorded clocks. Not yet fixed: CI's run
    of the same logic build on the latch with high-Vt write PMOS stepped once (63 -> 62), its
    digital state right; the loop is chaotic and a window's correlation is a few units against a
    threshold of half a unit, yet a replay of the rules on that record's own v and w2 gives 3
    codes at nine of ten window alignments, so the logic's own windows are still to be traced
    (cosim_steps pending).
19. **The co-simulation's step count hung on chance, and the replay that doubted the logic was
    not at the logic's windows** (design review RV-17). Failure: item 18's build stepped once in
    CI (63 -> 62) and 5 times in a run before, while a replay of the rules on the CI record gave 3
    codes at nine of ten window alignments. Trace: the test build's output vector now carries a
    window trace (``rtl/cal_ctrl_cosim.sv``: correlated clocks, the q taken, window ends, each
    window's decision and sum), bridged into the record and read by ``ctsd.calwin`` against a
    replay on the record's own v and w2. The same build on the CI's circuit, with only the trace
    added (schematic, tt, a scratch copy of the bench at its 120 clocks through ``signoff sim
    signoff/adc.toml cosim --corner tt``, 692 s): windows on edges 40-55, 56-71, 80-95 and
    96-111 (the synchroniser releases the logic after edges 6 and 7, SETTLE counts from edge 8),
    sums of v w2 0, -2, 0 and -8, codes 63 63 62 62 58 (5 steps); every traced q, sum and
    decision equals the replay's. So neither the logic, the reset synchroniser, D, the sign nor
    the w2 phase differs from the rules. Cause: (a) chance: at code 63 a 16-clock window's sum
    is -2.1 with a standard deviation of 1.2 against T = 0.5 in the behavioural loop (1.4 sd; the
    second window 0.4 sd), so a few flipped decisions change the count: the same build and
    circuit with the trace's bridges added (a different time-step history) stepped 5 times where
    CI's stepped once; (b) alignment: on this
    record a replay of the FAST rules at the logic's windows gives the logic's codes exactly, and
    at each of the 15 other first edges from 32 to 47 its first window steps where the logic's
    held (a scratch script on ``ctsd.calwin``'s clock samples, not kept), so a replay
    at other alignments can disagree with the logic without any fault; and the behavioural
    expectation had its windows 3 clocks late against the test sequence
    (``design.loop.Calibration`` counts the synchroniser's two clocks inside its sequence, and the
    logic takes v one clock after its decision): at the logic's alignment the build gives 3 steps
    or more in 341 of 400 runs (42 with none), not in 40 of 40 (``python3 -m design.cal_runs
    cosim --phases 100 --wdiv4 1 --settle 32 --t0-q4 2 --clocks 120``: item 18's build, whose
    commands there now need these options). Fix: the bench's build takes the
    product's 64-clock FAST windows (WDIV4 = 0) with SETTLE = 16 and T0_Q4 = 1 over 160 clocks,
    two windows. Behavioural, at the logic's alignment (``python3 -m design.cal_runs windows
    --phases 100``): the first window's sum -9.7, standard deviation 2.8, 3.3 sd beyond T (2.8 sd
    beyond 4 T, 2.0 beyond 8 T), the second -8.3, sd 2.7, 2.9 sd beyond T; ``cosim --phases 100``:
    5-16 steps in 400 of 400 runs. On the transistors (schematic, tt, ``signoff sim
    signoff/adc.toml cosim --corner tt``, 1,049 s of analysis; the same figures again in a
    second run, 1,086 s, 18 minutes with about eight runs on the machine): windows on edges 24-87
    and 96-159, sums -6 and -20 (the replay's the same), codes 63 59 51, 12 steps, flips 0,
    missing phases 0 in 144 recorded clocks. The two windows' total, -26, is near the behavioural
    loop's -23 at the same tone phase and dither seed (-13 and -10; a scratch run of
    ``design.cal_runs.cosim_rule``, not kept). Not changed: ``design.loop.Calibration``'s own
    window alignment for the product's runs (3 clocks off the logic's, whole periods either way).

Integrators
-----------

Blocks: ota1, ota2, capbank1, capbank2, bias, dac1, dac2 (cells) and the parents int1, int2.
Sizing comes from the gm/ID tables made by ``design/gmid.py`` (nfet_01v8, nfet_01v8_lvt,
pfet_01v8 at L = 0.15..4 um, tt, 27 C) and from single-device .noise runs. All figures below are
schematic (junction areas and estimated wire loads), from ``signoff sim signoff/adc.toml BENCH
--corner C``; the capbank mismatch figure is signoff's 20-sample run at tt.

Results (schematic)
~~~~~~~~~~~~~~~~~~~

==================  =======  =======  =======  ======================================
Figure              tt       ss_cold  ff_hot   Bench
==================  =======  =======  =======  ======================================
OTA1 gain (dB)      66.0     66.8     63.7     ota1_loop gain_db (loaded, 10 Hz)
OTA1 PM (deg)       71.0     79.2     65.6     ota1_loop pm_deg (worst: code 0)
OTA1 CM PM (deg)    125.8    126.1    122.4    ota1_loop cm_pm_deg
OTA2 gain (dB)      55.6     56.7     53.3     ota2_loop gain_db (no locked row; 59.9-60.8 with the first-cut Rs2 = 100 kOhm)
OTA2 PM (deg)       75.6     81.6     73.2     ota2_loop pm_deg
OTA2 CM PM (deg)    128.4    128.5    125.8    ota2_loop cm_pm_deg
int1 noise (uV)     19.5     18.7     20.6     int1_noise vn_uv, 20 Hz-20 kHz
capbank DNL (LSB)   0.0006   0.0004   0.0006   capbank dnl_lsb (monotonic = 1)
==================  =======  =======  =======  ======================================

- capbank over mismatch (20 samples, tt): DNL 0.0022-0.0115 LSB, monotonic in every sample.
  C(0) = 7.919 pF, C(63) = 16.620 pF, mean step 138.1 fF (tt).
- Loop crossover of int1 at tt: 5.9 MHz at code 0, 10 MHz at code 63 (the plan's range is 6-10 MHz).
- Supply current at tt, averaged over the last clock of a 12 us transient from the VDD ramp:
  ota1 108 uA (budget 120), ota2 59 uA (70), bias cell 13.8 uA (25) plus the bench's 10 uA IBIAS.
- Headroom at ss_cold (1.7 V, -20 C): ota1 tail node 0.34 V, stage-1 outputs 0.98 V, output CM 0.91 V.
- Start-up from the VDD ramp with RST_N low for 4 us, then the clocked CMFB (transient part of
  ota1_loop / ota2_loop, code 63): outputs settle at 0.898-0.917 V (VCM 0.9 V) at every corner, the
  differential output stays at 0; the output CM peaks at 1.32-1.42 V during the ramp and reset and
  comes back (no latch to a rail).

Short of the design targets: the OTA1 DC gain is 64-67 dB against the 70 dB target (the locked row
is 60 dB). Half of the stage-2 output conductance is the next stage's R2 = 110 kOhm; the rest is the
stage-2 devices and the stage-1 CM sense resistors (2 MOhm). More gain needs a longer stage-2 PMOS
(more gate load on x1, less phase margin at code 0) or a larger R2.

Method notes
~~~~~~~~~~~~

- Differential loop: Tian's double injection at the OTA outputs (0 V source and current source per
  side) in a replica of int1 built from the same cells in the bench. The loaded OTA gain is taken
  from the two injection runs: vx = Au vin - Zd ix in both gives Au and Zd, then Au Zl/(Zl + Zd).
- Common-mode loop: the SC CMFB loop lies entirely inside the OTA, so no probe at its pins breaks it.
  Currents injected at the output CM and at the control node give the 2 x 2 Y matrix; its
  non-reciprocal part is the sinks' gm and T = gm Yf/(Yo Yc + Yf (Yo + Yc)) is their return ratio.
- The PHI switches are held static for the AC runs (PHI1 held, then PHI2 held; the worst is printed).
  The CMFB control node then has no DC path: it is held through 1 GOhm at the level that gives the
  output CM of the transient's last clock (secant steps on the operating point).
- int1_noise: .noise with the sparse solver; ngspice has no periodic noise analysis, so it is an
  estimate with the CMFB static. A scratch run with per-device contributions showed the poly
  resistors making noise: each Rin 6.1 uV, each Rk1 4.7 uV, each Ru1 3.0 uV input-referred; the input
  pair 6.4 uV and the loads 5.5 uV per device (tt).

Design failures met (cause and fix)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Regular-Vt PMOS loads leave no headroom. pfet_01v8 needs VSG ~1.2 V at 10 uA (L=4 W=40), 1.27 V at
   ss_cold: the stage-1 outputs would sit at 0.43 V with the NMOS pair's tail near 0.35 V. Fix:
   pfet_01v8_lvt loads (VSG 0.6 V tt, 0.76 V ss_cold) and lvt stage-2 devices of the same type.
2. Transmission gates at VCM = 0.9 V nearly off at ss_cold. A regular W=8 TG measured 15 kOhm at
   ss_cold (body effect on the NMOS, \|VT\| ~1 V on the PMOS). Fix: lvt TGs in the capacitor arrays
   and the reset switches (W=8: 1.2 kOhm at ss_cold); array TGs scaled with each bit's capacitance.
3. Stage-2 current 25 % above plan, OTA1 at 130 uA against a 120 uA budget. An lvt L=1 PMOS carries
   1.24x its geometric share next to the L=2 loads at the same VSG. Fix: stage-2 W 135 -> 108 um
   (ota1) and 75 -> 60 um (ota2): 108 uA and 59 uA.
4. Phase margin 63.5 deg at ff_hot, code 0 (Rz = 5 kOhm, Cc = 3 pF), under the 65 deg target. Cause:
   the 63 off units load the output with ~9 pF to VCM. Fix: Rz ~6 kOhm (zero in the left half plane
   below the code-0 output pole) and Cc 3.3 pF: 65.6 deg at ff_hot. Rz = 7 kOhm gave more margin
   but pushed the code-63 crossover to 17.6 MHz.
5. AC operating point with the SC CMFB static: the control node has only capacitors and off switches
   on it. Held through 1 TOhm, the switches' picoamp leakage moved it 170 mV and the outputs sat at
   0.05 V. Fix: 1 GOhm and secant steps to the transient's output CM.
6. A Tian probe at the OTA pins measured a CM loop gain of -120 dB: the CMFB loop (outputs -> Cf ->
   ctl -> sinks) does not pass through the pins. Fix: two-port return ratio at the control node.
7. The loaded OTA gain read as v(x)/v(in) in the voltage-injection run gave 97 dB: the injected
   voltage, not the OTA, drives most of the load current. Fix: Au and Zd from both injection runs.

Quantizer
---------

Blocks: ``comparator`` and ``summer`` (cells), and the parent ``quantizer`` (summer, threshold
ladder and four comparators). Benches: ``comp_offset``, ``comp_decisions``. Table: ``design/tables/comp_delay.csv`` from
``design/comp_delay.py``. All figures are schematic (junction areas and estimated wire loads).

Circuit
~~~~~~~

- Comparator: StrongARM with two NMOS pairs on one tail, the signal pair (INP/INN) and the
  reference pair (REFP/REFN); DX collects INP and REFN, DY collects INN and REFP, so at the
  threshold both sides hold one device at CM + t/2 and one at CM - t/2 and the threshold does not
  depend on the pairs' non-linearity. Outputs go through skewed inverters (switching point about
  0.6 V) into a NOR SR latch that holds Q/QB while the StrongARM precharges. Input pairs W/L = 2/4,
  latch NMOS 2/1, latch PMOS 2/0.3. Since the kickback fix below: each of the four inputs reaches
  its gate through a minimum transmission gate onto its own 42 fF MIM hold capacitor; the
  switches track while NOR(CLK, CKE) is high, CKE being CLK through four local inverters that
  drives the tail and the precharge switches, so they open before the evaluation and close after
  it; TAIL is precharged to VDD with the drain nodes.
- Summer, per side, first cut (the values these notes' figures were measured with): Rs2 = 100 kOhm
  (int2), Rs1 = 700 kOhm (int1, d2 path), 4 x Rs3 = 1.6 MOhm (ELD, D/DB), 2 x Rsk = 1.1 MOhm (DACk2),
  2 x Rsd = 1.1 MOhm (dither); Thevenin 56.9 kOhm. Since replaced by the loop design's values
  (now, after the delayed loop's re-derivation: Rs2 = 50 kOhm, Rs1 = 1.186 MOhm, Rs3 = 1.177 MOhm,
  Rsk = 0.949 MOhm, Rsd = 1.898 MOhm, Thevenin 36.5 kOhm; "Loop delays and the nominal" below) and a
  23 | 2 | 2 | 2 | 23 ladder (thresholds +-2/52 and +-6/52 of VREFP - VREFN, +-0.038 V and
  +-0.115 V, +-0.25 a and +-0.75 a with a = 0.1538). All summer resistors are
  res_high_po W = 0.35 um, so their substrate capacitance on QP stays about 0.2 pF.
  Element switches: NMOS W = 1.5, PMOS W = 6 (L = 0.15), 930 and 950 Ohm at ss_cold (0.085 % of
  1.1 MOhm, operating point); the PMOS n-well is tied to VREFP.
- Ladder (first cut): 34 units of 10 kOhm (W = 1 um) from VREFP to VREFN, 11 | 4 | 4 | 4 | 11.
  Thresholds +-4/34 and +-12/34 of VREFP - VREFN = +-0.1176 V and +-0.3529 V, i.e. +-0.25 a and
  +-0.75 a with a = 0.4706. Now 52 units, 23 | 2 | 2 | 2 | 23 (above).
  Each comparator reference input has its own 10 kOhm + 42 fF MIM filter.

Results (schematic)
~~~~~~~~~~~~~~~~~~~

==========================================  ==========  ==========  ===========
Figure                                      tt          ss_cold     ff_hot
==========================================  ==========  ==========  ===========
comp_offset offset_mv, nominal devices      -1.54       -7.63       +10.85
comp_offset offset sigma, 30 samples (mV)   5.12        not run     not run
comp_offset icomp_ua (per comparator, uA)   0.47        0.42        0.56
decision time, 0.3 mV overdrive (ns)        6.6         9.7         5.8
decision time, 100 mV overdrive (ns)        4.4-4.7     5.0-5.3     4.4-4.6
==========================================  ==========  ==========  ===========

- Offset: ``signoff sim signoff/adc.toml comp_offset --corner tt --samples 30`` (kit tt_mm
  section, signoff's seeds 1-30): sigma 5.12 mV, mean -1.02 mV, range -13.2 to +12.1 mV;
  34 s a sample (42 s at most). Comparator 3 (threshold +0.75 a) is the one measured, inside the
  whole quantizer, driven through the summer.
  The nominal rows: ``signoff sim signoff/adc.toml comp_offset --corner C --samples 0``. The
  systematic part moves with the corner (-7.6 mV at ss_cold, +10.8 mV at ff_hot, 2-3 % of the
  0.353 V threshold, under 5 % of the 0.235 V level spacing): the reference filter capacitors are
  MIM and the summer node's capacitance is mostly poly-to-substrate, and the two move apart over
  the passive corners; the evaluation kick itself changes with VT.
- Offset budget (weights from gate-offset injection in the quantizer at tt, nominal devices): each
  high-side input device (CM + t/2) reaches the input with a weight of 2.2 (gm ratio 2/(1 + 0.3)
  times 1.4 from the evaluation kick on the summer node), the low-side devices 0.3, the latch NMOS
  0.3, the latch PMOS 0.1, the precharge switches and output inverters 0. With the kit's
  3.356 mV um (NMOS) and 5.856 mV um (PMOS) this predicts 4.5 mV.
- Decision time (``python3 design/comp_delay.py``): CLK at VDD/2 to Q at VDD/2, threshold +0.75 a,
  each input through 57 kOhm onto 55 fF. The 20 ns budget at ss_cold holds with 2x margin down to
  0.3 mV of overdrive. Below 0.3 mV the solver's node tolerance decides the time.
- Quantizer thresholds (scratch transient of the quantizer at tt: static D = 0011, K2 = 10,
  DT = 10, O1 at VCM, O2P - O2N ramped so that QP - QN goes from -0.51 V to +0.51 V and back in
  400 clocks each way, 2.56 mV a clock; reltol 1e-4, 20 ns maximum step; the input read 10 ns
  before each edge; scratch deck, not committed): the thresholds,
  bracketed by the up and down ramps, are -351.9, -118.1, +118.1 and +351.9 mV (+-1.0 mV)
  against the ladder's -352.9, -117.6, +117.6 and +352.9 mV; Q0 sets first and the code stays a
  thermometer throughout.
- Supply: dynamic only; 0.47 uA per comparator at tt (VDD current of the quantizer / 4 during the
  ramp, 2.56 MHz), budget 3 uA. The summer draws nothing from VDD; the ladder takes 2.9 uA from the
  references.
- Kickback (first cut, before the input switches): at the evaluation edge the four comparators'
  gate charge pulled QP/QN down by about 120 mV (common mode) and shrank QP - QN by 20-30 % for
  the first nanosecond; the reference filter capacitors (42 fF, about a quarter of the QP node)
  made the reference inputs lose about the same share. With the summer's final values that
  balance left the thresholds 1-3 % small (below, and failure 8).

Decisions against overdrive (design review, RV-13)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/comp_decisions.sp`` drives the quantizer through the summer's own inputs: int2's outputs
from ideal sources behind the OTA's output impedance, taken as Rhf || L with Rhf = Rz + 1/gm2
(9.3 kOhm for ota2, 7.8 kOhm for ota1: the Miller capacitor closes stage 2 into a diode through
Rz above the loop's crossover) and L = Rhf / (2 pi 6 MHz), so the source is stiff at DC and
9.3 kOhm at the kick's frequencies; only the routes' capacitance sits on those nodes (the OTAs' own
would make them stiffer). int1's outputs rest at VCM; ELD, DACk2 and dither are frozen at
differential zero; references through 10 Ohm. CLK comes through clkgen's buffers (clkbuf_1,
clkbuf_4) with its route and lumped gate loads; SET/RES drive clkgen's completion gates. QP - QN
is set for one clock each at every threshold plus +-60, 30, 10, 3, 1.2 and 0.3 mV (48 clocks,
the level moving 10-20 ns after the falling edge); each comparator's overdrive is read 1 ns
before the bench clock's rising edge, before the kick, and its Q 175 ns after it. Every decision
of every comparator is judged (192, of which 184 at 1 mV or more). reltol = 1e-4, 20 ns
maximum step, as in ``comp_offset``. The row ``comparator_decisions`` holds
``comp_decisions.decision_errors`` (wrong decisions at 1 mV or more) to 0 at every corner.

``signoff sim signoff/adc.toml comp_decisions --corner tt,ss_cold,ff_hot`` (schematic, nominal
devices):

==========================================  ==========  ==========  ==========
Figure                                      tt          ss_cold     ff_hot
==========================================  ==========  ==========  ==========
first cut: decision_errors (>= 1 mV)        6           4           6
first cut: worst_wrong_mv                   3.12        1.19        3.03
first cut: errors below 1 mV (of 16)        4           4           4
first cut: kick_mv (QP - QN, 3 ns)          34.9        31.6        38.6
with input switches: decision_errors        0           0           0
with input switches: worst_wrong_mv         0           0           0
with input switches: errors below 1 mV      0           0           0
with input switches: kick_mv                0.03        0.11        0.01
==========================================  ==========  ==========  ==========

- First cut (comparator of commit 9a15325, same bench with 1 mV in place of 1.2 mV): every
  wrong decision had the threshold pulled toward zero: comparator 3 said 1 at -3.1 mV (tt) and
  comparator 0 said 0 at +3.1 mV, comparators 2 and 1 at 1.1 mV; no decision was wrong at 10 mV
  or more at any corner. So the kick cost decisions only within 1-3 % of the threshold (1-4 mV
  at +-0.75 a), under the 5.1 mV sigma of the random offset and far inside the 77 mV level
  spacing; ``comp_offset`` (nominal devices) read -3.92 / -2.44 / -5.36 mV at tt / ss_cold /
  ff_hot. It was mended all the same, since the error was systematic and moved with the corner.
- With the input switches and the TAIL precharge every decision is right down to 0.3 mV at the
  three corners; ``comp_offset --corner tt --samples 0`` reads +0.58 mV (was -3.92 mV) and
  icomp_ua 0.54 (was 0.48; budget 3).
- The hold capacitors take the kick as the summer node did: at tt, before the TAIL precharge, the
  kick took the held difference from 60.2 to 47.2 mV (a division by ~1.3, against ~1.4 on the summer
  node) and the pairs' common mode fell ~160 mV. The input devices' offset weights (offset budget
  above) were found before the switches; the switches' local clock adds ~0.3 ns to the decision
  time of the table above.
- Solver: the tt run's deck with reltol = 1e-5 in place of 1e-4 (scratch copy, not committed;
  20 ns maximum step, 180 s against 125 s) gave the same figures, the same 192 decisions and
  overdrives within 0.03 mV. A copy with reltol = 1e-5 and a 5 ns maximum step was stopped
  unfinished (about 40 minutes projected).


Design failures
~~~~~~~~~~~~~~~

1. **NAND latch on the StrongARM outputs: +-9.4 mV hysteresis.** A NAND SR latch loaded OUTP/OUTN
   by a gate capacitance that depends on the stored bit (the series NMOS's source is grounded or
   floating), so the previous decision favoured itself: a slow ramp tripped at +9.6 mV going up and
   -9.1 mV going down (single comparator, tt). Fix: an inverter on each output (input capacitance
   independent of the state) and a NOR SR latch: 0.0 / 0.5 mV.
2. **Output inverters fired on the common-mode dip: Q glitched every clock near threshold.**
   With a 0.85 V inverter, OUTP/OUTN both dip to about 0.83 V (the latch's metastable point) before
   they split; at 0.3 mV of overdrive RES pulsed to 1.5 V and Q fell to 0 and back each clock.
   Fix: skewed inverters (NMOS 2/0.15, PMOS 0.84/0.5, switching point about 0.6 V) and a wider
   latch PMOS (metastable point about 0.9 V): no glitch at 30 uV of overdrive at tt, ss_cold
   (dip 0.70 V) and ff_hot (dip 0.98 V).
3. **ngspice's default reltol decides near-threshold inputs.** With reltol = 1e-3 the time step
   across the regeneration is too long: with a 20 ns maximum step the comparator gave wrong
   decisions at 25 mV of overdrive, and at 2 ns it scattered by +-3 mV around the threshold. A
   0.5 ns step at reltol 1e-3 is still wrong; reltol = 1e-4 (or trtol = 1) gives the decisions of
   a 0.1 ns-step run even with a 20 ns maximum step. Fix: ``.options reltol=1e-4`` in
   ``comp_offset``. Any bench with the quantizer in it (``loop``, ``loop_cal``, ``cosim``) needs the
   same, or its bitstream near the thresholds is numerical.
4. **Evaluation kickback moved the thresholds by 8-10 %.** QP/QN carry four comparators' gates
   through 57 kOhm; at each rising edge their channel charge shrinks QP - QN by about 20 % before
   the decision, while a stiff reference did not shrink: thresholds read +29 mV (comparator 3) and
   +12 mV (comparator 2) high. Fix: one RC per reference input (10 kOhm + C_f) with C_f near a
   quarter of the QP node: 55 fF gave +8 %, 35 fF -5 %, 42 fF -1.6 %/+1.1 %; the final sizing
   reads -2.2 / +1.4 mV (comparators 3 / 2, tt).
5. **Latch NMOS too small: offset sigma 7.0 mV (30 samples, tt).** At W/L = 1/0.3 the latch NMOS
   had sigma VT = 10.6 mV (the kit's size factors raise it above 3.356 mV/sqrt(WL)) and half of the
   variance; the input pairs (2/2) were weighted 1.9 in the quantizer. Fix: latch NMOS 2/1, input
   pairs 2/4 (8 um^2): 5.48 mV; with the PMOS latch 2/0.3 (failure 2): 5.17 mV, and 5.12 mV with
   the final bench (1.5 mV a clock).
6. **PMOS switch wells at VDD conducted from VREFP during the supply ramp.** With the references
   present while VDD ramps from 0, each summer PMOS switch's source-well diode was forward biased
   (98 mA from VREFP in the bench's operating point). Fix: the switches' n-well is tied to VREFP,
   their source (no body effect either).
7. **Delay-table source model.** A lone comparator on the summer's full 220 fF against a 42 fF
   reference saw a threshold 0.1 V off and never decided one way; the table now drives all four
   inputs through 57 kOhm onto 55 fF (a quarter of the node, as each gate sees in the quantizer).
8. **Evaluation kick moved the thresholds by 1-3 % at every corner (design review, RV-13).** With
   the summer's final values (38.4 kOhm, thresholds +-0.038 and +-0.115 V) the 42 fF reference
   filters no longer matched the QP node, and a capacitance ratio (MIM against poly-to-substrate
   and gate) cannot match at all corners: ``comp_decisions`` found 4-6 wrong decisions at 1-3 mV
   of overdrive at tt, ss_cold and ff_hot. Fix: isolation, not a new balance: each comparator
   input tracks onto its own 42 fF hold capacitor through a transmission gate that opens before
   the tail conducts, so the kick lands on four identical nodes and, at the threshold (INP = REFP,
   INN = REFN), takes the same voltage from both pairs.
9. **With the switches, the +-0.75 a thresholds still read ~2 mV large: TAIL crept up all
   through the low phase.** A floating TAIL charged through the pairs' subthreshold current (0.3 V
   after 20 ns, still rising at the next edge), so the gates kept drawing charge through the
   tracking switches, ~20 nA; through the ladder's ~140 kOhm that held the reference pairs 3.4 mV
   above the signal pairs in common mode at the edge (QP/QN: 0.6 mV through 38 kOhm), and the
   pairs' unequal gm at 0.35 V from balance turned it into ~2 mV of threshold (comparators 3 and 0
   wrong at 1.2 mV). Closing the switches only after the tail had opened (NOR(CLK, CKE)) did not
   change it. Fix: TAIL precharged to VDD with DX/DY (one more 0.5 um PMOS): the pairs are off in
   precharge and draw nothing; no wrong decision at 0.3 mV.


Open points
~~~~~~~~~~~

- G(Rs2)/sum(G) of the first-cut summer values was 0.569, not the 0.47 used for the thresholds.
  Closed: summer and ladder both follow design/loop_design.json, whose a is now the ladder's own,
  (2/52)/0.25 = 0.1538 (it was 0.152, 1 % under the ladder's, before the delayed loop's design).
- QP/QN form a pole with the summer: 56.9 kOhm with about 0.25 pF (0.4 pF during evaluation):
  14-23 ns, plus the evaluation kick above. The loop's excess-delay budget should include it.
- Closed by the input switches: the reference filter capacitance no longer has to match the
  summer node's for the thresholds (it did in the first cut, to within a few mV at one corner).
- Not run with the input switches: comp_offset over mismatch (30 samples), the decision-time
  table (``design/comp_delay.py``), the quantizer ramp, and the long loop records. The switches
  cost the loop's simulation about 18 % (a 40-clock copy of the loop50 deck with device bypass,
  run side by side with the previous comparator: 178 s against 151 s, 48,734 against 46,910
  Newton iterations; scratch decks) and add 92 transistors. The hold capacitors add ~0.2 pF to QP/QN while tracking: the summer's pole
  (above) is to be measured again for the excess-delay budget.
- Not run: offset over mismatch at ss_cold and ff_hot; the quantizer ramp at ss_cold and ff_hot.

Clock generator and retime, second cut
--------------------------------------

Blocks: clkgen, retime (cells), with the comparator's SET/RES brought out through the quantizer.
What changed from the first cut and why is in clkgen's header comment and, for retime, in
"retime's clock phases and reset" below; the figures are in the logic notes (Calibration logic,
clocking and retiming: design notes). The benches were scratch decks run through ``signoff sim``
with the kit's models (clkgen + retime + the quantizer with adc_core's loads, 46 clocks with a
reset pulse, a moving k1 and a quantizer input stepped every clock; and a 40-clock copy of
``loop_bench.inc`` ending in ``quit``); they are not committed.

retime's clock phases and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Quantizer data: latches open while CLK is low. The comparators' SR latches hold Q through the
  low phase and change only after a decision (>= 2.6 ns after the rising edge), when these latches
  have closed: each SR latch is the master of a falling-edge flop whose slave is in retime. D
  changes on the CLK falling edge and holds for a clock: the main DACs and the ELD elements switch
  Ts/2 after the comparators sample (NRZ, delayed exactly half a clock).
- k2 and dither: the same latches. The logic launches them from flops on LCLK (CLK through the
  clock gate), a clock gate, a clock tree and a flop after the CLK rising edge, when these latches
  have closed (~0.1 ns after it): lock-up latches between the logic and the DACs, as in a scan
  chain.
- k1: a hold latch open while CLKH is high (from t_DL after CLK falls to CLK rising), then a drive
  latch open while CLKD is high (from the last comparator decision to DL2, shortly after CLK
  falls). k1 launched at edge n drives the DAC from n + 1 + t_CLKD to n + 2 + t_CLKD, exactly one
  clock, after the comparators of edge n + 1 have decided. The hold latch closes at edge n + 1,
  before k1 moves, and opens again at n + 3/2 + t_DL, after the drive latch has closed with DL2
  (also when a comparator is undecided and CLKD is only the pulse after CLK falls), so the drive
  latch cannot catch the next sample. The pair is the first cut's falling-edge flop and delayed
  rising-edge flop, with the master of the second folded into the first.
- No set or reset. CLK runs during reset (clkgen does not gate it), and the logic holds k1 = k2 =
  dither = 10 (differential zero) from RST_N falling until two clocks after it rises. So the K2
  and dither latches are at 10 half a clock after RST_N falls and the K1 latches one and a half
  clocks after; the integrators are shorted by RST (straight from RST_N) meanwhile, so nothing of
  those clocks is integrated. D follows the comparators in reset as at any time: it is the loop's
  state, with no idle value to force. With no asynchronous pin, nothing in retime can go
  metastable on RST_N's release.
- CLK must run whenever VDD is up. The latches are dynamic since the third cut (below) and hold for
  at most ~200 ns; with CLK stopped their storage nodes leak to undefined levels, and the output
  stages and the DAC switches they drive pass through mid-rail (design review, RV-20).

Design failures
~~~~~~~~~~~~~~~

1. **Self-timed CLKD alone: a missing CLKD and PHI2 in some clocks.** First try: CLKD = CLK AND
   all four comparators decided, PHI2 = CLKD AND the delay line. With trap or gear at reltol 1e-3
   and no step limit, a comparator started near balance stayed at its metastable point for the
   whole high phase (the steps grew to 100 ns across it; an implicit step much longer than the
   latch's regeneration time damps the unstable mode instead of growing it), so that clock had no
   CLKD and no PHI2 (1 clock in 44 at tt with trap, 1 at ff_hot, 1 at tt with gear). Fix: CLKD
   also rises when CLK falls if a comparator is still undecided (CLKB.DL2), and the phases come
   from CLK and the delay line only. The stalled comparator itself still gives its previous
   decision in that clock: a simulator setting, as in the first cut.
2. **Kit delay cells are fast in the kit's netlists.** dlygate4sd3_1 is 0.24-0.37 ns and
   clkdlybuf4s50_1 0.25-0.50 ns a cell over the corners (no wiring or junction capacitance in the
   netlists; the kit's timing tables give about 0.5 ns at tt). Four cells gave a 1.3 ns PHI gap at
   tt; eight gave 2.6 ns at tt but 1.83 ns at ff_hot at the complements' 90 % level (one driver
   stage less on that side). Fix: ten cells.
3. **Kit flops glitched at every CLK falling edge under trap.** dfxbp_1 flops on CLKB holding 1
   (K2A, dither A) dropped to 0 for about 1 ns at each falling edge with trap and the loop benches'
   tolerances (abstol 1e-10, vntol 1e-5, chgtol 1e-13): a stack node inside the flop rang to
   -2.3 V at the first short step after the clock's breakpoint (the kit netlists give those
   nodes no junction capacitance). Fix: the retime cells are latches; none glitched in the same
   runs.
4. **A flop let new data through at its inactive edge.** The DACk1 hold flop on not(DL) saw k1 move
   (3 ns after the CLK rising edge, master closed) 0.7 ns before its clock's falling edge; with
   gear and the loop tolerances the new value went through master and slave in one 0.2 ns step
   (the cells' internal delays are ~30 ps, so the solver cannot order master opening and slave
   closing). Fix: a storage cell's data may move only after the cell has closed, never while a
   flop's master is closed.
5. **Storage cells clocked at quiet instants lost their state.** With retime's latches open during a
   pulse from CLK falling to DL falling (3 ns later), RSYNC on DL falling and the DACk1 flop's clock
   falling with DL4, trap with the loop tolerances at tt gave 13 wrong quantizer-data samples in 164
   (all four bits in three clocks: latches closing onto still data took the other value) and a RSYNC
   flip before the reset release; with latches on CLK and the DACk1 flop on CLKD, 1-2 DACk1 errors
   in 36 clocks at every corner and method, where the flop missed a capture as a 1.3 ns step crossed
   CLKD's rising edge (ff_hot, gear). Cause: 3 ns after an edge the steps have grown to 0.5-1.3 ns,
   ten or more times the cells' internal delays, so the state of a cell that switches then is
   whatever the end-point solve settles on. Fix: every storage cell is a latch that closes on a CLK
   edge or within ~0.6 ns of one (where the bench clock's breakpoints keep the steps short) and
   opens onto still data; the DACk1 second stage is a latch open while CLKD is high. With that, 6
   runs (trap and gear at tt, ss_cold, ff_hot, 41 clocks each) gave no K1 error and no change of a
   latch with constant input (<= 0.2 mV), and one quantizer-data error in 984 samples (below).
6. **Not fixed: a latch whose input moves while it is closed can still flip under the loop
   tolerances.** One retime latch in 984 followed its comparator's output while closed (gear,
   ss_cold): the comparator's SR latch switched within a 0.3 ns step and the closed latch's
   storage node followed through its off input stage. Flops have the same exposure (the slave
   while the master moves: one error in 164 in a flop variant). With ngspice's default abstol,
   vntol and chgtol there was no error in the clock bench (trap and gear, tt, an earlier variant
   with the same exposure) and the loop's retime outputs moved only on CLK falling edges.
7. **Not fixed in the cells: the loop benches step over the delay line.** In the whole loop with
   trap and the loop tolerances, ngspice took one ~1 ns step across the CLK rising edge in 5 of 31
   clocks, and the ten-cell line (~3 ns) went high in that same step: PHI2 rose with CLK. No solved
   point had both phases above 10 % of VDD (the switch states jump from PHI1 to PHI2 between two
   points, so the CMFB sees no overlap), but no gate delay survives a step longer than itself.
   A bench that resolves the clock edges keeps every delay (breakpoints every 0.25 ns for 5 ns
   after each edge: no gap lost in 31 clocks); ngspice's default tolerances alone did not (4 of 31).

Open points
~~~~~~~~~~~

- The loop benches' settings: under them the kit cells' delays and states are not resolved
  (items 5-7). Candidates measured on the 40-clock loop: default tolerances (6.2 s a clock, the
  retime outputs right, PHI2 with CLK in 4 of 31 clocks), ``bypass=1`` (3.0 s a clock, as the
  loop settings otherwise), and the bench clock as a PWL with breakpoint vertices every 0.25 ns
  for 5 ns after each edge (loop tolerances otherwise: every gap resolved, 3.5-3.6 ns at tt, the
  retime outputs right, 7.3 s a clock).
- Speed: the second cut did not make the loop faster (4.11 against 4.03 s a clock, same deck back
  to back): 17 % fewer MOS and equations, but 7 % more Newton iterations and 12 % more time points.
  The 1 s a clock of the plan is not met by the cells; the time is in the device loads of all
  932 MOS at about 540 iterations a clock.
- The delay line was 80 of clkgen's 235 transistors: the kit's delay cells are 0.24-0.5 ns each
  in their netlists, and both phase gaps need >= 2 ns at ff_hot. Replaced by a shorter line with
  long-channel inverters (next section).
- Rerun with the second cut: the smoke run (``make smoke``: the same code steps as before,
  ``doc/notes_logic.rst``) and comp_offset at tt with nominal devices (-3.921 mV, -3.927 mV
  before). Not rerun: ``cosim``, the loop records, the comparator's offset over mismatch and
  ``design/comp_delay.py``'s table (its netlist now carries the SET/RES loads).


Where the loop's time goes; a delay line with few switching nodes
-----------------------------------------------------------------

Runs: copies of the deck that ``signoff sim signoff/adc.toml loop50 --corner tt`` writes, cut to
20 and 40 clocks (code 63, tt), one option changed at a time, ``rusage all`` and the accepted time
points written before ``linearize``; scratch decks, not committed. Counts of time points and Newton
iterations do not depend on the machine's load; seconds do (three to eight runs at once here).

- At the loop benches' setting (gear, KLU, ngspice's default tolerances, 20 ns step limit) the loop
  took 208 accepted and 83 rejected time points and about 1,500 Newton iterations a clock; device
  loads were 78 % of the time, factoring 11 %. 98 of the accepted points fell within 10 ns after
  the rising edge and 88 after the falling edge: the ten-cell delay line (40 switching nodes an
  edge), the comparators, the retime latches and the DAC elements.
- One option at a time: chgtol = 1e-13 halved the time points (abstol = 1e-10 and vntol = 1e-5 did
  nothing to them); trtol = 20 cut them by 43 %; a 50 ns step limit by about 12 a clock; device
  bypass cut the time by about 35 % at the same iteration count; itl4 = 40 changed nothing (the
  rejections are truncation-error rejections, not Newton failures).
- Failure: **looser charge or truncation tolerances stall the comparators.** With chgtol = 1e-13,
  reltol = 3e-3 or trtol = 20 (each with bypass), 6 to 9 of 24 recorded clocks had no CLKD: a
  comparator stayed at its metastable point for the whole high phase. Cause: with a small initial
  imbalance the regenerating nodes' truncation error is below the absolute charge tolerance, the
  steps grow, and an implicit step much longer than the latch's time constant damps the unstable
  mode instead of growing it. A 50 ns step limit with bypass let one retime latch follow a moving
  input (24 clocks). Fix: the loop benches keep the default tolerances and the 20 ns limit; the
  cost is taken out of the circuit's switching instead.
- Fix for the delay line: DL is now two kit delay cells (DL2 for CLKD's fall) and two
  long-channel inverters (L = 2 um) closed by two kit inverters (``cells/clkgen.spice``): 8
  switching nodes an edge instead of 40, 24 transistors instead of 80. CLKH now opens at DL
  (3.6-5.4 ns after CLK falls) onto still data, and still closes on the CLK rising edge.
  Iterations: 46,739 against 61,001 for the same 40 clocks (-24 %). The new bench ``clk_gaps``
  holds the plan's 2 ns non-overlap as the project's row ``phase_gap``: smallest gap 2.68 ns at tt,
  3.11 at ss_cold, 2.35 at ff_hot (``signoff sim signoff/adc.toml clk_gaps --corner
  tt,ss_cold,ff_hot``; the ten-cell line gave 2.37 ns at ff_hot in a scratch copy of the same
  deck). loop50 with it: flips 0 and missing phases 0 at tt, ss_cold and ff_hot, idd_ua 186.4,
  180.9, 190.4; 410-433 s a corner with about eight runs on the machine, against 573 s for the
  ten-cell line at tt with fewer (``signoff sim signoff/adc.toml loop50 --corner
  tt,ss_cold,ff_hot``).

- clkgen's reset resampling, for the record (moved here from the cell's header, RV-24): RSN1
  follows RST_N while CLK is low and RSYNC takes RSN1 while CLK is high (a rising-edge flop whose
  master output is used too). A sample of the asynchronous RST_N caught metastable as CLK rises can
  only delay PHI1's fall by its resolution time; PHI2 looks at RSYNC t_DL later, some 50-80 time
  constants of a kit latch's regeneration. Entering reset, a PHI1 rise in the gap after the falling
  edge comes early at worst.
- Failure (design review, RV-16): **the phase gap fell under 2 ns at the fastest crossing.** At ff,
  -20 C, 1.9 V with res and cap low clk_gaps read phase_gap_ns = 1.938 (the three corners 2.35-3.11
  ns). Cause: the gap is t_DL less one driver stage, and the line's delay is least where the
  transistors are fastest, cold at high supply, which the locked corners (ff is hot) do not reach.
  Fix: the long-channel inverters at L = 2.2 um instead of 2 (a stage's delay goes about as L
  squared: it drives the next such gate): 2.191 ns there, 2.713 at ff_hot, 3.067 at tt, 3.552 at
  ss_cold and 4.123 at ss, 85 C, 1.7 V; the shortest phase 189.5 ns at the slow corners
  (``signoff sim records/crossings.toml clk_gaps --corner ff_cold_hv,tt,ss_cold,ff_hot,ss_hot_lv``;
  the case stands in runs/crossings.md). clk_gaps now also prints phase_min_ns and clkd_clkh_ns.
- Tried, not adopted: clkgen in hand-written static gates (83 MOS against 180 of kit cells, fewer
  stages to CLKD) took 11 % fewer Newton iterations in a scratch loop50 copy at tt (1,063 against
  1,193 a clock) with flips 0 and missing phases 0 at the three corners (loop50). It held its gap
  at the fast crossing with a res_xhigh_po resistor in the delay line, whose temperature
  coefficient ngspice drops (known on these machines), and replaced the kit latches of the reset
  synchroniser by static latches with weak keepers, the kind of storage node that jumped in
  retime; for 11 % it was not worth those two risks in this step.

A wrong retime capture is a numerical jump of a kit latch
---------------------------------------------------------

The cancel record (``signoff sim records/loop_record.toml cancel --corner tt``: 624 clocks, the
benches' default tolerances, the delay line of kit cells and long-channel inverters, the
comparator before its input switches; 4,603 s) had 3 retime captures in 608 clocks not equal to
the comparators' decisions, and the co-simulation one in 104 (Loop design and integration, item
13). The same deck cut to 125 clocks and saving the D2 latch's internal nodes at every time point
(scratch copy, 835 s; the record is the same up to there: the run is deterministic) shows the
first of them, 122.02 Ts: comparator 2 decides 7.8 ns after the rising edge (RES rising, its SR
latch's Q falling); in the 0.25 ns step where that Q has moved only from 1.80 to 1.76 V, the closed
latch's storage node jumps from 1.80 to 0.15 V and its output follows, while the latch's input
inverter (the only path from D, through a clocked inverter whose gates are off) has not moved at
all. No current in the circuit can do that: the kit's schematic netlist gives the storage node
no junction or wiring capacitance, so over a 0.25 ns step its companion conductance is negligible
against the transistors', the step's equations have the latch's two states as two roots, and
Newton's iterations, taken far by the comparator regenerating next to it, ended on the other one.

Why it matters more than any other setting: a wrong capture drives the main DAC one level wrong
for a clock, a charge at the first integrator's input that the loop does not shape. One such
error in 1,024 clocks alone limits the -3 dBFS SNDR to about 48 dB (a power of 0.5^2 / 1,024
in full-scale units, white, 1/64 of it in the band, against 0.25 of signal), so the 47-53 dB of the earlier
records (2-5 wrong captures each; Loop design and integration, items 10-11) is what these errors
predict, and a loop figure needs none in its record.

A faster place to judge it: the quantizer and retime alone (comp_decisions' drive and clocking,
retime's latches on the comparators' outputs, the summer's input set each clock to a random level
within 4 mV of one of the four thresholds, 406 clocks, the loop benches' setting; a scratch deck
first, now ``benches/retime_captures.sp``) reproduces the jumps: 7 wrong captures with KLU (662 s),
and 3 with ngspice's sparse solver and the OTA outputs' inductive part replaced by 1 Ohm
(1,144 s), so the solver's factorisation is not the cause.

First try, a static latch with a capacitive storage node (16 transistors: an input inverter, a
clocked inverter into the storage node S, S's inverter, a minimum clocked keeper back into S, and
the kit latch's output stages; a 20 fF MIM on S). It seemed to work on the scratch deck (0 wrong
captures at tt, ss_cold and ff_hot; 2 at tt without the MIM), but ``benches/retime_captures.sp``,
the same circuit with other offsets (seed 1 of ``design/retime_levels.py``, 400 clocks then), gave
4 at tt. Saving the latch's nodes at every time point around the first (clock 26, tt): with CLK
high and comparator 2 still undecided (its Q fell only 5.9 ns later), S fell from 1.80 to 0.55 V
and SB rose to 1.64 V in one 0.59 ns step, with the keeper's NMOS stack conducting, and D2 went
on to the comparator's coming decision before the comparator had made it. A minimum keeper can
carry tens of uA, so a 0.59 ns step can move 20 fF by a volt: the step's equations still had the
flipped loop as a root, and the 25 fC it moved stays under ngspice's truncation-error tolerance
(trtol 7 times the larger of chgtol, 10 fC, and reltol of the charge).

Fix: ``cells/dlat.spice`` is dynamic. The same write path and output stages, no keeper: S keeps
its charge on the 20 fF MIM while the latch is closed, so no node of the cell has a second
solution. It holds for at most ~200 ns (half a clock plus the K1 phases' offsets; CLK runs
whenever the macro converts and is never stopped). retime's
clock phases come from one inverter per phase (CLK itself is EB of the eight CLK-low latches); a
skew of one inverter between E and EB only delays the closing of one half of the write stack by
~0.1 ns, while D has been still for many ns. retime shrinks from 256 to 150 transistors and 12
MIMs (476 transistors in the first cut, with set/reset flops and 20 buf_1 drivers). Results, the
loop benches' setting (default tolerances, KLU, 20 ns step limit), 405-406 judged clocks each:

=================================  ========================  ================
Latch                              deck, corner              wrong captures
=================================  ========================  ================
kit dlxbn_1                        scratch, tt               7 (662 s)
static, no MIM (junctions only)    scratch, tt               2 (574 s)
static, 20 fF on S                 scratch, tt/ss/ff         0 / 0 / 0
static, 20 fF on S                 retime_captures, tt       4
dynamic, 20 fF on S (dlat)         retime_captures, tt,      0, 0, 0
                                   seeds 1, 2, 3
dynamic, 20 fF on S (dlat)         retime_captures,          0 / 0
                                   seed 1, ss_cold/ff_hot
=================================  ========================  ================

(scratch: the first deck's offsets; retime_captures: ``signoff sim signoff/adc.toml
retime_captures --corner tt`` for seed 1, scratch copies of its run folder for the other seeds and
corners; 1,000-1,200 s each with six runs on the machine; these runs had the write PMOS of
regular Vt, below.) The bench now runs 300 clocks, at every corner in CI (row retime_captures: 0).

The loop record with the dynamic latches (``signoff sim records/loop_record.toml loop_cal --corner
tt``: code 30, 1,168 clocks, the write PMOS still of regular Vt; 12,938 s) read 82.8 dB with its
digital state right (0 flips, 0 missing phases in 1,152 clocks), against 47-53 dB in every record
with the kit latches: their jumps were the floor.

A dynamic node leaks. ``benches/dlat_edges.sp`` holds each level through a closed phase while D
moves the other way: with the write PMOS of regular Vt (1 um), a held 0 rose by 0.26 V at ff_hot
(about 30 nA through the off 1 um PMOS at 85 C and 1.9 V), enough to start the next inverter's
NMOS and pull the DAC switch gates off their rail by a data-dependent amount. Fix: the write PMOS
are high-Vt, as in the kit latch; a held 0 then stays 6-11 mV below ground and a held 1 30-55 mV
above VDD at tt, ss_cold and ff_hot (the clock's feedthrough at closing; no droop toward the other
rail). Their width balances the element's switching instant (the mean of Q's and QB's crossings,
50 fF on each) between rising and falling data: with 1 um high-Vt PMOS the rising one came 0.18,
0.42 and 0.11 ns later at tt, ss_cold and ff_hot, with 2 um 0.11, 0.12 and 0.07 ns earlier, with
1.6 um within 0.04 ns (the kit latch: 0.08 ns at tt on a scratch deck). The instant is 0.64, 1.01
and 0.47 ns after CLK falls: a fixed delay against Ts/2 = 195 ns (``signoff sim signoff/adc.toml
dlat_edges --corner tt,ss_cold,ff_hot``; signoff run leaves out a bench that no row uses, so CI does not
run it).

Numerical charge error of the first integrator
----------------------------------------------

The transistor loop records read a flat in-band floor (SNDR 47-56 dB where about 80 dB is
expected) that moves with ngspice's settings (Loop design and integration, items 10-11). A charge
error on int1's capacitor is not noise-shaped: the loop refers it to its input unchanged. Two
settings cannot be compared on the loop itself (the loop is chaotic: its records part after a few
clocks), so int1 is measured open loop, with the same drive at several settings.

Bench and measure
~~~~~~~~~~~~~~~~~

- ``benches/int1_numerr.sp``: int1 with ota1, dac1, two capbank1 arrays and bias's NB1 line at
  code 30 (static), driven as in the loop benches (VDD ramp, references and VCM through 10 Ohm, the
  -3 dBFS 7.5 kHz tone through 100 Ohm a side, RST_N released at 2.002 us), loaded by int2's R2
  and the summer's Rs1. PHI1/PHI2 and their complements with clkgen's timing (PHI2 from 3 ns after
  the rising edge to the falling edge, PHI1 from 3 ns after the falling edge to the rising edge,
  PHI1 held through reset) and D3..D0/DB3..DB0 switching at n Ts + Ts/2 come from bench pulses
  through kit buffers (buf_2); DACk1 idle. The DAC sequence is v(n) of the behavioural loop
  (``design/int1_sequence.py``: design/design.py's nominal loop at code 30, tt, same tone, started
  from reset when the integrator's reset opens).
- ``ctsd/numerr.py``: x(n) = v(outp) - v(outn) once a clock at n Ts + 5 Ts/16 (73 ns before the
  DAC edge), e(n) = x(n) - x_ref(n), and the per-clock charge error d(n) = (e(n) - e(n-1)) / dV_FS
  as a fraction of the charge one full-scale DAC level puts on C1 in a clock. Its in-band power
  (bins to 20 kHz of a Hann periodogram, corrected to be unbiased for a white error) against the
  -3 dBFS tone gives the SNDR ceiling the error allows; 513 clocks of d(n), so one ceiling is known
  to about 5 dB (95 % of white records lie within -7.1/+4.1 dB).
- ``make int1-numerr`` runs the deck at every setting (one thread a run, three runs at a time) and
  prints the table; ``make int1-numerr-tmax`` adds ref3 and compares over its 128 clocks.
- Open loop, int1 follows the behavioural loop's state: x(n) of the reference spans -0.511 to
  +0.461 V against x1(n) of the behavioural loop -0.515 to +0.517 V, largest gap 0.117 V (the
  sample is 5/16 of a clock later than the model's state), trend -0.4 mV per 100 clocks: no drift
  over the 514 clocks, so the whole record counts and no remedy was needed. The outputs stay at
  0.61-1.19 V a side at every setting (.meas from clock 16 on), inside the OTA's swing.

Results (schematic)
~~~~~~~~~~~~~~~~~~~

=====================================================  =======  =========  ===========  ========  ============  ===========
Setting (gear, KLU; ngspice defaults unless named)     s/clock  rms d (%)  in-band (%)  band/all  ceiling (dB)  max\|e\| (mV)
=====================================================  =======  =========  ===========  ========  ============  ===========
ref (reference, below)                                 6.29     --         --           --        --            --
ref2: ref with reltol 3e-6                             8.75     0.00017    0.0000075    0.11      136.5         0.003
a: loop benches today (defaults), tmax 20n             0.41     0.0093     0.00055      0.23      99.2          0.20
b: a + chgtol 1e-13                                    0.31     0.0114     0.00063      0.18      98.0          0.24
e: abstol 1e-10 vntol 1e-5 chgtol 1e-13 (old loose)    0.41     0.0114     0.00063      0.18      98.0          0.24
d: b with tmax 50n                                     0.36     0.0257     0.00063      0.04      98.0          0.31
k: a with tmax 10n                                     0.38     0.0034     0.00025      0.36      106.1         0.08
h: a with tmax 5n                                      0.45     0.0015     0.000077     0.18      116.2         0.04
l: b with tmax 5n                                      0.38     0.0020     0.000083     0.12      115.6         0.03
f: a + reltol 1e-4                                     0.74     0.0050     0.00035      0.30      103.2         0.11
g: a + trtol 1                                         0.67     0.0057     0.00038      0.30      102.4         0.13
i: a + bypass=1                                        0.28     0.0292     0.0129       12.4      71.8          6.9
c: b + bypass=1                                        0.28     0.0281     0.0155       17.8      70.2          8.9
j: e + bypass=1 (the first cut's loop records)         0.21     0.0294     0.0158       17.6      70.0          9.0
=====================================================  =======  =========  ===========  ========  ============  ===========

Figures from ``make int1-numerr`` (schematic, tt, code 30; 514 recorded clocks after 16, d(n) over
513). s a clock: ngspice's analysis time over the 530 simulated clocks, one thread, with other
jobs on the machine (the figures scatter by 20-30 % run to run). dV_FS = 310.8 mV a clock (fitted
on ref; nominal 323.9 mV, see below).

Columns: rms d, the per-clock charge error in % of a full-scale DAC level's charge; in-band, its rms
in 20 Hz-20 kHz; band/all, its mean density in the band over its mean density (1 if white);
ceiling, the SNDR that error alone allows a -3 dBFS tone (unshaped in the loop); max\|e\|, the
largest accumulated difference of int1's differential output from ref.

.. image:: img/int1_numerr.png

Spectra of d(n) against ref for ref2 and six settings (schematic, tt, code 30; from ``python3 -m
ctsd.numerr build/int1_numerr/ref build/int1_numerr/{ref2,a,c,d,f,h,k} --plot
doc/img/int1_numerr.png`` on the run folders of ``make int1-numerr``); quarter-octave means, the
dotted line is 20 kHz.

The reference and its convergence. ref is gear with KLU at reltol 1e-5, abstol 1e-14, vntol 1e-8,
chgtol 1e-17 and a 5 ns step limit (6.3 s a clock, 56 minutes). ref2 (reltol 3e-6, otherwise as
ref) differs from it by 0.0000075 % in band (a 136.5 dB ceiling), 20 dB below the closest
candidate and 37 dB below today's setting (a); ref3 (ref with a 2 ns step limit, 128 clocks, 14
minutes) differs from it by 0.00064 % rms over those clocks, and in the lowest bins of their
127-point spectrum (0-60 kHz) by 0.000008 %, against 0.000033 % for h and l and 0.00025 % for a;
measured against ref3 instead of ref, h, l, k, f and a read the same within 6 % (``make
int1-numerr-tmax`` prints the 128-clock table of rms and max\|e\|; the lowest-bin figures are a
scratch comparison of the same records). So ref's own error is 4 times below the best candidates' (h, l: their
ceilings hold to about 0.3 dB) and 30 times below a's. A tighter set did not run: reltol 1e-6 with
abstol 1e-15, vntol 1e-9 and chgtol 1e-18 stopped at the reset's release ("timestep too small" at
2.002 us).

What it says:

- Without device bypass, int1's numerical charge error is far below the loop's floor at every
  setting: 98-116 dB ceilings, the error mostly out of band (band/all 0.04-0.36: it is the samples'
  error, a point off the converged curve whose charge stays right, so it enters d(n) as a
  difference). Today's setting (a) allows 99 dB. The looser tolerances (b, e) change nothing that
  matters here (98 dB; abstol and vntol do nothing beyond chgtol 1e-13); a 50 ns step limit (d)
  neither (98 dB). The step limit is the lever: 20 -> 10 -> 5 ns gives 99 -> 106 -> 116 dB at
  about the same cost in this bench (0.38-0.45 s a clock against 0.41); reltol 1e-4 or trtol 1
  gain 3-4 dB for 1.7 times the time.
- Device bypass loses charge: 70-72 dB with bypass whatever the tolerances (c, i, j), the error
  concentrated at low frequencies (band/all 12-18) and accumulating to 7-9 mV of int1's output
  (max\|e\|), against 0.03-0.3 mV without. This is a numerical floor of int1 alone in the records
  that used bypass (47.1 and 47.2 dB, runs ``ca`` and ``cc`` of the loop's attempt 3), though it
  lies 23 dB below their floor.
- For the loop benches: keep bypass off (as committed). Int1's charge error at today's setting
  (99 dB) does not explain a 53-56 dB floor without bypass, nor does any tolerance studied here: the
  floor of the records without bypass comes from elsewhere in the loop (int2, the summer and
  quantizer, the retime path and its wrong captures and missing CLKD pulses, or the DAC edges'
  timing, which this bench sets by bench pulses; not measured here). If a loop bench wants int1's
  error far below the 80 dB target, a 5 or 10 ns step limit (h, l, k) costs little in int1; in the
  whole loop a 5 ns limit cost 26 % more time in attempt 3 (run ``cc`` against ``ca``).

A finding about the cells: int1's integrating gain at code 30, tt, is 310.8 mV a clock for a
full-scale DAC level (fitted on ref, residual 19 uV; the input path 310.1 mV), 4.0 % below the
nominal Ts (VREFP - VREFN) / (Rin C1(30)) = 323.9 mV with C1(30) = 12.06 pF from the capbank
bench. A scratch run with a DC input (0.1 V differential, DAC at level 0, setting a) gave 30.86
mV a clock against 32.39 nominal, with 1.5 mV across the summing nodes while x ramps: the voltage
a 10 MHz OTA needs to ramp its output (slope / 2 pi GBW), which across the summing node's 33 kOhm
(Rin, the four Ru1 and the two Rk1 in parallel) takes 4-5 % of the signal current. This is
the finite-GBW gain error of an active-RC integrator; the code calibration takes it up (about 3.5
codes lower at tt than the behavioural model's 29.8, design/loop_design.json assumes the nominal
gain). The same lag shows as 17 mV per full-scale unit of input current at the sample instant.

Design failures (cause and fix):

1. **A first 24-clock trial ran past its DAC sequence.** The sequence covered the analysed clocks
   but not the 16 before them, so the PWL held its last level. Fix: the sequence covers every
   clock the deck runs (``design/int1_sequence.py CLOCKS``, the Makefile passes 16 + record + 2).
2. **The fit of dV_FS read 0.290-0.343 V depending on the sample slot.** The model of the steps
   had the input and DAC charges only; the OTA's lag behind the ideal integral depends on the
   input current at the sample instant. Fix: the lag as a third term of the fit (residual 7 mV ->
   19 uV at slot 2).
3. **A rectangular periodogram read a first-differenced error 0.5 dB high in band** (leakage of its
   large out-of-band power). Fix: a Hann taper, with its small loss at the band's bottom (mean
   taken out) divided back out so that a white error reads unbiased (``tests/test_numerr.py``).
4. **reltol 1e-6 stopped at the reset's release** (see above). Fix: ref2 at reltol 3e-6.

Run: ``make int1-numerr`` (14 runs; the two references 56 and 77 minutes, the candidates 2-7
minutes each, three at a time with other jobs on the machine) and ``make int1-numerr-tmax``
(ref3). Not run: other corners and codes, the DAC edges from kit latches on a bench clock (here
bench pulses set them, with breakpoints the loop does not have at the PHI edges), maxord (the
trapezoidal rule ran later: settings m, n and o, in "The loop benches' solver"), int2 and the
quantizer in the same way, and the whole loop at a 5 ns step limit (10 ns ran later, in "The loop
benches' solver").

The loop benches' solver: trapezoidal integration
-------------------------------------------------

Runs: scratch copies of the deck that ``signoff sim signoff/adc.toml loop50 --corner tt`` wrote
(the loop bench at code 63, cut to 32 clocks, 16 of them recorded), one ``.option`` line changed at
a time, ``rusage all`` at the end; then 200-clock copies at tt (code 30, the loop_cal case) and
ss_cold (code 63) for the candidates. Counts of iterations and time points do not depend on the
machine's load; the digital state is ctsd.digital's, as the loop benches judge it (16 and 184
recorded clocks). Scratch decks, not committed.

===========================================  ==========  ========  ========  ===============================
Setting (KLU, 20 ns step limit)              iterations  accepted  rejected  digital state
===========================================  ==========  ========  ========  ===============================
gear, ngspice defaults (the benches before)  38,008      5,367     1,981     0 flips, 0 missing phases
gear, itl4 = 40                              38,008      5,367     1,981     0, 0 (counts identical)
gear, trtol 1                                74,810      12,980    5,389     0, 0
gear, chgtol 1e-13                           23,147      2,897     808       2 clocks without CLKD
gear, trtol 20                               23,514      3,229     956       3 without CLKD
gear, chgtol 1e-13, trtol 20                 15,232      2,048     316       3 without CLKD
trap, ngspice defaults                       24,024      3,608     1,049     0, 0
trap, chgtol 1e-13                           19,005      2,423     363       0, 0
trap, trtol 20                               16,423      2,327     219       0, 0
trap, chgtol 1e-13, trtol 20                 13,999      1,855     82        3 without CLKD
200 clocks, tt, code 30: trap, trtol 20      104,370     14,668    1,499     3 without CLKD, 1 wrong capture
200 clocks, tt, code 30: trap, chgtol 1e-13  123,072     15,399    2,500     0, 0
200 clocks, ss_cold: trap, trtol 20          107,331     14,787    1,615     0, 0
200 clocks, ss_cold: trap, chgtol 1e-13      114,347     14,952    3,009     0, 0
===========================================  ==========  ========  ========  ===============================

- Where the time points fall (gear, defaults, 14 clocks): 174 accepted a clock, 88 of them steps
  under 0.1 ns; about 80 in the 20 ns after the rising edge (clock buffers, the comparators'
  integration and regeneration, SR latches, CLKD, PHI2 at t_DL) and 63 within 7 ns of the falling
  edge (retime, the DAC elements, PHI1); about 25 elsewhere, where the 20 ns limit sets the step.
  The rejections are truncation-error rejections (itl4 changes nothing).
- Failure: **looser tolerances stall a comparator under gear** (the clock without CLKD of the
  earlier study, there always seen with device bypass; it needs none). In the gear, chgtol 1e-13 run
  the comparator of threshold 2 had 9 mV of overdrive at clock 22; its outputs fell together for 5
  ns, then the steps grew to 1.4, 2.7 and 3.6 ns while OUTP - OUTN grew to 44 mV: the difference
  changed sign at every step (-44, +41, -16, +10, -3 mV) and the latch settled at its metastable
  point (OUTP 0.838 V, OUTN 0.836 V) for the rest of the high phase. Cause: an implicit step of
  many of the latch's time constants turns its unstable mode into a damped, sign-alternating one;
  gear (and backward Euler, at each breakpoint) does this for any step beyond a few time
  constants, and the truncation error of a small difference does not keep the step short.
  The trapezoidal rule keeps an unstable mode unstable at any step (its growth factor
  (1 + h/2tau)/(1 - h/2tau) has magnitude above 1 for every h), so the latch resolves; with both
  tolerances loosened the steps grew so long that it too stalled, and with trtol 20 it stalled at
  tt in 200 clocks.
- Fix: the loop benches integrate with trap at ngspice's default tolerances (``.option klu
  method=trap`` in benches/loop_bench.inc, after signoff's gear): 37 % fewer Newton iterations
  than gear at the same tolerances, with the margin of chgtol 1e-13 and of trtol 20 (both clean in
  the runs above at ss_cold, and chgtol 1e-13 also at tt) to the first stall. The first cut's
  ringing under trap came with its loose abstol, vntol and chgtol and its RC-ramp clocks; the
  records below judge the digital state over every recorded clock, and the first integrator's
  numerical charge error at this setting is measured as in "Numerical charge error of the first
  integrator" (settings m, n, o of ``make int1-numerr``).
- Results at this setting (schematic; 816-clock records, 768 analysed; eight to nine runs on the
  machine): loop_cal at tt 84.911 dB, 0 flips and 0 missing phases in 800 recorded clocks, 2,801 s;
  the same deck with a 10 ns step limit 85.232 dB, 2,776 s (the step limit costs almost nothing:
  most steps are set by the edges), and with reltol 1e-4 as well 81.012 dB, 3,860 s, both with 0
  flips and 0 missing phases (a spread of 4.2 dB, within the scatter of the difference of two
  768-sample records, about 3.3 dB); loop at code 63: 80.127 / 80.600 / 81.354 dB at tt / ss_cold /
  ff_hot, 0 and 0 at each, 2,725-2,881 s; cosim 694 s (1,086 s under gear). The first integrator's
  numerical charge error (``make int1-numerr``, against ref): trap 112.1 dB ceiling (m), with trtol
  20 110.4 (n), with chgtol 1e-13 110.8 (o), against 99.2 under gear (a): trap does not damp the
  integrator's charge as gear's step-by-step correction does. retime_captures under trap: 0 wrong
  captures at tt, ss_cold and ff_hot (153,000 Newton iterations against 231,000 under gear at tt).
- In CI (``.ci/run`` from a clean clone at commit e58afbe, with the delay line's inverters at L = 2.2
  um, design review RV-16): loop_cal 81.839 dB, 187.0 uA; loop 85.456 / 83.593 / 86.777 dB at tt /
  ss_cold / ff_hot; 0 flips and 0 missing phases in every record; 1,522-1,681 s of analysis a
  record with one to five other runs; cosim 16 steps, 407 s; the whole of CI 1,926 s. The loop
  figures moved by up to 5 dB from the runs above (a chaotic loop on another path after the delay
  change), within the scatter of the difference of two 768-sample records (about 3.3 dB).

Layout of ota1
--------------

The first integrator's OTA is drawn by ``layout/ota1.py`` (gdstk, one flat cell; ``make gds`` writes
``build/gds/ota1.gds``, never committed) and judged by ``signoff/ota1.toml`` (kind analog: the kit's
KLayout deck and Magic's full rules, LVS against ``cells/ota1.spice``, and one row on the OTA alone).
``signoff/adc.toml`` gives ota1 its ``layout`` key, so every bench of the macro simulates the netlist
Magic extracts from it (capacitance only). Picture: ``doc/img/ota1_layout.png`` (``python3
layout/ota1.py build/gds/ota1.gds --png doc/img/ota1_layout.png``).

Floorplan (144 x 145 um, 20,809 um^2): a centre column of transistor rows and a res_high_po block,
a met3 spine of one column a net on each side of it, and the MIMs beyond the spines, the P half's on
the left and the N half's mirrored on the right. From the top: an n-tap stripe, channel C0, the
PMOS band (loads XM3/XM4 beside stage 2 XM5/XM6, one n-well), C1, the input pair, C2, the sinks
XM7/XM8 beside the tail XM0, C3, the CMFB switches (PMOS in their own n-well), C4, C5 and the
resistors. p-tap stripes run above and below the input pair and the sinks and above C4. In a row,
every source/drain strip leaves on met1 into the channel on one side and every gate (a contacted
poly head) into the channel on the other; a channel holds one horizontal met2 bus a net, and a net
in several channels, or on a MIM or a resistor, reaches them through its met3 spine column. MIM
top plates and bottom-plate tabs join the spines on met4.

Common centroid: XM1/XM2, XM3/XM4, XM5/XM6 and XM7/XM8 are each one diffusion row of eight
two-finger units placed A B B A A B B A (equal centroids), with a dummy gate at each end whose
outer strip is on the row's source; XM0 is two units beside the sinks. Rcm1 and Rcm2 are each two
20-leg serpentines of 1075 um (0.35 um wide, 0.8 um pitch), placed Rcm1a Rcm2a Rcm2b Rcm1b and
joined in C5; Rz1 and Rz2 stand at the two ends of the block. Each MIM has its mirror image on the
other side.

Schematic changes the layout forced (device sizes kept): nf 10 -> 8 (XM1/XM2), 6 -> 8 (XM3/XM4),
12 -> 8 (XM5/XM6), 9 -> 8 (XM7/XM8), for whole A B B A units; Rcm1 and Rcm2 each as two series
pieces of 1075 um; the estimated wire loads (Cw_*) removed, extraction replaces them.

What DRC and LVS found on the way (cause and fix):

1. **LVS: one more nfet_01v8_lvt in the layout, net tail unmatched.** The input pair's dummy gates
   were on VSS with both strips on tail: a device with drain on source but its gate elsewhere is not
   a shorted dummy, so it stayed (the two ends' dummies, in parallel, counted as one). Fix: the dummy gates on
   tail, all terminals but the body on one net.
2. **KLayout via.1a_b (via longer than 0.15 um), four places.** Where a net's pins from both
   sides of a channel land at one x (ctl in C3), two via1 overlapped into one long cut. Fix: one
   via, the second pin's met1 joined to it.
3. **Rcm halves 1068.4 um extracted against 1075.** Magic counts each bend of a serpentine as 0.8
   um (the leg pitch) of length. Fix: legs 52.66 -> 52.99 um; the extracted halves read 1075 um.
4. The generator's own check (met1 pins of different nets crossing in a channel) stopped the
   script once, after item 1 moved the dummies' gate net into C2's tail bus: the buses of C2 were
   reordered (pins from above on the upper buses, from below on the lower ones).

After these, ``signoff run signoff/ota1.toml``: SIGNOFF PASS (DRC clean in both decks, LVS match).
The extracted netlist adds 173 capacitors (1,183 fF of wiring, signoff's ota1.wiring_fF) and no
node (25 nets, as the schematic); it has 112 devices against 43, Magic keeping each finger and the
dummies. The largest wiring capacitances: OUTP-nz1 and OUTN-nz2 141 fF each (the MIM straps and
plate edges, 4 % on Cc), OUTP/OUTN-ctl 47 fF (5 % on Cf), INP-INN 3.4 fF (adjacent buses in C2).

================================  ======================  ======================  ======================
ota1_loop: gain, PM, CM PM        tt (dB / deg / deg)     ss_cold                 ff_hot
================================  ======================  ======================  ======================
schematic, before the layout      67.66 / 70.26 / 125.74  68.22 / 78.55 / 126.92  65.59 / 64.90 / 122.33
schematic, as drawn (no Cw)       67.67 / 70.78 / 126.50  68.24 / 79.25 / 128.04  65.60 / 65.24 / 122.60
extracted                         67.67 / 71.47 / 126.75  68.19 / 79.54 / 128.19  65.64 / 66.19 / 123.02
================================  ======================  ======================  ======================

- Runs: ``signoff sim signoff/adc.toml ota1_loop --corner C`` (extracted; other cells schematic)
  and the same with ``--schematic``; "before the layout" is the schematic with the low-Vt CMFB
  switches (RV-6), the old nf and the wire loads. The phase margin rises by 0.7-0.9 deg with the
  extraction: the straps' 141 fF add to Cc.
- int1_noise at tt: 18.80 uV extracted, 18.80 uV schematic (``signoff sim signoff/adc.toml
  int1_noise --corner tt``, limit 30 uV).
- ota1 alone (``signoff run signoff/ota1.toml``, bench ota1_dc, extracted): open-loop gain with
  int2's R2 and the summer's Rs1 as load 67.71 / 68.37 / 65.53 dB at tt / ss_cold / ff_hot.
- Run time of ota1_loop at tt, two runs at once: 21.8 s extracted against 14.6 s schematic.

Open points: the input pair has p-tap stripes above and below but no closed guard ring; the ports
are labelled on their buses and spine columns inside the cell, not brought to its edge (no LEF
yet); density, fill and antenna rules were not run; Cf's bottom plate (met3, to substrate) is on
ctl, as the schematic orders its terminals.

Layout of capbank1
------------------

capbank1 (integrator 1's 6-bit MIM array, both sides of int1) is drawn by ``layout/capbank1.py``
(gdstk; ``make gds`` writes ``build/gds/capbank1.gds``, ``make layout-png`` the picture
``doc/img/capbank1_layout.png``) and signed off alone by ``signoff/capbank1.toml`` (kind analog: DRC
in the kit's KLayout deck and Magic's full rules, LVS, C-only extraction, the step DNL at tt,
ss_cold and ff_hot). ``signoff/adc.toml`` names the GDS in a ``[[cell]]`` entry, so every bench
there simulates capbank1's extracted netlist; capbank2 stays schematic. The schematic lost its
estimated wire loads (Cw_t0..Cw_t5, Cw_top, Cw_bot); nothing else in it changed.

Floorplan (164 x 121 um, 19,855 um^2 bounding box):

- 63 units (cap_mim_m3_1, 8.16 x 8.16 um) on a 9 x 7 grid at a 9.6 um pitch inside a ring of 36
  dummies; two fixed 27.99 um MIMs left of the array and three right. One met3 sheet is every
  bottom plate (BOT).
- Each unit: a via3 array under a met4 plate 9.2 x 9.2 um (0.52 um past the capm, 0.4 um between
  plates), one via4 onto its bit's met5 line. Three met5 line slots (1.6 um wide, 1.6 um apart) over
  each column; lines run down to six met4 bit buses under the array, met3 drops to the switches.
- Dummies: capm tied to BOT (a narrow met4 pad and a via3 onto the sheet, on the side away from the
  units: shorted, LVS drops them) under a met4 shield of a unit plate's outline tied to TOP; the
  shields join round the ring and, in the bottom row, down to the TOP line.
- Switches in one slice a bit under the array: nfet_01v8_lvt and pfet_01v8_lvt rows (T and V of a
  bit in one diffusion sharing tk), gates joined on met3 (D left, complement right), the kit's
  sky130_fd_sc_hd__inv_1 (mirrored, with a kit tap cell) under each slice; TOP and VCM on met2
  rails, a p-tap strip (VSS) and an n-tap strip (VDD). The kit cell is placed as it is, so the
  schematic's inverters stay.

Common-centroid map (top row first, d = dummy, digits = bit): each bit's units are
point-symmetric about the centre unit (bit 0); bits 3-5 sit on diagonals (c + 2r mod 7) in the left
four columns and point-mirrored in the right four, one unit of bit 3, two of bit 4 and four of bit
5 a column. ``tests/test_layout_capbank1.py`` checks the centroids on the GDS.

::

    d d d d d d d d d d d
    d 4 5 3 5 2 5 4 5 3 d
    d 5 5 4 5 2 4 5 5 4 d
    d 5 4 5 5 1 3 5 4 5 d
    d 5 3 5 4 0 4 5 3 5 d
    d 5 4 5 3 1 5 5 4 5 d
    d 4 5 5 4 2 5 4 5 5 d
    d 3 5 4 5 2 5 3 5 4 d
    d d d d d d d d d d d

Results (extracted)
~~~~~~~~~~~~~~~~~~~

``signoff run signoff/capbank1.toml``: SIGNOFF PASS (DRC no violation in KLayout or Magic, LVS 104
devices and 11 ports match, wiring 1,733 fF), step DNL 0.016 / 0.014 / 0.018 LSB at tt / ss_cold /
ff_hot, the planted fault caught by LVS. ``signoff sim signoff/adc.toml capbank --corner
tt,ss_cold,ff_hot`` (capbank1 extracted, 20 mismatch samples a corner):

========================  ==========  ==========  ==========  =========================
Figure                    tt          ss_cold     ff_hot      schematic, tt
========================  ==========  ==========  ==========  =========================
C(0) (pF)                 8.268       9.238       7.349       7.919
C(63) (pF)                17.489      19.683      15.437      16.620
mean step (fF)            146.37      165.79      128.38      138.11
DNL (LSB)                 0.016       0.014       0.018       0.0006
========================  ==========  ==========  ==========  =========================

- Over mismatch (60 samples, 20 at each corner): DNL 0.0077-0.0232 LSB, monotonic in every sample.
- ``signoff sim signoff/adc.toml ota1_loop --corner tt`` (capbank1 extracted, the rest schematic):
  gain 67.66 dB, PM 69.01 deg, CM PM 124.46 deg; the same with ``--schematic``: 67.66 dB, 70.54 deg,
  125.80 deg.
- What extraction adds (``signoff extract signoff/capbank1.toml``): no node (23 nets, as the
  schematic), 156 capacitors, 1,733 fF in all. BOT to substrate (VSS) 199 fF; BOT to each bit node
  8.22-8.42 fF a unit (bit 5 263 fF, bit 4 132, bit 3 67.4, bit 2 32.9, bit 1 16.7, bit 0 8.3);
  BOT-TOP 349 fF (the dummies' TOP shields over their BOT-tied capm, and the fixed MIMs' strips);
  TOP to VSS 23 fF.
- Magic counts the met4 plate's overlap with the met3 sheet through the capm (the kit's tech keeps
  capm on its own plane, not as a shield): about 5.6 fF of the 8.3 fF a unit. The capm is tied to the
  plate and shields it, so the extracted C is about 4 % high. A scratch extraction of one unit with
  the kit's magicrc (not committed): 7.1 fF plate to BOT with a full 8.16 um plate, 1.9 fF with a
  1.2 um strip. It is the same for every unit, so it scales the LSB and leaves the DNL alone.

Design failures met (cause and fix)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Extracted DNL 0.21 LSB with the first floorplan (full met4 plates, dummies' plates on BOT), and
   0.29 LSB after shrinking the plates to a 1.2 um strip to cut Magic's count (schematic: 0.0006).
   Cause: BOT-to-bit-node capacitance not the same per unit. At the MSB step 32 units against 31,
   so 1 fF a unit of difference is 0.22 LSB. The met5 lines met BOT over the bottom dummy row (the
   BOT-tied dummy plates), through the column gaps beside the outer slots, and (with strips) through
   other units' capm. Units at the array's edge faced a dummy, which showed them the BOT sheet where
   inner units face another unit's plate. Spread: 3.3 fF (bit 5) to 5.6 fF (bit 0) a unit. Fix, step
   by step with ``signoff run signoff/capbank1.toml`` and ``signoff extract`` (ff_hot, the worst):
   full plates again, dummies tied by a narrow pad off the slots, the TOP line moved between the
   buses and the sheet (0.097 LSB); plates past the capm and TOP-tied shields over the bottom dummy
   row (0.037-0.040); every dummy showing a TOP shield of a unit plate's outline (0.032); plates
   0.52 um past the capm on all sides, 0.4 um apart (0.018 LSB, 8.22-8.42 fF a unit).
2. KLayout via3.1_b and via3.2 on the first dummy ties: cuts snapped corner by corner came out 0.195
   and 0.205 um. Fix: snap a cut array's origin and step by the pitch.
3. KLayout m4.5ab and Magic met4.5b: the dummy shields (wide met4) 0.3 um from the tie pads. Fix:
   0.45 um. Then Magic met4.2 and met4.5b at the ring's top corners: a corner shield grown both ways
   to join its neighbours came 0.28 um diagonally from an active plate. Fix: bridges over each
   dummy-to-dummy gap instead of grown shields.

Planted fault: ``tests/faults/capbank1_bit0_dropped.patch`` (``signoff/capbank1.toml`` [[fault]],
fails = "lvs") makes the unit loop test ``act in MAP and MAP[act]``. Bit 0's value 0 is falsy, so the
centre unit is drawn as a dummy. ``signoff run signoff/capbank1.toml`` reports it caught by lvs:
"cap_mim_m3_1: 6 in the layout, 7 in the schematic ... unmatched nets of the schematic: t5 ...".

Open points:

- The extracted C is about 4 % above the real one (Magic's plate-to-sheet count through the capm),
  so the calibration code found on the extracted int1 is a little lower than on silicon; no row
  reads the absolute value.
- Not run on the layout: density (met4 covers most of the array), antennas, resistance extraction
  (C only, as the project extracts), the loop benches with the extracted array. ``make int1-numerr``
  reads cells/capbank1.spice directly, so it no longer has the array's wire loads.


Loop delays and the nominal (design review RV-4)
------------------------------------------------

The failing case: the kit's res_high_po model puts its body's substrate capacitance (1.06e-4
F/m^2, no edge term) in two halves on its ends. Driven from a DAC switch into a virtual ground, a
half on the switch side and a half on the virtual ground delay nothing, so no bench saw the
distributed line's delay, R C / 6 (the first moment of its current). With the edge capacitance
of the kit's Magic rules (55.27 aF per um of each edge, poly to substrate) the first cut's Ru2 (1.2
MOhm, W = 1 um, 3,680 um) carried 0.80 pF and delayed DAC2 by 159 ns (0.41 Ts), Ru1 by 53 ns, the
ELD elements by 77 ns. Put into the loop model with the OTAs' and the summer's measured lags, the
first cut's coefficients read 52 dB at their own nominal gain (g = 1) and peaked at 70.5 dB at g =
0.80, where the undelayed model reads 87.5 dB at g = 1 (scratch script on design/loop.py, 32,768
clocks a gain, -3 dBFS tone, test DACs idle).

What was built:

- ``design/resistors.py``: res_high_po's value as the kit's model computes it (head, body, tc1 and
  tc2 at 27 C), its area and edge capacitance, the line's lag R C / 6 and the lag of the cells'
  4-piece ladder, R C (N^2 - 1) / (6 N^2), 94 % of the line's.
- The cells: every loop resistor with a lag of more than a nanosecond (Rin, Ru1, Rk1, R2, Ru2, Rs1,
  the ELD, DACk2 and dither elements) is four kit pieces in series; the kit's halves then land on
  the inner nodes, and each inner node carries the pieces' edge capacitance. Ru2 went from W = 1
  to 0.35 um, where a given resistance has the least capacitance (C goes as L (106 aF/um^2 W + 110
  aF/um) with L as W): its lag 26 ns instead of 159. Ru1, Rk1 and Rin stay 2 um wide for matching
  (DAC1's elements are not noise-shaped, review DR-8): Ru1's 53 ns is in the model.
- ``benches/loop_delays.sp`` with ``ctsd/delays.py``: each path's lag on the transistors, open loop
  at code 30, from a one-clock pulse of its input (integrators: the lag behind the ideal integral;
  the summer: the centroid's shift).
- ``design/loop.py`` DelayedLoop: the loop as a linear state space with a first-order lag a path
  (each resistor's line, each OTA, the summer node and the comparators' hold capacitors) and the
  edge delays (retime's latches 0.64 ns after CLK falls, from dlat_edges; DACk1 6.25 ns after the
  rising edge, the middle of the 3.3-9.2 ns of CLKD that the review measured), discretised exactly
  between edges; with every lag zero it is the undelayed loop bit for bit.
- ``design/design.py``: c2, a2 and a3 of the delayed loop fitted (least squares on the first 12
  samples of the second-differenced sampled pulse response) to the prototype's; the components from
  them and the resistors' lags from the components, until the lags settle; the g-sweep to the
  least in-band noise; the nominal there; BIAS where the typical code sweep has its least IBN.

Measured lags (``signoff sim signoff/adc.toml loop_delays --corner C``; ota1 and capbank1
extracted, the rest schematic, the cells as committed), against what the model expects the bench
to read (``bench_paths_ns`` of design/loop_design.json: the measured OTA and summer parts plus each
resistor's ladder):

==========  ==================  ==================  ==================
Path (ns)   tt                  ss_cold             ff_hot
==========  ==================  ==================  ==================
in          23.1 (model 23.1)   24.1 (24.1)         21.3 (21.3)
dac1        69.8 (69.6)         82.4 (81.5)         57.3 (57.7)
k1          30.6 (30.7)         32.1 (33.4)         26.2 (27.2)
r2          19.8 (20.3)         21.1 (21.1)         18.2 (18.2)
dac2        41.6 (41.9)         47.0 (47.8)         38.3 (35.1)
x2          24.0 (24.1)         28.5 (28.6)         20.4 (20.4)
eld         59.2 (55.6)         66.0 (67.5)         53.8 (45.1)
==========  ==================  ==================  ==================

The tt column is the final cells'; the ss_cold and ff_hot columns ran on the cells of the first
iteration (design failure 2 below; resistor values within 6 % of the final ones), which gave the
model its ss_cold and ff_hot in, r2 and x2. in, r2 and x2 are what the model takes (the OTAs' lags
are them less Rin's and R2's ladders: OTA1 20.0, OTA2 17.6, summer 24.1 ns at tt; the final cells
read r2 0.5 ns under the first iteration's); the other rows are its check: within 1.4 ns but for
dac2 at ff_hot (3.2 ns) and the ELD path (3.6, 1.5 and 8.7 ns off at tt, ss_cold and ff_hot, not
explained: the model's ELD lag at ff_hot is short by about 0.02 Ts).
Before the ladders (the kit's lumped resistors) the same bench read OTA1 18.8, OTA2 20.2 and summer
18.8 ns at tt: the ladders' inner nodes load QP/QN, and the extracted first integrator moves OTA1.

The nominal (``make design``, 65,536 clocks a point):

- Prototype (no delay): least IBN at g = 1.352, cliff 1.625.
- Delayed loop, fitted (rms residual 0.0019 of the pulse response): c2 1.667, a2 1.353, a3 0.806
  at g = 1 (prototype 1.646, 1.203, 0.567). Its own g-sweep: least IBN at g = 1.309, cliff 1.525.
- The nominal (that set at g = 1.309): a1 0.3255, c2 2.854, a2 1.791, d2 0.2, a3 0.806, k1 1.076.
  Its physical sweep (both integrators' gains scaled, as the code and the corners do): least IBN at
  g = 0.999, cliff 1.200: 20.2 % margin (the plan asks 10 %).
- Components: Rk1 185.8 kOhm, R2 162.3 kOhm, Ru2 1.035 MOhm, Rs1 1.186 MOhm, Rs3 1.177 MOhm, Rsk
  0.949 MOhm, Rsd 1.898 MOhm; Rin, Ru1, Rs2, C1nom, C2nom unchanged. The summer's attenuation is now
  the ladder's own, a = (2/52)/0.25 (it was 1 % off), and int2's volts per unit follow from it:
  0.2108 V. int2's peak with the test signal on, at the nominal over 65,536 clocks, is 0.97 V
  differential, past the plan's 0.9 V budget (design file: int2_peak_v, int2_budget_v); OTA2's
  output range at 1.7 V is about 1.1 V differential, and the transistor loop records print the
  swing without the test signal.
- Calibration constants: D = 3 (was 2: the delays move the correlation's best lag), BIAS = 23 (at
  the typical least-IBN code 29.4), T0 = 512. The logic's defaults are not changed here (D = 2,
  design review RV-21, pending with the model).
- Per corner (RC factor and lags): least-IBN codes 29.4 / 14.9 / 51.3 at tt / ss_cold / ff_hot; the
  behavioural calibration with the -3 dBFS tone freezes at 30 / 13 / 53; over the 126-run set 88
  runs land more than 1 LSB from the least-IBN code (at most 4.7 LSB), within 65,514 clocks. The
  calibration's accuracy is the model's and the logic's part (design review RV-7 to RV-9, pending).
- The transistor records now run at those codes: loop_cal at 30, loop_ss_cold_cal at 13 and
  loop_ff_hot_cal at 53 (``make loop-corners``).

Design failures (cause and fix):

1. **The first fit moved g by 0.05 from one sweep to the next and never settled.** The least-IBN
   gain of an 8,192-clock sweep scatters by more than the lags' effect. Fix: the lags settle at a
   fixed gain (fit, components, lags), then a sweep moves the gain; twice.
2. **The OTA and summer lags measured with lumped resistors were 1-5 ns off once the cells had
   ladders** (the bench read 69.7 ns on dac1, 59.6 on eld against 68.4 and 50.9 predicted). Cause:
   the ladders' inner nodes load the summer node and the summing nodes. Fix: the model takes the
   OTAs' and the summer's lags from the paths measured on the ladder cells, less their own
   resistor's ladder, and the design was run again.
3. **A lag of the ladder is not the line's.** The benches see 94 % of each resistor's R C / 6; the
   model uses the line's, as silicon has it; the table's model figures use the ladder's.

Common-mode loops on the sampled circuit
----------------------------------------

The CM-loop rows of ota1_loop and ota2_loop judge a continuous-time picture of a sampled loop: the
CMFB's phases held static, its control node held through 1 GOhm, crossovers of 1.3-2.4 MHz, at or
above fs/2; and the stage-1 CM loop (the resistive sense of x1/x2 onto the PMOS loads' gates) had
no figure (design review, RV-5). Two additions: a CM current step on the clocked integrators after
start-up, and the stage-1 loop's return ratio. All figures below are schematic, nominal devices.

Benches and measures
~~~~~~~~~~~~~~~~~~~~

- ``benches/cm_step.sp``: int1 and int2 as the macro builds them (``.include`` of
  cells/int1.spice and cells/int2.spice), loaded as in adc_core (int2's R2, the quantizer parent
  with the summer, the ladder and four clocked StrongARMs, adc_core's wire loads), clocked by
  clkgen from a bench clock, VDD ramped over 1 us with RST_N low for 2 us as in the loop benches;
  the differential loop open and quiet (inputs at VCM, DAC1, DAC2 and ELD at a static differential
  zero, the test DACs and dither idle), array code 0 (the heaviest CM load on the outputs).
  2 uA into OUTP and into OUTN of OTA1 at 60.25 Ts, of OTA2 at 96.25 Ts (1 ns edges, left on):
  the current a 0.2 V step of the input common mode drives through each Rin = 100 kOhm and on
  through C1 into the OTA output until the summing nodes follow (int2: 1.2 uA through R2 for a
  0.2 V CM step of int1's outputs), 4 % and 8 % of the stage-2 currents, so the loops stay
  linear. The transient runs twice, without the steps and with them; the difference is the
  response (at ss_cold OTA1's output CM is still settling from start-up at 56 Ts, 1.2 mV over the
  32 clocks judged). Trapezoidal integration, KLU, 20 ns step limit, reltol 1e-4.
- ``ctsd/cmstep.py`` (tests: ``tests/test_cmstep.py``) averages the output CM over whole clocks
  from the step on (each average holds one PHI1 and one PHI2, so the switching ripple cancels) and
  prints per OTA: ``dev_mv`` (the largest deviation of the clock averages), ``shift_mv`` (the
  settled shift, mean of clocks 29-32: ISTEP over the sinks' gm, the SC CMFB's finite DC loop
  gain), ``overshoot_pct`` (the largest excursion past the settled level after the peak on the far
  side, % of dev: ringing or a clock-to-clock alternation), ``settle_clocks`` (the last clock
  outside 2 % of dev about the settled level; 33 if the last four are not all inside),
  ``peak_excess_pct`` (the part of the peak that the sampled correction takes back), and, not
  clock-averaged, ``raw_peak_mv`` and the switching ``ripple_mv``.
- Rows (project's, signoff/adc.toml): ``cm_step_ota{1,2}_settle`` <= 30 clocks (the plan's CMFB
  corrects with a time constant of about 4 clocks, Cs/Cf = 1/4, which reaches the band in 11-13
  clocks); ``cm_step_ota{1,2}_overshoot`` <= 10 % (the planned sampled correction is first order
  and has none); ``cm_step_ota{1,2}_deviation`` <= 20 mV (5 % of the 0.4 V between an output's
  lowest swing at int1's 625 mV peak differential and its sink's saturation).
- Stage-1 CM loop: ota1_loop and ota2_loop print ``cm1_pm_deg`` (rows ``ota1_cm1_phase_margin``
  and ``ota2_cm1_phase_margin``, >= 45 deg as the CM loops), the worst over codes 0 and 63 and
  both static phases, with the loop gain at 10 Hz and the crossover in the log. The loop is taken
  as the SC CMFB's is: current injections at the stage-1 outputs' CM (x1 and x2 together) and at
  cm1 give the 2 x 2 Y matrix; cm1 reaches the rest of the circuit only through Rcm, Ccm and the
  loads' gate capacitance (reciprocal) and the loads' gm (the only active coupling), so
  gm = y_xc - y_cx and T = gm Yf / (Yx Yc + Yf (Yx + Yc)). No element is opened and the DC point
  is the circuit's own. Checked against a Tian break at cm1 in a scratch copy of ota2 (0 V source
  and current source between the sense network and the load gates; ota2_loop at tt, code 63, PHI1
  held): 42.49 dB, 1.065 MHz, 88.49 deg by Tian against 42.50 dB, 1.059 MHz, 88.42 deg by the
  two-port.

Results (schematic)
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/adc.toml cm_step --corner C`` (code 0; 313-333 s of analysis a transient,
two transients, with three to four other runs on the machine):

============================================  ======================  ======================  ======================
Figure                                        tt                      ss_cold                 ff_hot
============================================  ======================  ======================  ======================
OTA1 dev_mv (2 uA a side; row <= 20)          4.15                    3.94                    4.72
OTA1 shift_mv                                 3.28                    3.14                    3.63
OTA1 settle_clocks (2 % band; row <= 30)      12                      21                      12
OTA1 overshoot_pct (row <= 10)                0.01                    0.21                    0.01
OTA1 peak_excess_pct                          20.8                    20.1                    23.2
OTA1 raw_peak_mv / ripple_mv                  4.24 / 0.21             3.99 / 0.18             4.84 / 0.35
OTA1 correction time constant (clocks)        4.2                     8.6                     4.2
OTA2 dev_mv (row <= 20)                       7.56                    7.06                    8.59
OTA2 shift_mv                                 5.83                    5.48                    6.41
OTA2 settle_clocks (row <= 30)                12                      16                      13
OTA2 overshoot_pct (row <= 10)                0.01                    0.06                    0.02
OTA2 peak_excess_pct                          22.9                    22.4                    25.4
OTA2 raw_peak_mv / ripple_mv                  7.67 / 0.36             7.12 / 0.30             8.72 / 0.59
OTA2 correction time constant (clocks)        4.3                     5.9                     4.4
============================================  ======================  ======================  ======================

The time constant is a fit of ln(d(k) - F) over clocks 3-12 on the same records (scratch). The
responses at the three corners: doc/img/cm_step.png, made by ``python3 -m ctsd.cmstep`` on the
three runs' rec.txt with ``--ref`` their rec_ref.txt, the bench's ``--period`` and ``--step``, and
``--plot doc/img/cm_step.png``.

``signoff sim signoff/adc.toml ota1_loop --corner C`` and ``ota2_loop`` (worst of codes 0 and 63
and both static phases; the stage-1 loop gain at 10 Hz and crossover of that worst case):

============================================  ======================  ======================  ======================
Figure                                        tt                      ss_cold                 ff_hot
============================================  ======================  ======================  ======================
OTA1 stage-1 CM PM (deg; row >= 45)           85.7                    91.3                    79.7
OTA1 stage-1 CM gain (dB) / crossover (MHz)   42.5 / 0.92             43.1 / 1.00             39.1 / 0.85
OTA2 stage-1 CM PM (deg; row >= 45)           88.5                    92.0                    84.3
OTA2 stage-1 CM gain (dB) / crossover (MHz)   42.5 / 1.06             43.0 / 1.12             39.1 / 1.01
OTA1 loaded gain (dB) / PM / CM PM (deg)      67.7 / 70.5 / 125.8     68.2 / 78.9 / 126.1     65.6 / 65.0 / 122.4
OTA2 loaded gain (dB; no locked row)          55.6                    56.7                    53.3
OTA2 PM / CM PM (deg)                         73.3 / 128.6            79.0 / 128.1            70.5 / 126.8
============================================  ======================  ======================  ======================

- The sampled CM loops are stable and first order at every corner: no excursion past the settled
  level (at most 0.2 %), no clock-to-clock alternation, and the raw (not averaged) peak about 2 %
  above the clock averages' (no ringing inside a clock). The first deviation stands 20-25 % above
  the settled shift: the continuous-time path (Cf onto the sinks' gates, sense gain below one)
  answers first, and the switched Cs then trims the control node to the DC level; the DC shift is
  ISTEP / gm of the sinks (3.3 mV for 2 uA a side on OTA1 at tt: 0.61 mS a sink).
- OTA2's loaded gain is 53.3-56.7 dB, not the 57.7-60.8 dB of the table under Integrators: those
  were measured with the first-cut summer's Rs2 = 100 kOhm; the loop design's Rs2 = 50 kOhm loads
  int2's outputs twice as hard (a scratch copy of ota2_loop with Rs2 = 100 kOhm reads 59.8 dB at
  tt). No row is locked on it; the loop's figures are taken with it.
- With capbank2's bottom-plate capacitance (below) OTA2's PM fell by 0.4 deg (73.7 to 73.3 at tt)
  and its CM PM by 0.3 deg.

Design failures (cause and fix)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. OTA1's CMFB corrects twice as slowly at ss_cold: time constant 8.6 clocks against 4.2 at tt
   (OTA2: 5.9 against 4.3); settling 21 clocks, and the start-up's CM tail still moving 1.2 mV over
   clocks 60-92. Cause: the CMFB's minimum regular-Vt transmission gates (W = 0.42 um) pass the
   0.9 V levels (VCM, the outputs) poorly at 1.7 V and -20 C (the integrators' failure 2 again:
   the arrays' and reset TGs went to lvt, the CMFB's did not); likely OTA1 suffers more because its
   Cs is twice OTA2's on the same switches. A scratch copy with lvt switches (NMOS W = 1 L = 0.15,
   PMOS W = 1 L = 0.35) in ota1 at ss_cold: time constant 4.5 clocks, and the start-up settled
   before the step (2 uV over the four clocks before it, against 388 uV). Fix: low-Vt CMFB
   switches in ota1 and ota2 (a change of those cells); the row (30 clocks) is met meanwhile.
2. The first cut of the bench read the start-up's tail as the step's response: at ss_cold 388 uV of
   drift over the four clocks before the step and settling "in 26 clocks". Fix: the reference run
   without the steps, subtracted on the same grid.
3. At ngspice's default reltol (1e-3) the two runs drifted apart by 0.1-0.2 mV within 30 clocks,
   as much as the 2 % band: OTA2 "settled in 25 clocks" at ff_hot, 13 at reltol 1e-4 (scratch,
   same deck). Fix: reltol 1e-4 in cm_step (2.6 times the analysis time); code 63 left out (the
   first runs read the same within 1 % at tt and ff_hot as code 0: dev 4.12 against 4.15 mV and
   7.55 against 7.57 mV at tt).
4. The first overshoot figure took the side of the first clock's average: OTA1 read 21 % and OTA2
   0.05 % for the same shape (a peak in the second clock, then a first-order decay), because the
   first clock's average fell just below or just above the settled level. Fix: the excursion past
   the settled level after the peak, on the far side from the peak; the peak's own excess over
   the settled level is printed apart (peak_excess_pct).

Minor items of the design review (RV-6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ota1_loop and ota2_loop keep their copies of int1 and int2: their Tian probe sits between each
  OTA output and the rest of its net, and inside the parent those share the port OUTP.
  ``tests/test_bench_copies.py`` holds each copy to its cell (every device, its nets with the
  probes closed, model and values; a changed value, net, model or an extra or missing device
  fails). cm_step and int1_noise include the parents.
- capbank2 (not drawn) carries its bottom plates' capacitance to substrate on BOT: 95 fF, from the
  kit's met3 figures in the Magic technology file (libs.tech/magic/sky130A.tech, extract section,
  "Parasitic capacitance values": defaultareacap metal3 12.37 aF/um^2 and defaultperimeter metal3
  40.99 aF/um), with the met3 plate 0.14 um beyond capm on every side (capm.3) and every plate
  apart (an upper estimate). capbank1 is left to its extraction. The OTAs' own MIMs carry none yet
  (ota1 and ota2 are not changed here): by the same figures OTA2's Cc adds about 20 fF a side on
  the outputs, its Cf 12 fF on ctl, Ccm 6 fF on cm1.
- cells/quantizer.spice gave the first cut's thresholds (a = 0.4706 of VREFP - VREFN); it now
  gives the summer's: +-2/52 and +-6/52 of VREFP - VREFN (+-0.038 and +-0.115 V), a = 0.154 from
  the ladder against 0.152 from the summer's resistors. The Quantizer section's "Ladder" item
  above still describes the first cut (34 units, 11 | 4 | 4 | 4 | 11). Open: the cells use int2
  at 0.198 V a unit of the quantizer input (R2 = 164 kOhm, Rs1 = 1.262 MOhm, a = 0.152), while
  design/loop_design.json now gives 0.207 V a unit (R2 = 156.7 kOhm, Rs1 = 1.207 MOhm, a = 0.158,
  thresholds +-0.039 and +-0.118 V): the same loop (c2 = 3.01 either way) at a 4.4 % different
  int2 scale, not yet brought together.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench ran once, outside CI, at six crossings that the locked corners (tt,
ss_cold, ff_hot) do not cover: ss_cold_hv (ss, -20 C, 1.9 V), ff_hot_lv (ff, 85 C, 1.7 V), ss_rclow
(ss, res and cap low, 27 C, 1.8 V), ff_rchigh (ff, res and cap high, 27 C, 1.8 V), ff_cold_hv (ff,
-20 C, 1.9 V, res and cap low) and ss_hot_lv (ss, 85 C, 1.7 V, res and cap high), all in
``records/crossings.toml``. Benches: ota1_loop, int1_noise, ota2_loop, capbank (20 mismatch samples
and the nominal), comp_decisions, comp_offset (30 samples), clk_gaps, dlat_edges, retime_captures,
loop_delays; ``signoff sim records/crossings.toml BENCH --corner C -j 1 --out build/cross/BENCH_C``
for each (clk_gaps at ss_cold_hv without ``-j 1``), one run a bench and corner (clk_gaps at ff_cold_hv and ss_hot_lv from the earlier RV-16
runs). ota1 and capbank1 extracted, the rest schematic. Every figure with its command:
``runs/crossings.md``.

Results: no block stops working and no row is missed (58 runs). Closest to their rows: ota1 phase
margin 69.16 deg at ss_rclow (ff_hot, locked: 66.97), int1 noise 22.47 uV at ss_hot_lv (ff_hot:
20.27), phase gap 2.70 ns at ff_rchigh and ss_cold_hv (2.191 at ff_cold_hv), comparator offset
sigma at most 3.69 mV (ff_hot_lv), capbank1 DNL at most 0.0232 LSB over samples. No design failure,
so no cell changed.

Open point: the loop's lags (loop_delays, no row) reach beyond the locked corners'. ss_hot_lv is
ss_cold made hot: the resistors some 5 % higher and the OTAs slower, so every path is longer than
at ss_cold (tau_in 29.22 against 24.06 ns, tau_r2 26.75 against 21.08, tau_dac1 90.90 against
82.39); ff_cold_hv is ff_hot made cold, every path shorter (tau_in 17.71 against 21.26 ns). The
locked corners pair slow with cold and fast with hot, where the resistors' temperature coefficient
and the OTAs' speed partly cancel. The delayed loop model (``design/design.py``,
MEASURED_PATHS_NS) takes the locked corners' lags only, and the transistor loop records run at the
locked corners only. A behavioural check with ss_hot_lv's longer lags (runs/crossings.md, open
points): 84-87 dB from code 8 to 29, the cancellation code about 9, and about 10 % of margin to the
overload cliff there (20 % at typical). No transistor loop has run at ss_hot_lv or ff_cold_hv.

