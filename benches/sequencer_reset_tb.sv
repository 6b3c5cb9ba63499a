`timescale 1ns / 1ps

// Reset test of the sequencer top and of the segment sequencer alone
module sequencer_reset_tb;

    // every input starts unknown, as at power-up
    logic clk = 1'bx;
    logic reset_n = 1'bx;
    logic osc = 1'bx;
    logic [4:0] periods = 5'bx;
    logic [7:0] cycles = 8'bx;
    logic clock_on = 1'b0;

    logic top_sel_ref, top_sel_x, top_rst_n, top_valid, top_overflow;
    logic [23:0] top_offset, top_reference, top_signal;
    logic alone_sel_ref, alone_sel_x, alone_rst_n, alone_cycle_start;

    sequencer top (
        .clk(clk), .reset_n(reset_n), .osc(osc), .periods(periods), .cycles(cycles),
        .sel_ref(top_sel_ref), .sel_x(top_sel_x), .rst_n(top_rst_n),
        .count_offset(top_offset), .count_reference(top_reference), .count_signal(top_signal),
        .valid(top_valid), .overflow(top_overflow)
    );

    segment_sequencer alone (
        .osc(osc), .reset_n(reset_n), .periods(periods),
        .sel_ref(alone_sel_ref), .sel_x(alone_sel_x), .rst_n(alone_rst_n),
        .cycle_start(alone_cycle_start)
    );

    always #50 if (clock_on) clk = ~clk;

    int unknown = 0;
    int looks = 0;

    function automatic int unknown_bits(input logic [79:0] bits);
        int count = 0;
        for (int i = 0; i < 80; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    // cycle_start decodes P, so it is known only once P is
    function automatic void look(input string when, input bit with_start = 1'b1);
        int top_bits, alone_bits;
        top_bits = unknown_bits({top_sel_ref, top_sel_x, top_rst_n, top_offset, top_reference, top_signal,
                                 top_valid, top_overflow});
        alone_bits = unknown_bits({76'b0, alone_sel_ref, alone_sel_x, alone_rst_n, with_start ? alone_cycle_start : 1'b0});
        looks++;
        unknown += top_bits + alone_bits;
        if (top_bits + alone_bits > 0)
            $display("UNKNOWN at %0.3f us, %s: %0d bits of the top, %0d of the segment sequencer",
                     $realtime / 1000.0, when, top_bits, alone_bits);
    endfunction

    initial begin
        // reset with the clock stopped and osc still unknown
        #20.25;
        reset_n = 1'b0;
        #10;
        look("reset asserted", 1'b0);

        // inputs settle and the clock starts under reset
        clk = 1'b0;
        osc = 1'b0;
        periods = 5'd1;
        cycles = 8'd1;
        #10;
        look("inputs known");
        clock_on = 1'b1;
        #1000;
        look("clock running under reset");

        reset_n = 1'b1;
        #500;
        look("released");

        // eight periods of 100 us, past the first valid
        repeat (8) begin
            osc = 1'b1;
            #40000;
            look("osc high");
            osc = 1'b0;
            #60000;
            look("osc low");
        end
        look("after a measurement");

        // a second reset in the middle of a period
        osc = 1'b1;
        #20000;
        reset_n = 1'b0;
        #10;
        look("reset while osc is high");
        #1000;
        reset_n = 1'b1;
        #1000;
        look("released again");

        if (looks == 0) $fatal(1, "the reset test looked at no output");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
