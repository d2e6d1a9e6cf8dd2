# ----------------------------------------------------------------------------
# cap_dac.tcl    Magic layout of the six-bit floating MIM divider
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set bits        6
set unit_side   3.1                      ;# signal and reference units
set dummy_side  {3.1 4.45 6.35 9.04 12.85 18.24} ;# each half of a load dummy: the area of its bit's units
set dummy_gap   2.0                      ;# between the two plates of a load dummy
set bleed_w     0.35                     ;# xrd0 to xrd5
set bleed_l     9
set bleed_end   5.5                      ;# contact centre from the resistor centre
set bleed_step  2.0
set switch_w    {1.5 3 6 6 6 6}          ;# finger width of each bit's switches
set switch_nf   {1 1 1 2 4 8}
set driver_nw   {1 1 1 4 4 4}
set driver_pw   {2 2 2 8 8 8}
set gate_l      0.15

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Units sit on a grid of 10 rows of 18: a ring of shorted dummies around 8
# rows of 16 inner places for the 63 signal and 63 reference units, so the
# reference array fills the two rows on either side of the four signal rows
# and its top tracks stay in four channels. The pitch keeps unrelated metal3
# 1.34 um from every MIM (capm.11).

set rows        10
set columns     18
set pitch_x     6.4
set track_top0  3.2                      ;# first metal3 top-plate track above a row
set track_top_step 0.9
set track_bot0  2.25                     ;# first metal2 bottom-plate track below a row
set track_step  0.6
set spine_step  0.8

# Unit geometry from the generator, relative to the unit origin
set top_stub_x  -0.73
set plate_half   1.75
set mim_half     1.355                   ;# top-plate metal4 above the unit centre
set strap_y      1.95                    ;# top strap and its via4 above the unit centre
set strap_w      1.6

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Common-centroid assignment
# ----------------------------------------------------------------------------
# Inner places are taken in pairs that mirror through the centre, row by row
# from the middle outwards, so every group has its centroid at the centre.
# Whole rows go to one group where they can, which keeps each bottom-plate
# net to one or two channels and its metal2 short. The odd groups pair up:
# bit 0 with the last reference unit. The load dummies are not in the array
# (see the bit slices).

proc assign {} {
    global rows columns bits
    set pairs {}
    for {set row [expr {($rows - 2) / 2}]} {$row >= 1} {incr row -1} {
        for {set col 1} {$col <= $columns - 2} {incr col} {
            lappend pairs [list $row $col [expr {$rows - 1 - $row}] [expr {$columns - 1 - $col}]]
        }
    }

    # Groups in order from the centre, with their number of pairs. The
    # signal bits come first and fill the four middle rows, so top needs
    # only four straps and one short spine.
    set groups {}
    for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
        lappend groups [list sig$bit sig$bit [expr {1 << ($bit - 1)}]]
    }
    lappend groups [list sig0 ref 1]
    set reference [expr {((1 << $bits) - 1) / 2}]
    lappend groups [list ref ref $reference]

    set sequence {}
    foreach group $groups {
        lassign $group first second count
        for {set i 0} {$i < $count} {incr i} { lappend sequence [list $first $second] }
    }
    while {[llength $sequence] < [llength $pairs]} { lappend sequence {spare spare} }

    foreach pair $pairs item $sequence {
        lassign $pair row col mate_row mate_col
        lassign $item first second
        set kind($row,$col) $first
        set kind($mate_row,$mate_col) $second
    }
    for {set i 0} {$i < $columns} {incr i} {
        foreach place [list "0,$i" "[expr {$rows - 1}],$i"] { set kind($place) spare }
    }
    for {set i 0} {$i < $rows} {incr i} {
        foreach place [list "$i,0" "$i,[expr {$columns - 1}]"] { set kind($place) spare }
    }
    return [array get kind]
}

# Plate nets of each unit kind: top plate, bottom plate.
proc plates {kind} {
    set bit [string range $kind 3 end]
    switch -glob $kind {
        sig*  { return [list top bot$bit] }
        ref   { return [list ref vss] }
        spare { return [list vss vss] }
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

snap internal
file delete -force cap_dac.mag
load cap_dac
select top cell

array set kind [assign]

# Nets of the bottom-plate channel below each row
set bottom_order [list vss]
for {set bit 0} {$bit < $bits} {incr bit} { lappend bottom_order bot$bit }
set top_order {vss ref}

# top has no metal3 track: it runs on metal5 straps over its own rows
set track_order $top_order
for {set row 0} {$row < $rows} {incr row} {
    set bottoms {}
    set tops {}
    for {set col 0} {$col < $columns} {incr col} {
        lassign [plates $kind($row,$col)] top_net bottom_net
        lappend tops $top_net
        lappend bottoms $bottom_net
    }
    set row_bottom($row) [lmap net $bottom_order {expr {$net in $bottoms ? $net : [continue]}}]
    set row_top($row) [lmap net $track_order {expr {$net in $tops ? $net : [continue]}}]
}

# Rows are spaced by what their channels hold
proc top_edge {row} {
    global row_top track_top0 track_top_step
    return [expr {$track_top0 + $track_top_step * ([llength $row_top($row)] - 1) + 0.25}]
}
set row_y(0) 0.0
for {set row 1} {$row < $rows} {incr row} {
    set below [expr {$row - 1}]
    set row_y($row) [expr {$row_y($below) + [top_edge $below] + 0.8 + \
                           $track_step * ([llength $row_bottom($row)] - 1) + $track_bot0}]
}

# ----------------------------------------------------------------------------
# Units and their stubs
# ----------------------------------------------------------------------------
# Top-plate nets leave to the right and bottom-plate nets to the left, except
# vss, which leaves on the near side: its spines are the innermost of both.

set x_right [expr {($columns - 1) * $pitch_x + 3.5}]
set spine_left  -4.5
set spine_right [expr {$x_right + 1.0}]

proc side {net col} {
    global columns
    if {$net ne "vss"} { return only }
    return [expr {$col < $columns / 2 ? "left" : "right"}]
}

proc reach {name key x} {
    upvar #0 $name reach
    if {![info exists reach($key)]} {
        set reach($key) [list $x $x]
    } else {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set y $row_y($row)
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$col * $pitch_x}]
        place u${row}_$col sky130_fd_pr__cap_mim_m3_1 $x $y w $unit_side l $unit_side
        lassign [plates $kind($row,$col)] top_net bottom_net

        # top plate up to its metal5 strap, or to its metal3 track. The via4
        # sits just clear of the plate contact.
        set xt [expr {$x + $top_stub_x}]
        if {$top_net eq "top"} {
            set yv [expr {$y + $strap_y}]
            rect m4 [expr {$xt - 0.59}] [expr {$y + $mim_half - 0.3}] [expr {$xt + 0.59}] [expr {$yv + 0.59}]
            box [um [expr {$xt - 0.59}]] [um [expr {$yv - 0.59}]] [um [expr {$xt + 0.59}]] [um [expr {$yv + 0.59}]]
            sky130::via4_draw
            reach reach_strap $row $xt
        } else {
            set yt [expr {$y + $track_top0 + $track_top_step * [lsearch $row_top($row) $top_net]}]
            vwire m4 $xt $y [expr {$yt + 0.2}] 0.6
            box [um [expr {$xt - 0.16}]] [um [expr {$yt - 0.16}]] [um [expr {$xt + 0.16}]] [um [expr {$yt + 0.16}]]
            sky130::via3_draw
            reach reach_top $row,$top_net,[side $top_net $col] $xt
        }

        # bottom plate down to its metal2 track
        set yb [expr {$y - $track_bot0 - $track_step * [lsearch $row_bottom($row) $bottom_net]}]
        vwire m3 $x [expr {$yb - 0.2}] [expr {$y - $plate_half + 0.1}] 0.4
        via2 $x $yb
        reach reach_bottom $row,$bottom_net,[side $bottom_net $col] $x
    }

    # tracks out to the spines
    foreach net $row_top($row) {
        set yt [expr {$y + $track_top0 + $track_top_step * [lsearch $row_top($row) $net]}]
        foreach part {only left right} {
            if {![info exists reach_top($row,$net,$part)]} { continue }
            lassign $reach_top($row,$net,$part) low high
            if {$part eq "left"} {
                hwire m3 [expr {$spine_left - 0.2}] [expr {$high + 0.3}] $yt 0.5
                lappend left_rungs(vss) $yt
                continue
            }
            set end [expr {$spine_right + [lsearch $top_order $net] * 1.5}]
            hwire m3 [expr {$low - 0.3}] [expr {$end + 0.3}] $yt 0.5
            box [um [expr {$end - 0.16}]] [um [expr {$yt - 0.16}]] [um [expr {$end + 0.16}]] [um [expr {$yt + 0.16}]]
            sky130::via3_draw
            lappend right_rungs($net) $yt
        }
    }
    foreach net $row_bottom($row) {
        set yb [expr {$y - $track_bot0 - $track_step * [lsearch $row_bottom($row) $net]}]
        foreach part {only left right} {
            if {![info exists reach_bottom($row,$net,$part)]} { continue }
            lassign $reach_bottom($row,$net,$part) low high
            if {$part eq "right"} {
                hwire m2 [expr {$low - 0.3}] [expr {$spine_right + 0.2}] $yb 0.36
                stack24 $spine_right $yb
                lappend right_rungs(vss) $yb
                continue
            }
            set end [expr {$spine_left - [lsearch $bottom_order $net] * $spine_step}]
            hwire m2 [expr {$end - 0.2}] [expr {$high + 0.3}] $yb 0.36
            via2 $end $yb
            lappend left_rungs($net) $yb
        }
    }
}

# ----------------------------------------------------------------------------
# Top straps
# ----------------------------------------------------------------------------
# Each signal row has a metal5 strap over its own units, where the bottom
# plates shield it from the substrate, and one metal5 spine joins the rows
# over the last inner column. A row whose signal units end short of that
# column runs its strap on over the reference units to the spine.

set strap_rows [lsort -integer [array names reach_strap]]
set x_top [expr {($columns - 2) * $pitch_x + $top_stub_x}]
foreach row $strap_rows {
    lassign $reach_strap($row) low high
    hwire m5 [expr {$low - 0.71}] [expr {max($high, $x_top) + 0.71}] [expr {$row_y($row) + $strap_y}] $strap_w
}
set y_top_low  [expr {$row_y([lindex $strap_rows 0]) + $strap_y}]
set y_top_high [expr {$row_y([lindex $strap_rows end]) + $strap_y}]
vwire m5 $x_top [expr {$y_top_low - $strap_w / 2}] [expr {$y_top_high + $strap_w / 2}] $strap_w

# ----------------------------------------------------------------------------
# Ground strap
# ----------------------------------------------------------------------------
# Both vss spines meet on a metal2 strap under the array.

set y_low  [expr {-$track_bot0 - $track_step * [llength $row_bottom(0)] - 2.0}]
lappend left_rungs(vss) $y_low
lappend right_rungs(vss) $y_low
set x_vss_top $spine_right
hwire m2 [expr {$spine_left - 0.2}] [expr {$x_vss_top + 0.2}] $y_low 0.6
via2 $spine_left $y_low
stack24 $x_vss_top $y_low

# ----------------------------------------------------------------------------
# Bit slices
# ----------------------------------------------------------------------------
# Each bit is one band left of the spines: its load dummy, its two
# inverters, then the switches xmsi, xmsg, xmdi and xmdg over four metal2
# tracks. The bottom-plate output crosses the spines on metal4 and the dummy
# output runs back on metal4 to the dummy beside the band.
#
# The load dummy is two MIM plates in series through dmid, each of the area
# of its bit's units, with its bleed. It sits at its own switch, so its
# wiring is a few um and meets no other bit's: in the array, the dummy
# tracks and spines of adjacent bits coupled by 7 to 22 fF, a load on the
# divider input that came and went with the bit pattern and left steps of a
# sixth of an LSB and less.

# The drain and source stripes of a 1.5 um finger end 0.75 um from its
# centre, so bit 0 packs its tracks 0.41 um apart at the minimum width.
proc tracks {w} {
    global track track_w
    set step [expr {$w < 2.5 ? 0.41 : 0.6}]
    set track_w [expr {$w < 2.5 ? 0.26 : 0.36}]
    array set track [list bot [expr {1.5 * $step}] in [expr {0.5 * $step}] \
                          vss [expr {-0.5 * $step}] dum [expr {-1.5 * $step}]]
}

# The kit's via procedures widen the metal2 pad across the track. On the
# narrow tracks of bit 0 the pads widen along it instead.
proc track_via {level x y} {
    global track_w
    if {$track_w > 0.3} {
        via$level $x $y
        return
    }
    set half [expr {$level == 1 ? 0.13 : 0.14}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    paint via$level
    box grow e 0.05um
    box grow w 0.05um
    if {$level == 1} {
        paint m1
        paint m2
    } else {
        paint m2
        box grow n 0.025um
        box grow s 0.025um
        paint m3
    }
}

# Gate contacts alternate top and bottom below 0.26 um, so both pad rows are
# strapped and joined by a jumper on the right.
proc pass_switch {name x y w nf source drain gate_y} {
    global gate_l track
    place $name sky130_fd_pr__nfet_01v8 $x $y w $w l $gate_l nf $nf guard 0
    set lo [expr {$w / 2.0 + 0.16}]
    set hi [expr {$w / 2.0 + 0.39}]
    set last [expr {$nf == 1 ? 0.22 : $nf * 0.24}]
    set jumper [expr {$last + 0.6}]
    set edge [expr {$nf == 1 ? 0.195 : $nf * 0.24 - 0.045}]
    rect m1 [expr {$x - $edge}] [expr {$y + $lo}] [expr {$x + $jumper}] [expr {$y + $hi}]
    rect m1 [expr {$x - $edge}] [expr {$y - $hi}] [expr {$x + $jumper}] [expr {$y - $lo}]
    rect m1 [expr {$x + $jumper - 0.25}] [expr {$y - $hi}] [expr {$x + $jumper}] [expr {$y + $hi}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$nf == 1 ? $x + ($i - 0.5) * 0.44 : $x + ($i - $nf / 2.0) * 0.48}]
        set net [expr {$i % 2 == 0 ? $source : $drain}]
        track_via 1 $xs [expr {$y + $track($net)}]
    }
    set xg [expr {$x + $jumper - 0.4}]
    vwire m1 $xg [expr {$y + $lo}] [expr {$gate_y + 0.18}] 0.3
    via1 $xg $gate_y
    return [expr {$x + $jumper}]
}

set x_stack  [expr {$spine_left - [llength $bottom_order] * $spine_step - 1.5}]
set x_sw_end [expr {$x_stack - 1.5}]
set widest [tcl::mathfunc::max {*}$switch_nf]
set left_all [expr {$x_sw_end - 2 * $widest * 0.24 - 1.6 - 3 * ($widest * 0.48 + 2.4)}]
set x_in  [expr {$left_all - 1.0}]
set x_gnd [expr {$left_all - 2.0}]
set x_b   [expr {$x_gnd - 3.0}]
set x_a   [expr {$x_b - 3.0}]
set x_vdd [expr {$x_a - 2.5}]

# Dummy plates right-aligned just left of the vdd spine, bleeds and their
# ground spine beyond the widest dummy
set x_dummy_right [expr {$x_vdd - 2.0}]
set widest_dummy [lindex $dummy_side end]
set x_bleed0 [expr {$x_dummy_right - 2 * ($widest_dummy + 1.86) - $dummy_gap - 2.0}]
set x_dummy_vss [expr {$x_bleed0 - $bits * $bleed_step}]

# One load dummy centred on y, its input plate on dum through the plate's
# metal4 strip. Returns the y of its bleed's ground end and of the top edge
# of its dmid wire; the ground spine runs from the lowest of the first to
# 0.5 um under the highest of the second.
proc dummy {bit y y_wire} {
    global dummy_side dummy_gap x_dummy_right x_bleed0 x_dummy_vss bleed_w bleed_l bleed_end bleed_step
    set w [lindex $dummy_side $bit]
    set xa [expr {$x_dummy_right - $w / 2.0 - 0.93}]
    set xb [expr {$xa - $w - 1.86 - $dummy_gap}]
    place xcd${bit}a sky130_fd_pr__cap_mim_m3_1 $xa $y w $w l $w
    place xcd${bit}b sky130_fd_pr__cap_mim_m3_1 $xb $y w $w l $w

    # dum: the input wire lands on the input plate's strip
    hwire m4 [expr {$xa + $w / 2.0 + 0.67}] $y_wire $y 0.4

    # dmid: top plates joined above the strips, out to the bleed
    set y_mid [expr {$y + $w / 2.0 + 0.9}]
    foreach x [list $xa $xb] {
        vwire m4 [expr {$x - 0.73}] [expr {$y + $w / 2.0 - 0.56}] [expr {$y_mid + 0.3}] 1.18
    }
    set x_bleed [expr {$x_bleed0 - $bit * $bleed_step}]
    hwire m4 [expr {$x_bleed - 0.35}] [expr {$xa - 0.73 + 0.59}] $y_mid 0.6
    place xrd$bit sky130_fd_pr__res_xhigh_po_0p35 $x_bleed [expr {$y_mid - $bleed_end}] w $bleed_w l $bleed_l guard 0
    via1 $x_bleed $y_mid
    stack24 $x_bleed $y_mid

    # vss: the bleed's far end and the second plate, to the ground spine
    set y_gnd [expr {$y_mid - 2 * $bleed_end}]
    via1 $x_bleed $y_gnd
    hwire m2 [expr {$x_dummy_vss - 0.2}] [expr {$x_bleed + 0.2}] $y_gnd 0.3
    via2 $x_dummy_vss $y_gnd
    set y_plate [expr {$y - max($w / 2.0 - 0.3, 1.2)}]
    hwire m3 [expr {$x_dummy_vss - 0.25}] [expr {$xb - $w / 2.0 - 0.93 + 0.3}] $y_plate 0.5
    return [list $y_gnd [expr {$y_mid + 0.3}]]
}
set dummy_low {}
set dummy_high {}

set y_slice  0.0
for {set bit 0} {$bit < $bits} {incr bit} {
    set w  [lindex $switch_w $bit]
    set nf [lindex $switch_nf $bit]
    set wn [lindex $driver_nw $bit]
    set wp [lindex $driver_pw $bit]
    tracks $w

    # vertical plan of the band
    set half [expr {$w / 2.0 + 0.39}]
    set y_tap [expr {-max($half, $wn / 2.0 + 0.155) - 0.6}]
    set y_n 0.0
    set y_p [expr {$y_n + $wn / 2.0 + $wp / 2.0 + 1.4}]
    set y_vdd [expr {$y_p + 0.18 + $wp / 2.0 + 1.1}]
    set bus_pb [expr {max($half + 0.6, $y_p + 0.88)}]
    set bus_nb [expr {$bus_pb + 0.6}]
    set y [expr {$y_slice - $y_tap + 0.5}]
    foreach name {y_tap y_n y_p y_vdd bus_pb bus_nb} { set $name [expr {[set $name] + $y}] }

    # switches, right to left
    set pitch [expr {$nf * 0.48 + 2.4}]
    set x [expr {$x_sw_end - $nf * 0.24 - 1.0}]
    set right $x_sw_end
    pass_switch xmdg$bit $x $y $w $nf vss dum $bus_pb
    set x [expr {$x - $pitch}]
    pass_switch xmdi$bit $x $y $w $nf in dum $bus_nb
    set x [expr {$x - $pitch}]
    pass_switch xmsg$bit $x $y $w $nf vss bot $bus_nb
    set x [expr {$x - $pitch}]
    pass_switch xmsi$bit $x $y $w $nf in bot $bus_pb
    set left [expr {$x - $nf * 0.24 - 0.6}]

    # inputs and ground of the switches
    hwire m2 [expr {$x_in - 0.2}] $right [expr {$y + $track(in)}] $track_w
    track_via 2 $x_in [expr {$y + $track(in)}]
    hwire m2 [expr {$x_gnd - 0.2}] $right [expr {$y + $track(vss)}] $track_w
    track_via 2 $x_gnd [expr {$y + $track(vss)}]
    lappend in_rungs [expr {$y + $track(in)}]
    lappend gnd_rungs [expr {$y + $track(vss)}]

    # bottom plates over the spines on metal4, the dummy back to its plates
    set yo [expr {$y + $track(bot)}]
    hwire m2 $left [expr {$x_stack + 0.2}] $yo $track_w
    stack24 $x_stack $yo
    set spine [expr {$spine_left - [lsearch $bottom_order bot$bit] * $spine_step}]
    lappend left_rungs(bot$bit) $yo
    hwire m4 [expr {$x_stack - 0.2}] [expr {$spine + 0.2}] $yo 0.4
    box [um [expr {$spine - 0.16}]] [um [expr {$yo - 0.16}]] [um [expr {$spine + 0.16}]] [um [expr {$yo + 0.16}]]
    sky130::via3_draw

    set yo [expr {$y + $track(dum)}]
    set xo [expr {$x_stack + 1.0}]
    hwire m2 $left [expr {$xo + 0.2}] $yo $track_w
    stack24 $xo $yo
    lassign [dummy $bit $yo [expr {$xo + 0.2}]] low high
    lappend dummy_low $low
    lappend dummy_high $high

    # inverters: b -> nb (a), nb -> pb (b)
    foreach {tag x} [list a $x_a b $x_b] {
        place xmbn$bit$tag sky130_fd_pr__nfet_01v8 $x $y_n w $wn l $gate_l nf 1 guard 0 topc 1 botc 0
        place xmbp$bit$tag sky130_fd_pr__pfet_01v8 $x $y_p w $wp l $gate_l nf 1 guard 1 topc 0 botc 1
        vwire m1 $x [expr {$y_n - 0.155 + $wn / 2.0 + 0.16}] [expr {$y_p + 0.18 - $wp / 2.0 - 0.205}] 0.29
        vwire m1 [expr {$x - 0.22}] $y_tap [expr {$y_n - 0.155 - $wn / 2.0}] 0.23
        vwire m1 [expr {$x - 0.22}] [expr {$y_p + 0.18 + $wp / 2.0}] $y_vdd 0.23
        set y_ring [expr {$y_p + 0.18 + $wp / 2.0 + 0.39}]
        box [um [expr {$x - 0.3}]] [um $y_ring] [um [expr {$x + 0.3}]] [um [expr {$y_ring + 0.17}]]
        sky130::mcon_draw
    }
    rect nwell [expr {$x_a - 1.055}] [expr {$y_p - $wp / 2.0 - 0.92}] [expr {$x_b + 1.055}] [expr {$y_p + $wp / 2.0 + 0.92}]
    set y_tie [expr {($y_n - 0.155 + $wn / 2.0 + 0.39 + $y_p + 0.18 - $wp / 2.0 - 0.435) / 2.0}]

    # nb: first drains to the second gates and the nb bus
    set xd [expr {$x_a + 0.22}]
    via1 $xd [expr {$y_n - 0.155}]
    via1 $xd [expr {$y_p + 0.18}]
    vwire m2 $xd [expr {$y_n - 0.155 - 0.18}] [expr {$bus_nb + 0.18}] 0.36
    hwire m2 $xd [expr {$x_b + 0.13}] $y_tie 0.36
    via1 $x_b $y_tie
    hwire m2 [expr {$xd - 0.18}] [expr {$x_sw_end}] $bus_nb 0.36

    # pb: second drains on metal3 to the pb bus
    set xd [expr {$x_b + 0.22}]
    foreach yd [list [expr {$y_n - 0.155}] [expr {$y_p + 0.18}]] {
        via1 $xd $yd
        via2 $xd $yd
    }
    vwire m3 $xd [expr {$y_n - 0.155 - 0.25}] [expr {$bus_pb + 0.25}] 0.5
    via2 $xd $bus_pb
    hwire m2 [expr {$xd - 0.19}] $x_sw_end $bus_pb 0.36

    # ground tap and supply rail out to the left spines
    tap_strip $y_tap [expr {$x_vdd - 0.2}] $x_sw_end
    hwire m1 [expr {$x_vdd - 0.2}] [expr {$x_b + 0.5}] $y_vdd 0.5
    via1 $x_vdd $y_vdd
    via2 $x_vdd $y_vdd
    via1 [expr {$x_gnd}] $y_tap
    via2 [expr {$x_gnd}] $y_tap
    lappend vdd_rungs $y_vdd
    lappend gnd_rungs $y_tap
    lappend b_pins [list b$bit $x_a $y_tie]

    set y_slice [expr {max($y_vdd, $bus_nb) + 0.6}]
}

# ----------------------------------------------------------------------------
# Spines of the slices
# ----------------------------------------------------------------------------

proc spine {x ys} {
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.5
}
spine $x_in $in_rungs
spine $x_vdd $vdd_rungs
spine $x_gnd [concat $gnd_rungs $y_low]
hwire m2 [expr {$x_dummy_vss - 0.2}] [expr {$spine_left + 0.2}] $y_low 0.6
via2 $x_gnd $y_low
via2 $x_dummy_vss $y_low
set ys [concat $dummy_low $y_low]
vwire m3 $x_dummy_vss [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$dummy_high] - 0.5}] 0.5

# ----------------------------------------------------------------------------
# Array spines
# ----------------------------------------------------------------------------
# Each spine spans only its own rungs, which keeps the wiring on the
# switched bottom plates, and so on the divider input, short.

foreach net $bottom_order {
    set x [expr {$spine_left - [lsearch $bottom_order $net] * $spine_step}]
    set ys [lsort -real $left_rungs($net)]
    vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.4
}
foreach net $top_order {
    set x [expr {$spine_right + [lsearch $top_order $net] * 1.5}]
    set ys [lsort -real $right_rungs($net)]
    vwire m4 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.8
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set n 1
set pins [list [list in m3 $x_in [lindex $in_rungs 0]] \
               [list top m5 $x_top $y_top_low] \
               [list ref m4 [expr {$spine_right + [lsearch $top_order ref] * 1.5}] [lindex $right_rungs(ref) 0]]]
foreach pin $b_pins { lappend pins [concat [lindex $pin 0] m1 [lrange $pin 1 2]] }
lappend pins [list vdd m3 $x_vdd [lindex $vdd_rungs 0]] [list vss m3 $x_gnd [lindex $gnd_rungs 0]]
foreach item $pins {
    lassign $item name layer x y
    pin $name $layer $x $y $n
    incr n
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write cap_dac.gds
quit -noprompt
