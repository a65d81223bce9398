# Tests of the bench measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools measure.tcl]

set pi [expr {acos(-1.0)}]

# Build a frequency response
proc response {freqs function} {
    set reals {}
    set imags {}
    foreach f $freqs {
        lassign [$function $f] re im
        lappend reals $re
        lappend imags $im
    }
    return [list $reals $imags]
}

proc sweep {low high count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low * pow($high / $low, $i / double($count - 1))}]
    }
    if {[lsearch -exact $result 1e9] < 0} {
        lappend result 1e9
    }
    return [lsort -real $result]
}

proc pure_delay {f} {
    global pi
    set angle [expr {-2 * $pi * $f * 80e-12}]
    return [list [expr {0.5 * cos($angle)}] [expr {0.5 * sin($angle)}]]
}

proc pure_advance {f} {
    global pi
    set angle [expr {2 * $pi * $f * 80e-12}]
    return [list [expr {cos($angle)}] [expr {sin($angle)}]]
}

# Second-order all-pass, inverting, w0 = 2 pi 5 GHz, Q = 1/sqrt(3)
proc all_pass {f} {
    global pi
    set w [expr {2 * $pi * $f}]
    set w0 [expr {2 * $pi * 5e9}]
    set q [expr {1 / sqrt(3)}]
    set real_part [expr {$w0 * $w0 - $w * $w}]
    set imag_part [expr {$w * $w0 / $q}]
    # H = -(real - j imag) / (real + j imag)
    set denominator [expr {$real_part * $real_part + $imag_part * $imag_part}]
    set re [expr {-($real_part * $real_part - $imag_part * $imag_part) / $denominator}]
    set im [expr {2 * $real_part * $imag_part / $denominator}]
    return [list $re $im]
}

# Delay with a gain that rises or falls across the band
proc tilted_up {f} {
    lassign [pure_delay $f] re im
    set scale [expr {pow(10, (-3 + 2 * ($f - 0.5e9) / 3.5e9) / 20.0) / 0.5}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

proc tilted_down {f} {
    lassign [pure_delay $f] re im
    set scale [expr {pow(10, (-1 - 2 * ($f - 0.5e9) / 3.5e9) / 20.0) / 0.5}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

# Group delay
set freqs [sweep 0.1e9 10e9 401]

test ac-pure-delay {a pure 80 ps delay reads 80 ps, flat, at -6 dB} -body {
    lassign [response $freqs pure_delay] reals imags
    set figures [::measure::ac_figures $freqs $reals $imags]
    list [format %.2f [dict get $figures delay_1g_ps]] [format %.3f [dict get $figures delay_dev_pct]] \
        [format %.3f [dict get $figures gain_flat_db]] [format %.2f [dict get $figures gain_min_db]]
} -result {80.00 0.000 0.000 -6.02}

test ac-all-pass {the all-pass delay matches its formula within 0.5%} -body {
    lassign [response $freqs all_pass] reals imags
    set figures [::measure::ac_figures $freqs $reals $imags]
    # tau = 2 sin^2... written as 2 (w0/Q)(w0^2 + w^2) / ((w0^2 - w^2)^2 + (w w0/Q)^2)
    set w [expr {2 * $pi * 1e9}]
    set w0 [expr {2 * $pi * 5e9}]
    set q [expr {1 / sqrt(3)}]
    set expected [expr {2 * ($w0 / $q) * ($w0 * $w0 + $w * $w) / (pow($w0 * $w0 - $w * $w, 2) + pow($w * $w0 / $q, 2)) * 1e12}]
    expr {abs([dict get $figures delay_1g_ps] / $expected - 1) < 0.005}
} -result 1

test ac-all-pass-deviation {the all-pass delay deviation over the band is that of its formula} -body {
    lassign [response $freqs all_pass] reals imags
    set figures [::measure::ac_figures $freqs $reals $imags]
    set w0 [expr {2 * $pi * 5e9}]
    set q [expr {1 / sqrt(3)}]
    foreach f {0.5e9 1e9 4e9} {
        set w [expr {2 * $pi * $f}]
        lappend taus [expr {2 * ($w0 / $q) * ($w0 * $w0 + $w * $w) / (pow($w0 * $w0 - $w * $w, 2) + pow($w * $w0 / $q, 2))}]
    }
    set expected [expr {100 * abs([lindex $taus 2] - [lindex $taus 1]) / [lindex $taus 1]}]
    expr {abs([dict get $figures delay_dev_pct] - $expected) < 0.1}
} -result 1

# Delay with a bump at one edge of the band, built by integrating the delay into a phase
proc bumped {freqs centre} {
    global pi
    set reals {}
    set imags {}
    set phase 0.0
    set previous [lindex $freqs 0]
    foreach f $freqs {
        set delay [expr {80e-12 + 20e-12 * exp(-pow(($f - $centre) / 0.05e9, 2))}]
        set phase [expr {$phase - 2 * $pi * $delay * ($f - $previous)}]
        set previous $f
        lappend reals [expr {0.5 * cos($phase)}]
        lappend imags [expr {0.5 * sin($phase)}]
    }
    return [list $reals $imags]
}

set fine {}
for {set i 0} {$i <= 4000} {incr i} {
    lappend fine [expr {0.1e9 + $i * 2.5e6}]
}

test ac-bump-low {a 20 ps bump at 0.6 GHz reads 25% of deviation} -body {
    lassign [bumped $fine 0.6e9] reals imags
    set figures [::measure::ac_figures $fine $reals $imags]
    format %.0f [dict get $figures delay_dev_pct]
} -result 25

test ac-bump-high {a 20 ps bump at 3.8 GHz reads the same} -body {
    lassign [bumped $fine 3.8e9] reals imags
    set figures [::measure::ac_figures $fine $reals $imags]
    format %.0f [dict get $figures delay_dev_pct]
} -result 25

test ac-advance-fails {a negative delay is refused} -body {
    lassign [response $freqs pure_advance] reals imags
    ::measure::ac_figures $freqs $reals $imags
} -returnCodes error -match glob -result {*not positive*}

test ac-gain-rising {a gain rising from -3 to -1 dB reads 2 dB of ripple and -3 dB least} -body {
    lassign [response $freqs tilted_up] reals imags
    set figures [::measure::ac_figures $freqs $reals $imags]
    list [format %.1f [dict get $figures gain_flat_db]] [format %.1f [dict get $figures gain_min_db]]
} -result {2.0 -3.0}

test ac-gain-falling {a gain falling from -1 to -3 dB reads the same} -body {
    lassign [response $freqs tilted_down] reals imags
    set figures [::measure::ac_figures $freqs $reals $imags]
    list [format %.1f [dict get $figures gain_flat_db]] [format %.1f [dict get $figures gain_min_db]]
} -result {2.0 -3.0}

test ac-band-missing {a sweep that misses the band fails} -body {
    set short [sweep 0.1e9 1.2e9 50]
    lassign [response $short pure_delay] reals imags
    ::measure::ac_figures $short $reals $imags
} -returnCodes error -match glob -result {*does not cover*}

# Codes
test codes-rising {a rising set of delays gives its least step, ratio and longest} -body {
    set figures [::measure::code_figures {50 54 59 63 68 72 77 80}]
    list [dict get $figures delay_step_min_ps] [format %.3f [dict get $figures delay_ratio]] [dict get $figures delay_max_ps]
} -result {3 1.600 80}

test codes-dip-early {a fall between the first codes is found} -body {
    dict get [::measure::code_figures {50 49 59 63 68 72 77 80}] delay_step_min_ps
} -result -1

test codes-dip-late {a fall between the last codes is found} -body {
    dict get [::measure::code_figures {50 54 59 63 68 72 81 80}] delay_step_min_ps
} -result -1

test codes-peak-inside {the longest delay is found where it is not the last code} -body {
    dict get [::measure::code_figures {50 54 59 90 68 72 77 80}] delay_max_ps
} -result 90

# Step ringing
proc ringing {step_up} {
    global pi
    set times {}
    set input {}
    set output {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        set after [expr {$t - 1e-9}]
        set level [expr {$after < 0 ? 0.0 : ($after < 30e-12 ? $after / 30e-12 : 1.0)}]
        set sign [expr {$step_up ? 1.0 : -1.0}]
        lappend input [expr {0.5 + $sign * 0.01 * $level}]
        set edge [expr {1e-9 + 15e-12}]
        set y [expr {$t < $edge ? 0.3 : 0.3 - $sign * 0.005 * (1 - cos(2 * $pi * 4e9 * ($t - $edge)) * exp(-($t - $edge) / 0.5e-9))}]
        lappend output $y
    }
    return [list $times $input $output]
}

test ring-rising {a 4 GHz ring with a 0.5 ns decay reads exp(-4) after 2 ns} -body {
    lassign [ringing 1] times input output
    set ratio [::measure::ring_ratio $times $input $output 0.5e-9]
    expr {abs($ratio / exp(-4.0) - 1) < 0.05}
} -result 1

test ring-falling {a falling step reads the same} -body {
    lassign [ringing 0] times input output
    set ratio [::measure::ring_ratio $times $input $output 0.5e-9]
    expr {abs($ratio / exp(-4.0) - 1) < 0.05}
} -result 1

test ring-short-run {a run that ends too soon fails} -body {
    lassign [ringing 1] times input output
    ::measure::ring_ratio [lrange $times 0 2500] [lrange $input 0 2500] [lrange $output 0 2500] 0.5e-9
} -returnCodes error -match glob -result {*ends before*}

# Tone delay
proc tone {sign delay amplitude} {
    global pi
    set times {}
    set input {}
    set output {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend times $t
        lappend input [expr {0.9 + 0.05 * sin(2 * $pi * 1e9 * $t)}]
        lappend output [expr {0.3 + $sign * $amplitude * sin(2 * $pi * 1e9 * ($t - $delay))}]
    }
    return [list $times $input $output]
}

test tone-inverting {an inverted copy 80 ps late reads 80 ps} -body {
    lassign [tone -1 80e-12 0.02] times input output
    format %.1f [expr {[::measure::tone_delay $times $input $output 2e-9 9e-9] * 1e12}]
} -result 80.0

test tone-not-inverting {a copy that is not inverted reads half a period more} -body {
    lassign [tone 1 80e-12 0.02] times input output
    format %.1f [expr {[::measure::tone_delay $times $input $output 2e-9 9e-9] * 1e12}]
} -result 580.0

test tone-rise {with rising output edges, a copy 80 ps late reads 80 ps} -body {
    lassign [tone 1 80e-12 0.02] times input output
    format %.1f [expr {[::measure::tone_delay $times $input $output 2e-9 9e-9 rise] * 1e12}]
} -result 80.0

test tone-rise-inverted {with rising output edges, an inverted copy reads half a period more} -body {
    lassign [tone -1 80e-12 0.02] times input output
    format %.1f [expr {[::measure::tone_delay $times $input $output 2e-9 9e-9 rise] * 1e12}]
} -result 580.0

test tone-bad-edge {an output edge other than rise or fall fails} -body {
    lassign [tone 1 80e-12 0.02] times input output
    ::measure::tone_delay $times $input $output 2e-9 9e-9 both
} -returnCodes error -match glob -result {*must be rise or fall*}

test tone-flat-output {an output with no tone fails} -body {
    lassign [tone -1 80e-12 0.0] times input output
    ::measure::tone_delay $times $input $output 2e-9 9e-9
} -returnCodes error -match glob -result {*no input rise followed*}

test tone-amplitude {a 20 mV tone reads 20 mV} -body {
    lassign [tone -1 80e-12 0.02] times input output
    format %.4f [::measure::tone_amplitude $times $output 1e9 2e-9 5]
} -result 0.0200

test tone-amplitude-offset {a tone on a large DC level, sampled off the cycle grid, reads its amplitude} -body {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {0.0137e-9 + $i * 20.3e-12}]
        lappend times $t
        lappend values [expr {0.24 + 0.004 * sin(2 * $pi * 2e9 * $t + 0.7)}]
    }
    expr {abs([::measure::tone_amplitude $times $values 2e9 5e-9 6] / 0.004 - 1) < 0.02}
} -result 1

# Compression
test p1db-interpolated {the 1 dB point lies between the samples that straddle it} -body {
    format %.2f [::measure::p1db {-10 -9 -8 -7 -6 -5} {10 10 9.9 9.5 8.5 7}]
} -result -6.50

test p1db-expanding-first {a gain that first rises is still judged from the lowest power} -body {
    format %.2f [::measure::p1db {-10 -9 -8 -7 -6 -5} {10 10.4 10.2 9.5 9.0 7}]
} -result -6.00

test p1db-never {a gain that never falls 1 dB fails} -body {
    ::measure::p1db {-10 -9 -8} {10 9.8 9.5}
} -returnCodes error -match glob -result {*beyond the sweep*}

# Wake settling
proc burst {start} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i <= 30000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        set amplitude [expr {$t < $start ? 0.002 : 0.02}]
        lappend values [expr {0.3 + $amplitude * sin(2 * $pi * 1e9 * $t)}]
    }
    return [list $times $values]
}

test settle-step {a tone that reaches full amplitude 50 ns after release reads 50 ns} -body {
    lassign [burst 150e-9] times values
    lassign [burst 0] settled_times settled_values
    format %.1f [expr {[::measure::settle_time $times $values $settled_times $settled_values 1e9 100e-9 290e-9] * 1e9}]
} -result 50.0

test settle-later {a tone that reaches it 120 ns after release reads 120 ns} -body {
    lassign [burst 220e-9] times values
    lassign [burst 0] settled_times settled_values
    format %.1f [expr {[::measure::settle_time $times $values $settled_times $settled_values 1e9 100e-9 290e-9] * 1e9}]
} -result 120.0

test settle-never {a tone that never settles fails} -body {
    lassign [burst 1e-6] times values
    lassign [burst 0] settled_times settled_values
    ::measure::settle_time $times $values $settled_times $settled_values 1e9 100e-9 290e-9
} -returnCodes error -match glob -result {*not settled*}

# Loop margin
proc two_pole {gain p1 p2 sign} {
    global pi
    set freqs [sweep 1 1e10 601]
    set reals {}
    set imags {}
    foreach f $freqs {
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        # 1 / ((1 + j x1)(1 + j x2)) = (1 - x1 x2 - j (x1 + x2)) / |...|^2
        set re [expr {1 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set denominator [expr {$re * $re + $im * $im}]
        lappend reals [expr {$sign * $gain * $re / $denominator}]
        lappend imags [expr {$sign * $gain * $im / $denominator}]
    }
    return [list $freqs $reals $imags]
}

test loop-45 {a two-pole loop built for 45 degrees at 1 MHz reads so} -body {
    lassign [two_pole [expr {sqrt(2) * 1e4}] 100 1e6 1] freqs reals imags
    set figures [::measure::loop_margin $freqs $reals $imags]
    list [format %.1f [dict get $figures phase_margin_deg]] [format %.2f [dict get $figures unity_gain_mhz]]
} -result {45.0 1.00}

test loop-wide {a second pole ten times farther out gives more margin and a higher crossing} -body {
    lassign [two_pole 1e5 100 100e6 1] freqs reals imags
    set figures [::measure::loop_margin $freqs $reals $imags]
    expr {[dict get $figures phase_margin_deg] > 80 && [dict get $figures unity_gain_mhz] > 9}
} -result 1

test loop-wrong-sign {a loop gain taken without its sign fails} -body {
    lassign [two_pole 1e4 100 1e6 -1] freqs reals imags
    ::measure::loop_margin $freqs $reals $imags
} -returnCodes error -match glob -result {*not near 0*}

# Data files
set folder [makeDirectory measure_data]

test table-reads {a wrdata table with a complex vector reads as named columns} -body {
    set path [makeFile " frequency h h\n 1e8 0.5 -0.1\n 1e9 0.4 -0.2\n" ac.dat $folder]
    set table [::measure::read_table $path]
    list [dict get $table h.re] [dict get $table h.im]
} -result {{0.5 0.4} {-0.1 -0.2}}

test table-missing {a missing file fails} -body {
    ::measure::read_table [file join $folder absent.dat]
} -returnCodes error -match glob -result {*no data file*}

test table-garbled {a field that is no number fails} -body {
    set path [makeFile " frequency h h\n 1e8 0.5 -0.1\n 1e9 nan -0.2\n 2e9 0.3 -0.3\n" bad.dat $folder]
    ::measure::read_table $path
} -returnCodes error -match glob -result {*is not a number*}

test table-short-row {a row with a field missing fails} -body {
    set path [makeFile " frequency h h\n 1e8 0.5 -0.1\n 1e9 0.4\n 2e9 0.3 -0.3\n" cut.dat $folder]
    ::measure::read_table $path
} -returnCodes error -match glob -result {*has 2 fields*}

test table-column-absent {asking for a column that is not there fails} -body {
    set path [makeFile " frequency h h\n 1e8 0.5 -0.1\n 1e9 0.4 -0.2\n" ac2.dat $folder]
    ::measure::column [::measure::read_table $path] v(out)
} -returnCodes error -match glob -result {*no column*}

# A pin at 0.9 V with a 30 mV tone that sags by depth from release + 20 ns and recovers over 50 ns
proc sagging_pin {depth} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 10e-12}]
        set sag 0.0
        if {$t >= 120e-9 && $t < 170e-9} {
            set sag [expr {$depth * (1 - ($t - 120e-9) / 50e-9)}]
        }
        lappend times $t
        lappend values [expr {0.9 - $sag + 0.03 * sin(2 * $pi * 1e9 * $t)}]
    }
    return [list $times $values]
}

test dip-known {a 40 mV sag under a tone reads within 1 mV of 40 mV} -body {
    lassign [sagging_pin 0.040] times values
    set dip [::measure::largest_dip $times $values 1e9 100e-9 190e-9]
    expr {abs($dip - 0.040) < 0.001}
} -result 1

test dip-none {a pin that never sags reads zero} -body {
    lassign [sagging_pin 0.0] times values
    expr {abs([::measure::largest_dip $times $values 1e9 100e-9 190e-9]) < 1e-6}
} -result 1

test dip-rise {a pin that rises reads zero, not a negative dip} -body {
    lassign [sagging_pin -0.040] times values
    expr {abs([::measure::largest_dip $times $values 1e9 100e-9 190e-9]) < 1e-6}
} -result 1

test dip-short {a window shorter than a cycle fails} -body {
    lassign [sagging_pin 0.040] times values
    ::measure::largest_dip $times $values 1e9 100e-9 100.5e-9
} -returnCodes error -match glob -result {*no whole cycle*}

test dip-empty {an empty record fails} -body {
    ::measure::largest_dip {} {} 1e9 100e-9 190e-9
} -returnCodes error -match glob -result {*fewer than two samples*}

cleanupTests
