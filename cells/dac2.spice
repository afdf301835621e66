* dac2: integrator-2 feedback DAC, 4 reference-rail-inverter elements per side
.subckt dac2 VDD VSS VREFP VREFN SP SN D3 D2 D1 D0 DB3 DB2 DB1 DB0
* Element: PMOS from VREFP and NMOS from VREFN, gates on one logic input, drains into a res_high_po
* whose other end is the summing node. Input 1 -> VREFN, input 0 -> VREFP. The P-side element of bit i
* is driven by Di, the N-side one by DBi: a bit at 1 pulls SP low (all ones subtract).
* Resistor value (one line, retune the length only):
*   Ru2 = 1.035 MOhm: res_high_po W=0.35, 4 x L=259.00 (a2 = 1.791, design/loop_design.json; sigma 2.06 %/sqrt(363) = 0.11 %,
*   shaped by int1). W=0.35, the kit's least: at W=1 its distributed RC delayed DAC2 by 0.16 us (0.41 Ts); here 26 ns.
* Four kit pieces in series with their edge capacitance (2 x 55.27 aF/um) on the inner nodes, so
* that benches see the distributed delay (design/resistors.py, design review RV-4).
* The PMOS switches' n-well is tied to VREFP, their source: no body effect, and no forward-biased
* source-well diode (tens of mA from VREFP) while VDD ramps up below VREFP.
* Switches: NMOS W=3 (~450 Ohm at ss_cold), PMOS W=12 (~525 Ohm) < 0.1 % of 1.03 MOhm
*
* element 3
XPp3 ep3 D3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp3 ep3 D3 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp3_1 ep3 rp3_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp3_2 rp3_1 rp3_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp3_3 rp3_2 rp3_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp3_4 rp3_3 SP VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rp3_1 rp3_1 VSS 28.6f
Ce_rp3_2 rp3_2 VSS 28.6f
Ce_rp3_3 rp3_3 VSS 28.6f
Cw_ep3 ep3 VSS 3f
XPn3 en3 DB3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn3 en3 DB3 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn3_1 en3 rn3_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn3_2 rn3_1 rn3_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn3_3 rn3_2 rn3_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn3_4 rn3_3 SN VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rn3_1 rn3_1 VSS 28.6f
Ce_rn3_2 rn3_2 VSS 28.6f
Ce_rn3_3 rn3_3 VSS 28.6f
Cw_en3 en3 VSS 3f
* element 2
XPp2 ep2 D2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp2 ep2 D2 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp2_1 ep2 rp2_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp2_2 rp2_1 rp2_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp2_3 rp2_2 rp2_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp2_4 rp2_3 SP VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rp2_1 rp2_1 VSS 28.6f
Ce_rp2_2 rp2_2 VSS 28.6f
Ce_rp2_3 rp2_3 VSS 28.6f
Cw_ep2 ep2 VSS 3f
XPn2 en2 DB2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn2 en2 DB2 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn2_1 en2 rn2_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn2_2 rn2_1 rn2_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn2_3 rn2_2 rn2_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn2_4 rn2_3 SN VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rn2_1 rn2_1 VSS 28.6f
Ce_rn2_2 rn2_2 VSS 28.6f
Ce_rn2_3 rn2_3 VSS 28.6f
Cw_en2 en2 VSS 3f
* element 1
XPp1 ep1 D1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp1 ep1 D1 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp1_1 ep1 rp1_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp1_2 rp1_1 rp1_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp1_3 rp1_2 rp1_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp1_4 rp1_3 SP VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rp1_1 rp1_1 VSS 28.6f
Ce_rp1_2 rp1_2 VSS 28.6f
Ce_rp1_3 rp1_3 VSS 28.6f
Cw_ep1 ep1 VSS 3f
XPn1 en1 DB1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn1 en1 DB1 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn1_1 en1 rn1_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn1_2 rn1_1 rn1_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn1_3 rn1_2 rn1_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn1_4 rn1_3 SN VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rn1_1 rn1_1 VSS 28.6f
Ce_rn1_2 rn1_2 VSS 28.6f
Ce_rn1_3 rn1_3 VSS 28.6f
Cw_en1 en1 VSS 3f
* element 0
XPp0 ep0 D0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp0 ep0 D0 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp0_1 ep0 rp0_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp0_2 rp0_1 rp0_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp0_3 rp0_2 rp0_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRp0_4 rp0_3 SP VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rp0_1 rp0_1 VSS 28.6f
Ce_rp0_2 rp0_2 VSS 28.6f
Ce_rp0_3 rp0_3 VSS 28.6f
Cw_ep0 ep0 VSS 3f
XPn0 en0 DB0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn0 en0 DB0 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn0_1 en0 rn0_1 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn0_2 rn0_1 rn0_2 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn0_3 rn0_2 rn0_3 VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
XRn0_4 rn0_3 SN VSS sky130_fd_pr__res_high_po W=0.35 L=259.00
Ce_rn0_1 rn0_1 VSS 28.6f
Ce_rn0_2 rn0_2 VSS 28.6f
Ce_rn0_3 rn0_3 VSS 28.6f
Cw_en0 en0 VSS 3f
* estimated wire loads of the summing-node runs
Cw_sp SP VSS 8f
Cw_sn SN VSS 8f
.ends dac2
