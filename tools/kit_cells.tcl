#!/usr/bin/env tclsh
# Kit cell models for the sequencer

# Copy the named modules out of the kit's Verilog
# Only these are taken, because Icarus rejects the specify paths of many other cells.
proc kit_cells {source cells} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set result ""
    foreach cell $cells {
        if {![regexp "(?w)^module $cell \\(.*?^endmodule\[^\n\]*\n" $text module]} {
            error "kit_cells: $source has no module $cell"
        }
        append result $module "\n"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: kit_cells.tcl OUTPUT"
        exit 2
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set text [kit_cells [file join $kit sg13g2_stdcell.v] {sg13g2_or2_1 sg13g2_lgcp_1}]
    set output [lindex $argv 0]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle "// Taken from the kit's sg13g2_stdcell.v by tools/kit_cells.tcl\n\n$text"
    close $handle
    file rename -force $output.part $output
    file copy -force [file join $kit sg13g2_udp.v] [file join [file dirname $output] sg13g2_udp.v]
    puts "kit_cells: wrote $output"
}
