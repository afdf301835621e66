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
| OTA1 DC gain in its integrator | 65.6 dB (worst of tt, ss_cold, ff_hot) | >= 60 dB | `signoff run signoff/adc.toml` in `.ci/run` (bench ota1_loop) | schematic |
| OTA1 phase margin (worst of codes 0, 63) | 65.0 deg (worst corner) | >= 60 deg | same run (ota1_loop) | schematic |
| OTA1 CM loop phase margin | 122.4 deg (worst corner) | >= 45 deg | same run (ota1_loop) | schematic |
| OTA2 phase margin / CM phase margin | 70.9 / 127.1 deg (worst corner) | >= 60 / 45 deg | same run (ota2_loop) | schematic |
| Capacitor-array step DNL (capbank1) | 0.0006 LSB (worst corner); 0.0115 LSB worst of 20 mismatch samples, monotonic in all | <= 0.5 LSB | same run (capbank) | schematic |
| Comparator offset sigma | 3.70 mV (30 mismatch samples, tt, comparator with its input switches) | <= 10 mV | `signoff run signoff/adc.toml` in `.ci/run` (comp_offset) | schematic |
| Comparator decisions against overdrive (design review RV-13) | 0 wrong at 1 mV or more, and none at 0.3 mV, at tt, ss_cold and ff_hot (192 decisions a corner, through the summer's inputs) | 0 (project's row comparator_decisions) | `signoff sim signoff/adc.toml comp_decisions --corner tt,ss_cold,ff_hot` | schematic |
| First-integrator input noise, 20 Hz-20 kHz | 19.8 uV (worst corner; a .noise estimate: ngspice has no periodic noise analysis) | <= 30 uV | same run (int1_noise) | schematic |
| Supply current, converting | 186.6 uA at code 63 over 34 clocks after reset (loop50, not the locked loop_cal figure) | <= 300 uA | `signoff sim signoff/adc.toml loop50 --corner tt` | schematic |
| Loop digital state (flips of latches with constant inputs, wrong retime captures, clocks without PHI1/PHI2/CLKD) | 0 flips, 0 missing phases in 34 clocks at tt, ss_cold and ff_hot | 0 (project's rows) | `signoff run signoff/adc.toml` in `.ci/run` (bench loop50) | schematic |
| PHI1/PHI2 non-overlap (clkgen alone, smallest of both gaps and their complements) | 2.35 ns (ff_hot); 2.68 tt, 3.11 ss_cold | >= 2 ns (plan; project's row phase_gap) | `signoff sim signoff/adc.toml clk_gaps --corner tt,ss_cold,ff_hot` | schematic |
| First integrator's numerical charge error at the loop benches' setting (open loop against converged references) | SNDR ceiling about 99 dB (+-5 dB; 106 dB with a 10 ns step limit; 70-72 dB with device bypass) | none (chooses the benches' setting) | `make int1-numerr` | schematic |
| Whole modulator SNDR on transistors | 82.8 dB at code 30, tt, -3 dBFS tone (1,168 clocks, 1,024 analysed; in-band noise and distortion -85.8 dBFS), digital state right (0 flips, 0 missing phases in 1,152 clocks), idd 186.8 uA; 12,938 s, outside CI; retime's latch with its write PMOS of regular Vt (commit cca1c67). The earlier records' 47-53 dB were the kit latches' numerical jumps | >= 70 dB (typical code), >= 60 dB (code 63; not rerun) | `signoff sim records/loop_record.toml loop_cal --corner tt` (runs/attempts/loop_sndr_typical.md, attempt 5) | schematic |
| Retime captures next to slow comparator decisions (quantizer and retime, 300 clocks within 4 mV of a threshold, the loop benches' setting) | 0 at tt, ss_cold and ff_hot (kit latches: 7 in 405 clocks of a scratch form; a static latch with a 20 fF node: 4 in 406) | 0 (project's row retime_captures) | `signoff sim signoff/adc.toml retime_captures --corner tt,ss_cold,ff_hot` | schematic |
| Retime latch: DAC element switching instant after CLK falls, rising data; falling minus rising | 0.64 / 1.01 / 0.47 ns at tt / ss_cold / ff_hot; -0.04 / +0.01 / -0.02 ns | none (printed) | `signoff sim signoff/adc.toml dlat_edges --corner tt,ss_cold,ff_hot` | schematic |
| Test-line cancellation at the typical code (fs/16 line with DACk2 off and on, code 30, -3 dBFS tone) | at least 18.4 dB: line_off -19.0 dBFS, line_on -37.5 dBFS, below the -25.9 dBFS floor around it in 256 clocks; digital state right (0 flips, 0 missing phases in 608 clocks); 7,537 s | none yet (pending key cancel_depth) | `signoff sim records/loop_record.toml cancel --corner tt` | schematic |
| Co-simulation: code steps from 63 (logic in d_cosim on adc_core) | 1 step in CI (63 -> 62) and 5 (63 -> 58) in a run before the retime latch's high-Vt write PMOS (test build: 16-clock FAST windows, threshold scaled as the window, T0_Q4 = 2); digital state right in both: 0 flips, 0 missing phases in 104 recorded clocks; 1,471 s in CI | >= 3 (pending); digital state 0 (project's rows) | `signoff run signoff/adc.toml` in `.ci/run`; `signoff sim signoff/adc.toml cosim --corner tt`; behavioural expectation `python3 -m design.cal_runs cosim --phases 10 --t0-q4 2` (3-7 steps in 40 of 40 runs) | schematic + RTL; behavioural |
| Least-IBN common gain, overload margin | g = 1.352 of the prototype, cliff at 1.625: 20.2 % | >= 10 % (plan) | `make design` | behavioural |
| Calibrated code, typical / ss_cold / ff_hot (126 runs: 7 inputs, CAL_FAST 0 and 1, 3 dither seeds) | 29-31 / 12-13 / 53-55 against least-IBN codes 29.8 / 13.9 / 54.2: 24 of 126 more than 1 LSB off, at most 1.88 LSB (18 of the 24 in the six corner-and-input cases where the correlation itself crosses zero 1.1-1.6 codes below the least-IBN code: `python3 -m design.cal_runs zero`); frozen within 65,258 clocks (median 61,942), 65,535 at most by the logic's budget | 1 LSB, 65,536 clocks (model rows, pending) | `make design`; `python3 -m design.cal_runs set` | behavioural |

CPU time (finding DR-7 of the design review), at the benches' setting (gear, KLU, ngspice's
default tolerances, 20 ns step limit, no device bypass: bypass loses charge on the first
integrator, `make int1-numerr`): the whole modulator on transistors takes about 171 accepted
time points and 1,260 Newton iterations a clock, 78 % of the time in the devices' loads (scratch
copies of the loop50 deck with `rusage all`, tt; doc/design_notes.rst, "Where the loop's time
goes"). The delay line of kit cells and long-channel inverters took a quarter of the iterations
out; the comparators' input switches put back about 18 % of the time; retime's dynamic latches
took about a fifth out of the quantizer-and-retime deck (100 clocks: 289 s against 370 s with the
kit latches, scratch copies run side by side). `loop50` (50 clocks) took 533 s at tt with two
other runs on the 8-core machine (`signoff sim signoff/adc.toml loop50 --corner tt`), and
498-520 s in CI before; `cosim` (121 clocks) 1,520 s at tt with four other runs; the 624-clock
`cancel` record 7,537 s with three to nine other runs (about 12 s a clock). So the 1,168-clock
record of `loop` and `loop_cal` takes two and a half to four hours: they
stop at a 20-minute cap in CI and stay pending, and `make loop-record` runs them whole. `loop50`
holds the loop's digital state at every corner in CI: no latch or flop with constant inputs
flips, every retime latch takes the comparators' decision, and PHI1, PHI2 and CLKD fire in every
clock. CI itself (`.ci/run`, from a clean clone at commit 1330088) took 48 minutes (2,873 s)
on 8 cores, with the loop_cal record running beside it: SIGNOFF OPEN, every miss in
`signoff/pending`, the planted fault caught.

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
| `ctsd/` | spectrum, short-record SNDR, bitstream, digital-state and test-line code used by the loop benches |
| `tests/` | pytest tests, the logic's Icarus bench, a d_cosim smoke deck, planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | datasheet, design review table, design notes, plots |
