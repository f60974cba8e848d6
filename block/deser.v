// Serial deserialiser: 24-bit frames of 16 data bits and a CRC-8, on Aglet row cells and two kit clock gates.

module deser (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        sdi,
    input  wire        frame,
    output wire [15:0] word,
    output wire        word_valid,
    output wire        crc_ok
);

    wire [4:0]  count;                 // index of the bit the next edge takes in, 0 when idle
    wire [15:0] shift;
    wire [7:0]  crc;
    wire        shift_clock;
    wire        word_clock;

    // FRAME DECODE
    // The clock gates latch GATE while clk is low, so each enable is decoded for the coming edge. The word's
    // count 23 lies inside the CRC window, so the two enables are never 1 together in any counter state.
    wire busy     = (count >= 5'd1) && (count <= 5'd23);
    wire crc_bits = (count >= 5'd16) && (count <= 5'd23);
    wire last_bit = (count == 5'd23) && !frame;

    wire shift_enable = frame || !crc_bits;
    wire word_enable  = last_bit;

    reg [4:0] count_next;
    always @(*) begin
        if (frame)
            count_next = 5'd1;
        else if (busy && count != 5'd23)
            count_next = count + 5'd1;
        else
            count_next = 5'd0;
    end

    // CRC
    // The register runs over all 24 bits, so a frame whose CRC bits match leaves it at zero.
    wire [7:0] crc_from = frame ? 8'd0 : crc;
    wire       feedback = crc_from[7] ^ sdi;
    wire [7:0] crc_step = {crc_from[6:0], 1'b0} ^ {5'd0, feedback, feedback, feedback};
    wire [7:0] crc_next = (frame || busy) ? crc_step : crc;

    wire crc_ok_next = last_bit ? (crc_step == 8'd0) : crc_ok;

    // CLOCK GATES
    sky130_fd_sc_hd__dlclkp_1 shift_gate (.CLK(clk), .GATE(shift_enable), .GCLK(shift_clock));
    sky130_fd_sc_hd__dlclkp_1 word_gate  (.CLK(clk), .GATE(word_enable), .GCLK(word_clock));

    // SHIFT REGISTER
    aglet_tspcff_1 shift_0  (.CLK(shift_clock), .D(sdi), .Q(shift[0]));
    aglet_tspcff_1 shift_1  (.CLK(shift_clock), .D(shift[0]), .Q(shift[1]));
    aglet_tspcff_1 shift_2  (.CLK(shift_clock), .D(shift[1]), .Q(shift[2]));
    aglet_tspcff_1 shift_3  (.CLK(shift_clock), .D(shift[2]), .Q(shift[3]));
    aglet_tspcff_1 shift_4  (.CLK(shift_clock), .D(shift[3]), .Q(shift[4]));
    aglet_tspcff_1 shift_5  (.CLK(shift_clock), .D(shift[4]), .Q(shift[5]));
    aglet_tspcff_1 shift_6  (.CLK(shift_clock), .D(shift[5]), .Q(shift[6]));
    aglet_tspcff_1 shift_7  (.CLK(shift_clock), .D(shift[6]), .Q(shift[7]));
    aglet_tspcff_1 shift_8  (.CLK(shift_clock), .D(shift[7]), .Q(shift[8]));
    aglet_tspcff_1 shift_9  (.CLK(shift_clock), .D(shift[8]), .Q(shift[9]));
    aglet_tspcff_1 shift_10 (.CLK(shift_clock), .D(shift[9]), .Q(shift[10]));
    aglet_tspcff_1 shift_11 (.CLK(shift_clock), .D(shift[10]), .Q(shift[11]));
    aglet_tspcff_1 shift_12 (.CLK(shift_clock), .D(shift[11]), .Q(shift[12]));
    aglet_tspcff_1 shift_13 (.CLK(shift_clock), .D(shift[12]), .Q(shift[13]));
    aglet_tspcff_1 shift_14 (.CLK(shift_clock), .D(shift[13]), .Q(shift[14]));
    aglet_tspcff_1 shift_15 (.CLK(shift_clock), .D(shift[14]), .Q(shift[15]));

    // OUTPUT WORD
    // Stand-ins for the pulsed latches still to come: aglet_plat4_1 for bits 15:12, 11:8 and 7:4, and
    // aglet_plat2_1 for bits 3:2.
    sky130_fd_sc_hd__dfxtp_1 word_15 (.CLK(word_clock), .D(shift[15]), .Q(word[15]));
    sky130_fd_sc_hd__dfxtp_1 word_14 (.CLK(word_clock), .D(shift[14]), .Q(word[14]));
    sky130_fd_sc_hd__dfxtp_1 word_13 (.CLK(word_clock), .D(shift[13]), .Q(word[13]));
    sky130_fd_sc_hd__dfxtp_1 word_12 (.CLK(word_clock), .D(shift[12]), .Q(word[12]));
    sky130_fd_sc_hd__dfxtp_1 word_11 (.CLK(word_clock), .D(shift[11]), .Q(word[11]));
    sky130_fd_sc_hd__dfxtp_1 word_10 (.CLK(word_clock), .D(shift[10]), .Q(word[10]));
    sky130_fd_sc_hd__dfxtp_1 word_9  (.CLK(word_clock), .D(shift[9]), .Q(word[9]));
    sky130_fd_sc_hd__dfxtp_1 word_8  (.CLK(word_clock), .D(shift[8]), .Q(word[8]));
    sky130_fd_sc_hd__dfxtp_1 word_7  (.CLK(word_clock), .D(shift[7]), .Q(word[7]));
    sky130_fd_sc_hd__dfxtp_1 word_6  (.CLK(word_clock), .D(shift[6]), .Q(word[6]));
    sky130_fd_sc_hd__dfxtp_1 word_5  (.CLK(word_clock), .D(shift[5]), .Q(word[5]));
    sky130_fd_sc_hd__dfxtp_1 word_4  (.CLK(word_clock), .D(shift[4]), .Q(word[4]));
    sky130_fd_sc_hd__dfxtp_1 word_3  (.CLK(word_clock), .D(shift[3]), .Q(word[3]));
    sky130_fd_sc_hd__dfxtp_1 word_2  (.CLK(word_clock), .D(shift[2]), .Q(word[2]));
    aglet_plat_1             word_1  (.CLK(word_clock), .D(shift[1]), .Q(word[1]));
    aglet_plat_1             word_0  (.CLK(word_clock), .D(shift[0]), .Q(word[0]));

    // BIT COUNTER
    // Stand-ins for aglet_tspcffr_1
    sky130_fd_sc_hd__dfrtp_1 count_0 (.CLK(clk), .D(count_next[0]), .RESET_B(rst_n), .Q(count[0]));
    sky130_fd_sc_hd__dfrtp_1 count_1 (.CLK(clk), .D(count_next[1]), .RESET_B(rst_n), .Q(count[1]));
    sky130_fd_sc_hd__dfrtp_1 count_2 (.CLK(clk), .D(count_next[2]), .RESET_B(rst_n), .Q(count[2]));
    sky130_fd_sc_hd__dfrtp_1 count_3 (.CLK(clk), .D(count_next[3]), .RESET_B(rst_n), .Q(count[3]));
    sky130_fd_sc_hd__dfrtp_1 count_4 (.CLK(clk), .D(count_next[4]), .RESET_B(rst_n), .Q(count[4]));

    // CRC REGISTER
    // Stand-ins for aglet_spffe_1, whose DE will take the hold while idle. The register needs no reset, because
    // the first bit of every frame loads it from zero.
    sky130_fd_sc_hd__dfxtp_1 crc_0 (.CLK(clk), .D(crc_next[0]), .Q(crc[0]));
    sky130_fd_sc_hd__dfxtp_1 crc_1 (.CLK(clk), .D(crc_next[1]), .Q(crc[1]));
    sky130_fd_sc_hd__dfxtp_1 crc_2 (.CLK(clk), .D(crc_next[2]), .Q(crc[2]));
    sky130_fd_sc_hd__dfxtp_1 crc_3 (.CLK(clk), .D(crc_next[3]), .Q(crc[3]));
    sky130_fd_sc_hd__dfxtp_1 crc_4 (.CLK(clk), .D(crc_next[4]), .Q(crc[4]));
    sky130_fd_sc_hd__dfxtp_1 crc_5 (.CLK(clk), .D(crc_next[5]), .Q(crc[5]));
    sky130_fd_sc_hd__dfxtp_1 crc_6 (.CLK(clk), .D(crc_next[6]), .Q(crc[6]));
    sky130_fd_sc_hd__dfxtp_1 crc_7 (.CLK(clk), .D(crc_next[7]), .Q(crc[7]));

    // STATUS
    sky130_fd_sc_hd__dfrtp_1 word_valid_flop (.CLK(clk), .D(word_enable), .RESET_B(rst_n), .Q(word_valid));
    sky130_fd_sc_hd__dfrtp_1 crc_ok_flop     (.CLK(clk), .D(crc_ok_next), .RESET_B(rst_n), .Q(crc_ok));

endmodule
