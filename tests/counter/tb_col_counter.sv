// Self-checking bench: col_counter, edge by edge
`timescale 1ns / 1ps

module tb_col_counter;

    localparam real TCLK = 10.0;  // 100 MHz

    logic       clk = 1'b0, rst_n = 1'b0, cmp = 1'b1, up = 1'b0, en = 1'b0;
    logic [9:0] count;

    col_counter dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .up(up), .en(en), .count(count));

    integer failures = 0, checks = 0;
    integer seed = 20240611;

    // reference model
    integer ref_cnt = 0;
    integer ref_dir = -1;   // last window: -1 none, 0 down, 1 up
    integer ref_k = 0;      // edge in the window
    integer ref_f = 0;      // first edge low, 0: none yet

    function automatic integer sat(input integer v);
        sat = v > 511 ? 511 : (v < -512 ? -512 : v);
    endfunction

    function automatic integer as_int(input logic [9:0] v);
        as_int = $signed(v);
    endfunction

    task automatic model_edge(input logic c);
        if (!rst_n) begin
            ref_cnt = 0; ref_dir = -1;
        end else if (en) begin
            if (up != ref_dir) begin
                ref_dir = up; ref_k = 1; ref_f = 0;
            end else begin
                ref_k = ref_k + 1;
            end
            if (!c && ref_f == 0) ref_f = ref_k;
            if (ref_f == 0 || ref_k <= ref_f + 1)
                ref_cnt = sat(ref_cnt + (up ? 1 : -1));
        end
    endtask

    task automatic check(input integer expected, input string what);
        checks = checks + 1;
        if ($isunknown(count) || as_int(count) != expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("MISMATCH %0s at %0t ns: count %0d, expected %0d", what, $time, as_int(count), expected);
        end
    endtask

    // one period; model and check after the edge
    task automatic tick();
        logic c;
        #(TCLK / 2) clk = 1'b1;
        c = cmp;
        model_edge(c);
        #1 check(ref_cnt, "edge");
        #(TCLK / 2 - 1) clk = 1'b0;
    endtask

    task automatic idle(input integer n);   // clock stopped
        #(n * TCLK);
    endtask

    task automatic line_reset();
        #3 rst_n = 1'b0;
        model_edge(1'b1);
        #2 check(0, "reset");
        #3 rst_n = 1'b1;
        #2;
    endtask

    // window of n edges; cmp falls after edge fall_at (0: before, -1: never), rises after rise_at
    task automatic window(input logic dir, input integer n, input integer fall_at,
                          input integer rise_at, input bit free_clock);
        up = dir;
        cmp = (fall_at == 0) ? 1'b0 : 1'b1;
        if (free_clock) begin tick(); tick(); end
        en = 1'b1;
        for (int k = 1; k <= n; k++) begin
            tick();
            if (k == fall_at) #(1 + $urandom(seed) % 3) cmp = 1'b0;
            if (k == rise_at) #(1 + $urandom(seed) % 3) cmp = 1'b1;
        end
        en = 1'b0;
        if (free_clock) begin tick(); tick(); end
        cmp = 1'b1;   // ramp back
    endtask

    // codes by hand: f + 1 edges a window
    task automatic directed();
        int c0;
        // CDS line, gated clock: -17 + 122 = 105
        line_reset();
        window(1'b0, 64, 15, -1, 1'b0);
        check(-17, "reset window, hand");
        idle(50);
        window(1'b1, 256, 120, 200, 1'b0);
        check(105, "signal window, hand (holds after cmp rises again)");
        idle(20);
        check(105, "code holds with the clock stopped");

        // same line, free-running clock
        line_reset();
        window(1'b0, 64, 15, -1, 1'b1);
        window(1'b1, 256, 120, 200, 1'b1);
        check(105, "free-running clock, hand");

        // latency: low at edge 5, last count at edge 6
        line_reset();
        up = 1'b1; cmp = 1'b1; en = 1'b1;
        for (int k = 1; k <= 10; k++) begin
            tick();
            if (k == 4) #2 cmp = 1'b0;
            c0 = (k < 6) ? k : 6;
            check(c0, "latency, edge by edge");
        end
        en = 1'b0;

        // cmp low from the start: two edges
        line_reset();
        window(1'b0, 64, 0, -1, 1'b0);
        check(-2, "cmp low from the start, down");
        window(1'b1, 64, 0, -1, 1'b0);
        check(0, "cmp low from the start, up");

        // saturation at both ends
        line_reset();
        window(1'b0, 600, -1, -1, 1'b0);
        check(-512, "clamp at -512");
        window(1'b1, 1100, -1, -1, 1'b0);
        check(511, "clamp at +511");

        // signal window alone, no crossing
        line_reset();
        window(1'b1, 256, -1, -1, 1'b0);
        check(256, "signal window, no crossing");

        // reset mid-count, asynchronous
        line_reset();
        up = 1'b0; cmp = 1'b1; en = 1'b1;
        for (int k = 1; k <= 30; k++) tick();
        check(-30, "before reset mid-count");
        #2 rst_n = 1'b0;
        model_edge(1'b1);
        #1 check(0, "reset mid-count, asynchronous");
        tick(); tick();
        check(0, "held in reset while clocked");
        en = 1'b0;
        #3 rst_n = 1'b1;
        window(1'b0, 64, 10, -1, 1'b0);
        window(1'b1, 256, 30, -1, 1'b0);
        check(20, "line after reset mid-count, hand");
    endtask

    task automatic random_lines(input integer lines);
        int fr, fs;
        for (int i = 0; i < lines; i++) begin
            line_reset();
            fr = $urandom(seed) % 70;
            fs = $urandom(seed) % 270;
            window(1'b0, 64, fr > 64 ? -1 : fr, -1, 1'(i % 2));
            idle($urandom(seed) % 20);
            window(1'b1, 256, fs > 256 ? -1 : fs, (fs < 200) ? fs + 40 : -1, 1'(i % 2));
            idle($urandom(seed) % 20);
        end
    endtask

    integer n_directed = 0;

    initial begin
        #7 rst_n = 1'b1;
        directed();
        n_directed = checks;
        random_lines(200);
        // every case ran
        if (n_directed < 2500) begin failures = failures + 1; $display("too few directed checks: %0d", n_directed); end
        if (checks - n_directed < 200 * 320) begin failures = failures + 1; $display("too few random checks: %0d", checks - n_directed); end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
