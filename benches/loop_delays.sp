loop_delays: the loop's analog lags on the transistors, path by path (open loop, code 30)
*
* int1, int2 and the quantizer (summer, ladder, four comparators) as in adc_core, each driven by the
* bench instead of by the other blocks and retime, so that one path at a time gets a one-clock pulse:
*   n = 20  input (int1's Rin): VINP - VINN +0.25 V         -> int1 output   tau_in
*   n = 30  DAC1 element 0 (Ru1): D0 low, DB0 high           -> int1 output   tau_dac1
*   n = 40  DACk1 element B (Rk1): K1B high, K1BB low       -> int1 output   tau_k1
*   n = 50  int2's input (R2): INP - INN +0.25 V             -> int2 output   tau_r2
*   n = 60  DAC2 element 0 (Ru2): D0 low, DB0 high           -> int2 output   tau_dac2
*   n = 70  ELD element 0 (Re): D0 low, DB0 high             -> QP - QN       tau_eld
*   (n = 60 also steps int2's output: QP - QN follows it     -> QP - QN       tau_x2, after tau_dac2)
* Each pulse starts at (n + 1/2) Ts, as the DACs switch, and lasts one Ts. tau is the first moment
* of the path's response less the ideal one's (ctsd.delays): an integrator's lag behind the ideal
* integral of the pulse (switch, resistor, OTA), the summer's centroid shift (resistor, summer node,
* hold capacitors). Edges are the bench lines' VDD/2 crossings (the logic lines drive the DAC
* switches as retime's latches do, through kit buffers) or the source's mid-edge.
*
* Around the pulses: code 30 (C1 = Cnom) static; the DACs at a differential zero (D = 0011); DACk1,
* DACk2 and the dither idle; int2's input and int1's far loads (int2's R2, as res_high_po to VCM)
* from the bench, so int2 does not integrate int1's steps; the comparators clocked at n Ts through a
* kit buffer; the CMFB phases as in the loop (bench pulses through kit buffers, t_DL = 3 ns); reset
* until 41/8 Ts. Gear at the default tolerances with a 1 ns step limit: a linear response, no
* decision depends on it.
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/quantizer.spice

.param fs=2.56e6 ts={1/fs} tedge=0.3n tdl=3n vstep=0.25 tstop={80*ts}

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

* Differential pulses about VCM through 100 Ohm a side: int1's input at n = 20, int2's at n = 50.
VINP inp0 0 pwl(0 {vcm} {20.5*ts} {vcm} {20.5*ts+tedge} {vcm+vstep/2} {21.5*ts} {vcm+vstep/2} {21.5*ts+tedge} {vcm})
VINN inn0 0 pwl(0 {vcm} {20.5*ts} {vcm} {20.5*ts+tedge} {vcm-vstep/2} {21.5*ts} {vcm-vstep/2} {21.5*ts+tedge} {vcm})
RINP inp0 vinp 100
RINN inn0 vinn 100
VI2P i2p0 0 pwl(0 {vcm} {50.5*ts} {vcm} {50.5*ts+tedge} {vcm+vstep/2} {51.5*ts} {vcm+vstep/2} {51.5*ts+tedge} {vcm})
VI2N i2n0 0 pwl(0 {vcm} {50.5*ts} {vcm} {50.5*ts+tedge} {vcm-vstep/2} {51.5*ts} {vcm-vstep/2} {51.5*ts+tedge} {vcm})
RI2P i2p0 i2p 100
RI2N i2n0 i2n 100

* Reset, CMFB phases and the comparators' clock (bench pulses, kit buffers).
VRSTN rstn0 0 pwl(0 0 {41*ts/8} 0 {41*ts/8+tedge} {vdd})
XBRB rstn0 vss vss vbench vbench rstb sky130_fd_sc_hd__buf_2
XBRS rstn0 vss vss vbench vbench rst sky130_fd_sc_hd__inv_2
VP1 p1 0 pulse({vdd} 0 {6*ts} {tedge} {tedge} {ts/2+tdl-tedge} {ts})
VP1B p1b 0 pulse(0 {vdd} {6*ts} {tedge} {tedge} {ts/2+tdl-tedge} {ts})
VP2 p2 0 pulse(0 {vdd} {6*ts+tdl} {tedge} {tedge} {ts/2-tdl-tedge} {ts})
VP2B p2b 0 pulse({vdd} 0 {6*ts+tdl} {tedge} {tedge} {ts/2-tdl-tedge} {ts})
XBP1 p1 vss vss vbench vbench phi1 sky130_fd_sc_hd__buf_2
XBP1B p1b vss vss vbench vbench phi1b sky130_fd_sc_hd__buf_2
XBP2 p2 vss vss vbench vbench phi2 sky130_fd_sc_hd__buf_2
XBP2B p2b vss vss vbench vbench phi2b sky130_fd_sc_hd__buf_2
VCK ck0 0 pulse(0 {vdd} {ts} {tedge} {tedge} {ts/2-tedge} {ts})
XCKB ck0 vss vss vbench vbench clk sky130_fd_sc_hd__clkbuf_2

* Static lines: high and low through kit buffers; code 30 = 011110.
VHI hi 0 pwl(0 0 1u {vdd})
XBHI hi vss vss vbench vbench h sky130_fd_sc_hd__buf_2
XBLO vss vss vss vbench vbench l sky130_fd_sc_hd__buf_2

* Pulsed lines: element 0 of DAC1 (n = 30), DACk1's B element (n = 40), DAC2 (n = 60) and the ELD
* elements (n = 70). Each pulse source drives a kit buffer (the element's D line) and a kit inverter
* (its DB line).
.subckt pulsed vdd vss d db slot=0 level=1.8
VP src0 vss pwl(0 0 {(slot+0.5)*ts-tedge/2} 0 {(slot+0.5)*ts+tedge/2} {level} {(slot+1.5)*ts-tedge/2} {level} {(slot+1.5)*ts+tedge/2} 0)
XB src0 vss vss vdd vdd d sky130_fd_sc_hd__buf_2
XI src0 vss vss vdd vdd db sky130_fd_sc_hd__inv_2
.ends pulsed
* The D line of element 0 idles high (input 1 -> VREFN) and the pulse takes it low: D = not(pulse).
XPD1 vbench vss db0_1 d0_1 pulsed slot=30 level={vdd}
XPK1 vbench vss k1b_1 k1bb_1 pulsed slot=40 level={vdd}
XPD2 vbench vss db0_2 d0_2 pulsed slot=60 level={vdd}
XPDE vbench vss db0_q d0_q pulsed slot=70 level={vdd}

XI1 vdd vss vinp vinn o1p o1n vcm vrefp vrefn nb1 phi1 phi1b phi2 phi2b rst rstb
+ l l h d0_1 h h l db0_1 h k1b_1 l k1bb_1 l h h h h l int1
XI2 vdd vss i2p i2n o2p o2n vcm vrefp vrefn nb2 phi1 phi1b phi2 phi2b rst rstb
+ l l h d0_2 h h l db0_2 l h h h h l int2
XQ vdd vss vrefp vrefn vcm clk o1p o1n o2p o2n l l h d0_q h h l db0_q
+ h l l h h l l h q3 q2 q1 q0 qb3 qb2 qb1 qb0 s3 r3 s2 r2 s1 r1 s0 r0 quantizer

* int1's far load that int2 would be (R2 = 164 kOhm per side, to int2's virtual ground at VCM) and
* adc_core's wire loads on the integrator outputs.
XR2p o1p vcm vss sky130_fd_pr__res_high_po W=1 L=505
XR2n o1n vcm vss sky130_fd_pr__res_high_po W=1 L=505
Cw_o1p o1p vss 25f
Cw_o1n o1n vss 25f
Cw_o2p o2p vss 20f
Cw_o2n o2n vss 20f
CLQ3 q3 vss 5f
CLQ2 q2 vss 5f
CLQ1 q1 vss 5f
CLQ0 q0 vss 5f

.option klu
.save v(o1p) v(o1n) v(o2p) v(o2n) v(xq.qp) v(xq.qn) v(inp0) v(inn0) v(i2p0) v(i2n0) v(d0_1) v(k1b_1) v(d0_2) v(d0_q)
.tran 0.5n {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
linearize
wrdata rec.txt v(o1p) v(o1n) v(o2p) v(o2n) v(xq.qp) v(xq.qn) v(inp0) v(inn0) v(i2p0) v(i2n0) v(d0_1) v(k1b_1) v(d0_2) v(d0_q)
quit
.endc
.end
