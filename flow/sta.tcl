# Routed sequencer timing at one corner

set corner $::env(HMIX_CORNER)
puts "sta: corner $corner"

# Load the final design with one corner's Liberty
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the project's SDC with the tree built, then the final extraction
set ::clock_tree_built 1
read_sdc $::env(HMIX_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the checks and the worst paths
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count antenna violations of the routed nets
puts "antenna violations [check_antennas]"
puts "sta: done"
