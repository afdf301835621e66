# hastuned_ctsd_adc — audio-band CT sigma-delta ADC hard macro (SKY130, 1.8 V)

A second-order continuous-time sigma-delta modulator for a wearable hearing and biosignal
platform: 20 kHz band, OSR 64 at fs = 2.56 MHz, fully differential, 1.8 V (1.7-1.9 V, -20..85 C),
on the open SKY130 kit (sky130A). Its loop is two active-RC integrators (res_high_po, cap_mim_m3_1)
in CIFB form with a d2 feedforward, an excess-loop-delay DAC and a five-level quantizer of four
StrongARM comparators. The RC product drifts with the kit's corners; at start-up the macro finds
the code of a 6-bit capacitor array on both integrators by out-of-band test-signal injection and
digital cancellation: a period-16 sequence enters the first feedback branch (DACk1, filtered by
H1 = (1 - z^-1)^2 / 2, one clock late) and the quantizer input (DACk2, H2 = (z^-1 + z^-2) / 2 plus
one cycle), the output is correlated with the delayed sequence, and threshold up/down logic walks
the code from 63 in windows of 64, 256 and 4,096 clocks, then picks between two neighbouring codes
from two 16,384-clock windows and freezes, within 65,535 clocks. The technique is that of "A built-in self-calibration technique
for continuous-time sigma-delta modulators using out-of-band test-signal injection and digital
cancellation" (sections 2.1-2.2).

```
 VINP/VINN  Rin    +------+   R2   +------+  Rs2    QP/QN  +--------------+  Q[3:0]  +--------+
 -------/\/\/--+---| OTA1 |-+-/\/\/-+-| OTA2 |-+-/\/\/-+--o--| 4 x StrongARM|--+------>| retime |--> Q[3:0]
               |   +------+ |       |  +------+ |       |     | + SR latch   |  |       | (CLK   |
      DAC1 ----+ C1(code)---+ DAC2 -+ C2(code)--+ Rs1(d2)+     +--------------+  |       |  fall) |
      DACk1 ---+                                 ELD, DACk2,    ref ladder       |       +--------+
                                                 dither ----+   (VREFP..VREFN)   |  drives DAC1, DAC2, ELD
   CLK -> clkgen (CLK, CLKB, CLKD, PHI1/PHI2 for the SC CMFB, gated logic clock)  |
   Q[3:0] -> cal_ctrl (SystemVerilog): w, H1 -> DACk1, H2 -> DACk2, dither, correlate, up/down -> CODE[5:0]
```

## Results

Every figure names the run that made it and says where it comes from: **extracted** (ota1 and
capbank1, the first integrator's OTA and capacitor array, simulated from the netlists Magic
extracts from their gdstk layouts, capacitance only, with every other block's schematic),
**schematic** (transistor netlists with junction areas and estimated wire loads, simulated by
`signoff`), **behavioural** (the Python loop model of `design/`, no transistors), or **model** (the
real-number SystemVerilog model, not built yet). Every bench that contains int1 (the loop records,
cosim, ota1_loop, int1_noise, capbank, cm_step) simulates the extracted ota1 and capbank1. CI: `.ci/run` from a
clean clone at commit 44fc416, empty HOME (2,360 s; note 1).

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Whole modulator SNDR at the typical calibrated code (30), tt, -3 dBFS | 86.3 dB (CI); 81.0 dB in a run before CI, the same circuit (2) | >= 70 dB | loop_cal | extracted + schematic |
| Whole modulator SNDR at the start-up code 63, tt / ss_cold / ff_hot | 80.4 / 76.8 / 85.3 dB | >= 60 dB | loop (CI) | extracted + schematic |
| Whole modulator SNDR at each corner's calibrated code, ss_cold (13) / ff_hot (53) | 79.1 / 85.9 dB | >= 70 dB (design review R2-4) | `make loop-corners` (runs/loop_corners.md) | extracted + schematic |
| Supply current, converting (code 30, tt) | 187.9 uA | <= 300 uA | loop_cal (CI) | extracted + schematic |
| Loop digital state: flips of latches with constant inputs, wrong retime captures, clocks without PHI1/PHI2/CLKD | 0 and 0 in 800 recorded clocks of every record (loop at three corners, loop_cal, loop_ss_cold_cal, loop_ff_hot_cal) | 0 (project's rows) | loop, loop_cal (CI); `make loop-corners` | extracted + schematic |
| Integrators' peak differential output, int1 / int2 | code 30, tt: 558 / 385 mV; code 63: 496-550 / 309-371 mV over the corners; output CM 897-902 mV | none (printed; design review RV-19) | loop_cal, loop (ctsd.swing, CI) | extracted + schematic |
| Co-simulation: code steps down from 63 (logic in d_cosim, 64-clock test windows) | 12 steps (63 -> 59 -> 51), 0 flips, 0 missing phases, 0 mismatches against a replay of the rules | >= 3 | cosim (CI) | extracted + schematic + RTL |
| OTA1 DC gain in its integrator (worst of codes 0, 63 and the corners) | 65.6 dB | >= 60 dB | ota1_loop (CI) | extracted |
| OTA1 phase margin / CM-loop phase margin (worst) | 66.9 / 121.7 deg | >= 60 / 45 deg | ota1_loop (CI) | extracted |
| OTA1 and OTA2 stage-1 CM loop phase margin (worst) | 79.1 / 84.1 deg | >= 45 deg (project's rows, RV-5) | ota1_loop, ota2_loop (CI) | extracted / schematic |
| OTA2 phase margin / CM-loop phase margin (worst) | 71.0 / 127.5 deg | >= 60 / 45 deg | ota2_loop (CI) | schematic |
| OTA2 loaded DC gain | 53.3-56.7 dB | none (no locked row) | ota2_loop | schematic |
| CM current step after start-up (2 uA into both outputs), OTA1 / OTA2: settling to 2 %, overshoot, deviation (worst corner) | 11 / 12 clocks, 0.02 / 0.08 %, 4.8 / 8.6 mV | <= 30 clocks, 10 %, 20 mV (project's rows, RV-5) | cm_step (CI) | extracted / schematic |
| Capacitor-array step DNL (capbank1) | 0.018 LSB (worst corner); 0.021 LSB worst of 20 mismatch samples, monotonic in every sample | <= 0.5 LSB | capbank (CI) | extracted |
| ota1 and capbank1 layouts: DRC (KLayout deck and Magic's full rules), LVS | clean, match; capbank1's planted fault (a unit dropped) caught by LVS | 0 errors, match | `signoff run signoff/ota1.toml`, `signoff/capbank1.toml` (CI: SIGNOFF PASS) | layout |
| ota1 alone, open-loop gain with its next stage's load, tt / ss_cold / ff_hot | 67.6 / 68.3 / 65.5 dB | >= 60 dB | ota1_dc (signoff/ota1.toml, CI) | extracted |
| Comparator offset sigma | 3.34 mV (30 mismatch samples, tt) | <= 10 mV | comp_offset (CI) | schematic |
| Comparator decisions against overdrive (RV-13) | 0 wrong at 1 mV or more | 0 (project's row) | comp_decisions (CI) | schematic |
| First-integrator input noise, 20 Hz-20 kHz | 20.0 uV (worst corner; a .noise estimate) | <= 30 uV | int1_noise (CI) | extracted |
| PHI1/PHI2 non-overlap, smallest gap | 2.71 ns (ff_hot, CI); 2.19 ns at ff, -20 C, 1.9 V (crossing) | >= 2 ns (project's row phase_gap) | clk_gaps (CI); runs/crossings.md | schematic |
| Retime captures next to slow decisions (300 clocks within 4 mV of a threshold) | 0 at every corner | 0 (project's row) | retime_captures (CI) | schematic |
| Every block's shortest bench at six crossings of the ranges (ss -20 C 1.9 V; ff 85 C 1.7 V; ss with res and cap low; ff with res and cap high; ff -20 C 1.9 V; ss 85 C 1.7 V) | every row met, no block stopped working (58 runs) | the rows | runs/crossings.md (`signoff sim records/crossings.toml ...`) | extracted + schematic |
| The loop's path lags (switch, resistor ladder, OTA; summer), tt | input 23.1, DAC1 69.8, DACk1 30.6, int2 input 19.8, DAC2 41.6, summer 24.0, ELD 59.2 ns | none (the loop model's inputs; design review RV-4) | `signoff sim signoff/adc.toml loop_delays --corner tt` | extracted + schematic |
| Retime latch: element switching instant after CLK falls, rising data; rising minus falling | 0.64 / 1.01 / 0.47 ns at tt / ss_cold / ff_hot; -0.04 / +0.01 / -0.02 ns | none (printed) | `signoff sim signoff/adc.toml dlat_edges --corner tt,ss_cold,ff_hot` | schematic |
| First integrator's numerical charge error at the loop benches' setting | SNDR ceiling 112 dB (trap); 99 dB under gear; 70-72 dB with device bypass | none (chooses the setting) | `make int1-numerr` (before the delayed loop's cells) | schematic |
| The loop_cal record at tighter settings (10 ns step; reltol 1e-4 and 10 ns), test-line cancellation | 82.9 and 85.9 dB against 86.3; the fs/16 line down at least 12.3 dB with DACk2 on (note 3) | equal within the SNDR code's scatter; no limit yet (pending cancel_depth) | `make loop-record` | extracted + schematic |
| Least-IBN common gain of the delayed loop, overload margin | nominal's least IBN at g = 0.999, cliff at 1.200: 20.2 % (prototype without delays: 1.352 and 1.625) | >= 10 % (plan) | `make design` | behavioural |
| Calibrated code, tt / ss_cold / ff_hot, -3 dBFS tone | 30 / 13 / 53 against least-IBN 29.4 / 14.9 / 51.3; over 126 runs 88 more than 1 LSB off, at most 4.7 LSB; frozen within 65,514 clocks | 1 LSB, 65,536 clocks (model rows, pending) | `make design`; `python3 -m design.cal_runs set` | behavioural |
| Behavioural loop SNDR at the typical calibrated code, -3 dBFS (65,536 clocks) | 86.5 dB (code 30) | none | `make run` | behavioural |

Notes:
1. CI: `.ci/run` from a clean clone at commit 44fc416 (env -i, empty HOME): exit 0 in 2,360 s (39
   minutes); `signoff run signoff/adc.toml` SIGNOFF OPEN (every miss in `signoff/pending`, the
   planted fault ota2_cc_decimal caught), `signoff/ota1.toml` and `signoff/capbank1.toml` SIGNOFF PASS.
   Figures from its build/signoff/*/report.json and post logs. Again from a clean clone at commit
   2ceeb72 (after a re-read that tidied ctsd, design and comments; no figure moved): exit 0 in
   1,810 s, the same verdicts and the same figures (loop records 1,460-1,570 s of analysis). Again
   from a clean clone at commit 8c2db44 on a slower machine: exit 0 in 3,386 s (56 minutes), the same
   verdicts and figures; loop records 2,854-3,089 s of analysis, cm_step 855-879 s, cosim 764 s.
   After a re-read of design and ctsd (no figure moved), again at 4d4d328: exit 0 in 2,998 s, the
   same verdicts and figures (loop records 2,486-2,720 s).
2. Records of 816 clocks: 16 from the VDD ramp and reset, 32 recorded to settle, 768 analysed by
   the short-record estimator (ctsd.decimated: standard deviation 2.3 dB against 65,536-sample
   references at that length, no record more than 7.0 dB high). Trapezoidal integration, KLU,
   ngspice's default tolerances, 20 ns step limit (benches/loop_bench.inc). The two loop_cal runs
   (CI, and `signoff sim signoff/adc.toml loop_cal --corner tt` at commit f78ed99) differ by 5.3 dB;
   between them capbank2's estimated bottom-plate capacitance (95 fF) came in, and the chaotic loop
   took another path: within the scatter of the difference of two 768-sample records (about 3.3 dB
   standard deviation; 1.6 sigma).
3. `make loop-record` (records/loop_record.toml), run on the cells of the CI run: loop_cal at two
   tighter settings read 82.9 dB (a 10 ns step limit; 1,516 s) and 85.9 dB (reltol 1e-4 and 10 ns),
   against 86.3 dB in CI, 0 flips and 0 missing phases in each: within the scatter of two
   768-sample records (about 3.3 dB), not within 1-2 dB. The test-line record `cancel` (code 30):
   the fs/16 line -19.6 dBFS with DACk2 off, -31.9 dBFS with it on, a cancellation of at least
   12.3 dB (18.8 dB on the cells before the delayed loop's design; pending cancel_depth), 0 flips
   and 0 missing phases in 608 clocks (1,118 s).

CPU time (design review DR-7, RV-14, RV-15). The loop benches integrate with the trapezoidal rule
(doc/design_notes.rst, "The loop benches' solver"). In CI, with the benches eight at a time on the
8-core machine, the loop records took 1,921-2,042 s of analysis (2.4-2.5 s a clock, one transient
pass of 816 clocks) and loop_cal 1,928 s; cosim (160 clocks) 587 s; cm_step 1,054-1,129 s (two
transients of 132 clocks each at a 20 ns step limit and reltol 1e-4); the other benches under 2
minutes a run. Caps (signoff/adc.toml): loop
and loop_cal 80 minutes, cosim and cm_step 30, at least 1.5 times those times (1.55 times the
slowest record, 3,089 s, of the run at 8c2db44 in note 1). The whole of CI:
2,360 s (39 minutes). Outside CI, with up to nine runs on the machine: loop_cal 1,517 s,
loop_ss_cold_cal 1,660 s, loop_ff_hot_cal 1,581 s.

Clock: retime's latches are dynamic; CLK must run whenever VDD is up (a stopped clock lets their
storage nodes drift and the DAC drives pass through mid-rail).

Rows not met, and parts not built yet, are listed in `signoff/pending` (printed by CI).

## Tools this project needs

- `signoff`, the project's sign-off command: `signoff run signoff/adc.toml` runs every bench at
  the locked corners and holds each figure to the specification. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45, Verilator (d_cosim through `ngspice vlnggen`), Icarus Verilog, Magic, Netgen and
  KLayout (signoff's DRC, LVS and extraction of the drawn blocks), the sky130A kit under
  `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (`requirements.txt`).

## Two commands

On a fresh machine of this kind, from the repository's root:

    make run      # set up (Python packages, the d_cosim libraries) and run the main job in seconds: the
                  # behavioural loop model (no transistors) at typical, -3 dBFS tone, its SNDR and
                  # spectrum (build/run/); `make loop-record` runs the transistor records (hours)
    make test     # the tests: Python tests, the logic's bench, then `signoff run` on every
                  # configuration in signoff/ and the pending list (what .ci/run calls)

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | one SPICE subcircuit a block: leaves (signoff cells) and the parents int1, int2, quantizer, retime, adc_core |
| `layout/` | one gdstk script a drawn block (ota1, capbank1); `make gds` writes build/gds/, never committed |
| `benches/` | plain ngspice decks, one a bench, named as the locked rows name them |
| `rtl/` | the calibration controller in SystemVerilog and its d_cosim wrapper |
| `design/` | loop design (NTF, g-sweep, component values, calibration constants) and gm/ID and delay tables |
| `ctsd/` | spectrum, short-record SNDR, bitstream, digital-state, integrator-swing, test-line and calibration-window code used by the loop benches |
| `tests/` | pytest tests, the logic's Icarus bench, a d_cosim smoke deck, planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `records/` | configurations for runs outside CI: the long transistor records (`make loop-record`), the crossings |
| `runs/` | recorded attempts at missed rows, and the crossings' cases |
| `doc/` | design review table, design notes, logic notes, plots (the datasheet is still to come) |
