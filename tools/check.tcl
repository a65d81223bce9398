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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
