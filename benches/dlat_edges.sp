dlat_edges: retime's latch, its outputs' crossings after it opens, for rising and falling data
*
* One dlat as retime's CLK-low latches use it (E from a kit inverter on CLK, EB = CLK), the bench
* clock (2.56 MHz, 0.3 ns edges) through a kit clkbuf_4 as CLK, D from a kit buf_1 moving 10 ns
* after a rising edge and toggling every clock, 50 fF on Q and on QB (about six DAC switch gates
* and the route). The DAC element switches at the mean of its Q and QB crossings (VDD/2), so that
* instant, after CLK's falling crossing, is what the loop sees.
* Figures (ns):
*   t_rise, t_fall   switching instant after CLK falls, for D rising and for D falling
*   skew_ns          rising minus falling, t_rise - t_fall: the part of the delay that depends on
*                    the data (positive when rising data switch the element later)
*   q_rise, qb_fall, q_fall, qb_rise   each output's crossing after CLK falls
*   hold1_mv, hold0_mv   how far the storage node S leaves its rail while the latch is closed
*                        (CLK high) and D moves the other way 10 ns into that phase: VDD - min(S)
*                        holding a 1 (clock 2), max(S) holding a 0 (clock 3), from 1 ns after
*                        the closing edge to 1 ns before the opening one, in mV (negative: S
*                        beyond the rail, the clock's feedthrough)
.param ts=390.625n
VDD vdd 0 {vdd}
VCK ck0 0 pulse(0 {vdd} {ts} 0.3n 0.3n {ts/2-0.3n} {ts})
XB  ck0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
XI  clk 0 0 vdd vdd ckn sky130_fd_sc_hd__clkinv_2
VD  d0 0 pulse(0 {vdd} {ts+10n} 0.3n 0.3n {ts} {2*ts})
XD  d0 0 0 vdd vdd d sky130_fd_sc_hd__buf_1
XL  d ckn clk vdd 0 q qb dlat
CQ  q  0 50f
CQB qb 0 50f
.tran 0.01n {6*ts} 0 0.05n
.control
set num_threads=1
run
meas tran vsup find v(vdd) at=100n
let h = vsup/2
meas tran tf1 when v(clk)=h fall=1
meas tran tf2 when v(clk)=h fall=2
meas tran tqr when v(q)=h rise=1
meas tran tqbf when v(qb)=h fall=1
meas tran tqf when v(q)=h fall=1
meas tran tqbr when v(qb)=h rise=1
let q_rise = (tqr - tf1)*1e9
let qb_fall = (tqbf - tf1)*1e9
let q_fall = (tqf - tf2)*1e9
let qb_rise = (tqbr - tf2)*1e9
let t_rise = (q_rise + qb_fall)/2
let t_fall = (q_fall + qb_rise)/2
let skew_ns = t_rise - t_fall
meas tran s1min min v(xl.s) from={2*390.625n+1n} to={2.5*390.625n-1n}
meas tran s0max max v(xl.s) from={3*390.625n+1n} to={3.5*390.625n-1n}
let hold1_mv = (vsup - s1min)*1000
let hold0_mv = s0max*1000
print q_rise qb_fall q_fall qb_rise t_rise t_fall skew_ns hold1_mv hold0_mv
quit
.endc
.end
