`timescale 1ns/1ps

module rp_compare (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              accept,
    input  logic              capture,
    input  logic [16:0][11:0] counts,
    output logic [15:0]       resp,
    output logic              sat
);

    logic [15:0] greater;
    logic [16:0] full;

    // neighbour compare
    for (genvar ring = 0; ring < 16; ring++) begin : neighbour
        assign greater[ring] = counts[ring] > counts[ring + 1];
    end

    for (genvar ring = 0; ring < 17; ring++) begin : saturation
        assign full[ring] = &counts[ring];
    end

    // counts cross from the ring domains here, sampled at the end of the
    // compare step, two clk cycles after the rings stopped and six after window
    // fell. they are static by then, so the path is a false path for timing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            resp <= 16'd0;
            sat <= 1'b0;
        end else if (accept) begin
            resp <= 16'd0;
            sat <= 1'b0;
        end else if (capture) begin
            resp <= greater;
            sat <= |full;
        end
    end

endmodule
