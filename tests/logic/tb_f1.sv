`timescale 1ns/1ps

module tb_f1;

    `include "bench.svh"

    // a permutation of 0 to 16, so neighbours differ
    function automatic int order(input int ring);
        return (ring * 7 + 5) % 17;
    endfunction
    int first[17];

    task automatic place(input bit reversed);
        for (int ring = 0; ring < 17; ring++)
            rings.set_ring(ring, 16.07e6 + 1.013e6 * order(reversed ? 16 - ring : ring), 200.0e6);
    endtask

    // response against the ring order, where the counts differ well beyond the tolerance
    task automatic check_order(input string label, input bit reversed);
        logic expected;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            expected = order(reversed ? 16 - bit_index : bit_index)
                     > order(reversed ? 15 - bit_index : bit_index + 1);
            if (resp[bit_index] !== expected)
                fail($sformatf("%s resp[%0d] %b against the ring order", label, bit_index,
                               resp[bit_index]));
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

    // stays in done for 40 clk cycles with the ring clocks forced on, and the counts must not move
    task automatic rest_and_check(input string label, input bit reversed);
        keep();
        rings.free_run = 1'b1;
        repeat (40) @(negedge clk);
        rings.free_run = 1'b0;
        read_and_check(label, reversed);
        compare_kept(label);
    endtask

    task automatic read_and_check(input string label, input bit reversed);
        read_counts();
        show(label);
        check_counts(label, 1'b0, 64, 2);
        check_response(label);
        check_order(label, reversed);
    endtask

    initial begin
        reset();

        // first evaluation
        place(1'b0);
        evaluate(1'b0, 64);
        read_and_check("first, done", 1'b0);
        rest_and_check("first, rest", 1'b0);

        // second evaluation, frequencies reversed
        place(1'b1);
        evaluate(1'b0, 64);
        read_and_check("second, done", 1'b1);
        for (int ring = 0; ring < 17; ring++)
            if (readings[ring] - first[16 - ring] > 2 || first[16 - ring] - readings[ring] > 2)
                fail($sformatf("second ring %0d count %0d against first ring %0d count %0d",
                               ring, readings[ring], 16 - ring, first[16 - ring]));
        rest_and_check("second, rest", 1'b1);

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
