    localparam real CLK_PERIOD = 125.0;

    // step encoding of rp_seq
    localparam int IDLE = 0;
    localparam int CLEAR = 1;
    localparam int SETTLE = 2;
    localparam int COUNT = 3;
    localparam int FLUSH = 4;
    localparam int STOP = 5;
    localparam int COMPARE = 6;
    localparam int DONE = 7;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic range = 1'b0;
    logic [8:0] cycles = 9'd32;
    logic [4:0] sel = 5'd0;
    wire [16:0] ro, model_ro;
    wire [15:0] resp;
    wire done, sat;
    wire [11:0] count;
    wire bias_en, ring_en, range_hi;

    logic free_run = 1'b0;
    logic free_clock = 1'b1;

    int failures = 0;
    bit reset_seen = 1'b0;
    int readings[17];

    rp_logic dut (.*);
    rp_analog_model analog (.bias_en, .ring_en, .range_hi, .ro(model_ro));

    always #(CLK_PERIOD / 2.0) clk = !clk;

    // free_run drives every ring clock from the bench, whatever the enables, because the model
    // has no switch for it
    assign ro = free_run ? {17{free_clock}} : model_ro;

    always begin
        wait (free_run === 1'b1);
        #2.5 free_clock = !free_clock;
    end

    // unknown outputs
    always @(negedge rst_n) reset_seen <= 1'b1;

    always @(clk or resp or done or sat or count or bias_en or ring_en or range_hi) begin
        #0.001;
        // $isunknown misses x in some concatenations in Icarus, the xor does not
        if (reset_seen && (^{resp, done, sat, count, bias_en, ring_en, range_hi}) === 1'bx) begin
            $display("%t unknown output: resp=%b done=%b sat=%b count=%b", $realtime, resp, done,
                     sat, count, " bias_en=%b ring_en=%b range_hi=%b", bias_en, ring_en, range_hi);
            failures++;
        end
    end

    task automatic fail(input string message);
        $display("%t FAIL %s", $realtime, message);
        failures++;
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic bench failed");
        $finish;
    endtask

    task automatic reset();
        rst_n = 1'b0;
        #(CLK_PERIOD * 2.3);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    // one evaluation, start held for two cycles
    task automatic evaluate(input logic high, input int length);
        int waited;
        @(negedge clk);
        range = high;
        cycles = length[8:0];
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        waited = 0;
        while (done !== 1'b1 && waited < 1000) begin
            @(negedge clk);
            waited++;
        end
        if (done !== 1'b1)
            fail($sformatf("no done after range %0d cycles %0d", high, length));
    endtask

    // count is registered, so each sel takes one clk cycle
    task automatic read_counts();
        for (int ring = 0; ring < 17; ring++) begin
            @(negedge clk);
            sel = ring[4:0];
            @(negedge clk);
            readings[ring] = count;
        end
    endtask

    task automatic show(input string label);
        string line;
        line = "";
        for (int ring = 0; ring < 17; ring++)
            line = {line, $sformatf(" %0d", readings[ring])};
        $display("%s: resp %h sat %b counts%s", label, resp, sat, line);
    endtask

    // rising edges in the window, before the counter saturates
    function automatic real edges(input real frequency, input int length);
        return frequency * (length == 0 ? 1 : length) * CLK_PERIOD * 1.0e-9;
    endfunction

    function automatic int expected_count(input real frequency, input int length);
        return edges(frequency, length) >= 4095.0 ? 4095 : $rtoi(edges(frequency, length) + 0.5);
    endfunction

    task automatic check_counts(input string label, input logic high, input int length,
                                input int tolerance);
        real frequency;
        int expected, difference;
        for (int ring = 0; ring < 17; ring++) begin
            frequency = high ? analog.frequency_high[ring] : analog.frequency_low[ring];
            expected = expected_count(frequency, length);
            difference = readings[ring] - expected;
            if (difference > tolerance || difference < -tolerance)
                fail($sformatf("%s ring %0d count %0d expected %0d", label, ring, readings[ring],
                               expected));
            else if (edges(frequency, length) >= 4095.0 + tolerance && readings[ring] != 4095)
                fail($sformatf("%s ring %0d count %0d, not saturated at 4095", label, ring,
                               readings[ring]));
        end
    endtask

    task automatic check_response(input string label);
        logic [15:0] expected;
        logic full;
        full = 1'b0;
        for (int ring = 0; ring < 17; ring++)
            if (readings[ring] == 4095)
                full = 1'b1;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            expected[bit_index] = readings[bit_index] > readings[bit_index + 1];
        if (resp !== expected)
            fail($sformatf("%s resp %h expected %h from the counts", label, resp, expected));
        if (sat !== full)
            fail($sformatf("%s sat %b with counts at 4095 %b", label, sat, full));
        if (done !== 1'b1)
            fail($sformatf("%s done %b", label, done));
    endtask

    task automatic check_known(input string label, input logic [15:0] expected);
        if (resp !== expected)
            fail($sformatf("%s resp %h expected %h", label, resp, expected));
    endtask

    initial begin
        #5_000_000;
        fail("watchdog");
        finish();
    end
