* dac1: integrator-1 feedback DAC, 4 main reference-rail-inverter elements per side plus the 2 DACk1 elements
.subckt dac1 VDD VSS VREFP VREFN SP SN D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1A K1B K1AB K1BB
* Element: PMOS from VREFP and NMOS from VREFN, gates on one logic input, drains into a res_high_po
* whose other end is the summing node. Input 1 -> VREFN, input 0 -> VREFP. The P-side element of bit i
* is driven by Di, the N-side one by DBi: a bit at 1 pulls SP low (all ones subtract).
* Resistor values (design/loop_design.json, "resistors"; tests/test_cells_design.py holds them to it):
*   Ru1 = 400 kOhm: res_high_po W=2, 4 x L=614.78 (W=2 for matching: sigma 2.06 %/sqrt(4918) = 0.029 %)
*   Rk1 = 185.8 kOhm: res_high_po W=2, 4 x L=284.93 (k1 = Ru1 / (2 Rk1) = 1.076: k2 = k1 A / 2 cancels DACk2)
* Each resistor is four kit pieces in series with its edge capacitance (2 x 55.27 aF/um, which the
* kit's model leaves out) on the three inner nodes: the kit's model lumps the body's capacitance at
* its two ends, where it delays nothing; the ladder shows the distributed RC's delay (R C / 6 of the
* line, 53 ns for Ru1, 11 ns for Rk1 at tt; design/resistors.py, design review RV-4).
* The PMOS switches' n-well is tied to VREFP, their source: no body effect, and no forward-biased
* source-well diode (tens of mA from VREFP) while VDD ramps up below VREFP.
* Switches carry only microamps; Ron < 0.1 % of the element resistor at ss_cold:
*   main: NMOS W=4 (~290 Ohm at VGS 1.4 V), PMOS W=20 (~315 Ohm at VSG 1.4 V, ss_cold) < 400 Ohm
*   DACk1: NMOS W=10 (~135 Ohm), PMOS W=40 (~160 Ohm) < 196 Ohm
*
* main element 3
XPp3 ep3 D3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp3 ep3 D3 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp3_1 ep3 rp3_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp3_2 rp3_1 rp3_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp3_3 rp3_2 rp3_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp3_4 rp3_3 SP VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rp3_1 rp3_1 VSS 68.0f
Ce_rp3_2 rp3_2 VSS 68.0f
Ce_rp3_3 rp3_3 VSS 68.0f
Cw_ep3 ep3 VSS 3f
XPn3 en3 DB3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn3 en3 DB3 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn3_1 en3 rn3_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn3_2 rn3_1 rn3_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn3_3 rn3_2 rn3_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn3_4 rn3_3 SN VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rn3_1 rn3_1 VSS 68.0f
Ce_rn3_2 rn3_2 VSS 68.0f
Ce_rn3_3 rn3_3 VSS 68.0f
Cw_en3 en3 VSS 3f
* main element 2
XPp2 ep2 D2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp2 ep2 D2 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp2_1 ep2 rp2_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp2_2 rp2_1 rp2_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp2_3 rp2_2 rp2_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp2_4 rp2_3 SP VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rp2_1 rp2_1 VSS 68.0f
Ce_rp2_2 rp2_2 VSS 68.0f
Ce_rp2_3 rp2_3 VSS 68.0f
Cw_ep2 ep2 VSS 3f
XPn2 en2 DB2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn2 en2 DB2 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn2_1 en2 rn2_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn2_2 rn2_1 rn2_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn2_3 rn2_2 rn2_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn2_4 rn2_3 SN VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rn2_1 rn2_1 VSS 68.0f
Ce_rn2_2 rn2_2 VSS 68.0f
Ce_rn2_3 rn2_3 VSS 68.0f
Cw_en2 en2 VSS 3f
* main element 1
XPp1 ep1 D1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp1 ep1 D1 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp1_1 ep1 rp1_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp1_2 rp1_1 rp1_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp1_3 rp1_2 rp1_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp1_4 rp1_3 SP VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rp1_1 rp1_1 VSS 68.0f
Ce_rp1_2 rp1_2 VSS 68.0f
Ce_rp1_3 rp1_3 VSS 68.0f
Cw_ep1 ep1 VSS 3f
XPn1 en1 DB1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn1 en1 DB1 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn1_1 en1 rn1_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn1_2 rn1_1 rn1_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn1_3 rn1_2 rn1_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn1_4 rn1_3 SN VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rn1_1 rn1_1 VSS 68.0f
Ce_rn1_2 rn1_2 VSS 68.0f
Ce_rn1_3 rn1_3 VSS 68.0f
Cw_en1 en1 VSS 3f
* main element 0
XPp0 ep0 D0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp0 ep0 D0 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp0_1 ep0 rp0_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp0_2 rp0_1 rp0_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp0_3 rp0_2 rp0_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRp0_4 rp0_3 SP VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rp0_1 rp0_1 VSS 68.0f
Ce_rp0_2 rp0_2 VSS 68.0f
Ce_rp0_3 rp0_3 VSS 68.0f
Cw_ep0 ep0 VSS 3f
XPn0 en0 DB0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn0 en0 DB0 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn0_1 en0 rn0_1 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn0_2 rn0_1 rn0_2 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn0_3 rn0_2 rn0_3 VSS sky130_fd_pr__res_high_po W=2 L=614.78
XRn0_4 rn0_3 SN VSS sky130_fd_pr__res_high_po W=2 L=614.78
Ce_rn0_1 rn0_1 VSS 68.0f
Ce_rn0_2 rn0_2 VSS 68.0f
Ce_rn0_3 rn0_3 VSS 68.0f
Cw_en0 en0 VSS 3f
* DACk1 elements A and B (three-level: +1 = A1 B1, 0 = A1 B0, -1 = A0 B0)
XPka eka K1A VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNka eka K1A VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRka_1 eka rka_1 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRka_2 rka_1 rka_2 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRka_3 rka_2 rka_3 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRka_4 rka_3 SP VSS sky130_fd_pr__res_high_po W=2 L=284.93
Ce_rka_1 rka_1 VSS 31.5f
Ce_rka_2 rka_2 VSS 31.5f
Ce_rka_3 rka_3 VSS 31.5f
Cw_eka eka VSS 3f
XPkan ekan K1AB VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkan ekan K1AB VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkan_1 ekan rkan_1 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkan_2 rkan_1 rkan_2 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkan_3 rkan_2 rkan_3 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkan_4 rkan_3 SN VSS sky130_fd_pr__res_high_po W=2 L=284.93
Ce_rkan_1 rkan_1 VSS 31.5f
Ce_rkan_2 rkan_2 VSS 31.5f
Ce_rkan_3 rkan_3 VSS 31.5f
Cw_ekan ekan VSS 3f
XPkb ekb K1B VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkb ekb K1B VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkb_1 ekb rkb_1 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkb_2 rkb_1 rkb_2 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkb_3 rkb_2 rkb_3 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkb_4 rkb_3 SP VSS sky130_fd_pr__res_high_po W=2 L=284.93
Ce_rkb_1 rkb_1 VSS 31.5f
Ce_rkb_2 rkb_2 VSS 31.5f
Ce_rkb_3 rkb_3 VSS 31.5f
Cw_ekb ekb VSS 3f
XPkbn ekbn K1BB VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkbn ekbn K1BB VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkbn_1 ekbn rkbn_1 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkbn_2 rkbn_1 rkbn_2 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkbn_3 rkbn_2 rkbn_3 VSS sky130_fd_pr__res_high_po W=2 L=284.93
XRkbn_4 rkbn_3 SN VSS sky130_fd_pr__res_high_po W=2 L=284.93
Ce_rkbn_1 rkbn_1 VSS 31.5f
Ce_rkbn_2 rkbn_2 VSS 31.5f
Ce_rkbn_3 rkbn_3 VSS 31.5f
Cw_ekbn ekbn VSS 3f
* estimated wire loads of the summing-node runs
Cw_sp SP VSS 10f
Cw_sn SN VSS 10f
.ends dac1
