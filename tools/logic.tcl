#!/usr/bin/env tclsh
# Sibtau sequencer logic bench

namespace eval ::logic {}

# Read one count from a bench's output
proc ::logic::count {output name} {
    set values {}
    foreach line [split $output "\n"] {
        if {![regexp "^\\s*$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*\$" $line -> value]} {
            error "logic: cannot read '[string trim $line]'"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "logic: the output holds no '$name = N' line"
    }
    if {[llength $values] > 1} {
        error "logic: the output holds [llength $values] '$name' lines"
    }
    return [lindex $values 0]
}

# Add one count over several runs
proc ::logic::total {outputs name} {
    if {[llength $outputs] == 0} {
        error "logic: no run to count '$name' in"
    }
    set sum 0
    foreach output $outputs {
        incr sum [count $output $name]
    }
    return $sum
}

# Run a tool and keep its output
# A non-zero exit is an error, whatever the tool printed.
proc ::logic::run {label log args} {
    puts "logic: $label"
    set status [catch {exec {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    foreach line [split $output "\n"] {
        if {![regexp {^\s*(failures|reset_unknowns)\s*=} $line]} {
            puts "  $line"
        }
    }
    if {$status} {
        error "logic: $label failed, see $log"
    }
    return $output
}

proc ::logic::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build logic bench]
    }
    file mkdir $work
    set rtl [list [file join $root rtl sibtau_seq.sv] [file join $work kit_cells.v] [file join $work sg13g2_udp.v]]
    set model [file join $root model sibtau_model.sv]

    # Take the kit's cell models that the RTL instantiates
    run "taking the kit's cell models" [file join $work kit_cells.log] \
        [info nameofexecutable] [file join $root tools kit_cells.tcl] [file join $work kit_cells.v]

    # Compile the bench with and without the models, and the reset test
    set tone [file join $work sequencer_tb_tone.vvp]
    set bench [file join $work sequencer_tb.vvp]
    set reset [file join $work sequencer_reset_tb.vvp]
    run "compiling sequencer_tb with the models" [file join $work compile_tone.log] \
        iverilog -g2012 -o $tone [file join $root benches sequencer_tb.sv] {*}$rtl $model
    run "compiling sequencer_tb" [file join $work compile_bench.log] \
        iverilog -g2012 -P sequencer_tb.TONE=0 -o $bench [file join $root benches sequencer_tb.sv] {*}$rtl $model
    run "compiling sequencer_reset_tb" [file join $work compile_reset.log] \
        iverilog -g2012 -o $reset [file join $root benches sequencer_reset_tb.sv] {*}$rtl

    # Run the self-checking bench
    set outputs {}
    lappend outputs [run "running sequencer_tb with the models" [file join $work sequencer_tb_tone.log] vvp -n $tone]
    lappend outputs [run "running sequencer_tb" [file join $work sequencer_tb.log] vvp -n $bench]
    set failures [total $outputs failures]

    # Run the reset test asleep and awake
    set outputs {}
    foreach level {1 0} {
        lappend outputs [run "running sequencer_reset_tb with pd $level" [file join $work sequencer_reset_pd$level.log] vvp -n $reset +pd=$level]
    }
    set unknowns [total $outputs reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::logic::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
