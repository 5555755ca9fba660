`timescale 1ns/1ps

module rp_readout (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              accept,
    input  logic              frozen,
    input  logic [4:0]        sel,
    input  logic [16:0][11:0] counts,
    output logic [11:0]       count
);

    logic [11:0] selected;

    assign selected = (sel < 5'd17) ? counts[sel] : 12'd0;

    // counts cross from the ring domains here, sampled only at the end of the
    // compare, done and idle steps, when every ring is stopped and its count
    // static. the path needs no synchroniser and is a false path for timing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 12'd0;
        else if (accept)
            count <= 12'd0;
        else if (frozen)
            count <= selected;
    end

endmodule
