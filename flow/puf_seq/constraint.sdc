current_design puf_seq

# CLOCK
set period 1000.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.10 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO PINS
set host_inputs [get_ports {START RANGE RST_N}]
set host_outputs [get_ports {KEY[*] DONE BUSY}]
set analog_outputs [get_ports {EN RNG SEL[*] SPLIT CHOP YRST COMP STROBE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock CLK -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock CLK -min 0.0 $host_inputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] $host_outputs
set_output_delay -clock CLK -min 0.0 $host_outputs

# BIT is the latch's output. It resolves after STROBE rises on the falling
# edge, is read on the next rising edge, and is cleared once that same edge
# ends STROBE, so its setup counts from the falling edge and its hold from the
# rising one.
set_input_delay -clock CLK -clock_fall -max [expr {0.4 * $period}] [get_ports BIT]
set_input_delay -clock CLK -min 0.0 -add_delay [get_ports BIT]

# The switch drivers of the analog blocks must have settled well inside a phase.
set_output_delay -clock CLK -max [expr {0.2 * $period}] $analog_outputs
set_output_delay -clock CLK -min 0.0 $analog_outputs
