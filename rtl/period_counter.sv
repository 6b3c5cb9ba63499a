`timescale 1ns / 1ps

// Period counter of the readout on both edges of the 10 MHz clock, so in steps of 50 ns. It
// synchronises osc, the selects and cycle_start through two flops each, takes the phase of every
// period from the selects at the rise that opens it, and adds the clock edges of the period to the
// count of that phase. We keep no segment count here, so the counter cannot drift out of step with
// the selects. Counting starts at the first cycle start that the counter sees, and after K cycles
// the counts are loaded into the outputs with a one-clock valid while the next measurement starts
// on the same osc rise.
module period_counter #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             osc,
    input  logic             sel_ref,
    input  logic             sel_x,
    input  logic             cycle_start,
    input  logic [7:0]       cycles,
    output logic [WIDTH-1:0] count_offset,
    output logic [WIDTH-1:0] count_reference,
    output logic [WIDTH-1:0] count_signal,
    output logic             valid,
    output logic             overflow
);

    localparam logic [1:0] OFFSET = 2'd0, REFERENCE = 2'd1, SIGNAL = 2'd2;

    logic [1:0] reset_sync;
    logic local_reset_n;
    logic [1:0] osc_sync;
    logic osc_last;
    logic [1:0] osc_fall_sync;
    logic osc_early;
    logic [1:0] ref_sync;
    logic [1:0] x_sync;
    logic [1:0] start_sync;
    logic rise;
    logic after_fall;
    logic opening;
    logic opened_after_fall;
    logic new_cycle;

    logic [7:0] held_cycles;
    logic legal;
    logic started;
    logic last_start;
    logic [1:0] phase;
    logic [7:0] cycle;
    logic measurement_done;

    logic [WIDTH-1:0] total_offset;
    logic [WIDTH-1:0] total_reference;
    logic [WIDTH-1:0] total_signal;
    logic saturated;
    logic in_offset;
    logic in_reference;
    logic in_signal;
    logic [WIDTH-1:0] current;
    logic [1:0] step;
    logic [WIDTH:0] sum;
    logic carry;
    logic [WIDTH-1:0] bumped;
    logic [WIDTH-1:0] next_offset;
    logic [WIDTH-1:0] next_reference;
    logic [WIDTH-1:0] next_signal;

    // Reset release synchroniser. An osc rise before the third clock rise after the release is
    // not seen, and counting then starts at the next cycle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign local_reset_n = reset_sync[1];

    // Synchronisers and rise detect. The selects and cycle_start change only on falling osc edges,
    // at least a half period before the next rise, so they are steady when that rise is detected.
    // The osc stages reset high, so an osc that is already high at release is not taken as a rise.
    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            osc_sync <= 2'b11;
            osc_last <= 1'b1;
            ref_sync <= 2'b00;
            x_sync <= 2'b00;
            start_sync <= 2'b00;
        end else begin
            osc_sync <= {osc_sync[0], osc};
            osc_last <= osc_sync[1];
            ref_sync <= {ref_sync[0], sel_ref};
            x_sync <= {x_sync[0], sel_x};
            start_sync <= {start_sync[0], cycle_start};
        end
    end
    assign rise = osc_sync[1] && !osc_last;

    // Falling-edge osc synchroniser. At a detected rise, osc_early holds what the falling clock
    // edge just before the first rising sample of the new osc level saw. If osc was still low
    // there, it rose after that falling edge, which then belongs to the period the rise closes.
    // Either synchroniser may resolve a rise near its own edge either way. The counts stay exact,
    // because both periods at a boundary use the one after_fall of its rise. osc_fall_sync has no
    // reset, because it is read only at a detected rise.
    always_ff @(negedge clk) begin
        osc_fall_sync <= {osc_fall_sync[0], osc};
    end

    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            osc_early <= 1'b1;
            opening <= 1'b0;
            opened_after_fall <= 1'b0;
        end else begin
            osc_early <= osc_fall_sync[1];
            opening <= rise;
            opened_after_fall <= after_fall;
        end
    end
    assign after_fall = !osc_early;

    // K (1 to 255) is taken while reset_n is low and held from its release. With K = 0, or with a
    // P that keeps cycle_start low, nothing is counted and valid never rises. With WIDTH = 24 a
    // phase holds 2PK periods of up to 3.49 ms at P*K = 120, and of up to 102 us at P*K = 4080.
    // The latch closes at the release, and the flow times it with reset_n as a clock.
    always_latch begin
        if (!reset_n) held_cycles <= cycles;
    end
    assign legal = (held_cycles != 8'd0);

    // A cycle begins at a rise that finds cycle_start high after a rise that found it low, so a
    // second rise inside the first period is not taken as another cycle.
    assign new_cycle = rise && start_sync[1] && !last_start;
    assign measurement_done = started && new_cycle && (cycle == held_cycles - 8'd1);

    // cycle position and the phase of the period in progress
    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            started <= 1'b0;
            last_start <= 1'b0;
            phase <= OFFSET;
            cycle <= 8'd0;
        end else if (rise) begin
            last_start <= start_sync[1];
            // both selects high counts as offset, as the readout takes it
            if (ref_sync[1] && !x_sync[1]) phase <= REFERENCE;
            else if (x_sync[1] && !ref_sync[1]) phase <= SIGNAL;
            else phase <= OFFSET;
            if (!started) begin
                started <= legal && new_cycle;
            end else if (new_cycle) begin
                cycle <= measurement_done ? 8'd0 : cycle + 8'd1;
            end
        end
    end

    // Quantisation: every rising clock edge adds two, for itself and the falling edge before it.
    // The edge at which a rise is detected adds only 1 + after_fall to the period that the rise
    // closes, and the next edge adds the remaining 1 - after_fall to the period it opens. A period
    // therefore counts exactly the clock edges between its two osc rises, the rounding of a
    // boundary shared by two phases enters both with opposite signs, and no edge of a measurement
    // is lost or counted twice. A count that would pass all ones stays there, and overflow is
    // asserted with that measurement.
    assign in_offset = (phase == OFFSET);
    assign in_reference = (phase == REFERENCE);
    assign in_signal = (phase == SIGNAL);
    assign current = in_offset ? total_offset : (in_reference ? total_reference : total_signal);
    assign step = rise ? {1'b0, after_fall} + 2'd1 : (opening ? 2'd3 - {1'b0, opened_after_fall} : 2'd2);
    assign sum = {1'b0, current} + {{(WIDTH - 1){1'b0}}, step};
    assign carry = sum[WIDTH];
    assign bumped = carry ? '1 : sum[WIDTH-1:0];
    assign next_offset = in_offset ? bumped : total_offset;
    assign next_reference = in_reference ? bumped : total_reference;
    assign next_signal = in_signal ? bumped : total_signal;

    always_ff @(posedge clk or negedge local_reset_n) begin
        if (!local_reset_n) begin
            total_offset <= '0;
            total_reference <= '0;
            total_signal <= '0;
            saturated <= 1'b0;
        end else if (started) begin
            if (measurement_done) begin
                total_offset <= '0;
                total_reference <= '0;
                total_signal <= '0;
                saturated <= 1'b0;
            end else begin
                total_offset <= next_offset;
                total_reference <= next_reference;
                total_signal <= next_signal;
                saturated <= saturated || carry;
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
            valid <= measurement_done;
            if (measurement_done) begin
                count_offset <= next_offset;
                count_reference <= next_reference;
                count_signal <= next_signal;
                overflow <= saturated || carry;
            end
        end
    end

endmodule
