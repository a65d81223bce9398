#!/usr/bin/env tclsh
# Sibtau sequencer flow bench

namespace eval ::flow {
    # Pins of the gate-level subcircuit and the port bits that they carry
    variable pins {
        clk {n clk} rst_n {n rst_n} pd {n pd}
        c0 {b code 0} c1 {b code 1} c2 {b code 2}
        vb_ok {n vb_ok} bias_en {n bias_en} bank_en {n bank_en}
        b0 {b bank 0} b1 {b bank 1} b2 {b bank 2}
        out_en {n out_en} ready {n ready}
    }
    variable supplies {vdd vss}
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# Read a file, failing when it is missing
proc ::flow::read_text {path what} {
    if {![file isfile $path]} {
        error "flow: the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one worst slack from a corner's timing report
# Side max is setup (with recovery), side min is hold (with removal).
proc ::flow::slack {report side} {
    set values {}
    foreach line [split $report "\n"] {
        if {![regexp "^\\s*worst slack $side\\M" $line]} {
            continue
        }
        set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
        if {![regexp "^\\s*worst slack $side\\s+($number)\\s*\$" $line -> value]} {
            error "flow: cannot read '[string trim $line]'"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "flow: the report holds no 'worst slack $side' line"
    }
    if {[llength $values] > 1} {
        error "flow: the report holds [llength $values] 'worst slack $side' lines"
    }
    return [expr {double([lindex $values 0])}]
}

# Read a corner's setup and hold slacks
proc ::flow::corner_slacks {report} {
    return [dict create setup [slack $report max] hold [slack $report min]]
}

# Take the worst slack of one kind over every corner
proc ::flow::worst {slacks kind} {
    if {[dict size $slacks] == 0} {
        error "flow: no corner to take the worst $kind slack of"
    }
    set result {}
    dict for {corner values} $slacks {
        if {![dict exists $values $kind]} {
            error "flow: corner $corner has no $kind slack"
        }
        set value [dict get $values $kind]
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# Count the detailed router's violations
# The last count in the log must agree with the entries of the final DRC report.
proc ::flow::route_violations {log report} {
    set count ""
    foreach line [split $log "\n"] {
        if {![regexp {DRT-0199} $line]} {
            continue
        }
        if {![regexp {DRT-0199\]\s+Number of violations\s*=\s*(\d+)\.?\s*$} $line -> count]} {
            error "flow: cannot read '[string trim $line]'"
        }
    }
    if {$count eq ""} {
        error "flow: the route log holds no violation count"
    }
    if {![regexp {DRT-0198\] Complete detail routing} $log]} {
        error "flow: the route log stops before detailed routing completed"
    }
    set count [scan $count %d]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "flow: the route log counts $count violations and its DRC report lists $listed"
    }
    return $count
}

# List what makes the flow's products older than its sources
proc ::flow::stale {products sources} {
    set reasons {}
    set oldest ""
    foreach product $products {
        if {![file exists $product]} {
            lappend reasons "$product is missing"
            continue
        }
        set time [file mtime $product]
        if {$oldest eq "" || $time < $oldest} {
            set oldest $time
        }
    }
    if {[llength $reasons] > 0} {
        return $reasons
    }
    foreach source $sources {
        if {![file exists $source]} {
            error "flow: the source $source is missing"
        }
        if {[file mtime $source] >= $oldest} {
            lappend reasons "$source is newer than the database"
        }
    }
    return $reasons
}

# Read the pins of each subcircuit in a SPICE library and count its devices
proc ::flow::spice_cells {text} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "flow: subcircuit $name has no .ends"
            }
            set name [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend pins $word
            }
            dict set cells $name [dict create pins $pins devices 0]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error "flow: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne "" && [regexp {^[A-Za-z]} $keyword]} {
            dict with cells $name {incr devices}
        }
    }
    if {$name ne ""} {
        error "flow: subcircuit $name has no .ends"
    }
    return $cells
}

# Split gate-level Verilog into tokens
# Each token is a pair of kind and text: id, const, number or symbol.
proc ::flow::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position {\A\s+} $text space]} {
            incr position [string length $space]
            continue
        }
        if {[regexp -start $position {\A\\(\S+)} $text match name]} {
            lappend tokens [list id $name]
        } elseif {[regexp -start $position {\A\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+} $text match]} {
            lappend tokens [list const [string map {" " ""} $match]]
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_$]*} $text match]} {
            lappend tokens [list id $match]
        } elseif {[regexp -start $position {\A\d+} $text match]} {
            lappend tokens [list number $match]
        } elseif {[regexp -start $position {\A[()\[\]{},;:.=#]} $text match]} {
            lappend tokens [list symbol $match]
        } else {
            set line [expr {[regexp -all "\n" [string range $text 0 $position]] + 1}]
            error "flow: cannot read the netlist at line $line near\
                '[string range $text $position [expr {$position + 20}]]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

# Read the bits of a sized constant, most significant first
proc ::flow::constant_bits {text} {
    if {![regexp {^(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)$} $text -> size base digits]} {
        error "flow: the netlist holds the constant $text, which is not 0 or 1"
    }
    set digits [string map {_ ""} $digits]
    switch -- [string tolower $base] {
        b {set value [expr "0b$digits"]}
        o {set value [expr "0o$digits"]}
        d {set value [scan $digits %d]}
        h {set value [expr "0x$digits"]}
    }
    if {$size eq ""} {
        set size 32
    }
    set bits {}
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [list c [expr {($value >> $index) & 1}]]
    }
    return $bits
}

# Step through the tokens of the netlist being parsed
proc ::flow::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 1]
}

proc ::flow::next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        error "flow: the netlist ends early"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc ::flow::expect {text} {
    set token [next]
    if {[lindex $token 1] ne $text} {
        error "flow: the netlist has '[lindex $token 1]' where '$text' belongs"
    }
}

proc ::flow::identifier {} {
    set token [next]
    if {[lindex $token 0] ne "id"} {
        error "flow: the netlist has '[lindex $token 1]' where a name belongs"
    }
    return [lindex $token 1]
}

proc ::flow::integer {} {
    set token [next]
    if {[lindex $token 0] ne "number"} {
        error "flow: the netlist has '[lindex $token 1]' where a number belongs"
    }
    return [scan [lindex $token 1] %d]
}

# Read the separator after an item of a list
# Returns 1 at the list's closing symbol and 0 at a comma; anything else is an error.
proc ::flow::list_ends {closing where} {
    set separator [lindex [next] 1]
    if {$separator eq $closing} {
        return 1
    }
    if {$separator ne ","} {
        error "flow: the netlist has '$separator' $where"
    }
    return 0
}

# Read an optional [left:right] range
proc ::flow::range {} {
    if {[peek] ne "\["} {
        return {}
    }
    expect "\["
    set left [integer]
    expect ":"
    set right [integer]
    expect "\]"
    return [list $left $right]
}

# List the bit indices from left to right
proc ::flow::span {left right} {
    set step [expr {$left >= $right ? -1 : 1}]
    set result {}
    for {set bit $left} {$bit != $right + $step} {incr bit $step} {
        lappend result $bit
    }
    return $result
}

# Read a net expression as a list of bit keys
proc ::flow::expression {ranges} {
    lassign [next] kind text
    if {$kind eq "const"} {
        return [constant_bits $text]
    }
    if {$text eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[expression $ranges]
            if {[list_ends "\}" "inside a concatenation"]} {
                return $bits
            }
        }
    }
    if {$kind ne "id"} {
        error "flow: the netlist has '$text' where a net belongs"
    }
    if {[peek] eq "\["} {
        expect "\["
        set left [integer]
        set right $left
        if {[peek] eq ":"} {
            expect ":"
            set right [integer]
        }
        expect "\]"
        if {![dict exists $ranges $text]} {
            error "flow: the netlist selects bits of $text, which is not a bus"
        }
        set indices [span $left $right]
    } elseif {[dict exists $ranges $text]} {
        set indices [span {*}[dict get $ranges $text]]
    } else {
        return [list [list n $text]]
    }
    set bits {}
    foreach bit $indices {
        lappend bits [list b $text $bit]
    }
    return $bits
}

# Parse a flat gate-level module
# Nets are keyed {n NAME} for a scalar, {b NAME INDEX} for a bus bit and {c 0} or {c 1} for a
# constant.
proc ::flow::parse_verilog {text} {
    variable tokens [tokens $text]
    variable position 0
    set name ""
    set ports {}
    set ranges {}
    set instances {}
    set assigns {}

    # Read the header
    expect module
    set name [identifier]
    if {[peek] eq "#"} {
        error "flow: the netlist's module has parameters"
    }
    expect "("
    if {[peek] eq ")"} {
        next
    } else {
        while 1 {
            identifier
            if {[list_ends ")" "in the port list"]} {
                break
            }
        }
    }
    expect ";"

    # Read the body
    while 1 {
        lassign [next] kind text
        if {$kind ne "id"} {
            error "flow: the netlist has '$text' where a statement belongs"
        }
        switch -- $text {
            endmodule {
                break
            }
            input - output - inout - wire {
                if {[peek] in {wire reg logic}} {
                    next
                }
                set bounds [range]
                while 1 {
                    set net [identifier]
                    if {[llength $bounds] > 0} {
                        dict set ranges $net $bounds
                    }
                    if {$text ne "wire"} {
                        if {[llength $bounds] > 0} {
                            foreach bit [span {*}$bounds] {
                                lappend ports [list b $net $bit]
                            }
                        } else {
                            lappend ports [list n $net]
                        }
                    }
                    if {[list_ends ";" "in the declaration of $net"]} {
                        break
                    }
                }
            }
            assign {
                set left [expression $ranges]
                expect "="
                set right [expression $ranges]
                expect ";"
                if {[llength $left] != [llength $right]} {
                    error "flow: an assign joins [llength $left] bits to [llength $right]"
                }
                foreach target $left source $right {
                    if {[lindex $target 0] eq "c"} {
                        error "flow: an assign drives a constant"
                    }
                    lappend assigns [list $target $source]
                }
            }
            default {
                set cell $text
                if {[peek] eq "#"} {
                    error "flow: the instance of $cell has parameters"
                }
                set instance [identifier]
                expect "("
                set connections {}
                if {[peek] eq ")"} {
                    next
                } else {
                    while 1 {
                        if {[peek] ne "."} {
                            error "flow: instance $instance connects its pins by position"
                        }
                        next
                        set pin [identifier]
                        expect "("
                        set bits {}
                        if {[peek] ne ")"} {
                            set bits [expression $ranges]
                        }
                        expect ")"
                        if {[llength $bits] > 1} {
                            error "flow: pin $pin of instance $instance takes [llength $bits] bits"
                        }
                        if {[dict exists $connections $pin]} {
                            error "flow: pin $pin of instance $instance is connected twice"
                        }
                        dict set connections $pin [lindex $bits 0]
                        if {[list_ends ")" "among the pins of $instance"]} {
                            break
                        }
                    }
                }
                expect ";"
                lappend instances [list $cell $instance $connections]
            }
        }
    }
    if {$position != [llength $tokens]} {
        error "flow: the netlist holds more than one module"
    }
    return [dict create name $name ports $ports instances $instances assigns $assigns]
}

# Make a SPICE name from a net or instance name
proc ::flow::spice_name {text used} {
    upvar 1 $used names
    set base [string tolower [regsub -all {[^A-Za-z0-9_]} $text _]]
    set name $base
    set suffix 0
    while {[dict exists $names $name]} {
        set name ${base}_[incr suffix]
    }
    dict set names $name 1
    return $name
}

# Find a net's class
proc ::flow::root {parents key} {
    upvar 1 $parents parent
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

# Write the netlist as a SPICE subcircuit
# Constants and assigns are direct connections, so a tie to 1'b0 or 1'b1 lands on vss or vdd.
# A port joined to another port or to a supply is bridged by a zero-volt source.
proc ::flow::spice_netlist {design cells pins subckt title} {
    variable supplies
    lassign $supplies vdd vss

    # Check the pins against the ports
    set ports [dict get $design ports]
    set pin_of {}
    foreach {pin key} $pins {
        if {[lsearch -exact $ports $key] < 0} {
            error "flow: pin $pin names [lrange $key 1 end], which is no port of the netlist"
        }
        if {[dict exists $pin_of $key]} {
            error "flow: port [lrange $key 1 end] has two pins"
        }
        dict set pin_of $key $pin
    }
    foreach key $ports {
        if {![dict exists $pin_of $key]} {
            error "flow: port [lrange $key 1 end] has no pin"
        }
    }

    # Join the nets that assigns and constants connect
    set parent {}
    foreach key [concat {{c 0} {c 1}} $ports] {
        dict set parent $key $key
    }
    set instances [dict get $design instances]
    foreach instance $instances {
        dict for {pin key} [lindex $instance 2] {
            if {$key ne "" && ![dict exists $parent $key]} {
                dict set parent $key $key
            }
        }
    }
    foreach pair [dict get $design assigns] {
        foreach key $pair {
            if {![dict exists $parent $key]} {
                dict set parent $key $key
            }
        }
        set first [root parent [lindex $pair 0]]
        set second [root parent [lindex $pair 1]]
        if {$first ne $second} {
            dict set parent $first $second
        }
    }
    set members {}
    foreach key [dict keys $parent] {
        dict lappend members [root parent $key] $key
    }

    # Name each net's node
    set used {}
    foreach name [list $vdd $vss 0 gnd] {
        dict set used $name 1
    }
    foreach {pin key} $pins {
        if {[dict exists $used $pin]} {
            error "flow: pin name $pin is taken twice or reserved"
        }
        dict set used $pin 1
    }
    set node {}
    set bridges {}
    foreach root [lsort [dict keys $members]] {
        set keys [dict get $members $root]
        set zero [expr {[lsearch -exact $keys {c 0}] >= 0}]
        set one [expr {[lsearch -exact $keys {c 1}] >= 0}]
        if {$zero && $one} {
            error "flow: the netlist ties 1'b0 to 1'b1"
        }
        set class_ports {}
        foreach {pin key} $pins {
            if {[lsearch -exact $keys $key] >= 0} {
                lappend class_ports $pin
            }
        }
        if {$zero} {
            set name $vss
        } elseif {$one} {
            set name $vdd
        } elseif {[llength $class_ports] > 0} {
            set name [lindex $class_ports 0]
        } else {
            set labels {}
            foreach key $keys {
                if {[lindex $key 0] eq "b"} {
                    lappend labels "[lindex $key 1]\[[lindex $key 2]\]"
                } else {
                    lappend labels [lindex $key 1]
                }
            }
            set name [spice_name [lindex [lsort $labels] 0] used]
        }
        foreach key $keys {
            dict set node $key $name
        }
        foreach pin $class_ports {
            if {$pin ne $name} {
                lappend bridges $pin $name
            }
        }
    }

    # Place each cell that holds devices
    set lines {}
    set dropped 0
    set instance_names {}
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} {
            error "flow: cell $cell of instance $name is not in the SPICE library"
        }
        if {[dict get $cells $cell devices] == 0} {
            incr dropped
            continue
        }
        set subckt_pins [dict get $cells $cell pins]
        dict for {pin key} $connections {
            if {[lsearch -exact $subckt_pins $pin] < 0} {
                error "flow: instance $name connects pin $pin, which $cell does not have"
            }
        }
        set label [spice_name x$name instance_names]
        set nodes {}
        foreach pin $subckt_pins {
            switch -- [string toupper $pin] {
                VDD {lappend nodes $vdd}
                VSS {lappend nodes $vss}
                default {
                    if {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
                        lappend nodes [dict get $node [dict get $connections $pin]]
                    } else {
                        lappend nodes [spice_name "open_${name}_$pin" used]
                    }
                }
            }
        }
        lappend lines "$label [join $nodes] $cell"
    }
    foreach {pin name} $bridges {
        lappend lines "[spice_name vjoin_$pin instance_names] $pin $name 0"
    }

    # Assemble the subcircuit
    set names {}
    foreach {pin key} $pins {
        lappend names $pin
    }
    set header [list "* $title" \
        "* Generated by tools/flow.tcl from the flow's final netlist; do not edit by hand." \
        "" \
        ".subckt $subckt [join $names] $vdd $vss"]
    set footer [list ".ends $subckt"]
    return [dict create text "[join [concat $header $lines $footer] \n]\n" \
        cells [expr {[llength $instances] - $dropped}] dropped $dropped]
}

# Run a command and keep its output in a log
# The lines that match show progress; a non-zero exit is an error.
proc ::flow::run {label log pattern args} {
    puts "flow: $label"
    flush stdout
    set handle [open $log w]
    set pipe [open |[concat $args [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {$pattern ne "" && [regexp -- $pattern $line]} {
            puts "  [string trim $line]"
            flush stdout
        }
    }
    set status [catch {close $pipe} message]
    close $handle
    if {$status} {
        error "flow: $label failed, see $log"
    }
}

# Read a setting of the environment, failing when it is unset
proc ::flow::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow: $name is not set"
    }
    return $::env($name)
}

# Write a file whole, or leave the old one
proc ::flow::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

proc ::flow::main {} {
    variable pins
    variable corners
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [file join $root build flow]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set logs [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set logs [file join $work timing]
    }
    file mkdir $logs
    set config [file join $root flow config.mk]
    set sdc [file join $root flow sibtau_seq.sdc]
    set flow_home [environment FLOW_HOME]
    set kit [file join $flow_home platforms ihp-sg13g2]
    set stem [file join ihp-sg13g2 sibtau_seq base]
    set results [file join $work results $stem]
    set odb [file join $results 6_final.odb]
    set verilog [file join $results 6_final.v]
    set spef [file join $results 6_final.spef]
    set route_log [file join $work logs $stem 5_2_route.log]
    set drc_report [file join $work reports $stem 5_route_drc.rpt]

    # Run the flow unless its database is newer than every source
    # make alone would miss edits of config.mk and of the hook scripts, so a stale database
    # is removed and the flow is run from synthesis. The timing session only reads the
    # database, so it is no source.
    set sources [list [file join $root rtl sibtau_seq.sv]]
    foreach path [lsort [glob -directory [file join $root flow] *]] {
        if {[file tail $path] ne "timing.tcl"} {
            lappend sources $path
        }
    }
    set products [list $odb $verilog $spef $route_log $drc_report [file join $results 6_final.gds]]
    set reasons [stale $products $sources]
    if {[llength $reasons] == 0} {
        puts "flow: reusing the database in $results, which is newer than its sources"
    } else {
        puts "flow: running the flow, because [lindex $reasons 0]"
        foreach folder {results logs reports objects} {
            file delete -force [file join $work $folder]
        }
        set ::env(TMPDIR) /tmp
        set ::env(NUM_CORES) 1
        set start [clock seconds]

        # Give up after an hour, so that a step that hangs fails the bench
        run "running the flow from synthesis to the final database" [file join $work make.log] \
            {Running \S+\.tcl, stage} \
            timeout 3600 make -C $flow_home DESIGN_CONFIG=$config NUM_CORES=1 finish
        puts "flow: the flow took [expr {[clock seconds] - $start}] s"
        set reasons [stale $products $sources]
        if {[llength $reasons] > 0} {
            error "flow: the flow ended, but [lindex $reasons 0]"
        }
    }

    # Count the route's violations
    set violations [route_violations [read_text $route_log "route log"] [read_text $drc_report "DRC report"]]
    puts "flow: detailed routing ends with $violations violations"

    # Time each corner in a session of its own
    set slacks {}
    foreach {corner liberty} $corners {
        set ::env(SIBTAU_ODB) $odb
        set ::env(SIBTAU_LIBERTY) [file join $kit lib $liberty]
        set ::env(SIBTAU_SDC) $sdc
        set ::env(SIBTAU_SPEF) $spef
        set log [file join $logs timing_$corner.log]
        run "timing the routed database at the $corner corner" $log {^worst slack} \
            timeout 600 openroad -no_splash -no_init -threads 1 -exit [file join $root flow timing.tcl]
        dict set slacks $corner [corner_slacks [read_text $log "timing report"]]
    }

    # Convert the final netlist for ngspice
    set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set design [parse_verilog [read_text $verilog "final netlist"]]
    set netlist [spice_netlist $design [spice_cells [read_text $library "kit's SPICE library"]] \
        $pins sibtau_seq_gates "Sibtau sequencer gate-level netlist"]
    set include [file join $work sequencer_gates.inc]
    write_text $include [dict get $netlist text]
    puts "flow: wrote $include with [dict get $netlist cells] cells,\
        leaving out [dict get $netlist dropped] fillers"

    # Print the figures
    foreach corner [dict keys $slacks] {
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks $corner setup]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks $corner hold]]
    }
    puts [format "setup_slack_ns = %.4f" [worst $slacks setup]]
    puts [format "hold_slack_ns = %.4f" [worst $slacks hold]]
    puts "route_violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::flow::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
