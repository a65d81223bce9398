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
    return {clock clock reset_n reset_n d0 d[0] d1 d[1] q q y y z z tap tap}
}

proc small_netlist {args} {
    set options [dict merge [dict create \
        cdl [case_text flow_small.cdl] \
        ports [case_text flow_small.ports] \
        cells [case_text flow_cells.spice] \
        pins [small_pins] \
        supplies {vdd VDD vss VSS}] $args]
    dict with options {
        return [::flow::gates_netlist [::flow::cdl_subckt $cdl] [::flow::port_nets $ports] \
            [::flow::spice_cells $cells] $pins $supplies small_gates "Small test netlist"]
    }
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

test flow-cells-devices {a filler has no devices, and a decap and a tie cell have some} -body {
    set cells [::flow::spice_cells [case_text flow_cells.spice]]
    list [dict get $cells sg13g2_fill_2 devices] [dict get $cells sg13g2_decap_4 devices] \
        [expr {[dict get $cells sg13g2_tielo devices] > 0}]
} -result {0 2 1}

test flow-cells-unended {a subcircuit without .ends fails} -body {
    ::flow::spice_cells ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
} -returnCodes error -match glob -result "*sg13g2_inv_1 has no .ends*"

# Port list
test flow-ports-known {the port list reads each port's net} -body {
    set nets [::flow::port_nets [case_text flow_small.ports]]
    list [dict size $nets] [dict get $nets q] [dict get $nets y] [dict get $nets z] [dict get $nets tap]
} -result {10 {stage\[0\]} {stage\[0\]} low VDD}

test flow-ports-garbled {a line with three words fails} -body {
    ::flow::port_nets "clock clock\nq stage q\n"
} -returnCodes error -match glob -result "*cannot read line 2 of the port list*"

test flow-ports-twice {a port listed twice fails} -body {
    ::flow::port_nets "q n1\nq n2\n"
} -returnCodes error -match glob -result "*names q twice*"

test flow-ports-empty {an empty port list fails} -body {
    ::flow::port_nets "\n"
} -returnCodes error -match glob -result "*port list is empty*"

# CDL netlist
test flow-cdl-known {the subcircuit reads its ports across a continuation and its instances} -body {
    set cdl [::flow::cdl_subckt [case_text flow_small.cdl]]
    list [dict get $cdl name] [llength [dict get $cdl ports]] [lrange [dict get $cdl ports] end-2 end] \
        [llength [dict get $cdl instances]] [lindex [dict get $cdl instances] 2]
} -result {small_gates_case 10 {tap VDD VSS} 6 {{stage_reg\[0\]$_DFF_PN0_} {y clock _1_ reset_n tap VSS} sg13g2_dfrbpq_1}}

test flow-cdl-missing {a missing CDL netlist fails} -body {
    case_text flow_absent.cdl
} -returnCodes error -match glob -result "*flow_absent.cdl is missing*"

test flow-cdl-unended {a netlist cut before .ENDS fails} -body {
    set text [case_text flow_small.cdl]
    ::flow::cdl_subckt [string range $text 0 [string first ".ENDS" $text]-1]
} -returnCodes error -match glob -result "*has no .ENDS*"

test flow-cdl-garbled {a line that is no instance fails} -body {
    set text [case_text flow_small.cdl]
    ::flow::cdl_subckt [string map {"Xtie z" "tie z"} $text]
} -returnCodes error -match glob -result "*cannot read the CDL line 'tie z*"

test flow-cdl-empty {a netlist without a subcircuit fails} -body {
    ::flow::cdl_subckt "* CDL Netlist generated by OpenROAD\n"
} -returnCodes error -match glob -result "*holds no subcircuit*"

test flow-cdl-two {a second subcircuit fails} -body {
    set text [case_text flow_small.cdl]
    ::flow::cdl_subckt [string map {".ENDS small_gates_case" ".SUBCKT other a b"} $text]
} -returnCodes error -match glob -result "*more than one subcircuit*"

# Netlist conversion
test flow-netlist-known {a small CDL converts to the known subcircuit} -body {
    string equal [dict get [small_netlist] text] [case_text flow_small.inc]
} -result 1

test flow-netlist-counts {the filler is left out and the decap and tie cells kept} -body {
    set netlist [small_netlist]
    set text [dict get $netlist text]
    list [dict get $netlist cells] [dict get $netlist dropped] \
        [regexp -line {^xtie z vdd vss sg13g2_tielo$} $text] \
        [regexp -line {^xdecap_0 vdd vss sg13g2_decap_4$} $text] \
        [regexp {fill} $text]
} -result {5 1 1 1 0}

test flow-netlist-joined-port {a port joined to another port is bridged to the first pin} -body {
    set text [dict get [small_netlist] text]
    list [regexp -line {^xstage_reg_0___dff_pn0_ q clock } $text] \
        [regexp -line {^vjoin_y y q 0$} $text] \
        [regexp -all -line {^vjoin_} $text]
} -result {1 1 2}

test flow-netlist-joined-order {with y's pin first, q is the one bridged} -body {
    set pins {clock clock reset_n reset_n d0 d[0] d1 d[1] y y q q z z tap tap}
    set text [dict get [small_netlist pins $pins] text]
    list [regexp -line {^xstage_reg_0___dff_pn0_ y clock } $text] \
        [regexp -line {^vjoin_q q y 0$} $text] [regexp -line {^vjoin_y } $text]
} -result {1 1 0}

test flow-netlist-supply-port {a port joined to a supply is bridged, and the cells sit on the supply} -body {
    set text [dict get [small_netlist] text]
    list [regexp -line {^vjoin_tap tap vdd 0$} $text] \
        [regexp -all -line { vdd vss sg13g2_} $text] [regexp -all {\mtap\M} $text]
} -result {1 5 2}

test flow-netlist-ground-port {a port joined to ground is bridged to vss} -body {
    set ports [string map {"tap VDD" "tap VSS"} [case_text flow_small.ports]]
    set cdl [string map {" tap VSS " " VDD VSS "} [case_text flow_small.cdl]]
    regexp -line {^vjoin_tap tap vss 0$} [dict get [small_netlist ports $ports cdl $cdl] text]
} -result 1

test flow-netlist-header {the file starts with its title and the generated note} -body {
    lrange [split [dict get [small_netlist] text] "\n"] 0 3
} -result {{* Small test netlist} {* Generated by tools/flow.tcl from OpenROAD's write_cdl of the flow's final database; do not edit by hand.} {} {.subckt small_gates clock reset_n d0 d1 q y z tap vdd vss}}

test flow-netlist-unknown-cell {a cell missing from the SPICE library fails} -body {
    set cells [string map {sg13g2_tielo sg13g2_tiehi} [case_text flow_cells.spice]]
    small_netlist cells $cells
} -returnCodes error -match glob -result "*sg13g2_tielo of instance tie is not in the SPICE library*"

test flow-netlist-node-count {an instance with a node too few fails} -body {
    small_netlist cdl [string map {"Xtie z tap VSS" "Xtie z tap"} [case_text flow_small.cdl]]
} -returnCodes error -match glob -result "*instance tie has 2 nodes and sg13g2_tielo has 3 pins*"

test flow-netlist-unmapped-port {a port without a pin fails} -body {
    small_netlist pins [lrange [small_pins] 0 end-2]
} -returnCodes error -match glob -result "*port tap has no pin*"

test flow-netlist-ports-disagree {a port list of another netlist fails} -body {
    small_netlist ports [string map {"tap VDD" "spare VDD"} [case_text flow_small.ports]]
} -returnCodes error -match glob -result "*port tap of the CDL netlist is not in the port list*"

test flow-netlist-port-dropped {a port missing from the CDL header fails} -body {
    small_netlist cdl [string map {"+ VDD VSS" "+ VDD"} [case_text flow_small.cdl]]
} -returnCodes error -match glob -result "*port VSS of the port list is not in the CDL netlist*"

test flow-netlist-supplies-joined {supplies on one net fail} -body {
    small_netlist ports [string map {"VSS VSS" "VSS VDD"} [case_text flow_small.ports]]
} -returnCodes error -match glob -result "*joins vdd to vss*"

test flow-netlist-renamed-net {a node that is a port's net under its own name fails} -body {
    small_netlist cdl [string map {"Xtie z" "Xtie low"} [case_text flow_small.cdl]]
} -returnCodes error -match glob -result "*node low of instance tie is a port's net*"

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
