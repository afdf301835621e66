* loop_cal_tight: loop_cal at a tighter setting (10 ns step limit instead of 20 ns): its figures must equal loop_cal's within the SNDR code's scatter
.param code=30 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=10n
.include loop_bench.inc
.end
