# ------------------------------------------------------------------------------
# timing.tcl               logic timing at one corner, after tree or route
# ------------------------------------------------------------------------------
set corner  $::env(TIMING_CORNER)
set report  $::env(TIMING_REPORT)
set stage   $::env(TIMING_STAGE)
set results $::env(RESULTS_DIR)

# Corner libraries and the design
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
switch $stage {
    route {
        read_db $results/6_final.odb
        proc load_parasitics {} { read_spef $::results/6_final.spef }
    }
    cts {
        read_db $results/4_cts.odb
        source $::env(PLATFORM_DIR)/setRC.tcl
        proc load_parasitics {} { estimate_parasitics -placement }
    }
    default {
        error "TIMING_STAGE is $stage, not route or cts"
    }
}

# The SDC picks its reference registers from the parasitics, and they are
# loaded again after it because a load set later is timed without them.
load_parasitics
set ::clock_tree_built 1
source $::env(WICKFIN_SDC)
set_propagated_clock [all_clocks]
load_parasitics

# Five per cent derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Reports
sta::redirect_file_begin $report
puts "corner $corner"
report_units
puts "setup check"
check_setup -verbose
puts "setup check end"
report_checks -path_delay max -group_path_count 3 -digits 2 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 2 -fields {slew cap fanout}
sta::redirect_file_end

report_tns -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
