# Tests of the flow bench's readers and netlist conversion

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_text {name} {
    global cases
    return [::flow::read_text [file join $cases $name] "test case"]
}

proc corner_of {name} {
    return [::flow::corner_slacks [case_text $name]]
}

proc slacks {args} {
    set result {}
    foreach {corner name} $args {
        dict set result $corner [corner_of $name]
    }
    return $result
}

proc small_pins {} {
    return {clk {n clk} rst_n {n rst_n} d0 {b d 0} d1 {b d 1} q {n q} y {n y} z {n z}}
}

proc small_netlist {{cells ""} {pins ""}} {
    if {$cells eq ""} {
        set cells [::flow::spice_cells [case_text flow_cells.spice]]
    }
    if {$pins eq ""} {
        set pins [small_pins]
    }
    set design [::flow::parse_verilog [case_text flow_gates.v]]
    return [::flow::spice_netlist $design $cells $pins small_gates "Small test netlist"]
}

# Timing reports
test flow-slack-slow {the slow corner's report reads its setup and hold slacks} -body {
    set corner [corner_of flow_timing_slow.log]
    format "%.4f %.4f" [dict get $corner setup] [dict get $corner hold]
} -result {6.2520 0.3546}

test flow-slack-fast {the fast corner's report reads its setup and hold slacks} -body {
    set corner [corner_of flow_timing_fast.log]
    format "%.4f %.4f" [dict get $corner setup] [dict get $corner hold]
} -result {7.1504 0.1158}

test flow-slack-sides {setup is read from the max line and hold from the min line} -body {
    set report [case_text flow_timing_slow.log]
    list [expr {[::flow::slack $report max] == [dict get [::flow::corner_slacks $report] setup]}] \
        [expr {[::flow::slack $report min] == [dict get [::flow::corner_slacks $report] hold]}] \
        [expr {[::flow::slack $report max] != [::flow::slack $report min]}]
} -result {1 1 1}

test flow-slack-negative {a failing setup slack reads negative} -body {
    format "%.4f" [dict get [corner_of flow_timing_fast_negative.log] setup]
} -result {-0.0420}

# Worst of the corners
test flow-worst-slow-setup {setup is worst at slow, slow corner first} -body {
    format "%.4f" [::flow::worst [slacks slow flow_timing_slow.log fast flow_timing_fast.log] setup]
} -result {6.2520}

test flow-worst-slow-setup-swapped {setup is worst at slow, fast corner first} -body {
    format "%.4f" [::flow::worst [slacks fast flow_timing_fast.log slow flow_timing_slow.log] setup]
} -result {6.2520}

test flow-worst-fast-hold {hold is worst at fast, slow corner first} -body {
    format "%.4f" [::flow::worst [slacks slow flow_timing_slow.log fast flow_timing_fast.log] hold]
} -result {0.1158}

test flow-worst-fast-hold-swapped {hold is worst at fast, fast corner first} -body {
    format "%.4f" [::flow::worst [slacks fast flow_timing_fast.log slow flow_timing_slow.log] hold]
} -result {0.1158}

test flow-worst-fast-setup {a negative setup slack at fast wins in both orders} -body {
    list [format "%.4f" [::flow::worst [slacks slow flow_timing_slow.log fast flow_timing_fast_negative.log] setup]] \
        [format "%.4f" [::flow::worst [slacks fast flow_timing_fast_negative.log slow flow_timing_slow.log] setup]]
} -result {-0.0420 -0.0420}

test flow-worst-kinds {the worst setup and hold come from different corners without mixing} -body {
    set both [slacks slow flow_timing_slow.log fast flow_timing_fast.log]
    format "%.4f %.4f" [::flow::worst $both setup] [::flow::worst $both hold]
} -result {6.2520 0.1158}

test flow-worst-none {a worst slack over no corner fails} -body {
    ::flow::worst {} setup
} -returnCodes error -match glob -result "*no corner*"

# Reports that can't be read
test flow-report-missing {a missing report fails} -body {
    case_text flow_timing_absent.log
} -returnCodes error -match glob -result "*flow_timing_absent.log is missing*"

test flow-report-stopped {a session stopped before its summary fails} -body {
    corner_of flow_timing_stopped.log
} -returnCodes error -match glob -result "*no 'worst slack max' line*"

test flow-report-no-hold {a summary without its hold line fails} -body {
    corner_of flow_timing_no_hold.log
} -returnCodes error -match glob -result "*no 'worst slack min' line*"

test flow-report-garbled {an unconstrained INF slack fails} -body {
    corner_of flow_timing_garbled.log
} -returnCodes error -match glob -result "*cannot read 'worst slack max INF'*"

test flow-report-twice {two summaries in one report fail} -body {
    ::flow::corner_slacks "[case_text flow_timing_slow.log][case_text flow_timing_fast.log]"
} -returnCodes error -match glob -result "*2 'worst slack max' lines*"

# Route violations
test flow-route-clean {a clean route reads 0 violations} -body {
    ::flow::route_violations [case_text flow_route.log] [case_text flow_route_clean.rpt]
} -result 0

test flow-route-violations {a route ending with two violations reads 2} -body {
    ::flow::route_violations [case_text flow_route_violations.log] [case_text flow_route_violations.rpt]
} -result 2

test flow-route-disagree {a log and a DRC report that disagree fail} -body {
    ::flow::route_violations [case_text flow_route_violations.log] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result "*counts 2 violations and its DRC report lists 0*"

test flow-route-garbled {a count cut short fails} -body {
    ::flow::route_violations [case_text flow_route_garbled.log] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result "*cannot read '*Number of violations ='*"

test flow-route-stopped {a route log that stops before the end fails} -body {
    ::flow::route_violations [case_text flow_route_stopped.log] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result "*stops before detailed routing completed*"

test flow-route-no-count {a log with no count fails} -body {
    ::flow::route_violations [case_text flow_timing_slow.log] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result "*no violation count*"

# SPICE library
test flow-cells-pins {subcircuit pins keep the library's order} -body {
    set cells [::flow::spice_cells [case_text flow_cells.spice]]
    list [dict get $cells sg13g2_nand2_1 pins] [dict get $cells sg13g2_dfrbpq_1 pins]
} -result {{Y A B VDD VSS} {Q CLK D RESET_B VDD VSS}}

test flow-cells-devices {a filler has no devices and a tie cell has some} -body {
    set cells [::flow::spice_cells [case_text flow_cells.spice]]
    list [dict get $cells sg13g2_fill_2 devices] [expr {[dict get $cells sg13g2_tielo devices] > 0}]
} -result {0 1}

test flow-cells-unended {a subcircuit without .ends fails} -body {
    ::flow::spice_cells ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
} -returnCodes error -match glob -result "*sg13g2_inv_1 has no .ends*"

# Netlist conversion
test flow-netlist-known {a small netlist converts to the known subcircuit} -body {
    string equal [dict get [small_netlist] text] [case_text flow_gates.inc]
} -result 1

test flow-netlist-counts {the filler is left out and the tie cell kept} -body {
    set netlist [small_netlist]
    list [dict get $netlist cells] [dict get $netlist dropped] \
        [regexp -line {^xtie low vdd vss sg13g2_tielo$} [dict get $netlist text]] \
        [regexp {fill} [dict get $netlist text]]
} -result {4 1 1 0}

test flow-netlist-constants {a pin tied to 1'b1 lands on vdd and a port assigned 1'b0 on vss} -body {
    set text [dict get [small_netlist] text]
    list [regexp -line {^x_5_ _1_ d1 vdd vdd vss sg13g2_nand2_1$} $text] \
        [regexp -line {^vjoin_z z vss 0$} $text]
} -result {1 1}

test flow-netlist-pin-order {pins follow each subcircuit, not the Verilog} -body {
    set text [dict get [small_netlist] text]
    list [regexp -line {^xstage_0___dff_pn0_ q clk _1_ rst_n vdd vss sg13g2_dfrbpq_1$} $text] \
        [regexp -line {^x_6_ _2_ d0 low vdd vss sg13g2_nand2_1$} $text]
} -result {1 1}

test flow-netlist-header {the file starts with its title and the generated note} -body {
    lrange [split [dict get [small_netlist] text] "\n"] 0 1
} -result {{* Small test netlist} {* Generated by tools/flow.tcl from the flow's final netlist; do not edit by hand.}}

test flow-netlist-unknown-cell {a cell missing from the SPICE library fails} -body {
    small_netlist [dict remove [::flow::spice_cells [case_text flow_cells.spice]] sg13g2_tielo]
} -returnCodes error -match glob -result "*sg13g2_tielo of instance tie is not in the SPICE library*"

test flow-netlist-unmapped-port {a port without a pin fails} -body {
    small_netlist "" [lrange [small_pins] 0 end-2]
} -returnCodes error -match glob -result "*port z has no pin*"

test flow-netlist-truncated {a netlist cut short fails} -body {
    set text [case_text flow_gates.v]
    ::flow::parse_verilog [string range $text 0 [string first "sg13g2_tielo" $text]]
} -returnCodes error -match glob -result "*flow: the netlist*"

test flow-netlist-positional {pins connected by position fail} -body {
    ::flow::parse_verilog "module top (a, y);\n input a;\n output y;\n sg13g2_inv_1 u1 (y, a);\nendmodule\n"
} -returnCodes error -match glob -result "*connects its pins by position*"

# Freshness of the database
test flow-stale-fresh {a product newer than its sources is fresh} -body {
    set source [makeFile {} flow_source.txt]
    set product [makeFile {} flow_product.txt]
    file mtime $source 1000000000
    file mtime $product 1000000100
    ::flow::stale [list $product] [list $source]
} -result {}

test flow-stale-newer {a source newer than the product makes it stale} -body {
    set source [makeFile {} flow_source.txt]
    set product [makeFile {} flow_product.txt]
    file mtime $source 1000000200
    file mtime $product 1000000100
    llength [::flow::stale [list $product] [list $source]]
} -result 1

test flow-stale-missing {a missing product makes it stale} -body {
    set source [makeFile {} flow_source.txt]
    ::flow::stale [list [file join [temporaryDirectory] flow_absent.odb]] [list $source]
} -match glob -result "*flow_absent.odb is missing*"

# Tools
test flow-run-error {a tool that exits non-zero fails although it printed figures} -body {
    set script [makeFile {puts "worst slack max 1.0"; exit 1} flow_exit.tcl]
    set log [makeFile {} flow_exit.log]
    ::flow::run "running a session that stops" $log {} [info nameofexecutable] $script
} -returnCodes error -match glob -result "*running a session that stops failed*"

cleanupTests
