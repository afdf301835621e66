* cosim: the calibration logic (rtl/cal_ctrl.sv through Verilator in d_cosim) steps the array code on the transistors
*
* adc_core from a VDD ramp and RST_N, -3 dBFS tone, CAL_FAST = 1, code from 63. The logic is the
* test build of `make cosim-bench` (build/cosim_bench/): the product's 64-clock FAST windows,
* SETTLE = 16 and T0_Q4 = 1 (the Makefile gives the reason), so that two windows fit the run; the
* rest as in rtl/cal_ctrl.sv with the loop design's D = 2 and CORR_SIGN = +1. Edge 8 is the
* logic's first (reset synchroniser); its first window ends on edge 87, the second on 159 at the
* latest. Behavioural expectation (python3 -m design.cal_runs cosim --phases 100): 5 to 16 steps
* in 400 of 400 runs. It reads Q3..Q0 on LCLK; its outputs reach the core through kit buffers.
* Prints the code's steps down from 63 after 160 clocks. One transient (the .control block ends
* with quit); trapezoidal integration, KLU, a 20 ns step limit and ngspice's default tolerances, as the
* loop benches (benches/loop_bench.inc).
*
* Record: as the loop benches, every saved node on a grid of Ts/8 from (16 + 1/16) Ts in rec.txt,
* for the digital state (ctsd.digital, the post command in signoff/adc.toml): the reset flop of the
* phase generator holds, the retime latches take the comparators' decisions, the logic's k2 and
* dither at the CLK falling edge and its k1 through the hold and drive latches, and PHI1, PHI2
* and CLKD fire in every clock. The steps count only with that state right. With them the code
* and the logic's window trace (rtl/cal_ctrl_cosim.sv: correlated clocks, the q it took, window
* ends, decisions and sums), which ctsd.calwin reads and checks against the record's own v and w2.
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/quantizer.spice
.include ../cells/retime.spice
.include ../cells/adc_core.spice

.param fs=2.56e6 ts={1/fs} fin={3*fs/1024} amp={10**(-3/20)} clocks=160 tstop={(clocks+0.75)*ts}
.param tstart={(16+1/16)*ts}

VDD vdd 0 pwl(0 0 1u {vdd})
VBENCH vbench 0 pwl(0 0 1u {vdd})
VSS vss 0 0
VREFP vrefp0 0 {vrefp}
RREFP vrefp0 vrefp 10
VREFN vrefn0 0 {vrefn}
RREFN vrefn0 vrefn 10
VCM vcm0 0 {vcm}
RCM vcm0 vcm 10
IBIAS vbench ibias {ibias}
VCK ck0 0 pulse(0 {vdd} {ts} 1n 1n {ts/2-1n} {ts})
XCKB ck0 vss vss vbench vbench clkin sky130_fd_sc_hd__clkbuf_2
VRST rst0 0 pwl(0 0 2u 0 2.002u {vdd})
XRSB rst0 vss vss vbench vbench rst_n sky130_fd_sc_hd__buf_2
XCFB vbench vss vss vbench vbench cal_fast sky130_fd_sc_hd__buf_1
VINP inp0 0 sin({vcm} {amp/2} {fin} 0)
RINP inp0 vinp 100
VINN inn0 0 sin({vcm} {-amp/2} {fin} 0)
RINN inn0 vinn 100

XDUT vdd vss vinp vinn vrefp vrefn vcm ibias clkin rst_n cal_done
+ c5 c4 c3 c2 c1 c0 k1a k1b k2a k2b dta dtb q3 q2 q1 q0 lclk adc_core

* The logic: inputs MSB first {clk, rst_n, cal_fast, q3..q0}; outputs {k1, k2, dith, code, done, sat,
* window trace} (rtl/cal_ctrl_cosim.sv).
AIN [lclk rst_n cal_fast q3 q2 q1 q0] [d_clk d_rstn d_fast d_q3 d_q2 d_q1 d_q0] a2d
.model a2d adc_bridge(in_low=0.6 in_high=1.2)
ALOG [d_clk d_rstn d_fast d_q3 d_q2 d_q1 d_q0]
+ [d_k1a d_k1b d_k2a d_k2b d_dta d_dtb d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_sat
+ d_tcor d_to2 d_to1 d_to0 d_twtog d_tup d_tdn d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0] null logic
.model logic d_cosim(simulation="$ROOT/build/cosim_bench/cal_ctrl_cosim.so" delay=1n)
AOUT [d_k1a d_k1b d_k2a d_k2b d_dta d_dtb d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_sat]
+ [l_k1a l_k1b l_k2a l_k2b l_dta l_dtb l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_done l_sat] d2a
* The window trace, bridged to analog nodes for the record only (no load but a 1 fF each):
* correlated clock, popcount of q taken, window-end toggle, decision up/down, window sum / 16.
ATRC [d_tcor d_to2 d_to1 d_to0 d_twtog d_tup d_tdn d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0]
+ [t_cor t_o2 t_o1 t_o0 t_wtog t_up t_dn t_s7 t_s6 t_s5 t_s4 t_s3 t_s2 t_s1 t_s0] d2a
.model d2a dac_bridge(out_low=0 out_high=1.8 t_rise=0.3n t_fall=0.3n)
* The logic's output cells: kit buffers on the bench rail, so the core sees real edges.
XBK1A l_k1a vss vss vbench vbench k1a sky130_fd_sc_hd__buf_2
XBK1B l_k1b vss vss vbench vbench k1b sky130_fd_sc_hd__buf_2
XBK2A l_k2a vss vss vbench vbench k2a sky130_fd_sc_hd__buf_2
XBK2B l_k2b vss vss vbench vbench k2b sky130_fd_sc_hd__buf_2
XBDTA l_dta vss vss vbench vbench dta sky130_fd_sc_hd__buf_2
XBDTB l_dtb vss vss vbench vbench dtb sky130_fd_sc_hd__buf_2
XBDN l_done vss vss vbench vbench cal_done sky130_fd_sc_hd__buf_2
XBC5 l_c5 vss vss vbench vbench c5 sky130_fd_sc_hd__buf_2
XBC4 l_c4 vss vss vbench vbench c4 sky130_fd_sc_hd__buf_2
XBC3 l_c3 vss vss vbench vbench c3 sky130_fd_sc_hd__buf_2
XBC2 l_c2 vss vss vbench vbench c2 sky130_fd_sc_hd__buf_2
XBC1 l_c1 vss vss vbench vbench c1 sky130_fd_sc_hd__buf_2
XBC0 l_c0 vss vss vbench vbench c0 sky130_fd_sc_hd__buf_2
CLSAT l_sat vss 1f
CTCOR t_cor vss 1f
CTO2 t_o2 vss 1f
CTO1 t_o1 vss 1f
CTO0 t_o0 vss 1f
CTWTOG t_wtog vss 1f
CTUP t_up vss 1f
CTDN t_dn vss 1f
CTS7 t_s7 vss 1f
CTS6 t_s6 vss 1f
CTS5 t_s5 vss 1f
CTS4 t_s4 vss 1f
CTS3 t_s3 vss 1f
CTS2 t_s2 vss 1f
CTS1 t_s1 vss 1f
CTS0 t_s0 vss 1f

* The loop benches' solver (benches/loop_bench.inc): trap, not signoff's gear, which can hold a
* regenerating comparator at its metastable point.
.option klu method=trap
.save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cal_done) v(k1a) v(k1b) v(k2a) v(k2b) v(dta) v(dtb)
+ v(xdut.phi1) v(xdut.phi2) v(xdut.clkd) v(xdut.xclk.rsync) v(xdut.cq3) v(xdut.cq2) v(xdut.cq1)
+ v(xdut.cq0) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.k1da) v(xdut.k1db) v(xdut.k2da)
+ v(xdut.k2db) v(xdut.dtda) v(xdut.dtdb) v(xdut.xrt.k1ha) v(xdut.xrt.k1hb)
+ v(t_cor) v(t_o2) v(t_o1) v(t_o0) v(t_wtog) v(t_up) v(t_dn) v(t_s7) v(t_s6) v(t_s5) v(t_s4) v(t_s3) v(t_s2) v(t_s1) v(t_s0)
.tran {ts/8} {tstop} {tstart} 20n
.meas tran b5 find v(c5) at={tstop-2n}
.meas tran b4 find v(c4) at={tstop-2n}
.meas tran b3 find v(c3) at={tstop-2n}
.meas tran b2 find v(c2) at={tstop-2n}
.meas tran b1 find v(c1) at={tstop-2n}
.meas tran b0 find v(c0) at={tstop-2n}
* The code at the end and its steps from 63 (.meas results are not vectors of the control block).
.meas tran code_end param='32*(b5 > 0.9 ? 1 : 0) + 16*(b4 > 0.9 ? 1 : 0) + 8*(b3 > 0.9 ? 1 : 0) + 4*(b2 > 0.9 ? 1 : 0) + 2*(b1 > 0.9 ? 1 : 0) + (b0 > 0.9 ? 1 : 0)'
.meas tran steps param='63 - code_end'

.control
set num_threads=1
* XSPICE A devices make ngspice cut trtol from 7 to 1 for the whole circuit (seven times finer time
* steps in the transistors); xtrtol keeps the loop benches' time-step control.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time
linearize
wrdata rec.txt v(k1a) v(k1b) v(k2a) v(k2b) v(dta) v(dtb) v(xdut.phi1) v(xdut.phi2) v(xdut.clkd) v(xdut.xclk.rsync) v(xdut.cq3) v(xdut.cq2) v(xdut.cq1) v(xdut.cq0) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.k1da) v(xdut.k1db) v(xdut.k2da) v(xdut.k2db) v(xdut.dtda) v(xdut.dtdb) v(xdut.xrt.k1ha) v(xdut.xrt.k1hb) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t_cor) v(t_o2) v(t_o1) v(t_o0) v(t_wtog) v(t_up) v(t_dn) v(t_s7) v(t_s6) v(t_s5) v(t_s4) v(t_s3) v(t_s2) v(t_s1) v(t_s0)
quit
.endc
.end
