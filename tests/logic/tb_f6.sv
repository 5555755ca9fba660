`timescale 1ns/1ps

module tb_f6;

    `include "bench.svh"

    task automatic run(input logic high, input int length);
        string label;
        bit expected_sat;
        label = $sformatf("%s range, %0d cycles", high ? "high" : "low", length);
        evaluate(high, length);
        read_counts();
        show(label);
        check_counts(label, high, length, 2);
        check_response(label);
        expected_sat = 1'b0;
        for (int ring = 0; ring < 17; ring++)
            if (expected_count(high ? analog.frequency_high[ring] : analog.frequency_low[ring],
                               length) == 4095)
                expected_sat = 1'b1;
        if (sat !== expected_sat)
            fail($sformatf("%s sat %b expected %b", label, sat, expected_sat));
    endtask

    // one ring at 340 MHz, the fastest of the high range, ring 11 at 20 MHz in the low range
    task automatic place(input int fastest);
        for (int ring = 0; ring < 17; ring++)
            analog.set_ring(ring, 17.3e6 + 0.11e6 * ring, 251.0e6 + 3.7e6 * ring);
        analog.set_ring(11, 20.0e6, 300.0e6);
        analog.set_ring(fastest, 18.9e6, 340.0e6);
    endtask

    initial begin
        reset();
        place(5);

        for (int high = 0; high < 2; high++) begin
            run(high[0], 1);
            run(high[0], 96);
            run(high[0], 97);
            run(high[0], 511);
        end

        // the end rings alone at 4095
        place(0);
        run(1'b1, 96);
        run(1'b1, 97);
        place(16);
        run(1'b1, 96);
        run(1'b1, 97);

        finish();
    end

endmodule
