`timescale 1ns / 1ps

// Phase sequencer of the thermopile readout. It steps the sampler through the segments
// offset, reference, signal, signal, reference, offset, each PERIODS oscillator periods
// long, and then repeats. Periods are counted on falling edges of osc, so the selects
// change only while osc is low and every period, timed from rising edge to rising edge,
// lies wholly in one segment. The analog reset follows the sequencer's own reset, so a
// stray osc edge during an analog reset can never start a segment.
module sequencer #(
    parameter int PERIODS = 2
) (
    input  logic osc,
    input  logic reset_n,
    output logic sel_ref,
    output logic sel_x,
    output logic rst_n
);

    localparam int LAST_SEGMENT = 5;

    logic [$clog2(PERIODS + 1) - 1:0] period_count;
    logic [2:0] segment;
    logic [2:0] next_segment;
    logic segment_done;

    assign rst_n = reset_n;

    assign segment_done = (period_count == PERIODS - 1);
    assign next_segment = (segment == LAST_SEGMENT) ? 3'd0 : segment + 3'd1;

    // period and segment counters
    always_ff @(negedge osc or negedge reset_n) begin
        if (!reset_n) begin
            period_count <= '0;
            segment <= 3'd0;
        end else if (segment_done) begin
            period_count <= '0;
            segment <= next_segment;
        end else begin
            period_count <= period_count + 1'b1;
        end
    end

    // selects of the segment being entered
    always_ff @(negedge osc or negedge reset_n) begin
        if (!reset_n) begin
            sel_ref <= 1'b0;
            sel_x <= 1'b0;
        end else if (segment_done) begin
            sel_ref <= (next_segment == 3'd1) || (next_segment == 3'd4);
            sel_x <= (next_segment == 3'd2) || (next_segment == 3'd3);
        end
    end

endmodule
