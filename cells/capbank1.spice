* capbank1: one side of integrator 1's capacitor, C = 12 pF x (0.66 + 0.0115 code), 6-bit TG-switched MIM array
.subckt capbank1 VDD VSS TOP BOT VCM D5 D4 D3 D2 D1 D0
* TOP: the virtual-ground side (OTA input); BOT: bottom plates, on the OTA output.
* Bit k = 2^k unit MIMs (separate instances, for matching) whose top plates share node tk; tk goes
* to TOP through a TG when Dk = 1 and to VCM through a TG when Dk = 0, so an off bit loads the OTA
* output to VCM (up to 63 units at code 0) and its top plate never floats.
* unit: 8.16 x 8.16 um = 2 fF/um^2 x (8.16+0.15)^2 = 138 fF = 0.0115 x 12 pF; area 69 um^2, sigma 0.057 %
* fixed part 0.66 Cnom: 5 x (27.99 um)^2 = 5 x 1.584 pF = 7.92 pF (each under the 30 x 30 um unit limit)
* TGs: lvt devices, since at VCM = 0.9 V and 1.7 V a regular TG is nearly off (15 kOhm at ss_cold for W = 8);
* MSB W = 16: Ron ~160 Ohm (tt) / ~600 Ohm (ss_cold), x 4.4 pF = 2.6 ns: its zero sits at >= 60 MHz,
* well above the OTA's 6-10 MHz GBW
* Drawn by layout/capbank1.py (common-centroid units in a dummy ring); no wire-load capacitors here:
* the extracted netlist carries the wiring.
*
XCF0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=27.99 L=27.99
XCF1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=27.99 L=27.99
XCF2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=27.99 L=27.99
XCF3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=27.99 L=27.99
XCF4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=27.99 L=27.99
* complements of the code bits: kit inverters (minimum size, static lines)
XI5 D5 VSS VSS VDD VDD d5b sky130_fd_sc_hd__inv_1
XI4 D4 VSS VSS VDD VDD d4b sky130_fd_sc_hd__inv_1
XI3 D3 VSS VSS VDD VDD d3b sky130_fd_sc_hd__inv_1
XI2 D2 VSS VSS VDD VDD d2b sky130_fd_sc_hd__inv_1
XI1 D1 VSS VSS VDD VDD d1b sky130_fd_sc_hd__inv_1
XI0 D0 VSS VSS VDD VDD d0b sky130_fd_sc_hd__inv_1
* bit 5: 32 unit(s); TG W = 16 um (Ron*C of the bit kept the same as the MSB's)
XC5_0 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_1 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_2 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_3 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_4 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_5 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_6 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_7 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_8 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_9 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_10 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_11 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_12 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_13 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_14 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_15 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_16 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_17 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_18 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_19 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_20 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_21 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_22 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_23 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_24 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_25 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_26 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_27 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_28 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_29 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_30 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC5_31 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT5n t5 D5 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT5p t5 d5b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XV5n t5 d5b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XV5p t5 D5 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 4: 16 unit(s); TG W = 8 um (Ron*C of the bit kept the same as the MSB's)
XC4_0 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_1 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_2 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_3 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_4 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_5 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_6 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_7 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_8 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_9 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_10 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_11 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_12 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_13 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_14 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC4_15 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT4n t4 D4 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT4p t4 d4b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV4n t4 d4b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV4p t4 D4 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 3: 8 unit(s); TG W = 4 um (Ron*C of the bit kept the same as the MSB's)
XC3_0 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_1 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_2 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_3 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_4 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_5 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_6 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC3_7 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT3n t3 D3 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3p t3 d3b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV3n t3 d3b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV3p t3 D3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2: 4 unit(s); TG W = 2 um (Ron*C of the bit kept the same as the MSB's)
XC2_0 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC2_1 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC2_2 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC2_3 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT2n t2 D2 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2p t2 d2b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2n t2 d2b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV2p t2 D2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: 2 unit(s); TG W = 1 um (Ron*C of the bit kept the same as the MSB's)
XC1_0 t1 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XC1_1 t1 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT1n t1 D1 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1p t1 d1b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1n t1 d1b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1p t1 D1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0: 1 unit(s); TG W = 0.5 um (Ron*C of the bit kept the same as the MSB's)
XC0_0 t0 BOT sky130_fd_pr__cap_mim_m3_1 W=8.16 L=8.16
XT0n t0 D0 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT0p t0 d0b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XV0n t0 d0b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XV0p t0 D0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends capbank1
