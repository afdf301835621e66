# The transistor loop at each corner's calibrated code

The whole modulator on transistors (adc_core: ota1 and capbank1 from their extracted layouts,
capacitance only; every other block schematic, with junction areas and estimated wire loads), at
ss_cold and ff_hot with the code the behavioural calibration reaches there with the -3 dBFS tone
(design/loop_design.json, the delayed loop: 13 at ss_cold, 53 at ff_hot; 30 at tt), held to the
specification's 70 dB (design review R2-4). Records of 816 clocks from a VDD ramp and reset, 768
analysed (ctsd.decimated, standard deviation 2.3 dB at this length), test DACs idle; trapezoidal
integration as the loop benches (benches/loop_bench.inc). Failures are kept here too.

Run with `make loop-corners` (records/loop_record.toml), at commit f78ed99 (the cells of the
delayed loop's design), with seven to nine other simulations on the 8-core machine.

| Bench | Corner | Code | SNDR | Tone | IDD | int1 / int2 peak (diff.) | Digital state | Analysis | Command |
|---|---|---|---|---|---|---|---|---|---|
| loop_ss_cold_cal | ss_cold | 13 | 79.1 dB (>= 70: met) | -3.006 dBFS | 182.1 uA | 628 / 504 mV, CM 897-901 mV | 0 flips, 0 missing phases in 800 clocks | 1,660 s | `signoff sim records/loop_record.toml loop_ss_cold_cal --corner ss_cold` |
| loop_ff_hot_cal | ff_hot | 53 | 85.9 dB (>= 70: met) | -3.009 dBFS | 193.6 uA | 570 / 387 mV, CM 897-902 mV | 0 flips, 0 missing phases in 800 clocks | 1,581 s | `signoff sim records/loop_record.toml loop_ff_hot_cal --corner ff_hot` |
| loop_cal (for comparison) | tt | 30 | 81.0 dB | -3.007 dBFS | 187.9 uA | 592 / 426 mV, CM 898-902 mV | 0 flips, 0 missing phases in 800 clocks | 1,517 s | `signoff sim signoff/adc.toml loop_cal --corner tt` |

Not run: the crossings' corners with their calibrated codes; records longer than 768 analysed
clocks (`make loop-record` holds the tighter-setting records at tt).
