// Data-weighted averaging pointer
`timescale 1ns/1ps

module dwa (
    input  logic [3:0] therm,
    input  logic       ph1,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] sel,
    output logic [2:0] dout
);

    logic [2:0] count;
    logic [1:0] ptr;
    logic [3:0] run;
    logic [7:0] shifted;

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
    assign sel = shifted[3:0] | shifted[7:4];

    // advance the pointer by the decision just used
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n)
            ptr <= 2'd0;
        else
            ptr <= ptr + count[1:0];
    end

    // register the output level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 3'd0;
        else
            dout <= count;
    end

endmodule
