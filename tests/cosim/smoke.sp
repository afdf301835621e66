* smoke: cal_ctrl (Verilator, d_cosim) with clkgen and retime on transistors at tt
*
* Run from the repository root after `make cosim-smoke` (or `make smoke`, which does both):
*   ngspice -b tests/cosim/smoke.sp
* The logic is the cosim test build with SETTLE = 4 and WDIV4 = 1 (build/cosim_smoke/): FAST
* windows of 16 clocks with the threshold scaled to match (CAL_FAST = 1), so the first step
* comes 22 clocks after the reset is released (11.4 us); with the present rules each later
* window waits 8 clocks first (24 clocks a step), so 26 us, 63 clocks, give 2 steps, 63 -> 61
* (from the rules; under the earlier rules the run gave 3 steps, 16 clocks apart, and it has not
* been repeated since). Otherwise the default parameters.
*
* The comparators are stood in for by kit flops on the CLK rising edge (a delay cell later) that
* take the retimed DACk2 drive back as the quantizer decision, v(n + 1) = -w2(n)
* (Q = 0 K2DB K2DA 1): the quantizer sees DACk2 alone, so the correlation with w2(n - 2) is
* negative and the logic steps the code down from 63 every 64-clock window. The logic reads
* D3..D0 from retime (falling edge), its outputs reach retime and clkgen through dac_bridge and
* kit buffers (real edges).
*
* Prints: the code after the run and its steps, the DACk1 and DACk2 drive edges for one sample
* (DACk1 one clock plus the CLKD delay after the launching CLK edge, DACk2 half a clock), the
* CLKD delay (here set by the stand-ins' decision line) and the PHI1/PHI2 gaps.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/clkgen.spice
.include cells/retime.spice
.include cells/dlat.spice
.temp 27
.param vdd=1.8
* gear, reltol 1e-4 and a 1 ns step limit (tran below): with reltol 1e-3 at 0.5-1 ns, or with
* 10 ns steps, kit flop latches were seen to flip with static inputs (numerical, with the first
* cut's RC-ramp clock); trap rings on the kit cells' internal nodes.
.option method=gear reltol=1e-4

* --- Supplies and stimuli ------------------------------------------------------------------------
Vdd  VDD  0 pwl(0 0 1u {vdd})
* clkgen and retime on their own (equal) supplies, so that their currents are measured
Vddc VDDC 0 pwl(0 0 1u {vdd})
Vddr VDDR 0 pwl(0 0 1u {vdd})
* 2.56 MHz bench clock from 1.2 us, through a kit buffer
Vclk CLKS 0 pulse(0 {vdd} 1.2u 0.5n 0.5n 194.8125n 390.625n)
XBCK CLKS 0 0 VDD VDD CLKIN sky130_fd_sc_hd__clkbuf_2
* RST_N released at 3.1 us (between clock edges), through a kit buffer
Vrst RSTS 0 pwl(0 0 3.1u 0 3.101u {vdd})
XBRS RSTS 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
* CAL_FAST = 1, a tie-high through a kit buffer
XBCF VDD 0 0 VDD VDD CAL_FAST sky130_fd_sc_hd__buf_1

* --- Blocks under test ---------------------------------------------------------------------------
XCG VDDC 0 CLKIN RST_N CAL_DONE DECS 0 DECS 0 DECS 0 DECS 0
+   CLK CLKD CLKH PHI1 PHI1B PHI2 PHI2B LCLK RST RSTB clkgen
XRT VDDR 0 CLK CLKH CLKD Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB
+   D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB retime

* --- Comparator stand-ins: rising-edge kit flops, Q3 = 0, Q2 = K2DB, Q1 = K2DA, Q0 = 1 ------------
* clocked by the stand-ins' decision line DECS (below), a kit delay cell after CLK: like a
* StrongARM they change a few tenths of a ns after CLK rises, after retime's latches have closed
XQ2 DECS K2DB 0 0 VDD VDD Q2I sky130_fd_sc_hd__dfxtp_1
XQ1 DECS K2DA 0 0 VDD VDD Q1I sky130_fd_sc_hd__dfxtp_1
XBQ3 0   0 0 VDD VDD Q3 sky130_fd_sc_hd__buf_1
XBQ2 Q2I 0 0 VDD VDD Q2 sky130_fd_sc_hd__buf_1
XBQ1 Q1I 0 0 VDD VDD Q1 sky130_fd_sc_hd__buf_1
XBQ0 VDD 0 0 VDD VDD Q0 sky130_fd_sc_hd__buf_1
* 4 StrongARM clock inputs (~8 fF each) on CLK
Cl_clk CLK 0 32f
* The stand-ins' "decided" line (SET of each comparator, RES held low) is CLK through one kit delay
* cell, low again as CLK falls, into clkgen's completion gates (so CLKD rises ~1 ns after CLK here)
XDEC CLK 0 0 VDD VDD DECS sky130_fd_sc_hd__dlygate4sd3_1

* --- Logic: cal_ctrl in d_cosim ------------------------------------------------------------------
* Inputs, MSB first: din[6:0] = {clk, rst_n, cal_fast, q3, q2, q1, q0}
AIN [LCLK RST_N CAL_FAST D3 D2 D1 D0] [d_clk d_rstn d_fast d_q3 d_q2 d_q1 d_q0] a2d
.model a2d adc_bridge(in_low=0.6 in_high=1.2)
* Outputs, MSB first: dout[28:0] = {k1[1:0], k2[1:0], dith[1:0], code[5:0], cal_done, cal_sat,
* window trace[14:0]} (the trace is left on digital nodes here)
ALOG [d_clk d_rstn d_fast d_q3 d_q2 d_q1 d_q0]
+    [d_k1a d_k1b d_k2a d_k2b d_dta d_dtb d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_sat
+    d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] null logic
.model logic d_cosim(simulation="build/cosim_smoke/cal_ctrl_cosim.so" delay=1n)
AOUT [d_k1a d_k1b d_k2a d_k2b d_dta d_dtb d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_sat]
+    [L_K1A L_K1B L_K2A L_K2B L_DTA L_DTB L_C5 L_C4 L_C3 L_C2 L_C1 L_C0 L_DONE L_SAT] d2a
.model d2a dac_bridge(out_low=0 out_high=1.8 t_rise=0.3n t_fall=0.3n)
* The logic's output cells: kit buffers, so the circuit sees real edges
XBK1A L_K1A 0 0 VDD VDD K1A sky130_fd_sc_hd__buf_2
XBK1B L_K1B 0 0 VDD VDD K1B sky130_fd_sc_hd__buf_2
XBK2A L_K2A 0 0 VDD VDD K2A sky130_fd_sc_hd__buf_2
XBK2B L_K2B 0 0 VDD VDD K2B sky130_fd_sc_hd__buf_2
XBDTA L_DTA 0 0 VDD VDD DTA sky130_fd_sc_hd__buf_2
XBDTB L_DTB 0 0 VDD VDD DTB sky130_fd_sc_hd__buf_2
XBDN  L_DONE 0 0 VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
XBC5  L_C5 0 0 VDD VDD C5 sky130_fd_sc_hd__buf_2
XBC4  L_C4 0 0 VDD VDD C4 sky130_fd_sc_hd__buf_2
XBC3  L_C3 0 0 VDD VDD C3 sky130_fd_sc_hd__buf_2
XBC2  L_C2 0 0 VDD VDD C2 sky130_fd_sc_hd__buf_2
XBC1  L_C1 0 0 VDD VDD C1 sky130_fd_sc_hd__buf_2
XBC0  L_C0 0 0 VDD VDD C0 sky130_fd_sc_hd__buf_2

* --- Next-stage loads -----------------------------------------------------------------------------
* Capacitor-array bit switches (2 arrays x 2 sides, TG gates ~5 fF each) on the code lines
Cl_c5 C5 0 20f
Cl_c4 C4 0 20f
Cl_c3 C3 0 20f
Cl_c2 C2 0 20f
Cl_c1 C1 0 20f
Cl_c0 C0 0 20f
* SC CMFB switches of both OTAs on the phases, integrator reset switches on RST/RSTB
Cl_p1  PHI1  0 40f
Cl_p1b PHI1B 0 40f
Cl_p2  PHI2  0 40f
Cl_p2b PHI2B 0 40f
Cl_rst  RST  0 40f
Cl_rstb RSTB 0 40f
* DAC switch gates: ~6 reference-rail inverters (W ~ 1 um, ~3 fF each) per retime output
Cl_d3 D3 0 18f
Cl_d2 D2 0 18f
Cl_d1 D1 0 18f
Cl_d0 D0 0 18f
Cl_db3 DB3 0 18f
Cl_db2 DB2 0 18f
Cl_db1 DB1 0 18f
Cl_db0 DB0 0 18f
Cl_k1da K1DA 0 18f
Cl_k1db K1DB 0 18f
Cl_k1dab K1DAB 0 18f
Cl_k1dbb K1DBB 0 18f
Cl_k2dab K2DAB 0 18f
Cl_k2dbb K2DBB 0 18f
Cl_dtda DTDA 0 18f
Cl_dtdb DTDB 0 18f
Cl_dtdab DTDAB 0 18f
Cl_dtdbb DTDBB 0 18f

.control
set num_threads=1
save CLK CLKD LCLK PHI1 PHI2 RST_N L_K1B L_K2A K1DB K2DA C5 C4 C3 C2 C1 C0 i(Vddc) i(Vddr)
* XSPICE A devices cut trtol from 7 to 1 for the whole circuit; xtrtol restores it.
set xtrtol=7
tran 1n 26u
rusage traniter tranpoints
* code at the end of the run, and its steps from 63
meas tran c5_end find v(C5) at=25.9u
meas tran c4_end find v(C4) at=25.9u
meas tran c3_end find v(C3) at=25.9u
meas tran c2_end find v(C2) at=25.9u
meas tran c1_end find v(C1) at=25.9u
meas tran c0_end find v(C0) at=25.9u
let code_end = 32*(c5_end gt 0.9) + 16*(c4_end gt 0.9) + 8*(c3_end gt 0.9) + 4*(c2_end gt 0.9) + 2*(c1_end gt 0.9) + (c0_end gt 0.9)
let steps = 63 - code_end
echo "code_end = $&code_end"
echo "steps = $&steps"
* each step down from 63 toggles C0: times of the first three after reset
meas tran step1_t when v(C0)=0.9 fall=1 td=4u
meas tran step2_t when v(C0)=0.9 rise=1 td=4u
meas tran step3_t when v(C0)=0.9 fall=2 td=4u
let step_interval_12 = step2_t - step1_t
let step_interval_23 = step3_t - step2_t
echo "step_interval_12_s = $&step_interval_12"
echo "step_interval_23_s = $&step_interval_23"
* one sample of the test sequence: index 9 of the period, where k2 goes 00 -> 10 (K2A rises)
* and k1 goes 00 -> 11 (K1B rises) at the same logic edge
meas tran t_k2_logic when v(L_K2A)=0.9 rise=1 td=7u
let t0 = t_k2_logic - 20n
meas tran t_k1_logic when v(L_K1B)=0.9 rise=1 td=$&t0
meas tran t_launch when v(CLK)=0.9 rise=1 td=$&t0
meas tran t_k2_drive when v(K2DA)=0.9 rise=1 td=$&t_k2_logic
meas tran t_k1_drive when v(K1DB)=0.9 rise=1 td=$&t_k2_logic
let k2_drive_delay = t_k2_drive - t_launch
let k1_drive_delay = t_k1_drive - t_launch
let k1_minus_k2 = t_k1_drive - t_k2_drive
let k1_minus_one_clock = k1_drive_delay - 390.625e-9
echo "dack2_drive_after_launch_s = $&k2_drive_delay"
echo "dack1_drive_after_launch_s = $&k1_drive_delay"
echo "dack1_minus_dack2_s = $&k1_minus_k2"
echo "dack1_minus_one_clock_s = $&k1_minus_one_clock"
* CLKD delay and phase gaps (10 % of VDD) at the same edge
meas tran clkd_delay_s trig v(CLK) val=0.9 td=$&t0 rise=1 targ v(CLKD) val=0.9 td=$&t0 rise=1
meas tran phi_gap_12_s trig v(PHI1) val=0.18 td=$&t0 fall=1 targ v(PHI2) val=0.18 td=$&t0 rise=1
meas tran phi_gap_21_s trig v(PHI2) val=0.18 td=$&t0 fall=1 targ v(PHI1) val=0.18 td=$&t0 rise=1
* supply currents over 32 clocks while calibrating (LCLK running)
meas tran clkgen_current_a avg i(Vddc) from=12.0u to=24.5u
meas tran retime_current_a avg i(Vddr) from=12.0u to=24.5u
quit
.endc
.end
