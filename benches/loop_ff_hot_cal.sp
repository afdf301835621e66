* loop_ff_hot_cal: the whole modulator on transistors at ff_hot with that corner's calibrated code, -3 dBFS tone
* Code 53: the behavioural calibration's code at ff_hot with the -3 dBFS tone (design/loop_design.json,
* corners.ff_hot, the delayed loop). Test DACs idle (frozen). Run at ff_hot only (make loop-corners).
.param code=53 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=20n
.include loop_bench.inc
.end
