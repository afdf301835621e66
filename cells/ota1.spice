* ota1: two-stage fully differential Miller OTA of integrator 1 (NMOS lvt input, SC CMFB on the stage-2 sinks)
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM NBIAS PHI1 PHI1B PHI2 PHI2B
* OUTP - OUTN = A (INP - INN). Budget 120 uA: tail 20 uA + stage 2 2 x 45 uA; the SC CMFB takes no DC.
* NBIAS: gate of the bias cell's NB1 diode (nfet W=4 L=2 at 5 uA); every NMOS source here is a
* multiple of that unit, so the tail and the sinks track it over corners.
* Drawn by layout/ota1.py; the benches simulate the netlist extracted from it (signoff/ota1.toml for
* DRC and LVS), so this schematic carries no estimated wire loads.
*
* --- stage 1 -----------------------------------------------------------------------------------
* tail: 4 units = 20 uA; L=2 for output resistance (CMRR); gm/ID ~12, VDS,sat ~0.12 V, so the
* tail node may sit at 0.2 V at ss_cold
XM0 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair: lvt for headroom (VGS ~0.45 V at 10 uA, tail >= 0.2 V at ss_cold with input CM 0.9 V);
* weak inversion (gm/ID ~21, gm ~0.22 mS); W*L = 300 um^2 each for 1/f noise from 20 Hz
* (~1.9 uV rms gate noise 20 Hz-20 kHz per device)
* nf=8: the layout (layout/ota1.py) places each pair of this cell as one row of two-finger units
* A B B A A B B A (common centroid), which needs an even number of units per device
XM1 x1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=3 nf=8 ad=29 as=29 pd=200.6 ps=200.6
XM2 x2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=3 nf=8 ad=29 as=29 pd=200.6 ps=200.6
* PMOS loads, 10 uA each: lvt so that VSG ~0.57 V (~0.73 V at ss_cold) leaves the input pair 0.5 V of VDS;
* L=2 W=60 (0.17 uA/um, gm/ID ~13) for flicker (referred to the input by (gm3/gm1)^2 ~ 0.35) and ro;
* the low current density also sets the stage-2 device's gm/ID (same VSG)
XM3 x1 cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM4 x2 cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
* stage-1 local CM loop: resistive sense of x1/x2 onto the load gates (a diode for CM, open for DM).
* 2 MOhm each (W=0.35 L=2150; ~2x ro1||ro3, so stage-1 gain loses ~2 dB); the bypass caps make the
* sense a capacitive divider above ~0.4 MHz so the two-pole CM loop (R*Cgate, x-node) cannot ring
* each drawn as two serpentines of 1075 um in series, placed Rcm1a Rcm2a Rcm2b Rcm1b (common centroid)
XRcm1a x1 rcm1 VSS sky130_fd_pr__res_high_po W=0.35 L=1075
XRcm1b rcm1 cm1 VSS sky130_fd_pr__res_high_po W=0.35 L=1075
XRcm2a x2 rcm2 VSS sky130_fd_pr__res_high_po W=0.35 L=1075
XRcm2b rcm2 cm1 VSS sky130_fd_pr__res_high_po W=0.35 L=1075
XCcm1 x1 cm1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCcm2 x2 cm1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
*
* --- stage 2 -----------------------------------------------------------------------------------
* PMOS common source, gate on the stage-1 output: same type and VSG as the loads. W/L ratio
* (108/1)/(60/2) = 3.6, and an L=1 device carries 1.24x its geometric share next to the L=2 loads
* (simulated), so 3.6 x 1.24 x 10 uA = 45 uA, tracking within 2 % over corners (lvt L=1 vs L=2);
* gm/ID ~13, gm2 ~0.55 mS: sized for the code-0 load (~10 pF per side, review DR-6); L=1 keeps its
* gate load on x1 near 0.4 pF
XM5 OUTP x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=108 L=1 nf=8 ad=31.32 as=31.32 pd=216.6 ps=216.6
XM6 OUTN x2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=108 L=1 nf=8 ad=31.32 as=31.32 pd=216.6 ps=216.6
* NMOS sinks: 9 NB units (45 uA at ctl = NBIAS); their gates are the SC CMFB control node (one
* inversion in the CM loop: out up -> ctl up -> sinks pull harder -> out down, review DR-1)
XM7 OUTP ctl VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=2 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58
XM8 OUTN ctl VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=2 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58
* Miller compensation: Cc = 3 x 1.1 pF MIM per side sets GBW = gm1/(2 pi Cc) ~ 10 MHz: loop
* crossover ~6.5 MHz at code 0 (feedback factor ~0.8, heaviest load), ~12 MHz at code 63;
* Rz ~6 kOhm (W=1 L=18, > 1/gm2 ~1.6 kOhm) puts the zero in the left half plane below the code-0
* output pole: phase lead where the load is heaviest (PM at ff_hot code 0 was 63.5 deg with 5 kOhm)
XRz1 x1 nz1 VSS sky130_fd_pr__res_high_po W=1 L=18
XRz2 x2 nz2 VSS sky130_fd_pr__res_high_po W=1 L=18
XCc1a nz1 OUTP sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCc1b nz1 OUTP sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCc1c nz1 OUTP sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCc2a nz2 OUTN sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCc2b nz2 OUTN sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCc2c nz2 OUTN sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
*
* --- switched-capacitor CMFB (output CM -> sink gates) ------------------------------------------
* Cf = 1 pF per side from each output to ctl: with the sinks' gate load (~0.9 pF) the CM sense gain
* is ~0.7. Cs = 0.25 pF per side: PHI1 charges it to VCM - NBIAS, PHI2 puts it across Cf, so in steady
* state ctl - Vout,cm = NBIAS - VCM (a 4-clock correction time constant). PHI1 is held while RST_N
* is low, which precharges Cs.
XCf1 OUTP ctl sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCf2 OUTN ctl sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCs1 sa1 sb1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCs2 sa2 sb2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* switches: low-Vt transmission gates, NMOS W=1 L=0.15 and PMOS W=1 L=0.35. Regular-Vt minimum gates
* were 0.29-0.75 MOhm at ss_cold at 0.8-0.9 V (body effect, |VT| ~1 V): Ron*Cs 70-190 ns against
* a 190 ns phase. These: Ron <= 16 kOhm over 0.4-1.1 V at ss_cold (1.7 V, -20 C; 9.4 kOhm at 0.9 V with a
* 2 um PMOS, not worth its charge), so Ron*Cs <= 3.9 ns, >= 45 time constants in a phase. Equal widths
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
.ends ota1
