* loop_cal: the whole modulator on transistors at the code calibration reaches at typical, -3 dBFS tone; IDD
* Code 30: the behavioural calibration's code at typical (design/loop_design.json, corners.tt), the
* least-IBN code of the behavioural code sweep there being 29.8.
.param code=30 samples=1152 settle=128
.include loop_bench.inc
.end
