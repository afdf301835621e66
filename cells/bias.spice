* bias: IBIAS diode and the NMOS mirror lines NB1 (ota1) and NB2 (ota2); no self-biased loop
.subckt bias VDD VSS IBIAS NB1 NB2
* IBIAS: the bench sources 10 uA into this pin; it flows to VSS through the diode MN0.
* NB1, NB2: gates of NMOS diodes at 5 uA each (unit nfet W=4 L=2, 1.25 uA/um, gm/ID ~12);
* the OTAs' tails and sinks are integer multiples of that unit. Each OTA has its own line, so the
* CMFB switching of one does not kick the other. Current from VDD: 3 x 5 uA = 15 uA (budget 25 uA).
*
* input diode, 10 uA: 2 units; L=2 for matching and output resistance
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5 uA into the PMOS diode (1 unit)
XMN1 pd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode and mirrors, 5 uA each; W=10 L=2 (0.5 uA/um) keeps VSG ~1.1 V so MN1 stays saturated at 1.7 V
XMP0 pd pd VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1 NB1 pd VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 NB2 pd VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output diodes: one NB unit each
XMN2 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 NB2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling of the lines against CMFB switch kicks: 1 pF MIM each (NB diode 1/gm ~17 kOhm -> 10 MHz)
XCd1 NB1 VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCd2 NB2 VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
* estimated wire loads (lines run to the OTAs)
Cw_pd pd VSS 5f
Cw_nb1 NB1 VSS 20f
Cw_nb2 NB2 VSS 20f
.ends bias
