# loop_sndr_typical (loop_cal.sndr_db >= 70 dB at tt, whole modulator on transistors)

## Attempt 1 — first cut of adc_core, timing of 50 clocks (2026-12-20)
- What: adc_core (all blocks on transistors, about 1,150 MOS) from a VDD ramp and reset at code 63,
  scratch deck equal to benches/loop_bench.inc, ngspice 45, one thread, default sparse solver, gear.
- Figure: about 20-25 s a clock (40 clocks in 988 s: 6,659 accepted time points, 59,668 Newton
  iterations, matrix load 56 %, factor and solve 40 %). No SNDR: the 2,304-clock record of the plan
  would take about 15 hours.
- Run: scratch deck in /tmp (not kept), `rusage all` at the end of the run.

## Attempt 2 — solver and record length (2026-12-20)
- What changed: KLU, trapezoidal integration, abstol 1e-10, vntol 1e-5, chgtol 1e-13 in the loop
  benches; record cut to 1,152 clocks (128 to settle, 1,024 analysed, coherent 7.5 kHz tone,
  rectangular window); bench time capped at 15 minutes in CI (finding DR-7 of the design review).
- Figure: about 5 s a clock for a 20-clock scratch run (103-137 s), 8 s a clock for loop50 under
  load (41 clocks in 333 s, `signoff sim signoff/adc.toml loop50 --corner tt`, idd_ua = 185.93 at
  code 63). In CI the bench stops at 15 minutes: no figure.
- Run: `signoff sim records/loop_record.toml loop_cal --corner tt` (make loop-record), started in
  this session; its result is written below when it has one.

## Attempt 3 — clocking that no setting corrupts, one transient, a short-record estimator (2026-12-21)
- What changed: clkgen and retime without any RC ramp (CLKD self-timed from the four comparators'
  decisions, phase gaps and the DACk1 hold from kit delay cells, retime of kit latches without set
  or reset; 408 MOS in the two cells against 686); the loop benches run one transient (`quit`),
  integrate with gear (the deck no longer forces trapezoidal integration), record every saved node
  on a grid of Ts/8 (rec.txt) and judge the digital state with ctsd.digital; SNDR from
  ctsd.decimated (sinc^4 decimator, tone fit, multitaper noise) instead of a 1,024-point
  rectangular FFT.
- Timing (one pass, `rusage`, tt, code 30, 4-6 runs on the 8-core machine): about 98 accepted time
  points a clock (39 within 10 ns of the rising edge, 34 within 10 ns of the falling edge, the rest
  set by the 20 ns step limit), about 7 Newton iterations a point; 4-6 s a clock without device
  bypass, 3.5-4.5 s with `.option bypass=1`; neither the step limit (20 ns against 100 ns) nor
  reltol 2e-3 changes the cost by more than 5 %, trtol = 15 by 10 %. The 1,168-clock record takes
  70-90 minutes: past the 20-minute cap of the CI run, so the row stays pending there.
