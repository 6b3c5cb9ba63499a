`timescale 1ns / 1ps

// Period counter of the readout on the 10 MHz clock. It synchronises osc through two flops,
// follows the same segments as the segment sequencer from the first osc rise after reset, and
// adds the clock edges of every period to the count of its phase (offset, reference, signal).
// After K cycles of six P-period segments the counts are loaded into the outputs with a one-clock
// valid, and the next measurement starts on the same osc rise.
module period_counter #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             osc,
    input  logic [4:0]       periods,
    input  logic [7:0]       cycles,
    output logic [WIDTH-1:0] count_offset,
    output logic [WIDTH-1:0] count_reference,
    output logic [WIDTH-1:0] count_signal,
    output logic             valid,
    output logic             overflow
);

    localparam logic [2:0] LAST_SEGMENT = 3'd5;

    logic [1:0] reset_sync;
    logic local_reset_n;
    logic [1:0] osc_sync;
    logic osc_last;
    logic rise;

    logic started;
    logic [4:0] held_periods;
    logic [7:0] held_cycles;
    logic legal;
    logic [3:0] period;
    logic [2:0] segment;
    logic [7:0] cycle;
    logic segment_done;
    logic measurement_done;

    logic [WIDTH-1:0] total_offset;
    logic [WIDTH-1:0] total_reference;
    logic [WIDTH-1:0] total_signal;
    logic saturated;
    logic in_offset;
    logic in_reference;
    logic in_signal;
    logic [WIDTH-1:0] current;
    logic full;
    logic [WIDTH-1:0] bumped;
    logic [WIDTH-1:0] next_offset;
    logic [WIDTH-1:0] next_reference;
    logic [WIDTH-1:0] next_signal;

    // Reset release synchroniser. The first osc rise must come at least three clocks after the
    // release to be seen. The oscillator's first crossing comes microseconds after rst_n rises.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign local_reset_n = reset_sync[1];

    // osc synchroniser and rise detect
    // The stages reset high, so an osc that is already high at release is not taken as a rise.
    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            osc_sync <= 2'b11;
            osc_last <= 1'b1;
        end else begin
            osc_sync <= {osc_sync[0], osc};
            osc_last <= osc_sync[1];
        end
    end
    assign rise = osc_sync[1] && !osc_last;

    // P (1 to 16) and K (1 to 255) are held from the first osc rise until the next reset. With
    // either outside its range nothing is counted and valid never rises. With WIDTH = 24 a phase
    // holds 2PK periods of up to 6.9 ms at P*K = 120, and of up to 205 us at P*K = 4080.
    assign legal = (held_periods != 5'd0) && (held_periods <= 5'd16) && (held_cycles != 8'd0);
    assign segment_done = ({1'b0, period} == held_periods - 5'd1);
    assign measurement_done = segment_done && (segment == LAST_SEGMENT) && (cycle == held_cycles - 8'd1);

    // segment position
    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            started <= 1'b0;
            held_periods <= 5'd0;
            held_cycles <= 8'd0;
            period <= 4'd0;
            segment <= 3'd0;
            cycle <= 8'd0;
        end else if (!started) begin
            held_periods <= periods;
            held_cycles <= cycles;
            started <= rise;
        end else if (legal && rise) begin
            if (!segment_done) begin
                period <= period + 4'd1;
            end else begin
                period <= 4'd0;
                if (segment != LAST_SEGMENT) begin
                    segment <= segment + 3'd1;
                end else begin
                    segment <= 3'd0;
                    cycle <= measurement_done ? 8'd0 : cycle + 8'd1;
                end
            end
        end
    end

    // Quantisation: the clock edge at which a rise is detected is counted in the period that the
    // rise closes, so a period counts exactly the clock edges after the osc rise that opens it up
    // to the one that closes it. The rounding of a boundary shared by two phases therefore enters
    // both, with opposite signs, and no edge of a measurement is lost or counted twice. A count
    // that would pass all ones stays there, and overflow is asserted with that measurement.
    assign in_offset = (segment == 3'd0) || (segment == 3'd5);
    assign in_reference = (segment == 3'd1) || (segment == 3'd4);
    assign in_signal = !in_offset && !in_reference;
    assign current = in_offset ? total_offset : (in_reference ? total_reference : total_signal);
    assign full = &current;
    assign bumped = full ? current : current + 1'b1;
    assign next_offset = in_offset ? bumped : total_offset;
    assign next_reference = in_reference ? bumped : total_reference;
    assign next_signal = in_signal ? bumped : total_signal;

    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            total_offset <= '0;
            total_reference <= '0;
            total_signal <= '0;
            saturated <= 1'b0;
        end else if (started && legal) begin
            if (rise && measurement_done) begin
                total_offset <= '0;
                total_reference <= '0;
                total_signal <= '0;
                saturated <= 1'b0;
            end else begin
                total_offset <= next_offset;
                total_reference <= next_reference;
                total_signal <= next_signal;
                saturated <= saturated || full;
            end
        end
    end

    // results of the measurement just closed
    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            count_offset <= '0;
            count_reference <= '0;
            count_signal <= '0;
            overflow <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= started && legal && rise && measurement_done;
            if (started && legal && rise && measurement_done) begin
                count_offset <= next_offset;
                count_reference <= next_reference;
                count_signal <= next_signal;
                overflow <= saturated || full;
            end
        end
    end

endmodule
