`timescale 1ns / 1ps

// Segment sequencer of the readout, clocked by the oscillator itself. It steps the sampler
// through the segments offset, reference, signal, signal, reference, offset of P periods each
// and then repeats. Periods are counted on falling osc edges, so the selects and cycle_start change
// only while osc is low and every period, timed from rising edge to rising edge, lies wholly in one
// segment. cycle_start marks the first period of every cycle for the period counter.
module segment_sequencer (
    input  logic       osc,
    input  logic       reset_n,
    input  logic [4:0] periods,
    output logic       sel_ref,
    output logic       sel_x,
    output logic       rst_n,
    output logic       cycle_start
);

    localparam logic [2:0] LAST_SEGMENT = 3'd5;

    logic started;
    logic [4:0] held_periods;
    logic legal;
    logic [3:0] period;
    logic [2:0] segment;
    logic [2:0] next_segment;
    logic segment_done;

    // The analog reset follows this reset. Release is safe against osc because rst_n holds the
    // integrator shorted until then, and the first crossing comes microseconds later.
    assign rst_n = reset_n;

    // P is taken while reset_n is low and held from its release, in a latch, so that the period
    // counter sees the same P without sampling it in its own clock domain.
    always_latch begin
        if (!reset_n) held_periods <= periods;
    end

    // The first osc rise starts the sequence, so a fall before it is ignored. A P outside 1 to 16
    // keeps both selects low (offset) and cycle_start low.
    always_ff @(posedge osc or negedge reset_n) begin
        if (!reset_n) started <= 1'b0;
        else started <= 1'b1;
    end

    assign legal = (held_periods != 5'd0) && (held_periods <= 5'd16);
    assign segment_done = ({1'b0, period} == held_periods - 5'd1);
    assign next_segment = (segment == LAST_SEGMENT) ? 3'd0 : segment + 3'd1;
    assign cycle_start = legal && (segment == 3'd0) && (period == 4'd0);

    // period and segment counters
    always_ff @(negedge osc or negedge reset_n) begin
        if (!reset_n) begin
            period <= 4'd0;
            segment <= 3'd0;
        end else if (started && legal) begin
            if (segment_done) begin
                period <= 4'd0;
                segment <= next_segment;
            end else begin
                period <= period + 4'd1;
            end
        end
    end

    // selects of the segment being entered
    always_ff @(negedge osc or negedge reset_n) begin
        if (!reset_n) begin
            sel_ref <= 1'b0;
            sel_x <= 1'b0;
        end else if (started && legal && segment_done) begin
            sel_ref <= (next_segment == 3'd1) || (next_segment == 3'd4);
            sel_x <= (next_segment == 3'd2) || (next_segment == 3'd3);
        end
    end

endmodule
