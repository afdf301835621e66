* int1: first active-RC integrator (parent): ota1, input resistors, dac1, two capbank1 arrays, reset switches
.subckt int1 VDD VSS VINP VINN OUTP OUTN VCM VREFP VREFN NB1 PHI1 PHI1B PHI2 PHI2B RST RSTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1A K1B K1AB K1BB C5 C4 C3 C2 C1 C0
* Inverting per side, non-inverting differentially: VINP -> Rin -> sp (OTA INP); the integrating
* capacitor goes from OUTP to sn and from OUTN to sp, so d(OUTP-OUTN)/dt = (VIN_diff - DAC_diff)/(Rin C1).
* Summing nodes sp/sn are internal; a test probes them as v(X.sp), v(X.sn).
*
* Rin = 100 kOhm per side: res_high_po W=2, 4 x L=152.77 (W=2 for matching and 1/f), four pieces with
* their edge capacitance on the inner nodes so that benches see the distributed delay (design/resistors.py)
XRinp_1 VINP rinp_1 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinp_2 rinp_1 rinp_2 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinp_3 rinp_2 rinp_3 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinp_4 rinp_3 sp VSS sky130_fd_pr__res_high_po W=2 L=152.77
Ce_rinp_1 rinp_1 VSS 16.9f
Ce_rinp_2 rinp_2 VSS 16.9f
Ce_rinp_3 rinp_3 VSS 16.9f
XRinn_1 VINN rinn_1 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinn_2 rinn_1 rinn_2 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinn_3 rinn_2 rinn_3 VSS sky130_fd_pr__res_high_po W=2 L=152.77
XRinn_4 rinn_3 sn VSS sky130_fd_pr__res_high_po W=2 L=152.77
Ce_rinn_1 rinn_1 VSS 16.9f
Ce_rinn_2 rinn_2 VSS 16.9f
Ce_rinn_3 rinn_3 VSS 16.9f
XOTA VDD VSS sp sn OUTP OUTN VCM NB1 PHI1 PHI1B PHI2 PHI2B ota1
XDAC VDD VSS VREFP VREFN sp sn D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1A K1B K1AB K1BB dac1
* C1(code) = 12 pF x (0.66 + 0.0115 code) per side: OUTP -> sn, OUTN -> sp
XCBP VDD VSS sn OUTP VCM C5 C4 C3 C2 C1 C0 capbank1
XCBN VDD VSS sp OUTN VCM C5 C4 C3 C2 C1 C0 capbank1
* reset: a TG across each capacitor, closed while RST is high (RSTB low); the OTA then sits in unity
* feedback with its outputs at the summing-node level. lvt W=2 (a regular TG is nearly off at 0.9 V at
* ss_cold): Ron ~1.3 kOhm tt / ~5 kOhm ss_cold, x 16.6 pF < 0.1 us, << the reset time
XRSPn OUTP RST sn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSPp OUTP RSTB sn VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSNn OUTN RST sp VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSNp OUTN RSTB sp VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads: summing nodes (OTA, DAC, array and reset switch meet there) and outputs (run to int2/summer)
Cw_sp sp VSS 20f
Cw_sn sn VSS 20f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
.ends int1
