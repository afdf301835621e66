capbank: capbank1 capacitance BOT-TOP at all 64 codes and step DNL (mismatch samples drawn by signoff)
* capbank1 as integrator 1 sees it: TOP (the virtual-ground side) held at VCM, an AC ground; BOT (the
* OTA output side) driven at VCM + 1 V AC through 10 Ohm. C(code) = Im(i(TOP)/v(BOT))/(2 pi f) at 100 kHz:
* the off bits load BOT but carry no current into TOP, as in the integrator. Code bits from a
* parameter through kit buffers; one run steps the code with alterparam/reset. The deck sets no seed.
* DNL of step k = (C(k) - C(k-1))/mean step - 1 in LSB of the mean step (C(63) - C(0))/63.
* Figures: dnl_lsb = max |DNL| over the 63 steps; monotonic = 1 if every step is positive.
.param code = 63
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VCM vcm 0 dc {vcm}
VTOP top vcm dc 0
VBOT bots vcm dc 0 ac 1
RBOT bots bot 10
* code bits: bit k of the parameter code
VC5 c5s 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
VC4 c4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
VC3 c3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VC2 c2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0s 0 dc {vdd*(code-2*floor(code/2))}
XBC5 c5s 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
XBC4 c4s 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
XBC3 c3s 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
XBC2 c2s 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
XBC1 c1s 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
XBC0 c0s 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
XDUT vdd 0 top bot vcm c5 c4 c3 c2 c1 c0 capbank1

.control
set num_threads=1
* start-up: VDD ramp with the code at 63 (the array has no reset of its own)
tran 5n 2u
let vdd_end = v(vdd)[length(v(vdd))-1]
echo "start-up: VDD $&vdd_end V at 2 us"
set clist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $k
  reset
  ac lin 1 100k 100k
  let cc = imag(i(vtop)/v(bot))/(2*pi*100e3)
  set clist = ( $clist $&cc )
end
let c0v = 0
let c63v = 0
let n = 0
foreach c $clist
  if n eq 0
    let c0v = $c
  end
  if n eq 63
    let c63v = $c
  end
  let n = n + 1
end
let lsb = (c63v - c0v)/63
let cf = c0v*1e12
let cl = c63v*1e12
let lsbf = lsb*1e15
echo "capacitance: $&cf pF at code 0, $&cl pF at code 63, mean step $&lsbf fF"
let dmax = 0
let mono = 1
let n = 0
let cprev = 0
foreach c $clist
  if n gt 0
    let dnl = ($c - cprev)/lsb - 1
    if abs(dnl) gt dmax
      let dmax = abs(dnl)
    end
    if ($c - cprev) le 0
      let mono = 0
    end
  end
  let cprev = $c
  let n = n + 1
end
echo "dnl_lsb = $&dmax"
echo "monotonic = $&mono"
.endc
.end
