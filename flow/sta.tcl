set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIB)
read_verilog $results/6_final.v
link_design stepic_frame
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
puts "worst setup [format %.3f [worst_slack -max]]"
puts "worst hold [format %.3f [worst_slack -min]]"
