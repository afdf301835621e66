* capbank2: one side of integrator 2's capacitor, C = 4 pF x (0.66 + 0.0115 code), 6-bit TG-switched MIM array
.subckt capbank2 VDD VSS TOP BOT VCM D5 D4 D3 D2 D1 D0
* TOP: the virtual-ground side (OTA input); BOT: bottom plates, on the OTA output.
* Bit k = 2^k unit MIMs (separate instances, for matching) whose top plates share node tk; tk goes
* to TOP through a TG when Dk = 1 and to VCM through a TG when Dk = 0, so an off bit loads the OTA
* output to VCM (up to 63 units at code 0) and its top plate never floats.
* unit: 4.65 x 4.65 um = 2 fF/um^2 x (4.65+0.15)^2 = 46 fF = 0.0115 x 4 pF; area 23 um^2, sigma 0.1 %
* fixed part 0.66 Cnom: 2 x (25.54 um)^2 = 2 x 1.32 pF = 2.64 pF
* TGs: lvt devices (a regular TG at 0.9 V is nearly off at ss_cold); MSB W = 5.6 for the same Ron*C
* as capbank1 (~2.6 ns at ss_cold), zero >= 60 MHz
*
XCF0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=25.54 L=25.54
XCF1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=25.54 L=25.54
* complements of the code bits: kit inverters (minimum size, static lines)
XI5 D5 VSS VSS VDD VDD d5b sky130_fd_sc_hd__inv_1
XI4 D4 VSS VSS VDD VDD d4b sky130_fd_sc_hd__inv_1
XI3 D3 VSS VSS VDD VDD d3b sky130_fd_sc_hd__inv_1
XI2 D2 VSS VSS VDD VDD d2b sky130_fd_sc_hd__inv_1
XI1 D1 VSS VSS VDD VDD d1b sky130_fd_sc_hd__inv_1
XI0 D0 VSS VSS VDD VDD d0b sky130_fd_sc_hd__inv_1
* bit 5: 32 unit(s); TG W = 5.6 um (Ron*C of the bit kept the same as the MSB's)
XC5_0 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_1 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_2 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_3 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_4 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_5 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_6 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_7 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_8 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_9 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_10 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_11 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_12 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_13 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_14 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_15 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_16 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_17 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_18 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_19 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_20 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_21 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_22 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_23 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_24 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_25 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_26 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_27 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_28 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_29 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_30 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC5_31 t5 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT5n t5 D5 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XT5p t5 d5b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.35 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XV5n t5 d5b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XV5p t5 D5 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.35 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Cw_t5 t5 VSS 7f
* bit 4: 16 unit(s); TG W = 2.8 um (Ron*C of the bit kept the same as the MSB's)
XC4_0 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_1 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_2 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_3 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_4 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_5 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_6 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_7 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_8 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_9 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_10 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_11 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_12 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_13 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_14 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC4_15 t4 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT4n t4 D4 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XT4p t4 d4b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=2.8 L=0.35 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XV4n t4 d4b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XV4p t4 D4 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2.8 L=0.35 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
Cw_t4 t4 VSS 6f
* bit 3: 8 unit(s); TG W = 1.4 um (Ron*C of the bit kept the same as the MSB's)
XC3_0 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_1 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_2 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_3 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_4 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_5 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_6 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC3_7 t3 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT3n t3 D3 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XT3p t3 d3b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XV3n t3 d3b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XV3p t3 D3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw_t3 t3 VSS 5f
* bit 2: 4 unit(s); TG W = 0.7 um (Ron*C of the bit kept the same as the MSB's)
XC2_0 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC2_1 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC2_2 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC2_3 t2 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT2n t2 D2 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p t2 d2b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=0.7 L=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XV2n t2 d2b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XV2p t2 D2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.7 L=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
Cw_t2 t2 VSS 4f
* bit 1: 2 unit(s); TG W = 0.42 um (Ron*C of the bit kept the same as the MSB's)
XC1_0 t1 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XC1_1 t1 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT1n t1 D1 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1p t1 d1b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV1n t1 d1b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV1p t1 D1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_t1 t1 VSS 3f
* bit 0: 1 unit(s); TG W = 0.42 um (Ron*C of the bit kept the same as the MSB's)
XC0_0 t0 BOT sky130_fd_pr__cap_mim_m3_1 W=4.65 L=4.65
XT0n t0 D0 TOP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0p t0 d0b TOP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV0n t0 d0b VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV0p t0 D0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_t0 t0 VSS 2f
* estimated wire loads
Cw_top TOP VSS 15f
Cw_bot BOT VSS 15f
* bottom plates to substrate (the array is not drawn): each MIM's bottom plate is met3, 0.14 um
* beyond its capm plate on every side (capm.3). The kit's met3-to-substrate figures (Magic
* technology file libs.tech/magic/sky130A.tech, extract section "Parasitic capacitance values":
* defaultareacap metal3 12.37 aF/um^2, defaultperimeter metal3 40.99 aF/um of fringe) give 63 units
* of 4.93 x 4.93 um, 1.11 fF each (69.9 fF), and two fixed plates of 25.82 x 25.82 um, 12.5 fF each
* (25.0 fF): 95 fF with every plate apart, on the OTA output (an upper estimate: plates joined into
* one met3 sheet lose most of the fringe; 1-3 % of the output's load)
Cbp_bot BOT VSS 95f
.ends capbank2
