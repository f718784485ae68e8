# =============================================================================
# report.tcl - routed slack and violations at one corner
# =============================================================================

set results $::env(COLSEQ_RESULTS)
set corner  $::env(COLSEQ_CORNER)
set libs    $::env([string toupper $corner]_LIB_FILES)

foreach lib $libs { read_liberty $lib }
read_db $results/5_route.odb

# ---------------------------------------------------------------------------
# Constraints and parasitics
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(COLSEQ_SDC)
set_propagated_clock [all_clocks]

source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(COLSEQ_WORK)/colseq_$corner.spef
read_spef $::env(COLSEQ_WORK)/colseq_$corner.spef

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
# Every register and port must be timed, so a lost clock or constraint
# can't pass as an infinite slack.
set setup_log $::env(COLSEQ_WORK)/check_setup_$corner.log
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops > $setup_log
set file [open $setup_log]
set warnings [llength [regexp -all -inline -line {^Warning: .*} [read $file]]]
close $file
puts "constraint_warnings = $warnings"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an unconstrained design reports an infinite slack
foreach {side name} {max setup_slack_ns min hold_slack_ns} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {$slack > 1.0e6} { error "no timed path for $name" }
    puts "$name = [format %.3f $slack]"
}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
