// Testbench of the deserialiser: drives the model's vector file and compares the enables and outputs in every cycle.

`timescale 1ns / 1ps

`ifndef PERIOD_NS
`define PERIOD_NS 10.0
`endif

module deser_tb;

    localparam MAX_CYCLES = 1 << 20;
    localparam ROW_CHARS = 31;             // 7 single bits, 7 spaces, 16 word bits and the newline

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg sdi = 1'b0;
    reg frame = 1'b0;
    wire [15:0] word;
    wire word_valid;
    wire crc_ok;

    deser dut (
        .clk(clk), .rst_n(rst_n), .sdi(sdi), .frame(frame),
        .word(word), .word_valid(word_valid), .crc_ok(crc_ok)
    );

`ifdef SDF_FILE
`ifndef GATE_LEVEL
    initial $fatal(1, "deser_tb: SDF_FILE needs GATE_LEVEL");
`else
    initial $sdf_annotate(`SDF_FILE, dut);
`endif
`endif

    // VECTORS
    reg [2:0]  inputs [0:MAX_CYCLES - 1];   // rst_n, frame, sdi
    reg [1:0]  enables [0:MAX_CYCLES - 1];  // shift_enable, word_enable; x where undefined
    reg [17:0] expected [0:MAX_CYCLES - 1]; // word_valid, crc_ok, word; x where undefined
    integer cycles = 0;

    reg [8 * 1024 - 1:0] path;
    reg [8 * 256 - 1:0] line;
    integer file, chars, fields, number;
    reg [2:0] row_inputs;
    reg [1:0] row_enables;
    reg row_valid, row_crc_ok;
    reg [15:0] row_word;

    task load;
        begin
            if (!$value$plusargs("vectors=%s", path))
                path = "vectors.txt";
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "deser_tb: cannot open %0s", path);
            number = 0;
            while (!$feof(file)) begin
                line = 0;
                chars = $fgets(line, file);
                number = number + 1;
                if (chars == 0) begin
                    if (!$feof(file))
                        $fatal(1, "deser_tb: %0s line %0d: read error", path, number);
                end else if (line[8 * chars - 1 -: 8] != "#") begin
                    fields = $sscanf(line, "%b %b %b %b %b %b %b %b", row_inputs[2], row_inputs[1], row_inputs[0],
                                     row_enables[1], row_enables[0], row_valid, row_crc_ok, row_word);
                    if (fields != 8 || chars != ROW_CHARS || ^row_inputs === 1'bx)
                        $fatal(1, "deser_tb: %0s line %0d: garbled row", path, number);
                    if (cycles == MAX_CYCLES)
                        $fatal(1, "deser_tb: %0s holds more than %0d rows", path, MAX_CYCLES);
                    inputs[cycles] = row_inputs;
                    enables[cycles] = row_enables;
                    expected[cycles] = {row_valid, row_crc_ok, row_word};
                    cycles = cycles + 1;
                end
            end
            $fclose(file);
            if (cycles == 0)
                $fatal(1, "deser_tb: %0s holds no rows", path);
        end
    endtask

    // COMPARISON
    integer mismatches = 0;
    integer frames = 0;
    integer words = 0;

    function differs(input [17:0] want, input [17:0] got);
        integer bit_index;
        begin
            differs = 1'b0;
            for (bit_index = 0; bit_index < 18; bit_index = bit_index + 1)
                if (want[bit_index] !== 1'bx && got[bit_index] !== want[bit_index])
                    differs = 1'b1;
        end
    endfunction

    // The GATE pins are read through the clock gate instances, which the netlist keeps by name.
    task check_gates(input integer cycle);
        reg [1:0] got;
        begin
            got = {dut.shift_gate.GATE, dut.word_gate.GATE};
            if (differs({16'bx, enables[cycle]}, {16'b0, got})) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("deser_tb: cycle %0d: shift_enable word_enable %b %b, expected %b %b",
                             cycle, got[1], got[0], enables[cycle][1], enables[cycle][0]);
            end
        end
    endtask

    // One line per differing signal, so that the runner's first line names it
    task check(input integer cycle, input integer first_half);
        reg [17:0] got, want;
        reg [8 * 6 - 1:0] half;
        begin
            got = {word_valid, crc_ok, word};
            want = expected[cycle];
            half = first_half ? "first" : "second";
            if (!first_half && word_valid === 1'b1)
                words = words + 1;
            if (differs(want, got)) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10) begin
                    if (differs({want[17], 17'bx}, got))
                        $display("deser_tb: cycle %0d, %0s half: word_valid %b, expected %b", cycle, half,
                                 got[17], want[17]);
                    if (differs({1'bx, want[16], 16'bx}, got))
                        $display("deser_tb: cycle %0d, %0s half: crc_ok %b, expected %b", cycle, half,
                                 got[16], want[16]);
                    if (differs({2'bx, want[15:0]}, got))
                        $display("deser_tb: cycle %0d, %0s half: word %h, expected %h", cycle, half,
                                 got[15:0], want[15:0]);
                end
            end
        end
    endtask

    task apply(input integer cycle);
        begin
            {rst_n, frame, sdi} = inputs[cycle];
            if (rst_n && frame)
                frames = frames + 1;
        end
    endtask

    // STIMULUS
    // Row c is applied input_ns after edge c - 1, and its enables are compared sample_ns before edge c. The
    // outputs after edge c are compared settle_ns after it and again sample_ns before edge c + 1, so that one
    // that changes on the falling edge between them is seen. input_ns and sample_ns default to the input and
    // output delays of block/flow/deser.sdc, because the routed block's clock tree delays its flip-flops' edges
    // (doc/deser.md gives by how much at ss), and an input that changed sooner would be taken by the edge before.
    //
    // settle_ns must come after input_ns, because rst_n clears word_valid and crc_ok at once and the model's
    // outputs for row c already show a reset in row c + 1. Its default leaves over 1 ns after the routed
    // block's outputs settle at ss, from the edge or from a reset, and 1 ns before the falling edge.
    real period_ns, input_ns, settle_ns, sample_ns;
    integer cycle;

    initial begin
        period_ns = `PERIOD_NS;
        input_ns = 2.0;
        settle_ns = 4.0;
        sample_ns = 2.0;
        if ($value$plusargs("period_ns=%f", period_ns)) ;
        if ($value$plusargs("input_ns=%f", input_ns)) ;
        if ($value$plusargs("settle_ns=%f", settle_ns)) ;
        if ($value$plusargs("sample_ns=%f", sample_ns)) ;
        if (input_ns <= 0.0 || sample_ns <= 0.0 || input_ns >= period_ns / 2 || sample_ns >= period_ns / 2)
            $fatal(1, "deser_tb: input_ns and sample_ns must lie within the first and last half period");
        if (settle_ns <= input_ns || settle_ns >= period_ns / 2)
            $fatal(1, "deser_tb: settle_ns must lie after input_ns and within the first half period");
        load;
`ifdef GATE_LEVEL
        $display("deser_tb: gate-level netlist, clock period %0.3f ns", period_ns);
`else
        $display("deser_tb: RTL, clock period %0.3f ns", period_ns);
`endif

        #(input_ns) apply(0);
        #(period_ns / 2 - input_ns);
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            #(period_ns / 2 - sample_ns) begin
                check_gates(cycle);
                if (cycle > 0)
                    check(cycle - 1, 0);
            end
            #(sample_ns) clk = 1'b1;
            #(input_ns) if (cycle + 1 < cycles) apply(cycle + 1);
            #(settle_ns - input_ns) check(cycle, 1);
            #(period_ns / 2 - settle_ns) clk = 1'b0;
        end
        #(period_ns / 2 - sample_ns) check(cycles - 1, 0);

        $display("deser_tb: cycles %0d frames %0d words %0d mismatches %0d", cycles, frames, words, mismatches);
        $finish;
    end

endmodule
