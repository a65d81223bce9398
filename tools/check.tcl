#!/usr/bin/env tclsh
# Sibtau checks

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

# Run a command, echo its output as it comes, and keep its lines
proc run {args} {
    set pipe [open "|$args 2>@1" r]
    fconfigure $pipe -buffering line
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    set status ok
    if {[catch {close $pipe}]} {
        set status failed
    }
    return [list $status $lines]
}

# Run the project's own tests
puts "check: tests"
lassign [run [info nameofexecutable] tests/all.tcl] status lines
if {[regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> pass fail]} {
    incr passed $pass
    incr failed $fail
} else {
    puts "check: the tests printed no summary"
    incr failed
}

# List what is still open
puts "check: open items in signoff/pending"
set handle [open signoff/pending r]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] ne "" && ![string match "#*" [string trim $line]]} {
        puts "  $line"
    }
}
close $handle

# Sign off every configuration
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match "*.limits.toml" $config]} {
        continue
    }
    puts "check: signoff run $config"
    lassign [run signoff run $config] status lines
    set verdict [lindex $lines end]
    if {[string match "SIGNOFF PASS*" $verdict] || [string match "SIGNOFF OPEN*" $verdict]} {
        incr passed
    } else {
        puts "check: $config ended '$verdict'"
        incr failed
    }
}

# Hold the datasheet's table to this run's reports
# The table is committed, so a figure that moves must be written again with make datasheet.
puts "check: datasheet table against this run's reports"
file mkdir build/check
lassign [run [info nameofexecutable] tools/datasheet.tcl build/signoff/sibtau/report.json \
             build/signoff/sibtau_core/report.json build/check/datasheet_rows.rst] status lines
if {$status ne "ok"} {
    puts "check: the datasheet's table could not be written from the reports"
    incr failed
} elseif {[catch {exec cmp build/check/datasheet_rows.rst doc/datasheet_rows.rst} message]} {
    puts "check: doc/datasheet_rows.rst differs from this run's reports, run make datasheet"
    catch {exec diff build/check/datasheet_rows.rst doc/datasheet_rows.rst} difference
    puts $difference
    incr failed
} else {
    incr passed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
