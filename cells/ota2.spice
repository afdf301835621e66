* ota2: two-stage fully differential Miller OTA of integrator 2 (NMOS lvt input, SC CMFB on the stage-2 sinks)
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM NBIAS PHI1 PHI1B PHI2 PHI2B
* OUTP - OUTN = A (INP - INN). Budget 70 uA: tail 10 uA + stage 2 2 x 25 uA; the SC CMFB takes no DC.
* Same topology as ota1, scaled: its noise is divided by int1's in-band gain, so the input pair is
* smaller and runs at half the current. NBIAS: gate of the bias cell's NB2 diode (nfet W=4 L=2 at 5 uA); every NMOS source here is a
* multiple of that unit, so the tail and the sinks track it over corners.
*
* --- stage 1 -----------------------------------------------------------------------------------
* tail: 2 units = 10 uA; L=2 for output resistance (CMRR); gm/ID ~12, VDS,sat ~0.12 V, so the
* tail node may sit at 0.2 V at ss_cold
XM0 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: lvt for headroom (tail >= 0.2 V at ss_cold with input CM 0.9 V); weak inversion at
* 5 uA (gm/ID ~20, gm ~0.1 mS); W*L = 40 um^2: its 1/f noise is divided by int1's in-band gain
XM1 x1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 x2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* PMOS loads, 5 uA each: lvt, same current density as ota1's (0.17 uA/um, gm/ID ~13, VSG ~0.57 V,
* ~0.73 V at ss_cold), L=2 for ro; the density sets the stage-2 device's gm/ID (same VSG)
XM3 x1 cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM4 x2 cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* stage-1 local CM loop: resistive sense of x1/x2 onto the load gates (a diode for CM, open for DM).
* 2 MOhm each (W=0.35 L=2150; ~2x ro1||ro3, so stage-1 gain loses ~2 dB); the bypass caps make the
* sense a capacitive divider above ~0.4 MHz so the two-pole CM loop (R*Cgate, x-node) cannot ring
XRcm1 x1 cm1 VSS sky130_fd_pr__res_high_po W=0.35 L=2150
XRcm2 x2 cm1 VSS sky130_fd_pr__res_high_po W=0.35 L=2150
XCcm1 x1 cm1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCcm2 x2 cm1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
*
* --- stage 2 -----------------------------------------------------------------------------------
* PMOS common source, gate on the stage-1 output: same type and VSG as the loads. W/L ratio
* (60/1)/(30/2) = 4, and an L=1 device carries 1.24x its geometric share next to the L=2 loads
* (simulated), so 4 x 1.24 x 5 uA = 25 uA, tracking over corners as in ota1;
* gm/ID ~13, gm2 ~0.3 mS: sized for the code-0 load (63 off units = 2.9 pF + the summer, per side)
XM5 OUTP x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM6 OUTN x2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
* NMOS sinks: 5 NB units (25 uA at ctl = NBIAS); their gates are the SC CMFB control node (one
* inversion in the CM loop: out up -> ctl up -> sinks pull harder -> out down, review DR-1)
XM7 OUTP ctl VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 OUTN ctl VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Miller compensation: Cc = 2 x 1 pF MIM per side, GBW = gm1/(2 pi Cc) ~ 8 MHz;
* Rz ~6 kOhm (> 1/gm2 = 3 kOhm) puts the zero in the left half plane near the code-0 output pole
XRz1 x1 nz1 VSS sky130_fd_pr__res_high_po W=1 L=18
XRz2 x2 nz2 VSS sky130_fd_pr__res_high_po W=1 L=18
XCc1a nz1 OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCc1b nz1 OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCc2a nz2 OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCc2b nz2 OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
*
* --- switched-capacitor CMFB (output CM -> sink gates) ------------------------------------------
* Cf = 0.5 pF per side from each output to ctl: with the sinks' gate load (~0.4 pF) the CM sense gain
* is ~0.7. Cs = 0.125 pF per side: PHI1 charges it to VCM - NBIAS, PHI2 puts it across Cf, so in steady
* state ctl - Vout,cm = NBIAS - VCM (a 4-clock correction time constant). PHI1 is held while RST_N
* is low, which precharges Cs.
XCf1 OUTP ctl sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCf2 OUTN ctl sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCs1 sa1 sb1 sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCs2 sa2 sb2 sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
* switches: low-Vt transmission gates, NMOS W=1 L=0.15 and PMOS W=1 L=0.35. Regular-Vt minimum gates
* were 0.29-0.75 MOhm at ss_cold at 0.8-0.9 V (body effect, |VT| ~1 V): Ron*Cs 35-95 ns against
* a 190 ns phase. These: Ron <= 16 kOhm over 0.4-1.1 V at ss_cold (1.7 V, -20 C; 9.4 kOhm at 0.9 V with a
* 2 um PMOS, not worth its charge), so Ron*Cs <= 2.0 ns, >= 45 time constants in a phase. Equal widths
* cancel the overlap feedthrough of the complementary clocks; what is left of the channel charge
* (~1 fC) lands alike on both sides, a mV-level CM offset that the loop holds.
* PHI1: sa -> VCM, sb -> NBIAS
XS1n sa1 PHI1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p sa1 PHI1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2n sb1 PHI1 NBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p sb1 PHI1B NBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3n sa2 PHI1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3p sa2 PHI1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4n sb2 PHI1 NBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4p sb2 PHI1B NBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PHI2: sa -> output, sb -> ctl
XS5n sa1 PHI2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5p sa1 PHI2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6n sb1 PHI2 ctl VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6p sb1 PHI2B ctl VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7n sa2 PHI2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7p sa2 PHI2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8n sb2 PHI2 ctl VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8p sb2 PHI2B ctl VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- estimated wire loads ----------------------------------------------------------------------
Cw_tail tail VSS 5f
Cw_x1 x1 VSS 8f
Cw_x2 x2 VSS 8f
Cw_cm1 cm1 VSS 5f
Cw_ctl ctl VSS 8f
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends ota2
