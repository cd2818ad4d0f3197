# Main DCO layout: stage cell, band-complement inverters and the five-row ring.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/dco.tcl

# Sizes
set leg_m        {base 8 g0 2 g1 4 g2 10}
set leg_order    {g1 base g2 g0}

# One node strap, in the gap left of g2. Every strap crossing the bank adds about 2.5 fF to the node, so there is
# one, made wide and given two vias on each y bar to keep its resistance near that of three narrow ones.
set strap_groups {g2}
set strap_w 0.82
set strap_vias {-0.22 0.22}
set track_pitch 0.40

set leg_wp 2.8
set leg_wn 1.4
set leg_l 0.15
set coarse_w 1.30
set coarse_l 0.33
set fine_w 0.60
set fine_l 0.30
set switch_w 0.42
set switch_l 0.15
set nswitch_wmax 2.85
set pswitch_wmax 5.7

# Clearance from a unit row's poly ends to its nearest bus track; closer, that track couples to the node
set track_clear 0.80

# Bank chunks from the centre outward, the same on both sides: columns, upper-row bit, lower-row bit.
# The upper row holds coarse bits 0-4 and 6, the lower row the fine bits and coarse bit 5.
set bank_centre {c0 f0}
set bank_chunks {{1 c1 f1} {2 c2 f2} {16 c6 f5} {4 c3 f3} {8 c4 f4} {16 c6 c5}}
set switch_left  {c0 c1 c2 c3 c5 c6}
set switch_right {f0 f1 f2 f3 f4 f5 c4}

drc off
snap internal
units microns
cif ostyle gdsii

# Drawing helpers

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via stack at (x, y) from one metal level to another (0 li, 1 m1 ... 4 m4), with the pads each level needs
proc stack {x y from to} {
    if {$from <= 0 && $to >= 1} {
        centred li $x $y 0.17 0.33
        centred mcon $x $y 0.17 0.17
    }
    if {$from <= 1 && $to >= 1} { centred m1 $x $y 0.32 0.26 }
    if {$from <= 1 && $to >= 2} { centred via1 $x $y 0.26 0.26 }
    if {$from <= 2 && $to >= 2} { centred m2 $x $y 0.38 0.30 }
    if {$from <= 2 && $to >= 3} { centred via2 $x $y 0.28 0.28 }
    if {$from <= 3 && $to >= 3} { centred m3 $x $y 0.50 0.50 }
    if {$from <= 3 && $to >= 4} { centred via3 $x $y 0.32 0.32 ; centred m4 $x $y 0.34 0.34 }
}

# Contacts down one diffusion column x from y0 to y1 (diffusion edges), with their li strap
proc sd_column {ctype x y0 y1} {
    set w [expr {$y1 - $y0}]
    set n [expr {int(floor(($w - 0.12 - 0.17) / 0.34 + 1e-6)) + 1}]
    if {$n < 1} { set n 1 }
    set span [expr {($n - 1) * 0.34 + 0.17}]
    set c0 [q [expr {$y0 + ($w - $span) / 2.0}]]
    for {set i 0} {$i < $n} {incr i} {
        set cy [expr {$c0 + $i * 0.34}]
        rect $ctype [expr {$x - 0.085}] $cy [expr {$x + 0.085}] [expr {$cy + 0.17}]
    }
    rect li [expr {$x - 0.085}] [expr {min($y0 - 0.02, $c0 - 0.08)}] [expr {$x + 0.085}] \
        [expr {max($y1 + 0.02, $c0 + $span + 0.08)}]
}

# One strip of fingers. Gates at xg(i) (left edges), diffusion from x0 to x1, y0 to y1.
set drawn_fets 0
proc fingers {diff fet ctype x0 x1 y0 y1 gates l} {
    global drawn_fets
    rect $diff $x0 $y0 $x1 $y1
    foreach xg $gates {
        incr drawn_fets
        rect poly $xg [expr {$y0 - 0.13}] [expr {$xg + $l}] [expr {$y1 + 0.13}]
        if {$fet ne ""} { rect $fet $xg $y0 [expr {$xg + $l}] $y1 }
    }
}

# Gate contact on a finger centred at x, row y (poly pad, pc, vertical li)
proc gate_contact {x y l} {
    set pw [expr {max($l, 0.27)}]
    centred poly $x $y $pw 0.33
    centred pc $x $y 0.17 0.17
    centred li $x $y 0.17 0.33
}

# Geometry of the stage

# Leg patterns: two legs a pattern, m/2 of them a group, in two rows that share the group's gate tracks.
# The outer row, at the rail, takes the odd pattern.
foreach g {base g0 g1 g2} {
    set m [dict get $leg_m $g]
    if {$m < 2 || $m % 2} { error "leg group $g: m = $m, but a pattern holds two legs" }
    dict set outer_patterns $g [expr {($m / 2 + 1) / 2}]
    dict set inner_patterns $g [expr {$m / 4}]
}

# Switch fingers of a bit: count and width, each no wider than wmax
proc switch_fingers {bit wmax} {
    global switch_w
    set k [string range $bit 1 end]
    set total [expr {(1 << $k) * $switch_w}]
    set n [expr {int(ceil($total / $wmax - 1e-9))}]
    return [list $n [q [expr {$total / $n}]]]
}

set pitch_leg [expr {$leg_l + 0.33}]
set unit_wmax [expr {max($coarse_w, $fine_w)}]

# Bank columns: centres along x from the cell's centre (0 here, shifted later)
set col_pitch [expr {max($coarse_l, $fine_l) + 0.28}]
set chunk_step [expr {max($coarse_l, $fine_l) + 0.83}]
set bank_cols {}
lappend bank_cols [list 0.0 {*}$bank_centre start end]
set xr 0.0
foreach chunk $bank_chunks {
    lassign $chunk n up lo
    set xr [expr {$xr + $chunk_step}]
    for {set i 0} {$i < $n} {incr i} {
        set first [expr {$i == 0 ? "start" : "-"}]
        set last [expr {$i == $n - 1 ? "end" : "-"}]
        lappend bank_cols [list $xr $up $lo $first $last]
        lappend bank_cols [list [expr {-$xr}] $up $lo $last $first]
        if {$i < $n - 1} { set xr [expr {$xr + $col_pitch}] }
    }
}
set x_dummy [expr {$xr + $chunk_step}]
set half_w [q [expr {$x_dummy + 0.445 + 0.40}]]
set cell_w [expr {2 * $half_w}]
set xc $half_w

proc bit_l {bit} {
    global coarse_l fine_l
    return [expr {[string index $bit 0] eq "c" ? $coarse_l : $fine_l}]
}
proc bit_w {bit} {
    global coarse_w fine_w
    return [expr {[string index $bit 0] eq "c" ? $coarse_w : $fine_w}]
}

# Leg groups along x, centred, each as wide as its outer row
proc group_width {g} {
    global outer_patterns pitch_leg
    return [expr {0.33 + 6 * [dict get $outer_patterns $g] * $pitch_leg}]
}
set group_gap 1.0
set legs_w [expr {$group_gap * ([llength $leg_order] - 1)}]
foreach g $leg_order { set legs_w [expr {$legs_w + [group_width $g]}] }
set x0 [q [expr {$xc - $legs_w / 2.0}]]
set legs_x0 $x0
foreach g $leg_order {
    set w [group_width $g]
    dict set group_x $g [list $x0 [expr {$x0 + $w}]]
    set x0 [expr {$x0 + $w + $group_gap}]
}
set legs_x1 [expr {$x0 - $group_gap}]

# Node straps in the gap left of each group of strap_groups
set strap_xs [lmap g $strap_groups { expr {[lindex [dict get $group_x $g] 0] - $group_gap / 2.0} }]

# Switches beside the legs, clear of the dummies' vss straps. Where they do not fit, their fingers are made taller,
# so the cell grows in height only.
proc switch_side_width {bits} {
    global nswitch_wmax pswitch_wmax switch_l
    set w 0
    foreach bit $bits {
        lassign [switch_fingers $bit $nswitch_wmax] nf_n
        lassign [switch_fingers $bit $pswitch_wmax] nf_p
        if {$nf_p > $nf_n} { error "switch $bit: more pfet fingers than nfet fingers" }
        set w [expr {$w + 1.40 + $nf_n * ($switch_l + 0.33) + 0.33}]
    }
    return $w
}
set switch_room_left [expr {$legs_x0 - 0.60 - ($xc - $x_dummy + 0.20)}]
set switch_room_right [expr {($xc + $x_dummy - 0.20) - $legs_x1 - 0.60}]
while {[switch_side_width $switch_left] > $switch_room_left || [switch_side_width $switch_right] > $switch_room_right} {
    if {$nswitch_wmax > 8.0} { error "legs ([format %.2f $legs_w] um) and switches do not fit in the cell's [format %.2f $cell_w] um" }
    set nswitch_wmax [expr {$nswitch_wmax + 0.42}]
    set pswitch_wmax [expr {max($pswitch_wmax, $nswitch_wmax)}]
}
set wn_sw 0
set wp_sw 0
foreach bit [concat $switch_left $switch_right] {
    set wn_sw [expr {max($wn_sw, [lindex [switch_fingers $bit $nswitch_wmax] 1])}]
    set wp_sw [expr {max($wp_sw, [lindex [switch_fingers $bit $pswitch_wmax] 1])}]
}

# Rows, bottom to top. At the vss rail the outer N row, its gate contacts, the tracks a, s, b, the inner N row's
# gate contacts, the inner N row and its vss bar; the P side mirrors this at the vdd rail. The a track sits at the
# edge of the three because a neighbour on either side of it adds to the previous node's wire.
set y_nb 0.70
set yc_n1 [expr {$y_nb + $leg_wn + 0.36}]
set tn_a [expr {$yc_n1 + 0.30}]
set tn_s [expr {$tn_a + $track_pitch}]
set tn_b [expr {$tn_a + 2 * $track_pitch}]
set yc_n2 [expr {$tn_b + 0.30}]
set n2_y0 [expr {$yc_n2 + 0.36}]
set n2_y1 [expr {$n2_y0 + $leg_wn}]
set vss_bar [expr {$n2_y1 + 0.30}]
set lower_bits {}
set upper_bits {}
foreach chunk [concat [list [concat 1 $bank_centre]] $bank_chunks] {
    lassign $chunk n up lo
    if {[lsearch $upper_bits $up] < 0} { lappend upper_bits $up }
    if {[lsearch $lower_bits $lo] < 0} { lappend lower_bits $lo }
}
set lower_bits [lsort $lower_bits]
set upper_bits [lsort $upper_bits]
set f2_0 [q [expr {max($vss_bar + 0.40, $y_nb + $wn_sw + 1.91)}]]
set f2_top [expr {$f2_0 + 0.40 * ([llength $lower_bits] - 1)}]
set y_tr2 [expr {$f2_top + 0.45}]
set da_bottom [expr {$f2_top + $track_clear}]
set y_spine [q [expr {$da_bottom + $unit_wmax + 0.36}]]
set ua_bottom [expr {$y_spine + 0.36}]
set ua_top [expr {$ua_bottom + $coarse_w}]
set f1_0 [q [expr {$ua_bottom + $unit_wmax + $track_clear}]]
set f1_top [expr {$f1_0 + 0.40 * ([llength $upper_bits] - 1)}]
set legs_hp [expr {0.40 + 0.30 + 2 * $leg_wp + 2 * 0.36 + 2 * 0.30 + 2 * $track_pitch}]
set t_p [q [expr {$f1_top + max($legs_hp, $wp_sw + 1.91)}]]
set yc_p1 [expr {$t_p - $leg_wp - 0.36}]
set tp_a [expr {$yc_p1 - 0.30}]
set tp_sb [expr {$tp_a - $track_pitch}]
set tp_b [expr {$tp_a - 2 * $track_pitch}]
set yc_p2 [expr {$tp_b - 0.30}]
set p2_y1 [expr {$yc_p2 - 0.36}]
set p2_y0 [expr {$p2_y1 - $leg_wp}]
set vdd_bar [expr {$p2_y0 - 0.30}]
set cell_h [q [expr {$t_p + 0.67}]]

proc track_y {bit} {
    global lower_bits upper_bits f1_0 f2_0
    set i [lsearch $upper_bits $bit]
    if {$i >= 0} { return [list upper [expr {$f1_0 + 0.40 * $i}]] }
    set i [lsearch $lower_bits $bit]
    return [list lower [expr {$f2_0 + 0.40 * $i}]]
}

# Band line columns of a group: s line, b stub, sb line
proc group_cols {g} {
    global group_x
    set x0 [lindex [dict get $group_x $g] 0]
    return [list [expr {$x0 + 0.50}] [expr {$x0 + 1.30}] [expr {$x0 + 2.10}]]
}

# A group with an inner row ties that row's n2, n1 and u bars to the outer row's at 2.1 and 2.9 um. Ring columns
# and the a stub take the free columns past these.
set spare_cols {}
foreach g $leg_order {
    lassign [dict get $group_x $g] x0 x1
    set dx [expr {[dict get $inner_patterns $g] > 0 ? 3.70 : 2.90}]
    for {} {$x0 + $dx + 0.60 <= $x1} {set dx [expr {$dx + 0.80}]} { lappend spare_cols [expr {$x0 + $dx}] }
}
if {[llength $spare_cols] < 6} { error "legs leave [llength $spare_cols] columns for the five ring routes and the a stub" }
set ring_cols [lrange $spare_cols 0 4]
set a_col [lindex $spare_cols 5]

# Stage cell

# Rail taps sit back from the cell edge, so that a flipped neighbour's taps keep their spacing
proc draw_rails {} {
    global cell_w cell_h
    rect psd 0 0 $cell_w 0.40
    rect li 0 0 $cell_w 0.39
    rect m1 0 0 $cell_w 0.48
    rect nsd 0.20 [expr {$cell_h - 0.40}] [expr {$cell_w - 0.20}] $cell_h
    rect li 0 [expr {$cell_h - 0.39}] $cell_w $cell_h
    rect m1 0 [expr {$cell_h - 0.48}] $cell_w $cell_h
    for {set x 0.40} {$x < $cell_w - 0.55} {set x [expr {$x + 0.36}]} {
        rect psc $x 0.14 [expr {$x + 0.17}] 0.31
        rect mcon $x 0.14 [expr {$x + 0.17}] 0.31
        rect nsc $x [expr {$cell_h - 0.31}] [expr {$x + 0.17}] [expr {$cell_h - 0.14}]
        rect mcon $x [expr {$cell_h - 0.31}] [expr {$x + 0.17}] [expr {$cell_h - 0.14}]
    }
}

# Extend a diffusion column's li strap to a rail or track and contact it there
proc strap_to {x yfrom yto {contact 1}} {
    if {$yto > $yfrom} {
        rect li [expr {$x - 0.085}] $yfrom [expr {$x + 0.085}] [expr {$yto + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$yto - 0.085}] [expr {$x + 0.085}] $yfrom
    }
    if {$contact} { centred mcon $x $yto 0.17 0.17 }
}

proc draw_bank {} {
    global bank_cols x_dummy xc y_spine coarse_l unit_wmax col_pitch
    set xmin 1e9
    set xmax -1e9
    foreach col $bank_cols {
        lassign $col xrel up lo left right
        set x [expr {$xc + $xrel}]
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
        foreach row {upper lower} bit [list $up $lo] {
            set l [bit_l $bit]
            set w [bit_w $bit]
            if {$row eq "upper"} {
                set y0 [expr {$y_spine + 0.36}]
                set y1 [expr {$y0 + $w}]
            } else {
                set y1 [expr {$y_spine - 0.36}]
                set y0 [expr {$y1 - $w}]
            }
            set xl [expr {$left ne "-" ? $x - $l / 2.0 - 0.28 : $x - $col_pitch / 2.0}]
            set xh [expr {$right ne "-" ? $x + $l / 2.0 + 0.28 : $x + $col_pitch / 2.0}]
            rect ndiff $xl $y0 $xh $y1
            if {$row eq "upper"} {
                rect poly [expr {$x - $l / 2.0}] [expr {$y_spine - 0.165}] [expr {$x + $l / 2.0}] [expr {$y1 + 0.13}]
            } else {
                rect poly [expr {$x - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$x + $l / 2.0}] [expr {$y_spine + 0.165}]
            }
            rect nfetlvt [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $y1
            incr ::drawn_fets
            lassign [track_y $bit] field ty
            set sds [list [expr {$right ne "-" ? $x + $l / 2.0 + 0.14 : $x + $col_pitch / 2.0}]]
            if {$left ne "-"} { lappend sds [expr {$x - $l / 2.0 - 0.14}] }
            foreach xs $sds {
                sd_column ndc $xs $y0 $y1
                if {$row eq "upper"} { strap_to $xs $y1 $ty } else { strap_to $xs $y0 $ty }
            }
        }
        gate_contact $x $y_spine $coarse_l
        stack $x $y_spine 0 2
    }
    rect m2 [expr {$xmin - 0.30}] [expr {$y_spine - 0.30}] [expr {$xmax + 0.30}] [expr {$y_spine + 0.30}]
    return [list $xmin $xmax]
}

# Dummy units at the ends of the rows: gate, source and drain on vss
proc draw_dummy {x} {
    global y_spine unit_wmax coarse_l
    set l $coarse_l
    set ya0 [expr {$y_spine + 0.36}]
    set ya1 [expr {$ya0 + $unit_wmax}]
    set yb1 [expr {$y_spine - 0.36}]
    set yb0 [expr {$yb1 - $unit_wmax}]
    foreach {y0 y1} [list $ya0 $ya1 $yb0 $yb1] {
        rect ndiff [expr {$x - $l / 2.0 - 0.28}] $y0 [expr {$x + $l / 2.0 + 0.28}] $y1
        rect nfetlvt [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $y1
        sd_column ndc [expr {$x - $l / 2.0 - 0.14}] $y0 $y1
        sd_column ndc [expr {$x + $l / 2.0 + 0.14}] $y0 $y1
    }
    rect poly [expr {$x - $l / 2.0}] [expr {$yb0 - 0.13}] [expr {$x + $l / 2.0}] [expr {$ya1 + 0.13}]
    foreach {y0 y1} [list $ya0 $ya1 $yb0 $yb1] {
        rect nfetlvt [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $y1
        incr ::drawn_fets
    }
    gate_contact $x $y_spine $l
    rect li [expr {$x - $l / 2.0 - 0.225}] [expr {$yb0 - 0.02}] [expr {$x + $l / 2.0 + 0.225}] [expr {$ya1 + 0.02}]
    centred mcon $x $y_spine 0.17 0.17
    rect m1 [expr {$x - 0.20}] 0 [expr {$x + 0.20}] [expr {$y_spine + 0.20}]
}

# Switches of one bit: nfet to vss at the bottom, pfet to vdd at the top, joined to the bit's bus by one chain
proc draw_switch {bit xb} {
    global nswitch_wmax pswitch_wmax switch_l y_nb t_p cell_h y_tr2 f1_0 y_spine
    lassign [switch_fingers $bit $nswitch_wmax] nf_n wn
    lassign [switch_fingers $bit $pswitch_wmax] nf_p wp
    set pitch [expr {$switch_l + 0.33}]
    set x_code [expr {$xb + 0.35}]
    set xd [expr {$xb + 0.70}]
    set dw_n [expr {$nf_n * $pitch + 0.33}]
    set x_chain [expr {$xd + $dw_n + 0.35}]
    set yxn [expr {$y_nb + 0.21}]
    set yxp [expr {$t_p - 0.21}]
    foreach side {n p} nf [list $nf_n $nf_p] w [list $wn $wp] {
        if {$side eq "n"} {
            set y0 $y_nb
            set y1 [expr {$y_nb + $w}]
            set ypc [expr {$y1 + 0.36}]
            set diff ndiff ; set ctype ndc ; set rail 0.15 ; set yx $yxn
        } else {
            set y1 $t_p
            set y0 [expr {$t_p - $w}]
            set ypc [expr {$y0 - 0.36}]
            set diff pdiff ; set ctype pdc ; set rail [expr {$cell_h - 0.15}] ; set yx $yxp
        }
        set gates {}
        for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {$xd + 0.33 + $j * $pitch}] }
        fingers $diff "" $ctype $xd [expr {$xd + $nf * $pitch + 0.33}] $y0 $y1 $gates $switch_l
        set glast [expr {[lindex $gates end] + $switch_l / 2.0}]
        rect poly [expr {[lindex $gates 0] - 0.06}] [expr {$ypc - 0.165}] [expr {[lindex $gates end] + $switch_l + 0.06}] [expr {$ypc + 0.165}]
        foreach xg $gates {
            centred pc [expr {$xg + $switch_l / 2.0}] $ypc 0.17 0.17
            rect poly $xg [expr {$side eq "n" ? $y1 : $y0}] [expr {$xg + $switch_l}] $ypc
        }
        rect li [expr {$x_code - 0.085}] [expr {$ypc - 0.085}] [expr {$glast + 0.165}] [expr {$ypc + 0.085}]
        stack $x_code $ypc 0 4
        set xfirst {}
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$xd + $i * $pitch + 0.165}]
            sd_column $ctype $xs $y0 $y1
            if {$i % 2 == 0} {
                strap_to $xs [expr {$side eq "n" ? $y0 : $y1}] $rail 0
            } else {
                centred mcon $xs $yx 0.17 0.17
                if {$xfirst eq ""} { set xfirst $xs }
            }
        }
        rect m1 [expr {$xfirst - 0.145}] [expr {$yx - 0.115}] [expr {$x_chain + 0.16}] [expr {$yx + 0.115}]
        stack $x_chain $yx 1 2
    }
    rect m4 [expr {$x_code - 0.17}] 0 [expr {$x_code + 0.17}] $cell_h

    # chain: m2 below the lower row, m3 across the rows, m2 above
    lassign [track_y $bit] field ty
    if {$field eq "lower"} {
        stack $x_chain $ty 1 2
        set y_top $f1_0
    } else {
        stack $x_chain $ty 1 3
        set y_top $ty
    }
    rect m2 [expr {$x_chain - 0.10}] $yxn [expr {$x_chain + 0.10}] $y_tr2
    stack $x_chain $y_tr2 2 3
    rect m3 [expr {$x_chain - 0.15}] $y_tr2 [expr {$x_chain + 0.15}] $y_top
    stack $x_chain $y_top 2 3
    rect m2 [expr {$x_chain - 0.10}] $y_top [expr {$x_chain + 0.10}] $yxp
    return [list $x_code [expr {$x_chain + 0.35}]]
}

proc draw_switches {} {
    global switch_left switch_right legs_x0 legs_x1 nswitch_wmax switch_l
    set code_x {}
    set x [expr {$legs_x0 - 0.60}]
    foreach bit $switch_left {
        lassign [switch_fingers $bit $nswitch_wmax] nf
        set bw [expr {1.40 + $nf * ($switch_l + 0.33) + 0.33}]
        set x [expr {$x - $bw}]
        lassign [draw_switch $bit $x] xcode
        dict set code_x $bit $xcode
    }
    set x_left_end $x
    set x [expr {$legs_x1 + 0.60}]
    foreach bit $switch_right {
        lassign [draw_switch $bit $x] xcode x
        dict set code_x $bit $xcode
    }
    return [list $code_x $x_left_end $x]
}

# Leg groups. P strip vdd|sb|u|a|y|b|u|a|y|b|u|sb|vdd and N strip vss|s|n2|b|n1|a|y|a|n1|b|n2|s|vss repeated,
# so each device of the leg gets two fingers a pattern; the group's fingers share u, n1 and n2. The inner rows
# are the outer rows mirrored about the gate tracks, their rail side a vss or vdd bar. The P rows' u bar sits at
# the rail side and the y bar 0.80 um in from the track side, so the two are not side by side.
set leg_rows [dict create \
    outer [dict create ny0 $y_nb ny1 [expr {$y_nb + $leg_wn}] ync $yc_n1 vss 0.15 \
        py0 [expr {$t_p - $leg_wp}] py1 $t_p ypc $yc_p1 vdd [expr {$cell_h - 0.15}] \
        n2 [expr {$y_nb + 0.215}] n1 [expr {$y_nb + 0.600}] yn [expr {$y_nb + 0.985}] \
        u [expr {$t_p - 0.215}] yp [expr {$t_p - $leg_wp + 0.80}]] \
    inner [dict create ny0 $n2_y0 ny1 $n2_y1 ync $yc_n2 vss $vss_bar \
        py0 $p2_y0 py1 $p2_y1 ypc $yc_p2 vdd $vdd_bar \
        n2 [expr {$n2_y1 - 0.215}] n1 [expr {$n2_y1 - 0.600}] yn [expr {$n2_y1 - 0.985}] \
        u [expr {$p2_y0 + 0.215}] yp [expr {$p2_y0 + $leg_wp - 0.80}]]]

proc draw_group {g row} {
    global group_x outer_patterns inner_patterns leg_rows leg_l leg_wn leg_wp pitch_leg
    global tn_s tn_a tn_b tp_b tp_a tp_sb
    set npat [dict get [set ${row}_patterns] $g]
    if {$npat == 0} return
    set r [dict get $leg_rows $row]
    set gx0 [lindex [dict get $group_x $g] 0]
    set nf [expr {6 * $npat}]
    set gx1 [expr {$gx0 + 0.33 + $nf * $pitch_leg}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {$gx0 + 0.33 + $j * $pitch_leg}] }
    set yn0 [dict get $r ny0]
    set yn1 [dict get $r ny1]
    set yp0 [dict get $r py0]
    set yp1 [dict get $r py1]
    fingers ndiff nfetlvt ndc $gx0 $gx1 $yn0 $yn1 $gates $leg_l
    fingers pdiff "" pdc $gx0 $gx1 $yp0 $yp1 $gates $leg_l

    # rail side of each strip: the rail itself for the outer rows, a bar with contacts for the inner ones
    set n_rail [expr {$row eq "outer" ? $yn0 : $yn1}]
    set p_rail [expr {$row eq "outer" ? $yp1 : $yp0}]
    set bar_contact [expr {$row eq "inner"}]
    set nnets {vss n2 n1 y n1 n2}
    set pnets {vdd u y u y u}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$gx0 + $i * $pitch_leg + 0.165}]
        sd_column ndc $xs $yn0 $yn1
        sd_column pdc $xs $yp0 $yp1
        switch [lindex $nnets [expr {$i % 6}]] {
            vss { strap_to $xs $n_rail [dict get $r vss] $bar_contact }
            n2  { centred mcon $xs [dict get $r n2] 0.17 0.17 }
            n1  { centred mcon $xs [dict get $r n1] 0.17 0.17 }
            y   { centred mcon $xs [dict get $r yn] 0.17 0.17 }
        }
        switch [lindex $pnets [expr {$i % 6}]] {
            vdd { strap_to $xs $p_rail [dict get $r vdd] $bar_contact }
            u   { centred mcon $xs [dict get $r u] 0.17 0.17 }
            y   { centred mcon $xs [dict get $r yp] 0.17 0.17 }
        }
    }

    set ngates {s b a a b s}
    set pgates {sb a b a b sb}
    set ypn [dict get $r ync]
    set ypp [dict get $r ypc]
    set n_edge [expr {$row eq "outer" ? $yn1 : $yn0}]
    set p_edge [expr {$row eq "outer" ? $yp0 : $yp1}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {[lindex $gates $j] + $leg_l / 2.0}]
        gate_contact $x $ypn $leg_l
        gate_contact $x $ypp $leg_l
        rect poly [lindex $gates $j] $n_edge [expr {[lindex $gates $j] + $leg_l}] $ypn
        rect poly [lindex $gates $j] $ypp [expr {[lindex $gates $j] + $leg_l}] $p_edge
        set tn [dict get [list s $tn_s a $tn_a b $tn_b] [lindex $ngates [expr {$j % 6}]]]
        set tp [dict get [list sb $tp_sb a $tp_a b $tp_b] [lindex $pgates [expr {$j % 6}]]]
        strap_to $x $ypn $tn
        strap_to $x $ypp $tp
    }

    # bars over the strips
    set xa [expr {$gx0 + 0.02}]
    set xb [expr {$gx1 - 0.02}]
    foreach net {n2 n1 u} { rect m1 $xa [expr {[dict get $r $net] - 0.115}] $xb [expr {[dict get $r $net] + 0.115}] }
    if {$row eq "inner"} {
        set outer [dict get $leg_rows outer]
        foreach net {n2 n1 u} x [list [expr {$gx0 + 2.10}] [expr {$gx0 + 2.90}] [expr {$gx0 + 2.90}]] {
            set y0 [dict get $outer $net]
            set y1 [dict get $r $net]
            stack $x $y0 1 2
            stack $x $y1 1 2
            rect m2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
        }
    }
}

proc strap_order {centre a b} {
    return [expr {abs($a - $centre) < abs($b - $centre) ? -1 : 1}]
}

proc draw_legs {} {
    global leg_order group_x legs_x0 legs_x1 group_gap leg_rows y_spine tn_a tp_a tn_s tn_b tp_b tp_sb cell_h
    global ring_cols a_col vss_bar vdd_bar inner_patterns pitch_leg strap_xs strap_w strap_vias
    foreach g $leg_order {
        draw_group $g outer
        draw_group $g inner
        lassign [dict get $group_x $g] gx0 gx1
        foreach y [list $tn_s $tn_b $tp_b $tp_sb] { rect m1 [expr {$gx0 - 0.10}] [expr {$y - 0.115}] [expr {$gx1 + 0.10}] [expr {$y + 0.115}] }
    }
    set y_bars {}
    foreach row {outer inner} {
        foreach net {yn yp} { lappend y_bars [dict get $leg_rows $row $net] }
    }
    set xs $strap_xs

    # The outer y bars run the width of the legs. An inner y bar covers its own group's inner row and reaches
    # only the nearest node strap, because every micron of it is ring node wire.
    foreach net {yn yp} {
        set y [dict get $leg_rows outer $net]
        rect m1 $legs_x0 [expr {$y - 0.115}] $legs_x1 [expr {$y + 0.115}]
    }
    foreach g $leg_order {
        set npat [dict get $inner_patterns $g]
        if {$npat == 0} continue
        set gx0 [lindex [dict get $group_x $g] 0]
        set gx1 [expr {$gx0 + 0.33 + 6 * $npat * $pitch_leg}]
        set near [lindex [lsort -real -command [list strap_order [expr {($gx0 + $gx1) / 2.0}]] $xs] 0]
        foreach net {yn yp} {
            set y [dict get $leg_rows inner $net]
            rect m1 [expr {min($gx0, $near - 0.20)}] [expr {$y - 0.115}] [expr {max($gx1, $near + 0.20)}] [expr {$y + 0.115}]
        }
    }
    foreach y [list $tn_a $tp_a] { rect m1 [expr {$legs_x0 - 0.10}] [expr {$y - 0.115}] [expr {$legs_x1 + 0.10}] [expr {$y + 0.115}] }

    # inner rows' rail bars, tied to the rails past both ends of the legs
    foreach y [list $vss_bar $vdd_bar] { rect m1 [expr {$legs_x0 - 0.51}] [expr {$y - 0.115}] [expr {$legs_x1 + 0.51}] [expr {$y + 0.115}] }
    foreach x [list [expr {$legs_x0 - 0.35}] [expr {$legs_x1 + 0.35}]] {
        foreach {y0 y1} [list 0.24 $vss_bar [expr {$cell_h - 0.24}] $vdd_bar] {
            stack $x $y0 1 2
            stack $x $y1 1 2
            rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        }
    }

    # node straps from the four y bars to the spine, in the gaps between groups
    set y_low [dict get $leg_rows outer yn]
    set y_high [dict get $leg_rows outer yp]
    foreach x $xs {
        foreach y $y_bars {
            foreach dx $strap_vias { stack [expr {$x + $dx}] $y 1 2 }
            rect m1 [expr {$x - $strap_w / 2.0}] [expr {$y - 0.13}] [expr {$x + $strap_w / 2.0}] [expr {$y + 0.13}]
        }
        rect m2 [expr {$x - $strap_w / 2.0}] [expr {$y_low - 0.15}] [expr {$x + $strap_w / 2.0}] [expr {$y_high + 0.15}]
    }

    # band lines, b stubs, the a stub and the ring columns' landing pads
    set cols {}
    foreach g $leg_order {
        lassign [group_cols $g] xs xb xsb
        stack $xs $tn_s 1 4
        stack $xsb $tp_sb 1 4
        rect m4 [expr {$xs - 0.17}] 0 [expr {$xs + 0.17}] $cell_h
        rect m4 [expr {$xsb - 0.17}] 0 [expr {$xsb + 0.17}] $cell_h
        stack $xb $tn_b 1 3
        stack $xb $tp_b 1 3
        rect m3 [expr {$xb - 0.15}] $tn_b [expr {$xb + 0.15}] $tp_b
        if {$g eq "base"} {
            stack $xs [expr {$cell_h - 0.25}] 1 4
            stack $xsb 0.25 1 4
        }
        dict set cols $g [list $xs $xb $xsb]
    }
    stack $a_col $tn_a 1 3
    stack $a_col $tp_a 1 3
    rect m3 [expr {$a_col - 0.15}] $tn_a [expr {$a_col + 0.15}] $tp_a
    foreach x $ring_cols { stack $x $tn_a 1 2 }
    return $cols
}

proc port_label {name layer x y} {
    box values [q [expr {$x - 0.01}]] [q [expr {$y - 0.01}]] [q [expr {$x + 0.01}]] [q [expr {$y + 0.01}]]
    label $name c $layer
    port make
}

# Cells are drawn afresh, never onto a copy left by an earlier run
proc new_cell {name} {
    file delete -force $name.mag
    load $name
}

proc draw_stage {} {
    global cell_w cell_h t_p wp_sw p2_y0 x_dummy xc y_spine upper_bits lower_bits f1_0 f2_0 tn_b tp_b a_col leg_order
    new_cell dco_stage
    draw_rails
    rect nwell 0 [expr {min($t_p - $wp_sw, $p2_y0) - 0.18}] $cell_w [expr {$cell_h + 0.18}]
    lassign [draw_bank] xmin xmax
    draw_dummy [expr {$xc - $x_dummy}]
    draw_dummy [expr {$xc + $x_dummy}]
    foreach bits [list $upper_bits $lower_bits] y0 [list $f1_0 $f2_0] {
        foreach bit $bits {
            rect m1 [expr {$xmin - 0.50}] [expr {$y0 - 0.115}] [expr {$xmax + 0.50}] [expr {$y0 + 0.115}]
            set y0 [expr {$y0 + 0.40}]
        }
    }
    lassign [draw_switches] code_x
    set cols [draw_legs]

    set ym [expr {($tn_b + $tp_b) / 2.0}]
    port_label vdd m1 [expr {$cell_w / 2.0}] [expr {$cell_h - 0.24}]
    port_label vss m1 [expr {$cell_w / 2.0}] 0.24
    port_label a m3 $a_col $ym
    port_label y m2 $xc $y_spine
    foreach g $leg_order name {bb b0 b1 b2} {
        set g [lindex {base g0 g1 g2} [lsearch {bb b0 b1 b2} $name]]
        port_label $name m3 [lindex [dict get $cols $g] 1] $ym
    }
    foreach k {0 1 2} { port_label s$k m4 [lindex [dict get $cols g$k] 0] $ym }
    foreach k {0 1 2} { port_label sb$k m4 [lindex [dict get $cols g$k] 2] $ym }
    foreach bit {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5} { port_label $bit m4 [dict get $code_x $bit] $ym }
    select top cell
    return [list $cols $code_x]
}

# Band-complement inverters, one under each band's s and sb lines, in a strip above the top row.
# The strip's vdd rail is shared with the row below it.
set inv_h 3.50
proc draw_bandinv {} {
    global cell_w inv_h stage_cols switch_l
    new_cell dco_bandinv
    rect nsd 0.20 0 [expr {$cell_w - 0.20}] 0.40
    rect li 0 0 $cell_w 0.39
    rect m1 0 0 $cell_w 0.48
    rect psd 0 [expr {$inv_h - 0.40}] $cell_w $inv_h
    rect li 0 [expr {$inv_h - 0.39}] $cell_w $inv_h
    rect m1 0 [expr {$inv_h - 0.48}] $cell_w $inv_h
    for {set x 0.40} {$x < $cell_w - 0.55} {set x [expr {$x + 0.36}]} {
        rect nsc $x 0.14 [expr {$x + 0.17}] 0.31
        rect mcon $x 0.14 [expr {$x + 0.17}] 0.31
        rect psc $x [expr {$inv_h - 0.31}] [expr {$x + 0.17}] [expr {$inv_h - 0.14}]
        rect mcon $x [expr {$inv_h - 0.31}] [expr {$x + 0.17}] [expr {$inv_h - 0.14}]
    }
    rect nwell 0 -0.18 $cell_w 1.72
    set yp0 0.70 ; set yp1 1.54
    set yn0 2.40 ; set yn1 2.82
    set ypc 1.97
    foreach k {0 1 2} {
        lassign [dict get $stage_cols g$k] xs xb xsb
        set xg [expr {$xb - $switch_l / 2.0}]
        set xd [expr {$xg + $switch_l + 0.285}]
        rect pdiff [expr {$xg - 0.33}] $yp0 [expr {$xd + 0.145}] $yp1
        rect ndiff [expr {$xg - 0.33}] $yn0 [expr {$xd + 0.145}] $yn1
        rect poly $xg [expr {$yp0 - 0.13}] [expr {$xg + $switch_l}] [expr {$yn1 + 0.13}]
        gate_contact $xb $ypc $switch_l
        sd_column pdc [expr {$xg - 0.165}] $yp0 $yp1
        sd_column ndc [expr {$xg - 0.165}] $yn0 $yn1
        strap_to [expr {$xg - 0.165}] $yp0 0.15 0
        strap_to [expr {$xg - 0.165}] $yn1 [expr {$inv_h - 0.15}] 0
        sd_column pdc $xd $yp0 $yp1
        sd_column ndc $xd $yn0 $yn1
        set ymp [expr {($yp0 + $yp1) / 2.0}]
        set ymn [expr {($yn0 + $yn1) / 2.0}]
        centred mcon $xd $ymp 0.17 0.17
        centred mcon $xd $ymn 0.17 0.17
        rect m1 [expr {$xd - 0.115}] [expr {$ymp - 0.145}] [expr {$xd + 0.115}] [expr {$ymn + 0.145}]
        rect m1 [expr {$xd - 0.115}] [expr {$ypc - 0.13}] $xsb [expr {$ypc + 0.13}]
        stack $xsb $ypc 1 4
        rect li $xs [expr {$ypc - 0.085}] $xb [expr {$ypc + 0.085}]
        stack $xs $ypc 0 4
        foreach x [list $xs $xsb] { rect m4 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $inv_h }
    }
    set xvss [lindex [dict get $stage_cols base] 2]
    stack $xvss [expr {$inv_h - 0.25}] 1 4
    rect m4 [expr {$xvss - 0.17}] 0 [expr {$xvss + 0.17}] $inv_h
    save dco_bandinv
}

# Top cell. Rows bottom to top hold stages 0, 4, 1, 3, 2, every other one flipped so that rows share rails.
set row_stage {0 4 1 3 2}

proc row_y {row y} {
    global cell_h
    if {$row % 2} { return [expr {($row + 1) * $cell_h - $y}] }
    return [expr {$row * $cell_h + $y}]
}

proc draw_dco {} {
    global cell_w cell_h inv_h row_stage stage_cols code_x ring_cols y_spine tn_a tn_b leg_order tp_a leg_rows
    new_cell dco
    foreach stage $row_stage {
        set row [lsearch $row_stage $stage]
        if {$row % 2} {
            set y [q [expr {$row * $cell_h - 0.18}]]
            box values 0 $y 0 $y
            getcell dco_stage v
        } else {
            set y [q [expr {$row * $cell_h}]]
            box values 0 $y 0 $y
            getcell dco_stage
        }
        select clear
    }
    set y [q [expr {5 * $cell_h - 0.18}]]
    box values 0 $y 0 $y
    getcell dco_bandinv
    select clear

    # ring: each node leaves its own stage at the spine or an outer y bar and lands on one of the next stage's
    # two a tracks, whichever pair is nearest, on met4
    foreach k {0 1 2 3 4} {
        set next [expr {($k + 1) % 5}]
        set x [lindex $ring_cols $k]
        set best {}
        foreach {yfrom lfrom} [list $y_spine 2 [dict get $leg_rows outer yn] 1 [dict get $leg_rows outer yp] 1] {
            foreach yto [list $tn_a $tp_a] lto {2 1} {
                set y0 [row_y [lsearch $row_stage $k] $yfrom]
                set y1 [row_y [lsearch $row_stage $next] $yto]
                if {$best eq "" || abs($y1 - $y0) < [lindex $best 0]} {
                    set best [list [expr {abs($y1 - $y0)}] $y0 $lfrom $y1 $lto]
                }
            }
        }
        lassign $best len y0 lfrom y1 lto
        stack $x $y0 $lfrom 4
        stack $x $y1 $lto 4
        rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        port_label p$k m4 $x [expr {($y0 + $y1) / 2.0}]
        dict set ring_len p$k [expr {abs($y1 - $y0)}]
    }

    # second NAND inputs: band lines in stages 1 to 4 (base leg on vdd), en in stage 0
    set en_xs {}
    foreach stage $row_stage {
        set row [lsearch $row_stage $stage]
        set y [row_y $row $tn_b]
        foreach g $leg_order {
            lassign [dict get $stage_cols $g] xs xb
            if {$stage == 0} {
                rect m3 [expr {$xb - 0.15}] -1.50 [expr {$xb + 0.15}] $y
                lappend en_xs $xb
            } else {
                rect m4 [expr {$xs - 0.17}] [expr {$y - 0.17}] [expr {$xb + 0.17}] [expr {$y + 0.17}]
                centred via3 $xb $y 0.32 0.32
            }
        }
    }
    set en_xs [lsort -real $en_xs]
    rect m3 [expr {[lindex $en_xs 0] - 0.15}] -1.80 [expr {[lindex $en_xs end] + 0.15}] -1.50
    port_label en m3 [lindex $en_xs 0] -1.65

    # ports on short stubs of the through lines past the array
    set top [expr {5 * $cell_h + $inv_h}]
    foreach k {0 1 2} {
        set xs [lindex [dict get $stage_cols g$k] 0]
        rect m4 [expr {$xs - 0.17}] $top [expr {$xs + 0.17}] [expr {$top + 1.0}]
        port_label band$k m4 $xs [expr {$top + 0.5}]
    }
    lassign [dict get $stage_cols base] xvdd xbb xvss
    foreach name {vdd vss} x [list $xvdd $xvss] {
        rect m4 [expr {$x - 0.17}] -1.0 [expr {$x + 0.17}] 0
        port_label $name m4 $x -0.5
    }
    foreach bit {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5} {
        set x [dict get $code_x $bit]
        rect m4 [expr {$x - 0.17}] -1.0 [expr {$x + 0.17}] 0
        port_label $bit m4 $x -0.5
    }
    save dco
    return $ring_len
}

lassign [draw_stage] stage_cols code_x
save dco_stage
set stage_fets $drawn_fets
puts "dco_stage: [format %.2f $cell_w] x [format %.2f $cell_h] um, spine at [format %.3f $y_spine], $stage_fets transistors drawn"

puts [format "dco_stage rows (um): switch nfets %.2f-%.2f, legs: outer nfets %.2f-%.2f, n tracks a, s, b %.2f-%.2f, inner nfets %.2f-%.2f, vss bar %.2f; lower bus %.2f-%.2f, lower units %.2f-%.2f, spine %.2f, upper units %.2f-%.2f, upper bus %.2f-%.2f; legs: vdd bar %.2f, inner pfets %.2f-%.2f, p tracks b, sb, a %.2f-%.2f, outer pfets %.2f-%.2f; switch pfets %.2f-%.2f" \
    $y_nb [expr {$y_nb + $wn_sw}] $y_nb [expr {$y_nb + $leg_wn}] $tn_a $tn_b $n2_y0 $n2_y1 $vss_bar \
    $f2_0 $f2_top $da_bottom [expr {$y_spine - 0.36}] $y_spine $ua_bottom [expr {$ua_bottom + $unit_wmax}] $f1_0 $f1_top \
    $vdd_bar $p2_y0 $p2_y1 $tp_b $tp_a [expr {$t_p - $leg_wp}] $t_p [expr {$t_p - $wp_sw}] $t_p]
puts [format "dco_stage legs: patterns outer/inner %s, switch fingers at most %.2f (n) and %.2f (p) um" \
    [join [lmap g {base g0 g1 g2} {format "%s %d/%d" $g [dict get $outer_patterns $g] [dict get $inner_patterns $g]}] ", "] \
    $nswitch_wmax $pswitch_wmax]
puts [format "dco_stage columns (um): legs %.2f-%.2f, unit columns %.2f-%.2f, dummies at %.2f and %.2f" \
    $legs_x0 $legs_x1 [expr {$xc - $x_dummy + $chunk_step}] [expr {$xc + $x_dummy - $chunk_step}] [expr {$xc - $x_dummy}] [expr {$xc + $x_dummy}]]

# Node geometry for the Elmore estimate: spine, straps from the legs, unit columns and their bits
set out [open dco_node_geometry.txt w]
puts $out "spine_width 0.60"
puts $out "spine_y [format %.3f $y_spine]"
foreach x $strap_xs {
    puts $out "strap [format %.3f $x] [format %.3f [dict get $leg_rows outer yn]] [format %.3f [dict get $leg_rows outer yp]]"
}
foreach col $bank_cols {
    lassign $col xrel up lo
    puts $out "column [format %.3f [expr {$xc + $xrel}]] $up $lo"
}
close $out

proc drc_report {cell} {
    load $cell
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "DRC $cell: $why ([llength $boxes]) [lrange $boxes 0 2]"
        incr n [llength $boxes]
    }
    puts "$cell DRC errors: $n"
    drc off
}

if {[info exists env(DCO_STAGE_ONLY)]} {
    drc_report dco_stage
    gds write dco_stage
    quit -noprompt
}

draw_bandinv
set inv_fets 6
set ring_len [draw_dco]
puts "dco: [expr {5 * $stage_fets + $inv_fets}] transistors drawn (fingers and units), against 321 device lines of the schematic with m"

foreach {p len} $ring_len { puts "ring route $p: met4 [format %.2f $len] um" }
puts "dco: [format %.2f $cell_w] x [format %.2f [expr {5 * $cell_h + $inv_h}]] um"
if {[info exists env(DCO_DRC)]} {
    drc_report dco
}
load dco
gds write dco
quit -noprompt
