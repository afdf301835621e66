* retime: latches that time the DAC drives (data, DACk2, dither on CLK falling; DACk1 a clock later)
* The latches are dynamic (cells/dlat.spice) and hold only while CLK runs: CLK must run whenever VDD
* is up, or the held nodes leak and the DAC drives go undefined. No set or reset: CLK runs through
* reset, and the logic then holds k1 = k2 = dither = 10 (differential zero) at the inputs.
* Ports: VDD VSS; CLK (CLK-low latches), CLKH, CLKD (DACk1 hold and drive latches, open while high);
* Q3..Q0 (comparators); K1A K1B K2A K2B DTA DTB (logic; +1 = 11, 0 = 10, -1 = 00); outputs D3..D0,
* K1D*, K2D*, DTD* with complements DB*, K1D*B, K2D*B, DTD*B (the N-side element of each DAC pair).
.subckt retime VDD VSS CLK CLKH CLKD Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB

* --- Clock phases ---------------------------------------------------------------------------------
* One inverter a phase (dlat is open while E is high): CLK is EB of the eight CLK-low latches,
* CLKH and CLKD are E of the K1 latches.
* CKN: 8 latches (~1.5 fF of gates each) and ~10 fF of route: W 0.84/1.68, ~0.1 ns.
* CLKHB, CLKDB: two latches each, minimum.
XCKNN  CKN   CLK  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKNP  CKN   CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCKHN  CLKHB CLKH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKHP  CLKHB CLKH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKDN  CLKDB CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKDP  CLKDB CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ckn CKN VSS 10f

* --- Quantizer data -------------------------------------------------------------------------------
* Open while CLK is low. A comparator's SR latch moves only after its decision (>= 2.6 ns after CLK
* rises), when these have closed: it is the master of a falling-edge flop whose slave is here.
XL3   Q3  CKN CLK VDD VSS D3   DB3   dlat
XL2   Q2  CKN CLK VDD VSS D2   DB2   dlat
XL1   Q1  CKN CLK VDD VSS D1   DB1   dlat
XL0   Q0  CKN CLK VDD VSS D0   DB0   dlat

* --- DACk2 and dither -----------------------------------------------------------------------------
* The same latches: the logic's flops move k2 and dither after CLK rises, when these have closed.
XK2A  K2A CKN CLK VDD VSS K2DA K2DAB dlat
XK2B  K2B CKN CLK VDD VSS K2DB K2DBB dlat
XDTA  DTA CKN CLK VDD VSS DTDA DTDAB dlat
XDTB  DTB CKN CLK VDD VSS DTDB DTDBB dlat

* --- DACk1 hold and drive -------------------------------------------------------------------------
* Hold latch open while CLKH is high (its QB unused), drive latch open while CLKD is high: the DAC
* takes k1 after the next clock's comparators have decided and keeps it for one clock.
XK1HA K1A  CLKH CLKHB VDD VSS K1HA K1HAB dlat
XK1HB K1B  CLKH CLKHB VDD VSS K1HB K1HBB dlat
XK1FA K1HA CLKD CLKDB VDD VSS K1DA K1DAB dlat
XK1FB K1HB CLKD CLKDB VDD VSS K1DB K1DBB dlat
* Short local nets between the two K1 stages.
Cw_k1ha K1HA VSS 2f
Cw_k1hb K1HB VSS 2f

* --- Output routes --------------------------------------------------------------------------------
* To the DAC switch rows (main DACs, ELD, DACk1 in int1, DACk2 and dither in the summer); each
* output also drives ~6 reference-rail inverter gates there (~3 fF each): ~50 fF, ~0.3 ns edges.
Cw_d3    D3    VSS 30f
Cw_d2    D2    VSS 30f
Cw_d1    D1    VSS 30f
Cw_d0    D0    VSS 30f
Cw_db3   DB3   VSS 30f
Cw_db2   DB2   VSS 30f
Cw_db1   DB1   VSS 30f
Cw_db0   DB0   VSS 30f
Cw_k1da  K1DA  VSS 20f
Cw_k1db  K1DB  VSS 20f
Cw_k1dab K1DAB VSS 20f
Cw_k1dbb K1DBB VSS 20f
Cw_k2da  K2DA  VSS 20f
Cw_k2db  K2DB  VSS 20f
Cw_k2dab K2DAB VSS 20f
Cw_k2dbb K2DBB VSS 20f
Cw_dtda  DTDA  VSS 20f
Cw_dtdb  DTDB  VSS 20f
Cw_dtdab DTDAB VSS 20f
Cw_dtdbb DTDBB VSS 20f

.ends retime
