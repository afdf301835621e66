* retime: kit flops that time the DAC drives: quantizer data and DACk2/dither on the CLK falling edge, DACk1 one clock later
*
* Kit standard cells only (sky130_fd_sc_hd, transistor level through the kit's netlists). The flops
* are dfrbp_1 (rising edge, asynchronous reset, Q and Q_N) where the reset value is 0 and
* dfsbp_1 (the same with set) where it is 1: 32-34 transistors each against 40 for a set-and-reset
* flop. Clock to output (dfrbp_1 + buf_1): 0.44-0.87 ns over the corners.
*
*   D3..D0, DB3..DB0      comparator outputs Q3..Q0 taken on the CLKB rising (= CLK falling) edge:
*                         the main DACs and the ELD elements switch Ts/2 after the comparators
*                         sample (NRZ, delayed exactly half a clock).
*   K2D*, DTD*            the logic's k2 and dither, on the same falling edge.
*   K1D*                  the logic's k1 through a falling-edge flop (CLKB) and then a rising-edge
*                         flop clocked by CLKD (CLK + 10-20 ns): k1 launched at edge n drives the
*                         DAC from n + 1 + 10..20 ns to n + 2 + 10..20 ns, exactly one clock, after
*                         the comparators of edge n + 1 have decided. The falling-edge stage holds
*                         k1 from n + 1/2 to n + 3/2, so the CLKD flop cannot catch the next sample
*                         (a single delayed rising-edge flop would, since k1 moves a few ns after
*                         each rising edge).
*   Reset (RST_N low)     D = 0011 (D1 = D0 = 1), K1D = K2D = DTD = 10 (A = 1, B = 0): every DAC
*                         at a differential zero. Asynchronous: the flops' set/reset pins.
*
* Ports: VDD VSS, CLK (not used: the falling edge is taken as the CLKB rising edge), CLKB, CLKD,
* RST_N, Q3..Q0 (comparators), K1A K1B K2A K2B DTA DTB (logic, enc: +1 = 11, 0 = 10, -1 = 00),
* D3..D0 DB3..DB0, K1DA K1DB K1DAB K1DBB, K2DA K2DB K2DAB K2DBB, DTDA DTDB DTDAB DTDBB (outputs;
* xB = complement, for the N-side element of each differential DAC pair).
* Output drivers: buf_1 on Q and on Q_N of each flop (true and complement within 0.15-0.4 ns:
* Q_N is one inverter nearer the slave latch than Q, for either edge). Each drives ~6 reference-rail inverter gates (W ~ 1 um N + P: ~3 fF each) plus
* ~30 fF of route: ~50 fF, edges ~0.3 ns at ss_cold, nothing against the 195 ns half period;
* a buf_2 would only add transistors to every simulation of the loop.
.subckt retime VDD VSS CLK CLKB CLKD RST_N Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB

* --- Quantizer data, falling edge. Reset 0011: D3, D2 cleared, D1, D0 set. ----------------------
XF3   CLKB Q3  RST_N VSS VSS VDD VDD F3  FB3  sky130_fd_sc_hd__dfrbp_1
XF2   CLKB Q2  RST_N VSS VSS VDD VDD F2  FB2  sky130_fd_sc_hd__dfrbp_1
XF1   CLKB Q1  RST_N VSS VSS VDD VDD F1  FB1  sky130_fd_sc_hd__dfsbp_1
XF0   CLKB Q0  RST_N VSS VSS VDD VDD F0  FB0  sky130_fd_sc_hd__dfsbp_1

* --- DACk2 and dither, falling edge. Reset 10: A set, B cleared. -----------------------------------
XFK2A CLKB K2A RST_N VSS VSS VDD VDD K2FA  K2FAB sky130_fd_sc_hd__dfsbp_1
XFK2B CLKB K2B RST_N VSS VSS VDD VDD K2FB  K2FBB sky130_fd_sc_hd__dfrbp_1
XFDTA CLKB DTA RST_N VSS VSS VDD VDD DTFA  DTFAB sky130_fd_sc_hd__dfsbp_1
XFDTB CLKB DTB RST_N VSS VSS VDD VDD DTFB  DTFBB sky130_fd_sc_hd__dfrbp_1

* --- DACk1: falling edge, then the CLKD rising edge. Reset 10 in both stages. ----------------------
XK1HA CLKB K1A RST_N VSS VSS VDD VDD K1HA  K1HAB sky130_fd_sc_hd__dfsbp_1
XK1HB CLKB K1B RST_N VSS VSS VDD VDD K1HB  K1HBB sky130_fd_sc_hd__dfrbp_1
XK1FA CLKD K1HA RST_N VSS VSS VDD VDD K1FA K1FAB sky130_fd_sc_hd__dfsbp_1
XK1FB CLKD K1HB RST_N VSS VSS VDD VDD K1FB K1FBB sky130_fd_sc_hd__dfrbp_1
* Short local nets between the two K1 stages.
Cw_k1ha K1HA VSS 2f
Cw_k1hb K1HB VSS 2f

* --- Output drivers ---------------------------------------------------------------------------------
XBD3   F3    VSS VSS VDD VDD D3    sky130_fd_sc_hd__buf_1
XBD2   F2    VSS VSS VDD VDD D2    sky130_fd_sc_hd__buf_1
XBD1   F1    VSS VSS VDD VDD D1    sky130_fd_sc_hd__buf_1
XBD0   F0    VSS VSS VDD VDD D0    sky130_fd_sc_hd__buf_1
XBDB3  FB3   VSS VSS VDD VDD DB3   sky130_fd_sc_hd__buf_1
XBDB2  FB2   VSS VSS VDD VDD DB2   sky130_fd_sc_hd__buf_1
XBDB1  FB1   VSS VSS VDD VDD DB1   sky130_fd_sc_hd__buf_1
XBDB0  FB0   VSS VSS VDD VDD DB0   sky130_fd_sc_hd__buf_1
XBK1A  K1FA  VSS VSS VDD VDD K1DA  sky130_fd_sc_hd__buf_1
XBK1B  K1FB  VSS VSS VDD VDD K1DB  sky130_fd_sc_hd__buf_1
XBK1AB K1FAB VSS VSS VDD VDD K1DAB sky130_fd_sc_hd__buf_1
XBK1BB K1FBB VSS VSS VDD VDD K1DBB sky130_fd_sc_hd__buf_1
XBK2A  K2FA  VSS VSS VDD VDD K2DA  sky130_fd_sc_hd__buf_1
XBK2B  K2FB  VSS VSS VDD VDD K2DB  sky130_fd_sc_hd__buf_1
XBK2AB K2FAB VSS VSS VDD VDD K2DAB sky130_fd_sc_hd__buf_1
XBK2BB K2FBB VSS VSS VDD VDD K2DBB sky130_fd_sc_hd__buf_1
XBDTA  DTFA  VSS VSS VDD VDD DTDA  sky130_fd_sc_hd__buf_1
XBDTB  DTFB  VSS VSS VDD VDD DTDB  sky130_fd_sc_hd__buf_1
XBDTAB DTFAB VSS VSS VDD VDD DTDAB sky130_fd_sc_hd__buf_1
XBDTBB DTFBB VSS VSS VDD VDD DTDBB sky130_fd_sc_hd__buf_1

* Routes to the DAC switch rows (main DACs, ELD, DACk1 in int1, DACk2 and dither in the summer).
Cw_d3    D3    VSS 30f
Cw_d2    D2    VSS 30f
Cw_d1    D1    VSS 30f
Cw_d0    D0    VSS 30f
Cw_db3   DB3   VSS 30f
Cw_db2   DB2   VSS 30f
Cw_db1   DB1   VSS 30f
Cw_db0   DB0   VSS 30f
Cw_k1da  K1DA  VSS 20f
Cw_k1db  K1DB  VSS 20f
Cw_k1dab K1DAB VSS 20f
Cw_k1dbb K1DBB VSS 20f
Cw_k2da  K2DA  VSS 20f
Cw_k2db  K2DB  VSS 20f
Cw_k2dab K2DAB VSS 20f
Cw_k2dbb K2DBB VSS 20f
Cw_dtda  DTDA  VSS 20f
Cw_dtdb  DTDB  VSS 20f
Cw_dtdab DTDAB VSS 20f
Cw_dtdbb DTDBB VSS 20f

.ends retime
