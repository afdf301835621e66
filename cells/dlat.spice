* dlat: dynamic D latch on a 20 fF storage node S, transparent while E is high, outputs Q and QB
* No keeper: S holds for ~200 ns, so the clock must run whenever VDD is up. E and EB (= not E)
* come from the parent (one inverter a phase); QB is one stage from S, Q two.
* Ports: D E EB VDD VSS Q QB. Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt dlat D E EB VDD VSS Q QB

* --- Input inverter -------------------------------------------------------------------------------
* Isolates D's driver from S (minimum, as the kit latch's): the comparators' SR latches and the
* logic's flops see no storage capacitance.
XIN  DI D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP  DI D VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* --- Write path -----------------------------------------------------------------------------------
* DI -> S while E is high. NMOS stack 0.42 um: ~70 uA at tt into 20 fF, S moves in ~0.3 ns.
* PMOS stack high-Vt, as the kit latch's: an off regular-Vt one leaks a held 0 up at ff_hot.
* W = 1.6 um balances the switching instants of rising and falling data (dlat_edges' skew_ns
* within 0.04 ns).
XWN2 S  E  NW  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN1 NW DI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP2 S  EB PW  VDD sky130_fd_pr__pfet_01v8_hvt W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XWP1 PW DI VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* --- Storage node ---------------------------------------------------------------------------------
* 20 fF MIM (3.1 x 3.1 um, over the cell), ~100 times the clock feedthrough's charge.
XCS  S VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1

* --- Output stages --------------------------------------------------------------------------------
* SB = not S: drives Q's stage (the kit latch's 0.65/1 um inverter).
XSN  SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSP  SB S VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q and QB (the kit latch's): ~50 fF of DAC switch gates and route each, ~0.3 ns edges.
XQN  Q  SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XQP  Q  SB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBN QB S  VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XQBP QB S  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Short local nets inside the cell.
Cw_s  S  VSS 1f
Cw_sb SB VSS 1f

.ends dlat
