* adc_core: the whole modulator on transistors (parent; the decks .include it): clock generator,
* bias, two integrators with their capacitor arrays and DACs, quantizer (summer, ladder, four
* StrongARMs) and retiming. The calibration logic (rtl/cal_ctrl.sv) sits outside: it reads Q3..Q0 on
* LCLK and drives C5..C0, K1A/K1B (DACk1), K2A/K2B (DACk2) and DTA/DTB (dither); a loop bench ties them.
*
* VINP/VINN: 0 dBFS = 1.0 V differential peak about VCM; full scale = VREFP - VREFN.
* Q3..Q0: thermometer output, v = sum(Q) - 2, valid after the CLK falling edge.
.subckt adc_core VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLKIN RST_N CAL_DONE
+ C5 C4 C3 C2 C1 C0 K1A K1B K2A K2B DTA DTB Q3 Q2 Q1 Q0 LCLK

XCLK VDD VSS CLKIN RST_N CAL_DONE s3 r3 s2 r2 s1 r1 s0 r0
+ clk clkd clkh phi1 phi1b phi2 phi2b LCLK rst rstb clkgen
XBIAS VDD VSS IBIAS nb1 nb2 bias

* The code lines reach both integrators' four arrays (24 TG-pair inverters): one kit buffer each.
XBC5 C5 VSS VSS VDD VDD cb5 sky130_fd_sc_hd__buf_2
XBC4 C4 VSS VSS VDD VDD cb4 sky130_fd_sc_hd__buf_2
XBC3 C3 VSS VSS VDD VDD cb3 sky130_fd_sc_hd__buf_2
XBC2 C2 VSS VSS VDD VDD cb2 sky130_fd_sc_hd__buf_2
XBC1 C1 VSS VSS VDD VDD cb1 sky130_fd_sc_hd__buf_2
XBC0 C0 VSS VSS VDD VDD cb0 sky130_fd_sc_hd__buf_2

XI1 VDD VSS VINP VINN o1p o1n VCM VREFP VREFN nb1 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 k1da k1db k1dab k1dbb cb5 cb4 cb3 cb2 cb1 cb0 int1
XI2 VDD VSS o1p o1n o2p o2n VCM VREFP VREFN nb2 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 cb5 cb4 cb3 cb2 cb1 cb0 int2
XQ VDD VSS VREFP VREFN VCM clk o1p o1n o2p o2n d3 d2 d1 d0 db3 db2 db1 db0
+ k2da k2db k2dab k2dbb dtda dtdb dtdab dtdbb cq3 cq2 cq1 cq0 cqb3 cqb2 cqb1 cqb0
+ s3 r3 s2 r2 s1 r1 s0 r0 quantizer
XRT VDD VSS clk clkh clkd cq3 cq2 cq1 cq0 K1A K1B K2A K2B DTA DTB
+ d3 d2 d1 d0 db3 db2 db1 db0 k1da k1db k1dab k1dbb k2da k2db k2dab k2dbb dtda dtdb dtdab dtdbb retime

* Output drivers of Q3..Q0 (the pins and the logic's input), so the DAC nets see no pin load.
XBQ3 d3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__buf_2
XBQ2 d2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__buf_2
XBQ1 d1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__buf_2
XBQ0 d0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__buf_2

* Estimated wire loads between blocks (routes of 100-300 um at about 0.1 fF/um).
Cw_o1p o1p VSS 25f
Cw_o1n o1n VSS 25f
Cw_o2p o2p VSS 20f
Cw_o2n o2n VSS 20f
Cw_d3 d3 VSS 30f
Cw_d2 d2 VSS 30f
Cw_d1 d1 VSS 30f
Cw_d0 d0 VSS 30f
Cw_db3 db3 VSS 30f
Cw_db2 db2 VSS 30f
Cw_db1 db1 VSS 30f
Cw_db0 db0 VSS 30f
Cw_clk clk VSS 40f
.ends adc_core
