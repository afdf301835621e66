* int2: second active-RC integrator (parent): R2 from int1's outputs, ota2, dac2, two capbank2 arrays, reset switches
.subckt int2 VDD VSS INP INN OUTP OUTN VCM VREFP VREFN NB2 PHI1 PHI1B PHI2 PHI2B RST RSTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 C5 C4 C3 C2 C1 C0
* INP/INN are int1's outputs. Inverting per side, non-inverting differentially: INP -> R2 -> sp (OTA
* INP); the capacitor goes from OUTP to sn and from OUTN to sp. Summing nodes sp/sn are internal.
*
* R2 = 162.3 kOhm per side: res_high_po W=1, 4 x L=123.76 (c2 = Ts / (0.2108 V x R2 C2nom) = 2.85,
* design/loop_design.json), four pieces with their edge capacitance on the inner nodes (design/resistors.py)
XR2p_1 INP r2p_1 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_2 r2p_1 r2p_2 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_3 r2p_2 r2p_3 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_4 r2p_3 sp VSS sky130_fd_pr__res_high_po W=1 L=123.76
Ce_r2p_1 r2p_1 VSS 13.7f
Ce_r2p_2 r2p_2 VSS 13.7f
Ce_r2p_3 r2p_3 VSS 13.7f
XR2n_1 INN r2n_1 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_2 r2n_1 r2n_2 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_3 r2n_2 r2n_3 VSS sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_4 r2n_3 sn VSS sky130_fd_pr__res_high_po W=1 L=123.76
Ce_r2n_1 r2n_1 VSS 13.7f
Ce_r2n_2 r2n_2 VSS 13.7f
Ce_r2n_3 r2n_3 VSS 13.7f
XOTA VDD VSS sp sn OUTP OUTN VCM NB2 PHI1 PHI1B PHI2 PHI2B ota2
XDAC VDD VSS VREFP VREFN sp sn D3 D2 D1 D0 DB3 DB2 DB1 DB0 dac2
* C2(code) = 4 pF x (0.66 + 0.0115 code) per side: OUTP -> sn, OUTN -> sp
XCBP VDD VSS sn OUTP VCM C5 C4 C3 C2 C1 C0 capbank2
XCBN VDD VSS sp OUTN VCM C5 C4 C3 C2 C1 C0 capbank2
* reset: a TG across each capacitor, closed while RST is high (RSTB low); lvt W=1 (a regular TG is
* nearly off at 0.9 V at ss_cold): Ron ~10 kOhm at ss_cold x 5.5 pF = 55 ns, << the reset time
XRSPn OUTP RST sn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSPp OUTP RSTB sn VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNn OUTN RST sp VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNp OUTN RSTB sp VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads: summing nodes and outputs (run to the summer)
Cw_sp sp VSS 15f
Cw_sn sn VSS 15f
Cw_outp OUTP VSS 25f
Cw_outn OUTN VSS 25f
.ends int2
