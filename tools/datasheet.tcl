#!/usr/bin/env tclsh
# Sibtau datasheet rows

package require json
package require csv

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::datasheet::read_text {path what} {
    if {![file readable $path]} {
        error "datasheet: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Parse one TOML value
#
# Strings, numbers, booleans and arrays of them are read; an inline table is kept as its text,
# because no row key that the table needs is one.
proc ::datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'$} $text -> body]} {
        return $body
    }
    if {$text eq "true" || $text eq "false"} {
        return $text
    }
    if {[string is double -strict [string map {_ {}} $text]]} {
        return [string map {_ {}} $text]
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        set body [string trim $body]
        while {$body ne ""} {
            if {[regexp {^("(?:[^"\\]|\\.)*"|'[^']*'|[^,]+)\s*(?:,\s*|$)(.*)$} $body -> item body]} {
                lappend items [toml_value $item $where]
                set body [string trim $body]
            } else {
                error "datasheet: cannot read the array at $where"
            }
        }
        return $items
    }
    error "datasheet: cannot read the value '$text' at $where"
}

# Strip a comment that lies outside strings
proc ::datasheet::toml_strip {line} {
    set quote ""
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quote ne ""} {
            if {$character eq "\\" && $quote eq "\""} {
                incr i
            } elseif {$character eq $quote} {
                set quote ""
            }
        } elseif {$character eq "\"" || $character eq "'"} {
            set quote $character
        } elseif {$character eq "#"} {
            return [string trimright [string range $line 0 [expr {$i - 1}]]]
        }
    }
    return $line
}

# Read a configuration and the files it includes
#
# Returns a dict with specs (a list of row dicts in file order), library and cells.
proc ::datasheet::read_config {path {base {}}} {
    if {$base eq {}} {
        set base $::datasheet::root
    }
    set text [read_text $path configuration]
    set config [dict create specs {} library {} cells {} includes {}]
    set section top
    set current {}
    set pending_line ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [toml_strip $line]]
        if {$pending_line ne ""} {
            set line "$pending_line $line"
            set pending_line ""
        }
        if {$line eq ""} {
            continue
        }

        # start a table
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name]} {
            set config [close_table $config $section $current]
            set section $name
            set current {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            set config [close_table $config $section $current]
            set section $name
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "datasheet: cannot read line $number of $path: $line"
        }

        # join an array that runs over several lines
        if {[string index $value 0] eq "\[" && [string index $value end] ne "\]"} {
            set pending_line $line
            continue
        }
        dict set current $key [toml_value $value "$path line $number"]
    }
    if {$pending_line ne ""} {
        error "datasheet: $path ends inside an array"
    }
    set config [close_table $config $section $current]

    # add the rows of included files first, as signoff reads them
    set merged [dict create specs {} library [dict get $config library] cells [dict get $config cells]]
    foreach include [dict get $config includes] {
        set included [read_config [file join $base $include] $base]
        dict set merged specs [concat [dict get $merged specs] [dict get $included specs]]
        if {[dict size [dict get $merged library]] == 0} {
            dict set merged library [dict get $included library]
        }
        dict set merged cells [concat [dict get $merged cells] [dict get $included cells]]
    }
    dict set merged specs [concat [dict get $merged specs] [dict get $config specs]]
    return $merged
}

proc ::datasheet::close_table {config section current} {
    switch -- $section {
        top {
            if {[dict exists $current include]} {
                dict set config includes [dict get $current include]
            }
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $current $key]} {
                    error "datasheet: a \[\[spec\]\] row has no $key"
                }
            }
            dict lappend config specs $current
        }
        library {
            dict set config library $current
        }
        cell {
            dict lappend config cells $current
        }
    }
    return $config
}

# Blocks simulated from their layout and from their schematic
proc ::datasheet::netlists {config} {
    set library [dict get $config library]
    if {![dict exists $library cells]} {
        error "datasheet: the configuration's \[library\] lists no cells"
    }
    set drawn {}
    set plain {}
    foreach cell [dict get $library cells] {
        set layout [expr {[dict exists $library layout] ? [dict get $library layout] : ""}]
        foreach entry [dict get $config cells] {
            if {[dict exists $entry name] && [dict get $entry name] eq $cell && [dict exists $entry layout]} {
                set layout [dict get $entry layout]
            }
        }
        if {$layout ne ""} {
            lappend drawn $cell
        } else {
            lappend plain $cell
        }
    }
    return [list $drawn $plain]
}

# Describe where a row's figure comes from
proc ::datasheet::origin {row config} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        model {return "model against cell"}
        flow {return "flow"}
        logic {return "RTL"}
    }
    lassign [netlists $config] drawn plain
    set names {}
    foreach cell $drawn {
        lappend names [regsub {^sibtau_} $cell {}]
    }
    if {[llength $drawn] == 0} {
        return "schematic"
    }
    if {[llength $plain] == 0} {
        return "extracted"
    }
    return "extracted [join $names { and }], schematic blocks"
}

# Read a run's report and its table of values
proc ::datasheet::read_report {path} {
    set text [read_text $path report]
    if {[catch {::json::json2dict $text} report]} {
        error "datasheet: $path is not JSON: $report"
    }
    foreach key {name verdict figures checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "datasheet: $path has no '$key' section"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "datasheet: $path has no spec check, so its rows were not judged"
    }
    return $report
}

proc ::datasheet::read_values {path} {
    set text [string trim [read_text $path "table of values"]]
    set lines [split $text "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "datasheet: $path line $number: '$value' is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# Pick the value nearest to failing its limit, or furthest past it
#
# The margin is the distance to the nearer bound, negative outside. The first of equal margins wins.
proc ::datasheet::worst {values low high} {
    if {[llength $values] == 0} {
        error "datasheet: no value to judge"
    }
    if {$low eq {} && $high eq {}} {
        error "datasheet: a row with neither min nor max has no worst value"
    }
    set chosen {}
    foreach pair $values {
        lassign $pair where value
        set margin {}
        if {$low ne {}} {
            set margin [expr {$value - $low}]
        }
        if {$high ne {}} {
            set above [expr {$high - $value}]
            set margin [expr {$margin eq {} ? $above : min($margin, $above)}]
        }
        if {$chosen eq {} || $margin < [lindex $chosen 2]} {
            set chosen [list $where $value $margin]
        }
    }
    return [lrange $chosen 0 1]
}

# Round to three significant digits, without an exponent
proc ::datasheet::significant {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set scale [expr {pow(10, $exponent - 2)}]
    set rounded [expr {round($value / $scale) * $scale}]
    set exponent [expr {int(floor(log10(abs($rounded))))}]
    set decimals [expr {max(0, 2 - $exponent)}]
    return [format "%.${decimals}f" $rounded]
}

# Print a limit as short as it was written
proc ::datasheet::bound {value} {
    set text [significant $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc ::datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [bound [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [bound [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    }
    if {$low ne ""} {
        return "at least $low$unit"
    }
    if {$high ne ""} {
        return "at most $high$unit"
    }
    error "datasheet: row [dict get $row name] has neither min nor max"
}

# Judge one row against its report
#
# Returns a dict with name, about, limit, worst, corner, source and status.
proc ::datasheet::judge {row report values config} {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row figure]}]
    set line [dict create name $name about $about limit [limit_text $row] worst "" corner "" \
                  source [origin $row $config] status ""]

    # find the report's item, which a stretch row does not have
    set item {}
    foreach candidate [dict get $report checks spec items] {
        if {[dict get $candidate name] eq $name} {
            set item $candidate
        }
    }
    if {$item eq {} && !$stretch} {
        error "datasheet: row $name has no item in the report's spec check"
    }
    set pending [expr {$item ne {} && [dict exists $item pending]}]
    set figure "spec.$name"

    # a row that could not be measured is shown only when it is pending
    if {![dict exists $report figures $figure] || ![dict exists $values $name]} {
        if {$pending} {
            dict set line status "not run, pending"
            return $line
        }
        set said [expr {$item ne {} ? ": [dict get $item text]" : ""}]
        error "datasheet: row $name has no figure in the report$said"
    }

    # take the worst value and check it against the report's own
    lassign [worst [dict get $values $name] $low $high] corner value
    set reported [dict get $report figures $figure]
    if {abs($value - $reported) > 1e-4 * max(abs($value), abs($reported)) + 1e-12} {
        error "datasheet: row $name: the worst value in the table is $value at $corner, the report says $reported"
    }
    dict set line worst "[significant $value]$unit"
    dict set line corner $corner

    # Name the flow's own corners and the logic's lack of one, since signoff files both under tt
    switch -- [lindex [split [dict get $row figure] .] 0] {
        flow {dict set line corner "slow and fast"}
        logic {dict set line corner "none"}
    }

    set inside [expr {($low eq {} || $value >= $low) && ($high eq {} || $value <= $high)}]
    if {$stretch} {
        dict set line status [expr {$inside ? "stretch, met" : "stretch, missed"}]
        return $line
    }
    set status [dict get $item status]
    if {$status eq "pass" && $inside} {
        dict set line status met
    } elseif {$status eq "pass"} {
        error "datasheet: row $name passed with $value outside its limit"
    } elseif {$status eq "fail" && [dict exists $row out_of_reach]} {
        dict set line status "out of reach"
    } elseif {$status eq "fail" && $pending} {
        dict set line status "missed, pending"
    } elseif {$status eq "fail"} {
        dict set line status missed
    } else {
        error "datasheet: row $name has status '$status': [dict get $item text]"
    }
    return $line
}

# Judge every row of one run
proc ::datasheet::rows {report_path values_path config_path {base {}}} {
    set report [read_report $report_path]
    set values [read_values $values_path]
    set config [read_config $config_path $base]
    if {[llength [dict get $config specs]] == 0} {
        error "datasheet: $config_path holds no \[\[spec\]\] row"
    }
    set lines {}
    foreach row [dict get $config specs] {
        lappend lines [judge $row $report $values $config]
    }
    return $lines
}

# Lay out an reStructuredText simple table
proc ::datasheet::table {lines} {
    set headings {Row Measures Limit Worst Corner Source Status}
    set keys {name about limit worst corner source status}
    set widths {}
    foreach heading $headings key $keys {
        set width [string length $heading]
        foreach line $lines {
            set width [expr {max($width, [string length [dict get $line $key]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text [list $rule [format_row $headings $widths] $rule]
    foreach line $lines {
        lappend text [format_row [lmap key $keys {dict get $line $key}] $widths]
    }
    lappend text $rule
    return [join $text "\n"]
}

proc ::datasheet::format_row {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-${width}s" $cell]
    }
    return [string trimright [join $parts "  "]]
}

proc ::datasheet::main {arguments} {
    variable root
    set configs [file join $root signoff]
    if {[lindex $arguments 0] eq "-configs"} {
        set configs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 3} {
        error "usage: datasheet.tcl \[-configs FOLDER\] \[CELL_REPORT \[CORE_REPORT \[OUTPUT\]\]\]"
    }
    set reports [list [file join $root build signoff sibtau report.json] \
                     [file join $root build signoff sibtau_core report.json]]
    set output [file join $root doc datasheet_rows.rst]
    foreach index {0 1} {
        if {[llength $arguments] > $index} {
            lset reports $index [lindex $arguments $index]
        }
    }
    if {[llength $arguments] > 2} {
        set output [lindex $arguments 2]
    }

    # judge each run by its own configuration
    set lines {}
    set named {}
    foreach report $reports {
        set name [dict get [read_report $report] name]
        set config [file join $configs $name.toml]
        set values [file join [file dirname $report] spec values.csv]
        puts "datasheet: $name from $report"
        set judged [rows $report $values $config [file dirname $configs]]
        puts "datasheet: [llength $judged] rows of $name"
        lappend lines {*}$judged
        set shown $report
        if {[string first "$root/" [file normalize $report]] == 0} {
            set shown [string range [file normalize $report] [string length "$root/"] end]
        }
        lappend named $shown
    }

    # write beside the output first, so a failure leaves the old table whole
    set partial "$output.partial"
    set handle [open $partial w]
    puts $handle ".. Generated by tools/datasheet.tcl from [join $named { and }]. Do not edit by hand."
    puts $handle ""
    puts $handle [table $lines]
    close $handle
    file rename -force $partial $output
    puts "datasheet: wrote $output with [llength $lines] rows"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
