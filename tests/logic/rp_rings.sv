`timescale 1ns/1ps

module rp_rings (
    input  logic        ring_en,
    input  logic        range_hi,
    output logic [16:0] ro
);

    real frequency_low[17];
    real frequency_high[17];
    real start_delay = 40.0;
    logic free_run = 1'b0;

    task automatic set_ring(input int index, input real low_hz, input real high_hz);
        frequency_low[index] = low_hz;
        frequency_high[index] = high_hz;
    endtask

    initial begin
        for (int index = 0; index < 17; index++)
            set_ring(index, 20.0e6, 200.0e6);
    end

    for (genvar ring = 0; ring < 17; ring++) begin : oscillator
        logic clock = 1'b0;
        real next_edge;

        assign ro[ring] = clock;

        // Edge times are accumulated in real time, so the average frequency
        // stays exact although every delay is rounded to 1 ps.
        always begin
            wait (ring_en === 1'b1 || free_run);
            #(start_delay + 1.37 * ring);
            next_edge = $realtime;
            while (ring_en === 1'b1 || free_run) begin
                next_edge = next_edge
                    + 0.5e9 / (range_hi === 1'b1 ? frequency_high[ring] : frequency_low[ring]);
                #(next_edge - $realtime);
                if (ring_en === 1'b1 || free_run)
                    clock = !clock;
            end
        end
    end

endmodule
