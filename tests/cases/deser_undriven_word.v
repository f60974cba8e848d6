// Stand-in DUT for the testbench's own test: word is X in its upper byte and Z in its lower byte.

module deser (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        sdi,
    input  wire        frame,
    output wire [15:0] word,
    output wire        word_valid,
    output wire        crc_ok
);

    sky130_fd_sc_hd__dlclkp_1 shift_gate (.CLK(clk), .GATE(1'b1), .GCLK());
    sky130_fd_sc_hd__dlclkp_1 word_gate (.CLK(clk), .GATE(1'b0), .GCLK());

    assign word = {8'bx, 8'bz};
    assign word_valid = 1'b0;
    assign crc_ok = 1'b0;

endmodule
