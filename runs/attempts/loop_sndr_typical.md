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
  or reset; the core 932 MOS against 1,127); the loop benches run one transient (`quit`),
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
- Record (run `ca`): adc_core at code 30, tt, 1,168 clocks (1,024 analysed after 128), gear with
  KLU, `.option bypass=1`, 20 ns step limit and the first cut's loose tolerances (abstol 1e-10,
  vntol 1e-5, chgtol 1e-13); scratch deck equal to benches/loop_cal.sp with those options, run with
  `signoff sim` at tt: 5,331 s (4.6 s a clock, four to six runs at once). Figure: sndr_db = 47.1
  (tone -3.01 dBFS, in-band noise and distortion -50.1 dBFS), idd_ua = 186.9. The spectrum's
  in-band floor is flat at about -60 to -65 dB a bin (decimated), as the review's RV-12 saw. The
  digital state is not right in it (ctsd.digital over the 1,152 recorded clocks): 5 retime
  captures differ from the comparators' decisions (a closed latch followed its input) and 24
  clocks have no CLKD pulse (a comparator still undecided at the CLK falling edge, the stall of
  the second-cut design notes). So the figure does not count: it is numerical, of these settings.
- Same record with a 5 ns step limit (run `cc`, otherwise as `ca`; 6,715 s): sndr_db = 47.2 (tone
  -3.00 dBFS, noise -50.2 dBFS), within 0.1 dB of `ca`; its digital state is wrong too (5 retime
  captures off, 7 clocks without CLKD). A fourth step limit does not move the floor, so it is not
  the step control's.
- Same record without device bypass (run `cb`, otherwise as `ca`; 8,797 s, 7.5 s a clock):
  sndr_db = 53.1 (noise -56.1 dBFS), 6 dB above `ca`: the floor moves with bypass, so it is at
  least partly numerical, as RV-12 said. Its digital state is wrong too (2 retime captures off, 16
  clocks without CLKD), so it does not count either.
- The committed loop benches now use ngspice's default tolerances (which held every latch in
  clkgen and retime benches at three corners) and no bypass; loop50 with them holds the digital
  state at tt, ss_cold and ff_hot (flips 0, missing phases 0, 34 clocks each). A 1,168-clock
  record with them takes two to four hours (loop50: 580-640 s against 299 s with the loose
  tolerances): not run in this attempt.
- Analysis: the row is not shown out of reach. The flat in-band floor (47-53 dB) moves with
  device bypass, not with the step limit; the loose tolerances corrupt the digital state, so no
  record of this attempt counts. Next: the record at the committed settings and at two tighter ones, outside CI
  (`make loop-record`), then the floor's cause in the circuit (DAC edges, kickback: RV-13).

## Attempt 4 — a delay line with few switching nodes, the record at the benches' setting (2026-12-21)
- What changed: clkgen's delay line is two kit delay cells and two long-channel inverters (8
  switching nodes a clock edge instead of 40; about a quarter fewer Newton iterations); the record
  runs at the committed setting (gear, KLU, ngspice's default tolerances, 20 ns step limit, no
  device bypass), which the first integrator's open-loop study (`make int1-numerr`) puts at a
  numerical ceiling of about 99 dB; the comparator as before its input switches.
- Run: `signoff sim records/loop_record.toml loop_cal --corner tt` (benches/loop_cal.sp whole: code
  30, 1,168 clocks, 1,024 analysed after 128), 7,843 s on one thread with two to seven other runs
  on the machine (about 6.7 s a clock).
- Figure: sndr_db = 52.9 (tone -3.02 dBFS, in-band noise and distortion -55.9 dBFS), idd_ua =
  186.7. Digital state: 3 retime captures in 1,152 clocks not equal to the comparators' decisions
  (all on D2), no missing phase: the figure does not count.
- Analysis: the 3 wrong captures are the kit latch's numerical jump (doc/design_notes.rst, "A wrong
  retime capture is a numerical jump of a kit latch"): each switches one DAC element about half a
  clock early, a white charge error at the first integrator's input of about -54 dB each against
  the tone, which together give about the floor read here. So the floor is neither the first
  integrator's numerical error nor shown to be the circuit's. The row is not shown out of reach;
  the record also does not fit the CI time (20-minute cap). Next: retime's data latches whose
  storage nodes hold under the solver, judged first on the quantizer-and-retime stress deck that
  reproduces the jumps (7 in 406 clocks), then this record again.

## Attempt 5 — retime's dynamic latches (2026-12-21)
- What changed: retime's twelve kit latches became `cells/dlat.spice`, a dynamic latch on a
  20 fF storage node with no second state for a time step to land on (design notes, "A wrong
  retime capture is a numerical jump of a kit latch"): 0 wrong captures in 300-406 clocks of
  `retime_captures` at tt (three offset draws), ss_cold and ff_hot, where the kit latches gave 7
  in 405 and a static latch with a 20 fF node 4 in 406. The comparator has its input switches.
- Run: `signoff sim records/loop_record.toml loop_cal --corner tt` (benches/loop_cal.sp whole:
  code 30, 1,168 clocks, 1,024 analysed after 128), started at 11:04 with the cell's write PMOS
  still of regular Vt (commit cca1c67; at tt they differ from the present high-Vt ones only in a
  few tens of ps of the write edge), beside the cancel record (same cell: 0 flips, 0 missing
  phases in 608 clocks; 7,537 s) and up to eight other runs.
- Figure: sndr_db = 82.8 (tone -3.02 dBFS, in-band noise and distortion -85.8 dBFS, 1,024
  analysed clocks), idd_ua = 186.8; digital state right: 0 flips, 0 missing phases, 0 undecided
  samples in 1,152 clocks. 12,938 s on one thread (about 11 s a clock with up to nine other runs).
- Analysis: the first record whose digital state is right meets the limit by 12.8 dB, so the
  47-53 dB floors of attempts 1-4 were the kit latches' jumps. The row stays pending only because
  the record does not fit CI's 20-minute cap (a limit of CPU time, not of the circuit). Not yet
  done: the same record at a tighter setting (RV-12), and at the final cell (high-Vt write PMOS).

## Attempt 6 — trapezoidal integration and an 816-clock record, whole in CI (2026-12-21)
- What changed: the loop benches integrate with trap at ngspice's default tolerances (gear held a
  regenerating comparator at its metastable point once its steps grew; trap does not, and takes
  37 % fewer Newton iterations: design notes, "The loop benches' solver"); the record is 16 + 32
  settling + 768 analysed clocks, the shortest that the SNDR code holds (ctsd.decimated: standard
  deviation 2.3 dB at 768 samples); retime with its high-Vt write PMOS (the final dlat).
- Run: `signoff sim signoff/adc.toml loop_cal --corner tt` (code 30, with eight to nine other runs
  on the machine), 2,801 s of analysis.
- Figure: sndr_db = 84.911 (tone -3.02 dBFS, in-band noise and distortion -87.9 dBFS), idd_ua =
  186.99; digital state right: 0 flips, 0 missing phases, 0 undecided in 800 recorded clocks;
  int1 peak 573 mV, int2 peak 395 mV differential, output CM 898-902 mV. Waveforms of int1, int2
  and v looked at (a scratch plot): sinusoidal integrator outputs within +-0.6 V, no rail, the
  loop settled from the first recorded clock.
- Tighter settings, same deck: a 10 ns step limit (`signoff sim records/loop_record.toml
  loop_cal_tight --corner tt`): 85.232 dB, 0 flips, 0 missing phases, 2,776 s. reltol 1e-4 with the
  10 ns limit (`signoff sim records/loop_record.toml loop_cal_tight2 --corner tt`): 81.012 dB, 0
  flips, 0 missing phases, 3,860 s. The three settings read 84.9, 85.2 and 81.0 dB: within the
  scatter of the difference of two 768-sample records (about 3.3 dB standard deviation), not
  within 1-2 dB, which records of this length cannot show.
- Analysis: the row is met on the whole record, 14.9 dB over its limit, about 6 standard deviations
  of the SNDR code at this length; the 10 ns record agrees within 0.3 dB. In CI: see the README.
- In CI (`.ci/run` from a clean clone at commit e58afbe; the delay line's inverters at L = 2.2 um,
  design review RV-16): sndr_db = 81.839, idd_ua = 187.01, 0 flips, 0 missing phases; 1,607 s of
  analysis. Row met in CI.
