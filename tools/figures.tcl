#!/usr/bin/env tclsh
# Sibtau bench figures

source [file join [file dirname [info script]] measure.tcl]

proc usage {} {
    puts stderr "usage: figures.tcl ac|codes|core|step|tone|p1db|wake|loop FOLDER \[options\]"
    exit 2
}

proc data {folder name} {
    return [::measure::read_table [file join $folder $name]]
}

# Read every code's file
proc code_files {folder prefix} {
    set files [lsort -dictionary [glob -nocomplain -directory $folder "${prefix}*.dat"]]
    if {[llength $files] == 0} {
        error "figures: no ${prefix}*.dat in $folder"
    }
    set codes {}
    foreach path $files {
        if {![regexp "${prefix}(\\d+)\\.dat\$" [file tail $path] -> code]} {
            error "figures: cannot read a code from [file tail $path]"
        }
        lappend codes $code
    }
    if {$codes ne [lsort -integer $codes] || [lindex $codes 0] != 0 || [lindex $codes end] != [llength $codes] - 1} {
        error "figures: codes $codes are not 0 to [expr {[llength $codes] - 1}] without a gap"
    }
    return $files
}

proc ac_of {table} {
    return [::measure::ac_figures [::measure::column $table frequency] \
                [::measure::column $table h.re] [::measure::column $table h.im]]
}

proc figures_ac {folder} {
    ::measure::report [ac_of [data $folder ac.dat]]
}

proc figures_codes {folder} {
    set delays {}
    set code 0
    foreach path [code_files $folder code] {
        set figures [ac_of [::measure::read_table $path]]
        set delay [dict get $figures delay_1g_ps]
        lappend delays $delay
        ::measure::report [dict create delay_code${code}_ps $delay delay_dev_code${code}_pct [dict get $figures delay_dev_pct] \
                               gain_min_code${code}_db [dict get $figures gain_min_db]]
        incr code
    }
    ::measure::report [::measure::code_figures $delays]
}

proc figures_core {folder} {
    figures_ac $folder
    figures_codes $folder
}

proc figures_step {folder} {
    set code 0
    foreach path [code_files $folder step] {
        set table [::measure::read_table $path]
        set ratio [::measure::ring_ratio [::measure::column $table time] [::measure::column $table v(in)] \
                       [::measure::column $table v(out)] [expr {[lindex [::measure::column $table time] 0] + 0.5e-9}]]
        puts [format "ring_ratio_code%d = %.6g" $code $ratio]
        puts [format "ring_ratio = %.6g" $ratio]
        incr code
    }
}

proc figures_tone {folder from to {edge fall}} {
    set table [data $folder tone.dat]
    set delay [::measure::tone_delay [::measure::column $table time] [::measure::column $table v(in)] \
                   [::measure::column $table v(out)] $from $to $edge]
    ::measure::report [dict create delay_ps [expr {$delay * 1e12}]]
}

proc figures_p1db {folder frequency segment count} {
    set table [data $folder p1db.dat]
    set times [::measure::column $table time]
    set powers {}
    set gains {}

    # take the last six cycles of every level, after the step has settled
    set cycles 6
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {($k + 1) * $segment - $cycles / double($frequency)}]
        set source [::measure::tone_amplitude $times [::measure::column $table v(emf)] $frequency $from $cycles]
        set output [::measure::tone_amplitude $times [::measure::column $table v(out)] $frequency $from $cycles]
        if {$source <= 0 || $output <= 0} {
            error "figures: level $k holds no tone"
        }
        # available power from a 50 ohm source, in dBm
        lappend powers [expr {10 * log10($source * $source / (8 * 50.0) / 1e-3)}]
        lappend gains [expr {20 * log10($output / $source)}]
    }

    # a gain that holds through the sweep proves P1dB at or above its top, which is printed as the figure
    if {[catch {::measure::p1db $powers $gains} point]} {
        if {![string match "*beyond the sweep*" $point]} {
            error $point
        }
        set point [lindex $powers end]
        puts "p1db: the gain stays within 1 dB through the sweep, so P1dB is at least [format %.1f $point] dBm"
    }
    ::measure::report [dict create gain_small_db [lindex $gains 0] p1db_dbm $point]
}

proc figures_wake {folder frequency to} {
    set woken [data $folder wake.dat]
    set settled [data $folder settled.dat]
    set times [::measure::column $woken time]
    set level [expr {[tcl::mathfunc::max {*}[::measure::column $woken v(pd)]] / 2.0}]
    set release [::measure::crossing $times [::measure::column $woken v(pd)] $level fall 0]
    set time [::measure::settle_time $times [::measure::column $woken v(out)] \
                  [::measure::column $settled time] [::measure::column $settled v(out_ref)] $frequency $release $to]
    set dip [::measure::largest_dip $times [::measure::column $woken v(in)] $frequency $release $to]

    # time bias_en and ready from pd's fall
    set bias [::measure::crossing $times [::measure::column $woken v(bias_en)] $level rise $release]
    set ready [::measure::crossing $times [::measure::column $woken v(ready)] $level rise $release]

    ::measure::report [dict create settle_ns [expr {$time * 1e9}] in_dip_mv [expr {$dip * 1e3}] \
                           bias_en_ns [expr {($bias - $release) * 1e9}] ready_ns [expr {($ready - $release) * 1e9}] \
                           ready_margin_ns [expr {($ready - $release - $time) * 1e9}]]
}

proc figures_loop {folder} {
    set table [data $folder loop.dat]
    ::measure::report [::measure::loop_margin [::measure::column $table frequency] \
                           [::measure::column $table t.re] [::measure::column $table t.im]]
}

# Pick the bench
if {[llength $argv] < 2} {
    usage
}
lassign $argv kind folder
set options [lrange $argv 2 end]
puts "figures: $kind from $folder"
if {[catch {
    switch -- $kind {
        ac {figures_ac $folder}
        codes {figures_codes $folder}
        core {figures_core $folder}
        step {figures_step $folder}
        tone {figures_tone $folder {*}$options}
        p1db {figures_p1db $folder {*}$options}
        wake {figures_wake $folder {*}$options}
        loop {figures_loop $folder}
        default {usage}
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
