# Sibtau test runner

package require tcltest

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}

# Run each test file in its own interpreter
foreach path [lsort [glob -directory $folder *.test]] {
    puts "tests: [file tail $path]"
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        puts "tests: [file tail $path] stopped with an error"
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $path] printed no summary, counted as failed"
        incr failed
        lappend failures [file tail $path]
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$fail > 0} {
        lappend failures [file tail $path]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
