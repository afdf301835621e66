comp_decisions: decisions of the quantizer's four comparators against their overdrive, through the summer's real inputs
*
* One run, nominal devices. The whole quantizer (summer, ladder, reference filters, four
* comparators) is clocked as in adc_core: the bench clock through a kit clock buffer, then clkgen's
* CLK path (clkbuf_1 -> clkbuf_4 and the clkinv_1 on its input) into its route and the kit gate
* inputs it drives in clkgen and retime (lumped); every SET/RES drives clkgen's completion gate and
* each Q a kit inverter of about a retime latch's D-pin capacitance. With clkgen and retime whole
* (435 kit transistors) the run was some ten times slower (53 s for the first 3 us). The loop is frozen:
* ELD, DACk2 and dither inputs are static at differential zero (D = 0011, K2 = 10, DT = 10) from a
* kit tie cell, as a loop would hold them for a clock; references and VCM through 10 Ohm.
*
* Integrator outputs: each OTA output is an ideal source behind Zout = Rhf || L. Rhf is the output
* impedance above the loop's crossover, where the Miller capacitor closes stage 2 into a diode
* through Rz: Rz + 1/gm2 = 6 k + 3.3 k (ota2: gm2 ~0.3 mS) = 9.3 kOhm for int2 and 6 k + 1.8 k
* (ota1: gm2 ~0.55 mS) = 7.8 kOhm for int1; L = Rhf / (2 pi 6 MHz), the loop crossover (5.9-10 MHz
* for int1), so Zout falls to zero at DC as the feedback takes over (L/R = 27 ns). Only the
* routes' capacitance is on the nodes (45 fF on O2, 50 fF on O1); the OTAs' own output capacitance
* (drains, CMFB Cf, the integrating capacitor into the summing node) would hold them stiffer, so
* the kick sees a softer source than the real one. int1's outputs rest at VCM; int2's carry the
* stimulus, differential about VCM, into the summer's Rs2.
*
* Stimulus: QP - QN is set for one clock each at t_i + d, for the four thresholds t_i = +6, +2, -2,
* -6 ladder units (VREFP - VREFN)/52 (comparators 3, 2, 1, 0) and d = +-60, 30, 10, 3, 1.2, 0.3 mV
* (sign alternating, so each comparator of interest flips every clock): 48 clocks after 7 clocks
* at zero. Each level moves 10-20 ns after the CLK falling edge and holds through the next
* evaluation, as the slow integrator outputs do in the loop; the summer settles in ~15 ns. The
* summer's gain O2 -> QP - QN and its offset are taken from two operating points first (CLK low),
* so the levels land within ~0.1 mV of the intended ones; the overdrives judged are the measured
* ones.
* Judging: for every clock and every comparator i, the overdrive is (QP - QN) - (RPi - RNi), 1 ns
* before the bench clock's rising edge (1.5-2 ns before CLK reaches the comparators, so before
* the evaluation kick), and the decision is Qi - QBi 175 ns after the edge (before CLK falls).
* A decision is wrong when its sign differs from the overdrive's.
* Figures:
*   decision_errors    wrong decisions at |overdrive| >= 1 mV (of 192 decisions, 4 a clock)
*   worst_wrong_mv     the largest |overdrive| with a wrong decision, mV (0 if none)
*   errors_sub_mv      wrong decisions at |overdrive| < 1 mV (not judged: below the offset)
*   decisions_checked  decisions at |overdrive| >= 1 mV
*   kick_mv            the largest move of QP - QN toward zero within 3 ns of a rising edge, mV
* Every decision is written to decisions.txt in the run folder (clock, comparator, overdrive in
* mV, decision 1/0, wrong 1/0).
.include ../cells/quantizer.spice

.param ts=390.625n tu={(vrefp-vrefn)/52} fc=6e6
.param rhf2=9.3k rhf1=7.8k lhf2={rhf2/(2*3.14159265*fc)} lhf1={rhf1/(2*3.14159265*fc)}

* supplies: DC from the start, so that the calibration's operating points see the running circuit
VDD   vdd    0 {vdd}
VREFP vrefp0 0 {vrefp}
RREFP vrefp0 vrefp 10
VREFN vrefn0 0 {vrefn}
RREFN vrefn0 vrefn 10
VCM   vcm0   0 {vcm}
RCM   vcm0   vcm 10

* clock: 2.56 MHz, 1 ns edges, rising edges at n Ts, through a kit clock buffer as in the loop
* benches
VCK   ck0  0 pulse(0 {vdd} {ts} 1n 1n {ts/2-1n} {ts})
XCKB  ck0  0 0 vdd vdd clkin sky130_fd_sc_hd__clkbuf_2
XTIE  0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
* clkgen's CLK path: XBIN, XBCLK and XBCLKB with its route (Cw_clk 50 fF); adc_core's CLK route
* (40 fF); the kit gate inputs on CLK in clkgen (delay line, phase gates, reset latches, clock gate)
* and retime (eight latch gates), ~30 fF lumped
XBIN  clkin 0 0 vdd vdd cin sky130_fd_sc_hd__clkbuf_1
XBCLK cin   0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
XBCKB cin   0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_1
Cw_clk clk 0 50f
Cw_clk2 clk 0 40f
Cg_clk clk 0 30f
* clkgen's completion gates on every SET/RES, and their NOR with CLKB
XND32 s3 r3 s2 r2 0 0 vdd vdd nd32 sky130_fd_sc_hd__o22ai_1
XND10 s1 r1 s0 r0 0 0 vdd vdd nd10 sky130_fd_sc_hd__o22ai_1
XDEC  nd32 nd10 clkb 0 0 vdd vdd dec sky130_fd_sc_hd__nor3_1

* int1 outputs at VCM, int2 outputs carrying the stimulus; Zout = Rhf || L as above
RO1P  vcm0  o1p {rhf1}
LO1P  vcm0  o1p {lhf1}
RO1N  vcm0  o1n {rhf1}
LO1N  vcm0  o1n {lhf1}
CO1P  o1p 0 50f
CO1N  o1n 0 50f
* target QP - QN (V) for each clock, and the summer's gain and offset (set by the calibration)
VLEV  lev 0 pwl(0 0
+ {7.5*ts+10e-9} 0 {7.5*ts+20e-9} {6*tu+60e-3}
+ {8.5*ts+10e-9} {6*tu+60e-3} {8.5*ts+20e-9} {6*tu-60e-3}
+ {9.5*ts+10e-9} {6*tu-60e-3} {9.5*ts+20e-9} {6*tu+30e-3}
+ {10.5*ts+10e-9} {6*tu+30e-3} {10.5*ts+20e-9} {6*tu-30e-3}
+ {11.5*ts+10e-9} {6*tu-30e-3} {11.5*ts+20e-9} {6*tu+10e-3}
+ {12.5*ts+10e-9} {6*tu+10e-3} {12.5*ts+20e-9} {6*tu-10e-3}
+ {13.5*ts+10e-9} {6*tu-10e-3} {13.5*ts+20e-9} {6*tu+3e-3}
+ {14.5*ts+10e-9} {6*tu+3e-3} {14.5*ts+20e-9} {6*tu-3e-3}
+ {15.5*ts+10e-9} {6*tu-3e-3} {15.5*ts+20e-9} {6*tu+1.2e-3}
+ {16.5*ts+10e-9} {6*tu+1.2e-3} {16.5*ts+20e-9} {6*tu-1.2e-3}
+ {17.5*ts+10e-9} {6*tu-1.2e-3} {17.5*ts+20e-9} {6*tu+0.3e-3}
+ {18.5*ts+10e-9} {6*tu+0.3e-3} {18.5*ts+20e-9} {6*tu-0.3e-3}
+ {19.5*ts+10e-9} {6*tu-0.3e-3} {19.5*ts+20e-9} {2*tu+60e-3}
+ {20.5*ts+10e-9} {2*tu+60e-3} {20.5*ts+20e-9} {2*tu-60e-3}
+ {21.5*ts+10e-9} {2*tu-60e-3} {21.5*ts+20e-9} {2*tu+30e-3}
+ {22.5*ts+10e-9} {2*tu+30e-3} {22.5*ts+20e-9} {2*tu-30e-3}
+ {23.5*ts+10e-9} {2*tu-30e-3} {23.5*ts+20e-9} {2*tu+10e-3}
+ {24.5*ts+10e-9} {2*tu+10e-3} {24.5*ts+20e-9} {2*tu-10e-3}
+ {25.5*ts+10e-9} {2*tu-10e-3} {25.5*ts+20e-9} {2*tu+3e-3}
+ {26.5*ts+10e-9} {2*tu+3e-3} {26.5*ts+20e-9} {2*tu-3e-3}
+ {27.5*ts+10e-9} {2*tu-3e-3} {27.5*ts+20e-9} {2*tu+1.2e-3}
+ {28.5*ts+10e-9} {2*tu+1.2e-3} {28.5*ts+20e-9} {2*tu-1.2e-3}
+ {29.5*ts+10e-9} {2*tu-1.2e-3} {29.5*ts+20e-9} {2*tu+0.3e-3}
+ {30.5*ts+10e-9} {2*tu+0.3e-3} {30.5*ts+20e-9} {2*tu-0.3e-3}
+ {31.5*ts+10e-9} {2*tu-0.3e-3} {31.5*ts+20e-9} {-2*tu+60e-3}
+ {32.5*ts+10e-9} {-2*tu+60e-3} {32.5*ts+20e-9} {-2*tu-60e-3}
+ {33.5*ts+10e-9} {-2*tu-60e-3} {33.5*ts+20e-9} {-2*tu+30e-3}
+ {34.5*ts+10e-9} {-2*tu+30e-3} {34.5*ts+20e-9} {-2*tu-30e-3}
+ {35.5*ts+10e-9} {-2*tu-30e-3} {35.5*ts+20e-9} {-2*tu+10e-3}
+ {36.5*ts+10e-9} {-2*tu+10e-3} {36.5*ts+20e-9} {-2*tu-10e-3}
+ {37.5*ts+10e-9} {-2*tu-10e-3} {37.5*ts+20e-9} {-2*tu+3e-3}
+ {38.5*ts+10e-9} {-2*tu+3e-3} {38.5*ts+20e-9} {-2*tu-3e-3}
+ {39.5*ts+10e-9} {-2*tu-3e-3} {39.5*ts+20e-9} {-2*tu+1.2e-3}
+ {40.5*ts+10e-9} {-2*tu+1.2e-3} {40.5*ts+20e-9} {-2*tu-1.2e-3}
+ {41.5*ts+10e-9} {-2*tu-1.2e-3} {41.5*ts+20e-9} {-2*tu+0.3e-3}
+ {42.5*ts+10e-9} {-2*tu+0.3e-3} {42.5*ts+20e-9} {-2*tu-0.3e-3}
+ {43.5*ts+10e-9} {-2*tu-0.3e-3} {43.5*ts+20e-9} {-6*tu+60e-3}
+ {44.5*ts+10e-9} {-6*tu+60e-3} {44.5*ts+20e-9} {-6*tu-60e-3}
+ {45.5*ts+10e-9} {-6*tu-60e-3} {45.5*ts+20e-9} {-6*tu+30e-3}
+ {46.5*ts+10e-9} {-6*tu+30e-3} {46.5*ts+20e-9} {-6*tu-30e-3}
+ {47.5*ts+10e-9} {-6*tu-30e-3} {47.5*ts+20e-9} {-6*tu+10e-3}
+ {48.5*ts+10e-9} {-6*tu+10e-3} {48.5*ts+20e-9} {-6*tu-10e-3}
+ {49.5*ts+10e-9} {-6*tu-10e-3} {49.5*ts+20e-9} {-6*tu+3e-3}
+ {50.5*ts+10e-9} {-6*tu+3e-3} {50.5*ts+20e-9} {-6*tu-3e-3}
+ {51.5*ts+10e-9} {-6*tu-3e-3} {51.5*ts+20e-9} {-6*tu+1.2e-3}
+ {52.5*ts+10e-9} {-6*tu+1.2e-3} {52.5*ts+20e-9} {-6*tu-1.2e-3}
+ {53.5*ts+10e-9} {-6*tu-1.2e-3} {53.5*ts+20e-9} {-6*tu+0.3e-3}
+ {54.5*ts+10e-9} {-6*tu+0.3e-3} {54.5*ts+20e-9} {-6*tu-0.3e-3})
VQG   qgain 0 1
VQO   qoff  0 0
BO2P  o2sp 0 V = v(vcm0) + (v(lev) - v(qoff))/v(qgain)/2
BO2N  o2sn 0 V = v(vcm0) - (v(lev) - v(qoff))/v(qgain)/2
RO2P  o2sp o2p {rhf2}
LO2P  o2sp o2p {lhf2}
RO2N  o2sn o2n {rhf2}
LO2N  o2sn o2n {lhf2}
CO2P  o2p 0 45f
CO2N  o2n 0 45f

*      VDD VSS VREFP VREFN VCM CLK O1P O1N O2P O2N D3 D2 D1 D0 DB3 DB2 DB1 DB0 K2A K2B K2AB K2BB DTA DTB DTAB DTBB
XQ    vdd 0   vrefp vrefn vcm clk o1p o1n o2p o2n lo lo hi hi hi  hi  lo  lo  hi  lo  lo   hi   hi  lo  lo   hi
+     q3 q2 q1 q0 qb3 qb2 qb1 qb0 s3 r3 s2 r2 s1 r1 s0 r0 quantizer
* next stage: a kit inverter on each Q, about a retime latch's D-pin capacitance (~2 fF)
XL3   q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
XL2   q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
XL1   q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
XL0   q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1

.options reltol=1e-4

.control
set num_threads=1
* reltol = 1e-4 as in comp_offset (design notes, quantizer failure 3): at the default the time
* step across the regeneration decides near-threshold inputs.
save v(xq.qp) v(xq.qn) v(xq.rp0) v(xq.rn0) v(xq.rp1) v(xq.rn1) v(xq.rp2) v(xq.rn2) v(xq.rp3) v(xq.rn3)
+ v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3)
* the summer's DC gain O2P - O2N -> QP - QN and its offset: two operating points, CLK low
op
let qa = v(xq.qp) - v(xq.qn)
set qas = "$&qa"
alter vqo dc = -0.1
op
let qb = v(xq.qp) - v(xq.qn)
let gs = (qb - $qas)/0.1
set gss = "$&gs"
echo summer gain $gss offset $qas V
alter vqg dc = $gss
alter vqo dc = $qas
tran 1n 22.0703125u 0 20n
let vq = v(xq.qp) - v(xq.qn)
let vr0 = v(xq.rp0) - v(xq.rn0)
let vr1 = v(xq.rp1) - v(xq.rn1)
let vr2 = v(xq.rp2) - v(xq.rn2)
let vr3 = v(xq.rp3) - v(xq.rn3)
let dq0 = v(q0) - v(qb0)
let dq1 = v(q1) - v(qb1)
let dq2 = v(q2) - v(qb2)
let dq3 = v(q3) - v(qb3)
let nerr = 0
let nsub = 0
let nchk = 0
let worst = 0
let kmax = 0
echo "clock comparator overdrive_mv decision wrong" > decisions.txt
let j = 0
while j lt 48
  let te = (8 + j)*390.625e-9
  let tb = te - 1e-9
  let tk = te + 3e-9
  let tq = te + 175e-9
  meas tran vqb find vq at=$&tb > /dev/null
  meas tran vqlo min vq from=$&te to=$&tk > /dev/null
  meas tran vqhi max vq from=$&te to=$&tk > /dev/null
  let kk = (vqb gt 0)*(vqb - vqlo) + (vqb le 0)*(vqhi - vqb)
  if kk gt kmax
    let kmax = kk
  end
  foreach i 0 1 2 3
    meas tran vrb find vr$i at=$&tb > /dev/null
    meas tran dqa find dq$i at=$&tq > /dev/null
    let od = vqb - vrb
    let dec = dqa gt 0
    let wrong = (od*dqa) lt 0
    let odmv = 1000*od
    echo "$&j $i $&odmv $&dec $&wrong" >> decisions.txt
    if abs(od) ge 1e-3
      let nchk = nchk + 1
      if wrong
        let nerr = nerr + 1
        if abs(od) gt worst
          let worst = abs(od)
        end
      end
    else
      if wrong
        let nsub = nsub + 1
      end
    end
  end
  let j = j + 1
end
let decision_errors = nerr
let worst_wrong_mv = 1000*worst
let errors_sub_mv = nsub
let decisions_checked = nchk
let kick_mv = 1000*kmax
print decision_errors
print worst_wrong_mv
print errors_sub_mv
print decisions_checked
print kick_mv
rusage time
.endc
.end
