* Common body of the loop benches (loop, loop_cal): adc_core from a VDD ramp and RST_N, the code held
* at {code} by static pins, the test DACs and dither idle (the calibration logic is frozen or absent),
* a -3 dBFS tone at the coherent bin nearest fB/3 (3 cycles in 1,024 clocks: 7.5 kHz) through a
* 100 Ohm source on each side, the clock through a kit buffer with real edges. One row a clock of the
* retimed outputs Q3..Q0 is written to bits.txt (sampled 3/4 of a clock after each rising edge, while
* Q is steady); ctsd.bitstream turns the last 1,024 into v(n) and its SNDR (rectangular window: the
* tone is coherent, so it and its harmonics each fill one bin).
* Solver: KLU and trapezoidal integration, with absolute tolerances suited to microamp currents:
* the transistor loop runs at about 5 s a clock on one thread (ngspice 45), most of it device loads.
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/quantizer.spice
.include ../cells/adc_core.spice

.param fs=2.56e6 ts={1/fs} fin={3*fs/1024} amp={10**(-3/20)}
* Each deck sets code, samples and settle (the clocks left out of the analysis) before it includes this body.
.param first=16 tfirst={(first+0.75)*ts} tstop={tfirst+(samples-1)*ts+1n}

* Supplies: the macro's VDD (its current is the figure) and a bench rail for the bench's own buffers.
VDD vdd 0 pwl(0 0 1u {vdd})
VBENCH vbench 0 pwl(0 0 1u {vdd})
VSS vss 0 0
* References from the bench through 10 Ohm, and the bias current sunk by the macro's diode.
VREFP vrefp0 0 {vrefp}
RREFP vrefp0 vrefp 10
VREFN vrefn0 0 {vrefn}
RREFN vrefn0 vrefn 10
VCM vcm0 0 {vcm}
RCM vcm0 vcm 10
IBIAS vbench ibias {ibias}

* Clock: 2.56 MHz, 1 ns edges, rising edges at n Ts, through a kit clock buffer.
VCK ck0 0 pulse(0 {vdd} {ts} 1n 1n {ts/2-1n} {ts})
XCKB ck0 vss vss vbench vbench clkin sky130_fd_sc_hd__clkbuf_2
* Reset: low for 2 us (the VDD ramp and five clocks), through a kit buffer.
VRST rst0 0 pwl(0 0 2u 0 2.002u {vdd})
XRSB rst0 vss vss vbench vbench rst_n sky130_fd_sc_hd__buf_2

* Differential input about VCM, 0.707 V differential peak, through 100 Ohm a side.
VINP inp0 0 sin({vcm} {amp/2} {fin} 0)
RINP inp0 vinp 100
VINN inn0 0 sin({vcm} {-amp/2} {fin} 0)
RINN inn0 vinn 100

* Static logic pins: the code, the test DACs and the dither at their idle code 10, CAL_DONE high.
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0 0 {vdd*(code-2*floor(code/2))}
VHI hi 0 {vdd}

XDUT vdd vss vinp vinn vrefp vrefn vcm ibias clkin rst_n hi
+ c5 c4 c3 c2 c1 c0 hi vss hi vss hi vss q3 q2 q1 q0 lclk adc_core
* The logic's inputs load the outputs.
CLQ3 q3 vss 5f
CLQ2 q2 vss 5f
CLQ1 q1 vss 5f
CLQ0 q0 vss 5f
CLCK lclk vss 5f

.option method=trap klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
* The macro's supply current in uA, as a voltage (a bench meter, not part of the circuit).
HIDD iddmon 0 VDD -1e6
.save v(q3) v(q2) v(q1) v(q0) v(iddmon)
.tran {ts} {tstop} {tfirst}
.meas tran idd_ua avg v(iddmon) from={tfirst+settle*ts} to={tstop}

.control
set num_threads=1
run
linearize v(q3) v(q2) v(q1) v(q0)
wrdata bits.txt v(q3) v(q2) v(q1) v(q0)
.endc
