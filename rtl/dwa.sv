// Data-weighted averaging pointer
`timescale 1ns/1ps

module dwa (
    input  logic [3:0] therm,
    input  logic       ph1,
    input  logic       ph2,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] sel,
    output logic [2:0] dout
);

    logic [2:0] count;
    logic [2:0] used;
    logic [3:0] ptr;
    logic [3:0] start;
    logic [7:0] advanced;
    logic [3:0] rotated;

    // count the comparators that fired
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 4; i++)
            count = count + {2'b00, therm[i]};
    end

    // rotate the code to start at the pointer
    // The comparators give a thermometer code, so rotating it selects count elements from the pointer on, and a
    // code with a bubble still selects count elements. The pointer is one-hot, so each SEL bit is one AND-OR of
    // the code. Counting first and decoding the count, with a binary pointer, missed the 1 ns budget from the
    // decision to SEL at the slow corner by 0.34 ns.
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            rotated[i] = 1'b0;
            for (int j = 0; j < 4; j++)
                rotated[i] = rotated[i] | (therm[j] & ptr[(i - j + 4) % 4]);
        end
    end

    // hold the selection through PH2
    // The comparators reset a few ns into PH2 and their outputs may move then, so SEL, the pointer and DOUT
    // take the decision only while PH2 is low and keep it from PH2's rise.
    always_latch begin
        if (!ph2)
            sel = rotated;
    end

    // take the decision and the pointer at PH2's rise, advance at PH1's rise
    // Each register loads a value that no edge of its own phase changes, so an edge that the logic sees twice
    // (the input bridge passes an unknown level while a phase crosses its band) loads the same value twice.
    always_ff @(posedge ph2 or negedge rst_n) begin
        if (!rst_n) begin
            used <= 3'd0;
            start <= 4'b0001;
        end else begin
            used <= count;
            start <= ptr;
        end
    end

    // the one-hot pointer moves on by the decision's count
    assign advanced = {start, start} << used[1:0];

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n)
            ptr <= 4'b0001;
        else
            ptr <= advanced[7:4];
    end

    // register the output level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 3'd0;
        else
            dout <= used;
    end

endmodule
