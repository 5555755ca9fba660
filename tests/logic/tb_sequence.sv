`timescale 1ns/1ps

module tb_sequence;

    `include "bench.svh"

    localparam int MAXIMUM = 800;

    // clear, bias_en, ring_en, window, done, range_hi for one clk cycle
    logic [5:0] seen[MAXIMUM];
    logic [5:0] wanted[MAXIMUM];
    int length_seen;
    realtime last_rise = 0.0;

    always @(posedge clk) last_rise = $realtime;

    // controls change only on a clk edge or with rst_n
    always @(dut.clear or bias_en or ring_en or dut.window or done or range_hi)
        if (rst_n === 1'b1 && reset_seen && $realtime != last_rise)
            fail($sformatf("control changed %0t after the clk edge", $realtime - last_rise));

    function automatic logic [5:0] controls();
        return {dut.clear, bias_en, ring_en, dut.window, done, range_hi};
    endfunction

    // expected cycles from the accepted start
    task automatic expect_steps(input logic high, input int length, input int rest);
        int index;
        index = 0;
        wanted[index++] = 6'b100000;
        repeat (16) wanted[index++] = {5'b01100, high};
        repeat (length == 0 ? 1 : length) wanted[index++] = {5'b01110, high};
        repeat (4) wanted[index++] = {5'b01100, high};
        wanted[index++] = {5'b01000, high};
        wanted[index++] = 6'b000000;
        repeat (rest) wanted[index++] = 6'b000010;
        length_seen = index;
    endtask

    // busy: 0 quiet, 1 and 2 start pulses on odd or even cycles, 3 start held high
    task automatic run(input string label, input logic high, input int length, input int busy);
        int rest, mismatch;
        rest = 12;
        expect_steps(high, length, rest);
        @(negedge clk);
        if (controls() !== 6'b000000 && controls() !== 6'b000010)
            fail($sformatf("%s not resting before start: %b", label, controls()));
        range = high;
        cycles = length[8:0];
        start = 1'b1;
        sel = 5'(length % 17);
        for (int index = 0; index < length_seen; index++) begin
            @(negedge clk);
            seen[index] = controls();
            if (index < length_seen - rest && {count, resp, sat} !== 29'd0)
                fail($sformatf("%s cycle %0d count %0d resp %h sat %b while busy", label, index,
                               count, resp, sat));
            if (busy == 0)
                start = 1'b0;
            else if (busy == 3)
                start = 1'b1;
            else if (done === 1'b1)
                start = 1'b0;
            else
                start = (index % 2) == (busy - 1);
            if (busy != 0) begin
                range = !range;
                cycles = cycles + 9'd37;
            end
        end
        start = 1'b0;
        mismatch = -1;
        for (int index = length_seen - 1; index >= 0; index--)
            if (seen[index] !== wanted[index])
                mismatch = index;
        if (mismatch >= 0)
            fail($sformatf("%s cycle %0d controls %b expected %b", label, mismatch,
                           seen[mismatch], wanted[mismatch]));

        // counts of the range and cycles taken at the accepted start
        read_counts();
        show(label);
        check_counts(label, high, length, 2);
        check_response(label);
        check_known(label, 16'h5555);
    endtask

    initial begin
        reset();

        // even rings three times as fast as odd ones, 2.5 counts apart in one low-range cycle
        for (int ring = 0; ring < 17; ring++)
            analog.set_ring(ring, ring % 2 ? 10.0e6 : 30.0e6, ring % 2 ? 100.0e6 : 300.0e6);

        run("cycles 0", 1'b0, 0, 0);
        run("cycles 1", 1'b1, 1, 0);
        run("cycles 2", 1'b0, 2, 0);
        run("cycles 7", 1'b1, 7, 0);
        run("cycles 511", 1'b0, 511, 0);
        run("pulses on odd cycles", 1'b1, 5, 1);
        run("pulses on even cycles", 1'b0, 5, 2);
        run("pulses on odd cycles, cycles 0", 1'b0, 0, 1);
        run("pulses on even cycles, cycles 0", 1'b1, 0, 2);
        run("start held", 1'b1, 9, 3);

        // after done, a new edge starts again, the counts of cycles 0 are those of 1
        evaluate(1'b1, 0);
        read_counts();
        show("cycles 0");
        check_counts("cycles 0", 1'b1, 1, 2);
        check_response("cycles 0");
        check_known("cycles 0", 16'h5555);

        finish();
    end

endmodule
