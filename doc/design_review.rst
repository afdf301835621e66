Design review of the plan
=========================

Two reviews read the specification and the plan of record; reviewers had no part in the plan and
reported only faults that they could show with a failing case, by hand calculation and small
behavioural scripts. The first review's nine distinct findings (DR-1 to DR-9) were fixed in the plan
before design work; the second review's four cases (R2-1 to R2-4) came while the first cut was being
built. Each row names the test or run that covers it. "Pending" means that the part which will
carry the test is not built yet; it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - DR-1
     - Passive SC CMFB on the stage-1 PMOS loads makes a positive CM loop (two inversions): the OTA
       outputs latch to a rail at power-up at every corner.
     - blocker
     - SC CMFB drives the second-stage NMOS sinks (one inversion); stage 1 has a local resistive CM
       loop onto its PMOS loads; CMFB capacitors precharged while RST_N is low.
     - ``ota1_loop`` and ``ota2_loop`` print ``cm_pm_deg`` (rows ota1_cm_phase_margin,
       ota2_cm_phase_margin); ``loop`` starts from a VDD ramp at every corner.
   * - DR-2
     - a3 and d2 are fixed ratios, so in-band noise falls as the common integrator gain g rises
       until overload: the cancellation code and the least-IBN code differ by 4-53 LSB.
     - blocker
     - g-sweep first (``design/design.py``); nominal coefficients placed at the least-IBN gain;
       swings, k1, k2 and BIAS derived there; margin to the overload cliff recorded.
     - ``design/loop_design.json`` (g_least_ibn, g_cliff, cliff_margin_pct); model row
       cal_code_error (pending: the real-number model).
   * - DR-3
     - A half-clock DACk1 and an extra DACk2 register leave 77 % of the test signal uncancelled.
     - major
     - DACk1 NRZ delayed one clock, DACk2 on the falling edge with no extra register; cancellation
       at k2 = k1 c1 c2 (d2 + 1)/2; d2 = 0.2; BIAS from the loop model.
     - ``cosim`` prints the fs/16 line with DACk2 on and off at the typical code; the behavioural
       model's correlation at the nominal code (``design/loop_design.json``).
   * - DR-4
     - "Freeze after 2 holds" at 256-clock windows stops 3-4 LSB early.
     - major
     - Threshold scales with sqrt(N); coarse holds or reversals only move to 4096-clock windows;
       fine phase capped at 11 windows; rail-blocked steps count as holds and raise CAL_SAT.
     - ``tests/rtl/cal_ctrl_tb.sv`` (rules, rails, cap); model rows cal_code_error and cal_time
       (pending).
   * - DR-5
     - C = Cnom (0.74..1.40) corrects RC 0.714..1.351 only; ss_cold plus OTA bandwidth loss sits at
       the rail.
     - major
     - C = Cnom (0.66 + 0.0115 code): corrects RC 0.72..1.52.
     - ``capbank`` bench (64 codes); behavioural calibration at the three corners' RC factors
       (codes 12-14, 29-35, 53-55 of 0..63, ``design/design.py``); model rows (pending).
   * - DR-6
     - Off bits load the OTA output with up to 0.66 Cnom at code 0; a bench at code 63 hides a
       phase margin of 50-55 deg at ss_cold.
     - major
     - ``ota1_loop`` and ``ota2_loop`` run codes 0 and 63 and print the worst; stage 2 sized for
       code 0; budgets OTA1 120 uA, OTA2 70 uA.
     - rows ota1_phase_margin, ota2_phase_margin at every corner.
   * - DR-7
     - CI CPU time estimated from a best case: a 4,352-clock transistor loop takes 36-73 min.
     - major
     - 50 clocks of ``adc_core`` timed first; ``loop`` and ``loop_cal`` 2,304 clocks; longer records
       as make targets.
     - seconds per clock and CI time in the README; ``minutes`` of each bench in
       ``signoff/adc.toml``.
   * - DR-8
     - Quantization noise at OBG 1.5 and unrotated DAC mismatch with 1 um elements lose the stretch
       row.
     - major
     - Budget at the least-IBN point; DAC1 elements 2 um wide; mismatch at 3 sigma.
     - model rows sndr_calibrated(_stretch) with mismatch draws (pending).
   * - DR-9
     - A CAL_WIN[1:0] pin lets 4096-clock coarse windows run 155 k clocks.
     - minor
     - One pin CAL_FAST: coarse window 64 or 256; fine window always 4096.
     - ``tests/rtl/cal_ctrl_tb.sv`` at both settings; model at the default (pending).
   * - R2-1
     - With a quiet input at start-up the five-level quantizer rests at v = 0: the uncancelled test
       signal stays under half an LSB and the correlation sees nothing; the code freezes far off.
     - major
     - Held: the behavioural loop at typical with zero input and no dither gives v(n) = 0 for every
       clock and a correlation of exactly 0. A +-1 pseudo-random dither (15-bit LFSR, half an LSB,
       two elements into the summer) runs while calibrating and idles after the freeze.
     - Behavioural calibration with zero input and with the -3 dBFS tone at the three corners
       (``design/design.py``); model rows with zero input, small DC and the tone (pending).
   * - R2-2
     - A DACk1 flop clocked 10-20 ns after the rising edge captures the logic's next sample, so
       DACk1 runs one clock early and 39 % of k2 is left at the correct code.
     - major
     - Held for a single delayed rising-edge flop: ``retime`` passes k1 through a falling-edge flop
       first, then the delayed rising-edge flop.
     - ``tests/cosim/smoke.sp`` prints the DACk1 and DACk2 edge times; ``cosim`` prints the fs/16
       line with DACk2 on and off (the depth is printed; a limit on it is pending).
   * - R2-3
     - With CAL_FAST = 1 a 64-clock window often ends the coarse phase 13 LSB or more off, and the
       11 one-step fine windows cannot close it.
     - major
     - After the 64-clock phase, 256-clock windows run until a hold or reversal, then the fine
       phase.
     - ``tests/rtl/cal_ctrl_tb.sv`` (phase sequence); behavioural calibration at both settings;
       model cal_code_error at both settings (pending).
   * - R2-4
     - No row sees integrator clipping at the calibrated code at 1.7 V: transistor loops run a
       calibrated code only at typical.
     - major
     - Not built yet: the model is to take each OTA's output range, distortion and noise from
       same-corner block runs, and a recorded transistor loop at ss_cold with its calibrated code is
       to be held to 70 dB.
     - pending (``signoff/pending``: model, and loop at ss_cold with the calibrated code).

Review of the first cut
-----------------------

A review of what landed first ran the transistor loop, clkgen and retime alone, three block benches
and the behavioural calibration, and read every cell, bench and document. The findings below are
those of the transistor loop and its blocks (RV-1 to RV-6, RV-12, RV-13) and the calibration
controller's found so far (RV-7, RV-10); RV-8, RV-9 and RV-11 (the logic's constants, the least-IBN
reference, the logic's bench) are to be covered with the real-number model and the logic's bench
(``signoff/pending``: model, logic_tb).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - RV-1
     - Kit flops with constant inputs flip in the loop (the DACk1 flop after the RC-ramp delayed
       clock, the clkgen reset synchroniser): DACk1 misfires, PHI2 is missing on 48 of 249 clocks,
       int2 runs to the rail, SNDR 23-27 dB.
     - blocker
     - No RC ramp anywhere in the clocking: CLKD is self-timed (CLK and the four comparators'
       decisions, kit gates), the phase gaps and the DACk1 hold come from a delay line of kit
       cells and long-channel inverters, retime's latches have no set or reset and each closes
       on or just after a bench-clock edge. The kit latches there were then seen to jump to their
       other state in one time step next to a slow comparator decision (their storage node has no
       capacitance in the kit's netlist; design notes, "A wrong retime capture is a numerical jump
       of a kit latch"): retime is now twelve dlat cells whose storage node carries 20 fF. The
       co-simulation judges its digital state too.
     - ``loop`` at every corner and ``loop_cal`` at tt print ``flips`` and ``missing_phases`` over
       800 recorded clocks (ctsd.digital: held latches and flops, retime captures against the
       comparators, PHI1, PHI2 and CLKD in every clock), held to 0 by the project's rows
       loop_flips, loop_missing_phases, loop_cal_flips and loop_cal_missing_phases; ``cosim``
       likewise (rows cosim_flips, cosim_missing_phases);
       ``clk_gaps`` holds the 2 ns phase gap at every corner (row phase_gap);
       ``retime_captures`` (quantizer and retime, 300 clocks within 4 mV of a threshold) holds
       retime's captures and its held latches at every corner (row retime_captures); the records
       outside CI (``cancel``, the tighter settings, ``make loop-corners``) print the same.
   * - RV-2
     - The loop benches ran their transient twice (a ``.tran`` card and ``run`` in batch mode).
     - major
     - Every loop deck's ``.control`` block ends with ``quit``; the seconds a clock were timed again
       on one pass.
     - The loop records in CI (one "Initial Transient Solution" a run log; the seconds a clock in
       the README) and ``runs/attempts/loop_sndr_typical.md``.
   * - RV-3
     - A 1,024-sample rectangular-window SNDR reads second-order sequences 4-5 dB low, and 33 dB low
       on two of eight.
     - major
     - ``ctsd.decimated``: sinc^4 decimator by 16, least-squares tone fit, multitaper in-band noise;
       scatter measured against 65,536-sample references (1.75 dB std at 1,024 samples, 1.33 dB at
       2,048).
     - ``tests/test_short_record_sndr.py`` (every seed within 4 dB at 2,048 samples),
       ``tests/test_decimated.py``.
   * - RV-4
     - The DAC resistors' distributed RC, hidden by the kit's lumped res_high_po model (its substrate
       capacitance is halved onto the two ends), puts the nominal loop gain past the overload
       cliff in silicon.
     - major
     - Every lag in the loop model: ``design/loop.py`` DelayedLoop (each resistor's distributed RC,
       R C / 6 with the kit's area and Magic's edge capacitance, ``design/resistors.py``; each OTA's
       and the summer node's lag, measured on the cells; the retime and CLKD edges). With the first
       cut's coefficients and resistors the delayed loop read 52 dB at its nominal gain. Ru2 at W =
       0.35 um (its delay at W = 1 um was 0.41 Ts). c2, a2 and a3 fitted to the prototype's sampled
       response on the delayed loop; its least-IBN gain 1.309 (prototype 1.352), cliff 1.525; the
       nominal's own least IBN at g 0.999 of it, cliff 1.200: 20 % margin. BIAS at the typical
       least-IBN code (29.4), D = 3. Every long loop resistor in the cells is four kit pieces with
       the edge capacitance on the inner nodes, so every bench sees its delay (design notes, "Loop
       delays and the nominal").
     - ``benches/loop_delays.sp`` (each path's lag on the transistors, ``signoff sim
       signoff/adc.toml loop_delays --corner tt,ss_cold,ff_hot``); ``make design``
       (``design/loop_design.json``: lags_ts, fit, nominal_cliff_margin_pct, bench_paths_ns);
       ``tests/test_cells_design.py`` (cells against the design file); ``tests/test_delayed_loop.py``;
       the loop records in CI. The logic's D (2) is not yet the design's 3 (RV-21, pending).
   * - RV-5
     - The CM-loop rows judge a continuous-time approximation of a sampled loop (switches static,
       the control node held through 1 GOhm); the stage-1 CM loop has no check.
     - major
     - A CM current step on the clocked integrators: int1 and int2 as the parents, loaded by the
       quantizer, clocked by clkgen from the VDD ramp and reset; 2 uA into both outputs of each OTA
       after start-up (what a 0.2 V input common-mode step drives through Rin), less a reference
       run without the step, judged on clock averages over 32 clocks. First run (regular-Vt CMFB
       switches, before the ladders): 12-21 clocks to 2 %, overshoot at most 0.2 %, deviation
       3.9-8.6 mV; first order at every corner. The stage-1 CM loop's return ratio from the
       two-port at cm1 (no element opened): phase margin 79.7-92.0 deg, crossover 0.85-1.12 MHz,
       checked against a Tian break on a scratch copy.
     - ``cm_step`` (rows cm_step_ota1/ota2_settle, _overshoot, _deviation at every corner);
       ``ota1_loop``/``ota2_loop`` print ``cm1_pm_deg`` (rows ota1_cm1_phase_margin,
       ota2_cm1_phase_margin); ``tests/test_cmstep.py``; design notes, "Common-mode loops on the
       sampled circuit".
   * - RV-6
     - OTA2's loaded gain stated wrongly; minimum regular-Vt CMFB switches (about 285 kOhm at
       ss_cold); ota1_loop and ota2_loop rebuild the integrators inline; no MIM bottom-plate
       parasitic; quantizer documents with superseded thresholds.
     - minor
     - The CMFB switches are low-Vt transmission gates (NMOS 1/0.15, PMOS 1/0.35 um): at most 16
       kOhm at ss_cold, Ron Cs at most 3.9 ns of a 190 ns phase (with the old switches OTA1's CM
       correction took 8.6 clocks at ss_cold against 4.2 at tt). ota1_loop and ota2_loop keep their
       copies (the Tian probe sits between the OTA output and the rest of the parent's OUTP) and a
       test holds each copy to int1/int2 device by device; cm_step and int1_noise include the
       parents. capbank1's bottom plate comes from its extracted layout (BOT to substrate 199 fF);
       capbank2's BOT carries an estimated 95 fF (the kit's metal3 area and fringe figures). OTA2's
       loaded gain: 53.3-56.7 dB (no row). Quantizer header and notes give the present ladder.
     - ``tests/test_bench_copies.py``; ota1_loop and ota2_loop at every corner in CI (extracted
       ota1 and capbank1); ``cells/ota1.spice``, ``cells/ota2.spice``, ``cells/capbank2.spice``.
   * - RV-7
     - One noisy hold or reversal ends the 64- or 256-clock phase far from the target, and eleven
       one-code fine steps cannot recover (behavioural calibration).
     - major
     - Each phase keeps the direction of its first step and ends on a step against it (taken),
       two holds in a row or a step blocked at a rail; steps of 2, 4 or 8 codes at 4, 8 or 16 T;
       after FINE, the code on the zero crossing's side of the midpoint of two neighbouring
       codes, from two 16,384-clock windows; SKIP before the window. Behavioural set of 126
       runs: 24 more than 1 LSB off, at most 1.88 LSB (before: 42, 13.2 LSB); 18 of the 24 are
       where the correlation's own zero lies 1.1-1.6 codes below the least-IBN code (not fixed).
     - ``tests/rtl/cal_ctrl_tb.sv``; ``python3 -m design.cal_runs set`` and ``zero``
       (``doc/notes_logic.rst``, "Calibration rules: behavioural figures"); model cal_code_error
       (pending).
   * - RV-10
     - With CAL_FAST = 1 the worst case takes 65,794 clocks, past 65,536.
     - major
     - A clock budget in the logic: a walking window starts only while the longest one and the
       estimate still fit; the freeze comes by clock 65,535 with either CAL_FAST.
     - ``tests/rtl/cal_ctrl_tb.sv`` (rig budget_fast1 freezes on clock 65,535); model cal_time
       (pending).
   * - RV-12
     - With the flips gone the loop's in-band floor moved with the simulator's settings (about 50 dB
       at one setting, 56 dB at another).
     - blocker
     - The loop benches integrated with gear at ngspice's default tolerances and no device bypass;
       now with the trapezoidal rule (gear held regenerating comparators at their metastable
       point under longer steps; design notes, "The loop benches' solver"). The first integrator's
       numerical charge error, measured open loop against two converged references (``make
       int1-numerr``), allows 112 dB with trap and 99 dB with gear at the benches' setting;
       device bypass loses real charge (70-72 dB), so the first-cut records' floor was partly the
       simulator's. The loop_cal record at two tighter settings (10 ns; reltol 1e-4 and 10 ns)
       read 85.2 and 81.0 dB against 84.9 (before the delayed loop's cells), and on the present
       cells (ota1 and capbank1 extracted) 82.9 and 85.9 dB against 86.3 in CI, 0 flips and 0
       missing phases in each: within the 768-sample records' scatter (about 3.3 dB for the
       difference of two records), not within 1-2 dB, which records of this length cannot show.
     - ``make int1-numerr``; loop_cal_tight and loop_cal_tight2 (``make loop-record``);
       ``runs/attempts/loop_sndr_typical.md``; the loop records in CI.
   * - RV-13
     - Comparator kickback shrinks QP - QN by about 36 mV within 0.4 ns of the clock edge.
     - major
     - Held in part: measured through the summer's inputs with the integrators' output impedance,
       the kick cost decisions only at 1-3 mV of overdrive (thresholds 1-3 % small at tt, ss_cold
       and ff_hot; none wrong at 10 mV or more). Mended by isolation: each comparator input tracks
       onto its own 42 fF hold capacitor through a transmission gate that opens before the tail
       conducts, and TAIL is precharged to VDD; no wrong decision down to 0.3 mV at the three
       corners, and the kick on QP - QN falls from 32-39 mV to under 0.2 mV.
     - ``comp_decisions`` prints ``decision_errors`` (wrong decisions at 1 mV or more),
       ``worst_wrong_mv`` and ``kick_mv``; row comparator_decisions holds decision_errors to 0 at
       every corner.

Review of the second landing
----------------------------

A review of the second landing ran CI from a clean clone, the loop records and the block benches
at two crossings of the specification's ranges, and read the changed cells, benches and logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - RV-14
     - No loop row could be met in CI: a 1,168-clock record cost about 3.6 hours (11 s a clock), so
       loop, loop_cal and supply_current timed out at their 20-minute caps.
     - blocker
     - Trapezoidal integration in the loop benches (gear held a regenerating comparator at its
       metastable point once its steps grew, so it needed short steps everywhere; trap, 37 % fewer
       Newton iterations; design notes, "The loop benches' solver"); records of 816 clocks (32
       settling, 768 analysed: the SNDR code's shortest sound length, measured on 80 shaped
       sequences). 2,725-2,881 s a record with eight to nine runs, 1,522-1,681 s in CI; CI whole
       1,926 s. The first integrator's numerical ceiling at the new setting: 112 dB (99 under gear).
     - loop (every corner) and loop_cal (tt) whole in CI, rows loop_sndr_startup_code,
       loop_sndr_typical, supply_current, loop_flips, loop_missing_phases, loop_cal_flips,
       loop_cal_missing_phases; ``make int1-numerr`` (settings m, n, o); loop_cal_tight and
       loop_cal_tight2 (``make loop-record``); runs/attempts.
   * - RV-15
     - CI's verdict depended on the machine's load: cosim ended near its 30-minute cap.
     - major
     - Every bench's cap at least 1.5 times its run time with eight runs at once; the measured
       times stand beside the caps in signoff/adc.toml and in the README.
     - signoff/adc.toml ``minutes``; the README's CPU paragraph.
   * - RV-16
     - At ff, -20 C, 1.9 V (res and cap low) the PHI1/PHI2 gap was 1.938 ns, under 2 ns.
     - major
     - The delay line's long-channel inverters at L = 2.2 um: 2.191 ns there, 2.71-3.55 ns at the
       corners, the shortest phase 189.5 ns.
     - row phase_gap at the corners; ``signoff sim records/crossings.toml clk_gaps --corner
       ff_cold_hv``; runs/crossings.md.
   * - RV-18
     - ``make run``, the main job, ran the 1,168-clock transistor record: about 3.6 hours.
     - major
     - ``make run`` runs the behavioural loop at typical with its spectrum in seconds (the
       real-number model is still to come); the transistor records run in CI and ``make
       loop-record``.
     - ``tests/test_behavioural_run.py``; ``make run``.
   * - RV-19
     - No loop run printed an analog node: the integrators' swing and common mode were never seen.
     - minor
     - The loop benches save both integrators' outputs and print each one's peak differential
       output and output common mode (``ctsd.swing``).
     - loop and loop_cal print ``int1_peak_mv``, ``int1_cm_min_mv``, ``int1_cm_max_mv`` and the
       same for int2; ``tests/test_swing.py``; the README's results table.
   * - RV-20
     - retime's dynamic latches need a running clock, stated nowhere; dlat_edges' skew named the
       other way in the README; retime_captures' stimulus drew an ngspice warning.
     - minor
     - The clock condition in the cells' headers and the README (the datasheet is still to come);
       skew named rising minus falling, as computed; the stimulus's closing parenthesis on a
       continuation line (its generator and test changed with it).
     - ``tests/test_retime_levels.py``; README.
   * - RV-21
     - The logic's constants are still not the model's (T0_Q4 16 against 8, BIAS not
       representable).
     - blocker
     - Not mended here: one set of constants in the model's units, shared by the model and the RTL,
       is part of the calibration's mend with the real-number model.
     - pending: model, logic_tb.
   * - RV-22
     - The loop model switches DACk1 exactly one clock after the edge; the circuit does it at CLKD,
       3.3-9.2 ns later (a gain error of 0.54 d in the correlation).
     - minor
     - Not mended here: the mean CLKD delay per corner goes into the loop model with the real-number
       model, then D and BIAS are derived again.
     - pending: model.
   * - RV-23
     - CAL_SAT stays low when the code freezes at a rail after the estimate.
     - minor
     - Not mended here (logic, with the calibration's mend).
     - pending: logic_tb.
   * - RV-24
     - Cells opened with 20-60 lines of prose; the README's results table carried paragraphs.
     - minor
     - retime, dlat, comparator and clkgen cut to a first line with labels above device groups,
       the reasons beside the devices and the history in the design notes (clkgen's after the CI
       run, comments only: its netlist without comments is unchanged); the README's table keeps
       figure, value, limit, run and source with numbered notes.
     - reading the files.
   * - RV-17
     - cosim: the logic on the transistors took 1 step (63 to 62) in CI and 5 in an earlier run,
       while a replay of its rules on the CI record's own v and w2 gave 3 codes at nine of ten
       window alignments; each 16-clock FAST decision of the test build sat about one threshold
       from zero.
     - major
     - Traced: the test build's output vector carries the logic's window trace (correlated
       clocks, the q taken, window ends, decisions and sums) into the record; on the CI's circuit
       and build every traced decision equals the replay at the logic's own windows, so the
       difference was chance (16-clock decisions 1.4 and 0.4 standard deviations from T) and the
       replay's and the behavioural model's window alignment (design notes, Loop design and
       integration, item 19). The bench's build now has the product's 64-clock FAST windows,
       SETTLE 16 and T0_Q4 = 1 over 160 clocks: at code 63 the first window's decision lies 3.3
       standard deviations beyond T in the behavioural loop, the second 2.9; 5-16 steps in 400 of
       400 behavioural runs; 12 steps (63, 59, 51) on the transistors (schematic, tt, ``signoff sim
       signoff/adc.toml cosim --corner tt``) with gear; 16 steps (63, 55, 47) with trapezoidal
       integration, as the loop benches.
     - ``cosim`` prints ``steps``, ``windows``, each window's edges, sum and code, the codes in
       order, and ``q_mismatches``, ``sum_mismatches``, ``decision_mismatches`` (``ctsd.calwin``,
       ``tests/test_calwin.py``); ``tests/test_cosim_trace.py`` (the trace against a replay in
       Icarus); ``python3 -m design.cal_runs windows`` and ``cosim``; row cosim_steps.
