`timescale 1ns/1ps

module tb_f1;

    `include "bench.svh"

    // a permutation of 0 to 16, so neighbours differ
    function automatic int order(input int ring);
        return (ring * 7 + 5) % 17;
    endfunction
    int first[17];

    // a rank is 8 counts in the low range and 81 in the high range over 64 cycles
    task automatic place(input bit reversed);
        int rank;
        for (int ring = 0; ring < 17; ring++) begin
            rank = order(reversed ? 16 - ring : ring);
            analog.set_ring(ring, 16.07e6 + 1.013e6 * rank, 160.7e6 + 10.13e6 * rank);
        end
    endtask

    task automatic keep();
        for (int ring = 0; ring < 17; ring++)
            first[ring] = readings[ring];
    endtask

    task automatic compare_kept(input string label);
        for (int ring = 0; ring < 17; ring++)
            if (readings[ring] != first[ring])
                fail($sformatf("%s ring %0d count %0d was %0d", label, ring, readings[ring],
                               first[ring]));
    endtask

    task automatic read_and_check(input string label, input logic high,
                                  input logic [15:0] expected);
        read_counts();
        show(label);
        check_counts(label, high, 64, 2);
        check_response(label);
        check_known(label, expected);
    endtask

    // stays in done for 40 clk cycles with the ring clocks forced on, and the counts must not move
    task automatic rest_and_check(input string label, input logic high,
                                  input logic [15:0] expected);
        keep();
        free_run = 1'b1;
        repeat (40) @(negedge clk);
        free_run = 1'b0;
        read_and_check(label, high, expected);
        compare_kept(label);
    endtask

    initial begin
        string range_name;
        reset();

        for (int high = 0; high < 2; high++) begin
            range_name = high ? "high" : "low";

            // first evaluation
            place(1'b0);
            evaluate(high[0], 64);
            read_and_check({range_name, ", first, done"}, high[0], 16'h2952);
            rest_and_check({range_name, ", first, rest"}, high[0], 16'h2952);

            // second evaluation, frequencies reversed
            place(1'b1);
            evaluate(high[0], 64);
            read_and_check({range_name, ", second, done"}, high[0], 16'hb56b);
            for (int ring = 0; ring < 17; ring++)
                if (readings[ring] - first[16 - ring] > 2 || first[16 - ring] - readings[ring] > 2)
                    fail($sformatf("%s second ring %0d count %0d against first ring %0d count %0d",
                                   range_name, ring, readings[ring], 16 - ring, first[16 - ring]));
            rest_and_check({range_name, ", second, rest"}, high[0], 16'hb56b);
        end

        // readout beyond the last ring
        for (int index = 17; index < 32; index++) begin
            @(negedge clk);
            sel = index[4:0];
            @(negedge clk);
            if (count !== 12'd0)
                fail($sformatf("sel %0d reads %0d", index, count));
        end

        finish();
    end

endmodule
