int1_noise: input-referred noise of integrator 1, 20 Hz-20 kHz, .noise estimate (schematic)
* int1 as in cells/int1.spice (Rin, dac1 at a static code, capbank1 at code 63, ota1, bias) loaded by
* int2's R2 and the summer's Rs1. ngspice has no periodic noise analysis: the SC CMFB is held static
* (PHI1 high) and its control node kept at its transient level through 1 GOhm (a common-mode node, so
* that resistor's noise does not reach the differential output); this is a .noise estimate of a
* clocked circuit. The DAC elements sit at a static differential zero (D = 0011, DACk1 idle), so all
* eight DAC resistors and both DACk1 pairs add their noise as in operation between transitions.
* Sparse solver (KLU breaks .noise). Output: vn_uv = input-referred noise, differential, uV rms.
.include ../cells/int1.spice

VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VREFP vrefp 0 dc {vrefp}
VREFN vrefn 0 dc {vrefn}
VCM vcm 0 dc {vcm}
IBIAS vdd ibias dc {ibias}
XBIAS vdd 0 ibias nb1 nb2 bias

* clocks: PHI1 held high until 4 us (RST_N low), then non-overlapping PHI1/PHI2; static PHI1 for .noise
VP1 p1s 0 dc {vdd} pulse({vdd} 0 4u 0.5n 0.5n 196.3n 390.625n)
VP1B p1bs 0 dc 0 pulse(0 {vdd} 4u 0.5n 0.5n 196.3n 390.625n)
VP2 p2s 0 dc 0 pulse(0 {vdd} 4.0035u 0.5n 0.5n 189.3n 390.625n)
VP2B p2bs 0 dc {vdd} pulse({vdd} 0 4.0035u 0.5n 0.5n 189.3n 390.625n)
XBP1 p1s 0 0 vdd vdd phi1 sky130_fd_sc_hd__clkbuf_2
XBP1B p1bs 0 0 vdd vdd phi1b sky130_fd_sc_hd__clkbuf_2
XBP2 p2s 0 0 vdd vdd phi2 sky130_fd_sc_hd__clkbuf_2
XBP2B p2bs 0 0 vdd vdd phi2b sky130_fd_sc_hd__clkbuf_2
VRSTN rstns 0 dc {vdd} pwl(0 0 4u 0 4.002u {vdd})
XBR rstns 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
XIR rstns 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* static logic through kit buffers: code 63; D = 0011, DB = 1100; DACk1 idle (A = 1, B = 0)
VH hi 0 dc {vdd} pwl(0 0 1u {vdd})
XBC5 hi 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
XBC4 hi 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
XBC3 hi 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
XBC2 hi 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
XBC1 hi 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
XBC0 hi 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD1 hi 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD0 hi 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBDB3 hi 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_1
XBDB2 hi 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_1
XBDB1 0 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_1
XBDB0 0 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_1
XBKA hi 0 0 vdd vdd k1a sky130_fd_sc_hd__buf_1
XBKB 0 0 0 vdd vdd k1b sky130_fd_sc_hd__buf_1
XBKAB 0 0 0 vdd vdd k1ab sky130_fd_sc_hd__buf_1
XBKBB hi 0 0 vdd vdd k1bb sky130_fd_sc_hd__buf_1

* differential input: VIN (the .noise input) in series with the P side, 100 Ohm source resistances
VIN vinps vcm dc 0 ac 1
RSP vinps vinp 100
RSN vcm vinn 100

XINT vdd 0 vinp vinn outp outn vcm vrefp vrefn nb1 phi1 phi1b phi2 phi2b rst rstb
+ d3 d2 d1 d0 db3 db2 db1 db0 k1a k1b k1ab k1bb c5 c4 c3 c2 c1 c0 int1
RCTL xint.xota.ctl ctlhold 1e9
VCTL ctlhold 0 dc 0.7

* next stage: int2's R2 = 162.3 kOhm and the summer's Rs1 = 1.186 MOhm per side, to VCM
XR2P outp vcm 0 sky130_fd_pr__res_high_po W=1 L=498.56
XR2N outn vcm 0 sky130_fd_pr__res_high_po W=1 L=498.56
XRs1P outp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1191.09
XRs1N outn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1191.09

.control
set num_threads=1
option sparse
save v(vdd) v(outp) v(outn) v(xint.xota.ctl)
* start-up from the VDD ramp and reset, then clocked CMFB
tran 2n 12u
let ocm = (v(outp)+v(outn))/2
let msk = time ge 11.21875u
let ocm_end = mean(ocm*msk)/mean(msk)
let ctl_end = mean(v(xint.xota.ctl)*msk)/mean(msk)
echo "start-up (transient): output CM $&ocm_end V, CMFB control $&ctl_end V at 12 us"
let vdd_end = v(vdd)[length(v(vdd))-1]
set vddv = "$&vdd_end"
set ocmv = "$&ocm_end"
set c0 = "$&ctl_end"
* PHI1 held for the small-signal analysis (DC values of the clock sources)
* ctl: secant steps until the operating point's output CM equals the transient's
alter vctl dc = $c0
op
let o = (v(outp)+v(outn))/2
set o0 = "$&o"
let cv = $c0 + 0.0005
set c1 = "$&cv"
foreach it 1 2 3 4 5
  alter vctl dc = $c1
  op
  let o = (v(outp)+v(outn))/2
  let st = ($ocmv - o)*($c1 - $c0)/(o - $o0 + 1e-9)
  if st gt 0.01
    let st = 0.01
  end
  if st lt -0.01
    let st = -0.01
  end
  let cn = $c1 + st
  set c0 = $c1
  set o0 = "$&o"
  set c1 = "$&cn"
end
alter vctl dc = $c1
op
let ocm_op = (v(outp)+v(outn))/2
echo "operating point: output CM $&ocm_op V, ctl $c1 V"
save all
noise v(outp,outn) vin dec 20 20 20k
let vn = inoise_total*1e6
echo "vn_uv = $&vn"
.endc
.end
