# Timvra sequencer at 4 MHz
current_design timvra_sequencer

set period 250
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads, as in the d_cosim wrapper
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n hi lo}]
set_load 0.005 [all_outputs]

# Comparator decisions
set_input_delay -max 2.2 -clock clk [get_ports {hi lo}]
set_input_delay -min 0 -clock clk [get_ports {hi lo}]

# rst_n only clears the reset synchroniser, whose second stage releases the rest of the logic on a
# clock edge. Its release is asynchronous by design, so it is not timed.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Switch qualifiers
# Each qualifier must settle inside the phase generator's smallest non-overlap gap at that corner
# (switch-driver run: 3.08 ns at ss_cold, 2.11 ns at tt, 1.48 ns at ff_cold). The budget counts from the clk port,
# so the clock tree's latency is inside it. The flow times both corners against one SDC and takes the
# smallest gap there, while the sign-off sessions load one corner each and set timvra_corner. The
# flow's own slack at the slow corner can therefore be negative, and it is not one of the figures.
set gap_ns [dict create slow 3.08 typical 2.11 fast 1.48]
if {[info exists ::timvra_corner]} {
  set budget [dict get $gap_ns $::timvra_corner]
} else {
  set budget [tcl::mathfunc::min {*}[dict values $gap_ns]]
}
set_output_delay -max [expr {$period - $budget}] -clock clk [get_ports q_samp]
set_output_delay -max [expr {$period - $budget}] -clock clk -clock_fall [get_ports {q_amp sel_pos sel_zero sel_neg}]
set_output_delay -min 0 -clock clk [get_ports q_samp]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {q_amp sel_pos sel_zero sel_neg}]

# Code and valid have the half period up to the next rising edge
set_output_delay 0 -clock clk [get_ports {code[*] valid}]
