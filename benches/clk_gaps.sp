* clk_gaps: clkgen alone: the non-overlap gaps of PHI1/PHI2 and of their complements, and when CLKH opens
*
* clkgen from a VDD ramp and RST_N (released after 1.5 us), the bench clock through a kit buffer as
* in the loop benches. The comparators' SET lines are stood in for by a kit delay cell on the bench
* clock (a decision ~0.4 ns after the rising edge, reset with the falling edge), so that CLKD runs as
* in the loop; the RES lines are low. Each phase line carries 40 fF more for the OTAs' CMFB switch
* gates (the wire loads are in the cell). Eight clocks after the reset's release are analysed.
*
* Prints, in ns: phase_gap_ns, the smallest of the four gaps (PHI1 falling to PHI2 rising and PHI2
* falling to PHI1 rising at 10 % of VDD; PHI1B rising to PHI2B falling and PHI2B rising to PHI1B
* falling at 90 % of VDD) over the analysed clocks; each gap's own smallest value; clkh_open_ns,
* the bench clock's falling edge (VDD/2 at CLKIN) to CLKH rising (VDD/2); phase_min_ns, the shortest
* PHI1 or PHI2 pulse at VDD/2; clkd_clkh_ns, the least time from CLKD falling to CLKH rising (VDD/2):
* the DACk1 drive latches close before the hold latches open. The plan of record asks for gaps of at
* least 2 ns and phases of more than 190 ns.
.include ../cells/clkgen.spice

.param fs=2.56e6 ts={1/fs}
VDD vdd 0 pwl(0 0 1u {vdd})
VSS vss 0 0
VCK ck0 0 pulse(0 {vdd} {ts} 1n 1n {ts/2-1n} {ts})
XCKB ck0 vss vss vdd vdd clkin sky130_fd_sc_hd__clkbuf_2
VRST rst0 0 pwl(0 0 1.5u 0 1.502u {vdd})
XRSB rst0 vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
VDONE done 0 0
* Comparator stand-in: SET rises ~0.4 ns after CLKIN, falls after it.
XSET clkin vss vss vdd vdd set sky130_fd_sc_hd__clkdlybuf4s50_1
XDUT vdd vss clkin rst_n done set vss set vss set vss set vss
+ clk clkd clkh phi1 phi1b phi2 phi2b lclk rst rstb clkgen
CL1 phi1 vss 40f
CL2 phi1b vss 40f
CL3 phi2 vss 40f
CL4 phi2b vss 40f

* Steps of at most 0.1 ns: the gaps are read to within a few tens of ps by interpolation.
.tran 0.1n {14*ts} 0 0.1n

.control
set num_threads=1
run
let vend = v(vdd)[length(v(vdd))-1]
let lo = 0.1*vend
let hi = 0.9*vend
let mid = 0.5*vend
let g12 = 1
let g21 = 1
let g12c = 1
let g21c = 1
let ckh = 0
let pw = 1
let dh = 1
* Clocks 6..13 (rising edges at k Ts): the reset is released before clock 4, RSYNC by clock 5.
foreach k 6 7 8 9 10 11 12 13
  let t0 = ($k - 0.25)*390.625e-9
* PHI1's pulse of the same clock starts half a clock before its rising edge.
  let t1 = ($k - 0.75)*390.625e-9
* A failed measure keeps its old value: start each from one that fails the row.
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = 1
  let f = -1
  let g = -1
  let h = -1
  meas tran a trig v(phi1) val=$&lo fall=1 td=$&t0 targ v(phi2) val=$&lo rise=1 td=$&t0
  meas tran b trig v(phi2) val=$&lo fall=1 td=$&t0 targ v(phi1) val=$&lo rise=1 td=$&t0
  meas tran c trig v(phi1b) val=$&hi rise=1 td=$&t0 targ v(phi2b) val=$&hi fall=1 td=$&t0
  meas tran d trig v(phi2b) val=$&hi rise=1 td=$&t0 targ v(phi1b) val=$&hi fall=1 td=$&t0
  meas tran e trig v(clkin) val=$&mid fall=1 td=$&t0 targ v(clkh) val=$&mid rise=1 td=$&t0
  meas tran f trig v(phi2) val=$&mid rise=1 td=$&t0 targ v(phi2) val=$&mid fall=1 td=$&t0
  meas tran g trig v(phi1) val=$&mid rise=1 td=$&t1 targ v(phi1) val=$&mid fall=1 td=$&t1
  meas tran h trig v(clkd) val=$&mid fall=1 td=$&t0 targ v(clkh) val=$&mid rise=1 td=$&t0
  let g12 = min(g12, a)
  let g21 = min(g21, b)
  let g12c = min(g12c, c)
  let g21c = min(g21c, d)
  let ckh = max(ckh, e)
  let pw = min(pw, min(f, g))
  let dh = min(dh, h)
end
let gmin = min(min(g12, g21), min(g12c, g21c))*1e9
let g12n = g12*1e9
let g21n = g21*1e9
let g12cn = g12c*1e9
let g21cn = g21c*1e9
let ckhn = ckh*1e9
let pwn = pw*1e9
let dhn = dh*1e9
echo "phase_gap_ns = $&gmin"
echo "gap_phi1_phi2_ns = $&g12n"
echo "gap_phi2_phi1_ns = $&g21n"
echo "gap_phi1b_phi2b_ns = $&g12cn"
echo "gap_phi2b_phi1b_ns = $&g21cn"
echo "clkh_open_ns = $&ckhn"
echo "phase_min_ns = $&pwn"
echo "clkd_clkh_ns = $&dhn"
quit
.endc
.end
