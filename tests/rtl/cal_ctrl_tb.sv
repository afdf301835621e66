// cal_ctrl_tb: self-checking Icarus bench of the calibration controller's rules.
//
// Run: iverilog -g2012 -o build/rtl/cal_ctrl_tb.vvp tests/rtl/cal_ctrl_tb.sv rtl/cal_ctrl.sv
//      vvp -n build/rtl/cal_ctrl_tb.vvp          (exit code 1 on any failure)
//
// Each rig is one cal_ctrl with its own parameters and a synthetic quantizer ("plant"):
//   v(m) = pol * clamp(target4 - 4 code, -2, 2) * w2(m - PD),
// a correlation that grows with the code error (target4 is four times the code it pulls to) up
// to 2 LSB, where w2(m) is read back from the DUT's own k2 output (k2 = enc(-w2(m)) after edge
// m), so the bench follows the controller's timing rule "at edge m+1 the logic samples v(m)".
// With PD = D the correlation sees sum(w2^2) = 14 per 16 clocks, so a window of N clocks gets
// acc = 14 N |v| exactly (windows are whole periods); a PD one off sees 12. In quiet mode v = 0
// (q = 0011) and acc = -BIAS_Q4 per correlated clock exactly, which pins the thresholds:
// T = T0_Q4 x 8 / 16 / 64 for windows of 64 / 256 / 4096, with acc = -T a hold, and the long
// steps at 4 T, 8 T and 16 T.
//
// Edge numbering: edge 1 is the first rising edge after rst_n rises. The reset synchroniser
// releases the logic after edge 2, sample 0 is launched at edge 3, SETTLE clocks follow, so the
// first window decision falls on edge SETTLE + 2 + N; a window after a step ends SKIP + N edges
// after it, one after a hold N edges after it; the two estimate windows are 16,384 clocks each.
//
// Checked: step direction and size (1, 2, 4, 8 codes; thresholds and long-step limits at
// equality and just above), a step past a rail stopping there, SKIP after a step and only then,
// and never correlated, the correlation delay D, CORR_SIGN; phase ends: a single hold does not
// end a phase, two in a row do, a reversal does with its step taken (FAST, COARSE, FINE), a
// step blocked at a rail does (FAST at 0, COARSE and FINE at 63); the estimate (second code up
// and down, kept and restored, blocked at a rail with cal_sat, and cal_sat 0 at a rail reached
// without a blocked step or left by the estimate); the clock budget (the longest path freezes on
// edge 65,535, with cal_fast 1 and 0); idle outputs and a held code after the freeze, restart
// on reset (mid-run and after a freeze), cal_fast = 1 and 0, the WDIV4 test scaling, the k1/k2
// sequences sample by sample, the dither (balance, correlation with w2, not periodic in 16),
// and no unknown output from reset on.
// Prints "N passed, M failed", "unknown_outputs = U" and "failures = M"; exits 1 on a failure.

`timescale 1ns / 1ps

module cal_rig #(
    parameter string NAME      = "rig",
    parameter int    D         = 2,
    parameter int    BIAS_Q4   = 0,
    parameter int    T0_Q4     = 16,
    parameter int    CORR_SIGN = 1,
    parameter int    SETTLE    = 512,
    parameter int    SKIP      = 8,
    parameter int    WDIV4     = 0,
    parameter int    PD        = D      // the plant's delay
) (
    input logic clk_in
);
    // Controls, set by the bench through hierarchical references.
    bit   run      = 1'b1;              // clock enable: a rig stops once it has been checked
    logic rst_n    = 1'b1;
    logic cal_fast = 1'b1;
    bit   plant_on = 1'b0;
    int   target4  = 0;                 // four times the code the plant pulls towards
    int   pol      = 1;                 // plant polarity

    logic [3:0] q = 4'b0011;
    logic [1:0] k1, k2, dith;
    logic [5:0] code;
    logic       cal_done, cal_sat;
    int         np = 0, nf = 0;         // checks passed and failed in this rig

    wire        clk = clk_in & run;
    // All outputs as one vector ($isunknown of a concatenation reads 1 in Icarus 13).
    wire [13:0] outs = {k1, k2, dith, code, cal_done, cal_sat};

    cal_ctrl #(.D(D), .BIAS_Q4(BIAS_Q4), .T0_Q4(T0_Q4), .CORR_SIGN(CORR_SIGN),
               .SETTLE(SETTLE), .SKIP(SKIP), .WDIV4(WDIV4)) dut (
        .clk(clk), .rst_n(rst_n), .cal_fast(cal_fast), .q(q),
        .k1(k1), .k2(k2), .dith(dith), .code(code), .cal_done(cal_done), .cal_sat(cal_sat));

    // Reference sequences.
    function automatic int w_ref(input int m);
        return ((m % 16 + 16) % 16 < 8) ? 1 : -1;
    endfunction
    function automatic int w1_ref(input int m);
        return (w_ref(m) - 2 * w_ref(m - 1) + w_ref(m - 2)) / 2;
    endfunction
    function automatic int w2_ref(input int m);
        return (w_ref(m - 1) + w_ref(m - 2)) / 2;
    endfunction
    function automatic logic [1:0] enc(input int x);
        return (x > 0) ? 2'b11 : (x < 0) ? 2'b00 : 2'b10;
    endfunction
    function automatic int dec(input logic [1:0] e);
        return (e == 2'b11) ? 1 : (e == 2'b00) ? -1 : 0;
    endfunction
    function automatic logic [3:0] therm(input int v);
        case (v)
            -2: return 4'b0000;
            -1: return 4'b0001;
             0: return 4'b0011;
             1: return 4'b0111;
            default: return 4'b1111;
        endcase
    endfunction

    // Observation, half a clock after each rising edge.
    int ecount = 0;                     // rising edges since rst_n rose
    int hist[0:15];                     // w2 history, circular: hist[hp] = w2 of this edge's sample
    int hp = 0;
    int ev_t[0:255], ev_c[0:255], n_ev = 0;
    int done_at = -1;
    int x_err = 0, seq_err = 0, idle_err = 0, frozen_err = 0;
    int d_ones = 0, d_corr = 0, d_rep = 0, d_n = 0;
    logic [1:0] d_hist[0:15];
    logic [5:0] prev_code = 6'd63;
    logic [5:0] frozen_code;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) ecount <= 0;
        else        ecount <= ecount + 1;

    always @(negedge clk) begin
        int s, v, i;
        if ($isunknown(outs)) x_err++;
        if (rst_n) begin
            // Plant: w2 history from k2, then the next quantizer decision.
            hp = (hp + 1) % 16;
            hist[hp] = (ecount >= 3 && !cal_done) ? -dec(k2) : 0;
            s = target4 - 4 * int'(code);
            s = (s > 2) ? 2 : (s < -2) ? -2 : s;
            v = plant_on ? pol * s * hist[(hp + 16 - PD) % 16] : 0;
            q <= therm(v);
            // Test sequences: sample ecount - 3 launched at this edge, idle before and after.
            if (cal_done || ecount < 3) begin
                if (k1 !== 2'b10 || k2 !== 2'b10 || dith !== 2'b10) idle_err++;
            end else begin
                i = ecount - 3;
                if (k1 !== enc(w1_ref(i)) || k2 !== enc(-w2_ref(i))) seq_err++;
                if (dith !== 2'b11 && dith !== 2'b00) seq_err++;
                if (d_n < 4096) begin        // dither statistics over the first 4096 samples
                    d_ones += (dith == 2'b11);
                    d_corr += dec(dith) * w2_ref(i);
                    if (d_n >= 16 && dith == d_hist[d_n % 16]) d_rep++;   // written 16 samples ago
                    d_hist[d_n % 16] = dith;
                    d_n++;
                end
            end
            if (code !== prev_code) begin
                if (n_ev < 256) begin ev_t[n_ev] = ecount; ev_c[n_ev] = code; end
                n_ev++;
            end
            prev_code = code;
            if (cal_done && done_at < 0) begin done_at = ecount; frozen_code = code; end
            if (done_at >= 0 && (code !== frozen_code || !cal_done)) frozen_err++;
        end
    end

    // Expected events of one run.
    int xe_t[0:255], xe_c[0:255], nx_ev = 0;
    task automatic expect_ev(input int t, input int c);
        xe_t[nx_ev] = t; xe_c[nx_ev] = c; nx_ev++;
    endtask

    task automatic chk(input bit ok, input string what);
        if (ok) np++;
        else begin nf++; $display("FAIL %s: %s", NAME, what); end
    endtask

    // Compare the run with the expectation: the first n_check events (all if negative), the
    // freeze edge (-1: not frozen yet), final code and cal_sat; then clear for the next run.
    task automatic check_run(input int n_check,
                             input int exp_done, input int exp_code, input bit exp_sat);
        int n = (n_check < 0) ? nx_ev : n_check;
        if (n_check < 0)
            chk(n_ev == nx_ev, $sformatf("%0d code steps, expected %0d", n_ev, nx_ev));
        for (int i = 0; i < n; i++)
            chk(i < n_ev && ev_t[i] == xe_t[i] && ev_c[i] == xe_c[i],
                $sformatf("step %0d at edge %0d to %0d, expected edge %0d to %0d",
                          i, ev_t[i], ev_c[i], xe_t[i], xe_c[i]));
        chk(done_at == exp_done,
            $sformatf("frozen at edge %0d, expected %0d", done_at, exp_done));
        if (exp_code >= 0) begin
            chk(code == exp_code, $sformatf("code %0d, expected %0d", code, exp_code));
            chk(cal_sat == exp_sat, $sformatf("cal_sat %0b, expected %0b", cal_sat, exp_sat));
        end
        chk(seq_err == 0, $sformatf("%0d k1/k2/dith samples off the test sequence", seq_err));
        chk(idle_err == 0, $sformatf("%0d samples not idle (10) after reset or freeze", idle_err));
        chk(frozen_err == 0, $sformatf("%0d samples with code or cal_done moving after freeze", frozen_err));
        if (d_n == 4096) begin
            chk(d_ones > 1843 && d_ones < 2253,
                $sformatf("dither +1 in %0d of 4096 samples", d_ones));
            chk(d_corr > -205 && d_corr < 205,
                $sformatf("dither correlation with w2 %0d over 4096", d_corr));
            chk(d_rep > 1638 && d_rep < 2458,
                $sformatf("dither equal to itself 16 clocks back in %0d of 4080", d_rep));
        end
        n_ev = 0; nx_ev = 0; done_at = -1; seq_err = 0; idle_err = 0; frozen_err = 0;
        d_ones = 0; d_corr = 0; d_rep = 0; d_n = 0; prev_code = 6'd63;
    endtask

    // Asynchronous reset: every output known and at its reset value 1 ns after rst_n falls.
    task automatic reset_now();
        rst_n = 1'b0;
        #1;
        chk(!$isunknown(outs),
            $sformatf("unknown output in reset: k1 %b k2 %b dith %b code %b done %b sat %b",
                      k1, k2, dith, code, cal_done, cal_sat));
        chk(code == 6'd63 && !cal_done && !cal_sat && k1 == 2'b10 && k2 == 2'b10 && dith == 2'b10,
            $sformatf("reset values code %0d done %0b sat %0b k1 %b k2 %b dith %b",
                      code, cal_done, cal_sat, k1, k2, dith));
    endtask
endmodule


module cal_ctrl_tb;
    localparam real TCLK = 10.0;       // RTL only: the clock period does not matter
    logic clk = 1'b0;
    always #(TCLK / 2) clk = ~clk;

    // --- Rigs --------------------------------------------------------------------------------
    // A: SETTLE = 512, T0 = 64: FAST steps of 1 code (14 x 2 x 64 = 3.5 T), COARSE of 2 (7 T),
    // FINE of 8 (28 T). Runs A0 (reset mid-FAST) and A1 (cal_fast = 1, target 40.25).
    cal_rig #(.NAME("A"), .T0_Q4(64)) a (.clk_in(clk));
    // B: cal_fast = 0, target 50.75.
    cal_rig #(.NAME("B"), .SETTLE(32), .T0_Q4(64)) b (.clk_in(clk));
    // Rail 63 (T0 = 224: FAST holds at 1792 = T): blocked in COARSE, FINE and the estimate.
    // Then reset, target 62.75: FINE steps to 62 and back (62 + 2 stops at 63), the estimate
    // restores 63, not saturated.
    cal_rig #(.NAME("rail63"), .SETTLE(32), .T0_Q4(224)) r63 (.clk_in(clk));
    // Rail 0 (T0 = 16: FAST steps of 4 codes, the last one stops at 0), then blocked.
    cal_rig #(.NAME("rail0"), .SETTLE(32)) r0 (.clk_in(clk));
    // One quiet FAST window (a hold) does not end FAST; two do. Then COARSE's first step is up,
    // against FAST's direction (not a reversal: each phase has its own direction).
    cal_rig #(.NAME("hold1"), .SETTLE(32), .T0_Q4(64)) hd1 (.clk_in(clk));
    // CORR_SIGN = -1 with a plant of the opposite polarity behaves as A1.
    cal_rig #(.NAME("csneg"), .SETTLE(32), .T0_Q4(64), .CORR_SIGN(-1)) csn (.clk_in(clk));
    // Correlation delay: T between R(0) = 14 and R(1) = 12 per 16 clocks (no SKIP).
    cal_rig #(.NAME("d5_pd5"), .SETTLE(32), .D(5), .T0_Q4(208), .SKIP(0), .PD(5)) d55 (.clk_in(clk));
    cal_rig #(.NAME("d5_pd6"), .SETTLE(32), .D(5), .T0_Q4(208), .SKIP(0), .PD(6)) d56 (.clk_in(clk));
    cal_rig #(.NAME("d5_pd4"), .SETTLE(32), .D(5), .T0_Q4(208), .SKIP(0), .PD(4)) d54 (.clk_in(clk));
    // Thresholds from BIAS_Q4 alone (quiet plant): equal to T holds, above T steps.
    cal_rig #(.NAME("thr_fast_eq"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(8)) tfe (.clk_in(clk));
    cal_rig #(.NAME("thr_fast_gt"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(9)) tfg (.clk_in(clk));
    cal_rig #(.NAME("thr_coarse_eq"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(4)) tce (.clk_in(clk));
    cal_rig #(.NAME("thr_coarse_gt"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(5)) tcg (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_eq"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(1)) tne (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_gt"),   .SETTLE(32), .T0_Q4(63), .BIAS_Q4(1)) tng (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_eq_up"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(-1)) tnu (.clk_in(clk));
    // Long steps (T0 = 16, FAST T = 128): |acc| = 4 T, 8 T, 16 T and just above. The second
    // step, after SKIP, shows that the SKIP clocks are not correlated.
    cal_rig #(.NAME("long4_eq"),  .SETTLE(32), .BIAS_Q4(8))  l4e  (.clk_in(clk));
    cal_rig #(.NAME("long4_gt"),  .SETTLE(32), .BIAS_Q4(9))  l4g  (.clk_in(clk));
    cal_rig #(.NAME("long8_eq"),  .SETTLE(32), .BIAS_Q4(16)) l8e  (.clk_in(clk));
    cal_rig #(.NAME("long8_gt"),  .SETTLE(32), .BIAS_Q4(17)) l8g  (.clk_in(clk));
    cal_rig #(.NAME("long16_eq"), .SETTLE(32), .BIAS_Q4(32)) l16e (.clk_in(clk));
    cal_rig #(.NAME("long16_gt"), .SETTLE(32), .BIAS_Q4(33)) l16g (.clk_in(clk));
    // Blocked at 63 in COARSE and FINE, then the target moves to 60.25: the estimate steps away
    // from the rail, so cal_sat stays 0.
    cal_rig #(.NAME("sat_clear"), .SETTLE(32), .T0_Q4(224)) scl (.clk_in(clk));
    // Test-build scaling: WDIV4 = 1 gives windows 16/64/1024/4096 and thresholds 4/8/32 x T0.
    cal_rig #(.NAME("wdiv4_1"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(17), .WDIV4(1)) wd1 (.clk_in(clk));
    // Budget: T0 = 448, target far below: FAST and COARSE hold (1792 < 3584, 7168 = T), FINE
    // steps 1 code a window (114,688 = 4 T). With cal_fast = 1, SETTLE puts a FINE decision on
    // edge 28,647, the last from which a walking window may start (WALK_LAST + 2): the longest
    // path. With cal_fast = 0, SETTLE puts one on edge 28,648, the first that is late.
    cal_rig #(.NAME("budget_fast1"), .SETTLE(3389), .T0_Q4(448)) bd1 (.clk_in(clk));
    cal_rig #(.NAME("budget_fast0"), .SETTLE(3518), .T0_Q4(448)) bd0 (.clk_in(clk));

    task automatic reset_all();
        fork
            a.reset_now();   b.reset_now();   r63.reset_now(); r0.reset_now();  hd1.reset_now();
            csn.reset_now(); d55.reset_now(); d56.reset_now(); d54.reset_now(); tfe.reset_now();
            tfg.reset_now(); tce.reset_now(); tcg.reset_now(); tne.reset_now(); tng.reset_now();
            tnu.reset_now(); l4e.reset_now(); l4g.reset_now(); l8e.reset_now(); l8g.reset_now();
            l16e.reset_now(); l16g.reset_now(); scl.reset_now(); wd1.reset_now(); bd1.reset_now();
            bd0.reset_now();
        join
    endtask

    int np, nf, xr;

    initial begin
        // Power-on: assert reset 2 ns in; every output is checked 1 ns later and at every
        // clock from then on.
        #2;
        reset_all();

        // Settings of each rig.
        a.plant_on = 1;   a.target4 = 161;  a.cal_fast = 1;        // run A0: interrupted
        b.plant_on = 1;   b.target4 = 203;  b.cal_fast = 0;
        r63.plant_on = 1; r63.target4 = 400;                        // pulls up at 63
        r0.plant_on = 1;  r0.target4 = -40;                         // pulls down to 0
        hd1.plant_on = 1; hd1.target4 = -40;
        csn.plant_on = 1; csn.target4 = 161; csn.pol = -1;
        d55.plant_on = 1; d55.target4 = -40;
        d56.plant_on = 1; d56.target4 = -40;
        d54.plant_on = 1; d54.target4 = -40;
        tce.cal_fast = 0; tcg.cal_fast = 0;
        scl.plant_on = 1; scl.target4 = 400;
        bd1.plant_on = 1; bd1.target4 = -40;
        bd0.plant_on = 1; bd0.target4 = -40; bd0.cal_fast = 0;

        // Release every reset together, between clock edges.
        repeat (3) @(posedge clk);
        #(TCLK / 4);
        a.rst_n = 1;   b.rst_n = 1;   r63.rst_n = 1; r0.rst_n = 1;  hd1.rst_n = 1;
        csn.rst_n = 1; d55.rst_n = 1; d56.rst_n = 1; d54.rst_n = 1; tfe.rst_n = 1;
        tfg.rst_n = 1; tce.rst_n = 1; tcg.rst_n = 1; tne.rst_n = 1; tng.rst_n = 1;
        tnu.rst_n = 1; l4e.rst_n = 1; l4g.rst_n = 1; l8e.rst_n = 1; l8g.rst_n = 1;
        l16e.rst_n = 1; l16g.rst_n = 1; scl.rst_n = 1; wd1.rst_n = 1; bd1.rst_n = 1;
        bd0.rst_n = 1;

        fork
            // A0: reset in the middle of the FAST phase restarts at 63.
            // A1: cal_fast = 1, target 40.25.
            begin
                for (int k = 1; k <= 6; k++) a.expect_ev(578 + 72 * (k - 1), 63 - k);
                wait (a.ecount == 1000);
                #(TCLK / 4);
                a.reset_now();
                a.check_run(6, -1, -1, 0);
                #(TCLK);
                a.rst_n = 1;
                for (int k = 1; k <= 23; k++) a.expect_ev(578 + 72 * (k - 1), 63 - k);  // FAST down
                a.expect_ev(2234, 41);          // FAST reversal, its step taken -> COARSE
                a.expect_ev(2498, 39);          // COARSE: 2 codes (7 T)
                a.expect_ev(2762, 41);          // COARSE reversal -> FINE
                a.expect_ev(6866, 33);          // FINE: 8 codes (28 T)
                a.expect_ev(10970, 41);         // FINE reversal -> estimate
                a.expect_ev(27362, 40);         // estimate: acc < 0 at 41, second code 40
                wait (a.ecount == 43800);       // 40: acc (-28 + 14) x 16384 < 0 keeps 40
                a.check_run(-1, 43754, 40, 0);
                a.run = 0;
            end
            // B: COARSE 2 codes a window (7 T), then 1 (3.5 T) at 51, reversal at 50.
            begin
                for (int k = 1; k <= 6; k++) b.expect_ev(290 + 264 * (k - 1), 63 - 2 * k);
                b.expect_ev(1874, 50);
                b.expect_ev(2138, 52);          // COARSE reversal -> FINE
                b.expect_ev(6242, 44);
                b.expect_ev(10346, 52);         // FINE reversal -> estimate
                b.expect_ev(26738, 51);         // second code 51: (-28 - 14) x 16384 keeps it
                wait (b.ecount == 43200);
                b.check_run(-1, 43130, 51, 0);
                b.run = 0;
            end
            // Rail 63: FAST holds twice, COARSE, FINE and the estimate are blocked: cal_sat.
            // Then reset, target 62.75: holds to FINE (57,344 = 4 T: 1 code), 62 + 2 stops at
            // 63 (a reversal), the estimate goes to 62 and restores 63: (-14 + 28) x 16384 >= 0.
            begin
                wait (r63.ecount == 21000);
                r63.check_run(-1, 20898, 63, 1);
                #(TCLK / 4);
                r63.reset_now();
                r63.target4 = 251;
                #(TCLK);
                r63.rst_n = 1;
                r63.expect_ev(4770, 62); r63.expect_ev(8874, 63);
                r63.expect_ev(25266, 62); r63.expect_ev(41658, 63);
                wait (r63.ecount == 41700);
                r63.check_run(-1, 41658, 63, 0);
                r63.run = 0;
            end
            // Rail 0: 4 codes a FAST window (14 T), the 16th stops at 0; blocked at 0 ends FAST;
            // COARSE, FINE and the estimate blocked: cal_sat.
            begin
                for (int k = 1; k <= 15; k++) r0.expect_ev(98 + 72 * (k - 1), 63 - 4 * k);
                r0.expect_ev(1178, 0);
                wait (r0.ecount == 22000);
                r0.check_run(-1, 21986, 0, 1);
                r0.run = 0;
            end
            // hold1: quiet for the FAST window that ends on edge 314 (a hold: FAST goes on, the
            // next window is 64 clocks, no SKIP), then for the two that end on 522 and 586
            // (FAST ends). Then the target is 62: COARSE steps up 2 codes (7 T) on 842 and
            // again on 1106 (no reversal), holds twice at 62 (v = 0), FINE holds twice; the
            // estimate's acc = 0 picks 63, where acc -28 x 16384 restores 62.
            begin
                hd1.expect_ev(98, 62);  hd1.expect_ev(170, 61); hd1.expect_ev(242, 60);
                hd1.expect_ev(378, 59); hd1.expect_ev(450, 58);
                hd1.expect_ev(842, 60); hd1.expect_ev(1106, 62);
                hd1.expect_ev(26202, 63); hd1.expect_ev(42594, 62);
                wait (hd1.ecount == 243);
                hd1.plant_on = 0;
                wait (hd1.ecount == 314);
                hd1.plant_on = 1;
                wait (hd1.ecount == 451);
                hd1.plant_on = 0;
                wait (hd1.ecount == 586);
                hd1.plant_on = 1; hd1.target4 = 248;
                wait (hd1.ecount == 42600);
                hd1.check_run(-1, 42594, 62, 0);
                hd1.run = 0;
            end
            // CORR_SIGN = -1: the decisions of A1, SETTLE = 32 (480 clocks earlier).
            begin
                for (int k = 1; k <= 23; k++) csn.expect_ev(98 + 72 * (k - 1), 63 - k);
                csn.expect_ev(1754, 41); csn.expect_ev(2018, 39); csn.expect_ev(2282, 41);
                csn.expect_ev(6386, 33); csn.expect_ev(10490, 41); csn.expect_ev(26882, 40);
                wait (csn.ecount == 43300);
                csn.check_run(-1, 43274, 40, 0);
                csn.run = 0;
            end
            // D = 5: the matched plant steps at the first FAST window (1792 > 1664), a plant one
            // clock off holds there twice (1536), and first steps in COARSE (6144 > 3328).
            begin
                d55.expect_ev(98, 62);  d55.expect_ev(162, 61);
                d56.expect_ev(418, 62);
                d54.expect_ev(418, 62);
                wait (d55.ecount == 450);
                d55.check_run(2, -1, -1, 0);
                d56.check_run(1, -1, -1, 0);
                d54.check_run(1, -1, -1, 0);
                d55.run = 0; d56.run = 0; d54.run = 0;
            end
            // Thresholds.
            begin
                tfe.expect_ev(418, 62);                             // 512 = T holds twice
                tfg.expect_ev(98, 62);  tfg.expect_ev(170, 61);     // 576 > T, again after SKIP
                tce.expect_ev(4642, 62);                            // 1024 = T holds twice
                tcg.expect_ev(290, 62); tcg.expect_ev(554, 61);     // 1280 > T
                tng.expect_ev(4770, 62); tng.expect_ev(8874, 61);   // 4096 > 4032
                tne.expect_ev(25250, 62);                           // estimate down, kept
                wait (tfe.ecount == 700);
                tfe.check_run(1, -1, -1, 0);
                tfg.check_run(2, -1, -1, 0);
                tcg.check_run(2, -1, -1, 0);
                tfe.run = 0; tfg.run = 0; tcg.run = 0;
                wait (tce.ecount == 4700);
                tce.check_run(1, -1, -1, 0);
                tce.run = 0;
                wait (tng.ecount == 8900);
                tng.check_run(2, -1, -1, 0);
                tng.run = 0;
                wait (tnu.ecount == 25300);
                tnu.check_run(-1, 25250, 63, 1);                    // +4096 = T holds; the estimate's
                tnu.run = 0;                                        // up step is blocked: cal_sat
                wait (tne.ecount == 41700);
                tne.check_run(-1, 41642, 62, 0);                    // 4096 = T holds twice
                tne.run = 0;
            end
            // Long steps and SKIP.
            begin
                l4e.expect_ev(98, 62);  l4e.expect_ev(170, 61);     // 512 = 4 T: 1; 61, not 60:
                l4g.expect_ev(98, 61);  l4g.expect_ev(170, 59);     //   SKIP is not correlated
                l8e.expect_ev(98, 61);  l8e.expect_ev(170, 59);
                l8g.expect_ev(98, 59);  l8g.expect_ev(170, 55);
                l16e.expect_ev(98, 59); l16e.expect_ev(170, 55);
                l16g.expect_ev(98, 55); l16g.expect_ev(170, 47);
                wait (l4e.ecount == 200);
                l4e.check_run(2, -1, -1, 0);  l4g.check_run(2, -1, -1, 0);
                l8e.check_run(2, -1, -1, 0);  l8g.check_run(2, -1, -1, 0);
                l16e.check_run(2, -1, -1, 0); l16g.check_run(2, -1, -1, 0);
                l4e.run = 0;  l4g.run = 0;  l8e.run = 0;  l8g.run = 0;  l16e.run = 0;  l16g.run = 0;
            end
            // sat_clear: FAST holds twice at 63, COARSE and FINE blocked up; from edge 4515 on
            // the target is 60.25: the estimate steps to 62 and keeps it, cal_sat = 0.
            begin
                wait (scl.ecount == 4514);
                scl.target4 = 241;
                scl.expect_ev(20898, 62);
                wait (scl.ecount == 37300);
                scl.check_run(-1, 37290, 62, 0);
                scl.run = 0;
            end
            // wdiv4_1: FAST 16 x 17 = 272 > 256 steps every 24 clocks down to 0, blocked there;
            // COARSE (64) and FINE (1024) blocked, the estimate (4096) blocked: cal_sat.
            begin
                for (int k = 1; k <= 63; k++) wd1.expect_ev(50 + 24 * (k - 1), 63 - k);
                wait (wd1.ecount == 6800);
                wd1.check_run(-1, 6746, 0, 1);
                wd1.run = 0;
            end
            // Budget, cal_fast = 1: FINE steps on 8,127 + 4,104 k; the one on 28,647 (code 57)
            // may start another (56 on 32,751), which is late; the estimate (55 on 49,143, kept)
            // ends on 65,535: the budget, with the target still far below. cal_fast = 0: FINE
            // steps on 8,128 + 4,104 k; the one on 28,648 (57) is late: the estimate follows.
            begin
                for (int k = 0; k <= 6; k++) bd1.expect_ev(8127 + 4104 * k, 62 - k);
                for (int k = 0; k <= 5; k++) bd0.expect_ev(8128 + 4104 * k, 62 - k);
                bd1.expect_ev(49143, 55); bd0.expect_ev(45040, 56);
                wait (bd0.ecount == 61500);
                bd0.check_run(-1, 61432, 56, 0);
                bd0.run = 0;
                wait (bd1.ecount == 65600);
                bd1.check_run(-1, 65535, 55, 0);
                bd1.run = 0;
            end
        join

        // A final reset brings every rig back to its reset values, frozen or not.
        #(TCLK / 4);
        reset_all();

        xr = a.x_err + b.x_err + r63.x_err + r0.x_err + hd1.x_err + csn.x_err + d55.x_err
           + d56.x_err + d54.x_err + tfe.x_err + tfg.x_err + tce.x_err + tcg.x_err + tne.x_err
           + tng.x_err + tnu.x_err + l4e.x_err + l4g.x_err + l8e.x_err + l8g.x_err + l16e.x_err
           + l16g.x_err + scl.x_err + wd1.x_err + bd1.x_err + bd0.x_err;
        np = a.np + b.np + r63.np + r0.np + hd1.np + csn.np + d55.np + d56.np + d54.np + tfe.np
           + tfg.np + tce.np + tcg.np + tne.np + tng.np + tnu.np + l4e.np + l4g.np + l8e.np
           + l8g.np + l16e.np + l16g.np + scl.np + wd1.np + bd1.np + bd0.np + (xr == 0);
        nf = a.nf + b.nf + r63.nf + r0.nf + hd1.nf + csn.nf + d55.nf + d56.nf + d54.nf + tfe.nf
           + tfg.nf + tce.nf + tcg.nf + tne.nf + tng.nf + tnu.nf + l4e.nf + l4g.nf + l8e.nf
           + l8g.nf + l16e.nf + l16g.nf + scl.nf + wd1.nf + bd1.nf + bd0.nf + (xr != 0);
        if (xr != 0) $display("FAIL: %0d rig-clocks with an unknown output after reset", xr);

        $display("cal_ctrl_tb: unknown outputs after reset: %0d", xr);
        $display("cal_ctrl_tb: %0d passed, %0d failed", np, nf);
        $display("unknown_outputs = %0d", xr);
        $display("failures = %0d", nf);
        if (nf != 0) $fatal(1, "cal_ctrl_tb: %0d checks failed", nf);
        $finish;
    end

    // Watchdog.
    initial begin
        #(TCLK * 70000);
        $fatal(1, "cal_ctrl_tb: watchdog");
    end
endmodule
