* loop_cal: the whole modulator on transistors at the code calibration reaches at typical, -3 dBFS tone; IDD
* Code 30: the behavioural calibration's code at typical (design/loop_design.json, corners.tt), the
* least-IBN code of the behavioural code sweep there being 29.8. Test DACs idle (frozen).
.param code=30 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=20n
.include loop_bench.inc
.end
