* dac1: integrator-1 feedback DAC, 4 main reference-rail-inverter elements per side plus the 2 DACk1 elements
.subckt dac1 VDD VSS VREFP VREFN SP SN D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1A K1B K1AB K1BB
* Element: PMOS from VREFP and NMOS from VREFN, gates on one logic input, drains into a res_high_po
* whose other end is the summing node. Input 1 -> VREFN, input 0 -> VREFP. The P-side element of bit i
* is driven by Di, the N-side one by DBi: a bit at 1 pulls SP low (all ones subtract).
* Resistor values (one line each, retune the length only):
*   Ru1 = 400 kOhm: res_high_po W=2 L=2460 (162.6 Ohm per um of length at W=2; sigma 2.06 %/sqrt(4920) = 0.029 %)
*   Rk1 = 196 kOhm: res_high_po W=2 L=1205 (k1 = Ru1 / (2 Rk1) = 1.02: k2 = k1 A / 2 cancels DACk2, design/loop_design.json)
* The PMOS switches' n-well is tied to VREFP, their source: no body effect, and no forward-biased
* source-well diode (tens of mA from VREFP) while VDD ramps up below VREFP.
* Switches carry only microamps; Ron < 0.1 % of the element resistor at ss_cold:
*   main: NMOS W=4 (~290 Ohm at VGS 1.4 V), PMOS W=20 (~315 Ohm at VSG 1.4 V, ss_cold) < 400 Ohm
*   DACk1: NMOS W=10 (~135 Ohm), PMOS W=40 (~160 Ohm) < 196 Ohm
*
* main element 3
XPp3 ep3 D3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp3 ep3 D3 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp3 ep3 SP VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_ep3 ep3 VSS 3f
XPn3 en3 DB3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn3 en3 DB3 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn3 en3 SN VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_en3 en3 VSS 3f
* main element 2
XPp2 ep2 D2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp2 ep2 D2 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp2 ep2 SP VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_ep2 ep2 VSS 3f
XPn2 en2 DB2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn2 en2 DB2 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn2 en2 SN VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_en2 en2 VSS 3f
* main element 1
XPp1 ep1 D1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp1 ep1 D1 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp1 ep1 SP VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_ep1 ep1 VSS 3f
XPn1 en1 DB1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn1 en1 DB1 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn1 en1 SN VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_en1 en1 VSS 3f
* main element 0
XPp0 ep0 D0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNp0 ep0 D0 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRp0 ep0 SP VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_ep0 ep0 VSS 3f
XPn0 en0 DB0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNn0 en0 DB0 VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn0 en0 SN VSS sky130_fd_pr__res_high_po W=2 L=2460
Cw_en0 en0 VSS 3f
* DACk1 elements A and B (three-level: +1 = A1 B1, 0 = A1 B0, -1 = A0 B0)
XPka eka K1A VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNka eka K1A VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRka eka SP VSS sky130_fd_pr__res_high_po W=2 L=1205
Cw_eka eka VSS 3f
XPkan ekan K1AB VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkan ekan K1AB VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkan ekan SN VSS sky130_fd_pr__res_high_po W=2 L=1205
Cw_ekan ekan VSS 3f
XPkb ekb K1B VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkb ekb K1B VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkb ekb SP VSS sky130_fd_pr__res_high_po W=2 L=1205
Cw_ekb ekb VSS 3f
XPkbn ekbn K1BB VREFP VREFP sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNkbn ekbn K1BB VREFN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRkbn ekbn SN VSS sky130_fd_pr__res_high_po W=2 L=1205
Cw_ekbn ekbn VSS 3f
* estimated wire loads of the summing-node runs
Cw_sp SP VSS 10f
Cw_sn SN VSS 10f
.ends dac1
