# Sequencer timing at one corner

# Stop at the first error with a non-zero exit
if {[catch {
    # Load the routed block and one corner's Liberty
    read_db $::env(SIBTAU_ODB)
    read_liberty $::env(SIBTAU_LIBERTY)

    # Read the constraints as after the tree, with the flow's parasitics
    set ::clock_tree_built 1
    read_sdc $::env(SIBTAU_SDC)
    read_spef $::env(SIBTAU_SPEF)
    set_cmd_units -time ns

    # List what is left unconstrained
    check_setup -verbose

    # Report the worst paths
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # Summarise the corner
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts "error: $message"
    exit 1
}
exit 0
