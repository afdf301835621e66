* comparator: StrongARM latch with a signal and a reference NMOS pair, buffered NOR SR latch on its outputs
*
* Decides sign((INP - INN) - (REFP - REFN)) on the CLK rising edge: CLK high evaluates, CLK low
* precharges OUTP/OUTN and the drain nodes DX/DY to VDD. DX collects INP and REFN, DY collects
* INN and REFP, so at the threshold each side carries one device at CM + t/2 and one at CM - t/2:
* the threshold is exact whatever the pairs' non-linearity. The first side to discharge pulls its
* output low: INP - INN > REFP - REFN -> OUTN low -> Q = 1. The SR latch holds Q/QB while the
* StrongARM precharges (OUTP/OUTN high, SET/RES low). No static path in either phase: dynamic only.
*
* Ports: VDD VSS, CLK (evaluate high), INP INN (signal pair, CM 0.9 V), REFP REFN (threshold pair,
* CM 0.9 V), Q (1 when INP - INN > REFP - REFN), QB (its complement), SET RES (the output
* inverters: both low in precharge, one high once the latch has decided; clkgen ORs them into its
* completion detector, so each carries one kit gate input of the same size, symmetric).
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt comparator VDD VSS CLK INP INN REFP REFN Q QB SET RES

* Tail switch: conducts 4 x ~6 uA at the start of evaluation with < 20 mV drop; W = 2 keeps the
* common source node low so the pairs see the full VGS at ss_cold (1.7 V, -20 C).
XMT   TAIL CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pairs: W L = 8 um^2 each, sigma VT 1.3 mV per device (kit mismatch model). At the
* +-0.75 a thresholds the pairs run 0.35 V from balance: the device at CM + t/2 carries most of
* the gm (the one at CM - t/2 is near weak inversion, 0.3 of it), and the evaluation kick divides
* the signal by ~1.4 on the summer node, so each high-side device's VT reaches the input with a
* weight of 2.2 (simulated in the quantizer): 2 x (2.2 x 1.3)^2 -> 4.1 mV rms from the pairs.
* L = 4 rather than a wider device: half the overlap capacitance (regeneration kickback onto the
* 57 kOhm summer node), and a slower integration whose larger gain hides the latch's offset; the
* decision stays at 4.4-6.6 ns at tt, <= 9.7 ns at ss_cold (design/tables/comp_delay.csv).
XM1   DX  INP   TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1R  DX  REFN  TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   DY  INN   TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2R  DY  REFP  TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Regenerative latch. NMOS W L = 2 um^2 (sigma VT 2.8 mV); its VT offset reaches the input with
* a weight of ~0.3 (simulated): ~1.2 mV rms. At W=1 L=0.3 (sigma 10.6 mV) it was half of the
* offset (design note). The PMOS pair engages late (weight 0.1, simulated); W = 2 sets the latch's
* metastable point near 0.9 V, above the output inverters' switching point (sigma VT 7.6 mV,
* 0.8 mV at the input).
XM3   OUTN OUTP DX  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   OUTP OUTN DY  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge switches (CLK low): minimum L; W = 0.5 restores the 20-30 fF nodes in < 1 ns, far
* inside the 195 ns low phase, and adds little capacitance to slow the decision.
XMR1  OUTP CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2  OUTN CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3  DX   CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4  DY   CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output buffers then NOR SR latch. Each StrongARM output drives one inverter, whose input
* capacitance does not depend on the latch state: a NAND latch on OUTP/OUTN directly loads them by
* an amount that depends on the stored bit, which gave +-9 mV of hysteresis (design note). The
* inverters are skewed (NMOS W/L = 13, PMOS 1.7): switching point ~0.6 V, below the latch's
* metastable point (~0.9 V), so the common-mode dip of OUTP/OUTN near threshold does not fire
* SET and RES together and Q does not glitch (it did with a 0.85 V inverter: design note).
* SET and RES also leave the cell for clkgen's completion gate (one o22ai input, ~2 fF, and ~5 fF
* of route on each, the same on both): they switch only once the latch has decided, so the load
* cannot reach the offset (comp_offset at tt, nominal devices: -3.927 mV before, -3.921 mV after).
XIN1 SET OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1 SET OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 RES OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2 RES OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR SR latch: SET high (OUTN low) -> Q = 1; RES high (OUTP low) -> Q = 0; both low (precharge)
* holds. W = 0.84 NMOS, 2 x 1.68 stacked PMOS: drives the Q/QB wires and one flop input (~15 fF)
* in < 1 ns at ss_cold.
* Q = NOR(RES, QB)
XMN1 Q   RES VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 Q   RES NQ1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMP2 NQ1 QB  VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* QB = NOR(SET, Q)
XMN3 QB  SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4 QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 QB  SET NQ2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMP4 NQ2 Q   VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Wire loads of the internal nets (short, symmetric routing inside the cell).
Cw_dx   DX   VSS 1f
Cw_dy   DY   VSS 1f
Cw_outp OUTP VSS 2f
Cw_outn OUTN VSS 2f
Cw_tail TAIL VSS 1f
.ends comparator
