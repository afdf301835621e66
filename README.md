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

Every figure names the run that made it and says where it comes from: **schematic** (transistor
netlists with junction areas and estimated wire loads, simulated by `signoff`), **behavioural**
(the Python loop model of `design/`, no transistors), or **model** (the real-number SystemVerilog
model, not built yet). No block is drawn yet, so no figure is from an extracted layout.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Whole modulator SNDR at the typical calibrated code (30), tt, -3 dBFS | 81.8 dB in CI (2); 84.9 dB in a run before the delay line's L = 2.2 um (1) | >= 70 dB | loop_cal: CI; `signoff sim signoff/adc.toml loop_cal --corner tt` | schematic |
| The same record at tighter settings (before L = 2.2 um) | 85.2 dB (10 ns step limit) and 81.0 dB (reltol 1e-4 and 10 ns), against 84.9; 0 flips, 0 missing phases (3) | equal within the SNDR code's scatter | loop_cal_tight, loop_cal_tight2 (`make loop-record`) | schematic |
| Whole modulator SNDR at the start-up code 63, tt / ss_cold / ff_hot | 85.5 / 83.6 / 86.8 dB in CI (2); 80.1 / 80.6 / 81.4 dB before L = 2.2 um | >= 60 dB | loop: CI; `signoff sim signoff/adc.toml loop --corner tt,ss_cold,ff_hot` | schematic |
| Supply current, converting (code 30, tt) | 187.0 uA (CI) | <= 300 uA | loop_cal, CI | schematic |
| Loop digital state: flips of latches with constant inputs, wrong retime captures, clocks without PHI1/PHI2/CLKD | 0 and 0 in 800 recorded clocks of each record (loop at three corners and loop_cal, in CI and before; loop_cal_tight) | 0 (project's rows) | loop, loop_cal, CI | schematic |
| Integrators' peak differential output, int1 / int2 (code 30, tt) | 625 / 451 mV; code 63: 448-562 / 274-378 mV over the corners; output CM 883-903 mV | none (printed; design review RV-19) | loop_cal, loop (ctsd.swing), CI | schematic |
| The same, behavioural loop at code 29 | 546 / 426 mV (sampled once a clock) | none | `make run` | behavioural |
| OTA1 DC gain in its integrator | 65.6 dB (worst of tt, ss_cold, ff_hot) | >= 60 dB | ota1_loop, CI | schematic |
| OTA1 phase margin (worst of codes 0, 63) | 65.0 deg (worst corner) | >= 60 deg | ota1_loop, CI | schematic |
| OTA1 CM loop phase margin | 122.4 deg (worst corner) | >= 45 deg | ota1_loop, CI | schematic |
| OTA2 phase margin / CM phase margin | 70.9 / 127.1 deg (worst corner) | >= 60 / 45 deg | ota2_loop, CI | schematic |
| Capacitor-array step DNL (capbank1) | 0.0006 LSB (worst corner); 0.0115 LSB worst of 20 mismatch samples, monotonic in all | <= 0.5 LSB | capbank, CI | schematic |
| Comparator offset sigma | 3.70 mV (30 mismatch samples, tt) | <= 10 mV | comp_offset, CI | schematic |
| Comparator decisions against overdrive (RV-13) | 0 wrong at 1 mV or more, none at 0.3 mV (tt, ss_cold, ff_hot) | 0 (project's row) | `signoff sim signoff/adc.toml comp_decisions --corner tt,ss_cold,ff_hot` | schematic |
| First-integrator input noise, 20 Hz-20 kHz | 19.8 uV (worst corner; a .noise estimate) | <= 30 uV | int1_noise, CI | schematic |
| PHI1/PHI2 non-overlap, smallest gap | 2.19 ns at ff, -20 C, 1.9 V (crossing); 2.71 ff_hot, 3.07 tt, 3.55 ss_cold | >= 2 ns (project's row phase_gap) | `signoff sim records/crossings.toml clk_gaps --corner ff_cold_hv,tt,ss_cold,ff_hot,ss_hot_lv` | schematic |
| Retime captures next to slow decisions (300 clocks within 4 mV of a threshold) | 0 at tt, ss_cold and ff_hot | 0 (project's row) | `signoff sim signoff/adc.toml retime_captures --corner tt,ss_cold,ff_hot` | schematic |
| Retime latch: element switching instant after CLK falls, rising data; rising minus falling | 0.64 / 1.01 / 0.47 ns at tt / ss_cold / ff_hot; -0.04 / +0.01 / -0.02 ns | none (printed) | `signoff sim signoff/adc.toml dlat_edges --corner tt,ss_cold,ff_hot` | schematic |
| First integrator's numerical charge error at the loop benches' setting | SNDR ceiling 112 dB (trap); 99 dB under gear; 70-72 dB with device bypass | none (chooses the setting) | `make int1-numerr` | schematic |
| Co-simulation: code steps down from 63 (logic in d_cosim, 64-clock test windows) | 16 steps (63 -> 55 -> 47), 0 flips, 0 missing phases, 0 mismatches against a replay of the rules (CI and before) | >= 3 | cosim, CI; `signoff sim signoff/adc.toml cosim --corner tt` | schematic + RTL |
| Test-line cancellation at code 30 (fs/16 line, DACk2 off and on) | at least 18.8 dB (line -18.1 -> -36.9 dBFS, the DACk2-on reading at the shaped noise around the line), 0 flips, 0 missing phases in 608 clocks (4) | none yet (pending cancel_depth) | `signoff sim records/loop_record.toml cancel --corner tt` | schematic |
| Least-IBN common gain, overload margin | g = 1.352 of the prototype, cliff at 1.625: 20.2 % | >= 10 % (plan) | `make design` | behavioural |
| Calibrated code, typical / ss_cold / ff_hot (126 runs) | 29-31 / 12-13 / 53-55 against least-IBN 29.8 / 13.9 / 54.2; 24 of 126 more than 1 LSB off, at most 1.88 LSB; frozen within 65,258 clocks | 1 LSB, 65,536 clocks (model rows, pending) | `make design`; `python3 -m design.cal_runs set` | behavioural |
| Behavioural loop SNDR, code 29, -3 dBFS (65,536 clocks) | 86.1 dB | none | `make run` | behavioural |

Notes:
1. Records of 816 clocks: 16 from the VDD ramp and reset, 32 recorded to settle, 768 analysed by
   the short-record estimator (ctsd.decimated: standard deviation 2.3 dB against 65,536-sample
   references at that length, no record more than 7.0 dB high). Trapezoidal integration, KLU,
   ngspice's default tolerances, 20 ns step limit (benches/loop_bench.inc). The loop_cal record's
   spectrum: doc/img/loop_cal_tt_spectrum.png, made by `python3 -m ctsd.bitstream REC 1.8 32 --tone
   7500 --grid 390.625e-9,0,6 --plot PNG` on that run's rec.txt.
2. CI: `.ci/run` from a clean clone at commit e58afbe (figures from its build/signoff/adc report and
   post logs). The delay line's long-channel inverters went from L = 2 to 2.2 um between the
   earlier runs and CI (design review RV-16): the chaotic loop then takes another path, and its
   figures moved by up to 5 dB, within the SNDR code's scatter of two records (about 3.3 dB).
3. `signoff sim records/loop_record.toml loop_cal_tight loop_cal_tight2 --corner tt` (2,776 and
   3,860 s). The spread of 4.2 dB is within the scatter of the difference of two 768-sample records
   (about 3.3 dB standard deviation); records of this length cannot show agreement within 1-2 dB
   (runs/attempts/loop_sndr_typical.md, attempt 6).
4. A record of 624 clocks with trapezoidal integration, 1,127 s of analysis; at the earlier solver (gear) it read at least
   18.4 dB (-19.0 -> -37.5 dBFS).

CPU time (design review DR-7, RV-14, RV-15). The loop benches integrate with the trapezoidal rule:
under gear, steps that grow past a few of a StrongARM's regeneration time constants hold it at its
metastable point, so gear needed short steps everywhere; trap keeps the latch's unstable mode
unstable at any step and took 37 % fewer Newton iterations for the same loop (24,024 against 38,008
in 32 clocks; doc/design_notes.rst, "The loop benches' solver"). A loop record of 816 clocks took
2,725-2,881 s of analysis (3.3-3.5 s a clock, one transient pass of the whole record) with eight to
nine runs on the 8-core machine; the same record with a 10 ns step limit 2,776 s; cosim (160
clocks) 694 s. Caps: loop and loop_cal 80 minutes, cosim 30, at least 1.5 times those times.
In CI (`.ci/run` from a clean clone at commit e58afbe, empty HOME, with one or two other runs
beside it) the loop records took 1,522-1,681 s of analysis and cosim 407 s; the whole of CI 1,926 s
(32 minutes): SIGNOFF OPEN, every miss in `signoff/pending`, the planted fault caught. Again from a
clean clone at commit 1206eff (after documents, comments and `make run`'s record length changed),
alone on the machine: 1,659 s, the same figures; and at bd1561f (the loop benches' digital-state
checks read from benches/loop_state.args): 1,644 s, the same figures.

Clock: retime's latches are dynamic; CLK must run whenever VDD is up (a stopped clock lets their
storage nodes drift and the DAC drives pass through mid-rail).

Rows not met, and parts not built yet, are listed in `signoff/pending` (printed by CI).

## Tools this project needs

- `signoff`, the project's sign-off command: `signoff run signoff/adc.toml` runs every bench at
  the locked corners and holds each figure to the specification. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45, Verilator (d_cosim through `ngspice vlnggen`), Icarus Verilog, the sky130A kit under
  `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`).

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
| `benches/` | plain ngspice decks, one a bench, named as the locked rows name them |
| `rtl/` | the calibration controller in SystemVerilog and its d_cosim wrapper |
| `design/` | loop design (NTF, g-sweep, component values, calibration constants) and gm/ID and delay tables |
| `ctsd/` | spectrum, short-record SNDR, bitstream, digital-state, integrator-swing, test-line and calibration-window code used by the loop benches |
| `tests/` | pytest tests, the logic's Icarus bench, a d_cosim smoke deck, planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `records/` | configurations for runs outside CI: the long transistor records (`make loop-record`), the crossings |
| `runs/` | recorded attempts at missed rows, and the crossings' cases |
| `doc/` | design review table, design notes, logic notes, plots (the datasheet is still to come) |
