# pll_ctrl constraints, in ps and fF as the ASAP7 Liberty is
current_design pll_ctrl
set_units -time ps -capacitance fF

# Read again after clock tree synthesis with ::clock_tree_built set, so that the port delays
# count from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl

# clocks
# cnt_clk comes first because ORFS hands the first period in this file to ABC, and the
# counter is the only logic that needs it.
create_clock -name cnt_clk -period 300 [get_ports cnt_clk]
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $driver -pin Y [concat $bus_inputs [get_ports rst_n]]
set_load 2 [all_outputs]

# register bus and controls on clk_ref
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 800 $bus_inputs
set_input_delay {*}$outside -min 0 $bus_inputs
set_output_delay {*}$outside -max 800 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Crossings. Every bit that changes domain lands on the first flop of a two-flop synchroniser,
# except the count, which clk_ref samples only after the done flag has come back through one.
# Each keeps a setup bound from the launching clock pin and has no hold check.

# clk_ref to cnt_clk: window enable, reference toggle, watchdog acknowledge and div_sel,
# bounded by one cnt_clk period
set to_cnt [get_cells {en_meta$* tog_meta$* wd_ack_meta$* div_meta[*}]
set_max_delay 300 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_cnt
set_false_path -hold -from [get_clocks clk_ref] -to $to_cnt

# cnt_clk to clk_ref: the done flag and the watchdog request, bounded by one cnt_clk period
set to_ref [get_cells {en_ack_meta$* wd_req_meta$*}]
set_max_delay 300 -ignore_clock_latency -from [get_clocks cnt_clk] -to $to_ref
set_false_path -hold -from [get_clocks cnt_clk] -to $to_ref

# The count stops one cnt_clk cycle before the done flag falls, and clk_ref loads it two clk_ref
# cycles after that at the earliest, so a bound of one clk_ref period leaves a cycle in hand.
set count_regs [get_cells {count[*}]
set_max_delay 4000 -ignore_clock_latency -from $count_regs -to [get_cells {meas_count[*}]
set_false_path -hold -from $count_regs -to [get_cells {meas_count[*}]

# lock is cleared straight from the watchdog request, since clk_ref may have stopped. Whoever
# reads lock samples it on clk_ref, so the bound is one clk_ref period less the output delay.
set_max_delay 4000 -ignore_clock_latency -from [get_cells {wd_req$*}] -to [get_ports lock]
set_false_path -hold -from [get_cells {wd_req$*}] -to [get_ports lock]

# rst_n is asserted at any time and released through a synchroniser in each domain
set reset_pipes [get_cells {rst_ref_pipe[* rst_cnt_pipe[*}]
set_max_delay 300 -from [get_ports rst_n] -to $reset_pipes
set_false_path -hold -from [get_ports rst_n] -to $reset_pipes
