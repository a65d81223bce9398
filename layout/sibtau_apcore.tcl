# Sibtau delay core layout

# Device sizes (total width, length, fingers) as in the schematic
array set size {
    m1  {40  0.13 16}
    mp  {60  0.13 24}
    mi  {100 0.13 40}
    ms  {200 0.13 80}
    pd  {0.3 0.13 1}
    sf  {40  0.13 16}
    sw  {2   0.13 1}
}
array set resistor {
    r1  {4   1.6}
    rf  {2   1.44}
    ru  {0.5 5.56}
}
set cx_side 14
set max_fingers 60

# Bank order along the row, dummies at both ends
set bank_order {dummy 20 10 21 00 f 22 11 23 dummy}
array set bank_gate {00 g0 10 g1 11 g1 20 g2 21 g2 22 g2 23 g2 f gf}

set out build/gds/sibtau_apcore.gds
puts "sibtau_apcore: building $out"

# Snap to the 5 nm grid
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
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

# Make a device cell and place its lower left corner at x y
proc place {instance cell x y} {
    box [g $x] [g $y] [g $x] [g $y]
    getcell $cell
    identify $instance
    set bounds [box values]
    select clear
    return $bounds
}

# Place a device cell with one of its labels at x y
proc place_at {instance cell name x y} {
    place $instance $cell 0 0
    lassign [at $instance/$name] lx ly
    select cell $instance
    set dx [g [expr {$x - $lx}]]
    set dy [g [expr {$y - $ly}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    lassign [at $instance/$name] lx ly
    if {abs($lx - $x) > 0.003 || abs($ly - $y) > 0.003} {error "$instance/$name at $lx $ly, not $x $y"}
    select cell $instance
    set bounds [box values]
    select clear
    return $bounds
}

proc extent {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load sibtau_apcore
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Draw gate contacts at both ends, so that the guard ring's implant clears the gate ends (pSD.i, pSD.j)
proc mos {device w l nf args} {
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    set options [dict merge {botc 1 topc 1 conn_gates 1 guard 1} $args]
    return [magic::gencell_makecell sg13g2::$device w $finger l $l nf $nf {*}$options]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# Tie a device's guard ring to one of its strap bands on the ring's left side
proc tie {instance band} {
    lassign [bounds $instance] x0 y0
    lassign [at $instance/B] bx by
    set x [expr {$x0 + $by - $y0}]
    set y [mid $band]
    stack $x $y 1 3 0.15 0.25
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [lindex $band 0] [expr {$y + 0.25}]
}

# Strap a multi-finger device: gates on metal2, drains and sources on metal3 above and below centre
proc straps {instance nf w top} {
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    lassign [at $instance/D0] x0 ysd
    lassign [at $instance/S1] x1
    lassign [at $instance/G] gx ygate
    set pitch [expr {$x1 - $x0}]
    set gx0 [expr {$x0 + $pitch / 2.0}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set half [expr {$finger / 2.0 - 0.135}]
    set upper [list [expr {$ysd + 0.11}] [expr {$ysd + $half - 0.05}]]
    set lower [list [expr {$ysd - $half + 0.05}] [expr {$ysd - 0.11}]]
    rect metal2 [expr {$gx0 - 0.1}] [expr {$ygate - 0.145}] [expr {$xlast - $pitch / 2 + 0.1}] [expr {$ygate + 0.145}]
    foreach group {D S} band [expr {$top eq "D" ? [list $upper $lower] : [list $lower $upper]}] first {0 1} {
        lassign $band ylo yhi
        rect metal3 [expr {$x0 - 0.1}] $ylo [expr {$xlast + 0.1}] $yhi
        for {set k $first} {$k <= $nf} {incr k 2} {
            set x [expr {$x0 + $k * $pitch}]
            rect via2 [expr {$x - 0.1}] [expr {$ylo + 0.05}] [expr {$x + 0.1}] [expr {$yhi - 0.05}]
        }
        dict set result $group [list [expr {$x0 - 0.1}] $ylo [expr {$xlast + 0.1}] $yhi]
    }
    dict set result G [list [expr {$gx0 - 0.1}] [expr {$ygate - 0.145}] [expr {$xlast - $pitch / 2 + 0.1}] [expr {$ygate + 0.145}]]
    return $result
}

# Vertical metal4 bar joining two metal3 bands at a list of x positions
proc join4 {xs band1 band2} {
    set placed {}
    foreach x $xs {
        set x [g $x]
        set y1 [expr {([lindex $band1 1] + [lindex $band1 3]) / 2.0}]
        set y2 [expr {([lindex $band2 1] + [lindex $band2 3]) / 2.0}]
        cut via3 $x $y1
        cut via3 $x $y2
        rect metal4 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
        lappend placed $x
    }
    return $placed
}

proc spread {x1 x2 count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x1 + ($x2 - $x1) * ($k + 0.5) / $count}]
    }
    return $xs
}

proc overlap {band1 band2} {
    return [list [expr {max([lindex $band1 0], [lindex $band2 0])}] [expr {min([lindex $band1 2], [lindex $band2 2])}]]
}

proc mid {band} {return [expr {([lindex $band 1] + [lindex $band 3]) / 2.0}]}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Start the top cell
snap internal
load sibtau_apcore -silent
cellname rename sibtau_apcore sibtau_apcore

# Generate the devices
foreach key {m1 mp mi ms sf} {
    lassign $size($key) w l nf

    # Split a long device into equal parts, which only the sink's row can take
    set parts [expr {int(ceil(double($nf) / $max_fingers))}]
    for {set count 0} {$nf % $parts != 0 && $count < $nf} {incr count} {incr parts}
    if {$parts > 1 && $key ne "ms"} {error "$key has $nf fingers, more than $max_fingers"}
    set part_fingers($key) [expr {$nf / $parts}]
    set part_width($key) [expr {double($w) / $parts}]
    set parts_of($key) $parts
    set device [expr {$key in {mp sf} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set cell($key) [mos $device $part_width($key) $l $part_fingers($key)]
}
lassign $size(pd) w l nf
# Move the pull-down's gate contacts out so that their vias clear the narrow drain and source
set cell(pd) [mos sg13_lv_nmos $w $l $nf gate_to_polycont 0.35]
lassign $size(sw) w l nf
set cell(sw) [mos sg13_lv_pmos $w $l $nf]
foreach key {r1 rf ru} {
    lassign $resistor($key) w l
    set cell($key) [magic::gencell_makecell sg13g2::rppd w $w l $l b 0 bar 0 guard 1]
}
set cell(cx) [magic::gencell_makecell sg13g2::cap_cmim w $cx_side l $cx_side]
load sibtau_apcore

puts "sibtau_apcore: placing the tank"

# Tank sink in two halves, sources at the bottom
set bounds [place ms0 $cell(ms) 0 0]
set ms_width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set ms_top [lindex $bounds 3]
set ms(0) [straps ms0 $part_fingers(ms) $part_width(ms) D]
for {set k 1} {$k < $parts_of(ms)} {incr k} {
    place ms$k $cell(ms) [expr {$k * $ms_width}] 0
    set ms($k) [straps ms$k $part_fingers(ms) $part_width(ms) D]
}
set last [expr {$parts_of(ms) - 1}]
foreach group {D S G} {
    set band [dict get $ms(0) $group]
    rect [expr {$group eq "G" ? "metal2" : "metal3"}] [lindex $band 0] [lindex $band 1] [lindex [dict get $ms($last) $group] 2] [lindex $band 3]
}
for {set k 0} {$k <= $last} {incr k} {
    tie ms$k [dict get $ms($k) S]
}
set ms_d [dict get $ms(0) D]
lset ms_d 2 [lindex [dict get $ms($last) D] 2]
set ms_s [dict get $ms(0) S]
lset ms_s 2 [lindex [dict get $ms($last) S] 2]
set ms_g [dict get $ms(0) G]
lset ms_g 2 [lindex [dict get $ms($last) G] 2]

# Isolated p-well for M1 and Mi, tied to t, in an n-well ring tied to vdd
set ring 2.0
set margin 1.0
set iso_x0 0
set iso_y0 [expr {$ms_top + 1.5}]
set inner_x0 [expr {$iso_x0 + $ring}]
set inner_y0 [expr {$iso_y0 + $ring}]
set bounds [place xm1 $cell(m1) [expr {$inner_x0 + $margin}] [expr {$inner_y0 + $margin}]]
set m1_right [lindex $bounds 2]
set device_top [lindex $bounds 3]
set bounds [place xmi $cell(mi) [expr {$m1_right + 0.3}] [expr {$inner_y0 + $margin}]]
set inner_x1 [expr {[lindex $bounds 2] + $margin}]
set inner_y1 [expr {max($device_top, [lindex $bounds 3]) + $margin}]
set iso_x1 [expr {$inner_x1 + $ring}]
set iso_y1 [expr {$inner_y1 + $ring}]
rect nwell $iso_x0 $iso_y0 $iso_x1 $iso_y1
rect pwell $inner_x0 $inner_y0 $inner_x1 $inner_y1
rect dnwell [expr {$iso_x0 + 0.5}] [expr {$iso_y0 + 0.5}] [expr {$iso_x1 - 0.5}] [expr {$iso_y1 - 0.5}]
set tap [expr {$ring / 2.0}]
foreach {x1 y1 x2 y2} [list $iso_x0 $iso_y0 $iso_x1 $inner_y0  $iso_x0 $inner_y1 $iso_x1 $iso_y1 \
        $iso_x0 $iso_y0 $inner_x0 $iso_y1  $inner_x1 $iso_y0 $iso_x1 $iso_y1] {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect ntap [expr {$x1 + $tap - 0.35}] [expr {$cy - 0.35}] [expr {$x2 - $tap + 0.35}] [expr {$cy + 0.35}]
        rect ntapc [expr {$x1 + $tap - 0.2}] [expr {$cy - 0.2}] [expr {$x2 - $tap + 0.2}] [expr {$cy + 0.2}]
    } else {
        rect ntap [expr {$cx - 0.35}] [expr {$y1 + $tap - 0.35}] [expr {$cx + 0.35}] [expr {$y2 - $tap + 0.35}]
        rect ntapc [expr {$cx - 0.2}] [expr {$y1 + $tap - 0.2}] [expr {$cx + 0.2}] [expr {$y2 - $tap + 0.2}]
    }
}
set m1 [straps xm1 $part_fingers(m1) $part_width(m1) D]
set mi [straps xmi $part_fingers(mi) $part_width(mi) D]
tie xm1 [dict get $m1 S]
tie xmi [dict get $mi S]

# Tank node t between the sink's drains and the isolated sources
set t_bars {}
foreach device {m1 mi} {
    lassign [overlap $ms_d [dict get [set $device] S]] x1 x2
    set xs [spread [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {max(1, int(($x2 - $x1) / 2.5))}]]
    lappend t_bars {*}[join4 $xs $ms_d [dict get [set $device] S]]
}
set t_mid [expr {([mid $ms_d] + [mid [dict get $mi S]]) / 2.0}]

# Supply bus over the ring's top side
set vdd_y [expr {$iso_y1 - $tap}]
set vdd_x0 -6
rect metal3 $vdd_x0 [expr {$vdd_y - 0.5}] $iso_x1 [expr {$vdd_y + 0.5}]
for {set x [expr {$iso_x0 + 1.0}]} {$x < $iso_x1 - 1.0} {set x [expr {$x + 1.5}]} {
    cut via1 $x $vdd_y
    cut via2 $x $vdd_y
    rect metal2 [expr {$x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_y + 0.2}]
}
set mi_d [dict get $mi D]
join4 [spread [expr {[lindex $mi_d 0] + 0.5}] [expr {[lindex $mi_d 2] - 0.5}] [expr {max(1, int(([lindex $mi_d 2] - [lindex $mi_d 0]) / 2.5))}]] \
    $mi_d [list 0 [expr {$vdd_y - 0.5}] 0 [expr {$vdd_y + 0.5}]]

puts "sibtau_apcore: placing the load and R1"

# PMOS load above M1, drains at the bottom
set bounds [place xmp $cell(mp) [expr {$inner_x0 - 1.0}] [expr {$iso_y1 + 2.5}]]
set mp_left [lindex $bounds 0]
set mp_top [lindex $bounds 3]
set mp [straps xmp $part_fingers(mp) $part_width(mp) S]
tie xmp [dict get $mp S]
lassign [overlap [dict get $mp D] [dict get $m1 D]] x1 x2
set count [expr {max(1, int(($x2 - $x1) / 3.0))}]
set d_xs [spread [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $count]
join4 $d_xs [dict get $mp D] [dict get $m1 D]

# Drop the load's sources to the supply bus beside the drain bars
set vdd_xs {}
foreach x $d_xs {
    if {$x + 1.2 < [lindex [dict get $mp S] 2] - 0.5} {lappend vdd_xs [expr {$x + 1.2}]}
}
if {[llength $vdd_xs] == 0} {set vdd_xs [list [expr {[lindex $d_xs 0] - 1.2}]]}
join4 $vdd_xs [dict get $mp S] [list 0 [expr {$vdd_y - 0.5}] 0 [expr {$vdd_y + 0.5}]]
set band [dict get $mp G]
pin vpl metal2 {*}$band

# R1 from in to d, left of the isolated well, its top end level with M1's drains
lassign [extent $cell(r1)] width height
set d_y [mid [dict get $m1 D]]
set bounds [place_at xr1 $cell(r1) R1 [expr {$iso_x0 - 2.0 - $width / 2.0}] $d_y]
lassign [at xr1/R1] rx ry
lassign [at xr1/R2] qx qy
stack $rx $ry 2 3
rect metal3 $rx [expr {$d_y - 0.25}] [lindex [dict get $m1 D] 0] [expr {$d_y + 0.25}]
pin d metal3 $rx [expr {$d_y - 0.25}] [expr {$rx + 0.5}] [expr {$d_y + 0.25}]
set in_x [expr {[lindex $bounds 0] - 1.0}]
lassign [dict get $m1 G] gx1 gy1 gx2 gy2
set gate_y [expr {($gy1 + $gy2) / 2.0}]
stack [expr {$gx1 + 0.15}] $gate_y 2 3 0.2 0.145
rect metal3 $in_x [expr {$gate_y - 0.15}] [expr {$gx1 + 0.3}] [expr {$gate_y + 0.15}]
stack $qx $qy 2 3
rect metal3 $in_x [expr {$qy - 0.15}] $qx [expr {$qy + 0.15}]
stack $in_x $gate_y 3 4
stack $in_x $qy 3 4
rect metal4 [expr {$in_x - 0.25}] $qy [expr {$in_x + 0.25}] $gate_y
pin in metal3 [expr {$in_x - 0.15}] [expr {$qy - 0.15}] [expr {$in_x + 0.5}] [expr {$qy + 0.15}]

# Sink gate and sleep pull-down to the right of the sink
lassign [dict get [set ms($last)] G] gx1 gy1 gx2 gy2
set right [expr {max($iso_x1, [lindex $ms_s 2] + 1.0)}]
stack [expr {$gx2 - 0.15}] [expr {($gy1 + $gy2) / 2.0}] 2 3 0.2 0.145
pin is_g metal3 [expr {$gx2 - 0.3}] [expr {($gy1 + $gy2) / 2.0 - 0.15}] [expr {$right + 1.0}] [expr {($gy1 + $gy2) / 2.0 + 0.15}]

# Set the pull-down's ring clear above the vss line, its drain 1.2 um right of the gi trunk
set gi_x [expr {$right + 2.0}]
set vss_y [mid $ms_s]
lassign [extent $cell(pd)] width height
set bounds [place_at xpd $cell(pd) D [expr {$gi_x + 1.2}] [expr {$vss_y + 0.6 + $height / 2.0}]]
lassign [bounds xpd] px0 py0 px1 py1
lassign [at xpd/D] pdx pdy
lassign [at xpd/S] psx psy
lassign [at xpd/G] pgx pgy
lassign [at xpd/B] pbx pby
set ring_x [expr {$px1 - ($pby - $py0)}]

# Tie the source to the ring and the ring down to vss
rect metal1 $psx [expr {$psy - 0.105}] [expr {$ring_x + 0.08}] [expr {$psy + 0.105}]
rect metal2 [expr {$psx - 0.1}] [expr {$psy - 0.145}] [expr {$psx + 0.45}] [expr {$psy + 0.145}]
rect metal1 [expr {$pbx - 0.15}] $vss_y [expr {$pbx + 0.15}] $pby
stack $pbx $vss_y 1 3
rect metal3 [lindex $ms_s 2] [expr {$vss_y - 0.25}] $pbx [expr {$vss_y + 0.25}]
pin vss metal3 [lindex $ms_s 0] [lindex $ms_s 1] [expr {[lindex $ms_s 0] + 1.0}] [lindex $ms_s 3]

# Lead the drain out to the gi trunk on metal2
rect metal1 [expr {$pdx - 0.25}] [expr {$pdy - 0.15}] [expr {$pdx + 0.15}] [expr {$pdy + 0.15}]
rect metal2 $gi_x [expr {$pdy - 0.145}] [expr {$pdx + 0.1}] [expr {$pdy + 0.145}]
stack $gi_x $pdy 2 4

# Widen the bottom gate contact's metal2 to the minimum area
set bottom_gate [expr {2 * $pdy - $pgy}]
rect metal2 [expr {$pgx - 0.255}] [expr {$bottom_gate - 0.1}] [expr {$pgx + 0.5}] [expr {$bottom_gate + 0.1}]

# Take the gate up past the ring to the sleep pin
set sleep_y [expr {$py1 + 0.4}]
rect metal2 [expr {$pgx - 0.1}] $pgy [expr {$pgx + 0.1}] $sleep_y
stack $pgx $sleep_y 2 3
pin sleep metal3 [expr {$pgx - 0.15}] [expr {$sleep_y - 0.15}] [expr {$pgx + 3.0}] [expr {$sleep_y + 0.15}]

puts "sibtau_apcore: placing the Rp bank"

# Resistor row, gi ends at the bottom
set r_bottom [expr {$mp_top + 2.0}]
lassign [extent $cell(sw)] sw_width sw_height
set x $mp_left
set top_y 0
foreach item $bank_order {
    set key [expr {$item eq "f" ? "rf" : "ru"}]
    lassign [extent $cell($key)] width height
    set name xr$item
    if {$item eq "dummy"} {set name xrd[incr dummies]}
    place $name $cell($key) $x $r_bottom
    lassign [at $name/R1] colx($item) ry
    lassign [at $name/R2] qx gi_y
    set top($item) $ry
    rect metal2 [expr {$qx - 0.18}] [expr {$gi_y - 0.25}] [expr {$qx + 0.18}] [expr {$gi_y + 0.25}]
    rect metal2 [expr {$qx - 0.18}] [expr {$ry - 0.25}] [expr {$qx + 0.18}] [expr {$ry + 0.25}]
    set top_y [expr {max($top_y, $ry)}]
    cut via2 $qx $gi_y
    if {$item eq "dummy"} {
        stack $qx $ry 2 3
        rect metal3 [expr {$qx - 0.15}] $gi_y [expr {$qx + 0.15}] $ry
    }
    set x [expr {$x + max($width, $key eq "ru" ? $sw_width : 0)}]
}
set bank_right $x
rect metal3 [expr {$mp_left - 0.5}] [expr {$gi_y - 0.2}] [expr {$gi_x + 0.25}] [expr {$gi_y + 0.2}]

# Switch row above, each drain over its resistor
set xf_y [expr {$top_y + 0.8}]
set sw_y [expr {$xf_y + 1.0}]

# Step the drains up to metal3 below the switches, since metal2 would cross their bottom gate contacts
set jump_y [expr {$xf_y + 0.6}]
set bus_y(g2) [expr {$sw_y + $sw_height + 0.8}]
set bus_y(g1) [expr {$bus_y(g2) + 0.8}]
set bus_y(g0) [expr {$bus_y(g1) + 0.8}]
set bus_y(vbi) [expr {$bus_y(g0) + 1.0}]
foreach item $bank_order {
    if {$item in {dummy f}} continue
    set bounds [place_at xs$item $cell(sw) D $colx($item) [expr {$sw_y + $sw_height / 2.0}]]
    if {![info exists well_x0]} {set well_x0 [lindex $bounds 0]}
    set well_x1 [lindex $bounds 2]
    lassign [at xs$item/D] dx dy
    lassign [at xs$item/S] sx sy
    lassign [at xs$item/G] gx gy
    lassign [at xs$item/B] rail_x rail_y
    if {![info exists rail_x0]} {set rail_x0 $rail_x}
    rect metal2 [expr {$dx - 0.1}] $top($item) [expr {$dx + 0.1}] [expr {$jump_y + 0.145}]
    cut via2 $dx $jump_y
    rect metal3 [expr {$dx - 0.1}] [expr {$jump_y - 0.145}] [expr {$dx + 0.1}] [expr {$dy + 0.145}]
    cut via2 $dx $dy
    set bus $bank_gate($item)
    rect metal2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$bus_y($bus) + 0.15}]
    cut via2 $gx $bus_y($bus)
    stack $sx $sy 2 4 0.15 0.25

    # Widen the bottom gate contact's metal2 to the minimum area
    set bottom_gate [expr {2 * $dy - $gy}]
    rect metal2 [expr {$gx - 0.255}] [expr {$bottom_gate - 0.1}] [expr {$gx + 0.5}] [expr {$bottom_gate + 0.1}]
    cut via3 $sx $bus_y(vbi)
    rect metal4 [expr {$sx - 0.25}] $sy [expr {$sx + 0.25}] [expr {$bus_y(vbi) + 0.25}]
}

# Fixed branch switch at the right end of the row
lassign [extent $cell(sf)] width height
set bounds [place_at xsf $cell(sf) B [expr {$bank_right + 1.0 + $width / 2.0}] $rail_y]
set bus_right [expr {[lindex $bounds 2] + 1.0}]
set sf [straps xsf $part_fingers(sf) $part_width(sf) S]
rect nwell $well_x0 $sw_y $well_x1 [expr {$sw_y + $sw_height}]
set rail_x1 [expr {[lindex $bounds 0] + 0.45}]
rect metal1 $rail_x0 [expr {$rail_y - 0.08}] $rail_x1 [expr {$rail_y + 0.08}]
rect metal2 [expr {$colx(f) - 0.1}] $top(f) [expr {$colx(f) + 0.1}] [expr {$xf_y + 0.15}]
cut via2 $colx(f) $xf_y
set sf_d [dict get $sf D]
set sf_s [dict get $sf S]
rect metal3 [expr {$colx(f) - 0.15}] [expr {$xf_y - 0.2}] [lindex $sf_d 2] [expr {$xf_y + 0.2}]
set xs [spread [lindex $sf_d 0] [lindex $sf_d 2] [expr {max(1, int(([lindex $sf_d 2] - [lindex $sf_d 0]) / 2.5))}]]
join4 $xs $sf_d [list 0 [expr {$xf_y - 0.2}] 0 [expr {$xf_y + 0.2}]]
join4 $xs $sf_s [list 0 [expr {$bus_y(vbi) - 0.3}] 0 [expr {$bus_y(vbi) + 0.3}]]
pin gf metal2 {*}[dict get $sf G]
foreach bus {g2 g1 g0} {
    pin $bus metal3 [expr {$mp_left - 0.5}] [expr {$bus_y($bus) - 0.15}] $bus_right [expr {$bus_y($bus) + 0.15}]
}
pin vbi metal3 [expr {$mp_left - 0.5}] [expr {$bus_y(vbi) - 0.3}] $bus_right [expr {$bus_y(vbi) + 0.3}]

# Wells of the switches join vdd through a riser left of the bank
set riser_x [expr {$mp_left - 1.5}]
rect metal1 $riser_x [expr {$rail_y - 0.08}] $rail_x0 [expr {$rail_y + 0.08}]
stack $riser_x $rail_y 1 4
cut via3 $riser_x $vdd_y
rect metal4 [expr {$riser_x - 0.25}] [expr {$vdd_y - 0.25}] [expr {$riser_x + 0.25}] $rail_y
pin vdd metal3 $vdd_x0 [expr {$vdd_y - 0.5}] [expr {$vdd_x0 + 1.0}] [expr {$vdd_y + 0.5}]

puts "sibtau_apcore: drawing gi and Cx"

# Trunk of gi from the pull-down to the bank, with Mi's gates
cut via3 $gi_x $gi_y
rect metal4 [expr {$gi_x - 0.25}] $pdy [expr {$gi_x + 0.25}] [expr {$gi_y + 0.25}]
lassign [dict get $mi G] gx1 gy1 gx2 gy2
set y [expr {($gy1 + $gy2) / 2.0}]
stack [expr {$gx2 - 0.15}] $y 2 3 0.2 0.145
rect metal3 [expr {$gx2 - 0.3}] [expr {$y - 0.15}] [expr {$gi_x + 0.15}] [expr {$y + 0.15}]
cut via3 $gi_x $y

# Gyrator capacitor over Mi, bottom plate on t
lassign [extent $cell(cx)] width height
lassign [dict get $mi S] sx1 sy1 sx2 sy2
set cx_x [expr {($sx1 + $sx2 - $width) / 2.0}]
set cx_y [expr {$t_mid - $height / 2.0}]
place xcx $cell(cx) $cx_x $cx_y
foreach x $t_bars {
    if {$x > $cx_x + 1.0 && $x < $cx_x + $width - 1.0} {cut via4 $x $t_mid}
}
lassign [at xcx/C1] cx cy
rect metal6 $cx [expr {$cy - 1.0}] [expr {$gi_x + 1.0}] [expr {$cy + 1.0}]
cut via5 $gi_x $cy 0.31 0.31
rect metal5 [expr {$gi_x - 0.5}] [expr {$cy - 0.5}] [expr {$gi_x + 0.5}] [expr {$cy + 0.5}]
cut via4 $gi_x $cy

# Write the cell
select top cell
puts "sibtau_apcore: [box values]"
file mkdir [file dirname $out]
gds write $out

# Stop on any shape that Magic could not write, such as a via area too small for its cut
set problems [feedback count]
for {set k 1} {$k <= $problems} {incr k} {
    feedback find $k
    puts "sibtau_apcore: problem at [box values]: [feedback why]"
}
if {$problems > 0} {
    file delete $out
    puts "sibtau_apcore: $problems problems in the GDS output"
    quit -noprompt
}
puts "sibtau_apcore: wrote $out"
quit -noprompt
