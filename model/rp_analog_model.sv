`timescale 1ns/1ps

// real-number model of the analog part: reference, mirror bank, rings, buffers and the
// counter clock buffers, as the logic sees them on ro
module rp_analog_model (
    input  logic        bias_en,
    input  logic        ring_en,
    input  logic        range_hi,
    output logic [16:0] ro
);

    localparam int RINGS = 17;
    localparam int POINTS = 64;

    // settled frequency of each ring, Hz
    real frequency_low[RINGS];
    real frequency_high[RINGS];

    // enable to the first edge of ro, ns
    real delay_low = 40.0;
    real delay_high = 10.0;

    // frequency after enable as a share of the settled one, at times in ns after enable
    int settle_low_points = 0;
    int settle_high_points = 0;
    real settle_low_time[POINTS];
    real settle_low_share[POINTS];
    real settle_high_time[POINTS];
    real settle_high_share[POINTS];

    // period jitter, one sigma, ns
    real jitter_low = 0.0;
    real jitter_high = 0.0;
    int seed = 1;

    task automatic set_ring(input int index, input real low_hz, input real high_hz);
        frequency_low[index] = low_hz;
        frequency_high[index] = high_hz;
    endtask

    // parameter file
    // one key a line followed by its values, with # for a comment line:
    //   frequency_low f0 ... f16 (Hz), frequency_high f0 ... f16 (Hz),
    //   delay_low d, delay_high d (ns), jitter_low s, jitter_high s (ns),
    //   settle_low n t1 k1 ... tn kn, settle_high n ... (ns, share), seed n
    task automatic load(input string path);
        int file, found;
        string key;
        real value;
        logic [8*256-1:0] rest;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rp_analog_model: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, " %s", key);
            if (found != 1)
                break;
            if (key.substr(0, 0) == "#") begin
                found = $fgets(rest, file);
                continue;
            end
            // icarus compares strings wrongly in a case statement, hence the if chain
            if (key == "frequency_low" || key == "frequency_high") begin
                for (int index = 0; index < RINGS; index++) begin
                    if ($fscanf(file, " %f", value) != 1)
                        $fatal(1, "rp_analog_model: %s needs %0d values", key, RINGS);
                    if (value <= 0.0)
                        $fatal(1, "rp_analog_model: %s of ring %0d is not positive", key, index);
                    if (key == "frequency_low")
                        frequency_low[index] = value;
                    else
                        frequency_high[index] = value;
                end
            end else if (key == "delay_low")
                found = $fscanf(file, " %f", delay_low);
            else if (key == "delay_high")
                found = $fscanf(file, " %f", delay_high);
            else if (key == "jitter_low")
                found = $fscanf(file, " %f", jitter_low);
            else if (key == "jitter_high")
                found = $fscanf(file, " %f", jitter_high);
            else if (key == "seed")
                found = $fscanf(file, " %d", seed);
            else if (key == "settle_low" || key == "settle_high") begin
                int points;
                real time_ns, fraction;
                found = $fscanf(file, " %d", points);
                if (found != 1 || points < 1 || points > POINTS)
                    $fatal(1, "rp_analog_model: %s needs 1 to %0d points", key, POINTS);
                for (int index = 0; index < points; index++) begin
                    if ($fscanf(file, " %f %f", time_ns, fraction) != 2 || fraction <= 0.0)
                        $fatal(1, "rp_analog_model: %s point %0d is not a time and a positive share",
                               key, index);
                    if (key == "settle_low") begin
                        settle_low_time[index] = time_ns;
                        settle_low_share[index] = fraction;
                    end else begin
                        settle_high_time[index] = time_ns;
                        settle_high_share[index] = fraction;
                    end
                end
                if (key == "settle_low")
                    settle_low_points = points;
                else
                    settle_high_points = points;
                found = 1;
            end else
                $fatal(1, "rp_analog_model: unknown key %s in %s", key, path);
            if (found != 1)
                $fatal(1, "rp_analog_model: no value after %s in %s", key, path);
        end
        $fclose(file);
    endtask

    // defaults, then the file, in one block so that the file wins in any simulator
    initial begin
        string path;
        for (int index = 0; index < RINGS; index++)
            set_ring(index, 20.0e6, 200.0e6);
        if ($value$plusargs("analog=%s", path))
            load(path);
    end

    // settling, linear between points and settled after the last
    function automatic real share(input logic high, input real since);
        int points;
        real time_ns, value, time_before, value_before;
        points = high ? settle_high_points : settle_low_points;
        time_before = 0.0;
        value_before = 1.0;
        for (int index = 0; index < points; index++) begin
            time_ns = high ? settle_high_time[index] : settle_low_time[index];
            value = high ? settle_high_share[index] : settle_low_share[index];
            if (since <= time_ns)
                return index == 0 ? value
                    : value_before + (value - value_before) * (since - time_before) / (time_ns - time_before);
            time_before = time_ns;
            value_before = value;
        end
        return 1.0;
    endfunction

    for (genvar ring = 0; ring < RINGS; ring++) begin : oscillator
        logic level = 1'b1;
        real enabled, next_edge, half, sigma;
        integer ring_seed;

        assign ro[ring] = level;

        // ro rests high, held by the disable clamp, so the first edge after enable falls.
        // edge times are kept as real times, so the mean frequency is exact although every wait
        // is rounded to the 1 ps of the time precision
        initial ring_seed = 0;

        always begin : run
            wait (ring_en === 1'b1 && bias_en === 1'b1);
            enabled = $realtime;
            if (ring_seed == 0)
                ring_seed = seed * 131 + ring + 1;
            next_edge = enabled + (range_hi === 1'b1 ? delay_high : delay_low);
            forever begin
                #(next_edge - $realtime);
                level = !level;
                half = 0.5e9 / ((range_hi === 1'b1 ? frequency_high[ring] : frequency_low[ring])
                                * share(range_hi === 1'b1, next_edge - enabled));
                sigma = (range_hi === 1'b1 ? jitter_high : jitter_low) / 1.4142135623730951;
                if (sigma > 0.0)
                    half = half + sigma * $dist_normal(ring_seed, 0, 1000000) / 1.0e6;
                next_edge = next_edge + half;
            end
        end

        // a stopped ring is clamped high at once
        always @(negedge ring_en or negedge bias_en) begin
            disable run;
            level = 1'b1;
        end
    end

endmodule
