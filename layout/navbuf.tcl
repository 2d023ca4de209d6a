# navbuf from the kit's device generators, written to build/layout/navbuf.gds
# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/navbuf.tcl

# device sizes, with mirror_ng a multiple of 4 for the a b b a pattern and sink_units even
set pair_w 7.5
set pair_l 0.7
set pair_ng 2
set mirror_w 1000
set mirror_l 0.4
set mirror_ng 100
set unit_w 2
set unit_l 1
set tail_units 34
set sink_units 38
set cascode_w 80
set cascode_l 0.3
set cascode_ng 8
set foot_w 20
set foot_l 0.13
set foot_ng 4
set header_w 1200
set header_l 0.5
set header_ng 96
set m6_w 4280
set m6_l 0.3
set m6_ng 400
set cc_side 54.6
set preset_side 16
set rz_w 4
set rz_l 8

# enable and park devices: name w l ng, in the order placed, with the foot switch between them
set small_nmos {xi1n 4 0.13 1 xi2n 1 0.13 1 xpbn 1 0.13 1 xpo 2 0.13 1 xsb 2 0.13 1 xin 4 0.2 1}
set small_pmos {xi1p 6 0.13 1 xi2p 2 0.13 1 xpnd 1 0.13 1 xpn1 2 0.13 1 xip 8 0.3 1}

# floorplan
set span 55.0
set left 8.0
set xc [expr {$left + 1.0 + $span / 2}]
set right [expr {$left + $span + 3.0}]
set track 2.7
set trunk 1.8
# gate and control trunks on metal4 in the left margin
set margin {vbn 1.0 nd 2.0 en_b 3.0 n1 4.0 vfb 5.0 vin 6.0 en_d 7.0}

cellname rename (UNNAMED) navbuf
load navbuf
snap internal

source layout/draw.tcl

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc pitch {l} {expr {$l + 0.38}}

# metal4 trunk tracks over the arrays
proc tx {i} {global left track; expr {$left + 1.5 + $i * $track}}

proc contact_x {x nf l k} {expr {$x + ($k - $nf / 2.0) * [pitch $l]}}

# the buses and trunks are kept to join them with via3 at the end
set buses {}
set trunks {}

proc bus {net x1 x2 y1 y2 {strips {}}} {
    global buses
    rect m3 $x1 $y1 $x2 $y2
    lappend buses [list $net $x1 $x2 $y1 $y2 $strips]
}

proc trunk {net x y1 y2 {width ""}} {
    global trunks trunk
    if {$width eq ""} {set width $trunk}
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    rect m4 $x1 $y1 $x2 $y2
    lappend trunks [list $net $x1 $x2 $y1 $y2]
}

# via2 from a contact's metal2 strip onto a bus
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
}

proc via1 {x y} {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc via2 {x y} {rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
proc via3 {x y} {rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
proc via4 {x y} {rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

# end of a metal2 gate line on its margin trunk
proc gate_tap {net y} {
    global margin
    set x [dict get $margin $net]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.9}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.9}] [expr {$y + 0.25}]
    via2 [expr {$x + 0.6}] $y
    via3 $x $y
}

proc gate_start {net} {
    global margin
    expr {[dict get $margin $net] - 0.3}
}

# multi-finger row centred at x y, with contact k on the bus of net k mod n in nets
# rows maps a net to its bus {y1 y2} about the row centre. cover sets the metal2 strip length in
# percent on the even and the odd contacts, + keeping a strip to the bottom and - to the top.
proc row {gen w l nf x y nets rows {x1 ""} {x2 ""} {cover {90 90}} {bottom 1}} {
    # without the bottom gate contact the generator centres the device 0.095 um low
    set yd [expr {$bottom ? $y : $y + 0.095}]
    place $gen $x $yd w $w l $l nf $nf conn_gates 1 viagate 0 viadrn [lindex $cover 0] viasrc [lindex $cover 1] \
        botc $bottom
    set p [pitch $l]
    if {$x1 eq ""} {set x1 [expr {[contact_x $x $nf $l 0] - 0.3}]}
    if {$x2 eq ""} {set x2 [expr {[contact_x $x $nf $l $nf] + 0.3}]}
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [contact_x $x $nf $l $k]}
    dict for {net span} $rows {
        bus $net $x1 $x2 [expr {$y + [lindex $span 0]}] [expr {$y + [lindex $span 1]}] $strips
    }
    set n [llength $nets]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets [expr {$k % $n}]]
        if {[dict exists $rows $net]} {
            set span [dict get $rows $net]
            drop [contact_x $x $nf $l $k] [expr {$y + [lindex $span 0]}] [expr {$y + [lindex $span 1]}]
        }
    }
    gate_bars $x $y $w $l $nf $bottom
}

# widen the generator's gate bars so that via1 fits
proc gate_bars {x y w l nf {bottom 1}} {
    set xa [contact_x $x $nf $l 0]
    set xb [contact_x $x $nf $l $nf]
    set h [expr {$w / 2.0}]
    rect m1 $xa [expr {$y + $h + 0.115}] $xb [expr {$y + $h + 0.325}]
    if {$bottom} {rect m1 $xa [expr {$y - $h - 0.325}] $xb [expr {$y - $h - 0.115}]}
}

# metal2 gate line over the top bar from xstart, with via1 on each gate
proc gate_line {x y w l nf xstart} {
    set h [expr {$w / 2.0}]
    set p [pitch $l]
    set xb [expr {[contact_x $x $nf $l $nf] - $p / 2 + 0.15}]
    rect m2 $xstart [expr {$y + $h + 0.115}] $xb [expr {$y + $h + 0.325}]
    for {set k 0} {$k < $nf} {incr k} {
        via1 [expr {[contact_x $x $nf $l $k] + $p / 2}] [expr {$y + $h + 0.22}]
    }
}

# one-finger dummy sharing the supply contact at a row end (side -1 left, 1 right)
# Its strips must match the row's on that contact, or the two via1 arrays clash.
proc end_dummy {gen w l x y side {cover 90}} {
    set p [pitch $l]
    set xg [expr {$x + $side * $p / 2}]
    set xo [expr {$x + $side * $p}]
    place $gen $xg $y w $w l $l nf 1 viagate 0 viasrc $cover viadrn $cover
    set h [expr {$w / 2.0}]
    set xa [expr {min($xo, $x) - 0.15}]
    set xb [expr {max($xo, $x) + 0.15}]
    rect m1 $xa [expr {$y - $h + 0.07}] $xb [expr {$y + $h - 0.07}]
    set ga [expr {min($xo, $xg) - 0.15}]
    set gb [expr {max($xo, $xg) + 0.15}]
    if {$side < 0} {set gb [expr {$xg + 0.1}]} else {set ga [expr {$xg - 0.1}]}
    rect m1 $ga [expr {$y + $h - 0.1}] $gb [expr {$y + $h + 0.325}]
    rect m1 $ga [expr {$y - $h - 0.325}] $gb [expr {$y - $h + 0.1}]
    return $xo
}

# one-finger dummy on its own diffusion, tied with metal1 to the tap strip at ytap
proc lone_dummy {gen w l x y ytap} {
    set p [pitch $l]
    place $gen $x $y w $w l $l nf 1 viagate 0 viasrc 90 viadrn 90
    set h [expr {$w / 2.0}]
    set y1 [expr {min($y - $h - 0.325, $ytap)}]
    set y2 [expr {max($y + $h + 0.325, $ytap)}]
    rect m1 [expr {$x - $p / 2 - 0.15}] $y1 [expr {$x + $p / 2 + 0.15}] $y2
}

# substrate or well tie strip, metal1 on top
proc tap {type x1 x2 y} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.18}] [expr {$x2 - 0.1}] [expr {$y + 0.18}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.25}] [expr {$x2 - 0.05}] [expr {$y + 0.25}]
}

# staggered via stack from metal1 (level 1) up to metal n, starting at x y and stepping right
proc stack {x y top} {
    set pads {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i 0} {$i < $top - 1} {incr i} {
        set xa [expr {$x + 0.8 * $i}]
        # the first pad stays inside the tie strip's metal1, so no notch forms beside it
        set hp [expr {$i == 0 ? 0.25 : 0.3}]
        rect [lindex $pads $i] [expr {$xa - 0.3}] [expr {$y - $hp}] [expr {$xa + 1.1}] [expr {$y + $hp}]
        rect [lindex $pads [expr {$i + 1}]] [expr {$xa + 0.5}] [expr {$y - 0.3}] [expr {$xa + 1.1}] [expr {$y + 0.3}]
        set v [lindex $vias $i]
        if {$v eq "via4"} {via4 [expr {$xa + 0.8}] $y} else {rect $v [expr {$xa + 0.65}] [expr {$y - 0.15}] [expr {$xa + 0.95}] [expr {$y + 0.15}]}
    }
}

# metal3 buses over the metal2 strips of a row of finger width w, as net -> {y1 y2}
proc strip {w} {expr {0.45 * $w - 0.02}}

proc two_buses {w top bottom} {
    set s [strip $w]
    dict create $top [list 0.25 $s] $bottom [list [expr {-$s}] -0.25]
}

proc three_buses {w top middle bottom} {
    set s [strip $w]
    set b [expr {(2 * $s - 0.56) / 3}]
    dict create $top [list [expr {$s - $b}] $s] $middle [list [expr {-$b / 2}] [expr {$b / 2}]] \
        $bottom [list [expr {-$s}] [expr {$b - $s}]]
}

# metal2 strip cover in percent for a strip kept to the bottom to reach up to y
proc reach {w y} {expr {int(ceil(100.0 * ($y + 0.06 + ($w - 0.34) / 2) / ($w - 0.15))) + 2}}

# split ng fingers into rows of at most max, in multiples of step
proc split_rows {ng max step} {
    if {$ng % $step} {error "$ng fingers do not split into groups of $step"}
    set periods [expr {$ng / $step}]
    set per [expr {max(1, int($max / $step))}]
    set rows [expr {($periods + $per - 1) / $per}]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set n [expr {$periods / $rows + ($r < $periods % $rows ? 1 : 0)}]
        lappend out [expr {$n * $step}]
    }
    return $out
}

set y 0.0

# bottom tie
tap p 0.5 [expr {$right - 0.5}] [expr {$y + 0.5}]
set ytap_bottom [expr {$y + 0.5}]
set y [expr {$y + 2.0}]

# enable buffer, park switches, foot switch and bias switches
# source and drain channel below the devices, gate channel above
set sd_nets {vss vdd en_b en_d vbn vout sb ibias foot nd n1}
set gate_nets {en en_b en_d}
set channel {}
foreach net $sd_nets {
    dict set channel $net [list [expr {$y + 0.2}] [expr {$y + 0.6}]]
    set y [expr {$y + 0.8}]
}
set y [expr {$y + 1.4}]

# devices stand on one line, diffusion bottoms at small_base
set small_base [expr {$y + 1.6}]
set ytap_small [expr {$small_base - 1.0}]
set x [expr {$left + 1.5}]
# fingers of at most 4 um keep the band low
set small {}
foreach {name w l ng} [concat $small_nmos [list xsf $foot_w $foot_l $foot_ng] $small_pmos] {
    set gen [expr {[lsearch $small_pmos $name] < 0 ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set nf [expr {$ng * int(ceil(double($w) / $ng / 4.0 - 1e-6))}]
    lappend small [list $name $gen [expr {double($w) / $nf}] $l $nf]
}
set tallest 0
foreach dev $small {set tallest [expr {max($tallest, [lindex $dev 2])}]}

# drain, gate, source
set terms {
    xi1n {en_b en vss} xi2n {en_d en_b vss} xpbn {vbn en_b vss} xpo {vout en_b vss}
    xsb {sb en_d vss} xin {ibias en_d vbn} xsf {foot en_d vss}
    xi1p {en_b en vdd} xi2p {en_d en_b vdd} xpnd {nd en_d vdd} xpn1 {n1 en_d vdd} xip {ibias en_b vbn}
}
set gate_y [expr {$small_base + $tallest + 1.2}]
set gate_channel {}
foreach net $gate_nets {
    dict set gate_channel $net [list $gate_y [expr {$gate_y + 0.4}]]
    set gate_y [expr {$gate_y + 0.8}]
}
set nwell_small_x ""
set stubs {}
foreach dev $small {
    lassign $dev name gen w l nf
    if {$gen eq "sg13_lv_pmos" && $nwell_small_x eq ""} {
        set x [expr {$x + 1.2}]
        set nwell_small_x [expr {$x - 0.9}]
    }
    set h [expr {$w / 2.0}]
    # without the bottom gate contact the generator centres the device 0.095 um low
    set yc [expr {$small_base + $h}]
    set p [pitch $l]
    set x [expr {$x + $nf * $p / 2 + 0.3}]
    place $gen $x [expr {$yc + 0.095}] w $w l $l nf $nf conn_gates 1 viagate 0 viasrc 90 viadrn 90 botc 0
    lassign [dict get $terms $name] drain gate source
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set xk [contact_x $x $nf $l $k]
        set track_y [dict get $channel $net]
        rect m2 [expr {$xk - 0.1}] [lindex $track_y 0] [expr {$xk + 0.1}] [expr {$yc - $h + 0.5}]
        lappend stubs $xk
        via2 $xk [expr {([lindex $track_y 0] + [lindex $track_y 1]) / 2}]
        if {$net in {vss vdd}} {
            rect m1 [expr {$xk - 0.13}] [expr {$ytap_small - 0.2}] [expr {$xk + 0.13}] [expr {$yc - $h + 0.5}]
        }
    }
    set xa [contact_x $x $nf $l 0]
    set xb [contact_x $x $nf $l $nf]
    rect m1 $xa [expr {$yc + $h + 0.115}] $xb [expr {$yc + $h + 0.325}]
    set xg [expr {$xa + $p / 2}]
    set yb [expr {$yc + $h + 0.22}]
    # the via sits above the bar, clear of the source and drain strips
    rect m1 [expr {$xg - 0.15}] [expr {$yb - 0.1}] [expr {$xg + 0.15}] [expr {$yb + 0.55}]
    via1 $xg [expr {$yb + 0.4}]
    set track_y [dict get $gate_channel $gate]
    rect m2 [expr {$xg - 0.15}] [expr {$yb + 0.25}] [expr {$xg + 0.15}] [lindex $track_y 1]
    lappend stubs $xg
    via2 $xg [expr {([lindex $track_y 0] + [lindex $track_y 1]) / 2}]
    set x [expr {$xb + 0.9}]
}
set small_right $x
set margin_nets {vbn nd en_b n1 en_d en}
dict for {net range} $channel {
    bus $net [expr {$net in $margin_nets ? 0.5 : $left}] [expr {$right - 1.0}] {*}$range $stubs
}
dict for {net range} $gate_channel {
    bus $net [expr {$net in $margin_nets ? 0.5 : $left}] [expr {$right - 1.0}] {*}$range $stubs
}
rect nwell $nwell_small_x [expr {$small_base - 1.6}] [expr {$small_right + 0.6}] [expr {$small_base + $tallest + 0.9}]
tap n [expr {$nwell_small_x + 0.5}] [expr {$small_right + 0.1}] $ytap_small
tap p 0.5 [expr {$nwell_small_x - 1.2}] $ytap_small
set y [expr {$gate_y + 0.6}]
set small_top $y
tap p 0.5 [expr {$right - 0.5}] [expr {$y + 0.5}]
set ptaps [list $ytap_bottom [expr {$y + 0.5}]]
set ytap [expr {$y + 0.5}]
set y [expr {$y + 2.2}]

# tail M5 and bias diode MB, one row of units
set uh [expr {$unit_w / 2.0}]
set unit_rows [two_buses $unit_w foot tail]
set yr [expr {$y + $uh + 0.6}]
set pu [pitch $unit_l]
# the bias diode stands under its two trunks, and the tail row ends one dummy before it
set xb [expr {([tx 19] + [tx 20]) / 2}]
set xd [expr {$xb - $pu - 0.9}]
set x5 [expr {$xd - 0.9 - $pu / 2 - $tail_units * $pu / 2}]
if {[contact_x $x5 $tail_units $unit_l 0] - 1.5 * $pu - 0.9 < $left} {error "the tail row does not fit beside the bias diode"}
lone_dummy sg13_lv_nmos $unit_w $unit_l [expr {[contact_x $x5 $tail_units $unit_l 0] - 0.9 - $pu / 2}] $yr $ytap
row sg13_lv_nmos $unit_w $unit_l $tail_units $x5 $yr {foot tail} $unit_rows
gate_line $x5 $yr $unit_w $unit_l $tail_units [gate_start vbn]
gate_tap vbn [expr {$yr + $uh + 0.22}]
lone_dummy sg13_lv_nmos $unit_w $unit_l $xd $yr $ytap
place sg13_lv_nmos $xb $yr w $unit_w l $unit_l nf 1 viagate 0 viasrc 90 viadrn 90
set xbl [contact_x $xb 1 $unit_l 0]
set xbr [contact_x $xb 1 $unit_l 1]
set yr_mb $yr
drop $xbl {*}[lmap v [dict get $unit_rows foot] {expr {$yr + $v}}]
drop $xbr {*}[lmap v [dict get $unit_rows tail] {expr {$yr + $v}}]
gate_bars $xb $yr $unit_w $unit_l 1
rect m2 [expr {$xbl - 0.1}] [expr {$yr + $uh + 0.115}] [expr {$xb + 0.15}] [expr {$yr + $uh + 0.325}]
via1 $xb [expr {$yr + $uh + 0.22}]
rect m2 [expr {$xbl - 0.1}] [expr {$yr + 0.2}] [expr {$xbl + 0.1}] [expr {$yr + $uh + 0.325}]
lone_dummy sg13_lv_nmos $unit_w $unit_l [expr {$xb + $pu + 0.9}] $yr $ytap
set y [expr {$yr + $uh + 1.3}]

# mirror bleeders, one two-finger row: nd, foot, n1
set bleed_rows [three_buses $unit_w nd foot n1]
set xbleed [expr {([tx 7] + [tx 8]) / 2}]
set yr [expr {$y + $uh + 0.6}]
lone_dummy sg13_lv_nmos $unit_w $unit_l [expr {$xbleed - 1.5 * $pu - 0.9}] $yr [expr {$yr + $uh + 1.5}]
row sg13_lv_nmos $unit_w $unit_l 2 $xbleed $yr {nd foot n1} $bleed_rows [expr {[tx 6] - 1.2}] [expr {[tx 9] + 1.2}]
gate_line $xbleed $yr $unit_w $unit_l 2 [gate_start vbn]
gate_tap vbn [expr {$yr + $uh + 0.22}]
lone_dummy sg13_lv_nmos $unit_w $unit_l [expr {$xbleed + 1.5 * $pu + 0.9}] $yr [expr {$yr + $uh + 1.5}]
set y [expr {$yr + $uh + 1.5}]
tap p 0.5 [expr {$right - 0.5}] $y
lappend ptaps $y
set ytap_pair $y
set y [expr {$y + 1.2}]

# input pair, common centroid in two rows
set ph [expr {double($pair_w) / $pair_ng / 2}]
set pw [expr {double($pair_w) / $pair_ng}]
set pp [pitch $pair_l]
set pair_rows [three_buses $pw nd tail n1]
# at least 4.4 um a device, so that the pair buses reach the tail trunk at track 13
set cell_w [expr {max($pair_ng * $pp + 0.3 + 0.9, 4.4)}]
set ytaps [list $ytap_pair [expr {$ytap_pair + 4 * $ph + 4.6}]]
foreach order {{a b b a} {b a a b}} r {0 1} {
    set yr [expr {$ytap_pair + 1.5 + $ph + $r * (2 * $ph + 1.6)}]
    set x0 [expr {$xc - 2 * $cell_w}]
    set ytap [lindex $ytaps $r]
    lone_dummy sg13_lv_nmos $pw $pair_l [expr {$x0 - $cell_w / 2 - 0.3}] $yr $ytap
    foreach side $order i {0 1 2 3} {
        set xd [expr {$x0 + ($i + 0.5) * $cell_w}]
        set drain [expr {$side eq "a" ? "nd" : "n1"}]
        row sg13_lv_nmos $pw $pair_l $pair_ng $xd $yr [list $drain tail] $pair_rows \
            [expr {$x0 + $i * $cell_w}] [expr {$x0 + ($i + 1) * $cell_w}]
        # the a side takes its gate from the top line, the b side from the bottom one
        set yl [expr {$side eq "a" ? $yr + $ph + 0.22 : $yr - $ph - 0.22}]
        for {set k 0} {$k < $pair_ng} {incr k} {
            via1 [expr {[contact_x $xd $pair_ng $pair_l $k] + $pp / 2}] $yl
        }
    }
    lone_dummy sg13_lv_nmos $pw $pair_l [expr {$x0 + 4 * $cell_w + $cell_w / 2 + 0.3}] $yr $ytap
    # gate lines: vfb on top, vin below
    set xe [expr {$x0 + 4 * $cell_w - 0.3}]
    rect m2 [gate_start vfb] [expr {$yr + $ph + 0.115}] $xe [expr {$yr + $ph + 0.325}]
    rect m2 [gate_start vin] [expr {$yr - $ph - 0.325}] $xe [expr {$yr - $ph - 0.115}]
    gate_tap vfb [expr {$yr + $ph + 0.22}]
    gate_tap vin [expr {$yr - $ph - 0.22}]
}
set y [expr {[lindex $ytaps 1]}]
tap p 0.5 [expr {$right - 0.5}] $y
lappend ptaps $y
set y [expr {$y + 1.6}]

# nwell: mirror, header, second stage
set nwell_bottom $y
set y [expr {$y + 1.4}]
tap n 1.0 [expr {$right - 1.0}] $y
set ntaps [list $y]
set y [expr {$y + 1.2}]

# n-well tie strip across the cell at y + 0.6, then up by step
proc well_tie {step} {
    global y ntaps right
    tap n 1.0 [expr {$right - 1.0}] [expr {$y + 0.6}]
    lappend ntaps [expr {$y + 0.6}]
    set y [expr {$y + $step}]
}

# rows between well ties, so that no P+ active lies more than 20 um from a tie (LU.a)
proc tie_every {finger} {expr {max(1, int(18.0 / ($finger + 1.0)))}}

# mirror M3/M4 interdigitated, a b b a along each row, with dummies at the ends
set mp [pitch $mirror_l]
set mfinger [expr {double($mirror_w) / $mirror_ng}]
set mirror_rows [three_buses $mfinger vdd nd n1]
set mirror_cover [list -[reach $mfinger [expr {-[lindex [dict get $mirror_rows vdd] 0]}]] \
    +[reach $mfinger [lindex [dict get $mirror_rows nd] 1]]]
set ph [expr {$mfinger / 2.0}]
set every [tie_every $mfinger]
set r 0
foreach nf [split_rows [expr {2 * $mirror_ng}] [expr {($span - 2 * $mp) / $mp}] 8] {
    set yr [expr {$y + $ph + 0.6}]
    row sg13_lv_pmos $mfinger $mirror_l $nf $xc $yr {vdd nd vdd n1 vdd n1 vdd nd} $mirror_rows \
        [expr {[contact_x $xc $nf $mirror_l 0] - $mp - 0.3}] [expr {[contact_x $xc $nf $mirror_l $nf] + $mp + 0.3}] \
        $mirror_cover 0
    set xl [end_dummy sg13_lv_pmos $mfinger $mirror_l [contact_x $xc $nf $mirror_l 0] $yr -1 [lindex $mirror_cover 0]]
    set xr [end_dummy sg13_lv_pmos $mfinger $mirror_l [contact_x $xc $nf $mirror_l $nf] $yr 1 [lindex $mirror_cover 0]]
    foreach xe [list $xl $xr] {drop $xe {*}[lmap v [dict get $mirror_rows vdd] {expr {$yr + $v}}]}
    gate_line $xc $yr $mfinger $mirror_l $nf [gate_start nd]
    gate_tap nd [expr {$yr + $ph + 0.22}]
    set y [expr {$y + 2 * $ph + 1.0}]
    incr r
    if {$r % $every == 0} {well_tie 1.4}
}
set mirror_top $y

# header MH and second stage M6, rows of pmos fingers between well ties
proc pmos_rows {w l ng nets gate} {
    global y xc span
    set p [pitch $l]
    set finger [expr {double($w) / $ng}]
    set rows [two_buses $finger {*}$nets]
    set cover [list -[reach $finger -0.25] +[reach $finger -0.25]]
    set ph [expr {$finger / 2.0}]
    set every [tie_every $finger]
    set counts [split_rows $ng [expr {$span / $p}] 1]
    set r 0
    foreach nf $counts {
        set yr [expr {$y + $ph + 0.6}]
        row sg13_lv_pmos $finger $l $nf $xc $yr $nets $rows "" "" $cover 0
        gate_line $xc $yr $finger $l $nf [gate_start $gate]
        gate_tap $gate [expr {$yr + $ph + 0.22}]
        set y [expr {$y + 2 * $ph + 1.0}]
        incr r
        if {$r % $every == 0 && $r < [llength $counts]} {well_tie 1.4}
    }
    well_tie 0
}

pmos_rows $header_w $header_l $header_ng {vdd hdr} en_b
set y [expr {$y + 1.8}]
set header_top $y

set m6_bottom $y
pmos_rows $m6_w $m6_l $m6_ng {hdr vout} n1
set y [expr {$y + 1.4}]
set m6_top $y
rect nwell 0.0 $nwell_bottom $right $y
set y [expr {$y + 1.2}]

# sink: the cascode M7a, then the M7b units in rows of one diffusion (vss b sink b vss)
tap p [expr {$left + 0.5}] [expr {$right - 0.5}] $y
lappend ptaps $y
set sink_bottom $y
set y [expr {$y + 1.0}]

# cascode fingers with the gate line below, clear of the top of the nulling resistor in the margin
set cfinger [expr {double($cascode_w) / $cascode_ng}]
set ch [expr {$cfinger / 2.0}]
set cp [pitch $cascode_l]
set yr [expr {$y + $ch + 1.0}]
row sg13_lv_nmos $cfinger $cascode_l $cascode_ng $xc $yr {vout sink} [two_buses $cfinger vout sink] \
    [expr {[tx 8] - 1.2}] [expr {[tx 13] + 1.2}]
set yg [expr {$yr - $ch - 0.22}]
rect m2 [gate_start en_d] [expr {$yg - 0.105}] [contact_x $xc $cascode_ng $cascode_l $cascode_ng] [expr {$yg + 0.105}]
for {set k 0} {$k < $cascode_ng} {incr k} {
    via1 [expr {[contact_x $xc $cascode_ng $cascode_l $k] + $cp / 2}] $yg
}
gate_tap en_d $yg
set en_d_top [expr {$yg + 0.3}]
set y [expr {$yr + $ch + 0.9}]
tap p [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$y + 0.3}]
lappend ptaps [expr {$y + 0.3}]
set y [expr {$y + 1.0}]

set sink_rows [two_buses $unit_w sink vss]
set vbn_lines {}
set r 0
foreach nf [split_rows $sink_units [expr {($span - 2 * $pu) / $pu}] 2] {
    set yr [expr {$y + $uh + 0.6}]
    row sg13_lv_nmos $unit_w $unit_l $nf $xc $yr {vss sink} $sink_rows \
        [expr {[contact_x $xc $nf $unit_l 0] - $pu - 0.3}] [expr {[contact_x $xc $nf $unit_l $nf] + $pu + 0.3}]
    set xl [end_dummy sg13_lv_nmos $unit_w $unit_l [contact_x $xc $nf $unit_l 0] $yr -1]
    set xr [end_dummy sg13_lv_nmos $unit_w $unit_l [contact_x $xc $nf $unit_l $nf] $yr 1]
    foreach xe [list $xl $xr] {drop $xe {*}[lmap v [dict get $sink_rows vss] {expr {$yr + $v}}]}
    gate_line $xc $yr $unit_w $unit_l $nf [gate_start vbn]
    gate_tap vbn [expr {$yr + $uh + 0.22}]
    lappend vbn_lines [expr {$yr + $uh + 0.22}]
    set y [expr {$y + 2 * $uh + 1.3}]
    incr r
    if {$r % 2 == 0} {
        tap p [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$y + 0.3}]
        lappend ptaps [expr {$y + 0.3}]
        set y [expr {$y + 1.6}]
    }
}
tap p [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$y + 0.3}]
lappend ptaps [expr {$y + 0.3}]
set y [expr {$y + 0.9}]
set top $y

# nulling resistor in the margin beside the sink, its heads clear of the gate lines there
set rz_head [expr {$rz_l / 2.0 + 0.24}]
set rz_x [expr {$left - 2.8}]
set rz_y [expr {$m6_top + 1.0 + $rz_head}]
proc near_line {y lines} {
    foreach line $lines {if {abs($line - $y) < 0.8} {return 1}}
    return 0
}
while {[near_line [expr {$rz_y - $rz_head}] $vbn_lines] || [near_line [expr {$rz_y + $rz_head}] $vbn_lines]} {
    set rz_y [expr {$rz_y + 0.1}]
}
place rppd $rz_x $rz_y w $rz_w l $rz_l bar 0 guard 0 vias 0

# n1 end down to its margin trunk, nz end up to the top metal
set rz_bottom [expr {$rz_y - $rz_head}]
set xn [expr {[dict get $margin n1] - 2.4}]
rect m1 [expr {$xn + 1.0}] [expr {$rz_bottom - 0.3}] $rz_x [expr {$rz_bottom + 0.3}]
stack $xn $rz_bottom 4
set rz_top [expr {$rz_y + $rz_head}]
set xz [expr {$rz_x - 1.2}]
stack $xz $rz_top 5
set xv [expr {$xz + 4.5}]
rect m5 [expr {$xz + 2.9}] [expr {$rz_top - 0.9}] [expr {$xv + 0.9}] [expr {$rz_top + 0.9}]
rect via5 [expr {$xv - 0.7}] [expr {$rz_top - 0.7}] [expr {$xv + 0.7}] [expr {$rz_top + 0.7}]
rect m6 [expr {$xv - 1.2}] [expr {$rz_top - 1.2}] [expr {$xv + 1.2}] [expr {$rz_top + 1.2}]
set cell_top [expr {max($top, $rz_top + 1.6)}]

# Miller capacitor over the second stage, bottom plate on vout
set cc_y [expr {($m6_bottom + $m6_top) / 2}]
place cap_cmim $xc $cc_y w $cc_side l $cc_side
set cc_edge [expr {$cc_side / 2.0 + 0.6}]
set cc_plate [expr {$cc_y + $cc_side / 2.0}]

# wake-up preset over the bias corner, bottom plate on vss
set cp_edge [expr {$preset_side / 2.0 + 0.6}]
set cp_x [expr {0.6 + $cp_edge}]
set cp_y [expr {0.6 + $cp_edge}]
place cap_cmim $cp_x $cp_y w $preset_side l $preset_side

# trunks over the arrays
set m5_top $ytap_pair
set pair_top [lindex $ytaps 1]
foreach i {0 7 14 21} {trunk vss [tx $i] 0.0 $top}
foreach i {3 10 17} {trunk vout [tx $i] 0.0 $top}
foreach i {5 12} {trunk vdd [tx $i] 0.0 $m6_top}
trunk vdd [tx 19] [expr {$pair_top + 0.6}] $header_top
foreach i {1 6 11 16 20} {trunk hdr [tx $i] [expr {$mirror_top + 0.3}] $m6_top}
foreach i {2 8 13 18} {trunk sink [tx $i] $sink_bottom $top}
foreach i {4 8 15} {trunk nd [tx $i] 0.0 [expr {$mirror_top - 0.3}]}
foreach i {9 18} {trunk n1 [tx $i] 0.0 [expr {$mirror_top - 0.3}]}
foreach i {2 13} {trunk tail [tx $i] $small_top $pair_top}
trunk foot [tx 6] 0.0 [expr {$m5_top - 0.3}]
trunk ibias [tx 19] 0.0 [expr {$m5_top - 0.3}]
trunk sb [tx 20] 0.0 [expr {$m5_top - 0.3}]
dict for {net x} $margin {
    switch $net {
        vbn {set y2 $cell_top}
        n1 {set y2 [expr {$rz_bottom + 0.3}]}
        nd {set y2 $mirror_top}
        en_b {set y2 $header_top}
        en_d {set y2 $en_d_top}
        default {set y2 $pair_top}
    }
    trunk $net $x 0.0 $y2 0.6
}

# bias diode buses, wide enough for both its trunks
bus ibias [expr {[tx 19] - 0.9}] [expr {[tx 20] + 0.9}] {*}[lmap v [dict get $unit_rows foot] {expr {$yr_mb + $v}}] [list $xbl $xbr]
bus sb [expr {[tx 19] - 0.9}] [expr {[tx 20] + 0.9}] {*}[lmap v [dict get $unit_rows tail] {expr {$yr_mb + $v}}] [list $xbl $xbr]

# preset top plate to the bias trunk
set xi [tx 19]
rect m6 $cp_x [expr {$cp_y - 1.2}] [expr {$xi + 1.2}] [expr {$cp_y + 1.2}]
rect via5 [expr {$xi - 0.7}] [expr {$cp_y - 0.7}] [expr {$xi + 0.7}] [expr {$cp_y + 0.7}]
rect m5 [expr {$xi - 0.9}] [expr {$cp_y - 0.9}] [expr {$xi + 0.9}] [expr {$cp_y + 0.9}]
via4 $xi $cp_y

# Miller capacitor plates: nz on top from the metal6 column, vout below through the metal5 border
rect m6 [expr {$xv - 1.2}] [expr {$cc_plate - 4.0}] [expr {$xv + 1.2}] [expr {$rz_top + 1.2}]
rect m6 [expr {$xv - 1.2}] [expr {$cc_plate - 4.0}] $xc [expr {$cc_plate - 1.6}]
foreach i {3 10 17} {
    via4 [tx $i] [expr {$cc_y - $cc_edge + 0.3}]
    via4 [tx $i] [expr {$cc_y + $cc_edge - 0.3}]
}

# preset bottom plate
via4 [tx 0] [expr {$cp_y + $cp_edge - 0.3}]
via4 [tx 0] [expr {$cp_y - $cp_edge + 0.3}]

# tie strips onto the supply trunks
foreach yt $ptaps {stack [expr {[tx 7] - 2.4}] $yt 4}
foreach yt $ntaps {stack [expr {[tx 12] - 2.4}] $yt 4}

# via3 wherever a trunk crosses a bus of its own net, clear of the via2 strips
foreach t $trunks {
    lassign $t net x1 x2 y1 y2
    foreach b $buses {
        lassign $b bnet bx1 bx2 by1 by2 strips
        if {$bnet ne $net || $by2 < $y1 || $by1 > $y2 || $bx2 < $x1 || $bx1 > $x2} continue
        set lo [expr {max($x1, $bx1) + 0.25}]
        set hi [expr {min($x2, $bx2) - 0.25}]
        set placed 0
        for {set sx $lo} {$sx <= $hi} {set sx [expr {$sx + 0.05}]} {
            set clear 1
            foreach cx $strips {
                if {abs($sx - $cx) < 0.32} {set clear 0; break}
            }
            if {!$clear || ($placed && $sx < $last + 0.6)} continue
            rect via3 [expr {$sx - 0.15}] [expr {$by1 + 0.06}] [expr {$sx + 0.15}] [expr {$by2 - 0.06}]
            set last $sx
            set placed 1
        }
    }
}

# ports
pin vss m4 [expr {[tx 0] - 0.9}] 0.0 [expr {[tx 0] + 0.9}] 1.0
pin vout m4 [expr {[tx 3] - 0.9}] 0.0 [expr {[tx 3] + 0.9}] 1.0
pin vdd m4 [expr {[tx 5] - 0.9}] 0.0 [expr {[tx 5] + 0.9}] 1.0
pin ibias m4 [expr {[tx 19] - 0.9}] 0.0 [expr {[tx 19] + 0.9}] 1.0
pin vin m4 5.7 0.0 6.3 1.0
pin vfb m4 4.7 0.0 5.3 1.0
lassign [dict get $gate_channel en] y1 y2
pin en m3 0.5 $y1 2.0 $y2

# inner nets that the model bench probes keep their names when a fault skips the net matching
foreach net {vbn nd n1} {tag $net m4 [dict get $margin $net] 0.5}

select top cell
puts "navbuf bbox [box values]"
gds write build/layout/navbuf.gds
quit -noprompt
