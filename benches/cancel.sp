* cancel: depth of the test-signal cancellation on the transistors at the typical calibrated code
* Code 30 (as loop_cal), -3 dBFS tone, the period-16 test sequence of rtl/cal_ctrl.sv through DACk1
* for the whole record and through DACk2 for the first 64 + 256 recorded clocks only (DACk2 idle
* from clock 16 + 320). The fs/16 line of v(n) with DACk2 on (recorded clocks 64-319) and off
* (352-607): cancel_db is how far DACk2 brings the line down (ctsd.testline).
.param code=30 ktest=1 k2stop={16+320} settle=64 samples=544 tmax=20n
.include loop_bench.inc
.end
