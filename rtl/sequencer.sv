`timescale 1ns / 1ps

// Sequencer logic of the readout: segment sequencer on osc, period counter on clk
module sequencer #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             osc,
    input  logic [4:0]       periods,
    input  logic [7:0]       cycles,
    output logic             sel_ref,
    output logic             sel_x,
    output logic             rst_n,
    output logic [WIDTH-1:0] count_offset,
    output logic [WIDTH-1:0] count_reference,
    output logic [WIDTH-1:0] count_signal,
    output logic             valid,
    output logic             overflow
);

    logic cycle_start;

    segment_sequencer segments (
        .osc(osc),
        .reset_n(reset_n),
        .periods(periods),
        .sel_ref(sel_ref),
        .sel_x(sel_x),
        .rst_n(rst_n),
        .cycle_start(cycle_start)
    );

    period_counter #(.WIDTH(WIDTH)) counter (
        .clk(clk),
        .reset_n(reset_n),
        .osc(osc),
        .sel_ref(sel_ref),
        .sel_x(sel_x),
        .cycle_start(cycle_start),
        .cycles(cycles),
        .count_offset(count_offset),
        .count_reference(count_reference),
        .count_signal(count_signal),
        .valid(valid),
        .overflow(overflow)
    );

endmodule
