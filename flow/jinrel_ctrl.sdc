# times in ps, loads in fF

# clocks
# clk_div is the fastest divided clock that the search can leave running:
# band 0 at tap 15 (0.7 VDD) gives 7.4515 GHz at ff_cold, and 7.4515 GHz / 6
# is a period of 805 ps (bands.csv of the osc bench at ff_cold, commit 9d39db8)
set ref_period 4000
set div_period 800

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# register port
set register_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -clock clk_ref -max [expr {0.5 * $ref_period}] $register_inputs
set_input_delay -clock clk_ref -min [expr {0.1 * $ref_period}] $register_inputs
set_output_delay -clock clk_ref -max [expr {0.25 * $ref_period}] [get_ports reg_rdata*]
set_output_delay -clock clk_ref -min 0 [get_ports reg_rdata*]

# codes to the core
set code_outputs [get_ports {therm* level* hold s0 s1 out_of_range dll_rst_n pair_en}]
set_output_delay -clock clk_ref -max [expr {0.25 * $ref_period}] $code_outputs
set_output_delay -clock clk_ref -min 0 $code_outputs

# status pins from clk_div flops
set status_outputs [get_ports {locked ref_absent}]
set_output_delay -clock clk_div -max [expr {0.25 * $div_period}] $status_outputs
set_output_delay -clock clk_div -min 0 $status_outputs

# clk_div count into clk_ref
# the Gray bus is bounded to one clk_div period so that a sample sees at most
# one changing bit, and the top bit is shared with the binary count
set gray_first [get_pins lockdet.gray_sync.meta*/D]
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to $gray_first $div_period
set_false_path -hold -from [get_clocks clk_div] -to $gray_first

# locked and ref_absent into clk_ref for STATUS
set status_first [get_pins lockdet.status_sync.meta*/D]
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to $status_first $div_period
set_false_path -hold -from [get_clocks clk_div] -to $status_first

# ref_absent asserts the sequencer reset, released through seq_reset
set seq_reset_pins [get_pins seq_reset.*/RESETN]
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to $seq_reset_pins $div_period
set_false_path -hold -from [get_clocks clk_div] -to $seq_reset_pins

# reference toggle and lock state into clk_div
set div_first [get_pins lockdet.div_sync.meta*/D]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $div_first $ref_period
set_false_path -hold -from [get_clocks clk_ref] -to $div_first

# lock state and the phase pair checks clear the locked flop
# the checks reach the clear through pair_kept, which is armed again only
# outside LOCKED, so every release comes with the rise of lock_state while the
# flop's D is still low, and removal needs no check. pair_kept's own clear
# comes from clk_ref flops and keeps its recovery and removal checks
set locked_clear [get_pins {lockdet.locked$*/RESETN}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $locked_clear $div_period
set_false_path -hold -from [get_clocks clk_ref] -to $locked_clear

# phase samplers
# a sample is in doubt only while an edge of div_toggle reaches D within setup
# or hold of the sampling edge. Both bounds keep the clock latency, so they
# hold the toggle's delay from the clk_div pin within sampler_window of the
# reference tree's latency at the sampler, and the window of doubt inside
# -sampler_window to +sampler_window of 0 and 180 deg at the pins
set sampler_window 100
set phase_samplers [get_pins {lockdet.rise_sample*/D lockdet.fall_sample*/D}]
set_max_delay -from [get_clocks clk_div] -to $phase_samplers $sampler_window
set_min_delay -from [get_clocks clk_div] -to $phase_samplers [expr {-$sampler_window}]

# asynchronous inputs
# OpenSTA starts no path at a port without an input delay, so these get a zero
# delay against the clocks that they reach, and the bounds below replace it
set_input_delay -clock clk_ref 0 [get_ports {vc_hi vc_lo en}]
set_input_delay -clock clk_div -add_delay 0 [get_ports en]

# window comparator flags
set window_first [get_pins lockdet.window_sync.meta*/D]
set_max_delay -ignore_clock_latency -from [get_ports {vc_hi vc_lo}] -to $window_first $ref_period
set_false_path -hold -from [get_ports {vc_hi vc_lo}] -to $window_first

# en asserts every reset synchroniser asynchronously
set reset_sync_pins [get_pins {ref_reset.*/RESETN seq_reset.*/RESETN div_reset.*/RESETN}]
set_max_delay -ignore_clock_latency -from [get_ports en] -to $reset_sync_pins $div_period
set_false_path -hold -from [get_ports en] -to $reset_sync_pins
