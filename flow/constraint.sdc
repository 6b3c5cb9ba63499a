# Sequencer timing: the 10 MHz counter clock, the oscillator output and the reset as clocks of their own
current_design sequencer

set clk_period 100.0
set io_delay 20.0

# The counter uses both edges of clk, whose duty cycle is 50 +- 5%. The waveform states the 45/55
# end, which gives paths from a rising to a falling edge their shortest half period. Paths from a
# falling to a rising edge get 10 ns of setup uncertainty, so that they too are timed over 45 ns,
# as at the 55/45 end.
create_clock -name clk -period $clk_period -waveform {0.0 45.0} [get_ports clk]
set_clock_uncertainty -setup 10.0 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# osc clocks the segment sequencer on both edges. We time it as a clock at 50 us with equal halves,
# below the shortest period and half period that the oscillator makes at any corner (about 72 us
# and 36 us). Timed on a clock of its own, the selects get half a period from a falling edge to
# the next rising one.
create_clock -name osc -period 50000.0 -waveform {0.0 25000.0} [get_ports osc]

# The P and K latches are open while reset_n is low and close at its rising edge, so reset_n is a
# clock to them. With the input delays below, P and K must be steady from 80 ns before the release
# to 20 ns after it.
create_clock -name reset_n -period $clk_period -waveform {0.0 50.0} [get_ports reset_n]

# The counter takes osc, the selects and cycle_start through two flops each and nothing else from
# the osc domain, and reset_n's release through a synchroniser of its own. The held P and K settle
# at the release, while the counter is still in reset and long before the first osc edge. So the
# three clocks are asynchronous, and the path from the osc port into the first flops is not timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc] -group [get_clocks reset_n]
set_false_path -from [get_ports osc] -to [get_clocks clk]

# Every port is on dvdd: the level shifters in the analog core are the boundary to avdd.
set_input_delay $io_delay -clock reset_n [get_ports {periods* cycles*}]
set_output_delay $io_delay -clock clk [get_ports {count_* valid overflow}]
set_output_delay $io_delay -clock reset_n [get_ports rst_n]
set_output_delay 0.0 -clock osc [get_ports {sel_ref sel_x}]
set_load 0.01 [all_outputs]
