#!/usr/bin/env tclsh
# Sibtau datasheet plots

package require json
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_cold fast_hot slow_hot}
    variable codes {0 1 2 3 4 5 6 7}
    variable compared {0 4 7}
    variable tone_frequency 1e9
    variable width 640
    variable height 400
    variable largest_bytes 100000
    variable colours {#1f3b73 #2c5f9e #3a82b8 #4ba3a8 #6bbf7a #a6c64c #e0a030 #d0542c}
}

# Find a bench's folder at one corner
proc ::plots::bench_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory [file join $run spec]]} {
        error "plots: $run holds no spec folder, so it is no signoff run or sim folder"
    }
    if {![file isdirectory [file join $run spec $bench]]} {
        error "plots: $run has no $bench bench"
    }
    if {![file isdirectory $folder]} {
        error "plots: $run has no $bench run at $corner"
    }
    return $folder
}

# Read a figure that a bench printed
proc ::plots::printed_figure {path name} {
    if {![file readable $path]} {
        error "plots: no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "plots: $path prints '$name = $value', not a number"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "plots: $path prints [llength $values] '$name' lines, not one"
    }
    return [lindex $values 0]
}

# Delay and gain of one code's sweep
proc ::plots::code_response {path} {
    set table [::measure::read_table $path]
    set freqs [::measure::column $table frequency]
    set reals [::measure::column $table h.re]
    set imags [::measure::column $table h.im]
    set ghz {}
    foreach f $freqs {
        lappend ghz [expr {$f / 1e9}]
    }
    set delays {}
    foreach delay [::measure::group_delay $freqs $reals $imags] {
        lappend delays [expr {$delay * 1e12}]
    }
    return [dict create frequency_ghz $ghz delay_ps $delays gain_db [::measure::gain_db $reals $imags]]
}

# Step response around the input's edge
#
# Each wave is taken from its own level before the edge, in mV, and time runs from the input's
# 50% crossing, in ns.
proc ::plots::step_response {path} {
    set table [::measure::read_table $path]
    set times [::measure::column $table time]
    set input [::measure::column $table v(in)]
    set output [::measure::column $table v(out)]
    set start [lindex $times 0]
    set before_in [::measure::mean [::measure::window $times $input $start [expr {$start + 0.5e-9}]]]
    set before_out [::measure::mean [::measure::window $times $output $start [expr {$start + 0.5e-9}]]]
    set after_in [::measure::mean [::measure::window $times $input [expr {[lindex $times end] - 0.2e-9}] [lindex $times end]]]
    set level [expr {($before_in + $after_in) / 2.0}]
    set direction [expr {$after_in > $before_in ? "rise" : "fall"}]
    set edge [::measure::crossing $times $input $level $direction [expr {$start + 0.5e-9}]]
    set result [dict create time_ns {} in_mv {} out_mv {}]
    foreach t $times vin $input vout $output {
        dict lappend result time_ns [expr {($t - $edge) * 1e9}]
        dict lappend result in_mv [expr {($vin - $before_in) * 1e3}]
        dict lappend result out_mv [expr {($vout - $before_out) * 1e3}]
    }
    return $result
}

# Lowest and highest value in each period of a tone
#
# A band between the two shows the tone's envelope and its level together. A correlation would read
# a fast step of the level as a burst of tone. It is done in one pass because the wake-up run holds
# tens of thousands of samples.
proc ::plots::swing {times values frequency from} {
    set period [expr {1.0 / $frequency}]
    set lows {}
    set highs {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        set index [expr {int(floor(($t - $from) / $period))}]
        if {![dict exists $lows $index]} {
            dict set lows $index $v
            dict set highs $index $v
        } elseif {$v < [dict get $lows $index]} {
            dict set lows $index $v
        } elseif {$v > [dict get $highs $index]} {
            dict set highs $index $v
        }
    }
    set last [expr {int(floor(([lindex $times end] - $from) / $period + 1e-6))}]
    set result {}
    for {set index 0} {$index < $last} {incr index} {
        if {![dict exists $lows $index]} {
            error "plots: no sample in period $index of the tone"
        }
        lappend result [list [expr {$from + ($index + 0.5) * $period}] [dict get $lows $index] [dict get $highs $index]]
    }
    if {[llength $result] < 2} {
        error "plots: fewer than two whole periods of the tone"
    }
    return $result
}

# Wake-up waves from pd's fall
proc ::plots::wake_waves {folder} {
    variable tone_frequency
    set woken [::measure::read_table [file join $folder wake.dat]]
    set settled [::measure::read_table [file join $folder settled.dat]]
    set times [::measure::column $woken time]
    set pd [::measure::column $woken v(pd)]
    set supply [tcl::mathfunc::max {*}$pd]
    set release [::measure::crossing $times $pd [expr {$supply / 2.0}] fall 0]

    # keep about 2000 points of the pins, which is finer than the picture
    set step [expr {max(1, [llength $times] / 2000)}]
    set pins [dict create time_ns {} pd {} bias_en {} ready {}]
    set bias_en [::measure::column $woken v(bias_en)]
    set ready [::measure::column $woken v(ready)]
    for {set i 0} {$i < [llength $times]} {incr i $step} {
        dict lappend pins time_ns [expr {([lindex $times $i] - $release) * 1e9}]
        dict lappend pins pd [expr {[lindex $pd $i] / $supply}]
        dict lappend pins bias_en [expr {[lindex $bias_en $i] / $supply}]
        dict lappend pins ready [expr {[lindex $ready $i] / $supply}]
    }

    # take the swings from ten periods before release
    set from [expr {$release - 10.0 / $tone_frequency}]
    set output {}
    foreach period [swing $times [::measure::column $woken v(out)] $tone_frequency $from] {
        lassign $period t low high
        lappend output [list [expr {($t - $release) * 1e9}] $low $high]
    }
    set reference {}
    foreach period [swing [::measure::column $settled time] [::measure::column $settled v(out_ref)] \
                        $tone_frequency $from] {
        lassign $period t low high
        lappend reference [list [expr {($t - $release) * 1e9}] $low $high]
    }
    return [dict create pins $pins output $output reference $reference]
}

# Model and cell delays at every corner
#
# The model bench is a command, so its figures are in its command log.
proc ::plots::model_delays {run} {
    variable corners
    variable compared
    set result {}
    foreach corner $corners {
        set log [file join [bench_folder $run model $corner] command.log]
        foreach code $compared {
            dict set result $corner $code model [printed_figure $log delay_code${code}_ps]
            dict set result $corner $code cell [printed_figure $log cell_delay_code${code}_ps]
        }
    }
    return $result
}

# Describe the run in the picture's caption
proc ::plots::run_origin {run corner} {
    variable root
    set folder [file normalize $run]
    if {[string first "$root/" $folder] == 0} {
        set folder [string range $folder [string length "$root/"] end]
    }
    set report [file join $run report.json]
    if {[file exists $report]} {
        set handle [open $report r]
        set text [read $handle]
        close $handle
        if {[catch {::json::json2dict $text} fields] || ![dict exists $fields name]} {
            error "plots: cannot read the run's name from $report"
        }
        set origin "signoff run signoff/[dict get $fields name].toml"
    } else {
        set origin "signoff sim into $folder"
    }

    # tell drawn blocks from schematic ones by the netlists the run simulated
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $run netlists] sibtau*.spice]] {
        set name [file rootname [file tail $path]]
        if {[string match *.schematic $name]} {
            lappend schematic [file rootname $name]
        } else {
            lappend extracted $name
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "plots: $run has no netlists folder to tell extracted blocks from schematic ones"
    }
    if {[llength $extracted] == 0} {
        set netlists "every block schematic"
    } elseif {[llength $schematic] == 0} {
        set netlists "every block extracted"
    } else {
        set names {}
        foreach name $extracted {
            lappend names [string map {sibtau_ {}} $name]
        }
        set netlists "[join $names {, }] extracted, other blocks schematic"
    }
    return "tools/plots.tcl, $origin, $corner, $netlists"
}

# Write columns as a gnuplot data block
proc ::plots::block {name columns} {
    set lines [list "\$$name << EOD"]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.6g [lindex $column $i]]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines "\n"]
}

proc ::plots::rows_block {name rows} {
    set columns {}
    foreach row $rows {
        set index 0
        foreach value $row {
            lset columns $index [concat [lindex $columns $index] [list $value]]
            incr index
        }
    }
    return [block $name $columns]
}

# Run gnuplot into a picture
#
# The picture is written beside its final name and moved there only when gnuplot succeeds, so a
# failed run leaves no empty or half-drawn plot behind.
proc ::plots::draw {path caption script} {
    variable width
    variable height
    variable largest_bytes
    set partial "$path.partial"
    file delete -force $partial
    set header [list \
        "set terminal pngcairo size $width,$height font 'sans,9' noenhanced" \
        "set output '$partial'" \
        "set label 100 \"$caption\" at screen 0.01, screen 0.02 font ',7' textcolor rgb '#606060' front"]
    set text [join [concat $header [list $script "unset output"]] "\n"]
    # take any word from gnuplot as a failure, because it draws on after a warning
    if {[catch {exec gnuplot << $text 2>@1} message] || [string trim $message] ne ""} {
        file delete -force $partial
        error "plots: gnuplot failed on [file tail $path]: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        file delete -force $partial
        error "plots: gnuplot wrote no [file tail $path]"
    }
    if {[file size $partial] > $largest_bytes} {
        set size [file size $partial]
        file delete -force $partial
        error "plots: [file tail $path] is $size bytes, more than $largest_bytes"
    }
    file rename -force $partial $path
    puts "plots: wrote $path ([file size $path] bytes)"
}

# Delay and gain at every code
proc ::plots::delay_gain {run out} {
    variable codes
    variable colours
    set folder [bench_folder $run codes tt]
    set blocks {}
    set delay_at_1g {}
    set responses {}
    foreach code $codes {
        set path [file join $folder code$code.dat]
        set response [code_response $path]
        dict set responses $code $response
        lappend delay_at_1g [::measure::value_at [dict get $response frequency_ghz] [dict get $response delay_ps] 1.0]
        lappend blocks [block code$code [list [dict get $response frequency_ghz] [dict get $response delay_ps] \
                                             [dict get $response gain_db]]]
    }

    # scale the delay to twice the longest 1 GHz delay and say where curves leave the axis
    set top [expr {50 * ceil(2 * [tcl::mathfunc::max {*}$delay_at_1g] / 50.0)}]
    set low_edge {}
    set high_edge {}
    dict for {code response} $responses {
        foreach f [dict get $response frequency_ghz] delay [dict get $response delay_ps] {
            if {$delay >= 0 && $delay <= $top} {
                continue
            }
            if {$f < 1.0} {
                set low_edge [expr {$low_edge eq {} ? $f : max($low_edge, $f)}]
            } else {
                set high_edge [expr {$high_edge eq {} ? $f : min($high_edge, $f)}]
            }
        }
    }
    set notes {}
    if {$low_edge ne {}} {
        lappend notes [format "off scale below %.2g GHz" $low_edge]
    }
    if {$high_edge ne {}} {
        lappend notes [format "off scale above %.2g GHz" $high_edge]
    }

    set delay_lines {}
    set gain_lines {}
    foreach code $codes colour $colours {
        lappend delay_lines "\$code$code using 1:2 with lines linewidth 1.5 linecolor rgb '$colour' title 'code $code'"
        lappend gain_lines "\$code$code using 1:3 with lines linewidth 1.5 linecolor rgb '$colour' notitle"
    }
    set script [join $blocks "\n"]
    append script "
set multiplot
set logscale x
set xrange \[0.1:10\]
set grid xtics mxtics ytics linecolor rgb '#d8d8d8'
set object 1 rectangle from 0.5, graph 0 to 4, graph 1 behind fillcolor rgb '#f0f0f0' fillstyle solid noborder
set lmargin at screen 0.11
set rmargin at screen 0.84
set key at screen 0.99, screen 0.93 right top spacing 1.1 samplen 2
set origin 0, 0.53
set size 1, 0.45
set tmargin at screen 0.96
set bmargin at screen 0.56
set format x ''
set ylabel 'group delay (ps)'
set yrange \[0:$top\]
set label 1 '[join $notes {, }]' at graph 0.98, graph 0.9 right font ',8'
set label 2 '0.5 to 4 GHz' at 0.52, graph 0.08 font ',8' textcolor rgb '#808080'
plot [join $delay_lines {, }]
unset label 1
unset label 2
unset label 100
unset key
set tmargin at screen 0.52
set bmargin at screen 0.13
set format x '%g'
set xlabel 'frequency (GHz)' offset 0, 0.5
set ylabel 'gain, out over in (dB)'
set autoscale y
plot [join $gain_lines {, }]
unset multiplot
"
    draw [file join $out delay_gain.png] [run_origin $run tt] $script
}

# Step response of every code
#
# The codes differ by a few ps on a 100 ps edge, so a second panel shows the edge alone.
proc ::plots::step {run out} {
    variable codes
    variable colours
    set folder [bench_folder $run step tt]
    set blocks {}
    set whole {}
    set edge {}
    foreach code $codes colour $colours {
        set response [step_response [file join $folder step$code.dat]]
        lappend blocks [block step$code [list [dict get $response time_ns] [dict get $response in_mv] \
                                             [dict get $response out_mv]]]
        lappend whole "\$step$code using 1:3 with lines linewidth 1.2 linecolor rgb '$colour' title 'out, code $code'"
        lappend edge "\$step$code using 1:3 with lines linewidth 1.2 linecolor rgb '$colour' notitle"
    }
    lappend whole "\$step0 using 1:2 axes x1y2 with lines linewidth 1.2 dashtype 2 linecolor rgb '#202020' title 'in (right axis)'"
    set script [join $blocks "\n"]
    append script "
set multiplot
set grid linecolor rgb '#d8d8d8'
set tmargin at screen 0.95
set bmargin at screen 0.15
set lmargin at screen 0.09
set rmargin at screen 0.47
set key at screen 0.99, screen 0.93 right top spacing 1.1 samplen 2
set xlabel 'time from the input step (ns)' offset 0, 0.5
set ylabel 'out, change from before the step (mV)'
set y2label 'in (mV)' offset -1, 0
set y2tics
set ytics nomirror
set xrange \[-0.5:2.5\]
plot [join $whole {, }]
unset label 100
unset y2label
unset y2tics
set ytics mirror
unset ylabel
set lmargin at screen 0.58
set rmargin at screen 0.76
set xrange \[-0.05:0.35\]
set xtics 0.1
set xlabel 'edge (ns)'
plot [join $edge {, }]
unset multiplot
"
    draw [file join $out step.png] [run_origin $run tt] $script
}

# Wake-up from pd's fall
proc ::plots::wake {run out} {
    set folder [bench_folder $run wake tt]
    set waves [wake_waves $folder]
    set settle [printed_figure [file join $folder post.log] settle_ns]
    set pins [dict get $waves pins]
    set blocks [list [block pins [list [dict get $pins time_ns] [dict get $pins pd] [dict get $pins bias_en] \
                                      [dict get $pins ready]]] \
                    [rows_block output [dict get $waves output]] \
                    [rows_block reference [dict get $waves reference]]]
    set script [join $blocks "\n"]
    append script "
set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.80
set grid xtics ytics linecolor rgb '#d8d8d8'
set xrange \[-10:*\]
set key at screen 0.99, screen 0.93 right top spacing 1.1 samplen 2
set arrow 1 from $settle, graph 0 to $settle, graph 1 nohead dashtype 3 linecolor rgb '#c03030'
set tmargin at screen 0.96
set bmargin at screen 0.64
set format x ''
set ylabel 'pins'
set yrange \[-0.2:4.6\]
set ytics ('pd' 0.5, 'bias_en' 2, 'ready' 3.5)
plot \$pins using 1:(\$2) with lines linewidth 1.5 linecolor rgb '#202020' title 'pd', \\
     \$pins using 1:(\$3 + 1.5) with lines linewidth 1.5 linecolor rgb '#2c5f9e' title 'bias_en', \\
     \$pins using 1:(\$4 + 3) with lines linewidth 1.5 linecolor rgb '#6bbf7a' title 'ready'
unset label 100
set tmargin at screen 0.60
set bmargin at screen 0.13
set format x '%g'
set xlabel 'time from pd falling (ns)' offset 0, 0.5
set ylabel 'out, swing in each period (V)'
set key at screen 0.99, screen 0.58 right top spacing 1.1 samplen 2
set autoscale y
set ytics auto
set label 1 sprintf('within 0.5 dB at %.0f ns', $settle) at $settle, graph 0.9 offset 1, 0 font ',8' textcolor rgb '#c03030'
plot \$output using 1:2:3 with filledcurves fillcolor rgb '#d0542c' fillstyle solid 0.8 noborder title 'out', \\
     \$reference using 1:2 with lines linewidth 1 dashtype 2 linecolor rgb '#404040' title 'out, settled', \\
     \$reference using 1:3 with lines linewidth 1 dashtype 2 linecolor rgb '#404040' notitle
unset multiplot
"
    draw [file join $out wake.png] [run_origin $run tt] $script
}

# Model against cell at every corner
proc ::plots::model {run out} {
    variable corners
    variable compared
    variable colours
    set delays [model_delays $run]
    set blocks {}
    set lines {}
    set index 0
    foreach corner $corners colour {#202020 #3a82b8 #e0a030 #d0542c} {
        set model {}
        set cell {}
        foreach code $compared {
            lappend model [dict get $delays $corner $code model]
            lappend cell [dict get $delays $corner $code cell]
        }
        lappend blocks [block $corner [list $compared $cell $model]]
        lappend lines "\$$corner using 1:2 with linespoints linewidth 1.5 pointtype 7 linecolor rgb '$colour' title '$corner, cell'"
        lappend lines "\$$corner using 1:3 with linespoints linewidth 1.5 dashtype 2 pointtype 6 pointsize 1.4 linecolor rgb '$colour' title '$corner, model'"
    }
    set script [join $blocks "\n"]
    append script "
set lmargin at screen 0.11
set rmargin at screen 0.74
set tmargin at screen 0.95
set bmargin at screen 0.15
set grid linecolor rgb '#d8d8d8'
set key at screen 0.99, screen 0.93 right top spacing 1.1 samplen 2.5
set xlabel 'delay code' offset 0, 0.5
set ylabel '1 GHz group delay (ps)'
set xrange \[-0.5:7.5\]
set xtics ([join [lmap code $compared {format "'%d' %d" $code $code}] {, }])
plot [join $lines {, }]
"
    draw [file join $out model.png] [run_origin $run "[join $corners {, }]"] $script
}

proc ::plots::main {arguments} {
    variable root
    set out [file join $root doc plots]
    if {[lindex $arguments 0] eq "-out"} {
        set out [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set run [file join $root build signoff sibtau]
    if {[llength $arguments] > 0} {
        set run [lindex $arguments 0]
    }
    set plots [lrange $arguments 1 end]
    if {[llength $plots] == 0} {
        set plots {delay_gain step wake model}
    }
    foreach plot $plots {
        if {$plot ni {delay_gain step wake model}} {
            error "usage: plots.tcl \[-out FOLDER\] \[RUN_FOLDER \[delay_gain|step|wake|model ...\]\]"
        }
    }
    if {![file isdirectory $run]} {
        error "plots: no run folder $run"
    }
    if {[catch {exec gnuplot --version} version]} {
        error "plots: gnuplot cannot run ($version)"
    }
    file mkdir $out
    puts "plots: from $run into $out"
    foreach plot $plots {
        puts "plots: $plot"
        $plot $run $out
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::plots::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
