set corner $::env(REPORT_CORNER)
set results $::env(RESULTS_DIR)

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5 % derate, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins} -digits 3

# OpenSTA gives an unconstrained design an infinite slack
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at the $corner corner"
}

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
