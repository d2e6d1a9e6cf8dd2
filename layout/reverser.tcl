# ----------------------------------------------------------------------------
# reverser.tcl    Magic layout of the divider polarity reverser
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set switch_w    12.5      ;# finger width of xmsa, xmsb, xmca, xmcb
set switch_nf   10
set gate_l      0.15
set driver_nw   4         ;# xmn1, xmn2
set driver_pw   8         ;# xmp1, xmp2
set bleed_w     0.35      ;# xrba, xrbb
set bleed_l     54

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The switches sit in a 2 x 2 block that maps onto itself under a half turn,
# with top fixed and outa swapped for outb, so the straight and crossed
# states see the same wiring. Straight switches are the upper row.

set x_switch    4.5
set y_switch    8.0
set y_nmos      20.0
set y_pmos      27.5
set y_vdd       33.05
set x_driver    4.0
set x_bleed     11.0
set x_rail      8.5
set x_pneg      9.5
set y_pneg      18.0
set tap_ys      {-16.25 0 16.5}

# Tracks of the upper row; the lower row takes their negatives
set out_tracks  {4.5 1.5}
set in_tracks   {-1.5 -4.5}
set bus         7.35
set col_out     {3.0 6.0}
set col_top     1.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# Gate contacts alternate top and bottom at this length, so both rows of
# pads are strapped in metal1 and joined by a jumper on the right.

proc pass_switch {name x y side} {
    global switch_w switch_nf gate_l bus
    place $name sky130_fd_pr__nfet_01v8 $x $y w $switch_w l $gate_l nf $switch_nf guard 0
    set half [expr {$switch_w / 2.0}]
    set lo [expr {$half + 0.16}]
    set hi [expr {$half + 0.39}]
    set edge [expr {$switch_nf * 0.24 - 0.095 + 0.05}]
    set jumper 3.0
    rect m1 [expr {$x - $edge}] [expr {$y + $lo}] [expr {$x + $jumper}] [expr {$y + $hi}]
    rect m1 [expr {$x - $edge}] [expr {$y - $hi}] [expr {$x + $jumper}] [expr {$y - $lo}]
    rect m1 [expr {$x + $jumper - 0.25}] [expr {$y - $hi}] [expr {$x + $jumper}] [expr {$y + $hi}]

    # Sources to the input tracks, drains to the output tracks
    global in_tracks out_tracks
    for {set i 0} {$i <= $switch_nf} {incr i} {
        set xs [expr {$x + ($i - $switch_nf / 2.0) * 0.48}]
        set tracks [expr {$i % 2 == 0 ? $in_tracks : $out_tracks}]
        foreach offset $tracks {
            via1 $xs [expr {$y + $side * $offset}]
        }
    }

    # Gate to the bus on the outer side of the row
    set xg [expr {$x + $side * 0.3}]
    set yg [expr {$y + $side * $bus}]
    vwire m1 $xg [expr {$y + $side * $lo}] [expr {$yg + $side * 0.18}] 0.3
    via1 $xg $yg
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

snap internal
file delete -force reverser.mag
load reverser
select top cell


# Upper row straight (nneg), lower row crossed (pneg)
pass_switch xmsa [expr {-$x_switch}] $y_switch 1
pass_switch xmsb $x_switch $y_switch 1
pass_switch xmcb [expr {-$x_switch}] [expr {-$y_switch}] -1
pass_switch xmca $x_switch [expr {-$y_switch}] -1

# Tracks: upper left top/outa, upper right ref/outb, lower left ref/outa,
# lower right top/outb
foreach side {1 -1} {
    foreach offset $in_tracks {
        set y [expr {$side * ($y_switch + $offset)}]
        set split [expr {$side > 0 ? {-0.7 -0.35} : {0.35 0.7}}]
        hwire m2 [expr {-$x_switch - 2.8}] [lindex $split 0] $y 0.5
        hwire m2 [lindex $split 1] [expr {$x_switch + 2.8}] $y 0.5
    }
    foreach offset $out_tracks {
        set y [expr {$side * ($y_switch + $offset)}]
        hwire m2 [expr {-$x_switch - 2.8}] [expr {-$x_switch + 2.8}] $y 0.5
        hwire m2 [expr {$x_switch - 2.8}] [expr {$x_switch + 2.8}] $y 0.5
    }
    hwire m2 [expr {-$x_switch - 3.0}] [expr {$x_switch + 3.3}] [expr {$side * ($y_switch + $bus)}] 0.36
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

set upper_in  {}
set upper_out {}
foreach offset $in_tracks  { lappend upper_in  [expr {$y_switch + $offset}] }
foreach offset $out_tracks { lappend upper_out [expr {$y_switch + $offset}] }
set lower_in  [lmap y $upper_in  { expr {-$y} }]
set lower_out [lmap y $upper_out { expr {-$y} }]

# Outputs: outa joins the left switches, outb the right ones
foreach x $col_out {
    column [expr {-$x}] [concat $upper_out $lower_out] 0.5
    column $x [concat $upper_out $lower_out] 0.5
}

# ref runs straight down the middle from upper right to lower left
column 0 [concat $upper_in $lower_in] 0.5

# top steps across ref on metal4 at the centre
column [expr {-$col_top}] $upper_in 0.5
vwire m3 [expr {-$col_top}] 0 [lindex $upper_in 0] 0.5
via3 [expr {-$col_top}] 0
column $col_top $lower_in 0.5
vwire m3 $col_top [lindex $lower_in 0] 0 0.5
via3 $col_top 0
hwire m4 [expr {-$col_top - 0.35}] [expr {$col_top + 0.35}] 0 0.7

# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# neg -> nneg (xmn1, xmp1) -> pneg (xmn2, xmp2). The NMOS have their gate
# contact on top and the PMOS at the bottom, so the sources run straight to
# the tap and the rail.

place xmn1 sky130_fd_pr__nfet_01v8 -$x_driver $y_nmos w $driver_nw l $gate_l nf 1 guard 0 topc 1 botc 0
place xmn2 sky130_fd_pr__nfet_01v8 $x_driver $y_nmos w $driver_nw l $gate_l nf 1 guard 0 topc 1 botc 0
place xmp1 sky130_fd_pr__pfet_01v8 -$x_driver $y_pmos w $driver_pw l $gate_l nf 1 guard 1 topc 0 botc 1
place xmp2 sky130_fd_pr__pfet_01v8 $x_driver $y_pmos w $driver_pw l $gate_l nf 1 guard 1 topc 0 botc 1

foreach x [list -$x_driver $x_driver] {
    # gates
    vwire m1 $x [expr {$y_nmos + 2.005}] [expr {$y_pmos - 4.025}] 0.29
    # sources to the tap and to the rail
    set xs [expr {$x - 0.22}]
    vwire m1 $xs [lindex $tap_ys 2] [expr {$y_nmos - 2.0}] 0.23
    vwire m1 $xs [expr {$y_pmos + 4.0}] $y_vdd 0.23
    # well tie
    box [um [expr {$x - 0.3}]] [um [expr {$y_pmos + 4.57}]] [um [expr {$x + 0.3}]] [um [expr {$y_pmos + 4.74}]]
    sky130::mcon_draw
}
hwire m1 [expr {-$x_driver - 2.0}] [expr {$x_driver + 2.0}] $y_vdd 0.5

# nneg: first drains, the upper gate bus and the second gates
set xd [expr {-$x_driver + 0.22}]
via1 $xd $y_nmos
via1 $xd $y_pmos
vwire m2 $xd [expr {$y_switch + $bus}] [expr {$y_pmos + 0.2}] 0.36
set y_gate2 [expr {($y_nmos + 2.005 + $y_pmos - 4.025) / 2.0}]
hwire m2 $xd [expr {$x_driver + 0.13}] $y_gate2 0.36
via1 $x_driver $y_gate2

# pneg: second drains over the block edge to the lower gate bus
set xd [expr {$x_driver + 0.22}]
foreach y [list $y_nmos $y_pmos] {
    via1 $xd $y
    via2 $xd $y
}
vwire m3 $xd [expr {$y_pneg - 0.25}] [expr {$y_pmos + 0.25}] 0.5
hwire m3 $xd [expr {$x_pneg + 0.25}] $y_pneg 0.5
vwire m3 $x_pneg [expr {-$y_switch - $bus - 0.25}] [expr {$y_pneg + 0.25}] 0.5
hwire m2 [expr {$x_switch + 3.0}] [expr {$x_pneg + 0.25}] [expr {-$y_switch - $bus}] 0.36
via2 $x_pneg [expr {-$y_switch - $bus}]

# ----------------------------------------------------------------------------
# Bleed resistors
# ----------------------------------------------------------------------------
# Placed about the same half turn: xrba hangs from the upper outa track,
# xrbb rises from the lower outb track.

set reach [expr {$bleed_l / 2.0 + 1.0}]
set y_end [expr {$y_switch + [lindex $out_tracks 0]}]
place xrba sky130_fd_pr__res_high_po_0p35 -$x_bleed [expr {$y_end - $reach}] w $bleed_w l $bleed_l guard 0
place xrbb sky130_fd_pr__res_high_po_0p35 $x_bleed [expr {-$y_end + $reach}] w $bleed_w l $bleed_l guard 0

foreach side {1 -1} {
    set x [expr {-$side * $x_bleed}]
    hwire m2 $x [expr {-$side * ($x_switch - 2.8)}] [expr {$side * $y_end}] 0.5
    via1 $x [expr {$side * $y_end}]
    set far [expr {$side * ($y_end - 2 * $reach)}]
    via1 $x $far
    vwire m2 $x [expr {min($far, 0) - 0.18}] [expr {max($far, 0) + 0.18}] 0.36
    hwire m2 $x [expr {-$side * $x_rail}] 0 0.36
}

# ----------------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------------

foreach y $tap_ys {
    tap_strip $y -10.0 10.0
}
foreach x [list -$x_rail $x_rail] {
    vwire m3 $x [expr {[lindex $tap_ys 0] - 0.25}] [expr {[lindex $tap_ys 2] + 0.25}] 0.5
    foreach y $tap_ys {
        via1 $x $y
        via2 $x $y
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set n 1
foreach {name layer x y} [list \
        top   m4 0                           0 \
        ref   m3 0                           [expr {[lindex $upper_in 1] + 1.5}] \
        outa  m3 [expr {-[lindex $col_out 0]}] 0 \
        outb  m3 [lindex $col_out 0]         0 \
        neg   m1 -$x_driver                  $y_gate2 \
        vdd   m1 0                           $y_vdd \
        vss   m1 -9.5                        0] {
    pin $name $layer $x $y $n
    incr n
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write reverser.gds
quit -noprompt
