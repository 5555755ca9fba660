`timescale 1ns/1ps

module rp_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic [8:0] cycles,
    output logic       clear,
    output logic       bias_en,
    output logic       ring_en,
    output logic       window,
    output logic       range_hi,
    output logic       done,
    output logic       accept,
    output logic       capture,
    output logic       frozen
);

    typedef enum logic [2:0] {
        IDLE, CLEAR, SETTLE, COUNT, FLUSH, STOP, COMPARE, DONE
    } step_t;

    localparam logic [8:0] SETTLE_CYCLES = 9'd16;
    localparam logic [8:0] FLUSH_CYCLES = 9'd4;

    step_t step, step_next;
    logic [8:0] remaining, remaining_next;
    logic [8:0] window_cycles;
    logic range_sampled;
    logic start_last;
    logic biased_next, running_next;

    // start edge, ignored while busy
    assign accept = start && !start_last && (step == IDLE || step == DONE);
    assign capture = step == COMPARE;
    assign frozen = step == IDLE || step == COMPARE || step == DONE;

    // step order
    always_comb begin
        step_next = step;
        remaining_next = (remaining == 9'd0) ? 9'd0 : remaining - 9'd1;
        if (remaining == 9'd0) begin
            case (step)
                IDLE, DONE: if (accept) step_next = CLEAR;
                CLEAR: begin
                    step_next = SETTLE;
                    remaining_next = SETTLE_CYCLES - 9'd1;
                end
                SETTLE: begin
                    step_next = COUNT;
                    remaining_next = window_cycles - 9'd1;
                end
                COUNT: begin
                    step_next = FLUSH;
                    remaining_next = FLUSH_CYCLES - 9'd1;
                end
                FLUSH: step_next = STOP;
                STOP: step_next = COMPARE;
                COMPARE: step_next = DONE;
                default: step_next = IDLE;
            endcase
        end
    end

    assign running_next = step_next == SETTLE || step_next == COUNT || step_next == FLUSH;
    assign biased_next = running_next || step_next == STOP;

    // start_last has no reset, so it follows start through reset. a start held
    // high across reset is then no edge, and one that rises just after release
    // is not lost. the clk domain leaves reset two clk edges after rst_n, when
    // this flop is already known.
    always_ff @(posedge clk)
        start_last <= start;

    // every control comes from a flop, because clear is an asynchronous clear
    // and window is resynchronised in each ring domain, so neither may glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            remaining <= 9'd0;
            window_cycles <= 9'd1;
            range_sampled <= 1'b0;
            clear <= 1'b0;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            window <= 1'b0;
            range_hi <= 1'b0;
            done <= 1'b0;
        end else begin
            step <= step_next;
            remaining <= remaining_next;
            if (accept) begin
                window_cycles <= (cycles == 9'd0) ? 9'd1 : cycles;
                range_sampled <= range;
            end
            clear <= step_next == CLEAR;
            bias_en <= biased_next;
            ring_en <= running_next;
            window <= step_next == COUNT;
            range_hi <= range_sampled && biased_next;
            done <= step_next == DONE;
        end
    end

endmodule
