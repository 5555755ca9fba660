`timescale 1ns/1ps

module tb_reset;

    `include "bench.svh"

    realtime bias_fall, ring_fall, drop_time;

    always @(negedge bias_en) bias_fall = $realtime;
    always @(negedge ring_en) ring_fall = $realtime;

    task automatic check_idle(input string label);
        if ({resp, done, sat, count, bias_en, ring_en, range_hi} !== 33'd0)
            fail($sformatf("%s outputs resp=%b done=%b sat=%b count=%b enables %b%b%b", label,
                           resp, done, sat, count, bias_en, ring_en, range_hi));
    endtask

    // reset dropped mid-step, away from any clk edge
    task automatic drop_in(input string label, input int step, input int wait_cycles,
                           input logic next_high);
        @(negedge clk);
        range = 1'b1;
        cycles = 9'd40;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (dut.seq.step != step)
            @(negedge clk);
        repeat (wait_cycles) @(negedge clk);
        if (step != CLEAR && (bias_en !== 1'b1 || range_hi !== 1'b1))
            fail($sformatf("%s bias_en %b range_hi %b before the reset", label, bias_en, range_hi));
        #(CLK_PERIOD * 0.29);
        bias_fall = -1.0;
        ring_fall = -1.0;
        drop_time = $realtime;
        rst_n = 1'b0;
        #0.001;
        if (bias_en !== 1'b0 || ring_en !== 1'b0 || range_hi !== 1'b0)
            fail($sformatf("%s enables bias_en=%b ring_en=%b range_hi=%b 1 ps after rst_n fell",
                           label, bias_en, ring_en, range_hi));
        if (step == STOP && (bias_fall != drop_time || ring_fall >= 0.0))
            fail($sformatf("%s stop step: bias_en fell at %0t, ring_en at %0t", label, bias_fall,
                           ring_fall));
        if (step >= SETTLE && step <= FLUSH && (bias_fall != drop_time || ring_fall != drop_time))
            fail($sformatf("%s bias_en fell at %0t and ring_en at %0t, rst_n at %0t", label,
                           bias_fall, ring_fall, drop_time));
        if (dut.counts !== '0)
            fail($sformatf("%s counters not cleared", label));
        if (ro !== '1)
            fail($sformatf("%s ro %b, rings not stopped", label, ro));
        check_idle({label, ", in reset"});
        #(CLK_PERIOD * 3.1);
        rst_n = 1'b1;
        #0.001;
        check_idle({label, ", at release"});
        repeat (4) begin
            @(negedge clk);
            check_idle({label, ", after release"});
        end

        // the next evaluation
        evaluate(next_high, 40);
        read_counts();
        show({label, ", next"});
        check_counts({label, ", next"}, next_high, 40, 2);
        check_response({label, ", next"});
        check_known({label, ", next"}, 16'haaaa);
    endtask

    initial begin
        // outputs at once in reset, from power-up unknowns
        #3.0;
        rst_n = 1'b0;
        #0.001;
        check_idle("first reset");
        #(CLK_PERIOD * 2.7);
        rst_n = 1'b1;
        #0.001;
        check_idle("first release");
        repeat (5) begin
            @(negedge clk);
            check_idle("after first release");
        end

        // a start during reset is not taken
        rst_n = 1'b0;
        start = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        check_idle("start held through reset");
        start = 1'b0;

        // the clk domain leaves reset on the second clk edge, so a start two cycles later is taken
        rst_n = 1'b0;
        #(CLK_PERIOD * 2.2);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        if (dut.clear !== 1'b1)
            fail("start two cycles after release not taken");
        start = 1'b0;
        while (done !== 1'b1)
            @(negedge clk);

        // odd rings faster, for a known response after each reset
        for (int ring = 0; ring < 17; ring++)
            analog.set_ring(ring, ring % 2 ? 24.0e6 : 16.0e6, ring % 2 ? 240.0e6 : 160.0e6);

        drop_in("clear", CLEAR, 0, 1'b0);
        drop_in("settle", SETTLE, 7, 1'b1);
        drop_in("count", COUNT, 20, 1'b0);
        drop_in("flush", FLUSH, 2, 1'b1);
        drop_in("stop", STOP, 0, 1'b0);

        // reset in done
        rst_n = 1'b0;
        #0.001;
        check_idle("reset in done");
        #(CLK_PERIOD * 2.0);
        rst_n = 1'b1;
        read_counts();
        for (int ring = 0; ring < 17; ring++)
            if (readings[ring] != 0)
                fail($sformatf("ring %0d reads %0d after reset", ring, readings[ring]));

        finish();
    end

endmodule
