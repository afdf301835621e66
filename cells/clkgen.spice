* clkgen: clock buffers, 10-20 ns delayed clock, non-overlapping CMFB phases, gated logic clock and reset buffers
*
* Kit standard cells (sky130_fd_sc_hd, transistor level through the kit's netlists), and one
* res_high_po / cap_mim_m3_1 RC ramp for the delay.
*
*   CLK, CLKB  CLKIN buffered and inverted: comparators sample on the CLK rising edge, the retime
*              flops take the main-DAC data on the CLKB rising (= CLK falling) edge.
*   CLKD       CLK delayed 10-20 ns at every corner: an RC ramp (kit res_high_po and MIM) trips
*              kit delay cells. CLKD clocks the DACk1 flop in retime after the comparators decide.
*   PHI1/PHI2  non-overlapping at fs for the OTAs' switched-capacitor CMFB. TAP = CLKD before its
*              buffer: PHI2 = CLK.TAP (CLK high phase, from TAP rising), PHI1 = not(CLK + TAP)
*              (CLK low phase, from TAP falling), so either gap is the CLKD delay, 10-25 ns:
*              each phase keeps > 170 ns. PHI1B/PHI2B: complements from the same node.
*   RSYNC      RST_N resampled twice on the TAP falling edge, the instant at which CLK and TAP
*              are both low and PHI1 is already high: entering and leaving reset never cuts a phase.
*              While RSYNC is low (from the second clock after RST_N falls): PHI1 = 1, PHI2 = 0,
*              the CMFB capacitors stay precharged.
*   LCLK       logic clock through the kit clock gate dlclkp_1 with GATE = not CAL_DONE: the latch
*              takes GATE while CLK is low, so the clock stops glitch-free after the freeze edge
*              and restarts on the first CLK rising edge after CAL_DONE falls (reset).
*   RST, RSTB  RST = not RST_N, RSTB = RST_N, buffered for the integrator reset switches.
*
* Ports: VDD VSS, CLKIN (bench clock, 2.56 MHz), RST_N (active-low reset), CAL_DONE (from the
* logic), CLK, CLKB, CLKD, PHI1, PHI1B, PHI2, PHI2B, LCLK, RST, RSTB (outputs as above).
* Wire loads: estimated routes to the analog blocks (0.5-1 mm of metal 2-3 at ~0.05 fF/um).
.subckt clkgen VDD VSS CLKIN RST_N CAL_DONE CLK CLKB CLKD PHI1 PHI1B PHI2 PHI2B LCLK RST RSTB

* --- Clock input and main buffers -------------------------------------------------------------
* Input stage: one small load for the bench's buffer, sharp edge into the drivers.
XBIN   CLKIN VSS VSS VDD VDD CIN   sky130_fd_sc_hd__clkbuf_1
* CLK drives 4 StrongARM clock inputs (tail W = 2 um + 4 precharge PMOS W = 0.5 um: ~8 fF each),
* the retime/clock-gate/phase-gate pins (~40 flop clock pins' worth, ~80 fF) and ~50 fF of route:
* ~170 fF, clkbuf_4 gives ~0.15 ns edges at ss_cold.
XBCLK  CIN   VSS VSS VDD VDD CLK   sky130_fd_sc_hd__clkbuf_4
* CLKB: the same node inverted, one stage less than CLK: leads CLK's inverse by ~30 ps, which is
* nothing against the half period it marks. Load: the retime's falling-edge flops (~10 pins).
XBCLKB CIN   VSS VSS VDD VDD CLKB  sky130_fd_sc_hd__clkinv_4
Cw_clk   CLK  VSS 50f
Cw_clkb  CLKB VSS 30f

* --- Delay: an RC ramp from CLK into kit delay cells ---------------------------------------------
* CLKD is CLK delayed by an RC (res_high_po, cap_mim_m3_1) whose ramp trips a dlygate4sd3_1,
* followed by 6 more dlygate4sd3_1. The RC moves 0.74-1.24 over the corners (res and cap move
* together with the transistors); dlygate4sd3_1 is nearly as fast at ss_cold as at ff (its
* L = 0.5 um stages), so the cells flatten the spread: 10.7-18.5 ns (RC alone: 10.0-18.8 ns).
* A chain of ~40 kit delay cells alone would also meet 10-20 ns, but its 40 staggered edges cost
* ~350 simulator time points per clock (8 s/clock at tt for clkgen alone); the ramp needs a few.
* Driver: its own clkbuf_1, so the RC loads neither CLK nor the input stage.
XBRC   CIN   VSS VSS VDD VDD CRC   sky130_fd_sc_hd__clkbuf_1
* R = 88 um / 0.35 um of res_high_po (~82 kOhm), C = 10 x 10 um MIM (~200 fF): RC ~ 17 ns.
* Their mismatch (0.37 %, 0.05 %) moves CLKD by < 0.1 ns.
XRD    CRC DRC VSS sky130_fd_pr__res_high_po w=0.35 l=88
XCD    DRC VSS     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_drc   DRC VSS 2f
* Trip element: dlygate4sd3_1's minimum input inverter (W = 0.42 um each) keeps the crossbar
* current of the ramp to ~20 uA peak for a few ns; its L = 0.5 um stages square the edge up.
XTD    DRC  VSS VSS VDD VDD DT0  sky130_fd_sc_hd__dlygate4sd3_1
* Flat part: 6 x 0.25-0.38 ns.
XDL1   DT0  VSS VSS VDD VDD DT1  sky130_fd_sc_hd__dlygate4sd3_1
XDL2   DT1  VSS VSS VDD VDD DT2  sky130_fd_sc_hd__dlygate4sd3_1
XDL3   DT2  VSS VSS VDD VDD DT3  sky130_fd_sc_hd__dlygate4sd3_1
XDL4   DT3  VSS VSS VDD VDD DT4  sky130_fd_sc_hd__dlygate4sd3_1
XDL5   DT4  VSS VSS VDD VDD DT5  sky130_fd_sc_hd__dlygate4sd3_1
XDL6   DT5  VSS VSS VDD VDD TAP  sky130_fd_sc_hd__dlygate4sd3_1
* CLKD drives 2 flop clock pins in retime and ~10 fF of route.
XBCLKD TAP  VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkbuf_1
Cw_clkd  CLKD VSS 10f

* --- Reset resampling for the phase generator ---------------------------------------------------
* Two flops on the TAP falling edge (rising edge of TAPB): the second resolves any metastability
* of the first within a clock period.
XITAP  TAP   VSS VSS VDD VDD TAPB  sky130_fd_sc_hd__inv_1
XRS1   TAPB  RST_N VSS VSS VDD VDD RS1   sky130_fd_sc_hd__dfxtp_1
XRS2   TAPB  RS1   VSS VSS VDD VDD RSYNC sky130_fd_sc_hd__dfxtp_1

* --- Non-overlapping phases ----------------------------------------------------------------------
* P1N = not(RSYNC.(CLK + TAP)) is PHI1's node (high while CLK and TAP are both low, or in reset);
* P2B = not(CLK.TAP.RSYNC) is PHI2's complement node. Both gates are single-stage with similar
* delay, so each gap follows the TAP delay (10-25 ns, the falling one longer).
XP1    CLK TAP RSYNC VSS VSS VDD VDD P1N sky130_fd_sc_hd__o21ai_1
XP2    CLK TAP RSYNC VSS VSS VDD VDD P2B sky130_fd_sc_hd__nand3_1
* Output drivers: each phase line drives the SC CMFB switch gates of both OTAs (~8 switches,
* ~40 fF) and ~30 fF of route. Buffer and inverter from the same node: true and complement
* within one stage (~40 ps) of each other.
XBP1   P1N VSS VSS VDD VDD PHI1  sky130_fd_sc_hd__clkbuf_2
XBP1B  P1N VSS VSS VDD VDD PHI1B sky130_fd_sc_hd__clkinv_2
XBP2   P2B VSS VSS VDD VDD PHI2  sky130_fd_sc_hd__clkinv_2
XBP2B  P2B VSS VSS VDD VDD PHI2B sky130_fd_sc_hd__clkbuf_2
Cw_phi1  PHI1  VSS 30f
Cw_phi1b PHI1B VSS 30f
Cw_phi2  PHI2  VSS 30f
Cw_phi2b PHI2B VSS 30f

* --- Gated logic clock ---------------------------------------------------------------------------
XIGATE CAL_DONE VSS VSS VDD VDD GATE sky130_fd_sc_hd__inv_1
XCG    CLK GATE VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
* LCLK feeds the root of the logic's clock tree (its own buffers): clkbuf_2 for the route.
XBLCLK GCLK VSS VSS VDD VDD LCLK sky130_fd_sc_hd__clkbuf_2
Cw_lclk  LCLK VSS 30f

* --- Reset buffers ---------------------------------------------------------------------------------
* RST/RSTB drive the integrators' reset transmission gates (~4 TGs each side, ~40 fF) and route.
XBRSTB RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2
XBRST  RST_N VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2
Cw_rst   RST  VSS 30f
Cw_rstb  RSTB VSS 30f

.ends clkgen
