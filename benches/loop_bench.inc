* Common body of the loop benches (loop, loop_cal, cancel): adc_core from a VDD ramp and RST_N, the
* code held at {code} by static pins, a -3 dBFS tone at 7.5 kHz (3 fs/1024, near fB/3) through a
* 100 Ohm source on each side, the clock through a kit buffer with real edges.
*
* Test DACs: the logic's k1, k2 and dither outputs reach the core through kit buffers, as from the
* logic's output cells. ktest = 0: idle at enc(0) = 10 (A high, B low), as after the freeze.
* ktest = 1: k1 = enc(w1(n)) and k2 = enc(-w2(n)) of the period-16 sequence of rtl/cal_ctrl.sv
* (w1 = 1 -1 0 0 0 0 0 0 -1 1 0 0 0 0 0 0, w2 = -1 0 1 1 1 1 1 1 1 0 -1 -1 -1 -1 -1 -1 for
* n mod 16 = 0..15), launched 1 ns after each rising bench-clock edge as the logic would, and DACk2
* back at idle from clock k2stop on (two kit gates). The dither stays idle.
*
* Each deck sets code, ktest, k2stop, settle (clocks after the first 16 that the figures leave
* out) and samples (analysed clocks) before it includes this body.
*
* Record: after one transient (the .control block ends with quit, so batch mode does not run the
* .tran again), `linearize` puts every saved node on a grid of Ts/8 from (16 + 1/16) Ts: 8 samples a
* clock at n Ts + Ts/16 + k Ts/8, away from the bench clock's edges at n Ts and n Ts + Ts/2. It is
* written to rec.txt (wr_vecnames: a line of names, then one row a sample). The post commands read
* it: ctsd.bitstream --grid (the retimed bits at slot 6, 13 Ts/16 after each rising edge, while Q
* is steady) for the SNDR, and ctsd.digital for the digital state: the K1, K2 and dither latches
* and flops and the phase generator's reset flop hold (their inputs are constant after reset), the
* retime latches take the comparators' decision at the CLK falling edge and hold it for a clock,
* and PHI1, PHI2 and CLKD fire in every clock; ctsd.swing for the integrators' outputs (O1P/O1N,
* O2P/O2N: peak differential output and output common mode).
*
* Solver: trapezoidal integration (method=trap below overrides signoff's gear), KLU and ngspice's
* default tolerances; time step limited to tmax (set by each deck, 20 ns) and by the bench clock's
* edges (breakpoints). Gear damps a regenerating comparator: where a step grows past a few of the
* latch's time constants it holds the latch at its metastable point (a clock without CLKD), while
* trap keeps the unstable mode unstable at any step; trap needs about a third fewer time points and
* Newton iterations than gear for the same loop (doc/design_notes.rst, "The loop benches' solver").
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/quantizer.spice
.include ../cells/retime.spice
.include ../cells/adc_core.spice

.param fs=2.56e6 ts={1/fs} fin={3*fs/1024} amp={10**(-3/20)}
.param first=16 tstart={(first+1/16)*ts} tstop={tstart+(settle+samples)*ts}

* Supplies: the macro's VDD (its current is the figure) and a bench rail for the bench's own cells.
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

* Static logic pins: the code and CAL_DONE high (frozen).
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0 0 {vdd*(code-2*floor(code/2))}
VHI hi 0 {vdd}

* Test DAC patterns (period 16 Ts; each A pin idles high, each B pin low; ktest = 0 holds them idle).
VPK1A pk1a 0 pwl(0 {vdd} {1*ts+1n} {vdd} {1*ts+1.3n} {vdd*(1-ktest)} {2*ts+1n} {vdd*(1-ktest)}
+ {2*ts+1.3n} {vdd} {8*ts+1n} {vdd} {8*ts+1.3n} {vdd*(1-ktest)} {9*ts+1n} {vdd*(1-ktest)}
+ {9*ts+1.3n} {vdd} {16*ts} {vdd}) r=0
VPK1B pk1b 0 pwl(0 0 {1n} 0 {1.3n} {vdd*ktest} {1*ts+1n} {vdd*ktest} {1*ts+1.3n} 0 {9*ts+1n} 0
+ {9*ts+1.3n} {vdd*ktest} {10*ts+1n} {vdd*ktest} {10*ts+1.3n} 0 {16*ts} 0) r=0
VPK2A pk2a 0 pwl(0 {vdd} {2*ts+1n} {vdd} {2*ts+1.3n} {vdd*(1-ktest)} {9*ts+1n} {vdd*(1-ktest)}
+ {9*ts+1.3n} {vdd} {16*ts} {vdd}) r=0
VPK2B pk2b 0 pwl(0 {vdd*ktest} {1*ts+1n} {vdd*ktest} {1*ts+1.3n} 0 {10*ts+1n} 0 {10*ts+1.3n} {vdd*ktest}
+ {16*ts} {vdd*ktest}) r=0
* DACk2 to idle from clock k2stop (1 ns after its rising edge): A = pattern OR stop, B = pattern AND NOT stop.
VK2S k2s 0 pwl(0 0 {k2stop*ts+1n} 0 {k2stop*ts+1.3n} {vdd})
XK2GA pk2a k2s vss vss vbench vbench gk2a sky130_fd_sc_hd__or2_1
XK2GB k2s pk2b vss vss vbench vbench gk2b sky130_fd_sc_hd__and2b_1
XBK1A pk1a vss vss vbench vbench k1a sky130_fd_sc_hd__buf_2
XBK1B pk1b vss vss vbench vbench k1b sky130_fd_sc_hd__buf_2
XBK2A gk2a vss vss vbench vbench k2a sky130_fd_sc_hd__buf_2
XBK2B gk2b vss vss vbench vbench k2b sky130_fd_sc_hd__buf_2

XDUT vdd vss vinp vinn vrefp vrefn vcm ibias clkin rst_n hi
+ c5 c4 c3 c2 c1 c0 k1a k1b k2a k2b hi vss q3 q2 q1 q0 lclk adc_core
* The logic's inputs load the outputs.
CLQ3 q3 vss 5f
CLQ2 q2 vss 5f
CLQ1 q1 vss 5f
CLQ0 q0 vss 5f
CLCK lclk vss 5f

* KLU; ngspice's default abstol, vntol, chgtol and trtol: with chgtol 1e-13 or trtol 20 the steps
* grow past the comparators' regeneration (missing CLKD under gear, and under trap with trtol 20), and
* with the first cut's looser abstol and vntol closed latches followed their inputs.
.option klu method=trap
* The macro's supply current in uA, as a voltage (a bench meter, not part of the circuit).
HIDD iddmon 0 VDD -1e6
.save v(iddmon) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(q3) v(q2) v(q1) v(q0) v(k1a) v(k1b) v(k2a) v(k2b) v(xdut.phi1) v(xdut.phi2) v(xdut.clkd) v(xdut.xclk.rsync) v(xdut.cq3) v(xdut.cq2) v(xdut.cq1) v(xdut.cq0) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.k1da) v(xdut.k1db) v(xdut.k2da) v(xdut.k2db) v(xdut.dtda) v(xdut.dtdb) v(xdut.xrt.k1ha) v(xdut.xrt.k1hb)
.tran {ts/8} {tstop} {tstart} {tmax}
.meas tran idd_ua avg v(iddmon) from={tstart+settle*ts} to={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
linearize
wrdata rec.txt v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(q3) v(q2) v(q1) v(q0) v(k1a) v(k1b) v(k2a) v(k2b) v(xdut.phi1) v(xdut.phi2) v(xdut.clkd) v(xdut.xclk.rsync) v(xdut.cq3) v(xdut.cq2) v(xdut.cq1) v(xdut.cq0) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.k1da) v(xdut.k1db) v(xdut.k2da) v(xdut.k2db) v(xdut.dtda) v(xdut.dtdb) v(xdut.xrt.k1ha) v(xdut.xrt.k1hb)
quit
.endc
