* comparator: StrongARM, signal and reference pairs behind track-and-hold switches, NOR SR latch
* Q = 1 when INP - INN > REFP - REFN, decided on the CLK rising edge; CLK low precharges and the
* inputs track. Dynamic only: no static path in either phase.
* Ports: VDD VSS, CLK (evaluate high), INP INN (signal, CM 0.9 V), REFP REFN (threshold, CM 0.9 V),
* Q QB, SET RES (output inverters: both low in precharge, one high once decided; each carries one
* kit gate input in clkgen's completion detector, the same on both).
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt comparator VDD VSS CLK INP INN REFP REFN Q QB SET RES

* --- Local clocks ---------------------------------------------------------------------------------
* CKE = CLK through four inverters (CKB, C2, C3, CKE: ~0.3 ns later at tt) turns the
* tail on and the precharge off. The input switches track while TRK = NOR(CLK, CKE) is high (NMOS
* halves; TRKB = not TRK drives the PMOS halves): they open with CLK rising, before CKE starts the
* evaluation, and close only after CKE has fallen, so the channel charge that the pairs give back
* when the tail opens returns to the hold capacitors and not into the summer node or the ladder.
* Minimum devices (each node drives < 5 fF) except CKE's inverter, which drives the tail and four
* precharge gates (~8 fF).
XCI1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCI1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCI2N C2  CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCI2P C2  CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCI3N C3  C2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCI3P C3  C2  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCI4N CKE C3  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCI4P CKE C3  VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* TRK = NOR(CLK, CKE); TRKB = not TRK
XTRN1 TRK CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRN2 TRK CKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRP1 NTR CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRP2 TRK CKE NTR VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTBN  TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTBP  TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- Input track-and-hold -------------------------------------------------------------------------
* Kickback isolation: the evaluation kick lands on four identical hold nodes, none on the summer
* node or the ladder; at the threshold (INP = REFP, INN = REFN) both pairs lose the same voltage.
* One transmission gate and one hold capacitor per input, all four alike. Minimum TGs (NMOS and
* PMOS W = 0.42 L = 0.15: the inputs span 0.7-1.1 V, where one device alone is weak at ss_cold);
* their opening charge is the same on INP and REFP at the threshold. Hold capacitors 42 fF MIM
* (4.43 x 4.43 um) plus the gate: the kick divides the held difference by ~1.3, as the summer node
* did, and kT/C is ~0.3 mV rms a node. Tracking through the TG (estimated 10-20 kOhm at ss_cold)
* onto ~0.1 pF: a few ns, far inside the 195 ns low phase. While tracking, each input adds ~45 fF
* to its source (QP/QN: four comparators, ~0.2 pF).
XSIN  GP  TRK INP  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP  GP  TRKB INP  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHI  GP  VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XSNN  GN  TRK INN  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNP  GN  TRKB INN  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHN  GN  VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XSRPN GRP TRK REFP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRPP GRP TRKB REFP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHRP GRP VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XSRNN GRN TRK REFN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRNP GRN TRKB REFN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHRN GRN VSS sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43

* --- Tail, input pairs, latch ---------------------------------------------------------------------
* Tail switch: conducts 4 x ~6 uA at the start of evaluation with < 20 mV drop; W = 2 keeps the
* common source node low so the pairs see the full VGS at ss_cold (1.7 V, -20 C).
XMT   TAIL CKE  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pairs: DX collects INP and REFN, DY collects INN and REFP, so at the threshold each side
* carries one device at CM + t/2 and one at CM - t/2: the threshold does not depend on the pairs'
* non-linearity. W L = 8 um^2 each, sigma VT 1.3 mV per device (kit mismatch model). At the
* +-0.75 a thresholds the pairs run 0.35 V from balance: the device at CM + t/2 carries most of
* the gm (the one at CM - t/2 is near weak inversion, 0.3 of it), and the kick divides the signal
* by ~1.3-1.4, so each high-side device's VT reaches the input with a weight of ~2.2:
* 2 x (2.2 x 1.3)^2 -> 4.1 mV rms from the pairs.
* L = 4 rather than a wider device: half the overlap capacitance (regeneration kickback), and a
* slower integration whose larger gain hides the latch's offset; the decision stays at 4.4-6.6 ns
* at tt, <= 9.7 ns at ss_cold (design/tables/comp_delay.csv).
XM1   DX  GP    TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1R  DX  GRN   TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   DY  GN    TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2R  DY  GRP   TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Regenerative latch. NMOS W L = 2 um^2 (sigma VT 2.8 mV); its VT offset reaches the input with
* a weight of ~0.3: ~1.2 mV rms. The PMOS pair engages late (weight 0.1); W = 2 sets the latch's
* metastable point near 0.9 V, above the output inverters' switching point (sigma VT 7.6 mV,
* 0.8 mV at the input).
XM3   OUTN OUTP DX  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   OUTP OUTN DY  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Precharge ------------------------------------------------------------------------------------
* Precharge switches (CKE low): minimum L; W = 0.5 restores the 20-30 fF nodes in < 1 ns, far
* inside the 195 ns low phase, and adds little capacitance to slow the decision.
XMR1  OUTP CKE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2  OUTN CKE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3  DX   CKE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4  DY   CKE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* TAIL too: at VDD the pairs are off in precharge and draw no charge through the tracking switches
* (a floating TAIL crept up all through the low phase and moved the +-0.75 a thresholds ~2 mV).
XMR5  TAIL CKE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- Output inverters and SR latch ----------------------------------------------------------------
* Each StrongARM output drives one inverter, whose input capacitance does not depend on the latch
* state (a NAND latch there loads OUTP/OUTN by the stored bit: hysteresis). The inverters are
* skewed (NMOS W/L = 13, PMOS 1.7): switching point ~0.6 V, below the latch's metastable point
* (~0.9 V), so the common-mode dip of OUTP/OUTN near threshold does not fire SET and RES together
* and Q does not glitch. SET and RES also leave the cell for clkgen's completion gate (one o22ai
* input, ~2 fF, and ~5 fF of route on each, the same on both): they switch only once the latch
* has decided, so the load cannot reach the offset.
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

* --- Internal wires -------------------------------------------------------------------------------
* Wire loads of the internal nets (short, symmetric routing inside the cell).
Cw_dx   DX   VSS 1f
Cw_dy   DY   VSS 1f
Cw_outp OUTP VSS 2f
Cw_outn OUTN VSS 2f
Cw_tail TAIL VSS 1f
.ends comparator
