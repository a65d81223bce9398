#!/usr/bin/env tclsh
# Sibtau sequencer flow bench

namespace eval ::flow {
    # Pins of the gate-level subcircuit and the ports of the database that they carry
    variable pins {
        clk clk rst_n rst_n pd pd
        c0 code[0] c1 code[1] c2 code[2]
        vb_ok vb_ok bias_en bias_en bank_en bank_en
        b0 bank[0] b1 bank[1] b2 bank[2]
        out_en out_en ready ready
    }
    variable supplies {vdd VDD vss VSS}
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

# Read the port list of the netlist session
# Each line names a port and the database net that it lies on.
proc ::flow::port_nets {text} {
    set nets {}
    set number 0
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> port net]} {
            error "flow: cannot read line $number of the port list, '[string trim $line]'"
        }
        if {[dict exists $nets $port]} {
            error "flow: the port list names $port twice"
        }
        dict set nets $port $net
    }
    if {[dict size $nets] == 0} {
        error "flow: the port list is empty"
    }
    return $nets
}

# Read the subcircuit that write_cdl wrote
# Each instance is a list of its name, its nodes and its master.
proc ::flow::cdl_subckt {text} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set name ""
    set ports {}
    set instances {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$ended} {
            error "flow: the CDL netlist goes on after .ENDS"
        }
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "flow: the CDL netlist holds more than one subcircuit"
            }
            if {[llength $words] < 2} {
                error "flow: the CDL netlist's .SUBCKT has no name"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error "flow: the CDL netlist has .ENDS before .SUBCKT"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $name} {
                error "flow: the CDL netlist ends [lindex $words 1] instead of $name"
            }
            set ended 1
        } elseif {$name ne "" && [string match x* $keyword] && [llength $words] >= 2} {
            lappend instances [list [string range [lindex $words 0] 1 end] \
                [lrange $words 1 end-1] [lindex $words end]]
        } else {
            error "flow: cannot read the CDL line '[string range [string trim $line] 0 60]'"
        }
    }
    if {$name eq ""} {
        error "flow: the CDL netlist holds no subcircuit"
    }
    if {!$ended} {
        error "flow: the CDL netlist has no .ENDS"
    }
    return [dict create name $name ports $ports instances $instances]
}

# Make a SPICE name from a net or instance name
# The database escapes the brackets of bus bits in its names, so backslashes are dropped first.
proc ::flow::spice_name {text used} {
    upvar 1 $used names
    set base [string tolower [regsub -all {[^A-Za-z0-9_]} [string map {\\ ""} $text] _]]
    set name $base
    set suffix 0
    while {[dict exists $names $name]} {
        set name ${base}_[incr suffix]
    }
    dict set names $name 1
    return $name
}

# Write the CDL subcircuit as a SPICE subcircuit for ngspice
# write_cdl names a net after one of its ports, and the other ports on it appear only in the
# header, so each net's node is named from the port list: after its supply pin, else after its
# first pin. Every other pin on the net is bridged to that node by a zero-volt source.
proc ::flow::gates_netlist {cdl nets cells pins supplies subckt title} {
    set all_pins [concat $pins $supplies]

    # Check the pins against the ports
    # write_cdl loses a one-letter last port when it wraps the header line, which the
    # comparison with the port list catches.
    set header [dict get $cdl ports]
    foreach port $header {
        if {![dict exists $nets $port]} {
            error "flow: port $port of the CDL netlist is not in the port list"
        }
    }
    foreach port [dict keys $nets] {
        if {[lsearch -exact $header $port] < 0} {
            error "flow: port $port of the port list is not in the CDL netlist"
        }
    }
    set pin_of {}
    foreach {pin port} $all_pins {
        if {![dict exists $nets $port]} {
            error "flow: pin $pin names $port, which is no port of the netlist"
        }
        if {[dict exists $pin_of $port]} {
            error "flow: port $port has two pins"
        }
        dict set pin_of $port $pin
    }
    foreach port [dict keys $nets] {
        if {![dict exists $pin_of $port]} {
            error "flow: port $port has no pin"
        }
    }

    # Name the node of each net that holds a port
    set used {}
    foreach name {0 gnd} {
        dict set used $name 1
    }
    foreach {pin port} $all_pins {
        if {[dict exists $used [string tolower $pin]]} {
            error "flow: pin name $pin is taken twice or reserved"
        }
        dict set used [string tolower $pin] 1
    }
    set node_of_net {}
    foreach {pin port} $supplies {
        set net [dict get $nets $port]
        if {[dict exists $node_of_net $net]} {
            error "flow: the netlist joins [dict get $node_of_net $net] to $pin"
        }
        dict set node_of_net $net $pin
    }
    foreach {pin port} $pins {
        set net [dict get $nets $port]
        if {![dict exists $node_of_net $net]} {
            dict set node_of_net $net $pin
        }
    }

    # Place each cell that holds devices
    set node {}
    set lines {}
    set dropped 0
    set labels {}
    foreach instance [dict get $cdl instances] {
        lassign $instance name connections master
        if {![dict exists $cells $master]} {
            error "flow: cell $master of instance $name is not in the SPICE library"
        }
        if {[dict get $cells $master devices] == 0} {
            incr dropped
            continue
        }
        set count [llength [dict get $cells $master pins]]
        if {[llength $connections] != $count} {
            error "flow: instance $name has [llength $connections] nodes and $master has $count pins"
        }
        set nodes {}
        foreach connection $connections {
            if {![dict exists $node $connection]} {
                if {[dict exists $nets $connection]} {
                    dict set node $connection [dict get $node_of_net [dict get $nets $connection]]
                } elseif {[dict exists $node_of_net $connection]} {
                    error "flow: node $connection of instance $name is a port's net under\
                        another name"
                } else {
                    dict set node $connection [spice_name $connection used]
                }
            }
            lappend nodes [dict get $node $connection]
        }
        lappend lines "[spice_name x$name labels] [join $nodes] $master"
    }

    # Bridge the pins that share a node
    foreach {pin port} $all_pins {
        set target [dict get $node_of_net [dict get $nets $port]]
        if {$target ne $pin} {
            lappend lines "[spice_name vjoin_$pin labels] $pin $target 0"
        }
    }

    # Assemble the subcircuit
    set names {}
    foreach {pin port} $all_pins {
        lappend names $pin
    }
    set header [list "* $title" \
        "* Generated by tools/flow.tcl from OpenROAD's write_cdl of the flow's final database;\
            do not edit by hand." \
        "" \
        ".subckt $subckt [join $names]"]
    set footer [list ".ends $subckt"]
    set placed [expr {[llength [dict get $cdl instances]] - $dropped}]
    return [dict create text "[join [concat $header $lines $footer] \n]\n" \
        cells $placed dropped $dropped]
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
    variable supplies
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
    set spef [file join $results 6_final.spef]
    set route_log [file join $work logs $stem 5_2_route.log]
    set drc_report [file join $work reports $stem 5_route_drc.rpt]

    # Run the flow unless its database is newer than every source
    # make alone would miss edits of config.mk and of the hook scripts, so a stale database
    # is removed and the flow is run from synthesis. The timing and netlist sessions only
    # read the database, so they are no sources.
    set sources [list [file join $root rtl sibtau_seq.sv]]
    foreach path [lsort [glob -directory [file join $root flow] *]] {
        if {[file tail $path] ni {timing.tcl netlist.tcl}} {
            lappend sources $path
        }
    }
    set products [list $odb $spef $route_log $drc_report [file join $results 6_final.gds]]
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

    # Write the final database as CDL with the kit's pin order
    set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cdl [file join $work sequencer_gates.cdl]
    set port_list [file join $work sequencer_gates.ports]
    file delete $cdl $port_list
    set ::env(SIBTAU_ODB) $odb
    set ::env(SIBTAU_MASTERS) $library
    set ::env(SIBTAU_CDL) $cdl
    set ::env(SIBTAU_PORTS) $port_list
    run "writing the routed database as CDL" [file join $logs netlist.log] {^\[(WARNING|ERROR)} \
        timeout 600 openroad -no_splash -no_init -threads 1 -exit [file join $root flow netlist.tcl]

    # Convert the CDL for ngspice
    set netlist [gates_netlist [cdl_subckt [read_text $cdl "CDL netlist"]] \
        [port_nets [read_text $port_list "port list"]] \
        [spice_cells [read_text $library "kit's SPICE library"]] \
        $pins $supplies sibtau_seq_gates "Sibtau sequencer gate-level netlist"]
    set include [file join $work sequencer_gates.inc]
    write_text $include [dict get $netlist text]
    puts "flow: wrote $include with [dict get $netlist cells] cells,\
        leaving out [dict get $netlist dropped] without devices"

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
