* quantizer: summer, threshold ladder and four StrongARM comparators (parent, not a cell)
*
* Q[3:0] is a thermometer code: comparator i outputs Qi = 1 when QP - QN > t_i, with
* t_0 = -6/52, t_1 = -2/52, t_2 = +2/52, t_3 = +6/52 of (VREFP - VREFN) from the summer's
* 23 | 2 | 2 | 2 | 23 ladder: -0.115, -0.038, +0.038, +0.115 V at VREFP - VREFN = 1.0 V, i.e.
* -0.75 a, -0.25 a, +0.25 a, +0.75 a with a = (2/52)/0.25 = 0.1538, the summer's attenuation of the
* quantizer input y (design/loop_design.json sets it so, and int2's 0.2108 V a unit of y with it),
* so Q0 is the lowest. All four sample on the CLK rising edge.
* Ports: VDD VSS, VREFP VREFN VCM (references), CLK (comparator clock, from clkgen),
* O1P O1N O2P O2N (int1 and int2 outputs), D3..D0 DB3..DB0 (ELD drive, from retime),
* K2A K2B K2AB K2BB (DACk2), DTA DTB DTAB DTBB (dither), Q3..Q0, QB3..QB0 (to retime),
* S3 R3 .. S0 R0 (each comparator's SET and RES, to clkgen's completion detector: CLKD).
.subckt quantizer VDD VSS VREFP VREFN VCM CLK O1P O1N O2P O2N D3 D2 D1 D0 DB3 DB2 DB1 DB0
+ K2A K2B K2AB K2BB DTA DTB DTAB DTBB Q3 Q2 Q1 Q0 QB3 QB2 QB1 QB0 S3 R3 S2 R2 S1 R1 S0 R0
XSUM VDD VSS VREFP VREFN VCM O1P O1N O2P O2N QP QN RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K2A K2B K2AB K2BB DTA DTB DTAB DTBB summer
XC0 VDD VSS CLK QP QN RP0 RN0 Q0 QB0 S0 R0 comparator
XC1 VDD VSS CLK QP QN RP1 RN1 Q1 QB1 S1 R1 comparator
XC2 VDD VSS CLK QP QN RP2 RN2 Q2 QB2 S2 R2 comparator
XC3 VDD VSS CLK QP QN RP3 RN3 Q3 QB3 S3 R3 comparator
* Wire loads: the clock spine to four comparators (~200 um) and the Q/QB runs to retime (~100 um)
Cw_clk CLK VSS 20f
Cw_q3 Q3 VSS 10f
Cw_q2 Q2 VSS 10f
Cw_q1 Q1 VSS 10f
Cw_q0 Q0 VSS 10f
Cw_qb3 QB3 VSS 10f
Cw_qb2 QB2 VSS 10f
Cw_qb1 QB1 VSS 10f
Cw_qb0 QB0 VSS 10f
* SET/RES runs to clkgen's completion gates beside the comparators (~50 um), the same on both
* sides of each comparator
Cw_s3 S3 VSS 5f
Cw_r3 R3 VSS 5f
Cw_s2 S2 VSS 5f
Cw_r2 R2 VSS 5f
Cw_s1 S1 VSS 5f
Cw_r1 R1 VSS 5f
Cw_s0 S0 VSS 5f
Cw_r0 R0 VSS 5f
.ends quantizer
