// Pointer logic self-checking testbench
`timescale 1ns/1ps

module dwa_tb;

    localparam int RANDOM_CLOCKS = 20000;
    localparam int SEED = 20261221;

    logic [3:0] therm = 4'b0000;
    logic ph1 = 1'b0, ph2 = 1'b0, clk = 1'b0;
    logic rst_n = 1'bx;
    logic [3:0] sel;
    logic [2:0] dout;

    dwa dut (.therm(therm), .ph1(ph1), .ph2(ph2), .clk(clk), .rst_n(rst_n), .sel(sel), .dout(dout));

    // reference model of the pointer
    int ptr_model = 0;
    int failures = 0;
    int checks = 0;
    int seed = SEED;

    function automatic int ones(input logic [3:0] code);
        return int'(code[0]) + int'(code[1]) + int'(code[2]) + int'(code[3]);
    endfunction

    function automatic logic [3:0] rotate(input int count, input int start);
        logic [3:0] result = 4'b0000;
        for (int i = 0; i < count; i++) result[(start + i) % 4] = 1'b1;
        return result;
    endfunction

    function automatic bit is_thermometer(input logic [3:0] code);
        return code == rotate(ones(code), 0);
    endfunction

    // a thermometer code selects its count of elements from the pointer on; a code with a bubble only its count
    task automatic check(input string what, input logic [3:0] got_sel, input logic [3:0] want_sel, input bit exact);
        bit good = exact ? got_sel === want_sel : !$isunknown(got_sel) && ones(got_sel) == ones(want_sel);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 10) $display("dwa_tb: %s: sel %b, expected %b at %0t", what, got_sel, want_sel, $time);
        end
    endtask

    // one clock of the modulator: decision while CLK is low, PH2 holds it, CLK rise registers DOUT, PH1 advances
    // The comparators reset inside PH2, so the code moves there and SEL must not follow.
    task automatic clock(input logic [3:0] decision, input bit disturb);
        int count = ones(decision);
        logic [3:0] want = rotate(count, ptr_model);
        bit exact = is_thermometer(decision);

        clk = 1'b0;
        #2 ph1 = 1'b0;
        #3 therm = decision;
        #4 ph2 = 1'b1;
        #1 check("PH2 rise", sel, want, exact);
        if (disturb) begin
            #3 therm = 4'($urandom(seed));
            seed = seed + 1;
            #2 check("code moved in PH2", sel, want, exact);
            #3 therm = 4'b1111 ^ decision;
        end else begin
            #8;
        end
        #20 check("PH2 end", sel, want, exact);
        #5 clk = 1'b1;
        #1 begin
            checks++;
            if (dout !== 3'(count)) begin
                failures++;
                if (failures <= 10) $display("dwa_tb: DOUT %0d, expected %0d at %0t", dout, count, $time);
            end
        end
        #1 ph2 = 1'b0;
        #2 ph1 = 1'b1;
        ptr_model = (ptr_model + count) % 4;
        #3;
    endtask

    initial begin
        logic [3:0] code;
        // assert reset from an unknown level, as the supply ramp does, so the asynchronous reset sees its edge
        $display("dwa_tb: reset");
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10;

        // every code from every pointer state, each reached by a one-unit step; the five thermometer codes are
        // checked element by element, the others by their count
        $display("dwa_tb: every code from every pointer state");
        for (int state = 0; state < 4; state++) begin
            for (int value = 0; value < 16; value++) begin
                while (ptr_model != state) clock(4'b0001, 1'b0);
                clock(4'(value), 1'b1);
            end
        end

        // long seeded random run of thermometer codes, the code moving inside PH2 every other clock
        $display("dwa_tb: %0d random clocks, seed %0d", RANDOM_CLOCKS, SEED);
        for (int n = 0; n < RANDOM_CLOCKS; n++) begin
            code = rotate($urandom(seed) % 5, 0);
            seed = seed + 1;
            clock(code, n % 2 == 1);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
