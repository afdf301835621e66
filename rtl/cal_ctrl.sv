// cal_ctrl: start-up RC calibration controller of the CT sigma-delta modulator.
//
// Injects a period-16 signed-binary test sequence w(n) (8 x +1, 8 x -1) into the loop through
// DACk1 (filtered by H1 = (1 - z^-1)^2 / 2) and DACk2 (filtered by H2 = (z^-1 + z^-2) / 2, with
// the opposite sign, so that the two paths cancel at the quantizer at the right RC product).
// Correlates the quantizer output v = popcount(q) - 2 with the delayed w2 and steps the 6-bit
// capacitor code by threshold up/down decisions over windows of 64 (FAST, only with cal_fast),
// 256 (COARSE) and 4096 (FINE) clocks. The code starts at 63 (least loop gain).
//
//   acc += CORR_SIGN * 16 * v(n) * w2(n - D) - BIAS_Q4       (every clock of a window)
//   T    = T0_Q4 * sqrt(N)  = 8, 16, 64 x T0_Q4 for N = 64, 256, 4096
//   acc > +T -> code + 1;  acc < -T -> code - 1;  else hold   (a step blocked at 0/63 is a hold)
//
// FAST and COARSE end on the first hold or reversal (the reversal step is taken). FINE freezes
// after 2 holds, 2 reversals or 11 windows. Frozen: cal_done = 1, cal_sat = 1 if it froze at a
// rail after a blocked step there, k1/k2/dith idle at enc(0) = 2'b10, code held.
//
// Timing: everything moves on the rising edge of clk. After edge n the outputs carry
// k1 = enc(w1(n)), k2 = enc(-w2(n)); at edge n+1 the logic samples q = v(n), the comparator
// decision of edge n (taken from the retime block's falling-edge D outputs). The first SKIP
// clocks of a window that follows a step are left out of acc (loop settling after a code step);
// the window length N and its threshold stay as above.
//
// Three-level encoding of a two-element DAC (A = bit 1, B = bit 0):
//   enc(+1) = 2'b11, enc(0) = 2'b10, enc(-1) = 2'b00.
//
// Reset: rst_n is asynchronous and active low; its release is synchronised (two flops), so
// the first launched sample is the third rising edge after rst_n rises.
// Worst case, cal_fast = 0: 2 + 512 + 64 x 256 + 11 x 4096 = 61,954 clocks < 65,536
// (63 steps from 63 to 0, one blocked window at 0, then the capped fine phase).

module cal_ctrl #(
    parameter int D         = 2,    // correlation delay in clocks (used modulo 16)
    parameter int BIAS_Q4   = 0,    // bias removed per clock, signed, 1/16 LSB of the product
    parameter int T0_Q4     = 16,   // decision threshold per sqrt(window), same units
    parameter int CORR_SIGN = 1,    // +1 or -1: sign of the correlation
    parameter int SETTLE    = 512,  // clocks from reset to the first window
    parameter int SKIP      = 8,    // clocks left out at the start of a window after a step
    parameter int WDIV4     = 0     // test builds only: windows / 4^WDIV4, thresholds / 2^WDIV4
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
    output logic       cal_sat      // frozen at 0 or 63 after a blocked step there
);

    // ---------------------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------------------
    // Windows and thresholds; WDIV4 = 0 in the product. A test build may shorten the windows by
    // 4^WDIV4 (0..3): the thresholds then drop by 2^WDIV4, so that T = T0 * sqrt(N) still holds.
    localparam int N_FAST   = 64 >> (2 * WDIV4);
    localparam int N_COARSE = 256 >> (2 * WDIV4);
    localparam int N_FINE   = 4096 >> (2 * WDIV4);
    localparam int T_FAST   = (8 * T0_Q4) >>> WDIV4;     // T0 * sqrt(64)
    localparam int T_COARSE = (16 * T0_Q4) >>> WDIV4;    // T0 * sqrt(256)
    localparam int T_FINE   = (64 * T0_Q4) >>> WDIV4;    // T0 * sqrt(4096)
    localparam int FINE_MAX = 11;           // fine windows before a forced freeze

    localparam int CS      = (CORR_SIGN < 0) ? -1 : 1;
    localparam int BIAS_AB = (BIAS_Q4 < 0) ? -BIAS_Q4 : BIAS_Q4;
    // |increment| <= 16 * 2 + |BIAS|; a 4096-clock window and the thresholds must fit, signed.
    localparam int ACC_SPAN = N_FINE * (32 + BIAS_AB);
    localparam int T_SPAN   = (T_FINE < 0) ? -T_FINE : T_FINE;
    localparam int ACC_W    = $clog2(((ACC_SPAN > T_SPAN) ? ACC_SPAN : T_SPAN) + 1) + 2;
    localparam int CNT_W    = $clog2(((SETTLE > N_FINE) ? SETTLE : N_FINE) + 1);
    localparam logic [3:0] DLAG = 4'((D + 1) % 16);   // w2(n - D) seen at the edge launching n + 1

    localparam logic [1:0] ENC_P = 2'b11;
    localparam logic [1:0] ENC_0 = 2'b10;
    localparam logic [1:0] ENC_N = 2'b00;

    typedef enum logic [2:0] {
        S_SETTLE = 3'd0,
        S_FAST   = 3'd1,
        S_COARSE = 3'd2,
        S_FINE   = 3'd3,
        S_DONE   = 3'd4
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
    logic [CNT_W-1:0]         cnt;         // clocks into SETTLE or into the window
    logic signed [ACC_W-1:0]  acc;
    logic                     skip_win;    // this window follows a step
    logic                     last_up;     // direction of the last step taken; reset to down,
                                           // since the first step from 63 can only be down
    logic                     sat_flag;    // a step was blocked at a rail, none taken since
    logic [1:0]               n_hold;      // fine-phase holds
    logic [1:0]               n_rev;       // fine-phase reversals
    logic [3:0]               n_fine;      // fine windows done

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
    logic                     in_win;
    logic [CNT_W-1:0]         win_last;
    logic signed [ACC_W-1:0]  thr;
    logic signed [ACC_W-1:0]  acc_sum;
    logic                     win_end, want_up, want_dn, blocked, step, hold, reversal;
    logic [1:0]               n_hold_nx, n_rev_nx;
    logic [3:0]               n_fine_nx;

    always_comb begin
        in_win   = (state == S_FAST) || (state == S_COARSE) || (state == S_FINE);
        case (state)
            S_FAST:   begin win_last = CNT_W'(N_FAST - 1);   thr = ACC_W'(T_FAST);   end
            S_COARSE: begin win_last = CNT_W'(N_COARSE - 1); thr = ACC_W'(T_COARSE); end
            default:  begin win_last = CNT_W'(N_FINE - 1);   thr = ACC_W'(T_FINE);   end
        endcase
        acc_sum  = (skip_win && (cnt < CNT_W'(SKIP))) ? acc : acc + inc;
        win_end  = in_win && (cnt == win_last);
        want_up  = acc_sum > thr;
        want_dn  = acc_sum < -thr;
        blocked  = (want_up && (code == 6'd63)) || (want_dn && (code == 6'd0));
        step     = (want_up || want_dn) && !blocked;
        hold     = !step;
        reversal = step && (want_up != last_up);
        n_hold_nx = n_hold + 2'(hold);
        n_rev_nx  = n_rev + 2'(reversal);
        n_fine_nx = n_fine + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            state    <= S_SETTLE;
            ph       <= 4'd0;
            lfsr     <= 16'hACE1;
            cnt      <= '0;
            acc      <= '0;
            skip_win <= 1'b0;
            last_up  <= 1'b0;
            sat_flag <= 1'b0;
            n_hold   <= 2'd0;
            n_rev    <= 2'd0;
            n_fine   <= 4'd0;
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

            if (state == S_SETTLE) begin
                if (cnt == CNT_W'(SETTLE - 1)) begin
                    cnt <= '0;
                    if (cal_fast) state <= S_FAST;
                    else          state <= S_COARSE;
                end else begin
                    cnt <= cnt + 1'b1;
                end
            end else if (!win_end) begin
                cnt <= cnt + 1'b1;
                acc <= acc_sum;
            end else begin
                // End of a window: decide, then start the next one.
                cnt      <= '0;
                acc      <= '0;
                skip_win <= step && (SKIP > 0);
                if (step) begin
                    code     <= want_up ? code + 6'd1 : code - 6'd1;
                    last_up  <= want_up;
                    sat_flag <= 1'b0;
                end else if (blocked) begin
                    sat_flag <= 1'b1;
                end
                case (state)
                    S_FAST:   if (hold || reversal) state <= S_COARSE;
                    S_COARSE: if (hold || reversal) state <= S_FINE;
                    default: begin  // S_FINE
                        n_hold <= n_hold_nx;
                        n_rev  <= n_rev_nx;
                        n_fine <= n_fine_nx;
                        if (n_hold_nx == 2'd2 || n_rev_nx == 2'd2 || n_fine_nx == 4'(FINE_MAX)) begin
                            state    <= S_DONE;
                            cal_done <= 1'b1;
                            cal_sat  <= blocked || (sat_flag && !step);
                            k1       <= ENC_0;
                            k2       <= ENC_0;
                            dith     <= ENC_0;
                        end
                    end
                endcase
            end
        end
    end

endmodule
