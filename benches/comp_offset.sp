comp_offset: input offset of comparator 3 (threshold +0.75 a) inside the quantizer, slow ramp through the summer
*
* One mismatch sample (signoff draws the seeds; this deck sets none). The whole quantizer
* (summer, ladder, four comparators) is simulated, so comparator 3 sees its real source: the
* summer's 38 kOhm Thevenin impedance with its resistor parasitics, the three other comparators'
* inputs on QP/QN (their hold capacitors while tracking), and its own reference filter from the ladder.
* Comparator 3 is the one measured: its threshold t3 = 6/52 (VREFP - VREFN) = 0.115 V runs both
* of its pairs furthest from balance, where the offset per unit of VT mismatch is largest.
*
* Stimulus: int2's outputs O2P/O2N (ideal sources) reach QP/QN through Rs2 of the summer; int1's
* outputs sit at VCM; ELD, DACk2 and dither inputs static at differential zero (D = 0011,
* K2 = 10, DT = 10) from kit tie cells. QP - QN ramps from t3 - 27 mV to t3 + 27 mV (+-5 sigma) in
* 36 clocks (1.5 mV a clock: 0.43 mV rms of quantization against a ~5 mV sigma, adding 0.4 %).
* Clock: 2.56 MHz through a kit AND (held low while RST_N is low) and a kit clock buffer.
* Load: Q3 drives a latch as in retime; every SET/RES drives clkgen's completion gate.
* Figures:
*   offset_mv  (QP - QN) just before the clock edge whose decision first sets Q3, minus the ideal
*              threshold 6/52 (VREFP - VREFN); signed, in mV
*   icomp_ua   average VDD current of one comparator (quantizer VDD / 4; the summer draws none
*              from VDD), 2.56 MHz, during the ramp
.include ../cells/quantizer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=390.625n alpha=0.769 ncyc=36 wramp=0.054
.param t3={6/52*(vrefp-vrefn)}
.param tr0=3u tr1={3u+ncyc*tclk}

* supplies and bench references (the macro's pins)
VDD   vdd   0 pwl(0 0 1u {vdd})
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCM   vcm   0 {vcm}
* active-low reset, released after the supply ramp
VRST  rst_n 0 pwl(0 0 1.5u 0 1.502u {vdd})

* clock: bench source -> kit AND with RST_N -> kit clock buffer -> quantizer CLK
VCK   ckin  0 pulse(0 {vdd} 2u 0.2n 0.2n {tclk/2-0.2n} {tclk})
XGCK  ckin rst_n 0 0 vdd vdd ckg sky130_fd_sc_hd__and2_1
XBCK  ckg 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* static logic inputs at differential zero, from kit tie cells
XTIE  0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* int2 outputs: differential ramp about VCM, into the summer's Rs2
VO2P  o2p 0 pwl(0 {vcm+(t3-wramp/2)/alpha/2} {tr0} {vcm+(t3-wramp/2)/alpha/2} {tr1} {vcm+(t3+wramp/2)/alpha/2})
VO2N  o2n 0 pwl(0 {vcm-(t3-wramp/2)/alpha/2} {tr0} {vcm-(t3-wramp/2)/alpha/2} {tr1} {vcm-(t3+wramp/2)/alpha/2})

* quantizer supply through a 0 V meter for the comparators' current
VMQ   vdd vddq 0
*      VDD  VSS VREFP VREFN VCM CLK O1P O1N O2P O2N D3 D2 D1 D0 DB3 DB2 DB1 DB0 K2A K2B K2AB K2BB DTA DTB DTAB DTBB
XQ    vddq 0   vrefp vrefn vcm clk vcm vcm o2p o2n lo lo hi hi hi hi lo lo hi  lo  lo   hi   hi  lo  lo   hi
+     q3 q2 q1 q0 qb3 qb2 qb1 qb0 s3 r3 s2 r2 s1 r1 s0 r0 quantizer

* next stage: retime's latch on Q3 (dlat, open while CLK is low, E from a kit inverter); Q2..Q0
* carry a kit inverter each, the same size as the latch's D-pin inverter (0.42/0.64 um), to keep
* the run short
XCKN  clk 0 0 vdd vdd ckn sky130_fd_sc_hd__clkinv_1
XF3   q3 ckn clk vdd 0 l3 l3b dlat
XL2   q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
XL1   q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
XL0   q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
* SET/RES of every comparator: clkgen's completion gates (o22ai_1, one input per line); the
* gates' inputs are the same on both lines of each comparator
XCD32 s3 r3 s2 r2 0 0 vdd vdd nd32 sky130_fd_sc_hd__o22ai_1
XCD10 s1 r1 s0 r0 0 0 vdd vdd nd10 sky130_fd_sc_hd__o22ai_1

.options reltol=1e-4

.control
set num_threads=1
save v(q3) v(qb3) v(xq.qp) v(xq.qn) v(vrefp) v(vrefn) i(vmq)
* reltol = 1e-4: at the default 1e-3 the time step across the latch's regeneration lets numerical
* error decide near-threshold inputs (+-3 mV of scatter, design note); 1e-4 gives the decisions
* of a 0.1 ns-step run, also with a 20 ns maximum step.
tran 1n 17.5u 0 20n
* first decision with Q3 = 1: Q3 - QB3 crosses zero upward (no supply value needed)
let dq3 = v(q3) - v(qb3)
meas tran t_set when dq3=0 rise=1 from=3u
* input 20 ns before it: inside the precharge phase, before the sampling edge
let t_in = t_set - 20e-9
let vq = v(xq.qp) - v(xq.qn)
meas tran vin find vq at=$&t_in
let vr = v(vrefp) - v(vrefn)
meas tran vref find vr at=2u
let offset_mv = 1000*(vin - 6/52*vref)
print offset_mv
meas tran iq avg i(vmq) from=3u to=17u
let icomp_ua = 1e6*iq/4
print icomp_ua
rusage time
.endc
.end
