`timescale 1ns/1ps

module tb_puf;

    localparam real CLK_PERIOD = 125.0;
    localparam int RINGS = 17;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic range = 1'b0;
    logic [8:0] cycles = 9'd1;
    logic [4:0] sel = 5'd0;
    wire [16:0] ro;
    wire [15:0] resp;
    wire done, sat;
    wire [11:0] count;
    wire bias_en, ring_en, range_hi;

    bit reset_seen = 1'b0;
    int high, length;
    int counts[RINGS];
    string path, line;

    rp_logic dut (.*);
    rp_analog_model analog (.bias_en, .ring_en, .range_hi, .ro);

    always #(CLK_PERIOD / 2.0) clk = !clk;

    // unknown outputs
    always @(negedge rst_n) reset_seen <= 1'b1;

    always @(clk or resp or done or sat or count or bias_en or ring_en or range_hi) begin
        #0.001;
        // the xor catches an x that $isunknown misses in some Icarus concatenations
        if (reset_seen && (^{resp, done, sat, count, bias_en, ring_en, range_hi}) === 1'bx)
            $fatal(1, "tb_puf: unknown output at %t: resp=%b done=%b sat=%b count=%b", $realtime,
                   resp, done, sat, count);
    end

    // the model falls back to its built-in frequencies without a parameter file, so one is required
    initial begin
        if (!$value$plusargs("analog=%s", path))
            $fatal(1, "tb_puf: no +analog=PATH");
        if (!$value$plusargs("range=%d", high) || (high != 0 && high != 1))
            $fatal(1, "tb_puf: +range must be 0 or 1");
        if (!$value$plusargs("cycles=%d", length) || length < 1 || length > 511)
            $fatal(1, "tb_puf: +cycles must be 1 to 511");
    end

    // watchdog
    initial begin
        #1;
        #(CLK_PERIOD * (length + 200));
        $fatal(1, "tb_puf: watchdog at %t", $realtime);
    end

    initial begin
        #1;

        // reset
        rst_n = 1'b0;
        #(CLK_PERIOD * 2.3);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // one evaluation, start held for two cycles
        range = high[0];
        cycles = length[8:0];
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        for (int waited = 0; waited < length + 40 && done !== 1'b1; waited++)
            @(negedge clk);
        if (done !== 1'b1)
            $fatal(1, "tb_puf: no done after %0d cycles of range %0d", length, high);

        // count is registered, so each sel takes one clk cycle
        for (int ring = 0; ring < RINGS; ring++) begin
            sel = ring[4:0];
            @(negedge clk);
            if ((^count) === 1'bx)
                $fatal(1, "tb_puf: count of ring %0d unknown", ring);
            counts[ring] = count;
        end
        if ((^{resp, sat, done}) === 1'bx || done !== 1'b1)
            $fatal(1, "tb_puf: resp=%b sat=%b done=%b after the readout", resp, sat, done);

        line = "counts";
        for (int ring = 0; ring < RINGS; ring++)
            line = {line, $sformatf(" %0d", counts[ring])};
        $display("%s", line);
        $display("resp %h", resp);
        $display("sat %b", sat);
        $display("seed %0d", analog.seed);
        $display("end");
        $finish;
    end

endmodule
