# Tests of the logic bench's summary

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc bench_output {name} {
    global cases
    set handle [open [file join $cases $name.log] r]
    set output [read $handle]
    close $handle
    return $output
}

test logic-pass {a clean bench reads 0 failures} -body {
    ::logic::count [bench_output logic_bench_pass] failures
} -result 0

test logic-failures {a bench with ready one cycle early reads 34} -body {
    ::logic::count [bench_output logic_bench_failures] failures
} -result 34

test logic-bench-sum {the bench's two runs add, model run first} -body {
    ::logic::total [list [bench_output logic_bench_tone_early] [bench_output logic_bench_failures]] failures
} -result 35

test logic-bench-sum-swapped {the bench's two runs add, logic run first} -body {
    ::logic::total [list [bench_output logic_bench_failures] [bench_output logic_bench_tone_early]] failures
} -result 35

test logic-reset-sum {the reset runs' unknowns add, asleep run first} -body {
    ::logic::total [list [bench_output logic_reset_asleep_unknowns] [bench_output logic_reset_awake_unknowns]] \
        reset_unknowns
} -result 42

test logic-reset-sum-swapped {the reset runs' unknowns add, awake run first} -body {
    ::logic::total [list [bench_output logic_reset_awake_unknowns] [bench_output logic_reset_asleep_unknowns]] \
        reset_unknowns
} -result 42

test logic-reset-one-clean {a clean run does not hide the other's unknowns, in both orders} -body {
    list [::logic::total [list [bench_output logic_reset_clean] [bench_output logic_reset_awake_unknowns]] reset_unknowns] \
        [::logic::total [list [bench_output logic_reset_awake_unknowns] [bench_output logic_reset_clean]] reset_unknowns]
} -result {39 39}

test logic-missing {a run stopped before its summary fails} -body {
    ::logic::count [bench_output logic_bench_stopped] failures
} -returnCodes error -match glob -result "*no 'failures = N' line*"

test logic-missing-reset {a reset test without its summary fails the total} -body {
    ::logic::total [list [bench_output logic_reset_clean] [bench_output logic_bench_pass]] reset_unknowns
} -returnCodes error -match glob -result "*no 'reset_unknowns = N' line*"

test logic-garbled {a negative count fails} -body {
    ::logic::count [bench_output logic_bench_garbled] failures
} -returnCodes error -match glob -result "*cannot read 'failures = -1'*"

test logic-twice {two summaries in one run fail} -body {
    ::logic::count [bench_output logic_bench_twice] failures
} -returnCodes error -match glob -result "*2 'failures' lines*"

test logic-run-error {a run that exits non-zero fails although it printed a summary} -body {
    set script [makeFile {puts "failures = 0"; exit 1} exit_error.tcl]
    set log [makeFile {} exit_error.log]
    ::logic::run "running a bench that stops" $log [info nameofexecutable] $script
} -returnCodes error -match glob -result "*running a bench that stops failed*"

test logic-no-run {a total over no run fails} -body {
    ::logic::total {} reset_unknowns
} -returnCodes error -match glob -result "*no run*"

cleanupTests
