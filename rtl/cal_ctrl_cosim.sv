// cal_ctrl_cosim: cal_ctrl with one input and one output vector, for ngspice's d_cosim model
// (Verilator through `ngspice vlnggen`, which would otherwise reorder single-bit ports).
//
//   din[6:0]   = {clk, rst_n, cal_fast, q[3:0]}
//   dout[13:0] = {k1[1:0], k2[1:0], dith[1:0], code[5:0], cal_done, cal_sat}
//
// In the d_cosim instance the FIRST node of each vector is the MOST significant bit:
//   a<name> [clk rst_n cal_fast q3 q2 q1 q0]
//          [k1a k1b k2a k2b dta dtb c5 c4 c3 c2 c1 c0 cal_done cal_sat] null <model>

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
    output logic [13:0] dout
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

    assign dout = {k1, k2, dith, code, cal_done, cal_sat};

endmodule
