* retime: the latches that time the DAC drives: quantizer data and DACk2/dither on the CLK falling edge, DACk1 one clock later (parent, not a cell)
*
* Twelve dlat latches (cells/dlat.spice: dynamic, a 20 fF storage node, Q and QB output stages of
* the kit latch's sizes) and three clock-phase inverters. The first cut used the kit latches
* (dlxbn_1, dlxtp_1, dlxbp_1): in the loop records a closed one jumped to its other state in one
* time step next to a comparator's decision, about once in 200 clocks (doc/design_notes.rst), each
* jump a white charge error at the first integrator; a static latch with a capacitive storage
* node still did. A dynamic latch has no second state to jump to; each holds for at most ~200 ns
* (CLK is never stopped). Each output drives its loads from its own stage, with no set or reset.
*
*   D3..D0, DB3..DB0      comparator outputs Q3..Q0 through latches open while CLK is low
*                         (E = CKN, the inverse of CLK; EB = CLK). The comparators' SR latches hold Q through the
*                         whole low phase and change only after a decision (>= 2.6 ns after the
*                         rising edge), when these latches have closed: each comparator's SR
*                         latch is the master of a falling-edge flop whose slave is here. D
*                         changes on the CLK falling edge and holds for one clock: the main DACs
*                         and the ELD elements switch Ts/2 after the comparators sample (NRZ,
*                         delayed exactly half a clock).
*   K2D*, DTD*            the logic's k2 and dither through the same latches. The logic launches
*                         them from flops on LCLK (CLK through the clock gate), so they move a
*                         clock gate, a clock tree and a flop after the CLK rising edge, when these
*                         latches have closed (~0.1 ns after it): a lock-up latch between the
*                         logic and the DACs, as in a scan chain.
*   K1D*                  the logic's k1 through a latch open while CLKH is high (from four delay
*                         cells, ~1.2 ns, after CLK falls, to CLK rising), then a latch open while
*                         CLKD is high (from the last comparator decision of the next clock to two
*                         delay cells, ~0.6 ns, after CLK falls; from clkgen). k1 launched at edge
*                         n drives the DAC from n + 1 + t_CLKD to n + 2 + t_CLKD, exactly one
*                         clock, after the comparators of edge n + 1 have decided. The hold latch
*                         closes at edge n + 1, before k1 moves, and holds k1(n) to n + 3/2 +
*                         1.2 ns, past the drive latch's closing (n + 3/2 + 0.6 ns, also when a
*                         comparator is undecided and CLKD is only the short pulse after CLK
*                         falls), so the drive latch cannot catch the next sample. The pair is
*                         the first cut's falling-edge flop and delayed rising-edge flop, with
*                         the master of the second folded into the first.
*   Latches only          each latch closes on a CLK edge or within ~0.6 ns after one, where the
*                         bench clock's breakpoints keep the simulator's steps short, and opens
*                         (CLKH, CLKD) onto data that have been still for ~190 ns, which no step
*                         can upset. A flop clocked by CLKD, whose edge moves with the decisions,
*                         missed captures when the loop benches' tolerances let a 1.3 ns step
*                         cross the edge (doc/design_notes.rst).
*   No set or reset       CLK runs during reset (clkgen does not gate it), and the logic holds
*                         k1 = k2 = dither = 10 (differential zero) from RST_N falling until two
*                         clocks after it rises (its asynchronous reset). So the K2/DT latches are
*                         at 10 half a clock after RST_N falls and the K1 latches one and a half
*                         clocks after, and they stay there until the logic's first sample; the
*                         integrators are shorted by RST (straight from RST_N) meanwhile, so
*                         nothing of those 1.5 clocks is integrated. D follows the comparators in
*                         reset as at any time: it is the loop's state, with no idle value to
*                         force. With no asynchronous pin nothing can go metastable on RST_N's
*                         release.
*
* Ports: VDD VSS, CLK (latch gate: open while low), CLKH (DACk1 hold latch gate), CLKD (DACk1 drive
* latch gate), Q3..Q0 (comparators), K1A K1B K2A K2B DTA DTB (logic, enc: +1 = 11, 0 = 10,
* -1 = 00), D3..D0 DB3..DB0, K1DA K1DB K1DAB K1DBB, K2DA K2DB K2DAB K2DBB, DTDA DTDB DTDAB DTDBB
* (outputs; xB = complement, for the N-side element of each differential DAC pair).
* Output loads: each Q/QB drives ~6 reference-rail inverter gates (W ~ 1 um N + P: ~3 fF each)
* plus ~30 fF of route, ~50 fF: edges ~0.3 ns at ss_cold. True and complement: in dlat QB is one
* stage from the storage node and Q two, and a PMOS pull-up into ~50 fF is slower than an NMOS
* pull-down; dlat's write stacks are sized so that the element's switching instant, the mean of
* the Q and QB crossings, comes 0.64, 1.01 and 0.47 ns after CLK falls for rising data at tt,
* ss_cold and ff_hot, and within 0.04 ns of that for falling data (benches/dlat_edges.sp, 50 fF on
* each output; the kit's dlxbn_1 gave 0.08 ns at tt in a scratch copy): a fixed delay.
* 150 transistors and 12 MIMs (256 with the kit latches; 476 in the first cut with set/reset flops
* and 20 buf_1 drivers).
.subckt retime VDD VSS CLK CLKH CLKD Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB

* --- Clock phases for the latches (dlat: open while E is high, EB its complement). One inverter a
* --- phase: CLK itself is EB of the eight CLK-low latches; CLKH and CLKD are E of the K1 latches.
* CKN drives 8 latches (~1.5 fF of gates each) and ~10 fF of route: W 0.84/1.68, ~0.1 ns. CLKHB and
* CLKDB drive two latches each: minimum.
XCKNN  CKN   CLK  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKNP  CKN   CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCKHN  CLKHB CLKH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKHP  CLKHB CLKH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKDN  CLKDB CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKDP  CLKDB CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ckn CKN VSS 10f

* --- Quantizer data: latches open while CLK is low. ----------------------------------------------
XL3   Q3  CKN CLK VDD VSS D3   DB3   dlat
XL2   Q2  CKN CLK VDD VSS D2   DB2   dlat
XL1   Q1  CKN CLK VDD VSS D1   DB1   dlat
XL0   Q0  CKN CLK VDD VSS D0   DB0   dlat

* --- DACk2 and dither: the same latches. ----------------------------------------------------------
XK2A  K2A CKN CLK VDD VSS K2DA K2DAB dlat
XK2B  K2B CKN CLK VDD VSS K2DB K2DBB dlat
XDTA  DTA CKN CLK VDD VSS DTDA DTDAB dlat
XDTB  DTB CKN CLK VDD VSS DTDB DTDBB dlat

* --- DACk1: hold latch open while CLKH is high (its QB unused), then the drive latch open while
* --- CLKD is high. --------------------------------------------------------------------------------
XK1HA K1A  CLKH CLKHB VDD VSS K1HA K1HAB dlat
XK1HB K1B  CLKH CLKHB VDD VSS K1HB K1HBB dlat
XK1FA K1HA CLKD CLKDB VDD VSS K1DA K1DAB dlat
XK1FB K1HB CLKD CLKDB VDD VSS K1DB K1DBB dlat
* Short local nets between the two K1 stages.
Cw_k1ha K1HA VSS 2f
Cw_k1hb K1HB VSS 2f

* Routes to the DAC switch rows (main DACs, ELD, DACk1 in int1, DACk2 and dither in the summer).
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
