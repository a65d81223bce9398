#!/usr/bin/env tclsh
# Sibtau whole chain at one corner

namespace eval ::typical {
    variable longest {wake startup}
    variable ranks {met 0 missed 1 broken 2}
    variable pending {}
    variable running 0
    variable most 0
    variable results {}
    variable done 0
}

# Put the longest benches first
proc ::typical::order {benches} {
    variable longest
    set first {}
    foreach bench $longest {
        if {$bench in $benches} {
            lappend first $bench
        }
    }
    set rest {}
    foreach bench $benches {
        if {$bench ni $longest} {
            lappend rest $bench
        }
    }
    return [concat $first $rest]
}

# Choose how many benches run at once
proc ::typical::jobs {option} {
    if {$option ne ""} {
        set jobs $option
    } elseif {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
    } elseif {[catch {exec nproc} jobs]} {
        error "typical: cannot count the cores ($jobs); set JOBS"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "typical: cannot run '$jobs' benches at once"
    }
    return [scan $jobs %d]
}

# Sort a bench's output into figure, row and unread lines
proc ::typical::parse {bench output} {
    set figures {}
    set rows {}
    set garbled {}
    set other {}
    foreach line [split $output "\n"] {
        if {[regexp {^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: } $line -> name verdict]} {
            lappend rows [list $name $verdict $line]
        } elseif {[string match "row *" $line]} {
            lappend garbled $line
        } elseif {[string first "$bench " $line] == 0} {
            lappend figures $line
        } elseif {[string trim $line] ne ""} {
            lappend other $line
        }
    }
    return [dict create figures $figures rows $rows garbled $garbled other $other]
}

# Judge a bench from its exit status and its rows
# Exit 1 only counts as a missed row when a row was printed missed. Otherwise signoff
# stopped for some other reason (a failed run, for one), and the bench could not run.
proc ::typical::judge {status rows garbled} {
    if {[llength $garbled] > 0} {
        return [list broken "cannot read '[lindex $garbled 0]'"]
    }
    if {![string is integer -strict $status]} {
        return [list broken $status]
    }
    if {$status != 0 && $status != 1} {
        return [list broken "exit $status"]
    }
    set missed 0
    foreach row $rows {
        if {[lindex $row 1] in {missed "not measured"}} {
            incr missed
        }
    }
    if {$status == 1 && [llength $rows] == 0} {
        return [list broken "exit 1 with no row printed"]
    }
    if {$status == 1 && $missed == 0} {
        return [list broken "exit 1 with no row missed"]
    }
    if {$missed > 0} {
        return [list missed ""]
    }
    return [list met ""]
}

# Pick the worst of several outcomes
proc ::typical::worst {outcomes} {
    variable ranks
    set worst met
    foreach outcome $outcomes {
        if {![dict exists $ranks $outcome]} {
            error "typical: unknown outcome '$outcome'"
        }
        if {[dict get $ranks $outcome] > [dict get $ranks $worst]} {
            set worst $outcome
        }
    }
    return $worst
}

# Give the script's exit code for a set of results
# A missed row is printed and does not fail the run, because the open rows stand in
# signoff/pending. Only a bench that could not run does.
proc ::typical::code {results} {
    set outcomes {}
    foreach result $results {
        lappend outcomes [dict get $result outcome]
    }
    return [expr {[worst $outcomes] eq "broken" ? 1 : 0}]
}

# Build one bench's result
proc ::typical::result {bench status output seconds log} {
    set result [parse $bench $output]
    lassign [judge $status [dict get $result rows] [dict get $result garbled]] outcome reason
    dict set result bench $bench
    dict set result status $status
    dict set result seconds $seconds
    dict set result log $log
    dict set result outcome $outcome
    dict set result reason $reason
    return $result
}

# Gather the rows and benches for the summary
proc ::typical::tally {results} {
    set tally [dict create met {} missed {} measured {} broken {}]
    foreach result $results {
        set bench [dict get $result bench]
        if {[dict get $result outcome] eq "broken"} {
            dict lappend tally broken "$bench ([dict get $result reason])"
        }
        foreach row [dict get $result rows] {
            lassign $row name verdict
            switch -- $verdict {
                met {dict lappend tally met "$name ($bench)"}
                missed {dict lappend tally missed "$name ($bench)"}
                measured {dict lappend tally measured "$name ($bench)"}
                default {dict lappend tally missed "$name ($bench, $verdict)"}
            }
        }
    }
    return $tally
}

# Write one bench's block
proc ::typical::block {corner result} {
    set status [dict get $result status]
    if {[string is integer -strict $status]} {
        set status "exit $status"
    }
    set outcome [string map {broken "could not run"} [dict get $result outcome]]
    set lines [list [format "== %s at %s: %s after %.1f s, %s" [dict get $result bench] $corner $status \
        [dict get $result seconds] $outcome]]
    foreach line [dict get $result figures] {
        lappend lines $line
    }
    foreach row [dict get $result rows] {
        lappend lines [lindex $row 2]
    }
    foreach line [dict get $result garbled] {
        lappend lines $line
    }

    # Show why a bench stopped, since its rows will not say
    if {[dict get $result outcome] eq "broken"} {
        foreach line [lrange [dict get $result other] end-4 end] {
            lappend lines $line
        }
    }
    lappend lines "log: [dict get $result log]"
    return $lines
}

# Write the summary
proc ::typical::summary {corner results} {
    set tally [tally $results]
    set lines [list "== summary at $corner"]
    foreach {key label} {met met missed missed measured "measured, no limit" broken "could not run"} {
        set items [dict get $tally $key]
        if {$key eq "measured" && [llength $items] == 0} {
            continue
        }
        lappend lines "$label: [llength $items]"
        foreach item $items {
            lappend lines "  $item"
        }
    }
    return $lines
}

# Start one bench in the background
proc ::typical::launch {bench corner folder} {
    variable running
    variable most
    variable bench_of
    variable start_of
    variable log_of
    variable output_of

    set log [file join $folder $bench.log]
    set handle [open $log w]
    set command [list signoff sim -j 1 --out [file join $folder $bench] signoff/sibtau.toml $bench \
        --corner $corner --samples 0 </dev/null 2>@1]
    set start [clock milliseconds]
    if {[catch {open |$command r} pipe]} {
        puts $handle $pipe
        close $handle
        finish $corner [result $bench "not started" $pipe 0.0 $log]
        return
    }
    fconfigure $pipe -blocking 0
    set bench_of($pipe) $bench
    set start_of($pipe) $start
    set log_of($pipe) $handle
    set output_of($pipe) {}
    incr running
    set most [expr {max($most, $running)}]
    puts "typical: $bench started, $running running"
    fileevent $pipe readable [list ::typical::collect $pipe $corner $folder]
}

# Read what a bench printed, and close it at its end
# The pipe is made blocking before close, because close on a non-blocking pipe
# does not wait for the child and so loses its exit status.
proc ::typical::collect {pipe corner folder} {
    variable running
    variable bench_of
    variable start_of
    variable log_of
    variable output_of

    while {[gets $pipe line] >= 0} {
        puts $log_of($pipe) $line
        append output_of($pipe) $line \n
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status "stopped: $message"}
        }
    }
    close $log_of($pipe)
    set seconds [expr {([clock milliseconds] - $start_of($pipe)) / 1000.0}]
    set result [result $bench_of($pipe) $status $output_of($pipe) $seconds [file join $folder $bench_of($pipe).log]]
    unset bench_of($pipe) start_of($pipe) log_of($pipe) output_of($pipe)
    incr running -1
    finish $corner $result
    fill $corner $folder
}

# Keep one bench's result and print its block
proc ::typical::finish {corner result} {
    variable results
    lappend results $result
    puts [join [block $corner $result] \n]
}

# Start benches until the slots are full
proc ::typical::fill {corner folder} {
    variable pending
    variable running
    variable jobs
    variable done
    while {$running < $jobs && [llength $pending] > 0} {
        set pending [lassign $pending bench]
        launch $bench $corner $folder
    }
    if {$running == 0 && [llength $pending] == 0} {
        set done 1
    }
}

# Run benches side by side and return their results
proc ::typical::run {corner benches count folder} {
    variable pending
    variable running
    variable most
    variable results
    variable done
    variable jobs

    set jobs $count
    set pending [order $benches]
    set running 0
    set most 0
    set results {}
    set done 0
    file mkdir $folder
    fill $corner $folder
    if {!$done} {
        vwait ::typical::done
    }

    # Return the results in the order given, not the order of ending
    set sorted {}
    foreach bench $benches {
        foreach result $results {
            if {[dict get $result bench] eq $bench} {
                lappend sorted $result
            }
        }
    }
    return $sorted
}

# Stop at an error inside a callback
# Without this, Tcl reports the error and goes on waiting for a bench that will never end.
proc ::typical::fault {message options} {
    puts stderr "error: $message"
    exit 2
}

proc ::typical::main {arguments} {
    variable most
    fconfigure stdout -buffering line
    interp bgerror {} ::typical::fault
    set option ""
    if {[lindex $arguments 0] in {-j --jobs}} {
        set option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: typical.tcl ?-j JOBS? CORNER BENCH ..."
        return 2
    }
    set benches [lrange $arguments 1 end]
    if {[llength [lsort -unique $benches]] != [llength $benches]} {
        error "typical: a bench is named twice in '$benches'"
    }
    set corner [lindex $arguments 0]
    set jobs [jobs $option]

    # Run from the project's root
    cd [file normalize [file join [file dirname [info script]] ..]]
    set folder [file join build typical $corner]
    puts "typical: [llength $benches] benches at $corner, at most $jobs at once, logs in $folder"

    set start [clock milliseconds]
    set results [run $corner $benches $jobs $folder]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "typical: %d benches ended in %.1f s, at most %d at once" [llength $results] $seconds $most]
    puts [join [summary $corner $results] \n]
    return [code $results]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::typical::main $::argv} code]} {
        puts stderr "error: $code"
        exit 2
    }
    exit $code
}
