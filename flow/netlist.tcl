# Sequencer transistor netlist

# Stop at the first error with a non-zero exit
if {[catch {
    # Load the routed block
    read_db $::env(SIBTAU_ODB)

    # Write every instance with the kit's pin order
    # Fillers are written too, because the kit's LEF classes its decap cells as spacers
    # although they hold devices. The bench leaves out the cells without devices itself.
    write_cdl -include_fillers -masters $::env(SIBTAU_MASTERS) $::env(SIBTAU_CDL)

    # List the net of each port
    # write_cdl names a net after only one of its ports, so the bench needs this to join them.
    set handle [open $::env(SIBTAU_PORTS) w]
    foreach bterm [[ord::get_db_block] getBTerms] {
        puts $handle "[$bterm getName] [[$bterm getNet] getName]"
    }
    close $handle
} message]} {
    puts "error: $message"
    exit 1
}
exit 0
