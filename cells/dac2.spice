* dac2: integrator-2 feedback DAC, 4 reference-rail-inverter elements per side
.subckt dac2 VDD VSS VREFP VREFN SP SN D3 D2 D1 D0 DB3 DB2 DB1 DB0
* Element: PMOS from VREFP and NMOS from VREFN, gates on one logic input, drains into a res_high_po
* whose other end is the summing node. Input 1 -> VREFN, input 0 -> VREFP. The P-side element of bit i
* is driven by Di, the N-side one by DBi: a bit at 1 pulls SP low (all ones subtract).
* Resistor value (one line, retune the length only):
*   Ru2 = 1.20 MOhm: res_high_po W=1 L=3680 (325 Ohm/sq; sigma 2.06 %/sqrt(3680) = 0.034 %; a2 = 1.65, design/loop_design.json)
* The PMOS switches' n-well is tied to VREFP, their source: no body effect, and no forward-biased
* source-well diode (tens of mA from VREFP) while VDD ramps up below VREFP.
* Switches: NMOS W=3 (~450 Ohm at ss_cold), PMOS W=12 (~525 Ohm) < 0.1 % of 1.2 MOhm
*
* element 3
XPp3 ep3 D3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp3 ep3 D3 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp3 ep3 SP VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_ep3 ep3 VSS 3f
XPn3 en3 DB3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn3 en3 DB3 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn3 en3 SN VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_en3 en3 VSS 3f
* element 2
XPp2 ep2 D2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp2 ep2 D2 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp2 ep2 SP VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_ep2 ep2 VSS 3f
XPn2 en2 DB2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn2 en2 DB2 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn2 en2 SN VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_en2 en2 VSS 3f
* element 1
XPp1 ep1 D1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp1 ep1 D1 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp1 ep1 SP VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_ep1 ep1 VSS 3f
XPn1 en1 DB1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn1 en1 DB1 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn1 en1 SN VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_en1 en1 VSS 3f
* element 0
XPp0 ep0 D0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNp0 ep0 D0 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp0 ep0 SP VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_ep0 ep0 VSS 3f
XPn0 en0 DB0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNn0 en0 DB0 VREFN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRn0 en0 SN VSS sky130_fd_pr__res_high_po W=1 L=3680
Cw_en0 en0 VSS 3f
* estimated wire loads of the summing-node runs
Cw_sp SP VSS 8f
Cw_sn SN VSS 8f
.ends dac2
