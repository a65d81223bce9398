# Tests of the model bench's measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools model.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Sample two tones and a response to them
#
# response returns {gain phase} at a frequency; the window holds 49 and 51 periods.
proc two_tones {response {low 0.98e9} {high 1.02e9} {step 10e-12} {window 50e-9}} {
    global pi
    set times {}
    set inputs {}
    set outputs {}
    set count [expr {round($window / $step)}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {31e-9 + $k * $step}]
        set in 0.0
        set out 0.0
        foreach f [list $low $high] {
            lassign [$response $f] gain phase
            set in [expr {$in + sin(2 * $pi * $f * $t)}]
            set out [expr {$out + $gain * sin(2 * $pi * $f * $t + $phase)}]
        }
        lappend times $t
        lappend inputs $in
        lappend outputs $out
    }
    return [list $times $inputs $outputs]
}

# First-order all-pass (1 - s tau)/(1 + s tau), tau = 30 ps
proc all_pass {f} {
    global pi
    return [list 1.0 [expr {-2.0 * atan(2 * $pi * $f * 30e-12)}]]
}

proc all_pass_delay {f} {
    global pi
    set w [expr {2 * $pi * $f}]
    return [expr {2.0 * 30e-12 / (1.0 + $w * $w * 30e-12 * 30e-12)}]
}

proc inverting_delay {f} {
    global pi
    return [list 0.23 [expr {$pi - 2 * $pi * $f * 67e-12}]]
}

proc advance {f} {
    global pi
    return [list 1.0 [expr {2 * $pi * $f * 20e-12}]]
}

puts "model.test: group delay from two tones"

test tone-all-pass {a first-order all-pass reads its closed-form group delay at 1 GHz} -body {
    lassign [two_tones all_pass] times inputs outputs
    set measured [::model::tone_group_delay $times $inputs $outputs 0.98e9 1.02e9]
    expr {abs($measured - [all_pass_delay 1e9]) < 0.02e-12}
} -result 1

test tone-inverting-delay {an inverting 67 ps delay with gain reads 67 ps} -body {
    lassign [two_tones inverting_delay] times inputs outputs
    set measured [::model::tone_group_delay $times $inputs $outputs 0.98e9 1.02e9]
    expr {abs($measured - 67e-12) < 0.01e-12}
} -result 1

test tone-advance {a 20 ps advance reads a negative delay} -body {
    lassign [two_tones advance] times inputs outputs
    set measured [::model::tone_group_delay $times $inputs $outputs 0.98e9 1.02e9]
    expr {abs($measured + 20e-12) < 0.01e-12}
} -result 1

test tone-swapped {tones given high first fail} -body {
    lassign [two_tones all_pass] times inputs outputs
    ::model::tone_group_delay $times $inputs $outputs 1.02e9 0.98e9
} -returnCodes error -match glob -result {*low first*}

test tone-part-period {a window without whole periods fails} -body {
    lassign [two_tones all_pass 0.98e9 1.02e9 10e-12 40e-9] times inputs outputs
    ::model::tone_group_delay $times $inputs $outputs 0.98e9 1.02e9
} -returnCodes error -match glob -result {*not a whole number*}

test tone-too-few {a short record fails} -body {
    ::model::tone_group_delay {0 1e-11} {0 1} {0 1} 0.98e9 1.02e9
} -returnCodes error -match glob -result {*too few*}

puts "model.test: worst error over codes"

test worst-first {the worst code is found when it comes first} -body {
    ::model::worst_error {0 60.0 4 66.0 7 71.0} {0 66.0 4 67.0 7 71.5}
} -result {9.090909090909092 0}

test worst-last {the worst code is found when it comes last} -body {
    ::model::worst_error {7 71.0 4 66.0 0 60.0} {7 71.5 4 67.0 0 66.0}
} -result {9.090909090909092 0}

test worst-above {a model above the cell counts as much as one below} -body {
    lindex [::model::worst_error {0 72.6 4 67.0} {0 66.0 4 67.0}] 1
} -result 0

test worst-negative {a negative cell delay is compared by its magnitude} -body {
    ::model::worst_error {4 -54.0} {4 -60.0}
} -result {10.0 4}

test worst-zero {a zero cell delay fails} -body {
    ::model::worst_error {4 60.0} {4 0.0}
} -returnCodes error -match glob -result {*zero*}

test worst-missing {a code without a model delay fails} -body {
    ::model::worst_error {0 60.0} {0 66.0 4 67.0}
} -returnCodes error -match glob -result {*no model delay at code 4*}

puts "model.test: parameter files"

test parameters-complete {a complete file reads every parameter} -body {
    dict size [::model::read_parameters [file join $cases model_complete.params]]
} -result 49

test parameters-missing {a file without cgd1 fails} -body {
    ::model::read_parameters [file join $cases model_missing.params]
} -returnCodes error -match glob -result {*no value for cgd1*}

test parameters-garbled {a number with a letter O in it fails} -body {
    ::model::read_parameters [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*'1.641422e-O2' is not a number*}

test parameters-negative {a negative capacitance fails} -body {
    ::model::read_parameters [file join $cases model_negative.params]
} -returnCodes error -match glob -result {*cgs1 = -8.657194e-14 lies outside*}

test parameters-no-file {a missing file fails} -body {
    ::model::read_parameters [file join $cases model_absent.params]
} -returnCodes error -match glob -result {*no parameter file*}

puts "model.test: network parameters from an admittance matrix"

# Admittance matrix of a known network at 1 GHz, in the model's own KCL
proc known_network {} {
    global pi
    set w [expr {2 * $pi * 1e9}]
    set gm1 16e-3; set gmb1 1.5e-3; set gds1 1.2e-3; set r1 225.0
    set cgs1 88e-15; set cgd1 82e-15; set cds1 28e-15; set csd1 17e-15
    set gt 14e-3; set ct 240e-15; set gd 2.5e-3; set cd 143e-15
    set gmi 11e-3; set cgsi_t 68e-15; set cgsi_g 75e-15
    set gms 21e-3; set cgds_t 57e-15; set cgds_r 47e-15; set gr 0.95e-3; set cr 1.2e-12
    set rp 232.0; set cgi 239e-15
    set ck_d 3.04e-12; set ck_g 3.02e-12; set gg 0.15e-3; set cg 48e-15
    set gm2 17e-3; set cgd2_o 21e-15; set cgd2_g 14e-15; set go 6.7e-3; set co 48e-15
    set cc 14.7e-12; set gl 6.6e-3; set cl 76e-15
    set nodes {in t d gi is g out inl}
    foreach row $nodes {
        foreach column $nodes {
            set y($row,$column) {0.0 0.0}
        }
    }
    set y(in,in) [list 0.02 [expr {$w * 400e-15}]]
    set y(t,in) [list [expr {-$gm1}] [expr {-$w * $cgs1}]]
    set y(t,t) [list [expr {$gm1 + $gmb1 + $gds1 + $gt}] [expr {$w * ($cgs1 + $ct)}]]
    set y(t,d) [list [expr {-$gds1}] [expr {-$w * $cds1}]]
    set y(t,gi) [list [expr {-$gmi}] [expr {-$w * $cgsi_t}]]
    set y(t,is) [list $gms [expr {-$w * $cgds_t}]]
    set y(d,in) [list [expr {$gm1 - 1.0 / $r1}] [expr {-$w * $cgd1}]]
    set y(d,t) [list [expr {-($gm1 + $gmb1 + $gds1)}] [expr {-$w * $csd1}]]
    set y(d,d) [list [expr {1.0 / $r1 + $gds1 + $gd}] [expr {$w * ($cgd1 + $cd + $ck_d)}]]
    set y(d,g) [list 0.0 [expr {-$w * $ck_d}]]
    set y(g,d) [list 0.0 [expr {-$w * $ck_g}]]
    set y(g,g) [list $gg [expr {$w * ($cg + $ck_g)}]]
    set y(g,out) [list 0.0 [expr {-$w * $cgd2_g}]]
    set y(out,g) [list $gm2 [expr {-$w * $cgd2_o}]]
    set y(out,out) [list $go [expr {$w * ($co + $cc)}]]
    set y(out,inl) [list 0.0 [expr {-$w * $cc}]]
    set y(inl,out) [list 0.0 [expr {-$w * $cc}]]
    set y(inl,inl) [list $gl [expr {$w * ($cl + $cc)}]]
    set y(gi,t) [list 0.0 [expr {-$w * $cgsi_g}]]
    set y(gi,gi) [list [expr {1.0 / $rp}] [expr {$w * $cgi}]]
    set y(is,t) [list 0.0 [expr {-$w * $cgds_r}]]
    set y(is,is) [list $gr [expr {$w * $cr}]]
    set matrix {}
    foreach row $nodes {
        set line {}
        foreach column $nodes {
            lappend line $y($row,$column)
        }
        lappend matrix $line
    }
    return $matrix
}

# Compare within a relative tolerance
proc near {values expected {tolerance 1e-9}} {
    set misses {}
    dict for {name value} $expected {
        set got [dict get $values $name]
        if {abs($got - $value) > $tolerance * abs($value)} {
            lappend misses "$name $got, not $value"
        }
    }
    return $misses
}

test network-known {the element values of a known network come back with their signs} -body {
    set matrix [known_network]
    set values [::model::network_parameters $matrix [dict create 4 $matrix] 1e9]
    near $values {gm1 16e-3 gmb1 1.5e-3 gds1 1.2e-3 r1 225.0 cgs1 88e-15 cgd1 82e-15 cds1 28e-15
        csd1 17e-15 gt 14e-3 ct 240e-15 gd 2.5e-3 cd 143e-15 gmi 11e-3 cgsi_t 68e-15 cgsi_g 75e-15
        gms 21e-3 cgds_t 57e-15 cgds_r 47e-15 gr 0.95e-3 cr 1.2e-12 rp4 232.0 cgi4 239e-15
        ck_d 3.04e-12 ck_g 3.02e-12 gg 0.15e-3 cg 48e-15 gm2 17e-3 cgd2_o 21e-15 cgd2_g 14e-15
        go 6.7e-3 co 48e-15 cc_o 14.7e-12 cc_i 14.7e-12 gl 6.6e-3 cl 76e-15}
} -result {}

test invert-round-trip {a complex matrix times its inverse is the identity} -body {
    set matrix {{{2.0 1.0} {0.5 -0.3} {0.0 0.1}} {{-1.0 0.2} {3.0 0.0} {0.4 0.4}} {{0.3 0.0} {0.0 -2.0} {1.0 1.0}}}
    set inverse [::model::invert $matrix]
    set worst 0.0
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set sum {0.0 0.0}
            for {set k 0} {$k < 3} {incr k} {
                set product [::model::cmul [lindex $matrix $i $k] [lindex $inverse $k $j]]
                set sum [list [expr {[lindex $sum 0] + [lindex $product 0]}] [expr {[lindex $sum 1] + [lindex $product 1]}]]
            }
            set expected [expr {$i == $j ? 1.0 : 0.0}]
            set worst [expr {max($worst, abs([lindex $sum 0] - $expected), abs([lindex $sum 1]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test invert-singular {a singular matrix fails} -body {
    ::model::invert {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}}
} -returnCodes error -match glob -result {*singular*}

puts "model.test: the model's own parameter check in Icarus"

# Compile the tone bench against a parameter file and run it in a scratch folder
proc run_model {parameters} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sibtau_model_test_[pid]]
    file mkdir $scratch
    set status [catch {
        exec iverilog -g2012 "-DMODEL_PARAMETERS=\"$parameters\"" -o [file join $scratch tone.vvp] \
            [file join $root benches model tone_tb.sv] [file join $root model sibtau_model.sv] 2>@1
        exec sh -c "cd $scratch && vvp -n tone.vvp" 2>@1
    } message]
    file delete -force $scratch
    return [list $status $message]
}

test model-missing {the model stops on a file without cgd1} -body {
    lassign [run_model [file join $cases model_missing.params]] status message
    list $status [string match "*holds 48 parameters, the model needs 49*" $message]
} -result {1 1}

cleanupTests
