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

# Write a wake-up record: pd falls at 10 ns, the tone at out starts at 50 ns, and ready rises at
# the given time (none for a ready that never rises)
proc write_wake {folder ready} {
    global pi
    set woken [open [file join $folder wake.dat] w]
    set settled [open [file join $folder settled.dat] w]
    puts $woken " time v(pd) v(out) v(in) v(bias_en) v(ready)"
    puts $settled " time v(out_ref)"
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 50e-12}]
        set pd [expr {min(1.2, max(0.0, 1.2 * (10.05e-9 - $t) / 0.1e-9))}]
        set tone [expr {0.1 * sin(2 * $pi * 1e9 * $t)}]
        set out [expr {$t >= 50e-9 ? $tone : 0.0}]
        set bias [expr {min(1.2, max(0.0, 1.2 * ($t - 30.95e-9) / 0.1e-9))}]
        set high [expr {$ready eq "none" ? 0.0 : min(1.2, max(0.0, 1.2 * ($t - $ready + 0.05e-9) / 0.1e-9))}]
        puts $woken [format " %.8e %.8e %.8e %.8e %.8e %.8e" $t $pd [expr {0.25 + $out}] 0.9 $bias $high]
        puts $settled [format " %.8e %.8e" $t [expr {0.25 + $tone}]]
    }
    close $woken
    close $settled
}

proc wake_figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return "no $name"
    }
    return [format %.2f $value]
}

test figures-wake-late {ready 80 ns after pd, 40 ns after the tone settles} -body {
    set wake [makeDirectory wake_late_data]
    write_wake $wake 90e-9
    lassign [figures wake $wake 1e9 200e-9] status output
    list $status [wake_figure $output settle_ns] [wake_figure $output bias_en_ns] \
        [wake_figure $output ready_ns] [wake_figure $output ready_margin_ns]
} -result {0 40.00 21.00 80.00 40.00}

test figures-wake-early {ready 20 ns before the tone settles gives a negative margin} -body {
    set wake [makeDirectory wake_early_data]
    write_wake $wake 30e-9
    lassign [figures wake $wake 1e9 200e-9] status output
    list $status [wake_figure $output ready_ns] [wake_figure $output ready_margin_ns]
} -result {0 20.00 -20.00}

test figures-wake-no-ready {a record where ready never rises fails} -body {
    set wake [makeDirectory wake_no_ready_data]
    write_wake $wake none
    lassign [figures wake $wake 1e9 200e-9] status output
    list $status [string match "*error: measure: no rise crossing*" $output] [regexp {ready_margin_ns} $output]
} -result {1 1 0}

test figures-missing {a folder without the data fails with a message} -body {
    lassign [figures ac [file join $folder absent]] status output
    list $status [string match "*error: measure: no data file*" $output]
} -result {1 1}

test figures-unknown {an unknown bench fails} -body {
    lassign [figures nonsense $folder] status output
    list $status [string match "*usage:*" $output]
} -result {1 1}

cleanupTests
