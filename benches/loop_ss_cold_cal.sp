* loop_ss_cold_cal: the whole modulator on transistors at ss_cold with that corner's calibrated code, -3 dBFS tone
* Code 13: the behavioural calibration's code at ss_cold with the -3 dBFS tone (design/loop_design.json,
* corners.ss_cold, the delayed loop). Test DACs idle (frozen). Run at ss_cold only (make loop-corners).
.param code=13 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=20n
.include loop_bench.inc
.end
