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
    logic [1:0] ptr;
    logic [1:0] start;
    logic [3:0] run;
    logic [7:0] shifted;
    logic [3:0] rotated;

    // count the comparators that fired
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 4; i++)
            count = count + {2'b00, therm[i]};
    end

    // rotate count ones to start at the pointer
    always_comb begin
        case (count)
            3'd0:    run = 4'b0000;
            3'd1:    run = 4'b0001;
            3'd2:    run = 4'b0011;
            3'd3:    run = 4'b0111;
            default: run = 4'b1111;
        endcase
    end

    assign shifted = {4'b0000, run} << ptr;
    assign rotated = shifted[3:0] | shifted[7:4];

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
            start <= 2'd0;
        end else begin
            used <= count;
            start <= ptr;
        end
    end

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n)
            ptr <= 2'd0;
        else
            ptr <= start + used[1:0];
    end

    // register the output level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 3'd0;
        else
            dout <= used;
    end

endmodule
