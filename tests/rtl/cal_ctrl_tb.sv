// cal_ctrl_tb: self-checking Icarus bench of the calibration controller's rules.
//
// Run: iverilog -g2012 -o build/rtl/cal_ctrl_tb.vvp tests/rtl/cal_ctrl_tb.sv rtl/cal_ctrl.sv
//      vvp -n build/rtl/cal_ctrl_tb.vvp          (exit code 1 on any failure)
//
// Each rig is one cal_ctrl with its own parameters and a synthetic quantizer ("plant"):
//   v(m) = pol * sign(target2 - 2 code) * w2(m - PD),
// where w2(m) is read back from the DUT's own k2 output (k2 = enc(-w2(m)) after edge m), so the
// bench follows the controller's timing rule "at edge m+1 the logic samples v(m)". With PD = D
// the correlation sees sum(w2^2) = 14 per 16 clocks; a PD one off sees 12. In quiet mode v = 0
// (q = 0011) and acc = -BIAS_Q4 per accumulated clock exactly, which pins the thresholds:
// T = T0_Q4 x 8 / 16 / 64 for windows of 64 / 256 / 4096, with acc = -T a hold.
//
// Edge numbering: edge 1 is the first rising edge after rst_n rises. The reset synchroniser
// releases the logic after edge 2, sample 0 is launched at edge 3, SETTLE clocks follow, so the
// first window decision falls on edge SETTLE + 2 + N.
//
// Checked: step direction, sqrt-scaled threshold (hold at |acc| = T, step just above, up and
// down), SKIP after a step and only then, the correlation delay D, CORR_SIGN, rail blocking and
// cal_sat (set by a blocked step, kept through a threshold hold, cleared by a step), FAST ->
// COARSE -> FINE with reversal steps taken, 2-hold / 2-reversal / 11-window freeze, idle
// outputs and a held code after the freeze, restart on reset (mid-run and after a freeze),
// cal_fast = 1 and 0, the WDIV4 test scaling, the k1/k2 sequences sample by sample, the dither
// (balance, correlation with w2, not periodic in 16), and no unknown output from reset on.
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
    int   target2  = 0;                 // twice the code the plant pulls towards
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
            s = (target2 > 2 * int'(code)) ? 1 : (target2 < 2 * int'(code)) ? -1 : 0;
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
    // A: default parameters, plant with a target between two codes (runs A0, A1, A2).
    cal_rig #(.NAME("A")) a (.clk_in(clk));
    // Rails.
    cal_rig #(.NAME("rail63"), .SETTLE(32)) r63 (.clk_in(clk));
    cal_rig #(.NAME("rail0"),  .SETTLE(32)) r0  (.clk_in(clk));
    // 11-window cap: quiet through FAST and COARSE, then a steady pull down.
    cal_rig #(.NAME("cap11"),  .SETTLE(32)) cap (.clk_in(clk));
    // CORR_SIGN = -1 with a plant of the opposite polarity behaves as A.
    cal_rig #(.NAME("csneg"),  .SETTLE(32), .CORR_SIGN(-1)) csn (.clk_in(clk));
    // Correlation delay: threshold between R(0) = 14 and R(1) = 12 per 16 clocks (no SKIP).
    cal_rig #(.NAME("d5_pd5"), .SETTLE(32), .D(5), .T0_Q4(104), .SKIP(0), .PD(5)) d55 (.clk_in(clk));
    cal_rig #(.NAME("d5_pd6"), .SETTLE(32), .D(5), .T0_Q4(104), .SKIP(0), .PD(6)) d56 (.clk_in(clk));
    cal_rig #(.NAME("d5_pd4"), .SETTLE(32), .D(5), .T0_Q4(104), .SKIP(0), .PD(4)) d54 (.clk_in(clk));
    // Thresholds from BIAS_Q4 alone (quiet plant): equal to T holds, above T steps.
    cal_rig #(.NAME("thr_fast_eq"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(8)) tfe (.clk_in(clk));
    cal_rig #(.NAME("thr_fast_gt"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(9)) tfg (.clk_in(clk));
    cal_rig #(.NAME("thr_coarse_eq"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(4)) tce (.clk_in(clk));
    cal_rig #(.NAME("thr_coarse_gt"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(5)) tcg (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_eq"),   .SETTLE(32), .T0_Q4(64), .BIAS_Q4(1)) tne (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_gt"),   .SETTLE(32), .T0_Q4(63), .BIAS_Q4(1)) tng (.clk_in(clk));
    cal_rig #(.NAME("thr_fine_eq_up"), .SETTLE(32), .T0_Q4(64), .BIAS_Q4(-1)) tnu (.clk_in(clk));
    // A blocked step at 63, then steps away and a freeze by holds at 60: cal_sat must clear.
    cal_rig #(.NAME("sat_clear"),     .SETTLE(32)) scl (.clk_in(clk));
    // Blocked at 63, then a hold by threshold: cal_sat must stay set.
    cal_rig #(.NAME("sat_hold"),      .SETTLE(32)) sho (.clk_in(clk));
    // Blocked at 63 in FINE, then a reversal step away that freezes: cal_sat must be 0.
    cal_rig #(.NAME("sat_step"),      .SETTLE(32)) sst (.clk_in(clk));
    // SKIP only after a step: a hold, then a window that steps only with all 4096 samples.
    cal_rig #(.NAME("skip_hold"),     .SETTLE(32), .T0_Q4(511), .BIAS_Q4(8)) skh (.clk_in(clk));
    // Test-build window scaling: WDIV4 = 1 gives windows 16/64/1024 and thresholds 4/8/32 x T0.
    cal_rig #(.NAME("wdiv4_1"),       .SETTLE(32), .T0_Q4(64), .BIAS_Q4(17), .WDIV4(1)) wd1 (.clk_in(clk));

    task automatic reset_all();
        fork
            a.reset_now();   r63.reset_now(); r0.reset_now();  cap.reset_now(); csn.reset_now();
            d55.reset_now(); d56.reset_now(); d54.reset_now(); tfe.reset_now(); tfg.reset_now();
            tce.reset_now(); tcg.reset_now(); tne.reset_now(); tng.reset_now(); tnu.reset_now();
            scl.reset_now(); sho.reset_now(); sst.reset_now(); skh.reset_now(); wd1.reset_now();
        join
    endtask

    int np, nf, xr;

    initial begin
        // Power-on: assert reset 2 ns in; every output is checked 1 ns later and at every
        // clock from then on.
        #2;
        reset_all();

        // Settings of each rig.
        a.plant_on = 1;   a.target2 = 81;   a.cal_fast = 1;        // run A0: interrupted
        r63.plant_on = 1; r63.target2 = 200;                        // pulls up at 63
        r0.plant_on = 1;  r0.target2 = -10;                         // pulls down to 0
        cap.plant_on = 0; cap.target2 = -10;
        csn.plant_on = 1; csn.target2 = 81; csn.pol = -1;
        d55.plant_on = 1; d55.target2 = -10;
        d56.plant_on = 1; d56.target2 = -10;
        d54.plant_on = 1; d54.target2 = -10;
        tce.cal_fast = 0; tcg.cal_fast = 0;
        scl.plant_on = 1; scl.target2 = 200;
        sho.plant_on = 1; sho.target2 = 200;
        sst.plant_on = 0;
        skh.plant_on = 1; skh.target2 = 200;

        // Release every reset together, between clock edges.
        repeat (3) @(posedge clk);
        #(TCLK / 4);
        a.rst_n = 1;   r63.rst_n = 1; r0.rst_n = 1;  cap.rst_n = 1; csn.rst_n = 1;
        d55.rst_n = 1; d56.rst_n = 1; d54.rst_n = 1; tfe.rst_n = 1; tfg.rst_n = 1;
        tce.rst_n = 1; tcg.rst_n = 1; tne.rst_n = 1; tng.rst_n = 1; tnu.rst_n = 1;
        scl.rst_n = 1; sho.rst_n = 1; sst.rst_n = 1; skh.rst_n = 1; wd1.rst_n = 1;

        fork
            // A0: reset in the middle of the FAST phase restarts at 63.
            // A1: cal_fast = 1, target 40.5.  A2: frozen -> reset -> cal_fast = 0, target 50.5.
            begin
                for (int k = 1; k <= 7; k++) a.expect_ev(514 + 64 * k, 63 - k);
                wait (a.ecount == 1000);
                #(TCLK / 4);
                a.reset_now();
                a.check_run(7, -1, -1, 0);
                #(TCLK);
                a.rst_n = 1;
                for (int k = 1; k <= 23; k++) a.expect_ev(514 + 64 * k, 63 - k);   // FAST down
                a.expect_ev(2050, 41);          // FAST reversal, taken -> COARSE
                a.expect_ev(2306, 40);          // COARSE reversal, taken -> FINE
                a.expect_ev(6402, 41);          // FINE reversal 1
                a.expect_ev(10498, 40);         // FINE reversal 2 -> freeze
                wait (a.ecount == 11000);
                a.check_run(-1, 10498, 40, 0);
                #(TCLK / 4);
                a.reset_now();
                a.cal_fast = 0; a.target2 = 101;
                #(TCLK);
                a.rst_n = 1;
                for (int k = 1; k <= 13; k++) a.expect_ev(514 + 256 * k, 63 - k);  // COARSE down
                a.expect_ev(4098, 51);          // COARSE reversal -> FINE
                a.expect_ev(8194, 50);          // FINE reversal 1
                a.expect_ev(12290, 51);         // FINE reversal 2 -> freeze
                wait (a.ecount == 12800);
                a.check_run(-1, 12290, 51, 0);
                a.run = 0;
            end
            // Rail 63: every decision is a blocked up step: FAST and COARSE end, FINE holds twice.
            begin
                wait (r63.ecount == 9000);
                r63.check_run(-1, 8546, 63, 1);
                r63.run = 0;
            end
            // Rail 0: 63 FAST steps down, then blocked at 0.
            begin
                for (int k = 1; k <= 63; k++) r0.expect_ev(34 + 64 * k, 63 - k);
                wait (r0.ecount == 13000);
                r0.check_run(-1, 12578, 0, 1);
                r0.run = 0;
            end
            // Cap: FAST and COARSE hold, then 11 fine steps with no hold or reversal.
            begin
                wait (cap.ecount == 1354);
                cap.plant_on = 1;
                for (int j = 0; j <= 10; j++) cap.expect_ev(4450 + 4096 * j, 62 - j);
                wait (cap.ecount == 45600);
                cap.check_run(-1, 45410, 52, 0);
                cap.run = 0;
            end
            // CORR_SIGN = -1: same decisions as A1, SETTLE = 32.
            begin
                for (int k = 1; k <= 23; k++) csn.expect_ev(34 + 64 * k, 63 - k);
                csn.expect_ev(1570, 41);
                csn.expect_ev(1826, 40);
                csn.expect_ev(5922, 41);
                csn.expect_ev(10018, 40);
                wait (csn.ecount == 10500);
                csn.check_run(-1, 10018, 40, 0);
                csn.run = 0;
            end
            // D = 5: the matched plant steps at the first FAST window, a plant one clock off
            // holds there and first steps in COARSE.
            begin
                d55.expect_ev(98, 62);  d55.expect_ev(162, 61);
                d56.expect_ev(354, 62);
                d54.expect_ev(354, 62);
                wait (d55.ecount == 400);
                d55.check_run(2, -1, -1, 0);
                d56.check_run(1, -1, -1, 0);
                d54.check_run(1, -1, -1, 0);
                d55.run = 0; d56.run = 0; d54.run = 0;
            end
            // Thresholds.
            begin
                tfe.expect_ev(354, 62);                             // 512 = T holds
                tfg.expect_ev(98, 62);  tfg.expect_ev(418, 61);     // 576 > T; 56 x 9 after SKIP holds
                tce.expect_ev(4386, 62);                            // 1024 = T holds
                tcg.expect_ev(290, 62); tcg.expect_ev(546, 61);     // 1280, then 248 x 5 = 1240
                tng.expect_ev(4450, 62); tng.expect_ev(8546, 61);   // 4096 > 4032
                wait (tfe.ecount == 600);
                tfe.check_run(1, -1, -1, 0);
                tfg.check_run(2, -1, -1, 0);
                tcg.check_run(2, -1, -1, 0);
                tfe.run = 0; tfg.run = 0; tcg.run = 0;
                wait (tce.ecount == 4400);
                tce.check_run(1, -1, -1, 0);
                tce.run = 0;
                wait (tne.ecount == 8600);
                tne.check_run(-1, 8546, 63, 0);                     // 4096 = T holds twice
                tne.run = 0;
                wait (tng.ecount == 8600);
                tng.check_run(2, -1, -1, 0);
                tng.run = 0;
                tnu.check_run(-1, 8546, 63, 0);                     // +4096 = T: a hold, not blocked
                tnu.run = 0;
            end
            // sat_clear: blocked up in FAST (hold -> COARSE), then the target moves to 60.
            begin
                wait (scl.ecount == 120);
                scl.target2 = 120;
                scl.expect_ev(354, 62); scl.expect_ev(610, 61); scl.expect_ev(866, 60);
                wait (scl.ecount == 9400);
                scl.check_run(-1, 9314, 60, 0);                     // COARSE hold, FINE 2 holds
                scl.run = 0;
            end
            // sat_hold: FAST, COARSE and the first FINE window blocked at 63, then quiet.
            begin
                wait (sho.ecount == 4460);
                sho.plant_on = 0;
                wait (sho.ecount == 8600);
                sho.check_run(-1, 8546, 63, 1);
                sho.run = 0;
            end
            // sat_step: quiet FAST and COARSE; FINE: down (62), up (63, reversal 1), blocked up
            // (hold), down (62, reversal 2) -> frozen by a step: not saturated.
            begin
                wait (sst.ecount == 400);
                sst.plant_on = 1; sst.target2 = 100;
                wait (sst.ecount == 4500);
                sst.target2 = 200;
                wait (sst.ecount == 12700);
                sst.target2 = 0;
                sst.expect_ev(4450, 62); sst.expect_ev(8546, 63); sst.expect_ev(16738, 62);
                wait (sst.ecount == 16800);
                sst.check_run(-1, 16738, 62, 0);
                sst.run = 0;
            end
            // skip_hold: FAST, COARSE and FINE 1 hold (the plant's pull-up outweighs the bias);
            // quiet from edge 2000 on, so FINE 2 sees -32768 < -32704 with all 4096 samples and
            // steps; the window after the step skips 8: -32704 holds -> frozen.
            begin
                wait (skh.ecount == 2000);
                skh.plant_on = 0;
                skh.expect_ev(8546, 62);
                wait (skh.ecount == 12700);
                skh.check_run(-1, 12642, 62, 0);
                skh.run = 0;
            end
            // wdiv4_1: FAST 16 x 17 = 272 > 256 steps, then 8 x 17 = 136 after SKIP holds;
            // COARSE 64 x 17 = 1088 > 512 steps, then 56 x 17 = 952 > 512 steps again.
            begin
                wd1.expect_ev(50, 62); wd1.expect_ev(130, 61); wd1.expect_ev(194, 60);
                wait (wd1.ecount == 200);
                wd1.check_run(3, -1, -1, 0);
                wd1.run = 0;
            end
        join

        // A final reset brings every rig back to its reset values, frozen or not.
        #(TCLK / 4);
        reset_all();

        xr = a.x_err + r63.x_err + r0.x_err + cap.x_err + csn.x_err + d55.x_err + d56.x_err
           + d54.x_err + tfe.x_err + tfg.x_err + tce.x_err + tcg.x_err + tne.x_err + tng.x_err + tnu.x_err
           + scl.x_err + sho.x_err + sst.x_err + skh.x_err + wd1.x_err;
        np = a.np + r63.np + r0.np + cap.np + csn.np + d55.np + d56.np + d54.np + tfe.np
           + tfg.np + tce.np + tcg.np + tne.np + tng.np + tnu.np + scl.np + sho.np + sst.np + skh.np + wd1.np + (xr == 0);
        nf = a.nf + r63.nf + r0.nf + cap.nf + csn.nf + d55.nf + d56.nf + d54.nf + tfe.nf
           + tfg.nf + tce.nf + tcg.nf + tne.nf + tng.nf + tnu.nf + scl.nf + sho.nf + sst.nf + skh.nf + wd1.nf + (xr != 0);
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
        #(TCLK * 50000);
        $fatal(1, "cal_ctrl_tb: watchdog");
    end
endmodule
