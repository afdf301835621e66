* dlat: dynamic D latch on a 20 fF storage node, transparent while E is high (EB = not E), Q and QB
*
* retime's latch. It replaces the kit latches (dlxbn_1, dlxtp_1, dlxbp_1). A static latch is a
* loop of two inverting stages, and a time step of the simulator whose equations admit the loop's
* other state as a root can end there: with the kit latches, a closed latch's storage node fell
* from 1.80 to 0.15 V in one 0.25 ns step next to a comparator's slow decision, with no path that
* could drive it (doc/design_notes.rst). A static latch of this cell's sizes with a 20 fF MIM on
* its storage node and a minimum clocked keeper still did it (4 wrong captures in 406 clocks of
* retime_captures at tt; in one 0.59 ns step the storage node fell from 1.80 to 0.55 V through
* the keeper, whose stack can carry tens of uA). So this latch has no loop: S holds its charge on
* the MIM while E is low, and no node has a second solution.
*
*   D --inv--> DI --clocked inv (E)--> S --inv--> SB --inv--> Q
*                                      |
*                                      +--inv--> QB
*
* Hold: S is closed for at most half a clock plus the K1 latches' phase offsets (~200 ns; CLK
* runs whenever the macro converts and is never stopped). While it is closed, D moving the other
* way, the off write stack's leakage and the clock's feedthrough at closing leave S within 6-55 mV
* beyond its rail and never toward the other (dlat_edges: hold1_mv -30 to -55, hold0_mv -6 to -11
* at tt, ss_cold and ff_hot; the feedthrough, EB's rise through the write PMOS's overlap, is most
* of it).
* Timing: Q is two stages from S and QB one, as in the kit latch mirrored (there Q_N is the later
* one); the DAC element's switching instant, the mean of its Q and QB crossings, holds between
* rising and falling data because the write PMOS stack matches the NMOS stack into S and each
* output stage is the kit latch's (0.65 um NMOS, 1 um PMOS). The D pin is one minimum inverter, as
* the kit latch's: the comparators' SR latches and the logic's flops see no storage capacitance.
* Clock: E and EB come from the parent (one inverter for all latches of a phase), so the cell has
* no clock buffer; a skew of one inverter between E and EB only delays the closing of one half of
* the write stack by ~0.1 ns while D has been still for many ns.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um). 12 transistors and one MIM.
* Ports: D E EB VDD VSS Q QB.
.subckt dlat D E EB VDD VSS Q QB

* Input inverter: isolates D's driver from S (minimum, as the kit latch's).
XIN  DI D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP  DI D VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* Write path DI -> S while E is high. NMOS stack 0.42 um (~70 uA at tt into 20 fF: S moves in
* ~0.3 ns); PMOS stack high-Vt, as the kit latch's: a regular-Vt 1 um PMOS, off, leaked ~30 nA at
* ff_hot and raised a held 0 on S by 0.26 V in one closed phase (dlat_edges' hold0_mv); the
* high-Vt one, not measurably. W = 1.6 um balances the rising and falling switching instants
* (dlat_edges' skew_ns: +0.18/+0.42/+0.11 ns at tt/ss_cold/ff_hot with 1 um, -0.11/-0.12/-0.07
* with 2 um, -0.04/+0.01/-0.02 with 1.6 um).
XWN2 S  E  NW  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN1 NW DI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP2 S  EB PW  VDD sky130_fd_pr__pfet_01v8_hvt W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XWP1 PW DI VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Storage: 20 fF MIM (3.1 x 3.1 um, over the cell), ~100 times the clock feedthrough's charge.
XCS  S VSS sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1

* SB = not S: drives Q's stage (the kit latch's 0.65/1 um inverter).
XSN  SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSP  SB S VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output stages (the kit latch's): ~50 fF of DAC switch gates and route each, ~0.3 ns edges.
XQN  Q  SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XQP  Q  SB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBN QB S  VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XQBP QB S  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Short local nets inside the cell.
Cw_s  S  VSS 1f
Cw_sb SB VSS 1f

.ends dlat
