# Tests of the whole-chain run

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools typical.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc bench_output {name} {
    global cases
    set handle [open [file join $cases $name.log] r]
    set output [read $handle]
    close $handle
    return $output
}

proc bench_result {bench status name} {
    ::typical::result $bench $status [bench_output $name] 1.0 build/typical/tt/$bench.log
}

# Rows and lists

test typical-rows {two met rows and one missed row land in their lists} -body {
    set tally [::typical::tally [list [bench_result codes 1 typical_codes_missed]]]
    list [dict get $tally met] [dict get $tally missed] [dict get $tally broken]
} -result {{{delay_monotonic (codes)} {delay_longest (codes)}} {{delay_range (codes)}} {}}

test typical-rows-two-benches {rows of two benches keep their bench names} -body {
    set tally [::typical::tally [list [bench_result servo 0 typical_servo_met] [bench_result codes 1 typical_codes_missed]]]
    list [dict get $tally met] [dict get $tally missed]
} -result {{{servo_stability (servo)} {delay_monotonic (codes)} {delay_longest (codes)}} {{delay_range (codes)}}}

test typical-figures {the figure line is kept apart from the rows} -body {
    dict get [::typical::parse codes [bench_output typical_codes_missed]] figures
} -match glob -result {{codes tt: delay_code0_ps=61.178, *}}

test typical-not-measured {a row that was not measured counts as missed} -body {
    set result [bench_result codes 1 typical_codes_not_measured]
    set tally [::typical::tally [list $result]]
    list [dict get $result outcome] [llength [dict get $tally met]] [lindex [dict get $tally missed] 0]
} -result {missed 0 {delay_monotonic (codes, not measured)}}

# Exit status

test typical-exit-0 {exit 0 with every row met is met} -body {
    dict get [bench_result servo 0 typical_servo_met] outcome
} -result met

test typical-exit-1 {exit 1 with a missed row is missed} -body {
    dict get [bench_result codes 1 typical_codes_missed] outcome
} -result missed

test typical-exit-1-no-rows {exit 1 with no row printed could not run} -body {
    set result [::typical::result codes 1 "" 1.0 build/typical/tt/codes.log]
    list [dict get $result outcome] [dict get $result reason]
} -result {broken {exit 1 with no row printed}}

test typical-exit-1-all-met {exit 1 with every row met could not run} -body {
    set result [bench_result servo 1 typical_servo_met]
    list [dict get $result outcome] [dict get $result reason]
} -result {broken {exit 1 with no row missed}}

test typical-exit-2 {exit 2 could not run} -body {
    set result [bench_result bogus 2 typical_bogus]
    list [dict get $result outcome] [dict get $result reason]
} -result {broken {exit 2}}

test typical-exit-2-rows {exit 2 could not run, whatever rows it printed} -body {
    dict get [bench_result codes 2 typical_codes_missed] outcome
} -result broken

test typical-killed {a bench stopped by a signal could not run} -body {
    dict get [bench_result codes "killed by SIGTERM" typical_codes_missed] outcome
} -result broken

test typical-exit-0-missed {exit 0 with a missed row is still missed} -body {
    dict get [bench_result codes 0 typical_codes_missed] outcome
} -result missed

test typical-worst {the worst outcome is picked in both orders} -body {
    list [::typical::worst {met missed}] [::typical::worst {missed met}] \
        [::typical::worst {missed broken}] [::typical::worst {broken missed}] \
        [::typical::worst {met broken}] [::typical::worst {broken met}] [::typical::worst {met met}]
} -result {missed missed broken broken broken broken met}

test typical-code {only a bench that could not run fails the run, in both orders} -body {
    set met [bench_result servo 0 typical_servo_met]
    set missed [bench_result codes 1 typical_codes_missed]
    set broken [bench_result bogus 2 typical_bogus]
    set empty [::typical::result codes 1 "" 1.0 build/typical/tt/codes.log]
    list [::typical::code [list $met]] \
        [::typical::code [list $met $missed]] [::typical::code [list $missed $met]] \
        [::typical::code [list $missed $broken]] [::typical::code [list $broken $missed]] \
        [::typical::code [list $missed $empty]] [::typical::code [list $empty $missed]]
} -result {0 0 0 1 1 1 1}

test typical-unknown-outcome {an unknown outcome is an error} -body {
    ::typical::worst {met fine}
} -returnCodes error -match glob -result "*unknown outcome 'fine'*"

# Order of starting

test typical-order {wake and startup start first, the rest keep their order} -body {
    ::typical::order {ac codes step tran p1db wake pd startup noise servo}
} -result {wake startup ac codes step tran p1db pd noise servo}

test typical-order-swapped {wake starts ahead of startup whatever the order given} -body {
    ::typical::order {startup ac wake}
} -result {wake startup ac}

test typical-order-short {a chain without the long benches keeps its order} -body {
    ::typical::order {servo pd codes ac}
} -result {servo pd codes ac}

# Unread lines

test typical-garbled {a garbled row line is not counted as met} -body {
    set result [bench_result codes 0 typical_codes_garbled]
    set tally [::typical::tally [list $result]]
    list [dict get $result outcome] [dict get $tally met] [dict get $tally broken]
} -result {broken {{delay_monotonic (codes)}} {{codes (cannot read 'row delay_longest, met on the sche')}}}

test typical-garbled-code {a garbled row line fails the run} -body {
    ::typical::code [list [bench_result codes 0 typical_codes_garbled]]
} -result 1

# Cores

test typical-jobs-option {the option wins over JOBS} -body {
    set ::env(JOBS) 3
    ::typical::jobs 2
} -cleanup {
    unset ::env(JOBS)
} -result 2

test typical-jobs-environment {JOBS is read when no option is given} -body {
    set ::env(JOBS) 3
    ::typical::jobs ""
} -cleanup {
    unset ::env(JOBS)
} -result 3

test typical-jobs-wrong {a count of zero is an error} -body {
    ::typical::jobs 0
} -returnCodes error -match glob -result "*cannot run '0' benches at once*"

# Summary

test typical-summary {the summary lists met, missed and broken benches} -body {
    join [::typical::summary tt [list [bench_result codes 1 typical_codes_missed] [bench_result bogus 2 typical_bogus]]] \n
} -result {== summary at tt
met: 2
  delay_monotonic (codes)
  delay_longest (codes)
missed: 1
  delay_range (codes)
could not run: 1
  bogus (exit 2)}

test typical-block-broken {a bench that could not run shows why} -body {
    join [::typical::block tt [bench_result bogus 2 typical_bogus]] \n
} -match glob -result {== bogus at tt: exit 2 after 1.0 s, could not run
SIGNOFF ERROR: there is no bench bogus; *
log: build/typical/tt/bogus.log}

# Runs side by side, against a stand-in for signoff

set stand_in {
    set bench [lindex $argv 6]
    if {[lrange $argv 0 3] ne {sim -j 1 --out} || [file tail [lindex $argv 4]] ne $bench
        || [lrange $argv 5 end] ne [list signoff/sibtau.toml $bench --corner tt --samples 0]} {
        puts "wrong command line: $argv"
        exit 3
    }
    after 300
    switch -- $bench {
        good {puts "good tt: gain_db=1"; puts "row good_gain, met: 1 (at least 0) at tt"; exit 0}
        short {puts "short tt: gain_db=-1"; puts "row short_gain, missed: -1 (at least 0) at tt"; exit 1}
        quiet {exit 1}
        default {puts "SIGNOFF ERROR: there is no bench $bench"; exit 2}
    }
}

test typical-run {benches run side by side and each is judged} -setup {
    set folder [makeDirectory typical_run]
    set script [makeFile $stand_in stand_in.tcl $folder]
    set program [file join $folder signoff]
    set handle [open $program w]
    puts $handle "#!/bin/sh\nexec [info nameofexecutable] $script \"\$@\""
    close $handle
    file attributes $program -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $folder:$path
} -body {
    set results [::typical::run tt {good short quiet bogus} 2 [file join $folder tt]]
    set outcomes {}
    foreach result $results {
        lappend outcomes [dict get $result bench] [dict get $result outcome]
    }
    list $outcomes $::typical::most [::typical::code $results] [file exists [file join $folder tt good.log]]
} -cleanup {
    set ::env(PATH) $path
    removeDirectory typical_run
} -output {*} -match glob -result {{good met short missed quiet broken bogus broken} 2 1 1}

cleanupTests
