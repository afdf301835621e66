* loop: the whole modulator on transistors at the start-up code 63, -3 dBFS tone, every corner
.param code=63 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=20n
.include loop_bench.inc
.end
