`timescale 1ns/1ps

// d_cosim maps its input and output lists onto these ports in declaration
// order, each vector MSB first, so the port order is part of the interface
module rp_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range,
    input  logic [8:0]  cycles,
    input  logic [4:0]  sel,
    input  logic [16:0] ro,
    output logic [15:0] resp,
    output logic        done,
    output logic        sat,
    output logic [11:0] count,
    output logic        bias_en,
    output logic        ring_en,
    output logic        range_hi
);

    logic [1:0] reset_chain;
    logic clk_rst_n;
    logic clear, window, accept, capture, frozen;
    logic [16:0][11:0] counts;

    // reset, asserted at once and released on clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_chain <= 2'b00;
        else
            reset_chain <= {reset_chain[0], 1'b1};
    end

    assign clk_rst_n = reset_chain[1];

    rp_seq seq (
        .clk,
        .rst_n(clk_rst_n),
        .start,
        .range,
        .cycles,
        .clear,
        .bias_en,
        .ring_en,
        .window,
        .range_hi,
        .done,
        .accept,
        .capture,
        .frozen
    );

    // one counter per ring, on its own buffered ring clock
    for (genvar ring = 0; ring < 17; ring++) begin : counter
        rp_counter counter (
            .ring_clk(ro[ring]),
            .rst_n,
            .clear,
            .window,
            .count(counts[ring])
        );
    end

    rp_compare compare (
        .clk,
        .rst_n(clk_rst_n),
        .accept,
        .capture,
        .counts,
        .resp,
        .sat
    );

    rp_readout readout (
        .clk,
        .rst_n(clk_rst_n),
        .accept,
        .frozen,
        .sel,
        .counts,
        .count
    );

endmodule
