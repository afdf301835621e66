* Input of tests/test_digital.py: a six-clock record in a loop bench's wrdata format, from ideal sources.
* CLK rises at 0 + n TS (TS = 390.625 ns); PHI1 and PHI2 are non-overlapping halves; D changes 10 ns
* after each rising edge (bits 1 0 0 1 1 0); Q takes D 2 ns after each falling edge; XR.K1FA is held
* high; XR.K0FA is held low with one planted upset over the sample at 1.0986 us.
* Run from this folder: ngspice -b digital_record.sp (writes digital_record.txt).
.param ts=390.625n
vclk clk 0 pulse(0 1.8 0 1n 1n 194.3125n 390.625n)
vphi1 phi1 0 pulse(0 1.8 10n 1n 1n 170n 390.625n)
vphi2 phi2 0 pulse(0 1.8 205n 1n 1n 170n 390.625n)
vd d 0 pwl(0 0 10n 0 11n 1.8 400.625n 1.8 401.625n 0 1181.875n 0 1182.875n 1.8 1963.125n 1.8 1964.125n 0)
vq Q 0 pwl(0 0 197.3125n 0 198.3125n 1.8 587.9375n 1.8 588.9375n 0 1369.1875n 0 1370.1875n 1.8
+ 2150.4375n 1.8 2151.4375n 0)
xr clk rt
.subckt rt clk
* the two state nodes of a retime flop whose inputs are constant in this record
vk1 k1fa 0 1.8
vk0 k0fa 0 pwl(0 0 1080n 0 1081n 1.8 1120n 1.8 1121n 0)
rclk clk 0 1meg
.ends
* grid of TS/8 from TS/16: eight samples a clock, away from the edges at n TS and n TS + TS/2
.tran 48.828125n 2.34375u 24.4140625n 1n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize v(clk) v(phi1) v(phi2) v(d) v(Q) v(xr.k1fa) v(xr.k0fa)
wrdata digital_record.txt v(clk) v(phi1) v(phi2) v(d) v(Q) v(xr.k1fa) v(xr.k0fa)
.endc
.end
