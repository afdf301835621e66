* summer: passive resistive summer into the quantizer nodes QP/QN, ELD/DACk2/dither elements, threshold ladder
*
* Per side, the quantizer node sums (conductance-weighted) int2's output through Rs2, int1's output
* through Rs1 (the d2 path), four ELD elements Rs3 (D/DB), two DACk2 elements Rsk (K2x) and two
* dither elements Rsd (DTx). Each element is a reference-rail inverter (PMOS from VREFP, NMOS from
* VREFN, gates on one logic input; 1 -> VREFN, 0 -> VREFP) into its resistor. The P-side element
* takes the true bit, the N-side one the complement: a bit at 1 pulls QP low.
*   Values from the loop design (design/loop_design.json): int2's output is 0.2108 V differential per
*   unit of the quantizer's input y, and the summer attenuates y by a = 2/52 / 0.25 = 0.1538, so the
*   thresholds are +-0.25 a and +-0.75 a: +-0.0385 V and +-0.1154 V differential, the ladder's taps.
*   Sum of conductances per side: 1/50k + 1/1.186M + 4/1.177M + 2/0.949M + 2/1.898M = 27.4 uS
*   -> Rth = 36.5 kOhm, G(Rs2)/sum(G) = 0.730.
* Threshold ladder VREFP -> VREFN of 52 equal 10 kOhm units (1.9 uA from the references):
*   23 | 2 | 2 | 2 | 23 units, taps LT3 > LT2 > LT1 > LT0. Differential thresholds (REFP - REFN):
*   comparator 3: LT3 - LT0 = +6/52 (VREFP - VREFN) = +0.115 V = +0.75 a (a = 0.1538, the design's)
*   comparator 2: LT2 - LT1 = +2/52 = +0.038 V = +0.25 a
*   comparator 1: LT1 - LT2 = -2/52 = -0.038 V = -0.25 a
*   comparator 0: LT0 - LT3 = -6/52 = -0.115 V = -0.75 a
* Each comparator reference input gets its own RC (10 kOhm + 42 fF MIM): it keeps the four
* comparators' reference inputs apart and takes the charge that a comparator's hold capacitor
* (42 fF) exchanges with it when its input switch closes, so the ladder taps stay quiet. The
* evaluation kick itself no longer reaches QP/QN or these nodes: each comparator holds its four
* inputs on identical capacitors behind switches that open before it evaluates (comparator cell;
* design review, RV-13). Before the switches the 42 fF was sized to a quarter of the QP node so
* that the kick scaled signal and reference alike; that balance held only near tt (thresholds
* 1-3 % small at tt, ss_cold and ff_hot in comp_decisions).
*
* Ports: VDD VSS, VREFP VREFN (references), VCM (not used inside; kept for the fixed interface),
* O1P O1N (int1 outputs), O2P O2N (int2 outputs), QP QN (quantizer inputs), RPi/RNi (reference
* pair of comparator i), D3..D0/DB3..DB0 (ELD, from retime), K2A K2B K2AB K2BB (DACk2),
* DTA DTB DTAB DTBB (dither).
*
* Resistor values (design/loop_design.json, "resistors"; tests/test_cells_design.py holds them to it).
* All summer resistors res_high_po W = 0.35 so that their ratios track and their distributed RC is
* least; each but Rs2 is four kit pieces in series with its edge capacitance (2 x 55.27 aF/um, which
* the kit's model leaves out) on the inner nodes, so that benches see its delay (R C / 6 of the
* line: 34 ns for Rs1 and Rs3 at tt; design/resistors.py, design review RV-4):
*   Rs2 = 50 kOhm    : W=0.35 L=49.29        (int2: y unit = 0.2108 V; 0.730 of Gtot)
*   Rs1 = 1.186 MOhm : W=0.35, 4 x L=297.05  (d2 = 0.2)
*   Rs3 = 1.177 MOhm : W=0.35, 4 x L=294.87  (a3 = 0.806 over four elements)
*   Rsk = 0.949 MOhm : W=0.35, 4 x L=237.44  (k2 = 0.5, one quantizer LSB, over two elements)
*   Rsd = 1.898 MOhm : W=0.35, 4 x L=475.86  (dither 0.25, half an LSB, over two elements)
*   Ru (ladder unit and reference filter) = 10 kOhm : W=1 L=29.62 (sigma 0.38 % per unit)
* Element switches: NMOS W=1.5 (~0.9 kOhm at ss_cold), PMOS W=6 (~1 kOhm): < 0.1 % of 0.95 MOhm;
* they carry < 1 uA, so minimum L. The PMOS switches sit in an n-well tied to VREFP (their source):
* no body effect, and no forward-biased source-well diode while VDD ramps up below VREFP.
.subckt summer VDD VSS VREFP VREFN VCM O1P O1N O2P O2N QP QN RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K2A K2B K2AB K2BB DTA DTB DTAB DTBB

* ---- loop-filter paths -------------------------------------------------------------------------
XRs2p O2P QP VSS sky130_fd_pr__res_high_po W=0.35 L=49.29
XRs2n O2N QN VSS sky130_fd_pr__res_high_po W=0.35 L=49.29
XRs1p_1 O1P rs1p_1 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1p_2 rs1p_1 rs1p_2 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1p_3 rs1p_2 rs1p_3 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1p_4 rs1p_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
Ce_rs1p_1 rs1p_1 VSS 32.8f
Ce_rs1p_2 rs1p_2 VSS 32.8f
Ce_rs1p_3 rs1p_3 VSS 32.8f
XRs1n_1 O1N rs1n_1 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1n_2 rs1n_1 rs1n_2 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1n_3 rs1n_2 rs1n_3 VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
XRs1n_4 rs1n_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=297.05
Ce_rs1n_1 rs1n_1 VSS 32.8f
Ce_rs1n_2 rs1n_2 VSS 32.8f
Ce_rs1n_3 rs1n_3 VSS 32.8f

* ---- ELD elements (D3..D0 on the P side, DB3..DB0 on the N side) ---------------------------------
XPe3p ee3p D3  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe3p ee3p D3  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe3p_1 ee3p re3p_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3p_2 re3p_1 re3p_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3p_3 re3p_2 re3p_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3p_4 re3p_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re3p_1 re3p_1 VSS 32.6f
Ce_re3p_2 re3p_2 VSS 32.6f
Ce_re3p_3 re3p_3 VSS 32.6f
XPe3n ee3n DB3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe3n ee3n DB3 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe3n_1 ee3n re3n_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3n_2 re3n_1 re3n_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3n_3 re3n_2 re3n_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe3n_4 re3n_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re3n_1 re3n_1 VSS 32.6f
Ce_re3n_2 re3n_2 VSS 32.6f
Ce_re3n_3 re3n_3 VSS 32.6f
XPe2p ee2p D2  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe2p ee2p D2  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe2p_1 ee2p re2p_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2p_2 re2p_1 re2p_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2p_3 re2p_2 re2p_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2p_4 re2p_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re2p_1 re2p_1 VSS 32.6f
Ce_re2p_2 re2p_2 VSS 32.6f
Ce_re2p_3 re2p_3 VSS 32.6f
XPe2n ee2n DB2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe2n ee2n DB2 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe2n_1 ee2n re2n_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2n_2 re2n_1 re2n_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2n_3 re2n_2 re2n_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe2n_4 re2n_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re2n_1 re2n_1 VSS 32.6f
Ce_re2n_2 re2n_2 VSS 32.6f
Ce_re2n_3 re2n_3 VSS 32.6f
XPe1p ee1p D1  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe1p ee1p D1  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe1p_1 ee1p re1p_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1p_2 re1p_1 re1p_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1p_3 re1p_2 re1p_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1p_4 re1p_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re1p_1 re1p_1 VSS 32.6f
Ce_re1p_2 re1p_2 VSS 32.6f
Ce_re1p_3 re1p_3 VSS 32.6f
XPe1n ee1n DB1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe1n ee1n DB1 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe1n_1 ee1n re1n_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1n_2 re1n_1 re1n_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1n_3 re1n_2 re1n_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe1n_4 re1n_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re1n_1 re1n_1 VSS 32.6f
Ce_re1n_2 re1n_2 VSS 32.6f
Ce_re1n_3 re1n_3 VSS 32.6f
XPe0p ee0p D0  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe0p ee0p D0  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe0p_1 ee0p re0p_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0p_2 re0p_1 re0p_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0p_3 re0p_2 re0p_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0p_4 re0p_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re0p_1 re0p_1 VSS 32.6f
Ce_re0p_2 re0p_2 VSS 32.6f
Ce_re0p_3 re0p_3 VSS 32.6f
XPe0n ee0n DB0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNe0n ee0n DB0 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRe0n_1 ee0n re0n_1 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0n_2 re0n_1 re0n_2 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0n_3 re0n_2 re0n_3 VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
XRe0n_4 re0n_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=294.87
Ce_re0n_1 re0n_1 VSS 32.6f
Ce_re0n_2 re0n_2 VSS 32.6f
Ce_re0n_3 re0n_3 VSS 32.6f

* ---- DACk2 elements (K2A, K2B on the P side; K2AB, K2BB on the N side) -----------------------------
XPkap eka_p K2A  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNkap eka_p K2A  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRkap_1 eka_p rkap_1 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkap_2 rkap_1 rkap_2 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkap_3 rkap_2 rkap_3 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkap_4 rkap_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
Ce_rkap_1 rkap_1 VSS 26.2f
Ce_rkap_2 rkap_2 VSS 26.2f
Ce_rkap_3 rkap_3 VSS 26.2f
XPkbp ekb_p K2B  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNkbp ekb_p K2B  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRkbp_1 ekb_p rkbp_1 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbp_2 rkbp_1 rkbp_2 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbp_3 rkbp_2 rkbp_3 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbp_4 rkbp_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
Ce_rkbp_1 rkbp_1 VSS 26.2f
Ce_rkbp_2 rkbp_2 VSS 26.2f
Ce_rkbp_3 rkbp_3 VSS 26.2f
XPkan eka_n K2AB VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNkan eka_n K2AB VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRkan_1 eka_n rkan_1 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkan_2 rkan_1 rkan_2 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkan_3 rkan_2 rkan_3 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkan_4 rkan_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
Ce_rkan_1 rkan_1 VSS 26.2f
Ce_rkan_2 rkan_2 VSS 26.2f
Ce_rkan_3 rkan_3 VSS 26.2f
XPkbn ekb_n K2BB VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNkbn ekb_n K2BB VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRkbn_1 ekb_n rkbn_1 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbn_2 rkbn_1 rkbn_2 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbn_3 rkbn_2 rkbn_3 VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
XRkbn_4 rkbn_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=237.44
Ce_rkbn_1 rkbn_1 VSS 26.2f
Ce_rkbn_2 rkbn_2 VSS 26.2f
Ce_rkbn_3 rkbn_3 VSS 26.2f

* ---- dither elements (DTA, DTB on the P side; DTAB, DTBB on the N side) ----------------------------
XPdap eda_p DTA  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdap eda_p DTA  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRdap_1 eda_p rdap_1 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdap_2 rdap_1 rdap_2 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdap_3 rdap_2 rdap_3 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdap_4 rdap_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
Ce_rdap_1 rdap_1 VSS 52.6f
Ce_rdap_2 rdap_2 VSS 52.6f
Ce_rdap_3 rdap_3 VSS 52.6f
XPdbp edb_p DTB  VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdbp edb_p DTB  VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRdbp_1 edb_p rdbp_1 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbp_2 rdbp_1 rdbp_2 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbp_3 rdbp_2 rdbp_3 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbp_4 rdbp_3 QP VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
Ce_rdbp_1 rdbp_1 VSS 52.6f
Ce_rdbp_2 rdbp_2 VSS 52.6f
Ce_rdbp_3 rdbp_3 VSS 52.6f
XPdan eda_n DTAB VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdan eda_n DTAB VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRdan_1 eda_n rdan_1 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdan_2 rdan_1 rdan_2 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdan_3 rdan_2 rdan_3 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdan_4 rdan_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
Ce_rdan_1 rdan_1 VSS 52.6f
Ce_rdan_2 rdan_2 VSS 52.6f
Ce_rdan_3 rdan_3 VSS 52.6f
XPdbn edb_n DTBB VREFP VREFP sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNdbn edb_n DTBB VREFN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRdbn_1 edb_n rdbn_1 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbn_2 rdbn_1 rdbn_2 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbn_3 rdbn_2 rdbn_3 VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
XRdbn_4 rdbn_3 QN VSS sky130_fd_pr__res_high_po W=0.35 L=475.86
Ce_rdbn_1 rdbn_1 VSS 52.6f
Ce_rdbn_2 rdbn_2 VSS 52.6f
Ce_rdbn_3 rdbn_3 VSS 52.6f

* ---- threshold ladder: VREFP -23- LT3 -2- LT2 -2- LT1 -2- LT0 -23- VREFN (10 kOhm units) ------------
XRl01 VREFP la01  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl02 la01  la02  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl03 la02  la03  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl04 la03  la04  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl05 la04  la05  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl06 la05  la06  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl07 la06  la07  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl08 la07  la08  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl09 la08  la09  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl10 la09  la10  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl11 la10  la11  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl12 la11  la12  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl13 la12  la13  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl14 la13  la14  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl15 la14  la15  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl16 la15  la16  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl17 la16  la17  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl18 la17  la18  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl19 la18  la19  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl20 la19  la20  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl21 la20  la21  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl22 la21  la22  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl23 la22  LT3   VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl24 LT3   lb01  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl25 lb01  LT2   VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl26 LT2   lc01  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl27 lc01  LT1   VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl28 LT1   ld01  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl29 ld01  LT0   VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl30 LT0   le01  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl31 le01  le02  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl32 le02  le03  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl33 le03  le04  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl34 le04  le05  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl35 le05  le06  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl36 le06  le07  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl37 le07  le08  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl38 le08  le09  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl39 le09  le10  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl40 le10  le11  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl41 le11  le12  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl42 le12  le13  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl43 le13  le14  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl44 le14  le15  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl45 le15  le16  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl46 le16  le17  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl47 le17  le18  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl48 le18  le19  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl49 le19  le20  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl50 le20  le21  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl51 le21  le22  VSS sky130_fd_pr__res_high_po W=1 L=29.62
XRl52 le22  VREFN VSS sky130_fd_pr__res_high_po W=1 L=29.62

* ---- per-comparator reference filters (10 kOhm + 42 fF MIM, 4.43 x 4.43 um) ---------------------------
XRfp3 LT3 RP3 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfp3 RP3 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfn3 LT0 RN3 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfn3 RN3 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfp2 LT2 RP2 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfp2 RP2 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfn2 LT1 RN2 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfn2 RN2 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfp1 LT1 RP1 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfp1 RP1 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfn1 LT2 RN1 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfn1 RN1 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfp0 LT0 RP0 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfp0 RP0 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XRfn0 LT3 RN0 VSS sky130_fd_pr__res_high_po W=1 L=29.62
XCfn0 RN0 VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43

* ---- estimated wire loads --------------------------------------------------------------------
* QP/QN: ~150 um runs to four comparators (plus the resistor heads)
Cw_qp QP VSS 15f
Cw_qn QN VSS 15f
* ladder taps and reference lines (short, inside the ladder block)
Cw_lt3 LT3 VSS 3f
Cw_lt2 LT2 VSS 3f
Cw_lt1 LT1 VSS 3f
Cw_lt0 LT0 VSS 3f
* element outputs (switch to resistor head)
Cw_ee3p ee3p VSS 2f
Cw_ee3n ee3n VSS 2f
Cw_ee2p ee2p VSS 2f
Cw_ee2n ee2n VSS 2f
Cw_ee1p ee1p VSS 2f
Cw_ee1n ee1n VSS 2f
Cw_ee0p ee0p VSS 2f
Cw_ee0n ee0n VSS 2f
.ends summer
