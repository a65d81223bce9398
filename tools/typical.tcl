#!/usr/bin/env tclsh
# Sibtau whole chain at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[llength $argv] < 2} {
    puts stderr "usage: typical.tcl CORNER BENCH ..."
    exit 2
}
set corner [lindex $argv 0]
set benches [lrange $argv 1 end]
set met {}
set missed {}
set broken {}

# Run every bench and keep its row lines
foreach bench $benches {
    puts "== $bench at $corner"
    set pipe [open "|signoff sim signoff/sibtau.toml $bench --corner $corner --samples 0 2>@1" r]
    fconfigure $pipe -buffering line
    set rows 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^row (\S+), (met|missed)} $line -> row verdict]} {
            incr rows
            if {$verdict eq "met"} {
                lappend met "$row ($bench)"
            } else {
                lappend missed "$row ($bench)"
            }
        }
    }

    # Exit 1 is a missed row, anything else a bench that could not run
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    if {$status != 0 && $status != 1} {
        lappend broken "$bench (exit $status)"
    } elseif {$status == 1 && $rows == 0} {
        lappend broken "$bench (missed a row that it did not print)"
    }
}

# Summarise
puts "== summary at $corner"
puts "met: [llength $met]"
foreach item $met {
    puts "  $item"
}
puts "missed: [llength $missed]"
foreach item $missed {
    puts "  $item"
}
puts "could not run: [llength $broken]"
foreach item $broken {
    puts "  $item"
}
exit [expr {[llength $broken] > 0}]
