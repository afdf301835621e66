* cancel: depth of the test-signal cancellation on the transistors at the typical calibrated code
* Code 30 (as loop_cal), -3 dBFS tone, the period-16 test sequence of rtl/cal_ctrl.sv through DACk1
* for the whole record and through DACk2 for the first 128 + 512 recorded clocks only. The fs/16 line
* of v(n) with DACk2 on (recorded clocks 128-639) and off (640-1151, DACk2 idle from clock 16 + 640):
* cancel_db is how far DACk2 brings the line down (ctsd.testline).
.param code=30 ktest=1 k2stop={16+640} settle=128 samples=1024 tmax=20n
.include loop_bench.inc
.end
