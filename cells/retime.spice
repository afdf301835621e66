* retime: kit latches that time the DAC drives: quantizer data and DACk2/dither on the CLK falling edge, DACk1 one clock later
*
* Kit standard cells only (sky130_fd_sc_hd, transistor level through the kit's netlists): latches
* only. Each drives its loads from its own Q and Q_N output stages (0.65 um NMOS, 1 um PMOS:
* stronger than the buf_1 the first cut put after each output), and none has a set or reset.
*
*   D3..D0, DB3..DB0      comparator outputs Q3..Q0 through latches open while CLK is low
*                         (dlxbn_1, GATE_N = CLK). The comparators' SR latches hold Q through the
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
*                         release, and each cell is 4-12 transistors smaller.
*
* Ports: VDD VSS, CLK (latch gate: open while low), CLKH (DACk1 hold latch gate), CLKD (DACk1 drive
* latch gate), Q3..Q0 (comparators), K1A K1B K2A K2B DTA DTB (logic, enc: +1 = 11, 0 = 10,
* -1 = 00), D3..D0 DB3..DB0, K1DA K1DB K1DAB K1DBB, K2DA K2DB K2DAB K2DBB, DTDA DTDB DTDAB DTDBB
* (outputs; xB = complement, for the N-side element of each differential DAC pair).
* Output loads: each Q/Q_N drives ~6 reference-rail inverter gates (W ~ 1 um N + P: ~3 fF each)
* plus ~30 fF of route, ~50 fF: edges ~0.3 ns at ss_cold. True and complement: in dlxbn_1 and
* dlxbp_1 Q_N is one inverter (0.42/0.64 um) further from the storage node than Q, but Q's 1 um
* pull-up into ~50 fF is slower than that inverter and Q_N's pull-down together: Q_N leads a
* rising Q by 0.3-0.55 ns and lags a falling one by 0.35-0.66 ns over the corners. The mean of the
* two crossings, the element's switching instant, moves by <= 0.1 ns between rising and falling
* data (doc/notes_logic.rst): a fixed delay, not a data-dependent error.
* 256 transistors (476 in the first cut with set/reset flops and 20 buf_1 drivers).
.subckt retime VDD VSS CLK CLKH CLKD Q3 Q2 Q1 Q0 K1A K1B K2A K2B DTA DTB
+ D3 D2 D1 D0 DB3 DB2 DB1 DB0 K1DA K1DB K1DAB K1DBB K2DA K2DB K2DAB K2DBB DTDA DTDB DTDAB DTDBB

* --- Quantizer data: latches open while CLK is low (dlxbn_1: 22 transistors, Q and Q_N). ----------
XL3   Q3  CLK VSS VSS VDD VDD D3   DB3   sky130_fd_sc_hd__dlxbn_1
XL2   Q2  CLK VSS VSS VDD VDD D2   DB2   sky130_fd_sc_hd__dlxbn_1
XL1   Q1  CLK VSS VSS VDD VDD D1   DB1   sky130_fd_sc_hd__dlxbn_1
XL0   Q0  CLK VSS VSS VDD VDD D0   DB0   sky130_fd_sc_hd__dlxbn_1

* --- DACk2 and dither: the same latches. ----------------------------------------------------------
XK2A  K2A CLK VSS VSS VDD VDD K2DA K2DAB sky130_fd_sc_hd__dlxbn_1
XK2B  K2B CLK VSS VSS VDD VDD K2DB K2DBB sky130_fd_sc_hd__dlxbn_1
XDTA  DTA CLK VSS VSS VDD VDD DTDA DTDAB sky130_fd_sc_hd__dlxbn_1
XDTB  DTB CLK VSS VSS VDD VDD DTDB DTDBB sky130_fd_sc_hd__dlxbn_1

* --- DACk1: hold latch open while CLKH is high (dlxtp_1, 18: Q only, it feeds the next latch), then
* --- the drive latch open while CLKD is high (dlxbp_1, 22: Q and Q_N). ----------------------------
XK1HA K1A  CLKH VSS VSS VDD VDD K1HA sky130_fd_sc_hd__dlxtp_1
XK1HB K1B  CLKH VSS VSS VDD VDD K1HB sky130_fd_sc_hd__dlxtp_1
XK1FA K1HA CLKD VSS VSS VDD VDD K1DA K1DAB sky130_fd_sc_hd__dlxbp_1
XK1FB K1HB CLKD VSS VSS VDD VDD K1DB K1DBB sky130_fd_sc_hd__dlxbp_1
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
