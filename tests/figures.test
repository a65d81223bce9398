# Tests of the bench figure printer

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. tools figures.tcl]
set pi [expr {acos(-1.0)}]

# Write an ac table as ngspice's wrdata does
proc write_delay {path delay} {
    global pi
    set handle [open $path w]
    puts $handle " frequency       h               h"
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {0.1e9 * pow(100, $i / 200.0)}]
        set angle [expr {-2 * $pi * $f * $delay}]
        puts $handle [format " %.8e %.8e %.8e" $f [expr {0.3 * cos($angle)}] [expr {0.3 * sin($angle)}]]
    }
    close $handle
}

proc figures {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

set folder [makeDirectory figures_data]

test figures-ac {an ac table of a 70 ps delay prints 70 ps} -body {
    write_delay [file join $folder ac.dat] 70e-12
    lassign [figures ac $folder] status output
    list $status [regexp {delay_1g_ps = 70(\.0+)?\M} $output]
} -result {0 1}

test figures-codes {eight codes of rising delay print their ratio} -body {
    set codes [makeDirectory codes_data]
    for {set code 0} {$code < 8} {incr code} {
        write_delay [file join $codes code$code.dat] [expr {(50 + 5 * $code) * 1e-12}]
    }
    lassign [figures codes $codes] status output
    regexp {delay_ratio = (\S+)} $output -> ratio
    list $status [format %.3f $ratio]
} -result {0 1.700}

test figures-core {the core bench prints code 4's delay and the ratio over the codes} -body {
    set core [makeDirectory core_data]
    for {set code 0} {$code < 8} {incr code} {
        write_delay [file join $core code$code.dat] [expr {(50 + 5 * $code) * 1e-12}]
    }
    write_delay [file join $core ac.dat] 70e-12
    lassign [figures core $core] status output
    regexp {delay_ratio = (\S+)} $output -> ratio
    list $status [regexp {delay_1g_ps = 70(\.0+)?\M} $output] [format %.3f $ratio]
} -result {0 1 1.700}

test figures-core-missing {the core bench fails without its code 4 table} -body {
    set core [makeDirectory core_gap_data]
    for {set code 0} {$code < 8} {incr code} {
        write_delay [file join $core code$code.dat] 60e-12
    }
    lassign [figures core $core] status output
    list $status [string match "*error: measure: no data file*" $output]
} -result {1 1}

test figures-codes-gap {a missing code fails} -body {
    set codes [makeDirectory gap_data]
    foreach code {0 1 2 4} {
        write_delay [file join $codes code$code.dat] 60e-12
    }
    lassign [figures codes $codes] status output
    list $status [string match "*without a gap*" $output]
} -result {1 1}

test figures-missing {a folder without the data fails with a message} -body {
    lassign [figures ac [file join $folder absent]] status output
    list $status [string match "*error: measure: no data file*" $output]
} -result {1 1}

test figures-unknown {an unknown bench fails} -body {
    lassign [figures nonsense $folder] status output
    list $status [string match "*usage:*" $output]
} -result {1 1}

cleanupTests
