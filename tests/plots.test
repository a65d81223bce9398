# Tests of the datasheet plots' data reading

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools plots.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Keep made files out of the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Build a run folder with some bench folders and netlists
proc fake_run {name benches netlists} {
    set run [makeDirectory $name]
    foreach bench $benches {
        file mkdir [file join $run spec {*}$bench]
    }
    file mkdir [file join $run netlists]
    foreach netlist $netlists {
        close [open [file join $run netlists $netlist] w]
    }
    return $run
}

puts "plots.test: delay and gain of a sweep"
test plots-delay-gain {a pure 80 ps delay reads 80 ps and 0 dB at 1 GHz} -body {
    set response [::plots::code_response [file join $cases plots_delay_80ps.dat]]
    set freqs [dict get $response frequency_ghz]
    list [near [::measure::value_at $freqs [dict get $response delay_ps] 1.0] 80.0 1e-6] \
        [near [::measure::value_at $freqs [dict get $response gain_db] 1.0] 0.0 1e-6] \
        [llength $freqs] [near [lindex $freqs 0] 0.1 1e-9] [near [lindex $freqs end] 10.0 1e-9]
} -result {1 1 41 1 1}

test plots-delay-flat {the pure delay reads 80 ps at every frequency, ends included} -body {
    set response [::plots::code_response [file join $cases plots_delay_80ps.dat]]
    set worst 0.0
    foreach delay [dict get $response delay_ps] {
        set worst [expr {max($worst, abs($delay - 80.0))}]
    }
    expr {$worst < 1e-6}
} -result 1

test plots-delay-missing {a missing code file fails} -body {
    ::plots::code_response [file join $cases plots_absent.dat]
} -returnCodes error -match glob -result "*no data file*plots_absent.dat*"

puts "plots.test: step and tone waves"
test plots-step {the step is taken from its levels, with time from the input's edge} -body {
    set response [::plots::step_response [file join $cases plots_step.dat]]
    set times [dict get $response time_ns]
    list [near [lindex $times 0] -1.015 1e-9] \
        [near [::measure::value_at $times [dict get $response in_mv] 0.0] 10.0 1e-6] \
        [near [lindex [dict get $response in_mv] end] 20.0 1e-6] \
        [near [lindex [dict get $response out_mv] 0] 0.0 1e-9] \
        [near [lindex [dict get $response out_mv] end] -10.0 1e-3]
} -result {1 1 1 1 1}

test plots-swing {a 25 mV tone about 0.6 V reads 0.575 to 0.625 V in every period} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend values [expr {0.6 + 0.025 * sin(2 * $pi * 1e9 * $t)}]
    }
    set checks {}
    foreach period [::plots::swing $times $values 1e9 0] {
        lassign $period t low high
        lappend checks [expr {[near $low 0.575 1e-9] && [near $high 0.625 1e-9]}]
    }
    list [llength $checks] [lsort -unique $checks] [lindex [::plots::swing $times $values 1e9 0] 0 0]
} -result {10 1 5e-10}

test plots-swing-step {a step of the level shows as a step of the band, not as a tone} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 10e-12}]
        lappend values [expr {$i < 150 ? 0.2 : 0.3}]
    }
    lmap period [::plots::swing $times $values 1e9 0] {lrange $period 1 2}
} -result {{0.2 0.2} {0.2 0.3} {0.3 0.3} {0.3 0.3}}

test plots-swing-short {a run shorter than two periods fails} -body {
    ::plots::swing {0 1e-10 2e-10 3e-10 4e-10 5e-10} {0 1 0 -1 0 1} 1e9 0
} -returnCodes error -match glob -result "*fewer than two whole periods*"

puts "plots.test: printed figures and run folders"
test plots-figure {a printed figure is read from a bench log} -body {
    set log [makeFile "model: worst error at code 7\ndelay_code4_ps = 65.12\ncell_delay_code4_ps = 66.3\n" model.log]
    list [::plots::printed_figure $log delay_code4_ps] [::plots::printed_figure $log cell_delay_code4_ps]
} -result {65.12 66.3}

test plots-figure-missing {a figure that the log does not print fails} -body {
    set log [makeFile "delay_code4_ps = 65.12\n" short.log]
    ::plots::printed_figure $log delay_code7_ps
} -returnCodes error -match glob -result "*prints 0 'delay_code7_ps' lines*"

test plots-figure-garbled {a figure that is no number fails} -body {
    set log [makeFile "delay_code4_ps = nan\n" garbled.log]
    ::plots::printed_figure $log delay_code4_ps
} -returnCodes error -match glob -result "*not a number*"

test plots-missing-corner {a bench without its tt run fails} -body {
    ::plots::bench_folder [fake_run no_tt {{codes slow_cold}} {}] codes tt
} -returnCodes error -match glob -result "*has no codes run at tt*"

test plots-missing-bench {a run without the bench fails} -body {
    ::plots::bench_folder [fake_run no_codes {{step tt}} {}] codes tt
} -returnCodes error -match glob -result "*has no codes bench*"

test plots-wake-missing {a wake-up run without its settled reference fails} -body {
    set run [fake_run wake_half {{wake tt}} {}]
    file copy [file join $cases plots_step.dat] [file join $run spec wake tt wake.dat]
    ::plots::wake_waves [file join $run spec wake tt]
} -returnCodes error -match glob -result "*no data file*settled.dat*"

test plots-model-corner {model delays need every corner} -body {
    set run [fake_run model_tt {{model tt}} {}]
    set handle [open [file join $run spec model tt command.log] w]
    foreach code {0 4 7} {
        puts $handle "delay_code${code}_ps = 60\ncell_delay_code${code}_ps = 61"
    }
    close $handle
    ::plots::model_delays $run
} -returnCodes error -match glob -result "*has no model run at slow_cold*"

test plots-no-picture {a missing data file leaves no picture behind} -body {
    set run [fake_run empty_codes {{codes tt}} {sibtau_core.spice sibtau_input.schematic.spice}]
    set out [makeDirectory pictures]
    list [catch {::plots::delay_gain $run $out} message] [string match "*no data file*code0.dat*" $message] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

puts "plots.test: captions"
test plots-origin {the caption says which blocks were extracted} -body {
    set run [fake_run origin {{codes tt}} {sibtau_core.spice sibtau_input.schematic.spice sibtau_bias.schematic.spice}]
    ::plots::run_origin $run tt
} -match glob -result "tools/plots.tcl, signoff sim into *origin, tt, core extracted, other blocks schematic"

test plots-origin-schematic {a run on schematics says so} -body {
    set run [fake_run origin_schematic {{codes tt}} {sibtau_core.schematic.spice sibtau_input.schematic.spice}]
    set handle [open [file join $run report.json] w]
    puts $handle {{"name": "sibtau", "verdict": "OPEN"}}
    close $handle
    ::plots::run_origin $run tt
} -result "tools/plots.tcl, signoff run signoff/sibtau.toml, tt, every block schematic"

test plots-origin-unknown {a run without netlists fails} -body {
    set run [makeDirectory no_netlists]
    ::plots::run_origin $run tt
} -returnCodes error -match glob -result "*no netlists folder*"

cleanupTests
file delete -force $scratch
