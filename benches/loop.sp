* loop: the whole modulator on transistors at the start-up code 63, -3 dBFS tone, every corner
.param code=63 samples=1152 settle=128
.include loop_bench.inc
.end
