`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against a reference model
module sequencer_tb;

    localparam int WIDE = 24;
    localparam int NARROW = 12;
    localparam int SEED = 1729;
    localparam int REPORTED = 20;
    localparam logic [1:0] OFFSET = 2'd0, REFERENCE = 2'd1, SIGNAL = 2'd2;

    logic clk = 1'b0;
    logic reset_n = 1'b1;
    logic osc = 1'b0;
    logic [4:0] periods = 5'd2;
    logic [7:0] cycles = 8'd1;

    // The real 24-bit top, and a 12-bit copy that reaches overflow in a short run. The copy's
    // clock runs only in the runs that need it, which halves the simulation time of the others.
    logic narrow_on = 1'b0;
    logic narrow_clk;
    logic wide_sel_ref, wide_sel_x, wide_rst_n, wide_valid, wide_overflow;
    logic [WIDE-1:0] wide_offset, wide_reference, wide_signal;
    logic narrow_sel_ref, narrow_sel_x, narrow_rst_n, narrow_valid, narrow_overflow;
    logic [NARROW-1:0] narrow_offset, narrow_reference, narrow_signal;

    assign narrow_clk = clk & narrow_on;

    sequencer #(.WIDTH(WIDE)) wide (
        .clk(clk), .reset_n(reset_n), .osc(osc), .periods(periods), .cycles(cycles),
        .sel_ref(wide_sel_ref), .sel_x(wide_sel_x), .rst_n(wide_rst_n),
        .count_offset(wide_offset), .count_reference(wide_reference), .count_signal(wide_signal),
        .valid(wide_valid), .overflow(wide_overflow)
    );

    sequencer #(.WIDTH(NARROW)) narrow (
        .clk(narrow_clk), .reset_n(reset_n), .osc(osc), .periods(periods), .cycles(cycles),
        .sel_ref(narrow_sel_ref), .sel_x(narrow_sel_x), .rst_n(narrow_rst_n),
        .count_offset(narrow_offset), .count_reference(narrow_reference), .count_signal(narrow_signal),
        .valid(narrow_valid), .overflow(narrow_overflow)
    );

    // 10 MHz rising at 50 ns + n 100 ns and high for clock_high ns, which the command line sets to
    // 45, 50 or 55 (+clock_high=45). Every osc edge lies a quarter ns off the ns grid, so never on a
    // clock edge.
    int clock_high = 50;

    initial begin
        if ($value$plusargs("clock_high=%d", clock_high) && (clock_high < 45 || clock_high > 55))
            $fatal(1, "clock high time %0d ns is outside the 45 to 55 ns of the clock's duty cycle", clock_high);
        #50;
        forever begin
            clk = 1'b1;
            #(clock_high);
            clk = 1'b0;
            #(100 - clock_high);
        end
    end

    int seed = SEED;
    int checks = 0;
    int failures = 0;

    // failure messages are formatted only when they are printed
    `define CHECK(ok, message) \
        begin \
            checks++; \
            if (!(ok)) begin \
                failures++; \
                if (failures <= REPORTED) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message); \
            end \
        end

    function automatic int draw(input int low, input int high);
        draw = low + (($random(seed) & 32'h7fffffff) % (high - low + 1));
    endfunction

    // clock rises up to now, and the time of rise n (the first is n = 1)
    function automatic longint clock_rises();
        longint ps;
        ps = longint'($realtime * 1000.0);
        return (ps < 50000) ? 0 : (ps - 50000) / 100000 + 1;
    endfunction

    // clock edges of both kinds up to now
    function automatic longint clock_edges();
        longint ps, first_fall;
        ps = longint'($realtime * 1000.0);
        first_fall = 50000 + 1000 * clock_high;
        return clock_rises() + ((ps < first_fall) ? 0 : (ps - first_fall) / 100000 + 1);
    endfunction

    function automatic real rise_time(input longint n);
        return 50.0 + 100.0 * (n - 1);
    endfunction

    function automatic bit on_rise(input longint n);
        longint ps;
        ps = longint'($realtime * 1000.0);
        return ps == 50000 + 100000 * (n - 1);
    endfunction

    // reference model, from the first reset on
    bit checking = 0;
    bit model_started;
    int model_periods, model_cycles;
    bit periods_legal, counting;
    longint release_rises;
    int sequence_position;
    int measure_position;
    longint last_rise_edges;
    longint total[3];
    longint closed_counts[3];
    longint valid_edge;
    int closed, judged;
    longint expected_wide[3], expected_narrow[3];
    bit expected_wide_overflow, expected_narrow_overflow;

    function automatic logic [1:0] phase_of(input int position, input int length);
        int segment;
        segment = (position / length) % 6;
        if (segment == 0 || segment == 5) return OFFSET;
        if (segment == 1 || segment == 4) return REFERENCE;
        return SIGNAL;
    endfunction

    function automatic logic [1:0] select_code(input logic [1:0] phase);
        return (phase == REFERENCE) ? 2'b10 : (phase == SIGNAL) ? 2'b01 : 2'b00;
    endfunction

    function automatic void model_reset();
        checking = 1;
        model_started = 0;
        counting = 0;
        sequence_position = 0;
        measure_position = 0;
        valid_edge = -10;
        closed = 0;
        judged = 0;
        for (int p = 0; p < 3; p++) begin
            total[p] = 0;
            expected_wide[p] = 0;
            expected_narrow[p] = 0;
        end
        expected_wide_overflow = 0;
        expected_narrow_overflow = 0;
    endfunction

    // P and K as the reset is released
    function automatic void model_release();
        release_rises = clock_rises();
        model_periods = periods;
        model_cycles = cycles;
        periods_legal = (model_periods >= 1) && (model_periods <= 16);
    endfunction

    // Called at each osc rise, before osc goes high. The edges of a period are the clock edges of
    // both kinds between its two osc rises, and the counter detects a rise on the third clock rise
    // after it. The counter misses a rise that comes before the third clock rise after the release,
    // and counting starts at the first rise that it sees at the start of a cycle.
    function automatic void model_rise();
        logic [1:0] code;
        longint rises, edges;
        rises = clock_rises();
        edges = clock_edges();
        if (!model_started) begin
            model_started = 1;
        end else begin
            if (counting) begin
                total[phase_of(sequence_position, model_periods)] += edges - last_rise_edges;
                measure_position++;
                if (measure_position == 6 * model_periods * model_cycles) begin
                    for (int p = 0; p < 3; p++) begin
                        closed_counts[p] = total[p];
                        total[p] = 0;
                    end
                    valid_edge = rises + 3;
                    closed++;
                    measure_position = 0;
                end
            end
            if (periods_legal) sequence_position = (sequence_position + 1) % (6 * model_periods);
        end
        if (!counting && periods_legal && model_cycles >= 1 && sequence_position == 0
            && rises >= release_rises + 3) begin
            counting = 1;
            measure_position = 0;
        end
        last_rise_edges = edges;

        code = periods_legal ? select_code(phase_of(sequence_position, model_periods)) : 2'b00;
        `CHECK({wide_sel_ref, wide_sel_x} === code && {narrow_sel_ref, narrow_sel_x} === code,
               $sformatf("selects %b/%b at a period of phase code %b", {wide_sel_ref, wide_sel_x},
                         {narrow_sel_ref, narrow_sel_x}, code));
    endfunction

    function automatic void compare_outputs(input string when);
        `CHECK(wide_offset === expected_wide[OFFSET] && wide_reference === expected_wide[REFERENCE]
               && wide_signal === expected_wide[SIGNAL] && wide_overflow === expected_wide_overflow,
               $sformatf("%s: 24-bit counts %0d %0d %0d overflow %b, expected %0d %0d %0d overflow %b",
                         when, wide_offset, wide_reference, wide_signal, wide_overflow,
                         expected_wide[OFFSET], expected_wide[REFERENCE], expected_wide[SIGNAL],
                         expected_wide_overflow));
        if (narrow_on)
            `CHECK(narrow_offset === expected_narrow[OFFSET] && narrow_reference === expected_narrow[REFERENCE]
                   && narrow_signal === expected_narrow[SIGNAL] && narrow_overflow === expected_narrow_overflow,
                   $sformatf("%s: 12-bit counts %0d %0d %0d overflow %b, expected %0d %0d %0d overflow %b",
                             when, narrow_offset, narrow_reference, narrow_signal, narrow_overflow,
                             expected_narrow[OFFSET], expected_narrow[REFERENCE], expected_narrow[SIGNAL],
                             expected_narrow_overflow));
    endfunction

    // each closed measurement: valid for exactly the clock after its edge, with the counts
    always @(closed) begin : judge
        longint most;
        if (closed == 0) disable judge;
        #(rise_time(valid_edge) + 50.0 - $realtime);
        most = (longint'(1) << NARROW) - 1;
        expected_wide_overflow = 0;
        expected_narrow_overflow = 0;
        for (int p = 0; p < 3; p++) begin
            expected_wide[p] = closed_counts[p];
            expected_narrow[p] = (closed_counts[p] > most) ? most : closed_counts[p];
            if (closed_counts[p] > most) expected_narrow_overflow = 1;
            if (closed_counts[p] >= (longint'(1) << WIDE)) expected_wide_overflow = 1;
        end
        `CHECK(wide_valid === 1'b1 && (narrow_valid === 1'b1 || !narrow_on),
               $sformatf("valid %b/%b after the rise that closed a measurement", wide_valid, narrow_valid));
        compare_outputs("at valid");
        #100;
        `CHECK(wide_valid === 1'b0 && narrow_valid === 1'b0,
               $sformatf("valid %b/%b a clock after a measurement", wide_valid, narrow_valid));
        judged++;
    end

    // outputs may change only on the edge that asserts valid and the next, which clears it
    always @(wide_valid or wide_offset or wide_reference or wide_signal or wide_overflow) begin
        if (checking && reset_n === 1'b1)
            `CHECK(on_rise(valid_edge) || on_rise(valid_edge + 1), "24-bit outputs changed away from a valid edge");
    end

    always @(narrow_valid or narrow_offset or narrow_reference or narrow_signal or narrow_overflow) begin
        if (checking && reset_n === 1'b1 && narrow_on)
            `CHECK(on_rise(valid_edge) || on_rise(valid_edge + 1), "12-bit outputs changed away from a valid edge");
    end

    // selects may move only while osc is low
    always @(wide_sel_ref or wide_sel_x or narrow_sel_ref or narrow_sel_x) begin
        if (checking && reset_n === 1'b1) `CHECK(osc === 1'b0, "a select changed while osc was high");
    end

    always @(wide_rst_n or narrow_rst_n or reset_n) begin
        #1 if (checking)
            `CHECK(wide_rst_n === reset_n && narrow_rst_n === reset_n, "rst_n does not follow the reset");
    end

    // stimulus
    task automatic release_after(input int new_periods, input int new_cycles, input bit osc_high, input bit with_narrow,
                                 input int first_rise_ns);
        #1000;
        reset_n = 1'b0;
        model_reset();
        #1000;
        narrow_on = with_narrow;
        periods = new_periods[4:0];
        cycles = new_cycles[7:0];
        osc = osc_high;
        #1000;
        model_release();
        reset_n = 1'b1;
        #(first_rise_ns);
        if (osc_high) begin
            osc = 1'b0;
            #(draw(20000, 80000));
        end
    endtask

    task automatic restart(input int new_periods, input int new_cycles, input bit osc_high, input bit with_narrow);
        release_after(new_periods, new_cycles, osc_high, with_narrow, draw(3000, 9000));
    endtask

    // P and K moved change_ns after the release, before the first rise at first_rise_ns
    task automatic change_before_first_rise(input int new_periods, input int new_cycles, input int change_ns,
                                            input int later_periods, input int later_cycles, input int first_rise_ns,
                                            input bit with_narrow);
        release_after(new_periods, new_cycles, 1'b0, with_narrow, change_ns);
        periods = later_periods[4:0];
        cycles = later_cycles[7:0];
        #(first_rise_ns - change_ns);
    endtask

    // P and K moved a short time after the first rise
    task automatic change_after_first_rise(input int delay_ns, input int new_periods, input int new_cycles);
        int period;
        period = draw(60000, 250000);
        model_rise();
        osc = 1'b1;
        #(delay_ns);
        periods = new_periods[4:0];
        cycles = new_cycles[7:0];
        #(period / 2 - delay_ns);
        osc = 1'b0;
        #(period - period / 2);
    endtask

    // osc periods of min_us to max_us with the high half at 30% to 70% of each
    task automatic oscillate(input int count, input int min_us, input int max_us);
        int period, high;
        for (int i = 0; i < count; i++) begin
            period = draw(min_us * 1000, max_us * 1000);
            high = period * draw(30, 70) / 100;
            model_rise();
            osc = 1'b1;
            #(high);
            osc = 1'b0;
            #(period - high);
        end
    endtask

    // Runt periods of 0.2 to 0.6 us, high and low for more than a clock period each. The segment
    // sequencer takes each as a period, and the counter must count it as one.
    task automatic runts(input int count);
        int high, low;
        for (int i = 0; i < count; i++) begin
            high = draw(110, 200);
            low = draw(110, 400);
            model_rise();
            osc = 1'b1;
            #(high);
            osc = 1'b0;
            #(low);
        end
    endtask

    // a last rise closes the last period
    task automatic finish_run();
        model_rise();
        osc = 1'b1;
        #(draw(30000, 60000));
        osc = 1'b0;
        #(draw(10000, 20000));
        `CHECK(judged == closed, $sformatf("%0d of %0d measurements judged at the end of a run", judged, closed));
        compare_outputs("at the end of a run");
    endtask

    task automatic measure(input int p, input int k, input int measurements, input int min_us, input int max_us,
                           input bit with_narrow);
        restart(p, k, 1'b0, with_narrow);
        oscillate(measurements * 6 * p * k, min_us, max_us);
        finish_run();
    endtask

    int p, k;

    initial begin
        #0.25;

        // P and K of the convert bench, then the corners of the legal range
        measure(2, 3, 2, 60, 250, 1'b1);
        measure(1, 1, 3, 60, 250, 1'b1);
        measure(16, 1, 1, 60, 250, 1'b0);
        measure(4, 30, 1, 60, 250, 1'b0);
        measure(1, 255, 1, 60, 100, 1'b0);
        repeat (4) begin
            p = draw(1, 16);
            k = draw(1, 3);
            measure(p, k, 1, 60, 250, 1'b0);
        end

        // 12-bit copy: short periods fit, long ones overflow, and the flag clears again
        restart(1, 1, 1'b0, 1'b1);
        oscillate(6, 60, 90);
        oscillate(6, 230, 250);
        oscillate(6, 60, 90);
        finish_run();

        // P and K held from the release
        restart(3, 2, 1'b0, 1'b1);
        oscillate(5, 60, 250);
        periods = 5'd7;
        cycles = 8'd9;
        oscillate(2 * 6 * 3 * 2 - 5, 60, 250);
        finish_run();

        // P and K moved 30 to 300 ns after the first rise, while the counter is still detecting it
        restart(2, 1, 1'b0, 1'b1);
        change_after_first_rise(100, 4, 1);
        oscillate(2 * 6 * 2 - 1, 60, 250);
        finish_run();
        restart(4, 2, 1'b0, 1'b1);
        change_after_first_rise(draw(30, 300), 2, 1);
        oscillate(2 * 6 * 4 * 2 - 1, 60, 250);
        finish_run();
        restart(3, 1, 1'b0, 1'b0);
        change_after_first_rise(draw(30, 300), 3, 2);
        oscillate(3 * 6 * 3 - 1, 60, 250);
        finish_run();

        // P and K moved 30 ns to 2 us after the release, before the first rise, among them to P = 0
        // and K = 0, which would stop the count. The values at the release must hold.
        change_before_first_rise(2, 1, 30, 0, 0, draw(3000, 9000), 1'b1);
        oscillate(2 * 6 * 2, 60, 250);
        finish_run();
        change_before_first_rise(3, 2, draw(30, 2000), 17, 255, draw(3000, 9000), 1'b0);
        oscillate(6 * 3 * 2, 60, 250);
        finish_run();

        // first rise 150 us after the release, as after a wake from power-down
        change_before_first_rise(2, 1, 1000, 0, 0, 150000, 1'b1);
        oscillate(2 * 6 * 2, 60, 250);
        finish_run();
        change_before_first_rise(1, 3, draw(30, 140000), 5, 1, 150000, 1'b0);
        oscillate(2 * 6 * 3, 60, 250);
        finish_run();
        release_after(2, 2, 1'b0, 1'b1, 150000);
        oscillate(6 * 2 * 2, 60, 250);
        finish_run();

        // P and K moved right after a first rise that comes 150 ns (inside the counter's reset
        // synchroniser) or 400 ns after the release
        release_after(2, 1, 1'b0, 1'b1, 150);
        change_after_first_rise(30, 0, 0);
        oscillate(3 * 6 * 2 - 1, 60, 250);
        finish_run();
        release_after(3, 1, 1'b0, 1'b0, 400);
        change_after_first_rise(draw(30, 300), 16, 7);
        oscillate(2 * 6 * 3 - 1, 60, 250);
        finish_run();

        // runt periods among ordinary ones
        restart(2, 2, 1'b0, 1'b1);
        oscillate(5, 60, 250);
        runts(6);
        oscillate(10, 60, 250);
        runts(3);
        oscillate(24, 60, 250);
        finish_run();

        // First rise 20 to 300 ns after the release. The counter misses a rise inside its reset
        // synchroniser and must then wait for the next cycle instead of counting out of step.
        for (int delay = 20; delay <= 300; delay += 40) begin
            release_after(2, 1, 1'b0, 1'b0, delay);
            oscillate(3 * 6 * 2, 60, 250);
            finish_run();
        end
        release_after(1, 2, 1'b0, 1'b1, 120);
        oscillate(3 * 6 * 2, 60, 250);
        finish_run();

        // osc already high at release
        restart(2, 1, 1'b1, 1'b1);
        oscillate(12, 60, 250);
        finish_run();

        // illegal P or K: no valid and no counts; an illegal P also keeps the selects low
        restart(0, 1, 1'b0, 1'b1);
        oscillate(40, 60, 250);
        finish_run();
        restart(17, 1, 1'b0, 1'b1);
        oscillate(40, 60, 250);
        finish_run();
        restart(31, 3, 1'b0, 1'b1);
        oscillate(40, 60, 250);
        finish_run();
        restart(2, 0, 1'b0, 1'b1);
        oscillate(40, 60, 250);
        finish_run();

        $display("checks = %0d", checks);
        if (checks == 0) $fatal(1, "the testbench made no checks");
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #2e9;
        $fatal(1, "the testbench did not finish in 2 s of simulated time");
    end

endmodule
