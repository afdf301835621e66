* loop50: 50 clocks of adc_core at code 63 (16 unrecorded, 34 recorded), to time the transistor loop (seconds a clock)
.param code=63 ktest=0 k2stop=1e6 settle=2 samples=32 tmax=20n
.include loop_bench.inc
.end
