* int1_numerr: integrator 1 open loop, driven as in the loop, for the simulator's numerical charge error
*
* int1 (cells/int1.spice: ota1, dac1, two capbank1 arrays, Rin, reset switches) with bias's NB1 line,
* at code 30 (C5..C0 = 011110, static), loaded as in adc_core by int2's R2 and the summer's Rs1 (to
* VCM here: both far ends are virtual grounds or slow nodes near it) and the wire loads. Sources as
* in benches/loop_bench.inc: VDD and the bench rail ramp over 1 us, references and VCM through 10 Ohm,
* 10 uA into the bias diode, the -3 dBFS 7.5 kHz tone (0.707 V differential peak, phase 0 at t = 0)
* through 100 Ohm a side.
*
* Timing, the loop's (cells/clkgen.spice, header), from bench pulses of 0.3 ns edges through kit
* buffers: clock n starts at n Ts.
*   RST/RSTB  RST_N rises at 2.002 us (41/8 Ts): RSTB = buf(RST_N), RST = inv(RST_N).
*   PHI1      held high through reset as RSYNC holds it, so high until 6 Ts (RSYNC rises there);
*             then low from n Ts to (n + 1/2) Ts + 3 ns and high to (n + 1) Ts.
*   PHI2      from n Ts + 3 ns to (n + 1/2) Ts for n >= 6 (t_DL = 3 ns, mid of 2.5-3.5 ns).
*   D3..D0    thermometer of v(n) of the behavioural loop at code 30, switching at (n + 1/2) Ts
*   DB3..DB0  (numerr_dac.spice from design/int1_sequence.py, in the run folder), through buf_2.
*   K1A..     DACk1 idle: K1A and K1BB high, K1B and K1AB low (differential zero), through buf_2.
* The bench pulses' corners are breakpoints of the transient (the clock edges, as the loop benches'
* bench clock; also the PHI rising edges 3 ns after them, which in the loop come from kit gates).
*
* The run folder holds numerr_run.spice: the kit's models for tt, the kit's standard cells, the
* solver setting under test (its .option lines, method=gear first) and .param tmax (the .tran's
* maximum step). make int1-numerr writes one a setting and runs every setting (ctsd/numerr.py reads
* the records).
*
* Record: one transient; `linearize` puts v(outp), v(outn) on a grid of Ts/8 from (16 + 1/16) Ts
* (8 samples a clock at n Ts + Ts/16 + k Ts/8, away from every edge) into rec.txt. The .meas lines
* give the outputs' extremes after reset (the OTA's swing check).
.include numerr_run.spice
.include ../cells/int1.spice
.include ../cells/ota1.spice
.include ../cells/dac1.spice
.include ../cells/capbank1.spice
.include ../cells/bias.spice
.include numerr_dac.spice

.param fs=2.56e6 ts={1/fs} fin={3*fs/1024} amp={10**(-3/20)}
.param first=16 tstart={(first+1/16)*ts} tstop={tstart+clocks*ts} tedge=0.3n tdl=3n

* Supplies as in the loop benches: the macro's VDD and a bench rail for the bench's own cells.
VDD vdd 0 pwl(0 0 1u {vdd})
VBENCH vbench 0 pwl(0 0 1u {vdd})
VSS vss 0 0
VREFP vrefp0 0 {vrefp}
RREFP vrefp0 vrefp 10
VREFN vrefn0 0 {vrefn}
RREFN vrefn0 vrefn 10
VCM vcm0 0 {vcm}
RCM vcm0 vcm 10
IBIAS vbench ibias {ibias}
XBIAS vdd vss ibias nb1 nb2 bias

* Differential input about VCM, 0.707 V differential peak, through 100 Ohm a side.
VINP inp0 0 sin({vcm} {amp/2} {fin} 0)
RINP inp0 vinp 100
VINN inn0 0 sin({vcm} {-amp/2} {fin} 0)
RINN inn0 vinn 100

* Reset: RST_N low until 2.002 us.
VRSTN rstn0 0 pwl(0 0 {41*ts/8} 0 {41*ts/8+tedge} {vdd})
XBRB rstn0 vss vss vbench vbench rstb sky130_fd_sc_hd__buf_2
XBRS rstn0 vss vss vbench vbench rst sky130_fd_sc_hd__inv_2

* CMFB phases (bench pulses, kit buffers); the B pulses are the complements.
VP1 p1 0 pulse({vdd} 0 {6*ts} {tedge} {tedge} {ts/2+tdl-tedge} {ts})
VP1B p1b 0 pulse(0 {vdd} {6*ts} {tedge} {tedge} {ts/2+tdl-tedge} {ts})
VP2 p2 0 pulse(0 {vdd} {6*ts+tdl} {tedge} {tedge} {ts/2-tdl-tedge} {ts})
VP2B p2b 0 pulse({vdd} 0 {6*ts+tdl} {tedge} {tedge} {ts/2-tdl-tedge} {ts})
XBP1 p1 vss vss vbench vbench phi1 sky130_fd_sc_hd__buf_2
XBP1B p1b vss vss vbench vbench phi1b sky130_fd_sc_hd__buf_2
XBP2 p2 vss vss vbench vbench phi2 sky130_fd_sc_hd__buf_2
XBP2B p2b vss vss vbench vbench phi2b sky130_fd_sc_hd__buf_2

* Main DAC lines (PWL sources VPD3..VPDB0 in numerr_dac.spice), kit buffers, adc_core's wire loads.
XBD3 pd3 vss vss vbench vbench d3 sky130_fd_sc_hd__buf_2
XBD2 pd2 vss vss vbench vbench d2 sky130_fd_sc_hd__buf_2
XBD1 pd1 vss vss vbench vbench d1 sky130_fd_sc_hd__buf_2
XBD0 pd0 vss vss vbench vbench d0 sky130_fd_sc_hd__buf_2
XBDB3 pdb3 vss vss vbench vbench db3 sky130_fd_sc_hd__buf_2
XBDB2 pdb2 vss vss vbench vbench db2 sky130_fd_sc_hd__buf_2
XBDB1 pdb1 vss vss vbench vbench db1 sky130_fd_sc_hd__buf_2
XBDB0 pdb0 vss vss vbench vbench db0 sky130_fd_sc_hd__buf_2
Cw_d3 d3 vss 30f
Cw_d2 d2 vss 30f
Cw_d1 d1 vss 30f
Cw_d0 d0 vss 30f
Cw_db3 db3 vss 30f
Cw_db2 db2 vss 30f
Cw_db1 db1 vss 30f
Cw_db0 db0 vss 30f

* DACk1 idle and the code, static through kit buffers (code 30 = 011110).
VHI hi 0 pwl(0 0 1u {vdd})
XBKA hi vss vss vbench vbench k1a sky130_fd_sc_hd__buf_2
XBKB vss vss vss vbench vbench k1b sky130_fd_sc_hd__buf_2
XBKAB vss vss vss vbench vbench k1ab sky130_fd_sc_hd__buf_2
XBKBB hi vss vss vbench vbench k1bb sky130_fd_sc_hd__buf_2
XBC5 vss vss vss vbench vbench c5 sky130_fd_sc_hd__buf_2
XBC4 hi vss vss vbench vbench c4 sky130_fd_sc_hd__buf_2
XBC3 hi vss vss vbench vbench c3 sky130_fd_sc_hd__buf_2
XBC2 hi vss vss vbench vbench c2 sky130_fd_sc_hd__buf_2
XBC1 hi vss vss vbench vbench c1 sky130_fd_sc_hd__buf_2
XBC0 vss vss vss vbench vbench c0 sky130_fd_sc_hd__buf_2

XINT vdd vss vinp vinn outp outn vcm vrefp vrefn nb1 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 k1a k1b k1ab k1bb c5 c4 c3 c2 c1 c0 int1

* Loads as in adc_core: int2's R2 (res_high_po W=1 L=505), the summer's Rs1 (W=0.35 L=1267.4), wires.
XR2p outp vcm vss sky130_fd_pr__res_high_po W=1 L=505
XR2n outn vcm vss sky130_fd_pr__res_high_po W=1 L=505
XRs1p outp vcm vss sky130_fd_pr__res_high_po W=0.35 L=1267.4
XRs1n outn vcm vss sky130_fd_pr__res_high_po W=0.35 L=1267.4
Cw_o1p outp vss 25f
Cw_o1n outn vss 25f

.save v(outp) v(outn)
.tran {ts/8} {tstop} {tstart} {tmax}
.meas tran outp_max max v(outp) from={tstart} to={tstop}
.meas tran outp_min min v(outp) from={tstart} to={tstop}
.meas tran outn_max max v(outn) from={tstart} to={tstop}
.meas tran outn_min min v(outn) from={tstart} to={tstop}

.control
set wr_singlescale
set wr_vecnames
run
rusage time
linearize
wrdata rec.txt v(outp) v(outn)
quit
.endc
.end
