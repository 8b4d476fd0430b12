# ------------------------------------------------------------------
# sequencer.sdc   8 MHz clock, both edges used
# ------------------------------------------------------------------
current_design sequencer

# clock
set period 125.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# inputs and outputs
# The gain pins and RST_N come from the receiver's own logic on the same
# clock, so a quarter period is allowed on each side; phdrv loads each
# output with about 10 fF of gate.
set io_delay [expr {$period / 4}]
set_input_delay $io_delay -clock clk [get_ports in_vec*]
set_input_transition 1.0 [get_ports in_vec*]
set_output_delay $io_delay -clock clk [get_ports out_vec*]
set_load 0.01 [get_ports out_vec*]
