cm_step: common-mode current step into each OTA's outputs, on the clocked integrators after start-up
* int1 and int2 as the macro builds them (cells/int1.spice, cells/int2.spice: OTA, resistors, DAC,
* two capacitor arrays, reset switches), loaded as in adc_core: int1 drives int2's R2 and the
* summer's Rs1, int2 the summer's Rs2, inside the quantizer (summer, ladder, four StrongARMs,
* clocked); adc_core's wire loads between the blocks. The project's clkgen makes CLK, PHI1/PHI2 and
* RST/RSTB from a bench clock; VDD ramps over 1 us with RST_N low for 2 us, as in the loop benches.
* The differential loop is open and quiet: the inputs sit at VCM through 100 Ohm, DAC1/DAC2/ELD at
* a static differential zero (D = 0011, DB = 1100), DACk1, DACk2 and dither idle (A = 1, B = 0),
* all from kit buffers, so the output common mode moves only with the CM loops.
*
* Disturbance: ISTEP into OUTP and into OUTN of one OTA (equal currents: a pure CM step), 1 ns
* edge, on for the rest of the run. 2 uA a side is the current that a 0.2 V step of the input
* common mode drives through each Rin = 100 kOhm into int1's summing nodes and on through the
* integrating capacitor into the OTA's output, until the summing nodes follow (about a
* microsecond); int2 sees 1.2 uA from a 0.2 V CM step of int1's outputs through R2 = 162 kOhm, so
* 2 uA covers it. It is 4 % (OTA1) and 8 % (OTA2) of the stage-2 current, so the loops stay linear,
* and the deviation it makes (a few mV) stands well above the CM ripple of the clocked CMFB.
* OTA1 is stepped after 60 clocks (the start-up's CM transient has mostly died away: the SC CMFB's
* planned correction time constant is about 4 clocks), OTA2 36 clocks later, so each has 36 clocks
* to itself; each step falls a quarter period after a rising bench-clock edge (inside PHI2).
* Code 0: the heaviest CM load on the OTA outputs (the 63 off units hang from the outputs to VCM).
* Code 63 read the same within 1 % at tt and ff_hot (design notes, "Common-mode loops on the
* sampled circuit").
*
* The circuit is run twice on the same grid: without the steps (the reference) and with them. The
* reference holds what is left of the start-up (at ss_cold OTA1's output CM still drifts by about
* 0.13 mV a clock after 56 clocks) and the clock's ripple; taking it away leaves the steps' response.
* reltol = 1e-4: at ngspice's default 1e-3 the two runs drifted apart by 0.1-0.2 mV within 30
* clocks, as much as the settling band (2.6 times the analysis time).
* Record: the outputs' common modes and the CMFB control nodes on a grid of Ts/64 from 4 clocks
* before the first step, rec.txt and its reference rec_ref.txt. ctsd.cmstep reads them (post
* command) and prints, per OTA, on the record less its reference:
*   NAME_dev_mv          the largest deviation of the clock-averaged output CM from its level over
*                        the 4 clocks before the step (mV)
*   NAME_shift_mv        the settled CM shift (mean of the last 4 of the 32 clocks judged): the
*                        CMFB's finite loop gain leaves ISTEP / (sinks' gm) at DC (mV)
*   NAME_overshoot_pct   the largest excursion of the clock-averaged CM past its settled level after
*                        the peak, on the far side from the peak, % of NAME_dev_mv (ringing, and the
*                        clock-to-clock alternation of a sampled loop near its limit, show here)
*   NAME_settle_clocks   clocks after the step until every clock average stays within the band
*                        (2 % of NAME_dev_mv) of the settled level; 33 if it never does in 32
*   NAME_peak_excess_pct how much of the peak the sampled correction takes back, % of the peak (the
*                        CMFB's continuous-time sense against its DC level shift)
*   NAME_raw_peak_mv     the largest deviation not clock-averaged (a ringing inside a clock)
*   NAME_ripple_mv       the largest peak-to-peak CM within one settled clock (the CMFB's switching)
*   NAME_base_drift_uv, NAME_ref_drift_uv: the two runs' disagreement before the step, and the
*                        reference's own drift over the 32 clocks (what the subtraction took out)
* Clock averages are taken over whole periods from the step on, so each holds one PHI1 and one
* PHI2 and the ripple of the switching cancels.
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/quantizer.spice

.param ts=390.625n istep=2u son=1
.param t1={60.25*ts} t2={96.25*ts} trec={56.25*ts} tstop={132.25*ts}

* --- supplies, references, bias (as the loop benches) -------------------------------------------
VDD    vdd    0 pwl(0 0 1u {vdd})
VBENCH vbench 0 pwl(0 0 1u {vdd})
VREFP  vrefp0 0 {vrefp}
RREFP  vrefp0 vrefp 10
VREFN  vrefn0 0 {vrefn}
RREFN  vrefn0 vrefn 10
VCM    vcm0   0 {vcm}
RCM    vcm0   vcm 10
IBIAS  vbench ibias {ibias}
XBIAS  vdd 0 ibias nb1 nb2 bias

* --- clock and reset into clkgen ---------------------------------------------------------------
* 2.56 MHz, 1 ns edges, rising edges at n Ts, through a kit clock buffer; RST_N low for 2 us
VCK  ck0  0 pulse(0 {vdd} {ts} 1n 1n {ts/2-1n} {ts})
XCKB ck0  0 0 vbench vbench clkin sky130_fd_sc_hd__clkbuf_2
VRST rst0 0 pwl(0 0 2u 0 2.002u {vdd})
XRSB rst0 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
* CAL_DONE high: the logic clock is stopped, as after the freeze
XCLK vdd 0 clkin rst_n hi s3 r3 s2 r2 s1 r1 s0 r0
+ clk clkd clkh phi1 phi1b phi2 phi2b lclk rst rstb clkgen

* --- static logic through kit buffers ------------------------------------------------------------
* code C[5:0] = 0 through adc_core's code buffers
VH   hi  0 pwl(0 0 1u {vdd})
VC   cs  0 0
XBC5 cs 0 0 vdd vdd cb5 sky130_fd_sc_hd__buf_2
XBC4 cs 0 0 vdd vdd cb4 sky130_fd_sc_hd__buf_2
XBC3 cs 0 0 vdd vdd cb3 sky130_fd_sc_hd__buf_2
XBC2 cs 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_2
XBC1 cs 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_2
XBC0 cs 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_2
* DAC1, DAC2 and ELD at differential zero: D = 0011, DB = 1100
XBD3  0  0 0 vbench vbench d3  sky130_fd_sc_hd__buf_1
XBD2  0  0 0 vbench vbench d2  sky130_fd_sc_hd__buf_1
XBD1  hi 0 0 vbench vbench d1  sky130_fd_sc_hd__buf_1
XBD0  hi 0 0 vbench vbench d0  sky130_fd_sc_hd__buf_1
XBDB3 hi 0 0 vbench vbench db3 sky130_fd_sc_hd__buf_1
XBDB2 hi 0 0 vbench vbench db2 sky130_fd_sc_hd__buf_1
XBDB1 0  0 0 vbench vbench db1 sky130_fd_sc_hd__buf_1
XBDB0 0  0 0 vbench vbench db0 sky130_fd_sc_hd__buf_1
* DACk1, DACk2, dither idle: A = 1, B = 0 (complements AB = 0, BB = 1)
XBKA  hi 0 0 vbench vbench ka  sky130_fd_sc_hd__buf_1
XBKB  0  0 0 vbench vbench kb  sky130_fd_sc_hd__buf_1
XBKAB 0  0 0 vbench vbench kab sky130_fd_sc_hd__buf_1
XBKBB hi 0 0 vbench vbench kbb sky130_fd_sc_hd__buf_1

* --- input at VCM through 100 Ohm a side ---------------------------------------------------------
RSP vcm vinp 100
RSN vcm vinn 100

* --- the two integrators and the quantizer, wired as in adc_core ---------------------------------
XI1 vdd 0 vinp vinn o1p o1n vcm vrefp vrefn nb1 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 ka kb kab kbb cb5 cb4 cb3 cb2 cb1 cb0 int1
XI2 vdd 0 o1p o1n o2p o2n vcm vrefp vrefn nb2 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 cb5 cb4 cb3 cb2 cb1 cb0 int2
XQ vdd 0 vrefp vrefn vcm clk o1p o1n o2p o2n d3 d2 d1 d0 db3 db2 db1 db0
+ ka kb kab kbb ka kb kab kbb cq3 cq2 cq1 cq0 cqb3 cqb2 cqb1 cqb0
+ s3 r3 s2 r2 s1 r1 s0 r0 quantizer
* adc_core's wire loads between the blocks; the comparators' outputs load as retime's latch inputs
Cw_o1p o1p 0 25f
Cw_o1n o1n 0 25f
Cw_o2p o2p 0 20f
Cw_o2n o2n 0 20f
Cw_clk clk 0 40f
CLQ3 cq3 0 5f
CLQ2 cq2 0 5f
CLQ1 cq1 0 5f
CLQ0 cq0 0 5f

* --- the CM steps: equal currents into both outputs of one OTA -----------------------------------
* (son = 0: the reference run, the same transient without them)
IS1P 0 o1p pwl(0 0 {t1} 0 {t1+1n} {son*istep})
IS1N 0 o1n pwl(0 0 {t1} 0 {t1+1n} {son*istep})
IS2P 0 o2p pwl(0 0 {t2} 0 {t2+1n} {son*istep})
IS2N 0 o2n pwl(0 0 {t2} 0 {t2+1n} {son*istep})

* Trapezoidal integration with KLU and a 20 ns step limit, as the loop benches (gear would damp a
* regenerating comparator at its metastable point: design notes, "The loop benches' solver"), and
* reltol = 1e-4 (above).
.option klu method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(o2p) v(o2n) v(xi1.xota.ctl) v(xi2.xota.ctl) v(vdd)
* the reference run without the steps, then the run with them
foreach son 0 1
  alterparam son=$son
  reset
  * Ts/64 grid from trec = 56.25 Ts to tstop = 132.25 Ts (the .params above), 20 ns step limit
  tran 6.103515625n 51.66015625u 21.97265625u 20n
  rusage time
  let cm1 = (v(o1p)+v(o1n))/2
  let cm2 = (v(o2p)+v(o2n))/2
  let ctl1 = v(xi1.xota.ctl)
  let ctl2 = v(xi2.xota.ctl)
  linearize cm1 cm2 ctl1 ctl2
  if $son = 0
    wrdata rec_ref.txt cm1 cm2 ctl1 ctl2
  else
    wrdata rec.txt cm1 cm2 ctl1 ctl2
  end
  destroy all
end
quit
.endc
.end
