// Drives a flip-flop model through capture of 1, hold and capture of 0.
`timescale 1ns / 1ps
module tb_flop;
    reg clk = 0, d = 0;
    wire q;
    integer errors = 0;

    DUT dut (.CLK(clk), .D(d), .Q(q));

    task edge_expect(input value);
        begin
            #5 clk = 1;
            #1 if (q !== value) begin
                errors = errors + 1;
                $display("MISMATCH t=%0t q=%b expected %b", $time, q, value);
            end
            #4 clk = 0;
        end
    endtask

    initial begin
        d = 1; edge_expect(1);
        #2 d = 0; #1 d = 1; edge_expect(1);
        d = 0; edge_expect(0);
        #3 d = 1;
        #1 if (q !== 0) errors = errors + 1;
        edge_expect(1);
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d", errors);
        $finish;
    end
endmodule
