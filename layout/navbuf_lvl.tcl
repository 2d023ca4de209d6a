# navbuf_lvl from the kit's device generators, written to build/layout/navbuf_lvl.gds
# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/navbuf_lvl.tcl

# string bars, rppd w = 2 um
set bar_w 2
set unit_l 3.4
set segment_l {3.785 3.645 3.515 3.39 3.27 3.155 3.045}
set units_per_row 7
set unit_rows 8

# tap switches 1 to 7 as w ng, tap 0, park and foot switch
set tap_switches {2 1 4 1 6 1 8 1 10 2 12 2 14 2}
set tap0_w 80
set tap0_ng 12
set park_w 1
set foot_w 40
set foot_ng 4
set switch_l 0.13
set gate_r_w 0.5
set gate_r_l 19.5
set cf_side 45

# floorplan
set pitch 3.0
set tie_gap 3.5
set cf_x 23.7
set xs 58.0
set y_bottom_tie 0.5

cellname rename (UNNAMED) navbuf_lvl
load navbuf_lvl
# a 5 nm grid, so that the cut segments keep their lengths (3.785 um is no multiple of 10 nm)
scalegrid 1 2
snap internal

source layout/draw.tcl

proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via3 {x y} {rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
proc via4 {x y} {rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

# via2 from a contact's metal2 strip onto a metal3 bus from y1 to y2
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {width 0.2}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

# substrate or well tie strip, metal1 on top
proc tap {type x1 x2 y} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.18}] [expr {$x2 - 0.1}] [expr {$y + 0.18}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.25}] [expr {$x2 - 0.05}] [expr {$y + 0.25}]
}

proc contact_x {x nf l k} {expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}}

# head contact of a bar of length l centred at y, side 1 top and -1 bottom
proc head {y l side} {expr {$y + $side * ($l / 2.0 + 0.28)}}

proc bar {x y l} {
    global bar_w
    place rppd $x $y w $bar_w l $l bar 0 guard 0 vias 0
}

# cut segment painted in place, with the generator's heads, returning its two head centres.
# the generator centres a bar on its origin and rounds l/2 to 10 nm, which drew five of the
# segments 5 nm long and moved the ratio at code 7 by 100 ppm
proc segment {x y l} {
    global bar_w
    set h [expr {$bar_w / 2.0}]
    set y1 [expr {round(($y - $l / 2.0) / 0.005) * 0.005}]
    set y2 [expr {$y1 + $l}]
    rect ppolyres [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect poly [expr {$x - $h}] [expr {$y1 - 0.43}] [expr {$x + $h}] $y1
    rect poly [expr {$x - $h}] $y2 [expr {$x + $h}] [expr {$y2 + 0.43}]
    rect polycont [expr {$x - $h + 0.07}] [expr {$y1 - 0.36}] [expr {$x + $h - 0.07}] [expr {$y1 - 0.2}]
    rect polycont [expr {$x - $h + 0.07}] [expr {$y2 + 0.2}] [expr {$x + $h - 0.07}] [expr {$y2 + 0.36}]
    rect m1 [expr {$x - $h + 0.02}] [expr {$y1 - 0.36}] [expr {$x + $h - 0.02}] [expr {$y1 - 0.2}]
    rect m1 [expr {$x - $h + 0.02}] [expr {$y2 + 0.2}] [expr {$x + $h - 0.02}] [expr {$y2 + 0.36}]
    return [list [expr {$y1 - 0.28}] [expr {$y2 + 0.28}]]
}

# metal1 across the heads of two neighbouring bars
proc strap {x1 y1 x2 y2} {
    rect m1 [expr {min($x1, $x2) - 0.98}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.98}] [expr {max($y1, $y2) + 0.13}]
}

# dummy bar with both heads on the ties above and below
proc dummy {x y l ytop ybottom} {
    bar $x $y $l
    rect m1 [expr {$x - 0.3}] [head $y $l 1] [expr {$x + 0.3}] $ytop
    rect m1 [expr {$x - 0.3}] $ybottom [expr {$x + 0.3}] [head $y $l -1]
}

# metal1 gate bar of a switch, top (side 1) or bottom (side -1), from the first to the last contact
proc gate_bar {x ybase w l nf side} {
    set xa [contact_x $x $nf $l 0]
    set xb [contact_x $x $nf $l $nf]
    if {$side > 0} {
        rect m1 $xa [expr {$ybase + $w + 0.115}] $xb [expr {$ybase + $w + 0.325}]
    } else {
        rect m1 $xa [expr {$ybase - 0.325}] $xb [expr {$ybase - 0.115}]
    }
}

# via1 above a top gate bar, clear of the source and drain strips, and the gate's metal2 up to ytop
proc gate_up {x ybase w l nf ytop} {
    set xg [expr {[contact_x $x $nf $l 0] + ($l + 0.38) / 2}]
    set yb [expr {$ybase + $w + 0.22}]
    rect m1 [expr {$xg - 0.15}] [expr {$yb - 0.1}] [expr {$xg + 0.15}] [expr {$yb + 0.55}]
    rect via1 [expr {$xg - 0.1}] [expr {$yb + 0.3}] [expr {$xg + 0.1}] [expr {$yb + 0.5}]
    rect m2 [expr {$xg - 0.15}] [expr {$yb + 0.25}] [expr {$xg + 0.15}] $ytop
    return $xg
}

# x of string bar i in a row
proc bar_x {i} {global xs pitch; expr {$xs + $i * $pitch}}

# unit rows, top row first, ties between them
set y_upper_tie_below [expr {$y_bottom_tie + 2 * $tie_gap * $unit_rows}]
set row_y {}
for {set r 1} {$r <= $unit_rows} {incr r} {
    lappend row_y [expr {$y_upper_tie_below - (2 * $r - 1) * $tie_gap}]
}
set tie_left [expr {$xs - 1.5}]
set tie_right [expr {[bar_x [expr {$units_per_row + 1}]] + 1.9}]
set vss_x [expr {$tie_right - 0.3}]
set ptaps {}
for {set r 0} {$r <= $unit_rows} {incr r} {
    set yt [expr {$y_bottom_tie + 2 * $tie_gap * $r}]
    lappend ptaps $yt
}

# the upper segments sit above the top unit row, with tap k between bars k and k+1
set y_upper [expr {$y_upper_tie_below + 3.9}]
set y_upper_tie [expr {$y_upper + 3.9}]
lappend ptaps $y_upper_tie

# switch row in the n-well above
set y_sw [expr {$y_upper_tie + 2.2}]
set nwell_bottom [expr {$y_sw - 0.7}]
set fb_bus [list [expr {$y_sw + 0.55}] [expr {$y_sw + 0.95}]]
set vfb_bus [list [expr {$y_sw + 1.5}] [expr {$y_sw + 2.3}]]
set fb_y [expr {$y_sw + 0.75}]
set vfb_y [expr {$y_sw + 1.9}]

# string: each unit row snakes through its seven bars and leaves at the bottom, above the next row's entry
set entry {}
for {set r 0} {$r < $unit_rows} {incr r} {
    set y [lindex $row_y $r]
    set above [expr {$y + $tie_gap}]
    set below [expr {$y - $tie_gap}]
    dummy [bar_x 0] $y $unit_l $above $below
    dummy [bar_x [expr {$units_per_row + 1}]] $y $unit_l $above $below
    set order {}
    for {set i 1} {$i <= $units_per_row} {incr i} {lappend order $i}
    if {$r % 2 == 0} {set order [lreverse $order]}
    foreach i $order {bar [bar_x $i] $y $unit_l}
    set side -1
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set xa [bar_x [lindex $order $k]]
        set xb [bar_x [lindex $order [expr {$k + 1}]]]
        set yh [head $y $unit_l $side]
        strap $xa $yh $xb $yh
        set side [expr {-$side}]
    }
    lappend entry [list [lindex $order 0] [head $y $unit_l 1]]
    set last [lindex $order end]
    set exit [list $last [head $y $unit_l -1]]
    if {$r > 0} {
        # previous row's exit down to this row's entry, on metal2 across the tie
        lassign $previous xi yi
        via1 [bar_x $xi] $yi
        via1 [bar_x $xi] [head $y $unit_l 1]
        vline m2 [bar_x $xi] $yi [head $y $unit_l 1] 0.3
    }
    set previous $exit
}
set string_bottom $previous

# the bottom tie runs on under the foot switch and is drawn with it
foreach yt [lrange $ptaps 1 end] {tap p $tie_left $tie_right $yt}

# upper segments, xs1 at bar 1 (vfb at its top) to xs7 at bar 7
dummy [bar_x 0] $y_upper $unit_l $y_upper_tie $y_upper_tie_below
dummy [bar_x 8] $y_upper $unit_l $y_upper_tie $y_upper_tie_below
set segment_heads {}
for {set k 1} {$k <= 7} {incr k} {
    lappend segment_heads [segment [bar_x $k] $y_upper [lindex $segment_l [expr {$k - 1}]]]
}

# head of segment k, side 1 top and -1 bottom
proc segment_head {k side} {
    global segment_heads
    lindex $segment_heads [expr {$k - 1}] [expr {$side > 0 ? 1 : 0}]
}

# tap k is the junction of bars k and k+1, at the bottom for odd k
set tap_x {}
set tap_y {}
for {set k 1} {$k <= 6} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    set ya [segment_head $k $side]
    set yb [segment_head [expr {$k + 1}] $side]
    strap [bar_x $k] $ya [bar_x [expr {$k + 1}]] $yb
    lappend tap_x [expr {[bar_x $k] + $pitch / 2}]
    lappend tap_y [expr {($ya + $yb) / 2}]
}

# tap 7, the bottom of xs7, also feeds the top unit row
set y7 [segment_head 7 -1]
set x7 [expr {[bar_x 7] + $pitch / 2}]
rect m1 [expr {[bar_x 7] - 0.98}] [expr {$y7 - 0.13}] [expr {$x7 + 0.2}] [expr {$y7 + 0.13}]
lappend tap_x $x7
lappend tap_y $y7
lassign [lindex $entry 0] first_bar first_y
via1 [bar_x 7] $y7
via1 [bar_x $first_bar] $first_y
vline m2 [bar_x 7] $y7 $first_y 0.3
foreach x $tap_x y $tap_y {via1 $x $y}

# foot switch beside the bottom row, gate line on top, sources down to the bottom tie
set foot_f [expr {double($foot_w) / $foot_ng}]
set x_foot [expr {$tie_right + 0.4 + 1.5}]
set foot_base [expr {$y_bottom_tie + 0.8}]
place sg13_lv_nmos $x_foot [expr {$foot_base + $foot_f / 2 + 0.095}] w $foot_f l $switch_l nf $foot_ng \
    conn_gates 1 viagate 0 viadrn 90 viasrc 90 topc 1 botc 0
tap p $tie_left [expr {$x_foot + 1.8}] $y_bottom_tie
set bottom_bus [list [expr {$foot_base + 1.4}] [expr {$foot_base + 1.8}]]
for {set k 0} {$k <= $foot_ng} {incr k} {
    set xk [contact_x $x_foot $foot_ng $switch_l $k]
    if {$k % 2} {
        drop $xk {*}$bottom_bus
    } else {
        rect m1 [expr {$xk - 0.13}] $y_bottom_tie [expr {$xk + 0.13}] [expr {$foot_base + 0.6}]
    }
}
gate_bar $x_foot $foot_base $foot_f $switch_l $foot_ng 1
set foot_gate_x [gate_up $x_foot $foot_base $foot_f $switch_l $foot_ng [expr {$foot_base + $foot_f + 1.2}]]
set cell_right [expr {$x_foot + 2.6}]
set foot_y [expr {$foot_base + $foot_f + 1.0}]
pin foot m2 $foot_gate_x [expr {$foot_y - 0.2}] $cell_right [expr {$foot_y + 0.2}]

# string bottom to the foot switch drains
lassign $string_bottom xi yi
set yb [expr {([lindex $bottom_bus 0] + [lindex $bottom_bus 1]) / 2}]
via1 [bar_x $xi] $yi
vline m2 [bar_x $xi] $yi [expr {$yb + 0.2}] 0.3
rect via2 [expr {[bar_x $xi] - 0.1}] [expr {$yb - 0.1}] [expr {[bar_x $xi] + 0.1}] [expr {$yb + 0.1}]
rect m3 [expr {[bar_x $xi] - 0.2}] [lindex $bottom_bus 0] [expr {[contact_x $x_foot $foot_ng $switch_l 3] + 0.2}] [lindex $bottom_bus 1]

# vss trunk on metal2 across the ties
vline m2 $vss_x 0.0 [expr {$y_upper_tie + 0.4}] 0.4
foreach yt $ptaps {
    rect via1 [expr {$vss_x - 0.1}] [expr {$yt - 0.1}] [expr {$vss_x + 0.1}] [expr {$yt + 0.1}]
}
pin vss m2 [expr {$vss_x - 0.2}] 0.0 [expr {$vss_x + 0.2}] 0.6

# tap switches 1 to 7, source on the left contact at the tap's x, fb on the inner contacts
set y_top [expr {$y_sw + 11.0}]
set ntie_y [expr {$y_top - 1.2}]
set sw_right 0
foreach k {1 2 3 4 5 6 7} {w ng} $tap_switches {
    set finger [expr {double($w) / $ng}]
    set xt [lindex $tap_x [expr {$k - 1}]]
    set x [expr {$xt + $ng * ($switch_l + 0.38) / 2}]
    place sg13_lv_pmos $x [expr {$y_sw + $finger / 2 + 0.095}] w $finger l $switch_l nf $ng \
        conn_gates 1 viagate 0 viadrn 90 viasrc 90 topc 1 botc 0
    vline m2 $xt [lindex $tap_y [expr {$k - 1}]] [expr {$y_sw + 1.0}] 0.2
    if {$ng == 2} {
        set xr [contact_x $x $ng $switch_l 2]
        rect m2 [expr {$xt - 0.1}] [expr {$y_sw - 0.45}] [expr {$xr + 0.1}] [expr {$y_sw - 0.25}]
        vline m2 $xr [expr {$y_sw - 0.45}] [expr {$y_sw + 1.0}] 0.2
    }
    drop [contact_x $x $ng $switch_l 1] {*}$fb_bus
    gate_bar $x $y_sw $finger $switch_l $ng 1
    set xg [gate_up $x $y_sw $finger $switch_l $ng $y_top]
    pin sel_n$k m2 [expr {$xg - 0.15}] [expr {$y_top - 0.6}] [expr {$xg + 0.15}] $y_top
    set sw_right [expr {max($sw_right, [contact_x $x $ng $switch_l $ng] + 0.5)}]
}

# tap 0 left of tap 1, vfb on the outer and fb on the inner contacts, gate bar below
set tap0_f [format %.2f [expr {double($tap0_w) / $tap0_ng}]]
set x_tap0 [expr {[bar_x 1] - 0.7 - $tap0_ng * ($switch_l + 0.38) / 2}]
place sg13_lv_pmos $x_tap0 [expr {$y_sw + $tap0_f / 2 - 0.095}] w $tap0_f l $switch_l nf $tap0_ng \
    conn_gates 1 viagate 0 viadrn 90 viasrc 90 topc 0 botc 1
for {set k 0} {$k <= $tap0_ng} {incr k} {
    set xk [contact_x $x_tap0 $tap0_ng $switch_l $k]
    if {$k % 2} {drop $xk {*}$fb_bus} else {drop $xk {*}$vfb_bus}
}
gate_bar $x_tap0 $y_sw $tap0_f $switch_l $tap0_ng -1
set tap0_left [expr {[contact_x $x_tap0 $tap0_ng $switch_l 0] - 0.15}]

# vfb from the top of xs1 up to the vfb bus
set y1 [segment_head 1 1]
via1 [bar_x 1] $y1
vline m2 [bar_x 1] $y1 [expr {$vfb_y + 0.2}] 0.3
rect via2 [expr {[bar_x 1] - 0.1}] [expr {$vfb_y - 0.1}] [expr {[bar_x 1] + 0.1}] [expr {$vfb_y + 0.1}]

# n-well over the switches, its tie across the top
set nwell_left [expr {$tap0_left - 0.75}]
rect nwell $nwell_left $nwell_bottom [expr {$sw_right + 0.6}] [expr {$ntie_y + 0.7}]
tap n [expr {$nwell_left + 0.5}] [expr {$sw_right + 0.1}] $ntie_y
pin vdd m1 [expr {$nwell_left + 0.55}] [expr {$ntie_y - 0.25}] [expr {$nwell_left + 2.0}] [expr {$ntie_y + 0.25}]

# gate resistor of tap 0 below it, left of the string, its top head on tap 0's gate bar
set x_rg [expr {[bar_x 0] - 3.1}]
set rg_top [expr {$y_sw - 2.5}]
set y_rg [expr {$rg_top - $gate_r_l / 2 - 0.28}]
place rppd $x_rg $y_rg w $gate_r_w l $gate_r_l bar 0 guard 0 vias 0
rect m1 [expr {$x_rg - 0.23}] [expr {$rg_top - 0.08}] [expr {$x_rg + 0.23}] [expr {$rg_top + 0.08}]
vline m1 $x_rg $rg_top [expr {$y_sw - 0.2}] 0.3
set rg_bottom [expr {$y_rg - $gate_r_l / 2 - 0.28}]
via1 $x_rg $rg_bottom
vline m2 $x_rg $rg_bottom 0.0 0.3
pin sel_n0 m2 [expr {$x_rg - 0.15}] 0.0 [expr {$x_rg + 0.15}] 0.6

# park device left of tap 0, outside the n-well: fb drain on the left, vfb source on the right
set x_park [expr {$nwell_left - 1.0 - 0.405}]
place sg13_lv_nmos $x_park [expr {$y_sw + $park_w / 2.0 + 0.095}] w $park_w l $switch_l nf 1 \
    viagate 0 viadrn 90 viasrc 90 topc 1 botc 0
set park_d [contact_x $x_park 1 $switch_l 0]
set park_s [contact_x $x_park 1 $switch_l 1]
rect m2 [expr {$park_d - 0.1}] [expr {$y_sw + 0.1}] [expr {$park_d + 0.1}] [expr {$y_sw + 1.0}]
drop $park_d {*}$fb_bus
set xv0 [contact_x $x_tap0 $tap0_ng $switch_l 0]
vline m2 $park_s [expr {$y_sw - 0.9}] [expr {$y_sw + 0.5}] 0.2
hline m2 [expr {$y_sw - 0.8}] [expr {$park_s - 0.1}] [expr {$xv0 + 0.1}] 0.2
vline m2 $xv0 [expr {$y_sw - 0.9}] [expr {$y_sw + 0.6}] 0.2
gate_bar $x_park $y_sw $park_w $switch_l 1 1
set xg [gate_up $x_park $y_sw $park_w $switch_l 1 $y_top]
pin park m2 [expr {$xg - 0.15}] [expr {$y_top - 0.6}] [expr {$xg + 0.15}] $y_top

# feed-forward capacitor left of the devices, top plate on fb
set cf_y [expr {$y_top - $cf_side / 2.0 - 1.2}]
place cap_cmim $cf_x $cf_y w $cf_side l $cf_side
set cf_right [expr {$cf_x + $cf_side / 2.0 + 0.6}]
set cf_plate [expr {$cf_x + $cf_side / 2.0 - 0.2}]

# fb: top plate through TopMetal1 to a metal5 pad beside the capacitor, then down to the fb bus
set xv [expr {$cf_right + 1.5}]
rect m6 [expr {$cf_plate - 2.0}] [expr {$fb_y - 1.2}] [expr {$xv + 1.2}] [expr {$fb_y + 1.2}]
rect via5 [expr {$xv - 0.7}] [expr {$fb_y - 0.7}] [expr {$xv + 0.7}] [expr {$fb_y + 0.7}]
rect m5 [expr {$xv - 0.9}] [expr {$fb_y - 0.9}] [expr {$xv + 2.0}] [expr {$fb_y + 0.9}]
via4 [expr {$xv + 1.6}] $fb_y
rect m4 [expr {$xv + 1.2}] [expr {$fb_y - 0.3}] [expr {$xv + 3.0}] [expr {$fb_y + 0.3}]
via3 [expr {$xv + 2.6}] $fb_y
rect m3 [expr {$xv + 2.2}] [lindex $fb_bus 0] [expr {[lindex $tap_x 6] + 1.2}] [lindex $fb_bus 1]
set fb_pin_x [expr {($park_d + $tap0_left) / 2}]
pin fb m3 [expr {$fb_pin_x - 0.3}] [lindex $fb_bus 0] [expr {$fb_pin_x + 0.3}] [lindex $fb_bus 1]

# vfb: bus over tap 0 out to the bottom plate's border
set xb [expr {$cf_right - 0.3}]
via4 $xb $vfb_y
rect m4 [expr {$xb - 0.3}] [expr {$vfb_y - 0.3}] [expr {$xb + 1.2}] [expr {$vfb_y + 0.3}]
via3 [expr {$xb + 0.9}] $vfb_y
rect m3 [expr {$xb + 0.6}] [lindex $vfb_bus 0] [expr {[bar_x 1] + 0.3}] [lindex $vfb_bus 1]
pin vfb m3 [expr {$fb_pin_x - 0.3}] [lindex $vfb_bus 0] [expr {$fb_pin_x + 0.3}] [lindex $vfb_bus 1]

select top cell
puts "navbuf_lvl bbox [box values]"
gds write build/layout/navbuf_lvl.gds
quit -noprompt
