# Tests of the datasheet rows

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools datasheet.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Keep made files out of the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    set handle [open [case $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Judge the hand-written run
proc judged {{report datasheet_cell.json} {values datasheet_cell.csv} {config datasheet_cell.toml}} {
    set rows {}
    foreach row [::datasheet::rows [case $report] [case $values] [case $config]] {
        lappend rows [list [dict get $row name] [dict get $row limit] [dict get $row worst] \
                          [dict get $row corner] [dict get $row source] [dict get $row status]]
    }
    return $rows
}

proc row_of {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Build a run folder from a report's text and the hand-written values
proc run_folder {name report_text} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec]
    file copy -force [case datasheet_cell.csv] [file join $folder spec values.csv]
    set handle [open [file join $folder report.json] w]
    puts -nonewline $handle $report_text
    close $handle
    return [file join $folder report.json]
}

puts "datasheet.test: rows of a hand-written run"
test datasheet-table {the hand-written run gives its known table} -body {
    join [judged] "\n"
} -result [join {
    {gain_floor {at least -6 dB} {-5.20 dB} slow_hot {extracted cell_core, schematic blocks} met}
    {delay_longest {at most 95 ps} {86.2 ps} slow_cold {extracted cell_core, schematic blocks} met}
    {function {50 to 95 ps} {51.9 ps} fast_hot {extracted cell_core, schematic blocks} met}
    {flatness {at most 15 %} {48.0 %} slow_cold {extracted cell_core, schematic blocks} {out of reach}}
    {range {at least 1.4} 1.13 slow_hot {extracted cell_core, schematic blocks} missed}
    {model_agreement {at most 10 %} {2.50 %} tt {model against cell} met}
    {setup {at least 0 ns} {} {} flow {not run, pending}}
    {noise {at most 4 nV/rtHz} {15.5 nV/rtHz} slow_hot {extracted cell_core, schematic blocks} {stretch, missed}}
} "\n"]

puts "datasheet.test: worst values and digits"
test datasheet-worst-last {a min row finds its worst value in the last corner} -body {
    ::datasheet::worst {{tt -4.1} {slow_cold -3.1} {fast_hot -4.9} {slow_hot -5.2}} -6 {}
} -result {slow_hot -5.2}

test datasheet-worst-first {a max row finds its worst value in the first corner} -body {
    ::datasheet::worst {{slow_cold 86.244} {tt 65.8} {fast_hot 57.081} {slow_hot 85.9}} {} 95
} -result {slow_cold 86.244}

test datasheet-min-max {the same values give the smallest for a min row and the largest for a max row} -body {
    set values {{tt 3} {slow_cold 1} {fast_hot 7} {slow_hot 5}}
    list [::datasheet::worst $values 0 {}] [::datasheet::worst $values {} 10]
} -result {{slow_cold 1} {fast_hot 7}}

test datasheet-window {a row with both bounds takes the value nearest either bound} -body {
    list [::datasheet::worst {{tt 66} {slow_cold 88} {fast_hot 52}} 50 95] \
        [::datasheet::worst {{tt 66} {slow_cold 94} {fast_hot 52}} 50 95]
} -result {{fast_hot 52} {slow_cold 94}}

test datasheet-outside {a value past its limit is worse than any inside} -body {
    ::datasheet::worst {{tt 14} {slow_cold 48} {fast_hot 27}} {} 15
} -result {slow_cold 48}

test datasheet-digits {figures have three significant digits and no exponent} -body {
    lmap value {47.9506 0.678738 -16.6652 2046.219 0.13758851 0 9.996 1.13146} {::datasheet::significant $value}
} -result {48.0 0.679 -16.7 2050 0.138 0 10.0 1.13}

puts "datasheet.test: reports, values and configurations that must fail"
test datasheet-report-disagrees {a table whose worst value is not the report's fails} -body {
    set text [string map {"\"spec.delay_longest\": 86.244" "\"spec.delay_longest\": 57.081"} [case_text datasheet_cell.json]]
    ::datasheet::rows [run_folder disagree $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*delay_longest: the worst value in the table is 86.244 at slow_cold, the report says 57.081*"

test datasheet-missing-report {a missing report fails} -body {
    ::datasheet::rows [case datasheet_absent.json] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*no report *datasheet_absent.json*"

test datasheet-garbled-report {a report cut short fails} -body {
    set text [case_text datasheet_cell.json]
    set cut [string range $text 0 [expr {[string length $text] / 2}]]
    ::datasheet::rows [run_folder garbled $cut] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*is not JSON*"

test datasheet-no-spec {a report without its spec check fails} -body {
    set text {{"name": "datasheet_cell", "verdict": "PARTIAL", "figures": {}, "checks": {"lock": {"status": "pass", "items": []}}}}
    ::datasheet::rows [run_folder no_spec $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*has no spec check*"

test datasheet-no-figures {a report without its figures fails} -body {
    set text {{"name": "datasheet_cell", "verdict": "FAIL", "checks": {"spec": {"status": "fail", "items": []}}}}
    ::datasheet::rows [run_folder no_figures $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*has no 'figures' section*"

test datasheet-row-not-in-report {a row of the limits that the report does not judge fails} -body {
    set text [string map {{"name": "range",} {"name": "renamed",}} [case_text datasheet_cell.json]]
    ::datasheet::rows [run_folder unjudged $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*row range has no item in the report*"

test datasheet-row-no-figure {a row with no figure that is not pending fails} -body {
    set text [string map {"\"spec.range\": 1.13146," ""} [case_text datasheet_cell.json]]
    ::datasheet::rows [run_folder no_figure $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*row range has no figure in the report*"

test datasheet-stretch-no-figure {a stretch row with no figure fails} -body {
    set text [string map {",\n  \"spec.noise\": 15.484301889" ""} [case_text datasheet_cell.json]]
    ::datasheet::rows [run_folder stretch_no_figure $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*row noise has no figure in the report*"

test datasheet-error-row {a row whose runs gave an error fails} -body {
    set text [string map {{"name": "model_agreement", "status": "pass"} {"name": "model_agreement", "status": "error"}} \
                  [case_text datasheet_cell.json]]
    ::datasheet::rows [run_folder error_row $text] [case datasheet_cell.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*row model_agreement has status 'error'*"

test datasheet-missing-values {a run without its table of values fails} -body {
    ::datasheet::rows [case datasheet_cell.json] [case datasheet_absent.csv] [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*no table of values*"

test datasheet-garbled-values {a value that is no number fails} -body {
    set values [makeFile "row,where,value,unit,netlist\ngain_floor,tt,lots,dB,schematic" garbled_values.csv]
    ::datasheet::rows [case datasheet_cell.json] $values [case datasheet_cell.toml]
} -returnCodes error -match glob -result "*'lots' is not a number*"

test datasheet-garbled-config {a line of the configuration that cannot be read fails} -body {
    set config [makeFile "\[\[spec\]\]\nname = \"gain_floor\"\nfigure = ac.gain_min_db\n" garbled.toml]
    ::datasheet::rows [case datasheet_cell.json] [case datasheet_cell.csv] $config
} -returnCodes error -match glob -result "*cannot read the value 'ac.gain_min_db'*"

puts "datasheet.test: the script's own file"
test datasheet-main {the script writes the table under its comment line} -body {
    set report [run_folder main [case_text datasheet_cell.json]]
    set output [makeFile {} rows.rst]
    ::datasheet::main [list -configs [file join [file dirname [file normalize [info script]]] cases] \
                           $report $report $output]
    set handle [open $output r]
    set lines [split [read $handle] "\n"]
    close $handle
    list [string match ".. Generated by tools/datasheet.tcl from *report.json and *report.json. Do not edit by hand." \
              [lindex $lines 0]] [llength [lsearch -all -regexp $lines {^gain_floor\s}]] \
        [regexp {^=+(  =+){6}$} [lindex $lines 2]]
} -result {1 2 1} -match glob -output "*wrote*16 rows*"

test datasheet-main-missing {the script fails on a missing report and leaves no table} -body {
    set output [file join [temporaryDirectory] missing_rows.rst]
    file delete -force $output
    list [catch {::datasheet::main [list [case datasheet_absent.json] [case datasheet_absent.json] $output]} message] \
        [string match "*no report*" $message] [file exists $output]
} -result {1 1 0}

cleanupTests
file delete -force $scratch
