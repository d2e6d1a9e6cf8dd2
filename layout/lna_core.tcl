# ----------------------------------------------------------------------------
# lna_core.tcl    Magic layout of the differential cascode LNA core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set pair_w      5         ;# finger width of the input and mirror units
set pair_nf     4
set casc_w      4         ;# finger width of the cascode units
set casc_nf     2
set gate_l      0.15
set units       25        ;# units per half
set cgs_side    14.7      ;# xc1, xc2
set vcas_side   21.8      ;# xc3
set bias_w      1         ;# xr1
set bias_l      61

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set pair_pitch  2.9
set casc_pitch  2.0
set y_cap       0
set y_pair2     13.5
set y_pair1     23.0
set y_casc1     32.6
set y_casc2     39.1
set y_vcas      55.5
set y_res      -12.0
set x_cap       12.0
set x_rail      41.5
set x_tap       42.0

# Row tracks, relative to the row centre
array set pair_track {ap 2.0 an 1.2 mid 0.4 vss -0.4 sp -1.2 sn -2.0}
array set pair_bus   {gp 3.5 gn 4.2 ibias 4.9}
array set casc_track {dp 1.6 dn 0.96 ibias 0.32 mid -0.32 ap -0.96 an -1.6}
set casc_bus   2.9
set pair_tap  -3.6
set casc_tap  -3.1

# Metal3 columns; the n side mirrors the p side
set col_ap     {-4.5 -19.5}
set col_sp     {-10.0 -13.0}
set col_dp     {-7.0 -16.0}
set col_mid    1.5
set col_gp    -17.0
set col_vcas   2.7
set col_ibias  31.5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Move a placed instance so that its bounding box is centred on x, y
proc centre_on {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200.0 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200.0 - ($y1 + $y2) / 2.0)}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# A unit is one generated device. Its gate contacts alternate top and bottom
# at this length, so both rows of pads are strapped in metal1 and joined by a
# jumper on the right; the strap also brings each pad over the met1 area rule.

# Unit kinds: finger width, fingers, gate pad span above the centre, jumper edge
set kind(pair) [list $pair_w $pair_nf 2.66 2.89 1.55]
set kind(casc) [list $casc_w $casc_nf 2.16 2.39 1.1]

proc stripes {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {($i - $nf / 2.0) * 0.48}]
    }
    return $list
}

proc unit {name kindname x y} {
    global kind gate_l
    lassign $kind($kindname) w nf pad_lo pad_hi jumper
    place $name sky130_fd_pr__nfet_01v8 $x $y w $w l $gate_l nf $nf guard 0
    set edge [expr {$nf * 0.24 - 0.095}]
    rect m1 [expr {$x - $edge - 0.05}] [expr {$y + $pad_lo}] [expr {$x + $jumper}] [expr {$y + $pad_hi}]
    rect m1 [expr {$x - $edge - 0.05}] [expr {$y - $pad_hi}] [expr {$x + $jumper}] [expr {$y - $pad_lo}]
    rect m1 [expr {$x + $jumper - 0.25}] [expr {$y - $pad_hi}] [expr {$x + $jumper}] [expr {$y + $pad_hi}]
}

# Drain, source and gate of a unit onto its tracks and bus
proc wire_unit {x y nf drain_y source_y gate_y pad_lo} {
    set index 0
    foreach offset [stripes $nf] {
        if {$index % 2 == 0} {
            via1 [expr {$x + $offset}] $source_y
        } else {
            via1 [expr {$x + $offset}] $drain_y
        }
        incr index
    }
    vwire m1 [expr {$x + 0.3}] [expr {$y + $pad_lo}] [expr {$gate_y + 0.18}] 0.3
    via1 [expr {$x + 0.3}] $gate_y
}

# Dummy: every terminal shorted in metal1 and taken down to the tap strip
proc dummy {name kindname x y tap_y} {
    global kind
    unit $name $kindname $x $y
    lassign $kind($kindname) w nf pad_lo pad_hi jumper
    set edge [expr {$nf * 0.24 + 0.02}]
    rect m1 [expr {$x - $edge}] $tap_y [expr {$x + $jumper}] [expr {$y + $pad_hi}]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The pair rows hold A (xm1, p side), B (xm2, n side) and the mirror diode C
# (xm6); the cascode rows hold xm3, xm4 and xm5 in the same order. Row 1 is
# A B ... A B C A B ... A B and row 2 is B A ... B A, so the array mirrors
# p onto n and the A and B centroids meet within 0.02 pitch.

proc pattern {row} {
    global units
    set pairs [expr {($units - 1) / 4}]
    set list {}
    if {$row == 1} {
        for {set i 0} {$i < $pairs} {incr i} { lappend list A B }
        lappend list C
        for {set i 0} {$i < $pairs} {incr i} { lappend list A B }
    } else {
        for {set i 0} {$i < $units - 2 * $pairs} {incr i} { lappend list B A }
    }
    return [concat D $list D]
}

proc pair_row {row y} {
    global pair_pitch pair_track pair_bus pair_tap pair_nf kind
    set list [pattern $row]
    set count [llength $list]
    set x0 [expr {-($count - 1) / 2.0 * $pair_pitch}]
    set pad_lo [lindex $kind(pair) 2]
    set tap_y [expr {$y + $pair_tap}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pair_pitch}]
        set name "p${row}_$i"
        switch [lindex $list $i] {
            A { unit $name pair $x $y
                wire_unit $x $y $pair_nf [expr {$y + $pair_track(ap)}] \
                    [expr {$y + $pair_track(sp)}] [expr {$y + $pair_bus(gp)}] $pad_lo }
            B { unit $name pair $x $y
                wire_unit $x $y $pair_nf [expr {$y + $pair_track(an)}] \
                    [expr {$y + $pair_track(sn)}] [expr {$y + $pair_bus(gn)}] $pad_lo }
            C { unit $name pair $x $y
                wire_unit $x $y $pair_nf [expr {$y + $pair_track(mid)}] \
                    [expr {$y + $pair_track(vss)}] [expr {$y + $pair_bus(ibias)}] $pad_lo }
            D { dummy $name pair $x $y $tap_y
                via1 $x [expr {$y + $pair_track(vss)}] }
        }
    }
    set left [expr {$x0 - 1.2}]
    set right [expr {-$x0 + 1.6}]
    foreach net {ap an vss sp sn} {
        hwire m2 $left $right [expr {$y + $pair_track($net)}] 0.36
    }
    foreach net {gp gn} {
        hwire m2 $left $right [expr {$y + $pair_bus($net)}] 0.36
    }
    if {$row == 1} {
        hwire m2 -1.6 1.6 [expr {$y + $pair_track(mid)}] 0.36
    }
}

proc casc_row {row y} {
    global casc_pitch casc_track casc_bus casc_tap casc_nf kind
    set list [pattern $row]
    set count [llength $list]
    set x0 [expr {-($count - 1) / 2.0 * $casc_pitch}]
    set pad_lo [lindex $kind(casc) 2]
    set tap_y [expr {$y + $casc_tap}]
    set gate_y [expr {$y + $casc_bus}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $casc_pitch}]
        set name "k${row}_$i"
        switch [lindex $list $i] {
            A { unit $name casc $x $y
                wire_unit $x $y $casc_nf [expr {$y + $casc_track(dp)}] \
                    [expr {$y + $casc_track(ap)}] $gate_y $pad_lo }
            B { unit $name casc $x $y
                wire_unit $x $y $casc_nf [expr {$y + $casc_track(dn)}] \
                    [expr {$y + $casc_track(an)}] $gate_y $pad_lo }
            C { unit $name casc $x $y
                wire_unit $x $y $casc_nf [expr {$y + $casc_track(ibias)}] \
                    [expr {$y + $casc_track(mid)}] $gate_y $pad_lo }
            D { dummy $name casc $x $y $tap_y }
        }
    }
    set left [expr {$x0 - 0.8}]
    set right [expr {-$x0 + 1.1}]
    foreach net {dp dn ap an} {
        hwire m2 $left $right [expr {$y + $casc_track($net)}] 0.36
    }
    hwire m2 $left $right $gate_y 0.36
    if {$row == 1} {
        hwire m2 -1.9 1.9 [expr {$y + $casc_track(ibias)}] 0.36
        hwire m2 -1.9 1.9 [expr {$y + $casc_track(mid)}] 0.36
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

snap internal
file delete -force lna_core.mag
load lna_core
select top cell

pair_row 2 $y_pair2
pair_row 1 $y_pair1
casc_row 1 $y_casc1
casc_row 2 $y_casc2

foreach y [list [expr {$y_pair2 + $pair_tap}] [expr {$y_pair1 + $pair_tap}] \
               [expr {$y_casc1 + $casc_tap}] [expr {$y_casc2 + $casc_tap}]] {
    tap_strip $y -$x_tap $x_tap
}

# ----------------------------------------------------------------------------
# Capacitors and bias resistor
# ----------------------------------------------------------------------------

place xc1 sky130_fd_pr__cap_mim_m3_1 -$x_cap $y_cap w $cgs_side l $cgs_side
place xc2 sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap w $cgs_side l $cgs_side
select cell xc2
sideways
select clear
place xc3 sky130_fd_pr__cap_mim_m3_1 0 $y_vcas w $vcas_side l $vcas_side

place xr1 sky130_fd_pr__res_high_po_0p35 0 $y_res w $bias_w l $bias_l wmax $bias_w guard 0
select cell xr1
clockwise 90
centre_on xr1 0 $y_res

# ----------------------------------------------------------------------------
# Columns between rows
# ----------------------------------------------------------------------------

foreach x $col_ap {
    column $x [list [expr {$y_pair2 + $pair_track(ap)}] [expr {$y_pair1 + $pair_track(ap)}] \
                    [expr {$y_casc1 + $casc_track(ap)}] [expr {$y_casc2 + $casc_track(ap)}]] 0.5
    column [expr {-$x}] [list [expr {$y_pair2 + $pair_track(an)}] [expr {$y_pair1 + $pair_track(an)}] \
                    [expr {$y_casc1 + $casc_track(an)}] [expr {$y_casc2 + $casc_track(an)}]] 0.5
}
foreach x $col_dp {
    column $x [list [expr {$y_casc1 + $casc_track(dp)}] [expr {$y_casc2 + $casc_track(dp)}]] 0.5
    column [expr {-$x}] [list [expr {$y_casc1 + $casc_track(dn)}] [expr {$y_casc2 + $casc_track(dn)}]] 0.5
}
foreach x [list $col_mid [expr {-$col_mid}]] {
    column $x [list [expr {$y_pair1 + $pair_track(mid)}] [expr {$y_casc1 + $casc_track(mid)}]] 0.4
}
column 0 [list [expr {$y_pair1 + $pair_bus(ibias)}] [expr {$y_casc1 + $casc_track(ibias)}]] 0.4

# Source columns start on the bottom plates of xc1 and xc2
foreach x $col_sp {
    vwire m3 $x $y_cap [expr {$y_pair1 + $pair_track(sp) + 0.25}] 0.6
    via2 $x [expr {$y_pair2 + $pair_track(sp)}]
    via2 $x [expr {$y_pair1 + $pair_track(sp)}]
    vwire m3 [expr {-$x}] $y_cap [expr {$y_pair1 + $pair_track(sn) + 0.25}] 0.6
    via2 [expr {-$x}] [expr {$y_pair2 + $pair_track(sn)}]
    via2 [expr {-$x}] [expr {$y_pair1 + $pair_track(sn)}]
}

# ----------------------------------------------------------------------------
# Gates of the pair from the top plates of xc1 and xc2
# ----------------------------------------------------------------------------

foreach {x net} [list $col_gp gp [expr {-$col_gp}] gn] {
    vwire m4 $x $y_cap [expr {$y_pair1 + $pair_bus($net) + 0.3}] 0.6
    stack24 $x [expr {$y_pair2 + $pair_bus($net)}]
    stack24 $x [expr {$y_pair1 + $pair_bus($net)}]
}

# ----------------------------------------------------------------------------
# Cascode gates from the top plate of xc3
# ----------------------------------------------------------------------------

foreach x [list $col_vcas [expr {-$col_vcas}]] {
    vwire m4 $x [expr {$y_casc1 + $casc_bus - 0.3}] $y_vcas 0.6
    stack24 $x [expr {$y_casc1 + $casc_bus}]
    stack24 $x [expr {$y_casc2 + $casc_bus}]
}

# ----------------------------------------------------------------------------
# Bias: mirror gate to the top end of xr1
# ----------------------------------------------------------------------------

set y_ibias [expr {$y_pair1 + $pair_bus(ibias)}]
hwire m2 -1.6 [expr {$col_ibias + 0.3}] $y_ibias 0.36
stack24 $col_ibias $y_ibias
vwire m4 $col_ibias [expr {$y_res - 0.3}] [expr {$y_ibias + 0.3}] 0.6
via1 $col_ibias $y_res
stack24 $col_ibias $y_res

# ----------------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------------

set tap_ys [list [expr {$y_pair2 + $pair_tap}] [expr {$y_pair1 + $pair_tap}] \
                 [expr {$y_casc1 + $casc_tap}] [expr {$y_casc2 + $casc_tap}]]
foreach x [list $x_rail -$x_rail] {
    vwire m3 $x [expr {[lindex $tap_ys 0] - 0.25}] [expr {$y_vcas + 0.5}] 0.6
    foreach y $tap_ys {
        via1 $x $y
        via2 $x $y
    }
}
hwire m3 [expr {-$x_rail - 0.3}] [expr {$x_rail + 0.3}] $y_vcas 1.0

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set n 1
foreach {name layer x y} [list \
        gp    m4 $col_gp                 [expr {$y_cap + 10}] \
        gn    m4 [expr {-$col_gp}]       [expr {$y_cap + 10}] \
        sp    m3 [lindex $col_sp 0]      [expr {$y_cap + 10}] \
        sn    m3 [expr {-[lindex $col_sp 0]}] [expr {$y_cap + 10}] \
        dp    m3 [lindex $col_dp 0]      [expr {$y_casc2 - 2}] \
        dn    m3 [expr {-[lindex $col_dp 0]}] [expr {$y_casc2 - 2}] \
        vg    m1 [expr {-$col_ibias}]    $y_res \
        vcas  m4 $col_vcas               [expr {$y_vcas - 8}] \
        ibias m2 [expr {$col_ibias - 10}] $y_ibias \
        vdd   m3 -35                     [expr {$y_vcas + 7}] \
        vss   m3 -$x_rail                [expr {$y_pair1 + 2}]] {
    if {$name eq "vdd"} {
        rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    pin $name $layer $x $y $n
    incr n
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write lna_core.gds
quit -noprompt
