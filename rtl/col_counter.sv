// col_counter: 10-bit up/down column counter with digital CDS for the Aldlume column.
//
// One line is two count windows, each with en high while the column clock runs:
//   reset ramp  (up = 0): counts down from 0 until the synchronised cmp falls, then holds;
//   signal ramp (up = 1): counts up from there until the synchronised cmp falls, then holds.
// The code left in count is (signal count) - (reset count), two's complement.
// The count saturates at -512 and +511 and never wraps.
//
// cmp comes from the comparator, asynchronous to clk, and passes two flip-flops
// (cmp_s1, cmp_s2) before any decision uses it: a fall of cmp sampled at clock edge k
// stops the count from edge k + 2 on, so a window counts min(N, f + 1) edges, where N is
// the window's number of edges and f the index of its first edge that samples cmp low.
// The latency is the same in both windows and cancels in CDS.
//
// The column clock runs only during the ramps (architecture, finding R7), so no clock
// edge need fall between the two windows. The counter therefore knows a window has begun
// from its direction: the first edge with en high and a direction other than the last
// window's starts a new window. On that edge the count takes its first step whatever the
// synchroniser holds (its contents are from the previous window), and the second flop is
// loaded with 1, so the second edge also counts; from the third edge on cmp_s2 carries
// samples taken inside the window. A line holds one reset window then one signal window;
// rst_n clears everything between lines.
//
// rst_n: asynchronous assert (clears count, the window state and the synchroniser);
// release it while the column clock is stopped, as the line's timing does.
`timescale 1ns / 1ps

module col_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,    // comparator output, high while the ramp is above the crossing
    input  logic       up,     // 0: reset ramp, count down; 1: signal ramp, count up
    input  logic       en,     // count window
    output logic [9:0] count   // signal minus reset, two's complement
);

    localparam logic signed [9:0] MAX = 10'sd511;
    localparam logic signed [9:0] MIN = -10'sd512;
    localparam logic [1:0] WIN_NONE = 2'b00, WIN_DOWN = 2'b01, WIN_UP = 2'b10;

    logic             cmp_s1, cmp_s2;   // two-flop synchroniser
    logic [1:0]       win_q;            // direction of the window last clocked
    logic             done;             // the synchronised cmp has fallen in this window
    logic signed [9:0] cnt;

    logic [1:0] win_d;
    logic       new_win, step, at_end;

    assign win_d   = up ? WIN_UP : WIN_DOWN;
    assign new_win = en && (win_q != win_d);
    // count on the first two edges of a window, then while cmp_s2 stays high
    assign step    = en && (new_win || (!done && cmp_s2));
    assign at_end  = up ? (cnt == MAX) : (cnt == MIN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
            win_q  <= WIN_NONE;
            done   <= 1'b0;
            cnt    <= '0;
        end else begin
            cmp_s1 <= cmp;
            cmp_s2 <= new_win ? 1'b1 : cmp_s1;
            if (en) begin
                win_q <= win_d;
                if (new_win)
                    done <= 1'b0;
                else if (!cmp_s2)
                    done <= 1'b1;
            end
            if (step && !at_end)
                cnt <= up ? cnt + 10'sd1 : cnt - 10'sd1;
        end
    end

    assign count = cnt;

endmodule
