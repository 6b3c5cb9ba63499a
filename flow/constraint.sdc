# Sequencer timing: the 10 MHz counter clock and the oscillator output as a clock of its own
current_design sequencer

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]

# osc clocks the segment sequencer on both edges. We time it as a clock at 50 us with equal halves,
# below the shortest period and half period that the oscillator makes at any corner (about 72 us
# and 36 us). Timed on a clock of its own, the selects get half a period from a falling edge to
# the next rising one.
create_clock -name osc -period 50000.0 -waveform {0.0 25000.0} [get_ports osc]

# The counter takes osc, the selects and cycle_start through two flops each and nothing else from
# the osc domain, so the clocks are asynchronous and the path from the osc port into the first flop
# is not timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]
set_false_path -from [get_ports osc] -to [get_clocks clk]

# Every port is on dvdd: the level shifters in the analog core are the boundary to avdd. P and K
# go only into latches that reset_n closes at its release, which no clock times.
set_input_delay $io_delay -clock clk [get_ports {reset_n periods* cycles*}]
set_output_delay $io_delay -clock clk [get_ports {count_* valid overflow rst_n}]
set_output_delay 0.0 -clock osc [get_ports {sel_ref sel_x}]
set_load 0.01 [all_outputs]
