# loop_sndr_startup_code (loop.sndr_db >= 60 dB at every corner, code 63, on transistors)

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
- Run: `signoff sim records/loop_record.toml loop --corner tt` (make loop-record), started in
  this session; its result is written below when it has one.

## Attempt 3 — clocking that no setting corrupts, one transient, a short-record estimator (2026-12-21)
- What changed: as attempt 3 of loop_sndr_typical (runs/attempts/loop_sndr_typical.md): the second
  cut of clkgen and retime, one transient a run, gear with the default tolerances, the grid record
  with its digital-state check, the decimating SNDR estimator.
- Figure: no 1,168-clock record at code 63 was run in this attempt (70-120 minutes a corner). loop50
  (code 63, 50 clocks) holds the digital state at tt, ss_cold and ff_hot (flips 0, missing phases
  0; idd_ua 186.8, 181.5, 190.8): `signoff sim signoff/adc.toml loop50 --corner C`.
- In CI the bench stops at its 20-minute cap: the row stays pending.

## Attempt 4 — a delay line with few switching nodes (2026-12-21)
- What changed: as attempt 4 of loop_sndr_typical (runs/attempts/loop_sndr_typical.md).
- Figure: no 1,168-clock record at code 63 in this attempt (about two and a half hours a corner).
  loop50 (code 63, 50 clocks) holds the digital state at tt, ss_cold and ff_hot with the new delay
  line and the comparator's input switches (flips 0, missing phases 0; idd_ua 186.6, 181.0, 191.1;
  `signoff sim signoff/adc.toml loop50 --corner tt,ss_cold,ff_hot`). The code-30 record of the
  same attempt shows 3 numerically wrong retime captures in 1,152 clocks, which set its floor: the
  same would void a code-63 record.
- In CI the bench stops at its 20-minute cap: the row stays pending.

## Attempt 5 — trapezoidal integration and an 816-clock record, whole in CI (2026-12-21)
- What changed: as attempt 6 of loop_sndr_typical (trap, 816 clocks, 768 analysed, final dlat).
- Run: `signoff sim signoff/adc.toml loop --corner tt,ss_cold,ff_hot` (code 63), 2,825 / 2,881 /
  2,725 s of analysis with eight to nine runs on the machine.
- Figure: sndr_db = 80.127 / 80.600 / 81.354 at tt / ss_cold / ff_hot; idd_ua 186.75 / 181.51 /
  192.15; 0 flips and 0 missing phases in 800 recorded clocks at each; int1 peak 480 / 449 / 550
  mV, int2 peak 301 / 273 / 383 mV differential; output CM 883-901 mV.
- Analysis: met at every corner by 20 dB or more. In CI: see the README.
- In CI (`.ci/run` from a clean clone at commit e58afbe; L = 2.2 um in the delay line):
  sndr_db = 85.456 / 83.593 / 86.777 at tt / ss_cold / ff_hot, 0 flips and 0 missing phases at
  each; 1,522-1,681 s of analysis. Row met in CI at every corner.
