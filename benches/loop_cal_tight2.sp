* loop_cal_tight2: loop_cal at a second, tighter setting (reltol 1e-4 and a 10 ns step limit): its figures must equal loop_cal's within the SNDR code's scatter
.param code=30 ktest=0 k2stop=1e6 settle=32 samples=768 tmax=10n
.option reltol=1e-4
.include loop_bench.inc
.end
