# km_gm: transconductor pair, degeneration, tail, input coupling and gate bias

source [file dirname [file normalize [info script]]]/common.tcl
load km_gm

# Floorplan
# The coupling caps sit left and right of a core column centred on xc, so
# that every path of the rfp side is the mirror image of the rfn side.
set cap 45.9
set core 19.9
set xc [expr {$cap + 1.5 + $core}]
set top 52.6
set tie_rows {0.3 20.6 26.3}
set bus1 38.8
set bus2 39.8

proc mirror {x} {
    global xc
    return [expr {2 * $xc - $x}]
}

# Gate bus of g1 or g2 in the half on side. The upper bus faces open field
# and the lower one the pair, so the two nets swap buses at the centre.
proc gate_bus {net side} {
    global bus1 bus2
    if {($net eq "g1") == ($side < 0)} {
        return $bus1
    }
    return $bus2
}

# Substrate tie row with Metal1 ends that drop onto the vss verticals
proc tie_row {y} {
    global xc core
    set inner [expr {$core - 2.5}]
    tie [expr {$xc - $inner}] $y [expr {$xc + $inner}] [expr {$y + 0.5}]
    foreach side {-1 1} {
        set x [expr {$xc + $side * ($core - 1.25)}]
        rect metal1 [expr {$x - 1.25}] [expr {$y - 0.2}] [expr {$x + 1.25}] [expr {$y + 0.7}]
        via_stack $x [expr {$y + 0.25}] 1 3 0.35
    }
}

# Tail: three rows of 50 fingers, 750 um in all
# Three rows of 34 um fill the core between the caps, where five of 30
# fingers would make it wider. Each row's drain strap (tail) sits low and
# its source strap (vss) high.
# The gate heads between two rows share one Metal1 strap, so the rows
# are joined to nb_tail through their own poly.
set rows {1.6 8.0 14.4}
set tail_w 5.0
set tail_l 0.3
set tail_nf 50
set tail_width [expr {0.3 + $tail_nf * ($tail_l + 0.38)}]
set tail_x [expr {$xc - $tail_width / 2}]
set index 0
foreach y $rows {
    incr index
    set seg [segment XMT_$index $tail_x $y $tail_w $tail_l $tail_nf]
    rect metal2 $tail_x [expr {$y + 0.7}] [expr {$tail_x + $tail_width}] [expr {$y + 2.7}]
    rect metal2 [expr {$xc - $core}] [expr {$y + 3.0}] [expr {$xc + $core}] [expr {$y + 5.0}]
    columns $seg 0 [expr {$y + 1.7}]
    columns $seg 1 [expr {$y + 4.0}]
    foreach side {-1 1} {
        via via2 [expr {$xc + $side * 6}] [expr {$y + 1.7}] 0.35
        via via2 [expr {$xc + $side * ($core - 1.0)}] [expr {$y + 4.0}] 0.35
    }
}
set first [lindex $rows 0]
set last [lindex $rows end]
gates $seg [expr {$first - 0.07}] [expr {$first + 0.23}]
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    gates $seg [expr {$lower + 5.51}] [expr {$upper + 0.23}]
}
gates $seg [expr {$last + 5.51}] [expr {$last + 5.81}]

# nb_tail leaves at the bottom edge
rect metal2 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] [expr {$first + 0.3}]
via via1 $xc [expr {$first + 0.08}]
pin nb_tail metal2 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 0.6

# Degeneration: rsil pair between two dummies, pitch 3 um
set rs_y 22.4
set tail_strap_y [expr {$rs_y - 0.4}]
rect metal2 [expr {$xc - 7}] [expr {$rs_y - 0.9}] [expr {$xc + 7}] [expr {$rs_y + 0.1}]
foreach side {-1 1} name {XRS1 XRS2} dummy_name {XRSDL XRSDR} {
    set x [expr {$xc + $side * 1.5}]
    device rsil $name [expr {$x - 1.0}] $rs_y w 2 l 2 m 1 guard 0 bar 0 vias 0
    rect metal1 [expr {$x - 0.98}] [expr {$rs_y - 0.9}] [expr {$x + 0.98}] [expr {$rs_y + 0.255}]
    rect metal1 [expr {$x - 0.98}] [expr {$rs_y + 2.445}] [expr {$x + 0.98}] [expr {$rs_y + 3.35}]
    rect metal2 [expr {$x - 0.98}] [expr {$rs_y + 2.5}] [expr {$x + 0.98}] [expr {$rs_y + 3.4}]
    foreach dx {-0.5 0.5} {
        via via1 [expr {$x + $dx}] $tail_strap_y 0.35
        via via1 [expr {$x + $dx}] [expr {$rs_y + 2.95}] 0.35
        via via2 [expr {$x + $dx}] [expr {$rs_y + 2.95}] 0.35
    }
    via via2 [expr {$xc + $side * 6}] $tail_strap_y 0.35
    set dummy [expr {$xc + $side * 4.5}]
    device rsil $dummy_name [expr {$dummy - 1.0}] $rs_y w 2 l 2 m 1 guard 0 bar 0 vias 0
    rect metal1 [expr {$dummy - 0.3}] [lindex $tie_rows 1] [expr {$dummy + 0.3}] [expr {$rs_y + 0.255}]
    rect metal1 [expr {$dummy - 0.3}] [expr {$rs_y + 2.445}] [expr {$dummy + 0.3}] [expr {[lindex $tie_rows 2] + 0.1}]
}

# Tail node: Metal3 verticals from the rows up to the rsil strap
foreach side {-1 1} {
    set x [expr {$xc + $side * 6}]
    rect metal3 [expr {$x - 1}] [expr {$first + 0.7}] [expr {$x + 1}] [expr {$rs_y + 0.1}]
}

# Ties and the vss verticals at the core edges
foreach y $tie_rows {
    tie_row $y
}
foreach side {-1 1} {
    set x [expr {$xc + $side * ($core - 1.0)}]
    rect metal3 [expr {$x - 1}] 0 [expr {$x + 1}] [expr {[lindex $tie_rows end] + 0.7}]
}
pin vss metal3 [expr {$xc - $core}] 0 [expr {$xc - $core + 2}] 0.6

# Pair: A B B A segments of 8 fingers (M1 outside, M2 inside) between
# dummies of 2 fingers. The straps are stacked cp, s1, s2, cn from the
# bottom, so each side's drain sits next to its own source strap.
# A third dummy sits between the two M2 segments. Every segment ends in a
# drain column, and without it the cp columns at the outer ends would face
# the vss dummies while the cn columns at the centre faced each other.
# cp takes the bottom strap, next to the tie row, since the extracted cp
# and cn came out closer that way (0.2 fF apart against 0.4 fF).
set pair_y 27.2
set strap {cp 27.8 s1 30.0 s2 32.2 cn 34.4}
set gap 0.3
set seg_width [expr {0.3 + 8 * 0.51}]
set dummy_width [expr {0.3 + 2 * 0.51}]
set inner [expr {$dummy_width / 2 + $gap}]
set outer [expr {$inner + 2 * ($seg_width + $gap)}]
set pair_left [expr {$xc - $outer + $gap}]
set pair_right [expr {$xc + $outer - $gap}]
foreach {net y} $strap {
    rect metal2 [expr {$pair_left - $gap}] $y [expr {$pair_right + $gap}] [expr {$y + 1.8}]
    dict set strap_mid $net [expr {$y + 0.9}]
}
foreach side {-1 1} half {L R} {
    set a [expr {$side < 0 ? $xc - $outer + $gap : $xc + $outer - $gap - $seg_width}]
    set b [expr {$side < 0 ? $xc - $inner - $seg_width : $xc + $inner}]
    set seg_a [segment XM1$half $a $pair_y 10 0.13 8]
    set seg_b [segment XM2$half $b $pair_y 10 0.13 8]
    columns $seg_a 0 [dict get $strap_mid cp]
    columns $seg_a 1 [dict get $strap_mid s1]
    columns $seg_b 0 [dict get $strap_mid cn]
    columns $seg_b 1 [dict get $strap_mid s2]

    # Gate straps, each pair of segments up to its own bus
    foreach seg [list $seg_a $seg_b] {
        gates $seg [expr {$pair_y - 0.07}] [expr {$pair_y + 0.23}]
        gates $seg [expr {$pair_y + 10.51}] [expr {$pair_y + 10.81}]
    }
    foreach seg [list $seg_a $seg_b] net {g1 g2} {
        set bus [gate_bus $net $side]
        set x [expr {[lindex $seg 0] + $seg_width / 2}]
        rect metal1 [expr {$x - 0.15}] [expr {$pair_y + 10.51}] [expr {$x + 0.15}] [expr {$bus + 0.3}]
        via via1 $x $bus
    }

    # Dummy: gate, drain and source on vss, down to the tie row
    set d [expr {$side < 0 ? $a - $gap - $dummy_width : $a + $seg_width + $gap}]
    segment XMD$half $d $pair_y 10 0.13 2
    rect metal1 $d [lindex $tie_rows end] [expr {$d + $dummy_width}] [expr {$pair_y + 10.74}]
}

# Middle dummy, on vss down to the tie row
set d [expr {$xc - $dummy_width / 2}]
segment XMDC $d $pair_y 10 0.13 2
rect metal1 $d [lindex $tie_rows end] [expr {$d + $dummy_width}] [expr {$pair_y + 10.74}]

# Gate buses. Where they cross, g2 jogs on Metal2 and g1 takes the image of
# that jog on Metal3.
rect metal2 $pair_left [expr {$bus2 - 0.3}] [expr {$xc + 0.15}] [expr {$bus2 + 0.3}]
rect metal2 [expr {$xc - 0.15}] [expr {$bus1 - 0.3}] [expr {$xc + 0.15}] [expr {$bus2 + 0.3}]
rect metal2 [expr {$xc - 0.15}] [expr {$bus1 - 0.3}] $pair_right [expr {$bus1 + 0.3}]
rect metal2 $pair_left [expr {$bus1 - 0.3}] [expr {$xc - 0.45}] [expr {$bus1 + 0.3}]
rect metal2 [expr {$xc + 0.45}] [expr {$bus2 - 0.3}] $pair_right [expr {$bus2 + 0.3}]
rect metal3 [expr {$xc - 0.15}] [expr {$bus2 - 0.3}] [expr {$xc + 1.25}] [expr {$bus2 + 0.3}]
rect metal3 [expr {$xc - 0.15}] [expr {$bus1 - 0.3}] [expr {$xc + 0.15}] [expr {$bus2 + 0.3}]
rect metal3 [expr {$xc - 1.25}] [expr {$bus1 - 0.3}] [expr {$xc + 0.15}] [expr {$bus1 + 0.3}]
via via2 [expr {$xc - 0.9}] $bus1
via via2 [expr {$xc + 0.9}] $bus2

# s1, s2 up from the rsil; cp, cn up to the top edge. Every vertical spans
# all four straps so that the two sides see the same crossings.
foreach side {-1 1} s {s1 s2} d {cp cn} {
    set x [expr {$xc + $side * 1.5}]
    rect metal3 [expr {$x - 0.9}] [expr {$rs_y + 2.5}] [expr {$x + 0.9}] 36.2
    via via2 $x [dict get $strap_mid $s] 0.35
    set x [expr {$xc + $side * 3.4}]
    rect metal3 [expr {$x - 0.5}] 27.8 [expr {$x + 0.5}] $top
    via via2 $x [dict get $strap_mid $d] 0.35
    pin $d metal3 [expr {$x - 0.5}] [expr {$top - 0.6}] [expr {$x + 0.5}] $top
}

# Gate bias rppd above the buses, v_rfcm strapped across their tops
set rb_y 40.8
set rb_low [expr {$rb_y - 0.01}]
set rb_high [expr {$rb_y + 10.87}]
foreach side {-1 1} name {XRB1 XRB2} net {g1 g2} {
    set bus [gate_bus $net $side]
    set x [expr {$xc + $side * 5.5}]
    device rppd $name [expr {$x - 0.25}] $rb_y w 0.5 l 10 m 1 guard 0 bar 0 vias 0
    rect metal1 [expr {$x - 0.25}] [expr {$rb_y - 0.25}] [expr {$x + 0.25}] [expr {$rb_y + 0.23}]
    rect metal1 [expr {$x - 0.25}] [expr {$rb_y + 10.63}] [expr {$x + 0.25}] [expr {$rb_y + 11.11}]
    via_stack $x $rb_low 1 4
    rect metal3 [expr {$x - 0.5}] [expr {$bus1 - 0.5}] [expr {$x + 0.5}] [expr {$rb_low + 0.5}]
    via via2 $x $bus
    via via1 $x $rb_high
}
rect metal2 [expr {$xc - 6}] [expr {$rb_high - 0.37}] [expr {$xc + 6}] [expr {$rb_high + 0.37}]
pin v_rfcm metal2 [expr {$xc - 0.5}] [expr {$rb_high - 0.37}] [expr {$xc + 0.5}] $top

# Coupling caps, rfp and rfn on the top plates, Metal4 feeds from the
# bottom plates to the g1 and g2 verticals. The generator stops a
# cap_cmim at 30 um a side, while the kit's rules take the schematic's
# 44.7 um, so we raise its wmax and lmax.
set cap_y [expr {($top - $cap) / 2}]
device cap_cmim XCC1 0 $cap_y w 44.7 l 44.7 wmax 50 lmax 50 guard 0
device cap_cmim XCC2 [mirror $cap] $cap_y w 44.7 l 44.7 wmax 50 lmax 50 guard 0
set middle [expr {$cap_y + $cap / 2}]
pin rfp metal6 [expr {$cap / 2 - 2}] [expr {$middle - 2}] [expr {$cap / 2 + 2}] [expr {$middle + 2}]
pin rfn metal6 [mirror [expr {$cap / 2 + 2}]] [expr {$middle - 2}] [mirror [expr {$cap / 2 - 2}]] [expr {$middle + 2}]
foreach side {-1 1} {
    set x [expr {$xc + $side * 5.5}]
    set plate [expr {$xc + $side * ($xc - $cap + 0.7)}]
    set x1 [expr {min($x, $plate) - 0.5}]
    set x2 [expr {max($x, $plate) + 0.5}]
    rect metal4 $x1 [expr {$rb_low - 0.5}] $x2 [expr {$rb_low + 0.5}]
    via via4 $plate $rb_low 0.35
}

write_shapes km_gm
gds write km_gm.gds
quit -noprompt
