// cal_ctrl: start-up RC calibration controller of the CT sigma-delta modulator.
//
// Injects a period-16 signed-binary test sequence w(n) (8 x +1, 8 x -1) into the loop through
// DACk1 (filtered by H1 = (1 - z^-1)^2 / 2) and DACk2 (filtered by H2 = (z^-1 + z^-2) / 2, with
// the opposite sign, so that the two paths cancel at the quantizer at the right RC product).
// Correlates the quantizer output v = popcount(q) - 2 with the delayed w2 and moves the 6-bit
// capacitor code, from 63 (least loop gain), in a walk and then a final estimate:
//
//   acc += CORR_SIGN * 16 * v(n) * w2(n - D) - BIAS_Q4       (every correlated clock)
//
// Walk: windows of N = 64 (FAST, only with cal_fast), 256 (COARSE) and 4096 (FINE) clocks, with
//   T = T0_Q4 * sqrt(N) = 8, 16, 64 x T0_Q4;  acc > +T -> code up;  acc < -T -> down;  else hold.
// The step is 1 code, or 2, 4 or 8 codes for |acc| > 4 T, 8 T or 16 T (|acc| grows by about 0.5
// to 1.4 T per code of error in a 4096-clock window, sqrt(N / 4096) times that in the others, so
// a long step does not pass the target); a step past a rail stops at the rail. A phase keeps its
// own direction, that of its first step, and ends on a step against it (the reversal step is
// taken), on two holds in a row, or on a step blocked at a rail (the code already there).
//
// Estimate: after FINE, a window of N_EST = 16384 clocks at the code c; the sign of acc picks
// c2 = c + 1 (acc >= 0) or c - 1; a step blocked at a rail freezes there with cal_sat = 1. Then
// N_EST clocks at c2 add to the same acc, which is then the correlation at the midpoint of c and
// c2 over 32,768 clocks: c2 is kept if acc still has the sign of that step, else c is restored;
// the code freezes. Frozen: cal_done = 1, k1/k2/dith idle at enc(0) = 2'b10, code held.
//
// Budget: a walking window starts only while the longest one (SKIP + 4096) and the estimate
// (2 x (SKIP + N_EST)) still fit in 65,535 clocks from the release of rst_n; else the estimate
// starts at once. Worst case, cal_fast = 0 or 1: 2 + WALK_LAST + (8 + 4096) + 2 x (8 + 16384)
// = 65,535 clocks < 65,536 (WALK_LAST = 28,645: the last clock after the synchroniser at whose
// end a walking window may still start).
//
// A window that follows a step first lets the loop settle for SKIP clocks, which are not
// correlated, then correlates its N clocks: whole periods of the test sequence, so that the
// input's low-frequency content does not enter acc.
//
// Timing: everything moves on the rising edge of clk. After edge n the outputs carry
// k1 = enc(w1(n)), k2 = enc(-w2(n)); at edge n+1 the logic samples q = v(n), the comparator
// decision of edge n (taken from the retime block's falling-edge D outputs).
//
// Three-level encoding of a two-element DAC (A = bit 1, B = bit 0):
//   enc(+1) = 2'b11, enc(0) = 2'b10, enc(-1) = 2'b00.
//
// Reset: rst_n is asynchronous and active low; its release is synchronised (two flops), so
// the first launched sample is the third rising edge after rst_n rises.

module cal_ctrl #(
    parameter int D         = 2,    // correlation delay in clocks (used modulo 16)
    parameter int BIAS_Q4   = 0,    // bias removed per clock, signed, 1/16 LSB of the product
    parameter int T0_Q4     = 16,   // decision threshold per sqrt(window), same units
    parameter int CORR_SIGN = 1,    // +1 or -1: sign of the correlation
    parameter int SETTLE    = 512,  // clocks from reset to the first window
    parameter int SKIP      = 8,    // clocks of loop settling before a window that follows a step
    parameter int WDIV4     = 0     // test builds only: windows, budget / 4^WDIV4, thresholds / 2^WDIV4
) (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low: restarts the calibration
    input  logic       cal_fast,    // 1: FAST phase (64-clock windows) before COARSE
    input  logic [3:0] q,           // quantizer thermometer: v = popcount(q) - 2
    output logic [1:0] k1,          // DACk1 drive, enc(w1(n))
    output logic [1:0] k2,          // DACk2 drive, enc(-w2(n))
    output logic [1:0] dith,        // dither drive, enc(+-1) from an LFSR
    output logic [5:0] code,        // capacitor-array code
    output logic       cal_done,    // frozen
    output logic       cal_sat      // frozen at 0 or 63: the estimate's step was blocked there
);

    // ---------------------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------------------
    // Windows, thresholds and budget; WDIV4 = 0 in the product. A test build may shorten the
    // windows and the budget by 4^WDIV4 (0..3): the thresholds then drop by 2^WDIV4, so that
    // T = T0 * sqrt(N) still holds.
    localparam int N_FAST   = 64 >> (2 * WDIV4);
    localparam int N_COARSE = 256 >> (2 * WDIV4);
    localparam int N_FINE   = 4096 >> (2 * WDIV4);
    localparam int N_EST    = 16384 >> (2 * WDIV4);  // each of the two estimate windows
    localparam int T_FAST   = (8 * T0_Q4) >>> WDIV4;     // T0 * sqrt(64)
    localparam int T_COARSE = (16 * T0_Q4) >>> WDIV4;    // T0 * sqrt(256)
    localparam int T_FINE   = (64 * T0_Q4) >>> WDIV4;    // T0 * sqrt(4096)
    localparam int CLK_MAX  = 65535 >> (2 * WDIV4);  // clocks from the release of rst_n
    // The last clock after the synchroniser at whose end a walking window may start: the longest
    // walking window and the estimate then end by CLK_MAX.
    localparam int WALK_END  = CLK_MAX - 2 - 2 * (SKIP + N_EST) - (SKIP + N_FINE);
    localparam int WALK_LAST = (WALK_END < 0) ? 0 : WALK_END;

    localparam int CS      = (CORR_SIGN < 0) ? -1 : 1;
    localparam int BIAS_AB = (BIAS_Q4 < 0) ? -BIAS_Q4 : BIAS_Q4;
    // |increment| <= 16 * 2 + |BIAS|: the two estimate windows and 16 x the largest threshold
    // must fit, signed.
    localparam int ACC_SPAN = 2 * N_EST * (32 + BIAS_AB);
    localparam int T_SPAN   = 16 * ((T_FINE < 0) ? -T_FINE : T_FINE);
    localparam int ACC_W    = $clog2(((ACC_SPAN > T_SPAN) ? ACC_SPAN : T_SPAN) + 1) + 2;
    localparam int CNT_W    = $clog2(((SETTLE > N_EST + SKIP) ? SETTLE : N_EST + SKIP) + 1);
    localparam logic [3:0] DLAG = 4'((D + 1) % 16);   // w2(n - D) seen at the edge launching n + 1

    localparam logic [1:0] ENC_P = 2'b11;
    localparam logic [1:0] ENC_0 = 2'b10;
    localparam logic [1:0] ENC_N = 2'b00;

    typedef enum logic [2:0] {
        S_SETTLE = 3'd0,
        S_FAST   = 3'd1,
        S_COARSE = 3'd2,
        S_FINE   = 3'd3,
        S_EST1   = 3'd4,    // estimate, first window at c
        S_EST2   = 3'd5,    // estimate, second window at c2
        S_DONE   = 3'd6
    } state_t;

    // ---------------------------------------------------------------------------------------
    // Test sequence: w(m) = +1 for m mod 16 in 0..7, -1 for 8..15
    // ---------------------------------------------------------------------------------------
    function automatic logic signed [2:0] w_of(input logic [3:0] m);
        return (m < 4'd8) ? 3'sd1 : -3'sd1;
    endfunction

    // w1(m) = (w(m) - 2 w(m-1) + w(m-2)) / 2
    function automatic logic signed [2:0] w1_of(input logic [3:0] m);
        logic signed [3:0] s;
        s = 4'(w_of(m)) - 4'(2 * w_of(m - 4'd1)) + 4'(w_of(m - 4'd2));
        return 3'(s >>> 1);
    endfunction

    // w2(m) = (w(m-1) + w(m-2)) / 2
    function automatic logic signed [2:0] w2_of(input logic [3:0] m);
        logic signed [3:0] s;
        s = 4'(w_of(m - 4'd1)) + 4'(w_of(m - 4'd2));
        return 3'(s >>> 1);
    endfunction

    function automatic logic [1:0] enc(input logic signed [2:0] x);
        if (x > 0)      return ENC_P;
        else if (x < 0) return ENC_N;
        else            return ENC_0;
    endfunction

    // ---------------------------------------------------------------------------------------
    // Reset synchroniser: asynchronous assertion, release on the second rising edge
    // ---------------------------------------------------------------------------------------
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_i_n = rst_sync[1];

    // ---------------------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------------------
    state_t                   state;
    logic [3:0]               ph;          // index (mod 16) of the sample launched at this edge
    logic [15:0]              lfsr;        // x^16 + x^14 + x^13 + x^11 + 1, period 65,535
    logic [15:0]              tclk;        // clocks since the synchroniser released the logic
    logic [CNT_W-1:0]         cnt;         // clocks into SETTLE or into the window
    logic signed [ACC_W-1:0]  acc;
    logic                     skip_win;    // this window follows a step: SKIP clocks first
    logic                     dir_set;     // this phase has taken a step ...
    logic                     dir_up;      // ... in this direction
    logic                     in_row;      // the last window of this phase held
    logic                     est_up;      // the estimate's second code is c + 1

    // ---------------------------------------------------------------------------------------
    // Correlation increment
    // ---------------------------------------------------------------------------------------
    logic [2:0]               ones;        // popcount(q), 0..4
    logic signed [3:0]        v;           // popcount(q) - 2, -2..2
    logic signed [2:0]        w2d;         // w2(n - D)
    logic signed [ACC_W-1:0]  inc;
    assign ones = {2'b00, q[0]} + {2'b00, q[1]} + {2'b00, q[2]} + {2'b00, q[3]};
    always_comb begin
        v   = $signed({1'b0, ones}) - 4'sd2;
        w2d = w2_of(ph - DLAG);
        inc = ACC_W'(CS * 16) * ACC_W'(v) * ACC_W'(w2d) - ACC_W'(BIAS_Q4);
    end

    // ---------------------------------------------------------------------------------------
    // Window bookkeeping and decision
    // ---------------------------------------------------------------------------------------
    logic                     walking, in_win, win_end, late;
    logic [CNT_W-1:0]         win_last;
    logic signed [ACC_W-1:0]  thr, acc_sum, acc_mag;
    logic                     want_up, want_dn, want, step, blocked, hold, reversal, walk_end;
    logic [5:0]               size, code_up, code_dn, code_nx;
    logic                     est_up_nx, est_blocked, est_keep;

    always_comb begin
        walking = (state == S_FAST) || (state == S_COARSE) || (state == S_FINE);
        in_win  = walking || (state == S_EST1) || (state == S_EST2);
        case (state)
            S_FAST:   begin win_last = CNT_W'(N_FAST - 1);   thr = ACC_W'(T_FAST);   end
            S_COARSE: begin win_last = CNT_W'(N_COARSE - 1); thr = ACC_W'(T_COARSE); end
            S_FINE:   begin win_last = CNT_W'(N_FINE - 1);   thr = ACC_W'(T_FINE);   end
            default:  begin win_last = CNT_W'(N_EST - 1);    thr = '0;               end
        endcase
        if (skip_win) win_last = win_last + CNT_W'(SKIP);
        acc_sum = (skip_win && (cnt < CNT_W'(SKIP))) ? acc : acc + inc;
        win_end = in_win && (cnt == win_last);
        late    = tclk >= 16'(WALK_LAST);  // at a window's end: no walking window fits after it

        // Walk: direction, step size (1, 2, 4 or 8 codes), rails.
        acc_mag = (acc_sum < 0) ? -acc_sum : acc_sum;
        want    = acc_mag > thr;
        want_up = want && (acc_sum > 0);
        want_dn = want && (acc_sum < 0);
        if (acc_mag > (thr <<< 4))      size = 6'd8;
        else if (acc_mag > (thr <<< 3)) size = 6'd4;
        else if (acc_mag > (thr <<< 2)) size = 6'd2;
        else                            size = 6'd1;
        code_up = ({1'b0, code} + {1'b0, size} > 7'd63) ? 6'd63 : code + size;
        code_dn = (code < size) ? 6'd0 : code - size;
        code_nx = want_up ? code_up : want_dn ? code_dn : code;
        step     = want && (code_nx != code);
        blocked  = want && !step;
        hold     = !want;
        reversal = step && dir_set && (want_up != dir_up);
        walk_end = reversal || blocked || (hold && in_row) || late;

        // Estimate: the first window's sign picks c2; the sum of both keeps c2 or restores c.
        est_up_nx   = acc_sum >= 0;
        est_blocked = est_up_nx ? (code == 6'd63) : (code == 6'd0);
        est_keep    = est_up_nx == est_up;
    end

    always_ff @(posedge clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            state    <= S_SETTLE;
            ph       <= 4'd0;
            lfsr     <= 16'hACE1;
            tclk     <= 16'd0;
            cnt      <= '0;
            acc      <= '0;
            skip_win <= 1'b0;
            dir_set  <= 1'b0;
            dir_up   <= 1'b0;
            in_row   <= 1'b0;
            est_up   <= 1'b0;
            code     <= 6'd63;
            cal_done <= 1'b0;
            cal_sat  <= 1'b0;
            k1       <= ENC_0;
            k2       <= ENC_0;
            dith     <= ENC_0;
        end else if (state != S_DONE) begin
            // Test and dither sequences run from reset to the freeze.
            k1   <= enc(w1_of(ph));
            k2   <= enc(-w2_of(ph));
            dith <= lfsr[0] ? ENC_P : ENC_N;
            ph   <= ph + 4'd1;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            tclk <= tclk + 16'd1;

            if (state == S_SETTLE) begin
                if (cnt == CNT_W'(SETTLE - 1)) begin
                    cnt <= '0;
                    if (late)          state <= S_EST1;   // test builds whose SETTLE eats the budget
                    else if (cal_fast) state <= S_FAST;
                    else               state <= S_COARSE;
                end else begin
                    cnt <= cnt + 1'b1;
                end
            end else if (!win_end) begin
                cnt <= cnt + 1'b1;
                acc <= acc_sum;
            end else if (walking) begin
                // End of a walking window: step, then the next window of this phase or the next.
                cnt      <= '0;
                acc      <= '0;
                code     <= code_nx;
                skip_win <= step && (SKIP > 0);
                in_row   <= hold;
                if (step && !dir_set) begin
                    dir_set <= 1'b1;
                    dir_up  <= want_up;
                end
                if (walk_end) begin
                    dir_set <= 1'b0;
                    in_row  <= 1'b0;
                    if (late || state == S_FINE) state <= S_EST1;
                    else if (state == S_FAST)    state <= S_COARSE;
                    else                         state <= S_FINE;
                end
            end else if (state == S_EST1) begin
                // The first estimate window's sign picks the second code.
                cnt <= '0;
                if (est_blocked) begin
                    state    <= S_DONE;
                    cal_done <= 1'b1;
                    cal_sat  <= 1'b1;
                    k1       <= ENC_0;
                    k2       <= ENC_0;
                    dith     <= ENC_0;
                end else begin
                    state    <= S_EST2;
                    acc      <= acc_sum;           // kept: the second window adds to it
                    est_up   <= est_up_nx;
                    code     <= est_up_nx ? code + 6'd1 : code - 6'd1;
                    skip_win <= (SKIP > 0);
                end
            end else begin
                // S_EST2: the correlation at the midpoint keeps c2 or restores c; freeze.
                state    <= S_DONE;
                cal_done <= 1'b1;
                if (!est_keep) code <= est_up ? code - 6'd1 : code + 6'd1;
                k1       <= ENC_0;
                k2       <= ENC_0;
                dith     <= ENC_0;
            end
        end
    end

endmodule
