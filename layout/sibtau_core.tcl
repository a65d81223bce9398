# Sibtau delay core layout

set out build/gds/sibtau_core.gds
puts "sibtau_core: building $out"

# Bank order along the resistor row, dummies at both ends, and the gate net of each unit's switch
set bank_order {dummy 20 10 21 00 22 11 23 dummy}
array set bank_gate {00 g0 10 g1 11 g1 20 g2 21 g2 22 g2 23 g2}

# Logic columns from left to right
set logic_bits {2 0 1}

# Via coverage of a strapped finger, in percent
set cover 40

# Snap to the 5 nm grid
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a Manhattan wire of half width h through a list of points
proc wire {layer h args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Snap the centre first, since a cut area that rounds below 0.2 um gets no cut in the GDS
proc cut {layer x y {hx 0.1} {hy 0.1}} {
    set x [g $x]
    set y [g $y]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Drop a via stack from metal $from up to metal $to at one point
proc stack {x y from to {hx 0.2} {hy 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
        rect metal$level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        rect metal[expr {$level + 1}] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Find a label's position, failing when it is missing
proc at {name} {
    box -777 -777 -777 -777
    findlabel $name
    lassign [box values] x y
    if {$x == -777 && $y == -777} {error "no label $name"}
    return [list $x $y]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

proc extent {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load sibtau_core
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Place a device cell with its bounding box centred on x y; orient is v, h or 90
proc place {instance cell x y {orient {}}} {
    box 0 0 0 0
    getcell $cell {*}$orient
    identify $instance
    lassign [bounds $instance] x0 y0 x1 y1
    set dx [g [expr {$x - ($x0 + $x1) / 2.0}]]
    set dy [g [expr {$y - ($y0 + $y1) / 2.0}]]
    select cell $instance
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    return [bounds $instance]
}

# Draw gate contacts at both ends, so that the guard ring's implant clears the gate ends (pSD.i, pSD.j)
proc mos {device w l nf args} {
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    set options [dict merge {botc 1 topc 1 conn_gates 1 guard 1} $args]
    return [magic::gencell_makecell sg13g2::$device w $finger l $l nf $nf {*}$options]
}

proc mid {band} {return [expr {([lindex $band 1] + [lindex $band 3]) / 2.0}]}

proc overlap {band1 band2} {
    return [list [expr {max([lindex $band1 0], [lindex $band2 0])}] [expr {min([lindex $band1 2], [lindex $band2 2])}]]
}

proc spread {x1 x2 count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x1 + ($x2 - $x1) * ($k + 0.5) / $count}]
    }
    return $xs
}

# Positions about every pitch um along the overlap of two bands
proc along {band1 band2 {pitch 2.5}} {
    lassign [overlap $band1 $band2] x1 x2
    return [spread [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] [expr {max(1, int(($x2 - $x1) / $pitch))}]]
}

# Tie a device's guard ring to one of its strap bands on the ring's left side
proc tie {instance band} {
    lassign [bounds $instance] x0 y0 x1 y1
    lassign [at $instance/B] bx by
    set x [expr {$x0 + min($by - $y0, $y1 - $by)}]
    set y [mid $band]
    stack $x $y 1 3 0.15 0.25
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [lindex $band 0] [expr {$y + 0.25}]
}

# Strap a multi-finger device: gates on metal2, drains and sources on metal3 above and below centre.
# The two bands are wider than 0.39 um and run side by side, so they stand 0.24 um apart (M3.e).
proc straps {instance nf w top} {
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    lassign [at $instance/D0] x0 ysd
    lassign [at $instance/S1] x1
    lassign [at $instance/G] gx ygate
    set pitch [expr {$x1 - $x0}]
    set gx0 [expr {$x0 + $pitch / 2.0}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set half [expr {$finger / 2.0 - 0.135}]
    # Each band with its row of cuts, 0.05 um in from the band's inner edge and 0.06 um from its
    # outer edge, which keeps the end cuts within the fingers' metal2 by the endcap enclosure (V2.c1)
    set upper [list [expr {$ysd + 0.12}] [expr {$ysd + $half - 0.05}] [expr {$ysd + 0.17}] [expr {$ysd + $half - 0.11}]]
    set lower [list [expr {$ysd - $half + 0.05}] [expr {$ysd - 0.12}] [expr {$ysd - $half + 0.11}] [expr {$ysd - 0.17}]]
    rect metal2 [expr {$gx0 - 0.1}] [expr {$ygate - 0.145}] [expr {$xlast - $pitch / 2 + 0.1}] [expr {$ygate + 0.145}]
    foreach group {D S} band [expr {$top eq "D" ? [list $upper $lower] : [list $lower $upper]}] first {0 1} {
        lassign $band ylo yhi cut_lo cut_hi
        rect metal3 [expr {$x0 - 0.1}] $ylo [expr {$xlast + 0.1}] $yhi
        for {set k $first} {$k <= $nf} {incr k 2} {
            set x [expr {$x0 + $k * $pitch}]
            rect via2 [expr {$x - 0.1}] $cut_lo [expr {$x + 0.1}] $cut_hi
        }
        dict set result $group [list [expr {$x0 - 0.1}] $ylo [expr {$xlast + 0.1}] $yhi]
    }
    dict set result G [list [expr {$gx0 - 0.1}] [expr {$ygate - 0.145}] [expr {$xlast - $pitch / 2 + 0.1}] [expr {$ygate + 0.145}]]

    # Fill out the far gate strap too, whose via bumps would leave notches against any wire drawn to it
    set yfar [expr {2 * $ysd - $ygate}]
    rect metal2 [expr {$gx0 - 0.1}] [expr {$yfar - 0.145}] [expr {$xlast - $pitch / 2 + 0.1}] [expr {$yfar + 0.145}]
    dict set result far $yfar
    dict set result centre $ysd
    return $result
}

# Vertical metal4 bar joining two metal3 bands at a list of x positions
proc join4 {xs band1 band2} {
    foreach x $xs {
        set x [g $x]
        set y1 [mid $band1]
        set y2 [mid $band2]
        cut via3 $x $y1
        cut via3 $x $y2
        rect metal4 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Terminals of a one-finger device: drain, source, top and bottom gate pads, centre
proc terminals {instance} {
    lassign [at $instance/D] dx dy
    lassign [at $instance/S] sx
    lassign [at $instance/G] gx gy
    set gb [expr {2 * $dy - $gy}]

    # Fill both gate pads to the minimum metal2 area
    foreach y [list $gy $gb] {
        rect metal2 [expr {$gx - 0.255}] [expr {$y - 0.145}] [expr {$gx + 0.255}] [expr {$y + 0.145}]
    }
    return [list $dx $sx $gy $gb $dy]
}

# Widen a one-finger device's drain or source metal2 outwards to the minimum area
proc widen {x xc y} {
    set outer [expr {$x > $xc ? $x + 0.45 : $x - 0.45}]
    rect metal2 [expr {$x > $xc ? $x - 0.1 : $x + 0.1}] [expr {$y - 0.145}] $outer [expr {$y + 0.145}]
}

# Take an inverter's two drains up to metal3 at one column
proc drains_up {x xc pmos_y nmos_y} {
    foreach y [list $pmos_y $nmos_y] {
        widen $x $xc $y
        cut via2 $x $y
    }
}

# Join a one-finger device's source to the side of its own guard ring
proc to_ring {x xc y} {
    set side [expr {$x > $xc ? $xc + 0.845 : $xc - 0.845}]
    rect metal1 $x [expr {$y - 0.105}] $side [expr {$y + 0.105}]
    widen $x $xc $y
}

# Start the top cell
snap internal
load sibtau_core -silent

# Generate the devices

# Keep each finger's via1 under its own strap band, since full-height metal2 on every finger couples
# drain to source; + keeps the vias at the cell's bottom and - at its top, before any flip
set cell(m1) [mos sg13_lv_nmos 135 0.13 54 viadrn +$cover viasrc -$cover]
set cell(mi) [mos sg13_lv_nmos 80 0.13 32 viadrn -$cover viasrc +$cover]
set cell(ms) [mos sg13_lv_nmos 84 0.13 42 viadrn +$cover viasrc -$cover]
set cell(mp) [mos sg13_lv_pmos 46 0.13 23 viadrn +$cover viasrc -$cover]
set cell(sl) [mos sg13_lv_pmos 40 0.13 20 viadrn +$cover viasrc -$cover]
set cell(sw) [mos sg13_lv_pmos 12 0.13 6 viadrn -$cover viasrc +$cover]
set cell(sf) [mos sg13_lv_pmos 40 0.13 20 viadrn -$cover viasrc +$cover]
set cell(mr) [mos sg13_lv_nmos 18 0.13 6 viadrn -$cover viasrc +$cover]
set cell(n2) [mos sg13_lv_nmos 2 0.13 1]
set cell(n1) [mos sg13_lv_nmos 1 0.13 1]
set cell(p1) [mos sg13_lv_pmos 1 0.13 1]

# Move the narrow devices' gate contacts out so that their vias clear the drain and source
set cell(n05) [mos sg13_lv_nmos 0.5 0.13 1 gate_to_polycont 0.35]
set cell(pd) [mos sg13_lv_nmos 0.3 0.13 1 gate_to_polycont 0.35]
foreach {key w l} {r1 2 1.47 rl 2 5.1 rf 1 0.94 ru 0.5 2.59} {
    set cell($key) [magic::gencell_makecell sg13g2::rppd w $w l $l b 0 bar 0 guard 1]
}
set cell(cx) [magic::gencell_makecell sg13g2::cap_cmim w 3.3 l 3.3]
set cell(cg) [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
load sibtau_core
foreach key [array names cell] {
    lassign [extent $cell($key)] width($key) height($key)
}

puts "sibtau_core: placing the tank"

# Row of Mi and Ms, flipped so that their gates face the bank and the mirror
set bounds [place xmi $cell(mi) [expr {$width(mi) / 2.0}] 0 v]
set mi_left [lindex $bounds 0]
set mi_right [lindex $bounds 2]
set row_b_bottom [lindex $bounds 1]
set mi [straps xmi 32 80 S]
set bounds [place xms $cell(ms) [expr {$mi_right + $width(ms) / 2.0}] 0 v]
set ms_right [lindex $bounds 2]
set ms [straps xms 42 84 D]
tie xms [dict get $ms S]

# Join Mi's sources and the sink's drains into one t band
set mi_t [dict get $mi S]
set ms_t [dict get $ms D]
rect metal3 [lindex $mi_t 2] [lindex $ms_t 1] [lindex $ms_t 0] [lindex $ms_t 3]

# M1 above, flipped so that its gate strap faces t rather than d
set row_a [expr {$height(mi) / 2.0 + $height(m1) / 2.0}]
set m1_x [expr {$width(r1) + $width(m1) / 2.0}]
set bounds [place xm1 $cell(m1) $m1_x $row_a v]
set m1_right [lindex $bounds 2]
set m1 [straps xm1 54 135 D]
set t_xs [along [dict get $m1 S] [list $mi_left 0 $ms_right 0]]
join4 $t_xs [dict get $m1 S] $mi_t

puts "sibtau_core: placing the load, R1 and RL"

# PMOS load centred over M1, RL's switch at the right
set row_0 [expr {$row_a + $height(m1) / 2.0 + $height(mp) / 2.0}]
set bounds [place xmp $cell(mp) $m1_x $row_0]
set mp_top [lindex $bounds 3]
set mp [straps xmp 23 46 S]
tie xmp [dict get $mp S]
join4 [along [dict get $mp D] [dict get $m1 D]] [dict get $mp D] [dict get $m1 D]
set rl_x [expr {$m1_right + $height(rl) / 2.0}]
set rl_right [expr {$m1_right + $height(rl)}]
set bounds [place xsl $cell(sl) [expr {$rl_right - $width(sl) / 2.0}] $row_0]
set sl [straps xsl 20 40 S]
tie xsl [dict get $sl S]

# Supply rail over the load
set left -4.0
set right [expr {max($rl_right, $ms_right) + 0.8 + $width(p1)}]
set rail [list $left [expr {$mp_top + 0.2}] [expr {$right + 0.2}] [expr {$mp_top + 1.0}]]
rect metal3 {*}$rail
join4 [along [dict get $mp S] $rail 3.0] [dict get $mp S] $rail
join4 [along [dict get $sl S] $rail 3.0] [dict get $sl S] $rail
pin vdd metal3 $left [lindex $rail 1] [expr {$left + 1.0}] [lindex $rail 3]
pin vpg metal2 {*}[dict get $mp G]

# R1 left of M1, from M1's drains down to its gate strap
place xr1 $cell(r1) [expr {$width(r1) / 2.0}] $row_a
lassign [at xr1/R1] r1x r1y
lassign [at xr1/R2] r2x r2y
if {$r1y < $r2y} {lassign [list $r1x $r1y $r2x $r2y] r2x r2y r1x r1y}
set m1_d [dict get $m1 D]
set m1_g [dict get $m1 G]
set d_y [mid $m1_d]
cut via2 $r1x $r1y
rect metal3 [expr {$r1x - 0.3}] [expr {$d_y - 0.25}] [expr {[lindex $m1_d 0] + 0.2}] [expr {$r1y + 0.2}]
pin d metal3 [expr {$r1x - 0.3}] [expr {$d_y - 0.25}] [expr {$r1x + 0.3}] [expr {$r1y + 0.2}]
set gate_y [mid $m1_g]
rect metal2 [expr {$r2x - 0.93}] [expr {$gate_y - 0.145}] [expr {$r2x + 0.93}] $r2y
rect metal2 $r2x [expr {$gate_y - 0.145}] [lindex $m1_g 0] [expr {$gate_y + 0.145}]
pin in metal2 [expr {$r2x - 0.3}] [expr {$gate_y - 0.145}] [expr {$r2x + 0.3}] [expr {$gate_y + 0.145}]

# RL on its side right of M1, d end to M1's drain band, rl end up to its switch
place xrl $cell(rl) $rl_x $row_a 90
lassign [at xrl/R1] q1x q1y
lassign [at xrl/R2] q2x q2y
if {$q1x > $q2x} {lassign [list $q1x $q1y $q2x $q2y] q2x q2y q1x q1y}
cut via2 $q1x $d_y
rect metal3 [expr {[lindex $m1_d 2] - 0.2}] [expr {$d_y - 0.25}] [expr {$q1x + 0.2}] [expr {$d_y + 0.25}]
set sl_d [dict get $sl D]
cut via2 $q2x $d_y
rect metal3 [expr {$q2x - 0.2}] [expr {$d_y - 0.25}] [expr {$q2x + 0.2}] [lindex $sl_d 3]

puts "sibtau_core: placing the bias column"

# Bias inverter, Md and the mirror diode stacked at the right edge
set xc [expr {$right - $width(p1) / 2.0}]
set bounds [place xmpi $cell(p1) $xc $row_0]
set mpi_bottom [lindex $bounds 1]
set y [expr {$mpi_bottom - 0.3 - $height(n05) / 2.0}]
set bounds [place xmni $cell(n05) $xc $y]
set y [expr {[lindex $bounds 1] - $height(n2) / 2.0}]
set bounds [place xmd $cell(n2) $xc $y]
foreach device {mpi mni md} {
    set term($device) [terminals x$device]
}

# Mirror diode below the sink's row, flush with the column's right edge and partly under XCG
set mr_x [expr {$xc + $width(n2) / 2.0 - $width(mr) / 2.0}]
set mr_y [expr {[lindex [bounds xms] 1] - 0.5 - $height(mr) / 2.0}]
place xmr $cell(mr) $mr_x $mr_y
set mr [straps xmr 6 18 D]
tie xmr [dict get $mr S]

# Run the sources' metal2 down to the band's lower edge, because on 3 um fingers it stops 45 nm
# below the last via2, short of the 50 nm endcap
lassign [at xmr/D0] x0
lassign [at xmr/S1] x1
set mr_s [dict get $mr S]
foreach k {1 3 5} {
    set x [expr {$x0 + $k * ($x1 - $x0)}]
    rect metal2 [expr {$x - 0.1}] [lindex $mr_s 1] [expr {$x + 0.1}] [expr {[lindex $mr_s 1] + 0.3}]
}

# Sources to the rings, and the NMOS rings joined down the right side
foreach device {mpi mni md} {
    lassign $term($device) dx sx top bottom yc
    to_ring $sx $xc $yc
}
lassign $term(mni) dx sx top bottom yc
rect metal1 [expr {$xc + 0.685}] $yc [expr {$xc + 0.845}] $mr_y

# Bias enable between the inverter's gates, out at the top
lassign $term(mpi) dx sx top bottom yc
rect metal2 [expr {$xc - 0.1}] [lindex $term(mni) 2] [expr {$xc + 0.1}] $bottom
pin bias_en metal2 [expr {$xc - 0.1}] $top [expr {$xc + 0.1}] [lindex $rail 3]

# The inverter's ring across to SL's ring
rect metal1 [expr {[lindex [bounds xsl] 2] - 0.6}] [expr {$yc - 0.15}] [expr {$xc - 0.685}] [expr {$yc + 0.15}]

# biasb from the inverter's drains to SL's gate strap and Md's gate
set x [lindex $term(mpi) 0]
drains_up $x $xc [lindex $term(mpi) 4] [lindex $term(mni) 4]
set sl_g [dict get $sl G]
set y [mid $sl_g]
cut via2 [expr {[lindex $sl_g 2] - 0.15}] $y
wire metal3 0.145 $x [lindex $term(md) 2] $x $y [expr {[lindex $sl_g 2] - 0.15}] $y
wire metal3 0.145 $x [lindex $term(md) 2] $xc [lindex $term(md) 2]
cut via2 $xc [lindex $term(md) 2]

# is_ref from the sink's gates to Md's drain and the diode, which drops to the decoupling capacitor
set ms_g [dict get $ms G]
set y [mid $ms_g]
set mrx [lindex $term(md) 0]
set mr_d [dict get $mr D]
set mr_g [dict get $mr G]
set drop_y [mid $mr_d]
cut via2 $mrx [lindex $term(md) 4]
wire metal3 0.145 $mrx [lindex $term(md) 4] $mrx $drop_y
rect metal2 [lindex $ms_g 2] [expr {$y - 0.145}] [expr {$ms_right + 0.2}] [expr {$y + 0.145}]
cut via2 [expr {$ms_right - 0.1}] $y
wire metal3 0.145 [expr {$ms_right - 0.1}] $y $mrx $y
pin is_ref metal3 [expr {$mrx - 0.1}] [expr {$drop_y - 0.5}] [expr {$mrx + 0.1}] [expr {$drop_y + 0.5}]

# Diode's drains up to its own gate strap
rect metal3 [lindex $mr_d 0] [lindex $mr_d 1] [lindex $mr_d 2] [lindex $mr_g 3]
foreach x [along $mr_d $mr_g 1.0] {
    cut via2 $x [mid $mr_g]
}

# Tie the sink's ring across to Md's ring
lassign [bounds xms] x0 y0 x1 y1
set y [expr {[lindex [bounds xmd] 1] + 0.6}]
rect metal1 [expr {$x1 - 0.6}] [expr {$y - 0.08}] [expr {$xc - 0.685}] [expr {$y + 0.08}]
pin vss metal3 [lindex [dict get $ms S] 2] [lindex [dict get $ms S] 1] [expr {[lindex [dict get $ms S] 2] - 1.0}] [lindex [dict get $ms S] 3]

puts "sibtau_core: placing Cx"

# Gyrator capacitor over Mi's left end, bottom plate on a t bar, top plate down to Mi's gate strap
set mi_g [dict get $mi G]
set gi_y [mid $mi_g]
set cx_x [expr {[lindex $t_xs 0]}]
set cx_y [expr {[lindex $mi_g 3] + 0.97 + $height(cx) / 2.0 - 0.25}]
place xcx $cell(cx) $cx_x $cx_y
cut via4 $cx_x [expr {$cx_y + 0.3}]
stack $cx_x $gi_y 2 5 0.3 0.145
rect metal5 [expr {$cx_x - 0.5}] [expr {$gi_y - 0.5}] [expr {$cx_x + 0.5}] [expr {$gi_y + 0.45}]
cut via5 $cx_x $gi_y 0.31 0.31
lassign [at xcx/C1] cx cy
rect metal6 [expr {$cx_x - 1.0}] [expr {$gi_y - 1.0}] [expr {$cx_x + 1.0}] $cy

puts "sibtau_core: placing the Rp bank"

# Resistor row under Mi, gi ends at the top
set unit_top [expr {$row_b_bottom - 0.8}]
set unit_y [expr {$unit_top - $height(ru) / 2.0}]
set x0 [expr {$mi_left - 2.3}]
set x $x0
set dummies 0
foreach item $bank_order {
    set name xr$item
    if {$item eq "dummy"} {set name xrd[incr dummies]}
    place $name $cell(ru) [expr {$x + $width(ru) / 2.0}] $unit_y
    lassign [at $name/R1] ux uy
    lassign [at $name/R2] vx vy
    if {$uy < $vy} {lassign [list $ux $uy $vx $vy] vx vy ux uy}
    set col($item) $ux
    set low($item) $vy
    if {$item eq "dummy"} {

        # Short both ends to the ring
        rect metal1 [expr {$ux - 0.1}] $uy [expr {$ux + 0.1}] [expr {$uy + 0.8}]
        rect metal1 [expr {$vx - 0.1}] [expr {$vy - 0.8}] [expr {$vx + 0.1}] $vy
    } else {
        rect metal2 [expr {$ux - 0.18}] $uy [expr {$ux + 0.18}] $gi_y
    }
    rect metal2 [expr {$vx - 0.18}] [expr {$vy - 0.25}] [expr {$vx + 0.18}] [expr {$vy + 0.25}]
    rect metal2 [expr {$ux - 0.18}] [expr {$uy - 0.25}] [expr {$ux + 0.18}] [expr {$uy + 0.25}]
    set x [expr {$x + $width(ru)}]
}
set bank_right $x

# Fixed branch resistor and Mi's pull-down right of the row, joined to gi below the tank
set y [expr {$unit_top - $height(rf) / 2.0}]
place xrf $cell(rf) [expr {$bank_right + $width(rf) / 2.0}] $y
lassign [at xrf/R1] fx fy
lassign [at xrf/R2] hx hy
if {$fy < $hy} {lassign [list $fx $fy $hx $hy] hx hy fx fy}
set jog_y [expr {$row_b_bottom - 0.4}]
set pd_x [expr {$bank_right + $width(rf) + $width(pd) / 2.0}]
place xpd $cell(pd) $pd_x [expr {$unit_top - $height(pd) / 2.0}]
set term(pd) [terminals xpd]
lassign $term(pd) pdx psx pgy pgb pdy
wire metal2 0.145 $col(23) $jog_y $fx $jog_y $fx $fy
rect metal2 $fx [expr {$jog_y - 0.145}] [expr {$pdx + 0.1}] [expr {$jog_y + 0.145}]
widen $pdx $pd_x $pdy
rect metal1 [expr {$pdx - 0.25}] [expr {$pdy - 0.15}] [expr {$pdx + 0.15}] [expr {$pdy + 0.15}]
cut via2 $pdx $pdy
cut via2 $pdx $jog_y
wire metal3 0.145 $pdx $pdy $pdx $jog_y
to_ring $psx $pd_x $pdy

puts "sibtau_core: placing the switches"

# Two switch rows: odd places in the upper row, even places below, each under its unit
set s1_y [expr {$unit_y - $height(ru) / 2.0 - 0.3 - $height(sw) / 2.0}]
set s2_y [expr {$s1_y - $height(sw)}]
set place_index 0
foreach item $bank_order {
    if {$item ne "dummy"} {
        set row [expr {$place_index % 2 == 1 ? 1 : 2}]
        place xs$item $cell(sw) $col($item) [expr {$row == 1 ? $s1_y : $s2_y}]
        set sw($item) [straps xs$item 6 12 D]
        set sw_row($item) $row
    }
    incr place_index
}

# Fixed branch switch at the right end of the upper row
set sf_x [expr {$col(23) + $width(sw) / 2.0 + 0.08 + $width(sf) / 2.0}]
set bounds [place xsf $cell(sf) $sf_x $s1_y]
set sf_right [lindex $bounds 2]
set sf [straps xsf 20 40 D]

# Drains: each unit's low end straight down on metal3
foreach item [array names sw] {
    set band [dict get $sw($item) D]
    cut via2 $col($item) $low($item)
    wire metal3 0.145 $col($item) $low($item) $col($item) [mid $band]
}
set band [dict get $sf D]
cut via2 $hx $hy
wire metal3 0.145 $hx $hy $hx [mid $band]

# Sources to vbi on metal4 along each row, joined at the left
set upper {}
set lower {}
foreach item $bank_order {
    if {$item eq "dummy"} continue
    lappend [expr {$sw_row($item) == 1 ? "upper" : "lower"}] $item
}
foreach row {upper lower} {
    set items [set $row]
    set first [dict get $sw([lindex $items 0]) S]
    set last [dict get $sw([lindex $items end]) S]
    if {$row eq "upper"} {set last [dict get $sf S]}
    set vbi($row) [list [lindex $first 0] [mid $first] [lindex $last 2] [mid $first]]
    rect metal4 [lindex $first 0] [expr {[mid $first] - 0.25}] [lindex $last 2] [expr {[mid $first] + 0.25}]
    foreach item $items {
        set band [dict get $sw($item) S]
        foreach x [spread [lindex $band 0] [lindex $band 2] 2] {cut via3 $x [mid $band]}
    }
}
set band [dict get $sf S]
foreach x [spread [lindex $band 0] [lindex $band 2] 4] {cut via3 $x [mid $band]}
set x [expr {[lindex $vbi(lower) 0] + 0.25}]
rect metal4 [expr {$x - 0.25}] [lindex $vbi(lower) 1] [expr {$x + 0.25}] [lindex $vbi(upper) 1]
pin vbi metal4 [expr {$sf_right - 1.5}] [expr {[lindex $vbi(upper) 1] - 0.25}] [lindex $vbi(upper) 2] [expr {[lindex $vbi(upper) 1] + 0.25}]

# Wells: one n-well over both rows, rings joined on metal1 between the rows
set sw_half [expr {$width(sw) / 2.0}]
rect nwell [expr {$col(20) - $sw_half}] [expr {$s1_y - $height(sw) / 2.0}] $sf_right [expr {$s1_y + $height(sw) / 2.0}]
rect nwell [expr {$col(10) - $sw_half}] [expr {$s2_y - $height(sw) / 2.0}] [expr {$col(11) + $sw_half}] [expr {$s1_y - $height(sw) / 2.0}]
# Keep the join narrow: a wide plate against the rings would bring their gate rows under M1.e
set ring_low [expr {$s1_y - $height(sw) / 2.0 + 0.38}]
set ring_high [expr {$s2_y + $height(sw) / 2.0 - 0.38}]
set ring_mid [expr {($ring_low + $ring_high) / 2.0}]
rect metal1 $left [expr {$ring_mid - 0.08}] [expr {$sf_right - 0.6}] [expr {$ring_mid + 0.08}]
foreach item [array names sw] {
    set y [expr {$sw_row($item) == 1 ? $ring_low : $ring_high}]
    rect metal1 [expr {$col($item) - 0.08}] $ring_mid [expr {$col($item) + 0.08}] $y
}
rect metal1 [expr {$sf_x - 0.08}] $ring_mid [expr {$sf_x + 0.08}] $ring_low
stack [expr {$left + 0.4}] $ring_mid 1 4 0.3 0.3

# One metal3 track for each gate net below the lower row
set y [expr {$s2_y - $height(sw) / 2.0}]
foreach net {g2 g1 g0} {
    set y [expr {$y - 0.5}]
    set track($net) $y
}

# Each switch's bottom gate contact straight down on metal2 to its own net's track; the upper
# row's drops pass between the lower row's switches
foreach item $bank_order {
    if {$item eq "dummy"} continue
    set net $bank_gate($item)
    rect metal2 [expr {$col($item) - 0.1}] [expr {$track($net) - 0.15}] [expr {$col($item) + 0.1}] [dict get $sw($item) far]
    cut via2 $col($item) $track($net)
    lappend reach($net) $col($item)
}

# Fixed branch gate and Mi's pull-down gate share bankb
set band [dict get $sf G]
set sf_gate_low [dict get $sf far]
rect metal2 [expr {$pd_x - 0.1}] $pgb [expr {$pd_x + 0.1}] [mid $band]

puts "sibtau_core: placing the logic"

# PMOS row above the NMOS row; each column shares its gate line between the two
set jog $track(g0)
set p_y [expr {$jog - 0.45 - $height(p1) / 2.0}]
set n_y [expr {$p_y - $height(p1) / 2.0 - 0.5 - $height(n1) / 2.0}]
set mid_y [expr {($p_y + $n_y) / 2.0}]
set enable_y [expr {$n_y - $height(n1) / 2.0 - 0.4}]
set bottom_y [expr {$enable_y - 0.6}]
set pitch $width(p1)
set x $x0
foreach bit $logic_bits {
    set c0 [expr {$x + $pitch / 2.0}]
    set c1 [expr {$c0 + $pitch}]
    set c2 [expr {$c1 + $pitch}]
    place xpb$bit $cell(p1) $c0 $p_y h
    place xpa$bit $cell(p1) $c1 $p_y
    place xpc$bit $cell(p1) $c2 $p_y
    place xnb$bit $cell(n05) $c0 $n_y h
    place xna$bit $cell(n1) $c1 $n_y
    place xnc$bit $cell(n1) $c2 $n_y
    foreach device {pb pa pc nb na nc} {set term($device) [terminals x$device$bit]}

    # Gate lines between the rows, the bit's own out at the bottom edge
    foreach device {b a c} c [list $c0 $c1 $c2] {
        rect metal2 [expr {$c - 0.1}] [lindex $term(n$device) 2] [expr {$c + 0.1}] [lindex $term(p$device) 3]
    }
    pin b$bit metal2 [expr {$c0 - 0.1}] $bottom_y [expr {$c0 + 0.1}] [lindex $term(nb) 3]
    rect metal2 [expr {$c2 - 0.1}] [expr {$enable_y - 0.15}] [expr {$c2 + 0.1}] [lindex $term(nc) 3]
    cut via2 $c2 $enable_y

    # Sources to the rings
    to_ring [lindex $term(pb) 1] $c0 $p_y
    to_ring [lindex $term(pa) 1] $c1 $p_y
    to_ring [lindex $term(pc) 1] $c2 $p_y
    to_ring [lindex $term(nb) 1] $c0 $n_y
    to_ring [lindex $term(nc) 1] $c2 $n_y

    # bn: inverter drains to the NAND's gate line
    set x1 [lindex $term(pb) 0]
    drains_up $x1 $c0 $p_y $n_y
    cut via2 $c1 $mid_y
    wire metal3 0.145 $x1 $n_y $x1 $p_y
    wire metal3 0.145 $x1 $mid_y $c1 $mid_y

    # NAND series node
    set x1 [lindex $term(na) 1]
    set x2 [lindex $term(nc) 0]
    widen $x1 $c1 $n_y
    widen $x2 $c2 $n_y
    cut via2 $x1 $n_y
    cut via2 $x2 $n_y
    wire metal3 0.145 $x1 $n_y $x2 $n_y

    # NAND output: NMOS drain up on metal4, PMOS drains on metal3
    set x1 [lindex $term(na) 0]
    set x2 [lindex $term(pc) 0]
    widen $x1 $c1 $n_y
    widen $x1 $c1 $p_y
    widen $x2 $c2 $p_y
    cut via2 $x1 $n_y
    cut via3 $x1 $n_y
    rect metal3 [expr {$x1 - 0.145}] [expr {$n_y - 0.3}] [expr {$x1 + 0.145}] [expr {$n_y + 0.3}]
    cut via2 $x1 $p_y
    cut via3 $x1 $p_y
    wire metal4 0.2 $x1 $n_y $x1 $p_y
    cut via2 $x2 $p_y
    wire metal3 0.145 $x1 $p_y $x2 $p_y

    # Gate net up to its track between the NAND's PMOS pair
    set up [expr {$c1 + $pitch / 2.0}]
    cut via2 $up $p_y
    cut via2 $up $track(g$bit)
    rect metal2 [expr {$up - 0.1}] [expr {$p_y - 0.15}] [expr {$up + 0.1}] [expr {$track(g$bit) + 0.15}]
    lappend reach(g$bit) $up

    lappend enable_xs $c2
    set x [expr {$x + 3 * $pitch}]
}

# Enable inverter at the right end of the logic
set ci [expr {$x + $pitch / 2.0}]
place xpe $cell(p1) $ci $p_y h
place xne $cell(n05) $ci $n_y h
set term(pe) [terminals xpe]
set term(ne) [terminals xne]
rect metal2 [expr {$ci - 0.1}] [lindex $term(ne) 2] [expr {$ci + 0.1}] [lindex $term(pe) 3]
rect metal2 [expr {$ci - 0.1}] [expr {$enable_y - 0.15}] [expr {$ci + 0.1}] [lindex $term(ne) 3]
cut via2 $ci $enable_y
lappend enable_xs $ci
to_ring [lindex $term(pe) 1] $ci $p_y
to_ring [lindex $term(ne) 1] $ci $n_y
set bankb_x [lindex $term(pe) 0]
drains_up $bankb_x $ci $p_y $n_y
set logic_right [expr {$ci + $pitch / 2.0}]
pin bank_en metal3 [expr {[lindex $enable_xs 0] - 0.1}] [expr {$enable_y - 0.15}] [expr {$ci + 0.1}] [expr {$enable_y + 0.15}]

# Join the rings along each row through the gaps between them
set first [expr {$x0 + $pitch / 2.0}]
set last [expr {$logic_right - $pitch / 2.0}]
rect metal1 $left [expr {$p_y - 0.15}] [expr {$first - 0.765}] [expr {$p_y + 0.15}]
for {set c $first} {$c < $last - 0.1} {set c [expr {$c + $pitch}]} {
    foreach y [list $p_y $n_y] {
        rect metal1 [expr {$c + 0.765}] [expr {$y - 0.15}] [expr {$c + $pitch - 0.765}] [expr {$y + 0.15}]
    }
}
rect metal1 [expr {$last + 0.765}] [expr {$n_y - 0.15}] [expr {$logic_right + 0.9}] [expr {$n_y + 0.15}]
stack [expr {$left + 0.4}] $p_y 1 4 0.3 0.3

puts "sibtau_core: wiring the switch gates"

# Gate tracks across their drops, and bankb from the fixed switch down to the enable inverter
foreach net {g2 g1 g0} {
    set xs [lsort -real $reach($net)]
    wire metal3 0.145 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}
set bankb_top [expr {$sf_x - 3.0}]
rect metal2 [expr {$bankb_top - 0.1}] [expr {$jog - 0.15}] [expr {$bankb_top + 0.1}] $sf_gate_low
cut via2 $bankb_top $jog
wire metal3 0.145 $bankb_top $jog $bankb_x $jog $bankb_x $n_y

puts "sibtau_core: placing the mirror capacitor"

# Decoupling capacitor over the lower right, bottom plate on vss, top plate out to is_ref at the right
set cg_right [expr {$xc - $width(p1) / 2.0 - 1.2}]
set cg_top [expr {$row_b_bottom - 0.2}]
place xcg $cell(cg) [expr {$cg_right - $width(cg) / 2.0}] [expr {$cg_top - $height(cg) / 2.0}]
foreach x [spread [expr {$cg_right - 12.0}] [expr {$cg_right - 1.0}] 4] {
    set x [g $x]
    cut via3 $x [mid [dict get $ms S]]
    rect metal4 [expr {$x - 0.25}] [expr {$cg_top - 1.0}] [expr {$x + 0.25}] [expr {[mid [dict get $ms S]] + 0.25}]
    cut via4 $x [expr {$cg_top - 0.8}]
}
stack $mrx $drop_y 3 5 0.2 0.2
rect metal5 [expr {$mrx - 0.5}] [expr {$drop_y - 0.5}] [expr {$mrx + 0.5}] [expr {$drop_y + 0.5}]
cut via5 $mrx $drop_y 0.31 0.31
rect metal6 [expr {$cg_right - 3.0}] [expr {$drop_y - 1.0}] [expr {$mrx + 1.0}] [expr {$drop_y + 1.0}]

# Pull-down and logic NMOS rings up to the bottom plate
stack [expr {$pd_x + 0.765}] [expr {$pdy + 0.65}] 1 5 0.15 0.25
stack [expr {$logic_right + 0.6}] $n_y 1 5 0.3 0.3

puts "sibtau_core: joining vdd"

# Riser at the left edge from the rail down to the logic
set mi_d [dict get $mi D]
rect metal3 $left [lindex $mi_d 1] [lindex $mi_d 0] [lindex $mi_d 3]
set riser [expr {$left + 0.4}]
cut via3 $riser [mid $mi_d]
cut via3 $riser [mid $rail]
rect metal4 $left [expr {$p_y - 0.3}] [expr {$left + 0.8}] [lindex $rail 3]

# Write the cell
select top cell
puts "sibtau_core: [box values]"
file mkdir [file dirname $out]
gds write $out

# Stop on any shape that Magic could not write, such as a via area too small for its cut
set problems [feedback count]
for {set k 1} {$k <= $problems} {incr k} {
    feedback find $k
    puts "sibtau_core: problem at [box values]: [feedback why]"
}
if {$problems > 0} {
    file delete $out
    puts "sibtau_core: $problems problems in the GDS output"
    quit -noprompt
}
puts "sibtau_core: wrote $out"
quit -noprompt
