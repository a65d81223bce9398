# Sibtau bench measurements

package provide sibtau::measure 1.0

namespace eval ::measure {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# Read a wrdata table
#
# ngspice writes one header line of vector names (set wr_vecnames) and then rows of numbers.
# Returns a dict from column name to list; a repeated name (a complex vector) gets .re and .im.
proc ::measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a table"
    }

    # name the columns
    set names {}
    set header [lindex $lines 0]
    foreach name $header {
        if {[llength $names] > 0 && [lindex $names end] eq $name} {
            lset names end "$name.re"
            lappend names "$name.im"
        } else {
            lappend names $name
        }
    }

    # read the rows
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "measure: $path line $row has [llength $line] fields, the header names [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "measure: $path line $row: '$field' is not a number"
            }
            set column [lindex $columns $index]
            lappend column $field
            lset columns $index $column
            incr index
        }
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the data has no column '$name' (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a sampled curve
proc ::measure::value_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: value_at needs two or more matching samples"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside the data ([lindex $xs 0] to [lindex $xs end])"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Unwrapped phase in radians
proc ::measure::phase {reals imags} {
    variable pi
    set result {}
    set offset 0.0
    set last {}
    foreach re $reals im $imags {
        if {$re == 0.0 && $im == 0.0} {
            error "measure: the response is exactly zero, so it has no phase"
        }
        set angle [expr {atan2($im, $re)}]
        if {$last ne {}} {
            set step [expr {$angle + $offset - $last}]
            while {$step > $pi} {
                set offset [expr {$offset - 2.0 * $pi}]
                set step [expr {$step - 2.0 * $pi}]
            }
            while {$step < -$pi} {
                set offset [expr {$offset + 2.0 * $pi}]
                set step [expr {$step + 2.0 * $pi}]
            }
        }
        set last [expr {$angle + $offset}]
        lappend result $last
    }
    return $result
}

# Group delay in seconds
#
# Central differences of the unwrapped phase, one-sided at the ends of the sweep.
proc ::measure::group_delay {freqs reals imags} {
    variable pi
    set count [llength $freqs]
    if {$count < 3} {
        error "measure: group delay needs three or more frequencies"
    }
    set phases [phase $reals $imags]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {$i == 0 ? 0 : $i - 1}]
        set high [expr {$i == $count - 1 ? $i : $i + 1}]
        set span [expr {[lindex $freqs $high] - [lindex $freqs $low]}]
        if {$span <= 0} {
            error "measure: frequencies must rise (at point $i)"
        }
        lappend result [expr {-([lindex $phases $high] - [lindex $phases $low]) / (2.0 * $pi * $span)}]
    }
    return $result
}

proc ::measure::gain_db {reals imags} {
    set result {}
    foreach re $reals im $imags {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "measure: the response is exactly zero, so it has no gain in dB"
        }
        lappend result [expr {20.0 * log10($magnitude)}]
    }
    return $result
}

# Samples within a band
#
# The band's edges are interpolated, so a sweep must reach both of them.
proc ::measure::in_band {xs ys low high} {
    if {[lindex $xs 0] > $low || [lindex $xs end] < $high} {
        error "measure: the sweep ([lindex $xs 0] to [lindex $xs end]) does not cover $low to $high"
    }
    set picked [list [value_at $xs $ys $low]]
    foreach x $xs y $ys {
        if {$x > $low && $x < $high} {
            lappend picked $y
        }
    }
    lappend picked [value_at $xs $ys $high]
    return $picked
}

# Delay and gain figures of one AC sweep
#
# Returns delay_1g_ps, delay_dev_pct (largest deviation from the 1 GHz delay over the band),
# gain_flat_db (largest minus smallest gain) and gain_min_db.
proc ::measure::ac_figures {freqs reals imags {low 0.5e9} {high 4e9} {centre 1e9}} {
    set delays [group_delay $freqs $reals $imags]
    set gains [gain_db $reals $imags]
    set delay [value_at $freqs $delays $centre]
    if {$delay <= 0} {
        error "measure: the delay at [expr {$centre / 1e9}] GHz is [expr {$delay * 1e12}] ps, not positive"
    }
    set deviation 0.0
    foreach value [in_band $freqs $delays $low $high] {
        set deviation [expr {max($deviation, abs($value - $delay) / $delay)}]
    }
    set band [in_band $freqs $gains $low $high]
    set highest [tcl::mathfunc::max {*}$band]
    set lowest [tcl::mathfunc::min {*}$band]
    return [dict create delay_1g_ps [expr {$delay * 1e12}] delay_dev_pct [expr {$deviation * 100}] \
                gain_flat_db [expr {$highest - $lowest}] gain_min_db $lowest]
}

# Figures over the delay codes
#
# delays lists the 1 GHz delay of codes 0, 1, 2 and so on, in ps.
proc ::measure::code_figures {delays} {
    if {[llength $delays] < 2} {
        error "measure: code figures need two or more codes"
    }
    set steps {}
    foreach previous [lrange $delays 0 end-1] next [lrange $delays 1 end] {
        lappend steps [expr {$next - $previous}]
    }
    set longest [tcl::mathfunc::max {*}$delays]
    set shortest [tcl::mathfunc::min {*}$delays]
    if {$shortest <= 0} {
        error "measure: a code's delay is $shortest ps, not positive"
    }
    return [dict create delay_step_min_ps [tcl::mathfunc::min {*}$steps] \
                delay_ratio [expr {double($longest) / $shortest}] delay_max_ps $longest]
}

# First crossing of a level
#
# direction is rise or fall; returns the interpolated time, or an error where there is none after start.
proc ::measure::crossing {times values level direction start} {
    set previous {}
    foreach t $times v $values {
        if {$t < $start} {
            set previous {}
            continue
        }
        if {$previous ne {}} {
            lassign $previous t0 v0
            set rising [expr {$v0 < $level && $v >= $level}]
            set falling [expr {$v0 > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    error "measure: no $direction crossing of $level after $start"
}

proc ::measure::window {times values from to} {
    set picked {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend picked $v
        }
    }
    if {[llength $picked] < 2} {
        error "measure: fewer than two samples between $from and $to"
    }
    return $picked
}

proc ::measure::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Residual ringing of a step response
#
# The final value is the output's mean from 2.0 to 2.5 ns after the input's edge (its 50% crossing).
# The ratio is the largest deviation from it in that window over the largest deviation before it.
proc ::measure::ring_ratio {times input output {edge_start 0}} {
    set before [window $times $input [lindex $times 0] $edge_start]
    set after [window $times $input [expr {[lindex $times end] - 0.2e-9}] [lindex $times end]]
    set level [expr {([mean $before] + [mean $after]) / 2.0}]
    set direction [expr {[mean $after] > [mean $before] ? "rise" : "fall"}]
    set edge [crossing $times $input $level $direction $edge_start]
    if {[lindex $times end] < $edge + 2.5e-9} {
        error "measure: the run ends before 2.5 ns after the edge"
    }
    set final [mean [window $times $output [expr {$edge + 2.0e-9}] [expr {$edge + 2.5e-9}]]]
    set residual 0.0
    foreach value [window $times $output [expr {$edge + 2.0e-9}] [expr {$edge + 2.5e-9}]] {
        set residual [expr {max($residual, abs($value - $final))}]
    }
    set overshoot 0.0
    foreach value [window $times $output $edge [expr {$edge + 2.0e-9}]] {
        set overshoot [expr {max($overshoot, abs($value - $final))}]
    }
    if {$overshoot <= 0} {
        error "measure: the output does not move after the edge"
    }
    return [expr {$residual / $overshoot}]
}

# Delay of a tone through the cell
#
# Each wave is taken about its own mean over the window. Every rising crossing of the input is paired
# with the output's next crossing in the direction edge (fall for an inverting cell, rise for one that
# does not invert), and the delays are averaged.
proc ::measure::tone_delay {times input output from to {edge fall}} {
    if {$edge ni {rise fall}} {
        error "measure: the output edge must be rise or fall, not $edge"
    }
    set input_mean [mean [window $times $input $from $to]]
    set output_mean [mean [window $times $output $from $to]]
    set delays {}
    set start $from
    while {1} {
        if {[catch {crossing $times $input $input_mean rise $start} rising] || $rising > $to} {
            break
        }
        if {[catch {crossing $times $output $output_mean $edge $rising} response] || $response > $to} {
            break
        }
        lappend delays [expr {$response - $rising}]
        set start [expr {$rising + 1e-15}]
    }
    if {[llength $delays] == 0} {
        error "measure: no input rise followed by an output $edge between $from and $to"
    }
    return [mean $delays]
}

# Amplitude of one tone by correlation over whole cycles
#
# The window's ends are interpolated and its mean is taken out first, because a window that misses
# part of a cycle would otherwise let the wave's DC level leak into the result.
proc ::measure::tone_amplitude {times values frequency from cycles} {
    variable pi
    set to [expr {$from + $cycles / double($frequency)}]
    if {[lindex $times end] < $to * (1 - 1e-9) || [lindex $times 0] > $from} {
        error "measure: the data does not cover $from to $to"
    }

    # collect the window with its ends
    set points [list [list $from [value_at $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [value_at $times $values [expr {min($to, [lindex $times end])}]]]

    # take out the mean
    set area 0.0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $next t1 v1
        set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    set level [expr {$area / ($to - $from)}]

    # correlate with the tone
    set sine 0.0
    set cosine 0.0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $next t1 v1
        set step [expr {$t1 - $t0}]
        set middle [expr {($t1 + $t0) / 2.0}]
        set average [expr {($v0 + $v1) / 2.0 - $level}]
        set sine [expr {$sine + $average * sin(2 * $pi * $frequency * $middle) * $step}]
        set cosine [expr {$cosine + $average * cos(2 * $pi * $frequency * $middle) * $step}]
    }
    return [expr {2.0 * hypot($sine, $cosine) / ($to - $from)}]
}

# Input 1 dB compression point
#
# powers in dBm rise; gains in dB. The small-signal gain is the gain at the lowest power.
# Returns the interpolated power, or an error where the gain never falls 1 dB within the sweep.
proc ::measure::p1db {powers gains} {
    if {[llength $powers] < 2 || [llength $powers] != [llength $gains]} {
        error "measure: P1dB needs two or more matching powers and gains"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < [llength $powers]} {incr i} {
        set p0 [lindex $powers [expr {$i - 1}]]
        set p1 [lindex $powers $i]
        if {$p1 <= $p0} {
            error "measure: powers must rise"
        }
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g1 <= $target} {
            return [expr {$p0 + ($target - $g0) * ($p1 - $p0) / ($g1 - $g0)}]
        }
    }
    error "measure: the gain stays within 1 dB up to [lindex $powers end] dBm, so P1dB lies beyond the sweep"
}

# Wake-up settling time
#
# Cycle by cycle from release, each amplitude is compared with the settled run's amplitude over the same
# cycles. Returns the time from release to the start of the first cycle after which every cycle stays
# within tolerance_db.
proc ::measure::settle_time {times values settled_times settled_values frequency release to {tolerance_db 0.5}} {
    set period [expr {1.0 / $frequency}]
    set cycles [expr {int(floor(($to - $release) / $period + 1e-6))}]
    if {$cycles < 2} {
        error "measure: fewer than two cycles between release and $to"
    }
    set settled_from {}
    for {set k 0} {$k < $cycles} {incr k} {
        set from [expr {$release + $k * $period}]
        set amplitude [tone_amplitude $times $values $frequency $from 1]
        set reference [tone_amplitude $settled_times $settled_values $frequency $from 1]
        if {$reference <= 0} {
            error "measure: the settled run has no tone at [expr {$from * 1e9}] ns"
        }
        set off [expr {$amplitude > 0 ? abs(20 * log10($amplitude / $reference)) : 1e9}]
        if {$off > $tolerance_db} {
            set settled_from {}
        } elseif {$settled_from eq {}} {
            set settled_from $from
        }
    }
    if {$settled_from eq {} || $settled_from > $to - 2 * $period} {
        error "measure: the tone has not settled within $tolerance_db dB by [expr {$to * 1e9}] ns"
    }
    return [expr {$settled_from - $release}]
}

# Largest sag of a pin's level after a release
#
# The level is the mean over whole tone periods, so a tone riding on the pin cancels. The reference
# is the mean over the cycles before release; returns the largest fall below it over the cycles from
# release to to (0 where the level never falls).
proc ::measure::largest_dip {times values frequency release to {before_cycles 10}} {
    set period [expr {1.0 / $frequency}]
    set reference [mean [window $times $values [expr {$release - $before_cycles * $period}] $release]]
    set cycles [expr {int(floor(($to - $release) / $period + 1e-6))}]
    if {$cycles < 1} {
        error "measure: no whole cycle between release and $to"
    }
    set dip 0.0
    for {set k 0} {$k < $cycles} {incr k} {
        set from [expr {$release + $k * $period}]
        set level [mean [window $times $values $from [expr {$from + $period}]]]
        if {$reference - $level > $dip} {
            set dip [expr {$reference - $level}]
        }
    }
    return $dip
}

# Phase margin and unity-gain frequency of a loop gain
#
# The loop gain must carry the loop's own sign (T = -v_return/v_inject for negative feedback), so that
# its phase starts near 0 degrees at the lowest frequency of the sweep.
proc ::measure::loop_margin {freqs reals imags} {
    variable pi
    set gains [gain_db $reals $imags]
    set phases [phase $reals $imags]
    if {[lindex $gains 0] <= 0} {
        error "measure: the loop gain starts below 0 dB ([lindex $gains 0] dB)"
    }
    if {abs([lindex $phases 0]) > $pi / 2} {
        error "measure: the loop gain starts at [expr {[lindex $phases 0] * 180 / $pi}] degrees, not near 0, so its sign or the sweep's start is wrong"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set angle [expr {($p0 + $share * ($p1 - $p0)) * 180.0 / $pi}]
            return [dict create unity_gain_mhz [expr {$unity / 1e6}] phase_margin_deg [expr {180.0 + $angle}]]
        }
    }
    error "measure: the loop gain never falls through 0 dB"
}

# Print figures for the sign-off tool
proc ::measure::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
