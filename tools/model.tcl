#!/usr/bin/env tclsh
# Sibtau model bench

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nodes {in t d gi is g out inl}
    variable codes {0 1 2 3 4 5 6 7}
    variable compared {0 4 7}

    # name, kind and meaning of every parameter, in SI units
    variable parameters {
        gm1 conductance {M1's transconductance}
        gmb1 conductance {M1's body transconductance}
        gds1 conductance {M1's output conductance}
        r1 resistance {R1, in to d}
        cgs1 capacitance {in to t}
        cgd1 capacitance {in to d, M1's Cgd with R1's and the wiring's}
        cds1 capacitance {d to t, as seen at t}
        csd1 capacitance {t to d, as seen at d}
        gt conductance {rest of t with Mi's and Ms's gates held}
        ct capacitance {rest of t with Mi's and Ms's gates held}
        gd conductance {rest of d: RL, the PMOS load, the servo's sense}
        cd capacitance {rest of d: RL, the PMOS load, the servo's sense, wiring}
        gmi conductance {Mi's transconductance}
        cgsi_t capacitance {Mi's gate to t, as seen at t}
        cgsi_g capacitance {t to Mi's gate, as seen at the gate}
        gms conductance {Ms's transconductance}
        cgds_t capacitance {Ms's gate to t, as seen at t}
        cgds_r capacitance {t to Ms's gate, as seen at the gate}
        gr conductance {Ms's gate: the mirror diode}
        cr capacitance {Ms's gate: XCG and the gates}
        ck_d capacitance {the stage's coupling capacitor, as seen at d}
        ck_g capacitance {the stage's coupling capacitor, as seen at the stage's gate}
        gg conductance {the stage's gate: rg to the replica, the bypass switches off}
        cg capacitance {the stage's gate besides its coupling capacitor}
        gm2 conductance {the stage's transconductance, its gate to out}
        cgd2_o capacitance {the stage's gate to out, as seen at out}
        cgd2_g capacitance {out to the stage's gate, as seen at the gate}
        go conductance {out: the stage's drain, RD with its switch, and the keeper}
        co capacitance {out besides the coupling capacitor}
        cc_o capacitance {coupling capacitor, as seen at out}
        cc_i capacitance {coupling capacitor, as seen at the next cell's input}
        gl conductance {the next cell's input}
        cl capacitance {the next cell's input besides the coupling capacitor}
    }
    foreach code $codes {
        lappend parameters rp$code resistance "Rp bank with its switches at code $code" \
            cgi$code capacitance "Mi's gate at code $code"
    }

    # physical ranges by kind
    variable ranges {
        conductance {1e-7 1.0}
        resistance {1.0 1e6}
        capacitance {1e-17 1e-10}
    }
}

# Complex arithmetic on {re im} pairs
proc ::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0.0} {
        error "model: division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc ::model::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc ::model::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Inverse of a complex matrix
#
# Gauss-Jordan with partial pivoting; a matrix is a list of rows of {re im} pairs.
proc ::model::invert {matrix} {
    set size [llength $matrix]
    set work {}
    for {set row 0} {$row < $size} {incr row} {
        set line [lindex $matrix $row]
        for {set column 0} {$column < $size} {incr column} {
            lappend line [expr {$row == $column ? "1.0 0.0" : "0.0 0.0"}]
        }
        lappend work $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[cabs [lindex $work $row $column]] > [cabs [lindex $work $best $column]]} {
                set best $row
            }
        }
        set swap [lindex $work $column]
        lset work $column [lindex $work $best]
        lset work $best $swap
        set pivot [lindex $work $column $column]
        if {[cabs $pivot] == 0.0} {
            error "model: the matrix is singular"
        }
        set scaled {}
        foreach value [lindex $work $column] {
            lappend scaled [cdiv $value $pivot]
        }
        lset work $column $scaled
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $work $row $column]
            set line {}
            foreach value [lindex $work $row] pivot_value $scaled {
                lappend line [csub $value [cmul $factor $pivot_value]]
            }
            lset work $row $line
        }
    }
    set inverse {}
    foreach line $work {
        lappend inverse [lrange $line $size end]
    }
    return $inverse
}

# Node voltages of one injection run
#
# Returns a dict from node name to the list of {re im} at each frequency, and the frequencies.
proc ::model::injection_run {path} {
    set table [::measure::read_table $path]
    set names {in v(in) t v(xdut.xcore.t) d v(xdut.d) gi v(xdut.xcore.gi) is v(xdut.is_ref)
                   g v(xdut.xgain.g) out v(out) inl v(inl)}
    set run [dict create frequency [::measure::column $table frequency]]
    dict for {node vector} $names {
        set values {}
        foreach re [::measure::column $table $vector.re] im [::measure::column $table $vector.im] {
            lappend values [list $re $im]
        }
        dict set run $node $values
    }
    return $run
}

# Index of the sample at a frequency
proc ::model::frequency_index {freqs frequency} {
    set index 0
    foreach f $freqs {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return $index
        }
        incr index
    }
    error "model: the sweep ([join $freqs {, }]) has no point at $frequency Hz"
}

# Reduced nodal admittance matrix at one frequency
#
# runs is a dict from injected node to its run. Column j of the impedance matrix holds the node
# voltages for a unit current into node j; its inverse is the admittance matrix among the nodes.
proc ::model::admittance {runs frequency} {
    variable nodes
    set impedance {}
    foreach row $nodes {
        set line {}
        foreach column $nodes {
            if {![dict exists $runs $column]} {
                error "model: no run with the injection at $column"
            }
            set run [dict get $runs $column]
            set index [frequency_index [dict get $run frequency] $frequency]
            lappend line [lindex [dict get $run $row] $index]
        }
        lappend impedance $line
    }
    return [invert $impedance]
}

# Network parameters of the core
#
# shared is the admittance matrix at the main code, and banks a dict from code to its matrix.
proc ::model::network_parameters {shared banks frequency} {
    variable nodes
    set omega [expr {2.0 * $::measure::pi * $frequency}]
    foreach row $nodes {
        foreach column $nodes {
            lassign [lindex $shared [lsearch $nodes $row] [lsearch $nodes $column]] re im
            set g($row,$column) $re
            set c($row,$column) [expr {$im / $omega}]
        }
    }

    # M1 and R1
    set p [dict create]
    dict set p gm1 [expr {-$g(t,in)}]
    dict set p gds1 [expr {-$g(t,d)}]
    dict set p gmb1 [expr {-$g(d,t) - [dict get $p gm1] - [dict get $p gds1]}]
    dict set p r1 [expr {1.0 / ([dict get $p gm1] - $g(d,in))}]
    dict set p cgs1 [expr {-$c(t,in)}]
    dict set p cgd1 [expr {-$c(d,in)}]
    dict set p cds1 [expr {-$c(t,d)}]
    dict set p csd1 [expr {-$c(d,t)}]

    # rest of t and d
    dict set p gt [expr {$g(t,t) - [dict get $p gm1] - [dict get $p gmb1] - [dict get $p gds1]}]
    dict set p ct [expr {$c(t,t) - [dict get $p cgs1]}]
    dict set p gd [expr {$g(d,d) - 1.0 / [dict get $p r1] - [dict get $p gds1]}]
    dict set p ck_d [expr {-$c(d,g)}]
    dict set p cd [expr {$c(d,d) - [dict get $p cgd1] - [dict get $p ck_d]}]

    # Mi and Ms with their gates
    dict set p gmi [expr {-$g(t,gi)}]
    dict set p cgsi_t [expr {-$c(t,gi)}]
    dict set p cgsi_g [expr {-$c(gi,t)}]
    dict set p gms $g(t,is)
    dict set p cgds_t [expr {-$c(t,is)}]
    dict set p cgds_r [expr {-$c(is,t)}]
    dict set p gr $g(is,is)
    dict set p cr $c(is,is)

    # stage's gate behind its coupling capacitor from d
    dict set p ck_g [expr {-$c(g,d)}]
    dict set p gg $g(g,g)
    dict set p cg [expr {$c(g,g) - [dict get $p ck_g]}]

    # stage into the coupling capacitor and the next cell
    dict set p gm2 $g(out,g)
    dict set p cgd2_o [expr {-$c(out,g)}]
    dict set p cgd2_g [expr {-$c(g,out)}]
    dict set p go $g(out,out)
    dict set p cc_o [expr {-$c(out,inl)}]
    dict set p co [expr {$c(out,out) - [dict get $p cc_o]}]
    dict set p cc_i [expr {-$c(inl,out)}]
    dict set p gl $g(inl,inl)
    dict set p cl [expr {$c(inl,inl) - [dict get $p cc_i]}]

    # Rp bank at every code
    set index [lsearch $nodes gi]
    dict for {code matrix} $banks {
        lassign [lindex $matrix $index $index] re im
        dict set p rp$code [expr {1.0 / $re}]
        dict set p cgi$code [expr {$im / $omega}]
    }
    return $p
}

proc ::model::write_parameters {path values corner} {
    variable parameters
    set handle [open $path w]
    puts $handle "# Sibtau model parameters at $corner, SI units"
    foreach {name kind meaning} $parameters {
        if {![dict exists $values $name]} {
            close $handle
            error "model: no value for parameter $name"
        }
        puts $handle [format "%s = %.6e" $name [dict get $values $name]]
    }
    close $handle
}

# Read and check a parameter file
#
# Every line is blank, a comment, or "name = number". Fails on an unknown, repeated or missing
# name, a field that is not a finite number, or a value outside its kind's range.
proc ::model::read_parameters {path} {
    variable parameters
    variable ranges
    if {![file readable $path]} {
        error "model: no parameter file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set kinds [dict create]
    foreach {name kind meaning} $parameters {
        dict set kinds $name $kind
    }
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name field]} {
            error "model: $path line $number: cannot read '$line'"
        }
        if {![dict exists $kinds $name]} {
            error "model: $path line $number: unknown parameter '$name'"
        }
        if {[dict exists $values $name]} {
            error "model: $path line $number: '$name' is given twice"
        }
        if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
            error "model: $path line $number: '$field' is not a number"
        }
        lassign [dict get $ranges [dict get $kinds $name]] low high
        if {$field < $low || $field > $high} {
            error "model: $path line $number: $name = $field lies outside $low to $high"
        }
        dict set values $name $field
    }
    foreach name [dict keys $kinds] {
        if {![dict exists $values $name]} {
            error "model: $path has no value for $name"
        }
    }
    return $values
}

# Phase of one tone by correlation
#
# The samples must be evenly spaced and cover whole periods of the tone.
proc ::model::tone_phasor {times values frequency} {
    set re 0.0
    set im 0.0
    foreach t $times v $values {
        set angle [expr {2.0 * $::measure::pi * $frequency * $t}]
        set re [expr {$re + $v * cos($angle)}]
        set im [expr {$im - $v * sin($angle)}]
    }
    return [list $re $im]
}

# Group delay between two tones
#
# The phase of out over in at each tone, differenced over the tones' spacing. The window must
# hold whole periods of both tones, so that each correlation sees only its own tone.
proc ::model::tone_group_delay {times inputs outputs low high} {
    if {[llength $times] < 16 || [llength $times] != [llength $inputs] || [llength $times] != [llength $outputs]} {
        error "model: the tone data has [llength $times] samples, too few or unmatched"
    }
    if {$high <= $low} {
        error "model: the tones must be given low first"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set window [expr {$step * [llength $times]}]
    foreach frequency [list $low $high] {
        set cycles [expr {$window * $frequency}]
        if {abs($cycles - round($cycles)) > 1e-3} {
            error "model: the window of [expr {$window * 1e9}] ns holds $cycles periods at $frequency Hz, not a whole number"
        }
    }
    set ratios {}
    foreach frequency [list $low $high] {
        lappend ratios [cdiv [tone_phasor $times $outputs $frequency] [tone_phasor $times $inputs $frequency]]
    }
    lassign [cdiv [lindex $ratios 1] [lindex $ratios 0]] re im
    return [expr {-atan2($im, $re) / (2.0 * $::measure::pi * ($high - $low))}]
}

# Worst relative error over codes
#
# model and cell are dicts from code to delay. Returns the worst error in percent and its code.
# A negative delay is a measured value (a core whose gain has changed sign), so the error is taken
# relative to the cell's delay's magnitude.
proc ::model::worst_error {model cell} {
    if {[dict size $cell] == 0} {
        error "model: no code to compare"
    }
    set worst -1.0
    set worst_code {}
    dict for {code reference} $cell {
        if {![dict exists $model $code]} {
            error "model: no model delay at code $code"
        }
        if {$reference == 0.0} {
            error "model: the cell's delay at code $code is zero, so no relative error exists"
        }
        set error_pct [expr {100.0 * abs([dict get $model $code] - $reference) / abs($reference)}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# Fill a deck template
proc ::model::write_deck {template path substitutions} {
    set handle [open $template r]
    set text [read $handle]
    close $handle
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "model: $template leaves $placeholder unfilled"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run ngspice on a deck in the run folder
proc ::model::spice {folder deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "model: ngspice stopped on $deck: $message (see $folder/$log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|singular matrix|timestep too small} $line]} {
            error "model: ngspice reported '$line' on $deck (see $folder/$log)"
        }
    }
}

proc ::model::main {} {
    variable root
    variable codes
    variable compared
    variable nodes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model: $name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    cd $folder
    set substitutions [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
                           @ROOT@ $root @PDK_ROOT@ $::env(PDK_ROOT)]

    # find the operating point once, then start every code from it
    puts "model: operating point at $corner"
    write_deck [file join $root benches model cell.inc] cell.inc $substitutions
    lappend substitutions @CELL@ [file join $folder cell.inc]
    write_deck [file join $root benches model operating.sp] operating.sp $substitutions
    spice $folder operating.sp
    set handle [open operating.ic r]
    set text [read $handle]
    close $handle
    set nodesets {}
    foreach line [split $text "\n"] {
        if {[regsub {^\.ic } $line {.nodeset } line]} {
            lappend nodesets $line
        }
    }
    if {[llength $nodesets] < 10} {
        error "model: the operating point gave [llength $nodesets] node voltages"
    }
    set handle [open nodeset.inc w]
    puts $handle [join $nodesets "\n"]
    close $handle

    # injection runs at every code
    puts "model: injections at [join $nodes {, }] for codes [join $codes {, }]"
    write_deck [file join $root benches model network.sp] network.sp $substitutions
    spice $folder network.sp
    set banks [dict create]
    set cell [dict create]
    foreach code $codes {
        set runs [dict create]
        foreach node $nodes {
            dict set runs $node [injection_run code${code}_$node.dat]
        }
        dict set banks $code [admittance $runs 1e9]

        # take every element but the bank's at code 4, the main code
        if {$code == 4} {
            set shared [dict get $banks $code]
        }

        # cell's own delay, out over in, with the current into in
        if {$code in $compared} {
            set run [dict get $runs in]
            set reals {}
            set imags {}
            foreach out [dict get $run out] in [dict get $run in] {
                lassign [cdiv $out $in] re im
                lappend reals $re
                lappend imags $im
            }
            set freqs [dict get $run frequency]
            set delays [::measure::group_delay $freqs $reals $imags]
            dict set cell $code [expr {[lindex $delays [frequency_index $freqs 1e9]] * 1e12}]
        }
    }

    # parameter file, read back as the model will read it
    set path [file join $folder sibtau_model.params]
    write_parameters $path [network_parameters $shared $banks 1e9] $corner
    set values [read_parameters $path]
    puts "model: [dict size $values] parameters in $path"

    # model in Icarus with two tones either side of 1 GHz
    puts "model: tone bench in Icarus"
    set define "-DMODEL_PARAMETERS=\"$path\""
    if {[catch {exec iverilog -g2012 $define -o tone.vvp [file join $root benches model tone_tb.sv] \
                    [file join $root model sibtau_model.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    if {[catch {exec vvp -n tone.vvp >& tone.log} message]} {
        error "model: vvp failed: $message (see $folder/tone.log)"
    }

    # vvp reports some run-time errors and carries on with exit status 0
    set handle [open tone.log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(ERROR|FATAL|error).*$} $text line]} {
        error "model: vvp reported '$line' (see $folder/tone.log)"
    }
    set table [::measure::read_table tone.dat]
    set model [dict create]
    foreach code $compared {
        set times {}
        set inputs {}
        set outputs {}
        foreach c [::measure::column $table code] t [::measure::column $table time] \
            vin [::measure::column $table vin] vout [::measure::column $table vout] {
            if {$c == $code} {
                lappend times [expr {$t * 1e-9}]
                lappend inputs $vin
                lappend outputs $vout
            }
        }
        dict set model $code [expr {[tone_group_delay $times $inputs $outputs 0.98e9 1.02e9] * 1e12}]
    }

    # figures
    lassign [worst_error $model $cell] worst worst_code
    puts "model: worst error at code $worst_code"
    set figures [dict create delay_err_pct $worst delay_ps [dict get $model 4] cell_delay_ps [dict get $cell 4]]
    foreach code $compared {
        set error_pct [lindex [worst_error [dict create $code [dict get $model $code]] \
                                   [dict create $code [dict get $cell $code]]] 0]
        dict set figures delay_code${code}_ps [dict get $model $code]
        dict set figures cell_delay_code${code}_ps [dict get $cell $code]
        dict set figures delay_err_code${code}_pct $error_pct
    }
    ::measure::report $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::model::main} message]} {
        puts stderr $message
        exit 1
    }
}
