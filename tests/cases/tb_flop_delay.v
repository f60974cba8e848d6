// Checks that Q follows CLK by the model's rise and fall path delays, given as +rise= and +fall= in ns.
`timescale 1ns / 1ps
module tb_flop_delay;
    reg clk = 0, d = 0;
    wire q;
    real rise, fall;
    real margin = 0.005;
    integer errors = 0;

    DUT dut (.CLK(clk), .D(d), .Q(q));

    task edge_expect(input value, input real delay);
        begin
            #5 clk = 1;
            #(delay - margin) if (q === value) begin
                errors = errors + 1;
                $display("EARLY t=%0.3f q=%b", $realtime, q);
            end
            #(2 * margin) if (q !== value) begin
                errors = errors + 1;
                $display("LATE t=%0.3f q=%b expected %b", $realtime, q, value);
            end
            #4 clk = 0;
        end
    endtask

    initial begin
        if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin
            $display("FAIL no delays given");
            $finish;
        end
        d = 0; #5 clk = 1; #4 clk = 0;
        d = 1; edge_expect(1, rise);
        d = 0; edge_expect(0, fall);
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d", errors);
        $finish;
    end
endmodule
