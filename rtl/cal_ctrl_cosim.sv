// cal_ctrl_cosim: cal_ctrl with one input and one output vector, for ngspice's d_cosim model
// (Verilator through `ngspice vlnggen`, which would otherwise reorder single-bit ports), and the
// window trace of the co-simulation bench (design review RV-17).
//
//   din[6:0]   = {clk, rst_n, cal_fast, q[3:0]}
//   dout[28:0] = {k1[1:0], k2[1:0], dith[1:0], code[5:0], cal_done, cal_sat,
//                 t_cor, t_ones[2:0], t_wtog, t_up, t_dn, t_wsum[7:0]}
//
// In the d_cosim instance the FIRST node of each vector is the MOST significant bit:
//   a<name> [clk rst_n cal_fast q3 q2 q1 q0]
//          [k1a k1b k2a k2b dta dtb c5 c4 c3 c2 c1 c0 cal_done cal_sat
//           t_cor t_o2 t_o1 t_o0 t_wtog t_up t_dn t_s7 .. t_s0] null <model>
// The shim that vlnggen builds shifts an int by the bit index: keep each vector under 32 bits.
//
// Trace (flops on clk beside the controller's, reading its signals at the same edge; nothing
// here feeds back into it). Each holds from one rising edge to the next:
//   t_cor    this edge's increment entered the window's sum (a correlated clock)
//   t_ones   popcount(q) the controller took at this edge (v + 2)
//   t_wtog   toggles at each window's end (walking and estimate windows)
//   t_up/dn  that window's decision (acc > +T, acc < -T), held to the next window's end
//   t_wsum   that window's acc / 16, floored, saturated to -128..127 (exact with BIAS_Q4 = 0,
//            where acc is 16 x the sum of v w2)

module cal_ctrl_cosim #(
    parameter int D         = 2,
    parameter int BIAS_Q4   = 0,
    parameter int T0_Q4     = 16,
    parameter int CORR_SIGN = 1,
    parameter int SETTLE    = 512,
    parameter int SKIP      = 8,
    parameter int WDIV4     = 0
) (
    input  logic [6:0]  din,
    output logic [28:0] dout
);

    logic [1:0] k1, k2, dith;
    logic [5:0] code;
    logic       cal_done, cal_sat;

    cal_ctrl #(
        .D(D), .BIAS_Q4(BIAS_Q4), .T0_Q4(T0_Q4), .CORR_SIGN(CORR_SIGN),
        .SETTLE(SETTLE), .SKIP(SKIP), .WDIV4(WDIV4)
    ) u_ctrl (
        .clk      (din[6]),
        .rst_n    (din[5]),
        .cal_fast (din[4]),
        .q        (din[3:0]),
        .k1       (k1),
        .k2       (k2),
        .dith     (dith),
        .code     (code),
        .cal_done (cal_done),
        .cal_sat  (cal_sat)
    );

    // Window trace.
    logic              t_cor, t_wtog, t_up, t_dn;
    logic [2:0]        t_ones;
    logic signed [7:0] t_wsum;
    logic signed [31:0] sum16;          // the controller's acc is narrower: sign-extended
    assign sum16 = u_ctrl.acc_sum >>> 4;

    always_ff @(posedge din[6] or negedge u_ctrl.rst_i_n) begin
        if (!u_ctrl.rst_i_n) begin
            t_cor  <= 1'b0;
            t_ones <= 3'd0;
            t_wtog <= 1'b0;
            t_up   <= 1'b0;
            t_dn   <= 1'b0;
            t_wsum <= 8'sd0;
        end else begin
            t_cor  <= u_ctrl.in_win && !(u_ctrl.skip_win && (u_ctrl.cnt < SKIP));
            t_ones <= u_ctrl.ones;
            if (u_ctrl.win_end) begin
                t_wtog <= !t_wtog;
                t_up   <= u_ctrl.want_up;
                t_dn   <= u_ctrl.want_dn;
                if (sum16 > 127)       t_wsum <= 8'sd127;
                else if (sum16 < -128) t_wsum <= -8'sd128;
                else                   t_wsum <= 8'(sum16);
            end
        end
    end

    assign dout = {k1, k2, dith, code, cal_done, cal_sat, t_cor, t_ones, t_wtog, t_up, t_dn, t_wsum};

endmodule
