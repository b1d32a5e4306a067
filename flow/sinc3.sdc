current_design sinc3

set period 1000.0
set inputs [get_ports {BS RSTN GAIN[*]}]
set outputs [all_outputs]

# clock
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports CLK]]
set_load 0.01 $outputs

# RSTN is timed like BS, as an input launched on CLK, so its release gets recovery and removal checks.
# GAIN is static once the tester has set it, but is timed like BS too rather than cut by an exception,
# which costs nothing at 1 MHz and lets a code written on a CLK edge reach the next word whole.
# minimum delays of 0 let any input change right at the edge.
set_input_delay -clock CLK -max [expr {0.3 * $period}] $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_output_delay -clock CLK -max [expr {0.3 * $period}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
