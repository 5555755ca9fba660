`timescale 1ns/1ps

module rp_counter (
    input  logic        ring_clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        window,
    output logic [11:0] count
);

    logic reset_n;
    logic window_meta, window_sync;

    // clear is released on the clk edge that enables the ring, and window stays
    // low through the settle step, so no flop here changes on the first ring
    // edges and the release needs no synchroniser
    assign reset_n = rst_n && !clear;

    always_ff @(posedge ring_clk or negedge reset_n) begin
        if (!reset_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            count <= 12'd0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            if (window_sync && count != 12'hfff)
                count <= count + 12'd1;
        end
    end

endmodule
