# stage_cal: constraints for the kit's stock OpenROAD flow (flow/config.mk) at its slow and fast
# Liberty corners. Times in ns, loads in pF (the Liberty units of sg13g2_stdcell).
#
# Clock: one rising edge a period, 1 ns after p2 falls (49 ns into each 50 ns period, 20 MS/s),
# as rtl/stage_cal.sv takes it.
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# Once the tree is built (POST_CTS_TCL sets ::clock_tree_built before it sources this file again),
# the clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % on every cell and net delay, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# The ports are driven and loaded like a block on the same die: a 4x buffer drives each input
# and the clock, each output sees 10 fF of wire and gate, and no net fans out to more than 8,
# as the kit's Liberty asks.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets count from the mean clock arrival at the registers: '-clock clk' before the
# tree, with a -reference_pin at every corner after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs. The stage's code (d1, d0) is decided at p1 fall, 24 ns after the clk edge that
# starts the period, and held until p1 rises, 2 ns after the next edge; the back end's code,
# the calibration start and the reset's release come from registers on this clock, well
# inside the same half period. Late: 25 ns; early: 1 ns (less than the code's 2 ns).
set_input_delay {*}$outside -max 25.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs

# Outputs. cal_en and cal_d reach the decision latch before p1 falls, 24 ns after the edge,
# and the corrected code and status go to registers on this clock: 26 ns of the period are
# left outside; nothing outside holds them after the edge (0 ns early).
set_output_delay {*}$outside -max 26.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
