source [file dirname [file normalize [info script]]]/common.tcl
load km_quad

# Cell's own procs

proc via2_across {x1 x2 span} {
    cut via2 [expr {$x1 + 0.1}] [expr {[lindex $span 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $span 1] - 0.1}]
}

proc well_tap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint nsc
    box [expr {$x1 - 0.07}]um [expr {$y1 - 0.07}]um [expr {$x2 + 0.07}]um [expr {$y2 + 0.07}]um
    paint nsd
    rect metal1 $x1 $y1 $x2 $y2
}

# Cell outline
set left -14.5
set right 14.5
set bottom -20.5

# Switching quad
#
# Each switch is two segments of three 10 um fingers. The rows read
# M3 M4 M5 M6 over M6 M5 M4 M3, so all four devices share one centroid, and
# the image about x = 0 swaps M3 with M6 and M4 with M5 (ifp with ifn, cp
# with cn). The right half takes drain and source columns in the other
# order, so that every device also has one segment of each orientation.

set row_y 6.9
set seg_x {-3.87 -1.29 1.29 3.87}
set dummy_x 6.17
set finger_pitch 0.56

set quad_top {m3 m4 m5 m6}
set quad_bottom {m6 m5 m4 m3}
array set drain {m3 ifp m4 ifn m5 ifp m6 ifn}
array set source {m3 cp m4 cp m5 cn m6 cn}

# bus tracks over a row, from its outer edge inwards
set track_offsets {{2.75 4.75} {0.25 2.25} {-2.25 -0.25} {-4.75 -2.75}}
set top_tracks {ifp ifn cp cn}
set bottom_tracks {ifn ifp cn cp}

proc track {row net} {
    global row_y track_offsets top_tracks bottom_tracks
    if {$row > 0} {
        set offsets [lindex $track_offsets [lsearch $top_tracks $net]]
        return [list [expr {$row_y + [lindex $offsets 0]}] [expr {$row_y + [lindex $offsets 1]}]]
    }
    set offsets [lindex $track_offsets [lsearch $bottom_tracks $net]]
    return [list [expr {-$row_y - [lindex $offsets 1]}] [expr {-$row_y - [lindex $offsets 0]}]]
}

foreach row {1 -1} devices [list $quad_top $quad_bottom] suffix {a b} {
    set y [expr {$row * $row_y}]

    # switch segments
    foreach x $seg_x device $devices position {0 1 2 3} {
        place sg13_lv_nmos x${device}_$suffix [expr {$x - 0.99}] [expr {$y - 5.37}] 1.98 10.74 \
            w 10 l 0.18 nf 3 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        nplus_area [expr {$x - 0.99}] [expr {$y - 5.0}] [expr {$x + 0.99}] [expr {$y + 5.0}]
        for {set column 0} {$column < 4} {incr column} {
            set column_x [expr {$x + ($column - 1.5) * $finger_pitch}]
            if {($column + ($position > 1)) % 2 == 0} {
                set bus [track $row $drain($device)]
            } else {
                set bus [track $row $source($device)]
            }
            cut via1 [expr {$column_x - 0.13}] [expr {[lindex $bus 0] + 0.1}] \
                [expr {$column_x + 0.13}] [expr {[lindex $bus 1] - 0.1}]
        }
    }

    # dummies, every terminal on a Metal1 plate out to the tie ring
    foreach side {-1 1} name {l r} {
        set x [expr {$side * $dummy_x}]
        place sg13_lv_nmos xdq${name}_$suffix [expr {$x - 0.71}] [expr {$y - 5.37}] 1.42 10.74 \
            w 10 l 0.18 nf 2 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        nplus_area [expr {$x - 0.71}] [expr {$y - 5.0}] [expr {$x + 0.71}] [expr {$y + 5.0}]
        if {$side < 0} {
            rect metal1 -7.76 [expr {$y - 5.3}] [expr {$x + 0.71}] [expr {$y + 5.3}]
        } else {
            rect metal1 [expr {$x - 0.71}] [expr {$y - 5.3}] 7.76 [expr {$y + 5.3}]
        }
    }

    # drain and source buses
    foreach net {ifp ifn cp cn} {
        set bus [track $row $net]
        rect metal2 -12.2 [lindex $bus 0] 12.2 [lindex $bus 1]
    }
}

# Quad gates
#
# The two segments in one column always share a gate net, so one Metal1
# strap between the rows takes both inner gate contacts to the bus. gp has
# the outer columns and gn the inner ones, and both buses cross the whole
# cell, so they see the same length and the same crossings.

rect metal2 $left 0.25 $right 1.05
rect metal2 $left -1.05 $right -0.25
foreach x $seg_x net {gp gn gn gp} {
    rect metal1 [expr {$x - 0.3}] -1.76 [expr {$x + 0.3}] 1.76
    if {$net eq "gp"} {
        cut via1 [expr {$x - 0.2}] 0.35 [expr {$x + 0.2}] 0.95
    } else {
        cut via1 [expr {$x - 0.2}] -0.95 [expr {$x + 0.2}] -0.35
    }
}

# Tie ring
tie -7.76 12.6 7.76 12.96
tie -7.76 -12.96 7.76 -12.6
tie -7.76 -12.6 -7.4 12.6
tie 7.4 -12.6 7.76 12.6
rect metal1 $left -0.3 -7.4 0.3
rect metal1 7.4 -0.3 $right 0.3

# vss on Metal2 over the top and bottom of the ring. The outer buses of the
# two rows, ifp above and ifn below, then face the same vss strip and not
# the collectors or the bleed rail beyond it.
foreach y {12.78 -12.78} {
    rect metal2 -12.2 [expr {$y - 0.4}] 12.2 [expr {$y + 0.4}]
    foreach x {-6.0 -3.0 0.0 3.0 6.0} {
        cut via1 [expr {$x - 0.5}] [expr {$y - 0.13}] [expr {$x + 0.5}] [expr {$y + 0.13}]
    }
}

# Bleed pair
#
# MBP and MBN alternate over six segments of three 3 um fingers, so the
# image about x = 0 swaps them. Sources rise to the vdd rail and well tap
# above the row, and the gates meet on one Metal1 line below it. The drain
# buses swap tracks at x = 0, since the upper track couples to the rail
# and the lower one to the gate line. cp takes the upper track on the left
# and the lower one on the right, and cn the other way round.

set bleed_x {-7.35 -4.41 -1.47 1.47 4.41 7.35}
set bleed_devices {mbp mbn mbp mbn mbp mbn}
array set bleed_drain {mbp cp mbn cn}
set bleed_y -17.325
set bleed_upper {-17.1 -15.9}
set bleed_lower {-18.6 -17.4}
set rail {-15.5 -14.44}

proc bleed_bus {net x} {
    global bleed_upper bleed_lower
    if {($net eq "cp") == ($x < 0)} {
        return $bleed_upper
    }
    return $bleed_lower
}

box -11.6um -19.7um 11.6um -14.0um
paint nwell
well_tap -11.0 -14.84 11.0 -14.48
landing 1 2 $left [lindex $rail 0] $right [lindex $rail 1]

foreach x $bleed_x device $bleed_devices position {0 1 2 3 4 5} {
    place sg13_lv_pmos x${device}_$position [expr {$x - 1.48}] [expr {$bleed_y - 1.775}] 2.96 3.68 \
        w 3 l 0.3 nf 3 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0
    for {set column 0} {$column < 4} {incr column} {
        set column_x [expr {$x + ($column - 1.5) * 0.68}]
        if {($column + $position) % 2 == 0} {
            set bus [bleed_bus $bleed_drain($device) $x]
            cut via1 [expr {$column_x - 0.13}] [expr {[lindex $bus 0] + 0.1}] \
                [expr {$column_x + 0.13}] [expr {[lindex $bus 1] - 0.1}]
        } else {
            rect metal1 [expr {$column_x - 0.13}] [expr {$bleed_y + 1.525}] \
                [expr {$column_x + 0.13}] [lindex $rail 0]
        }
    }
}
# Drain buses. Where they cross, cp jogs on Metal2 and cn takes the image
# of that jog on Metal3, so the two differ only in the layer of the jog.
rect metal2 -9.6 [lindex $bleed_upper 0] 0.15 [lindex $bleed_upper 1]
rect metal2 -0.15 [lindex $bleed_lower 0] 0.15 [lindex $bleed_upper 1]
rect metal2 -0.15 [lindex $bleed_lower 0] 9.6 [lindex $bleed_lower 1]
rect metal2 -9.6 [lindex $bleed_lower 0] -0.45 [lindex $bleed_lower 1]
rect metal2 0.45 [lindex $bleed_upper 0] 9.6 [lindex $bleed_upper 1]
rect metal3 -0.15 [lindex $bleed_upper 0] 1.25 [lindex $bleed_upper 1]
rect metal3 -0.15 [lindex $bleed_lower 0] 0.15 [lindex $bleed_upper 1]
rect metal3 -1.25 [lindex $bleed_lower 0] 0.15 [lindex $bleed_lower 1]
via2_across -1.25 -0.55 $bleed_lower
via2_across 0.55 1.25 $bleed_upper
rect metal1 -8.37 [expr {$bleed_y - 2.205}] 8.37 [expr {$bleed_y - 1.545}]
rect metal1 -0.5 $bottom 0.5 [expr {$bleed_y - 2.205}]

# dummies, gate, source and drain on the rail
foreach side {-1 1} name {l r} {
    set x [expr {$side * 9.95}]
    place sg13_lv_pmos xdb$name [expr {$x - 1.14}] [expr {$bleed_y - 1.775}] 2.28 3.68 \
        w 3 l 0.3 nf 2 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0
    rect metal1 [expr {$x - 0.83}] [expr {$bleed_y - 1.705}] [expr {$x + 0.83}] [lindex $rail 0]
}

# Loads
#
# Each load is two 2 um by 6 um segments in parallel, in the order
# P N P N between dummies shorted to vdd.

set load_y 20.0
foreach x {-7.5 -4.5 -1.5 1.5 4.5 7.5} name {xrdl xrlp_a xrln_a xrlp_b xrln_b xrdr} {
    place rppd $name [expr {$x - 1.0}] [expr {$load_y - 3.43}] 2.0 6.86 w 2 l 6 guard 0 bar 0
}
rect metal2 $left [expr {$load_y + 3.055}] $right [expr {$load_y + 4.5}]
foreach x {-7.5 7.5} {
    rect metal1 [expr {$x - 1.0}] [expr {$load_y - 3.385}] [expr {$x + 1.0}] [expr {$load_y + 3.385}]
}

# cp and cn side lines on Metal3
rect metal3 -9.6 $bottom -7.6 6.65
rect metal3 7.6 $bottom 9.6 6.65
foreach span [list [track 1 cp] [track -1 cp] [bleed_bus cp -8.6]] { via2_across -9.6 -7.6 $span }
foreach span [list [track 1 cn] [track -1 cn] [bleed_bus cn 8.6]] { via2_across 7.6 9.6 $span }

# IF cap halves and their lines
#
# The halves sit side by side, and from the top quad row up the right half
# of the cell is the image of the left with ifp and ifn swapped. In each
# half the outer line takes the upper collector and rises outside the
# bottom plate to the top plate on TopMetal1, and the inner line takes the
# lower collector and ends on the bottom plate. Each IF node so carries one
# top plate and one bottom plate, and no line crosses the centre.

# x span given in the left half, as drawn in the half on side
proc half {side x1 x2} {
    if {$side < 0} {
        return [list $x1 $x2]
    }
    return [list [expr {-$x2}] [expr {-$x1}]]
}

foreach side {-1 1} outer {ifp ifn} inner {ifn ifp} cap {xcifp xcifn} {
    lassign [half $side -14.5 -0.4] x1 x2
    place cap_cmim $cap $x1 26.6 14.1 27.0 w 12.9 l 25.8 guard 0

    # collectors, the outer net's load 4.5 um from the centre and the inner net's 1.5 um
    lassign [half $side -12.2 -3.9] x1 x2
    rect metal2 $x1 15.1 $x2 16.1
    lassign [half $side -9.6 -0.9] x1 x2
    rect metal2 $x1 13.7 $x2 14.7
    lassign [half $side -5.1 -3.9] x1 x2
    rect metal1 $x1 15.1 $x2 16.8
    cut via1 [expr {$x1 + 0.1}] 15.2 [expr {$x2 - 0.1}] 16.0
    lassign [half $side -2.1 -0.9] x1 x2
    rect metal1 $x1 13.7 $x2 16.8
    cut via1 [expr {$x1 + 0.1}] 13.8 [expr {$x2 - 0.1}] 14.6

    # outer line
    lassign [half $side -12.2 -10.2] x1 x2
    rect metal3 $x1 -11.65 $x2 25.9
    foreach span [list [track 1 $outer] [track -1 $outer] {15.1 16.1}] { via2_across $x1 $x2 $span }
    landing 3 5 $x1 23.9 $x2 25.9
    cut via5 [expr {$x1 + 0.35}] 24.25 [expr {$x2 - 0.35}] 25.55
    rect metal6 $x1 23.9 $x2 29.4

    # inner line
    lassign [half $side -9.6 -7.6] x1 x2
    rect metal3 $x1 7.15 $x2 29.0
    foreach span [list [track 1 $inner] {13.7 14.7}] { via2_across $x1 $x2 $span }
    landing 3 5 $x1 27.0 $x2 29.0
}

# vdd on Metal4 at both edges, from the bleed rail to the load bus
foreach x1 [list $left [expr {$right - 1.8}]] {
    set x2 [expr {$x1 + 1.8}]
    landing 1 4 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
    landing 2 4 $x1 [expr {$load_y + 3.055}] $x2 [expr {$load_y + 4.5}]
    rect metal4 $x1 [lindex $rail 0] $x2 [expr {$load_y + 4.5}]
}

# Ports
pin vdd metal4 $left [lindex $rail 0] [expr {$left + 1.8}] [lindex $rail 1]
pin vss metal1 $left -0.3 [expr {$left + 1.0}] 0.3
pin gp metal2 $left 0.25 [expr {$left + 1.0}] 1.05
pin gn metal2 [expr {$right - 1.0}] -1.05 $right -0.25
pin cp metal3 -9.6 $bottom -7.6 [expr {$bottom + 1.0}]
pin cn metal3 7.6 $bottom 9.6 [expr {$bottom + 1.0}]
pin pb_bleed metal1 -0.5 $bottom 0.5 [expr {$bottom + 0.6}]
pin ifp metal3 -12.2 18.0 -10.2 19.0
pin ifn metal3 10.2 18.0 12.2 19.0

write_shapes km_quad
gds write km_quad.gds
quit -noprompt
