// Two kit flip-flops in a row and two clock gates, for the timing script's tests.

module deser (
    input  wire clk,
    input  wire d,
    output wire q
);

    wire middle;
    wire shift_clock;
    wire word_clock;

    sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk), .D(d), .Q(middle));
    sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk), .D(middle), .Q(q));
    sky130_fd_sc_hd__dlclkp_1 shift_gate (.CLK(clk), .GATE(q), .GCLK(shift_clock));
    sky130_fd_sc_hd__dlclkp_1 word_gate (.CLK(clk), .GATE(q), .GCLK(word_clock));

endmodule
