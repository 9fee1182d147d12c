// Pointer logic reset testbench
`timescale 1ns/1ps

module dwa_reset_tb;

    logic [3:0] therm = 4'b0000;
    logic ph1 = 1'b0, ph2 = 1'b0, clk = 1'b0;
    logic rst_n = 1'bx;
    logic [3:0] sel;
    logic [2:0] dout;
    int unknown = 0;

    dwa dut (.therm(therm), .ph1(ph1), .ph2(ph2), .clk(clk), .rst_n(rst_n), .sel(sel), .dout(dout));

    // count the output bits that are not 0 or 1
    task automatic count_unknown(input string when);
        for (int i = 0; i < 4; i++) if (sel[i] !== 1'b0 && sel[i] !== 1'b1) unknown++;
        for (int i = 0; i < 3; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown++;
        $display("dwa_reset_tb: %s: sel %b, dout %b", when, sel, dout);
    endtask

    initial begin
        // assert reset from an unknown level with the phases still, then clocks with reset held, then release
        #1 rst_n = 1'b0;
        #5 count_unknown("in reset");
        repeat (3) begin
            #5 clk = 1'b1;
            #5 ph2 = 1'b1;
            #5 ph2 = 1'b0;
            #5 clk = 1'b0;
            #5 ph1 = 1'b1;
            #5 ph1 = 1'b0;
        end
        count_unknown("reset held through clocks");
        #5 rst_n = 1'b1;
        #5 count_unknown("after release");

        // one clock with no decision: every output must stay known
        #5 ph2 = 1'b1;
        #5 clk = 1'b1;
        #5 ph2 = 1'b0;
        #5 ph1 = 1'b1;
        #5 count_unknown("first clock");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
