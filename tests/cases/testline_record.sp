* Input of tests/test_testline.py: a 512-clock record of the retimed bits Q3..Q0 in a loop bench's
* wrdata format, from ideal sources. CLK rises at 0 + n TS (TS = 390.625 ns); the bits of clock n
* change 2 ns after its falling edge, at (n + 1/2) TS + 2 ns, and hold for a clock.
* X = S + D through an ideal five-level quantizer (thresholds -1.5, -0.5, 0.5, 1.5; v = popcount - 2):
* S, the period-16 test square: 0.5 +- 0.5 (v in 0..1) up to clock 256, +-1 (v in -1..1) after, so
* the fs/16 line drops 6.02 dB while the first part plays DACk2 on; D, a uniform dither of +-0.52
* (trrandom, seed 5) that leaves the mean of each level intact and draws a noise floor.
* The record starts at slot 3 of clock 0 and ends at slot 1 of clock 513: its whole clocks are
* clocks 1..512, whole clocks 0..255 are on and 256..511 off.
* Run from this folder: ngspice -b testline_record.sp (writes testline_record.txt; tests/conftest.py runs it in a fresh folder at test time).
vsq sq 0 pulse(-1 1 197.3125n 1n 1n 3.124u 6.25u)
vd d 0 dc 0 trrandom(1 390.625n 197.3125n 0.52 0)
* S switches at 257.5 TS, a clock's output before clock 257's is set
bx x 0 v = time < 100.5859375u ? 0.5 + 0.5*v(sq) + v(d) : v(sq) + v(d)
bq3 Q3 0 v = v(x) > 1.5 ? 1.8 : 0
bq2 q2 0 v = v(x) > 0.5 ? 1.8 : 0
bq1 q1 0 v = v(x) > -0.5 ? 1.8 : 0
bq0 q0 0 v = v(x) > -1.5 ? 1.8 : 0
.options seed=5
* grid of TS/8 from 3 TS/8 + TS/16 to 513 TS + TS/8 + TS/16: slots 3 of clock 0 to 1 of clock 513
.tran 48.828125n 200.4638671875u 170.8984375n 5n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize v(Q3) v(q2) v(q1) v(q0)
wrdata testline_record.txt v(Q3) v(q2) v(q1) v(q0)
.endc
.end
