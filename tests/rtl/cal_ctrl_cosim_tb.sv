// cal_ctrl_cosim_tb: the co-simulation wrapper's window trace against the bench's own replay.
//
// Run: iverilog -g2012 -o build/rtl/cal_ctrl_cosim_tb.vvp tests/rtl/cal_ctrl_cosim_tb.sv \
//          rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv && vvp -n build/rtl/cal_ctrl_cosim_tb.vvp
// (tests/test_cosim_trace.py does so; exit code 1 on any failure).
//
// The wrapper with the cosim bench's build (WDIV4 = 0, SETTLE = 16, T0_Q4 = 1, D = 2, SKIP = 8)
// and a quantizer of pseudo-random v in -2..2 that pulls the code towards 50:
// v(m) = clamp(r - s w2(m - 2), -2, 2), s = +1 above code 50 and -1 below, r uniform in -1..1 from
// a fixed linear congruential generator. So FAST steps 63 -> 55 -> 47, reverses up to 55 and
// ends, and one 256-clock COARSE window follows. At each edge the bench
// reads the wrapper's dout as the bench's record does (after the edge; edge 1 is the first after
// rst_n rises, the trace is held in reset through the synchroniser's edges 1 and 2), decodes w2
// of the launched sample from k2 = enc(-w2), and replays: inc = v(taken at the edge) x w2(launched D + 1 edges
// before). Checked at every edge: t_ones = popcount(q) taken; t_cor on exactly the clocks of each
// window (64 or 256, after 8 uncorrelated clocks that follow a step); at each window end (t_wtog
// toggles) t_wsum = the replayed sum (saturated: the COARSE window's reads -128), t_up/t_dn
// its sign against T (T = 8 / 16 = half a unit), and the code moved as decided. Prints "windows = W", "failures = F".

`timescale 1ns / 1ps

module cal_ctrl_cosim_tb;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [3:0] q = 4'b0011;
    logic [28:0] dout;
    cal_ctrl_cosim #(.D(2), .BIAS_Q4(0), .T0_Q4(1), .CORR_SIGN(1), .SETTLE(16), .SKIP(8), .WDIV4(0))
        dut (.din({clk, rst_n, 1'b1, q}), .dout(dout));

    wire [1:0] k2     = dout[26:25];
    wire [5:0] code   = dout[22:17];
    wire       t_cor  = dout[14];
    wire [2:0] t_ones = dout[13:11];
    wire       t_wtog = dout[10];
    wire       t_up   = dout[9];
    wire       t_dn   = dout[8];
    wire signed [7:0] t_wsum = dout[7:0];

    int failures = 0, windows = 0;
    int w2_hist[0:511];
    int edge_n = 0, sum = 0, ncor = 0, gap = 0, stepped = 0, last_code = 63, last_tog = 0, r = 1, v_now = 0;
    int w2_launched, ones_taken;

    function automatic int w2_of_k2(input logic [1:0] k);
        return (k == 2'b11) ? -1 : (k == 2'b10) ? 0 : 1;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL edge %0d: %s", edge_n, what);
    endtask

    always #195.3125 clk = ~clk;

    initial begin
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (520) begin
            @(posedge clk);
            ones_taken = q[0] + q[1] + q[2] + q[3];
            #20;                                   // read after the edge, as the record does
            edge_n++;
            w2_launched = w2_of_k2(k2);
            w2_hist[edge_n] = w2_launched;
            if (^dout === 1'bx) fail("unknown output");
            if (edge_n > 2 && t_ones != ones_taken) fail($sformatf("t_ones %0d, q taken %0d", t_ones, ones_taken));
            if (t_cor) begin
                sum += (ones_taken - 2) * ((edge_n > 3) ? w2_hist[edge_n - 3] : 0);
                if (ncor == 0 && windows > 0 && gap != (stepped ? 8 : 0))
                    fail($sformatf("%0d uncorrelated clocks before the window (step %0d)", gap, stepped));
                ncor++;
            end else if (ncor == 0) gap++;
            else fail("an uncorrelated clock inside a window");
            if (t_wtog != last_tog) begin
                windows++;
                if (ncor != (windows <= 3 ? 64 : 256)) fail($sformatf("%0d correlated clocks", ncor));
                if (t_wsum != ((sum > 127) ? 127 : (sum < -128) ? -128 : sum))
                    fail($sformatf("t_wsum %0d, replay %0d", t_wsum, sum));
                if (t_dn != (sum < 0) || t_up != (sum > 0)) fail($sformatf("decision up %0d dn %0d, sum %0d", t_up, t_dn, sum));
                if (t_dn && !(code < last_code)) fail($sformatf("down, code %0d -> %0d", last_code, code));
                if (t_up && !(code > last_code || last_code == 63)) fail($sformatf("up, code %0d -> %0d", last_code, code));
                $display("window %0d ends on edge %0d: sum %0d, code %0d -> %0d", windows, edge_n, sum, last_code, code);
                stepped = code != last_code;
                sum = 0;
                ncor = 0;
                gap = 0;
                last_tog = t_wtog;
            end else if (code != last_code) fail($sformatf("code %0d -> %0d without a window end", last_code, code));
            last_code = code;
            // The next decision, launched after this edge: v = clamp(r - w2(m - 2)).
            r = (r * 1103515245 + 12345) & 32'h7fffffff;
            v_now = ((r >> 16) % 3) - 1 - ((edge_n > 2) ? w2_hist[edge_n - 2] : 0) * ((code > 50) ? 1 : -1);
            if (v_now > 2) v_now = 2;
            if (v_now < -2) v_now = -2;
            #100 q = (v_now == -2) ? 4'b0000 : (v_now == -1) ? 4'b0001 : (v_now == 0) ? 4'b0011 :
                     (v_now == 1) ? 4'b0111 : 4'b1111;
        end
        if (windows != 4) fail($sformatf("only %0d windows", windows));
        $display("windows = %0d", windows);
        $display("failures = %0d", failures);
        if (failures) $fatal(1, "cal_ctrl_cosim_tb: %0d failures", failures);
        $finish;
    end
endmodule
