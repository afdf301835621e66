* loop50: 50 clocks of adc_core at code 63, to time the transistor loop (seconds per clock)
.param code=63 samples=20 settle=5
.include loop_bench.inc
.end
