* clkgen: clock buffers, self-timed DACk1 clock, non-overlapping CMFB phases, gated logic clock and reset buffers
* Kit standard cells and four long-channel MOS; no RC ramp reaches any gate. Each storage cell closes
* on a CLK edge or within ~0.6 ns after one and opens onto still data (design notes, "Clock
* generator and retime, second cut"). 179 transistors.
* Ports: VDD VSS, CLKIN (2.56 MHz), RST_N, CAL_DONE, S3 R3 .. S0 R0 (comparators' SET/RES); outputs
* CLK (comparators sample on its rise), CLKD, CLKH (retime's DACk1 latches), PHI1 PHI1B PHI2 PHI2B
* (CMFB phases, gaps >= 2 ns), LCLK (logic clock, stopped while CAL_DONE), RST RSTB.
.subckt clkgen VDD VSS CLKIN RST_N CAL_DONE S3 R3 S2 R2 S1 R1 S0 R0
+ CLK CLKD CLKH PHI1 PHI1B PHI2 PHI2B LCLK RST RSTB

* --- Clock input and buffers ------------------------------------------------------------------
* Input stage: one small load for the pin's driver, sharp edge into the two drivers.
XBIN   CLKIN VSS VSS VDD VDD CIN   sky130_fd_sc_hd__clkbuf_1
* CLK drives 4 StrongARM clock inputs (tail W = 2 um + 4 precharge PMOS W = 0.5 um: ~8 fF each),
* 8 retime latch gates (~1.5 fF each), the clock gate, the reset latches, the delay line and the
* phase gates (~15 fF) and ~50 fF of route: ~110 fF; clkbuf_4 gives ~0.15 ns edges at ss_cold.
XBCLK  CIN   VSS VSS VDD VDD CLK   sky130_fd_sc_hd__clkbuf_4
Cw_clk   CLK  VSS 50f
* CLKB: the same node inverted (one stage less than CLK: leads its inverse by ~30 ps), local to
* the CLKD gates (two inputs, ~3 fF): clkinv_1.
XBCLKB CIN   VSS VSS VDD VDD CLKB  sky130_fd_sc_hd__clkinv_1

* --- DL: CLK delayed for the phase gaps and the DACk1 latch gates ---------------------------------
* Two kit delay cells give DL2 (CLKD's fall, ~0.5-1 ns after CLK), then two long-channel inverters
* and two kit inverters give DL. The long-channel pair carries most of the delay with two switching
* nodes: each drives only the next gate (~3 fF), so L = 2.2 um (W = 0.42 N, 0.84 P: weak, slow
* ramps) gives ~0.9-1.9 ns a stage over the corners, about as much as three to four kit delay
* cells, whose delay spreads more. L = 2.2, not 2: the smallest gap must hold 2 ns at the fastest
* crossing (ff, -20 C, 1.9 V): 2.19 ns there, 2.71 at ff_hot, 3.55 at ss_cold (clk_gaps; with
* L = 2 it was 1.94 ns at that crossing, design review RV-16).
* The kit clkinv_1 squares the ramp and inv_1 restores the polarity, so the phase gates see a
* sharp edge. A line of ten kit delay cells (0.24-0.5 ns each in the kit's netlists) made 40
* switching nodes a clock edge.
XDL1   CLK  VSS VSS VDD VDD DL1  sky130_fd_sc_hd__clkdlybuf4s50_1
XDL2   DL1  VSS VSS VDD VDD DL2  sky130_fd_sc_hd__dlygate4sd3_1
XLCN1  DLA  DL2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCP1  DLA  DL2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLCN2  DLB  DLA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCP2  DLB  DLA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDLI1  DLB  VSS VSS VDD VDD DLC  sky130_fd_sc_hd__clkinv_1
XDLI2  DLC  VSS VSS VDD VDD DL   sky130_fd_sc_hd__inv_1

* --- DACk1 hold latch gate ------------------------------------------------------------------------
* CLKH = not(CLK + DL): high from t_DL after CLK falls to CLK rising; opens retime's hold latches
* onto still data after CLKD has fallen, closes them before the logic moves k1. It drives 2 latch
* gates (~3 fF) and ~10 fF of route: nor2_1.
XCKH   CLK  DL  VSS VSS VDD VDD CLKH sky130_fd_sc_hd__nor2_1
Cw_clkh  CLKH VSS 10f

* --- CLKD: the DACk1 drive latch gate -------------------------------------------------------------
* Rises after the last of the four comparators has decided (CLK AND SET + RES of each), so the
* drive latches open after the decisions at any corner and input, with no delay chain.
* ND32 = not((S3 + R3).(S2 + R2)), ND10 likewise: low once both comparators of the pair have
* decided. Each SET and each RES sees one o22ai input (one 0.65 um NMOS and one 1 um PMOS gate,
* the same on both sides of a comparator), after the StrongARM's output inverters, so the load
* cannot reach the decision. DEC = not(ND32 + ND10 + CLKB) = CLK.(all four decided).
XND32  S3 R3 S2 R2 VSS VSS VDD VDD ND32  sky130_fd_sc_hd__o22ai_1
XND10  S1 R1 S0 R0 VSS VSS VDD VDD ND10  sky130_fd_sc_hd__o22ai_1
XDEC   ND32 ND10 CLKB VSS VSS VDD VDD DEC sky130_fd_sc_hd__nor3_1
* CLKD = DEC + CLKB.DL2: rises 0.3-0.8 ns after the last SET/RES edge, or with CLK falling if a
* comparator is still undecided (then a pulse two cells, ~0.6 ns, wide); falls with DL2, ~0.6 ns
* before the hold latches in retime open (CLKH). No glitch where DEC hands over to CLKB.DL2:
* both follow the same CLKB edge, CLKB directly into the AND term and DEC one gate later, so the
* AND term is on first. a21o_1's output stage drives the two latch gates and ~10 fF of route
* (sub-0.3 ns edges).
XCKD   CLKB DL2 DEC VSS VSS VDD VDD CLKD sky130_fd_sc_hd__a21o_1
Cw_clkd  CLKD VSS 10f

* --- Reset resampling for the phase generator ---------------------------------------------------
* Two latches without set/reset (their data is the reset): dlxtn_1 open while CLK is low, dlxtp_1
* open while CLK is high; kit latches, regenerative, as a synchroniser of RST_N needs. In reset
* (RSN1 or RSYNC low) PHI1 = 1 and PHI2 = 0: the CMFB capacitors stay precharged. RSN1 falls in a
* CLK low phase and RSYNC rises as CLK rises, when PHI2 is low anyway: no phase is ever cut.
XRS1   RST_N CLK VSS VSS VDD VDD RSN1  sky130_fd_sc_hd__dlxtn_1
XRS2   RSN1  CLK VSS VSS VDD VDD RSYNC sky130_fd_sc_hd__dlxtp_1

* --- Non-overlapping phases ----------------------------------------------------------------------
* PHI2 = CLK.DL.RSYNC (t_DL after CLK rises, to CLK falling); PHI1 = not((CLK + DL).RSN1.RSYNC)
* (t_DL after CLK falls, to CLK rising). Either gap is t_DL less at most one driver stage (2.2-4.1
* ns over the corners and crossings, clk_gaps); each phase keeps > 189 ns; no comparator can stop
* them.
* P1N = not((CLK + DL).RSN1.RSYNC) is PHI1's node (high while CLK and DL are both low, or in
* reset); P2B = not(CLK.DL.RSYNC) is PHI2's complement node. Single-stage gates of similar delay.
XP1    CLK DL RSN1 RSYNC VSS VSS VDD VDD P1N sky130_fd_sc_hd__o211ai_1
XP2    CLK DL RSYNC VSS VSS VDD VDD P2B sky130_fd_sc_hd__nand3_1
* Output drivers: each phase line drives the SC CMFB switch gates of both OTAs (~8 switches,
* ~40 fF) and ~30 fF of route. Buffer and inverter from the same node: true and complement
* within one stage of each other.
XBP1   P1N VSS VSS VDD VDD PHI1  sky130_fd_sc_hd__clkbuf_2
XBP1B  P1N VSS VSS VDD VDD PHI1B sky130_fd_sc_hd__clkinv_2
XBP2   P2B VSS VSS VDD VDD PHI2  sky130_fd_sc_hd__clkinv_2
XBP2B  P2B VSS VSS VDD VDD PHI2B sky130_fd_sc_hd__clkbuf_2
Cw_phi1  PHI1  VSS 30f
Cw_phi1b PHI1B VSS 30f
Cw_phi2  PHI2  VSS 30f
Cw_phi2b PHI2B VSS 30f

* --- Gated logic clock ---------------------------------------------------------------------------
* GATE = not CAL_DONE, taken while CLK is low: LCLK stops glitch-free after the freeze edge and
* restarts on the first CLK rise after CAL_DONE falls.
* The clock gate's own output stage (0.65 um NMOS, 1 um PMOS) drives the root of the logic's
* clock tree and its ~30 fF of route with ~0.3 ns edges: no separate buffer.
XIGATE CAL_DONE VSS VSS VDD VDD GATE sky130_fd_sc_hd__inv_1
XCG    CLK GATE VSS VSS VDD VDD LCLK sky130_fd_sc_hd__dlclkp_1
Cw_lclk  LCLK VSS 30f

* --- Reset buffers --------------------------------------------------------------------------------
* RST/RSTB drive the integrators' reset transmission gates (~4 TGs each side, ~40 fF) and route.
XBRSTB RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2
XBRST  RST_N VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2
Cw_rst   RST  VSS 30f
Cw_rstb  RSTB VSS 30f

.ends clkgen
