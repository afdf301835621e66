* loop_cal: the whole modulator on transistors at the code calibration reaches at typical, -3 dBFS tone; IDD
* Code 30: the behavioural calibration's code at typical with the -3 dBFS tone (design/loop_design.json,
* corners.tt, the delayed loop: 30 in four of six runs, 29 in two), the least-IBN code of its code sweep
* there being 29.4. Test DACs idle (frozen).
.param code=30 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=20n
.include loop_bench.inc
.end
