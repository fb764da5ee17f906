# CLOCKS
set clk_period 1000.0
set ring_period 62.5

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The ring oscillator is free-running. The gate and its acknowledge cross through two-stage synchronisers, and
# the count is taken only once the acknowledge has fallen, when the ring counter holds still.
set_clock_groups -asynchronous -name ring_apart -group [get_clocks clk] -group [get_clocks ring_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set clk_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "rst_n"} { lappend clk_inputs $port }
}

set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $clk_inputs
set_input_delay {*}$outside -min 0.1 $clk_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asserted and released without regard to either clock. Its release is bounded well inside one ring
# period, and it has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
