current_design stepic_frame

set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FIRE is launched by the channel on the rising edge and captured here on the falling edge
set_input_delay -clock clk -max 8.0 [get_ports fire]
set_input_delay -clock clk -min 2.0 [get_ports fire]

# Only the first register of the reset sequence sees rst_n release with its data changing,
# and it is followed by a whole cycle before the next one samples it.
set_false_path -from [get_ports rst_n]

# int_reset and fire_en leave on the falling edge and must be at RST and FIRE_EN well
# before the channel's next rising edge
set_output_delay -clock clk -max 15.0 [get_ports {int_reset fire_en}]
set_output_delay -clock clk -min 0.0 [get_ports {int_reset fire_en}]

# residue_sample must fall at the sampler before phase 2 of the new cycle opens. Phase 2
# follows CLKD, which is 1.91 ns after CLK at ff_hot and 3.67 ns at ss_cold, so the budget is
# given for each corner with 0.4 ns kept for the pin buffer and the sampler's switch.
set residue_budget 1.5
if {[info exists ::env(RESIDUE_BUDGET_NS)]} {
  set residue_budget $::env(RESIDUE_BUDGET_NS)
}
set_output_delay -clock clk -max [expr {$period - $residue_budget}] [get_ports residue_sample]
set_output_delay -clock clk -min 0.0 [get_ports residue_sample]

# count and frame are read a cycle later
set_output_delay -clock clk -max 8.0 [get_ports {count[*] frame}]
set_output_delay -clock clk -min 0.0 [get_ports {count[*] frame}]
