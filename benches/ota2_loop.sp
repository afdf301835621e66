ota2_loop: OTA2 in integrator 2 with its real load, differential and CM loop gain (Tian), codes 0 and 63
* The integrator is built here from the same cells and values as cells/int2.spice (ota2, 2 x R2,
* dac2, 2 x capbank2, reset TGs, wire loads), with a Tian probe between each OTA output and the rest
* of its net: a 0 V source (voltage injection) and a current source (current injection) per side.
* The integrator is a copy, not an .include of cells/int2.spice: inside the parent the OTA output,
* the arrays' bottom plates, the reset switches and the wire load share the port OUTP, so the probe
* has no place there. tests/test_bench_copies.py holds the copy to the cell (every device, its nets,
* model and values, with the probes closed).
* Its input: int1's outputs, here VCM through 100 Ohm. Load: the summer's Rs2 = 50 kOhm per side
* to VCM (the quantizer node sits near VCM).
*
* Flow: (1) transient from a VDD ramp with RST_N low for 4 us (PHI1 held, CMFB precharged), then
* clocked CMFB: start-up of the OTA (output CM settles at VCM, no latch to a rail) at code 63.
* (2) AC runs with the PHI switches held static (PHI1 high, then PHI2 high): the SC CMFB control node
* has no DC path with the switches static: it is held through 1 GOhm (open above ~100 Hz) at the level
* that gives the output CM of the end of the transient (a few secant steps on the operating point);
* every other DC level is the circuit's own.
* Differential loop: Tian at the OTA outputs, T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y) with
* voltage injection, Ti = -i(x)/i(y) with current injection (x: OTA side, y: load side).
* Common-mode loop: the SC CMFB loop lies inside the OTA (outputs -> Cf/Cs -> ctl -> sinks), so it is
* taken from the two-port between the output CM and the ctl node (current injections at both): the
* non-reciprocal part of its Y matrix is the sinks' gm, whose return ratio is the CM loop gain.
* Figures, each the worst over codes 0 and 63 and both static PHI states:
*   gain_db   OTA differential gain with its integrator load at 10 Hz: from the two injection runs
*             (vx = Au vin - Zd ix in both) Au and Zd, then Au Zl/(Zl + Zd) with Zl = vy/ix
*   pm_deg    differential loop phase margin at the last 0 dB crossing
*   cm_pm_deg common-mode loop phase margin
*   cm1_pm_deg stage-1 common-mode loop phase margin (x1/x2 -> Rcm/Ccm -> cm1 -> PMOS load gates):
*             the same two-port, between the stage-1 outputs' CM and cm1

* --- supplies, references, bias --------------------------------------------------------------
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VREFP vrefp 0 dc {vrefp}
VREFN vrefn 0 dc {vrefn}
VCM vcm 0 dc {vcm}
IBIAS vdd ibias dc {ibias}
XBIAS vdd 0 ibias nb1 nb2 bias

* --- clocks and logic through kit cells --------------------------------------------------------
* fs = 2.56 MHz; PHI1 held high until 4 us (RST_N low), then non-overlapping PHI1/PHI2 with 3 ns gaps
VP1 p1s 0 dc {vdd} pulse({vdd} 0 4u 0.5n 0.5n 196.3n 390.625n)
VP1B p1bs 0 dc 0 pulse(0 {vdd} 4u 0.5n 0.5n 196.3n 390.625n)
VP2 p2s 0 dc 0 pulse(0 {vdd} 4.0035u 0.5n 0.5n 189.3n 390.625n)
VP2B p2bs 0 dc {vdd} pulse({vdd} 0 4.0035u 0.5n 0.5n 189.3n 390.625n)
XBP1 p1s 0 0 vdd vdd phi1 sky130_fd_sc_hd__clkbuf_2
XBP1B p1bs 0 0 vdd vdd phi1b sky130_fd_sc_hd__clkbuf_2
XBP2 p2s 0 0 vdd vdd phi2 sky130_fd_sc_hd__clkbuf_2
XBP2B p2bs 0 0 vdd vdd phi2b sky130_fd_sc_hd__clkbuf_2
* RST_N low for 4 us; RST = not RST_N, RSTB = RST_N
VRSTN rstns 0 dc {vdd} pwl(0 0 4u 0 4.002u {vdd})
XBR rstns 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
XIR rstns 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* static code C[5:0] (63 for the transient; the AC runs alter it), through kit buffers
VC5 c5s 0 dc {vdd} pwl(0 0 1u {vdd})
VC4 c4s 0 dc {vdd} pwl(0 0 1u {vdd})
VC3 c3s 0 dc {vdd} pwl(0 0 1u {vdd})
VC2 c2s 0 dc {vdd} pwl(0 0 1u {vdd})
VC1 c1s 0 dc {vdd} pwl(0 0 1u {vdd})
VC0 c0s 0 dc {vdd} pwl(0 0 1u {vdd})
XBC5 c5s 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
XBC4 c4s 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
XBC3 c3s 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
XBC2 c2s 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
XBC1 c1s 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
XBC0 c0s 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
* DAC at a differential zero: D = 0011, DB = 1100
VH hi 0 dc {vdd} pwl(0 0 1u {vdd})
XBD3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD1 hi 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD0 hi 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBDB3 hi 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_1
XBDB2 hi 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_1
XBDB1 0 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_1
XBDB0 0 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_1

* --- input: int1's outputs, here at VCM through 100 Ohm -----------------------------------------
RSP vcm vinp 100
RSN vcm vinn 100

* --- integrator 2 (as cells/int2.spice) with the loop probes -----------------------------------
XR2p_1 vinp r2p_1 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_2 r2p_1 r2p_2 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_3 r2p_2 r2p_3 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2p_4 r2p_3 sp 0 sky130_fd_pr__res_high_po W=1 L=123.76
Ce_r2p_1 r2p_1 0 13.7f
Ce_r2p_2 r2p_2 0 13.7f
Ce_r2p_3 r2p_3 0 13.7f
XR2n_1 vinn r2n_1 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_2 r2n_1 r2n_2 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_3 r2n_2 r2n_3 0 sky130_fd_pr__res_high_po W=1 L=123.76
XR2n_4 r2n_3 sn 0 sky130_fd_pr__res_high_po W=1 L=123.76
Ce_r2n_1 r2n_1 0 13.7f
Ce_r2n_2 r2n_2 0 13.7f
Ce_r2n_3 r2n_3 0 13.7f
XOTA vdd 0 sp sn oxp oxn vcm nb2 phi1 phi1b phi2 phi2b ota2
XDAC vdd 0 vrefp vrefn sp sn d3 d2 d1 d0 db3 db2 db1 db0 dac2
XCBP vdd 0 sn outp vcm c5 c4 c3 c2 c1 c0 capbank2
XCBN vdd 0 sp outn vcm c5 c4 c3 c2 c1 c0 capbank2
XRSPn outp rst sn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSPp outp rstb sn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNn outn rst sp 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNp outn rstb sp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_sp sp 0 15f
Cw_sn sn 0 15f
Cw_outp outp 0 25f
Cw_outn outn 0 25f
* Tian probes: x = OTA side (oxp/oxn), y = load side (outp/outn)
VPRP oxp outp dc 0 ac 0
VPRN oxn outn dc 0 ac 0
IPRP 0 outp dc 0 ac 0
IPRN 0 outn dc 0 ac 0
* stage-1 CM loop (x1/x2 -> Rcm/Ccm -> cm1 -> PMOS load gates): current injections at the stage-1
* outputs (CM) and at cm1, inside the OTA; no element is opened, so the DC point is the circuit's own
IX1 0 xota.x1 dc 0 ac 0
IX2 0 xota.x2 dc 0 ac 0
ICM1 0 xota.cm1 dc 0 ac 0
* CMFB control node: DC level from the transient, held through 1 GOhm during the AC runs
RCTL xota.ctl ctlhold 1e9
ICTL 0 xota.ctl dc 0 ac 0
VCTL ctlhold 0 dc 0.75

* --- next stage: the summer's Rs2 = 50 kOhm per side to VCM -----------------------------------
XRs2P outp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=49.29
XRs2N outn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=49.29

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(oxp) v(oxn) v(sp) v(sn) v(xota.ctl) v(xota.x1) v(xota.x2) v(xota.cm1) i(vprp) i(vprn)
* (1) start-up from the VDD ramp and reset, code 63
tran 2n 16u
let ocm = (v(outp)+v(outn))/2
let odm = v(outp)-v(outn)
* averages over the last clock period (masked mean of the time points)
let msk = time ge 15.21875u
let ocm_end = mean(ocm*msk)/mean(msk)
let odm_end = mean(odm*msk)/mean(msk)
let ctl_end = mean(v(xota.ctl)*msk)/mean(msk)
let aft = time ge 1u
let ocm_min = vecmin(ocm*aft + 9*(1-aft))
let ocm_max = vecmax(ocm*aft)
echo "start-up (transient, code 63): output CM $&ocm_end V (range $&ocm_min to $&ocm_max V after 1 us), differential $&odm_end V, CMFB control $&ctl_end V at 16 us"
let vdd_end = v(vdd)[length(v(vdd))-1]
set vddv = "$&vdd_end"
set ctlv = "$&ctl_end"
set ocmv = "$&ocm_end"
* (2) loop gain, PHI static; worst over codes 0/63 and PHI1/PHI2 held
set g_w = 1e9
set pm_w = 1e9
set cm_w = 1e9
set cm1_w = 1e9
foreach code 0 63
  if $code = 0
    set vb = 0
  else
    set vb = $vddv
  end
  alter vc5 dc = $vb
  alter vc4 dc = $vb
  alter vc3 dc = $vb
  alter vc2 dc = $vb
  alter vc1 dc = $vb
  alter vc0 dc = $vb
  foreach ph 1 2
    if $ph = 1
      set v1 = $vddv
      set v2 = 0
    else
      set v1 = 0
      set v2 = $vddv
    end
    alter vp1 dc = $v1
    alter vp1b dc = $v2
    alter vp2 dc = $v2
    alter vp2b dc = $v1
    * DC level of ctl: secant steps until the operating point's output CM equals the transient's
    set c0 = $ctlv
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
    echo "code $code, PHI$ph held: operating point output CM $&ocm_op V, ctl $c1 V"
    * differential loop: Tian at the OTA outputs. Voltage injection (DM) ...
    alter @iprp[acmag] = 0
    alter @iprn[acmag] = 0
    alter @ictl[acmag] = 0
    alter @vprp[acmag] = 0.5
    alter @vprn[acmag] = 0.5
    alter @vprn[acphase] = 180
    ac dec 20 10 1g
    let vx = v(oxp)-v(oxn)
    let vy = v(outp)-v(outn)
    let vi = v(sp)-v(sn)
    let ix = i(vprp)-i(vprn)
    set pv = $curplot
    * ... and current injection (DM)
    alter @vprp[acmag] = 0
    alter @vprn[acmag] = 0
    alter @iprp[acmag] = 0.5
    alter @iprn[acmag] = 0.5
    alter @iprn[acphase] = 180
    ac dec 20 10 1g
    let vx2 = v(oxp)-v(oxn)
    let vi2 = v(sp)-v(sn)
    let ix2 = i(vprp)-i(vprn)
    let vx1 = {$pv}.vx
    let vy1 = {$pv}.vy
    let vi1 = {$pv}.vi
    let ix1 = {$pv}.ix
    let tv = -vx1/vy1
    let ti = -ix2/(ix2+1)
    let tl = (tv*ti-1)/(tv+ti+2)
    * OTA gain with its load: vx = Au vi - Zd ix in both runs gives Au and Zd; load Zl = vy/ix
    let det = ix1*vi2 - vi1*ix2
    let au = (ix1*vx2 - vx1*ix2)/det
    let zd = (vi1*vx2 - vi2*vx1)/det
    let zl = vy1/ix1
    let al = au*zl/(zl+zd)
    let adb = db(al[0])
    set pd = $curplot
    * common-mode (SC CMFB) loop: the loop lies inside the OTA (outputs -> Cf/Cs -> ctl -> sinks), so it
    * is taken from the two-port between the output CM and the control node: currents injected at the
    * outputs (CM) and at ctl give the 2x2 Y matrix; its non-reciprocal part is the sinks' gm, and
    * T = gm Yf/(Yo Yc + Yf (Yo + Yc)) is their return ratio (Yf: the caps between the ports, Yo/Yc:
    * the rest of each node's admittance). Only the sinks couple ctl to the outputs actively.
    alter @iprn[acphase] = 0
    ac dec 20 10 1g
    let zoo = (v(outp)+v(outn))/2
    let zco = v(xota.ctl)
    set pc = $curplot
    alter @iprp[acmag] = 0
    alter @iprn[acmag] = 0
    alter @ictl[acmag] = 1
    ac dec 20 10 1g
    let zoc = (v(outp)+v(outn))/2
    let zcc = v(xota.ctl)
    let zoo1 = {$pc}.zoo
    let zco1 = {$pc}.zco
    let dz = zoo1*zcc - zoc*zco1
    let yoo = zcc/dz
    let yoc = -zoc/dz
    let yco = -zco1/dz
    let ycc = zoo1/dz
    let yf = -yco
    let gmc = yoc - yco
    let yo = yoo + yco
    let yc = ycc + yco
    let tcm = gmc*yf/(yo*yc + yf*(yo+yc))
    set pm2 = $curplot
    * stage-1 CM loop, the same two-port at the stage-1 outputs' CM (x) and cm1: the only active
    * coupling from cm1 to x is the loads' gm (cm1 reaches nothing else but through Rcm, Ccm and the
    * loads' gate capacitance), so gm = y_xc - y_cx and T1 = gm Yf/(Yx Yc + Yf (Yx + Yc)) is the
    * loads' return ratio
    alter @ictl[acmag] = 0
    alter @ix1[acmag] = 0.5
    alter @ix2[acmag] = 0.5
    ac dec 20 10 1g
    let zxx = (v(xota.x1)+v(xota.x2))/2
    let zcx = v(xota.cm1)
    set px = $curplot
    alter @ix1[acmag] = 0
    alter @ix2[acmag] = 0
    alter @icm1[acmag] = 1
    ac dec 20 10 1g
    alter @icm1[acmag] = 0
    let zxc = (v(xota.x1)+v(xota.x2))/2
    let zcc1 = v(xota.cm1)
    let zxx1 = {$px}.zxx
    let zcx1 = {$px}.zcx
    let dz1 = zxx1*zcc1 - zxc*zcx1
    let y1xx = zcc1/dz1
    let y1xc = -zxc/dz1
    let y1cx = -zcx1/dz1
    let y1cc = zxx1/dz1
    let y1f = -y1cx
    let gm1 = y1xc - y1cx
    let y1x = y1xx + y1cx
    let y1c = y1cc + y1cx
    let tcm1 = gm1*y1f/(y1x*y1c + y1f*(y1x+y1c))
    foreach mode 1 2 3
      if $mode = 1
        let tt = {$pd}.tl
        let adb = {$pd}.adb
      end
      if $mode = 2
        let tt = {$pm2}.tcm
      end
      if $mode = 3
        let tt = tcm1
      end
      let mag = abs(tt)
      let phs = 180/pi*cph(tt)
      let fr = real(frequency)
      let n = length(mag)
      let i = 0
      let ic = -1
      while i < n-1
        if (mag[i] ge 1) & (mag[i+1] lt 1)
          let ic = i
        end
        let i = i + 1
      end
      if ic ge 0
        let l0 = ln(mag[ic])
        let l1 = ln(mag[ic+1])
        let a = l0/(l0-l1)
        let phc = phs[ic] + a*(phs[ic+1]-phs[ic])
        let fc = fr[ic]*exp(a*ln(fr[ic+1]/fr[ic]))
        let pmv = 180 + phc
      else
        let fc = 0
        let pmv = 180
      end
      let t0 = db(mag[0])
      if $mode = 1
        echo "code $code, PHI$ph held, differential: OTA gain $&adb dB at 10 Hz (loaded), loop gain $&t0 dB at 10 Hz, crossover $&fc Hz, phase margin $&pmv deg"
        if adb lt $g_w
          set g_w = "$&adb"
        end
        if pmv lt $pm_w
          set pm_w = "$&pmv"
        end
      end
      if $mode = 2
        echo "code $code, PHI$ph held, common mode: loop gain $&t0 dB at 10 Hz, crossover $&fc Hz, phase margin $&pmv deg"
        if pmv lt $cm_w
          set cm_w = "$&pmv"
        end
      end
      if $mode = 3
        echo "code $code, PHI$ph held, stage-1 common mode: loop gain $&t0 dB at 10 Hz, crossover $&fc Hz, phase margin $&pmv deg"
        if pmv lt $cm1_w
          set cm1_w = "$&pmv"
        end
      end
    end
  end
end
echo "gain_db = $g_w"
echo "pm_deg = $pm_w"
echo "cm_pm_deg = $cm_w"
echo "cm1_pm_deg = $cm1_w"
.endc
.end
