* counter_cosim: the column counter (rtl/col_counter.sv) in ngspice through d_cosim and Icarus.
*
* Ports (all analog nodes, DVDD logic levels referred to ground):
*   CLK    column clock, 100 MHz, running only during the ramps         (in)
*   RST_N  line reset, active low, asynchronous assert                  (in)
*   CMP    comparator output, high while the ramp is above the crossing (in)
*   UP     0: reset ramp, count down; 1: signal ramp, count up          (in)
*   EN     count window                                                  (in)
*   C0..C9 count[0]..count[9], 0 V or dvdd V, two's complement          (out)
*   CODE   the count as a voltage, 1 V per count (-512 V to +511 V)     (out, bench-side readout)
* Parameter: dvdd (the deck's .param), the logic supply that sets thresholds and output levels.
*
* Inputs: one adc_bridge threshold at dvdd/2 for every input (with separate low and high
* thresholds a slow edge passes through unknown, and Icarus takes 0 -> x -> 1 as two clock
* edges); 10 ps bridge delay (XSPICE defaults to 1 ns). d_cosim output delay 100 ps, about a
* third of a sky130_fd_sc_hd flip-flop's clock-to-output; the code is read long after.
* Outputs: dac_bridges to 0 / dvdd with 200 ps edges; they load nothing analog.
* CODE is an ideal readout of the ten bits for .meas, outside the IP: nothing may load it.
*
* Needs build/counter/col_counter.vvp (make cosim). Under signoff $ROOT is the project's root;
* make cosim also writes build/counter/counter_cosim.inc with $ROOT filled in, for decks run
* by hand. d_cosim passes level changes, not the starting level: RST_N must fall after time 0
* (for example high at 0, low from 10 ns) to reset the counter at the start of a run.
.subckt counter_cosim CLK RST_N CMP UP EN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 CODE
ain [CLK RST_N CMP UP EN] [d_clk d_rst_n d_cmp d_up d_en] cnt_in
.model cnt_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
* one input vector {clk, rst_n, cmp, up, en}, one output vector count[9:0] (MSB first)
acnt [d_clk d_rst_n d_cmp d_up d_en] [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] cnt_rtl
.model cnt_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/col_counter.vvp"] delay=100p
aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9] [C0 C1 C2 C3 C4 C5 C6 C7 C8 C9] cnt_out
.model cnt_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p)
Bcode CODE 0 V=(v(C0)+2*v(C1)+4*v(C2)+8*v(C3)+16*v(C4)+32*v(C5)+64*v(C6)+128*v(C7)+256*v(C8)-512*v(C9))/{dvdd}
.ends counter_cosim
