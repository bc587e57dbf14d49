# km_lobuf: CML LO buffer with its tail, loads, coupling caps and bias resistors

source [file dirname [file normalize [info script]]]/common.tcl
load km_lobuf

# Device sizes, um and fingers. A test holds them to the schematic, so a
# resize there stops at the tests until it is drawn here too.
set pair_w 80
set pair_l 0.26
set pair_ng 8
set tail_w 750
set tail_l 0.3
set tail_ng 150
set load_w 3
set load_l 2.6
set bias_w 0.5
set bias_l 10
set input_cap 18
set output_cap 36.5

# Cell's own procs

# Tie row dropping onto the vss verticals
proc tie_row {y} {
    global core
    set inner [expr {$core - 2.5}]
    tie [expr {-$inner}] $y $inner [expr {$y + 0.5}]
    foreach side {-1 1} {
        set x [expr {$side * ($core - 1.25)}]
        rect metal1 [expr {$x - 1.25}] [expr {$y - 0.2}] [expr {$x + 1.25}] [expr {$y + 0.7}]
        via_stack $x [expr {$y + 0.25}] 1 3 0.35
    }
}

# Floorplan
# The output caps sit side by side at the top with their bias resistors
# between them, and the input caps flank a core column of tail, pair and
# loads. The image about x = 0 swaps lop, ip, op and gp with lon, in, on
# and gn everywhere but at the pair, which a half turn swaps in the same
# way, so that the two outputs see the same wiring.
set core 19.9
set input_plate [expr {$input_cap + 1.2}]
set output_plate [expr {$output_cap + 1.2}]
set gap 1.5
set right [expr {$core + $gap + $input_plate}]
set left [expr {-$right}]
set middle [expr {$right - $output_plate}]
set tie_rows {0.3 20.6}

# Tail, three rows as in km_gm
set rows {1.6 8.0 14.4}
set tail_finger [expr {double($tail_w) / $tail_ng}]
set tail_nf [expr {$tail_ng / [llength $rows]}]
set tail_width [expr {0.3 + $tail_nf * ($tail_l + 0.38)}]
set tail_x [expr {-$tail_width / 2}]
set ls_x 6.0
set index 0
foreach y $rows {
    incr index
    set seg [segment xmtl_$index $tail_x $y $tail_finger $tail_l $tail_nf]
    rect metal2 $tail_x [expr {$y + 0.7}] [expr {$tail_x + $tail_width}] [expr {$y + 2.7}]
    rect metal2 [expr {-$core}] [expr {$y + 3.0}] $core [expr {$y + 5.0}]
    columns $seg 0 [expr {$y + 1.7}]
    columns $seg 1 [expr {$y + 4.0}]
    foreach side {-1 1} {
        via via2 [expr {$side * $ls_x}] [expr {$y + 1.7}] 0.35
        via via2 [expr {$side * ($core - 1.0)}] [expr {$y + 4.0}] 0.35
    }
}
set first [lindex $rows 0]
set last [lindex $rows end]
gates $seg [expr {$first - 0.07}] [expr {$first + 0.23}]
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    gates $seg [expr {$lower + 5.51}] [expr {$upper + 0.23}]
}
gates $seg [expr {$last + 5.51}] [expr {$last + 5.81}]

# nb_lo at the bottom edge
rect metal2 -0.5 0 0.5 [expr {$first + 0.3}]
via via1 0 [expr {$first + 0.08}]
pin nb_lo metal2 -0.5 0 0.5 0.6

# Ties and vss verticals
foreach y $tie_rows {
    tie_row $y
}
foreach side {-1 1} {
    set x [expr {$side * ($core - 1.0)}]
    rect metal3 [expr {$x - 1}] 0 [expr {$x + 1}] [expr {[lindex $tie_rows end] + 0.7}]
}
pin vss metal3 [expr {-$core}] 0 [expr {-$core + 2}] 0.6

# Pair
# Each device is four one-finger segments in the order M7 M8 M8 M7 M8 M7
# M7 M8, so both share one centroid and the image about x = 0 swaps them.
# Left-half segments have the source on the left and right-half ones on
# the right, which gives each device two segments of each orientation.
# M7's gates meet on a strap above the row and M8's on one below it, and
# the drain buses lie over the row with ls between them, so that turning
# the row about its centre swaps op with on and ip with in.
set pair_finger [expr {double($pair_w) / $pair_ng}]
if {$pair_ng % 4 != 0} {
    error "the pair's order needs a multiple of four fingers, got $pair_ng"
}
set half [string repeat "abba" [expr {$pair_ng / 4}]]
set order $half
foreach device [lreverse [split $half ""]] {
    append order [expr {$device eq "a" ? "b" : "a"}]
}
set count [string length $order]
set finger_box [expr {0.3 + ($pair_l + 0.38)}]
set seg_pitch [expr {$finger_box + 0.3}]
set active_y 23.3
set active_top [expr {$active_y + $pair_finger}]
set bus_width 2.0
set op_bus [list [expr {$active_y + 0.5}] [expr {$active_y + 0.5 + $bus_width}]]
set ls_bus [list [expr {$active_y + ($pair_finger - $bus_width) / 2}] [expr {$active_y + ($pair_finger + $bus_width) / 2}]]
set on_bus [list [expr {$active_top - 0.5 - $bus_width}] [expr {$active_top - 0.5}]]
set ip_strap [list [expr {$active_top + 0.3}] [expr {$active_top + 0.9}]]
set in_strap [list [expr {$active_y - 0.9}] [expr {$active_y - 0.3}]]
set bus_end [expr {max(7.6, ($count - 1) / 2.0 * $seg_pitch + $finger_box / 2 + 0.2)}]
array set drain_bus [list a $on_bus b $op_bus]

for {set position 0} {$position < $count} {incr position} {
    set device [string index $order $position]
    set x [expr {($position - ($count - 1) / 2.0) * $seg_pitch}]
    set name [expr {$device eq "a" ? "xm7" : "xm8"}]_$position
    if {$device eq "a"} {
        place sg13_lv_nmos $name [expr {$x - $finger_box / 2}] [expr {$active_y - 0.18}] $finger_box [expr {$pair_finger + 0.55}] \
            w $pair_finger l $pair_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        rect metal1 [expr {$x - 0.255}] [expr {$active_top + 0.14}] [expr {$x + 0.255}] [expr {$active_top + 0.8}]
        via via1 $x [expr {$active_top + 0.6}]
    } else {
        place sg13_lv_nmos $name [expr {$x - $finger_box / 2}] [expr {$active_y - 0.37}] $finger_box [expr {$pair_finger + 0.55}] \
            w $pair_finger l $pair_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1
        rect metal1 [expr {$x - 0.255}] [expr {$active_y - 0.8}] [expr {$x + 0.255}] [expr {$active_y - 0.14}]
        via via1 $x [expr {$active_y - 0.6}]
    }
    nplus_area [expr {$x - $finger_box / 2}] $active_y [expr {$x + $finger_box / 2}] $active_top
    foreach column {0 1} {
        set column_x [expr {$x + ($column - 0.5) * ($pair_l + 0.38)}]
        set source [expr {($column == 0) == ($position < $count / 2)}]
        set bus [expr {$source ? $ls_bus : $drain_bus($device)}]
        cut via1 [expr {$column_x - 0.13}] [expr {[lindex $bus 0] + 0.1}] \
            [expr {$column_x + 0.13}] [expr {[lindex $bus 1] - 0.1}]
    }
}
set pair_edge [expr {($count - 1) / 2.0 * $seg_pitch + $finger_box / 2}]

# Dummies on vss
set dummy_box [expr {0.3 + 2 * ($pair_l + 0.38)}]
foreach side {-1 1} name {l r} {
    set x [expr {$side * ($pair_edge + 0.3 + $dummy_box / 2)}]
    place sg13_lv_nmos xdp$name [expr {$x - $dummy_box / 2}] [expr {$active_y - 0.37}] $dummy_box [expr {$pair_finger + 0.74}] \
        w $pair_finger l $pair_l nf 2 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    nplus_area [expr {$x - $dummy_box / 2}] $active_y [expr {$x + $dummy_box / 2}] $active_top
    rect metal1 [expr {$x - $dummy_box / 2}] [lindex $tie_rows end] [expr {$x + $dummy_box / 2}] [expr {$active_top + 0.3}]
}

# Buses and gate straps
foreach bus [list $op_bus $ls_bus $on_bus] {
    rect metal2 [expr {-$bus_end}] [lindex $bus 0] $bus_end [lindex $bus 1]
}
set strap_end [expr {$core + $gap - 0.3}]
rect metal2 [expr {-$strap_end}] [lindex $ip_strap 0] $bus_end [lindex $ip_strap 1]
rect metal2 [expr {-$bus_end}] [lindex $in_strap 0] $strap_end [lindex $in_strap 1]

# ls verticals, across every bus
foreach side {-1 1} {
    set x [expr {$side * $ls_x}]
    rect metal3 [expr {$x - 1}] [expr {$first + 0.7}] [expr {$x + 1}] [lindex $on_bus 1]
    via via2 $x [expr {([lindex $ls_bus 0] + [lindex $ls_bus 1]) / 2}] 0.35
}

# Loads
# Each load is two segments in parallel, in the order P N P N between
# dummies on vdd. Every segment's Metal3 vertical runs down across all
# three buses, and the outer two rise to the output caps.
set load_segment [expr {$load_w / 2.0}]
set load_y [expr {$active_top + 1.7}]
set load_top [expr {$load_y + $load_l + 0.86}]
set load_pitch [expr {max(2.0, $load_segment + 1.0)}]
set load_x {}
foreach slot {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    lappend load_x [expr {$slot * $load_pitch}]
}
set load_names {xrdl xrlop_a xrlon_a xrlop_b xrlon_b xrdr}
set load_nets {vdd op on op on vdd}
set rail [list [expr {$load_top - 0.9}] [expr {$load_top + 0.4}]]
foreach x $load_x name $load_names net $load_nets {
    set x1 [expr {$x - $load_segment / 2}]
    set x2 [expr {$x + $load_segment / 2}]
    place rppd $name $x1 $load_y $load_segment [expr {$load_l + 0.86}] w $load_segment l $load_l guard 0 bar 0 vias 0
    rect metal1 $x1 [expr {$load_y - 0.35}] $x2 [expr {$load_y + 0.23}]
    rect metal1 $x1 [expr {$load_top - 0.23}] $x2 [expr {$load_top + 0.35}]
    via via1 $x [expr {$load_top + 0.1}]
    if {$net eq "vdd"} {
        rect metal1 $x1 $load_y $x2 $load_top
        continue
    }
    via_stack $x [expr {$load_y - 0.1}] 1 3
    set bus [expr {$net eq "op" ? $op_bus : $on_bus}]
    rect metal3 [expr {$x - 0.5}] [lindex $op_bus 0] [expr {$x + 0.5}] [expr {$load_y + 0.2}]
    via via2 $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}] 0.35
}
rect metal2 $left [lindex $rail 0] $right [lindex $rail 1]
pin vdd metal2 $left [lindex $rail 0] [expr {$left + 1.0}] [lindex $rail 1]

# Output caps
# The generator stops a cap_cmim at 30 um a side, while the kit's rules
# take the schematic's 36.5 um, so we raise its wmax and lmax.
set cap_y [expr {[lindex $rail 1] + 3.5}]
set top [expr {$cap_y + $output_plate}]
place cap_cmim xcop $left $cap_y $output_plate $output_plate w $output_cap l $output_cap wmax 50 lmax 50 guard 0
place cap_cmim xcon $middle $cap_y $output_plate $output_plate w $output_cap l $output_cap wmax 50 lmax 50 guard 0
foreach side {-1 1} {
    set inner [expr {$side * ($middle + 0.8)}]
    set outer [expr {$side * ($middle + 2.8)}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    set y1 [expr {[lindex $rail 1] + 0.6}]
    set y2 [expr {$y1 + 2.0}]
    set riser [expr {$side * 3.0}]
    rect metal3 [expr {$riser - 0.5}] $load_y [expr {$riser + 0.5}] $y2
    rect metal3 [expr {min($x1, $riser - 0.5)}] $y1 [expr {max($x2, $riser + 0.5)}] $y2
    cut via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    landing 4 5 $x1 $y1 $x2 $y2
    cut via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    rect metal6 $x1 $y1 $x2 [expr {$cap_y + 2.0}]
}
pin gp metal5 $left [expr {$cap_y + $output_plate / 2 - 1}] [expr {$left + 1.0}] [expr {$cap_y + $output_plate / 2 + 1}]
pin gn metal5 [expr {$right - 1.0}] [expr {$cap_y + $output_plate / 2 - 1}] $right [expr {$cap_y + $output_plate / 2 + 1}]

# Output bias resistors
set bias_height [expr {$bias_l + 0.86}]
set bias_y [expr {$cap_y + 0.8}]
set bias_top [expr {$bias_y + $bias_height}]
foreach side {-1 1} name {xrop xron} {
    set x [expr {$side * 1.3}]
    place rppd $name [expr {$x - $bias_w / 2}] $bias_y $bias_w $bias_height w $bias_w l $bias_l guard 0 bar 0 vias 0
    rect metal1 [expr {$x - $bias_w / 2}] [expr {$bias_y - 0.25}] [expr {$x + $bias_w / 2}] [expr {$bias_y + 0.23}]
    rect metal1 [expr {$x - $bias_w / 2}] [expr {$bias_top - 0.23}] [expr {$x + $bias_w / 2}] [expr {$bias_top + 0.25}]
    via_stack $x [expr {$bias_y - 0.01}] 1 5
    set plate [expr {$side * ($middle + 0.1)}]
    rect metal5 [expr {min($plate, $x - $side * 0.3)}] [expr {$bias_y - 0.5}] \
        [expr {max($plate, $x - $side * 0.3)}] [expr {$bias_y + 0.5}]
}
rect metal1 -1.55 [expr {$bias_top - 0.23}] 1.55 [expr {$bias_top + 0.25}]
via via1 0 [expr {$bias_top + 0.01}]
rect metal2 -0.5 [expr {$bias_top - 0.3}] 0.5 $top
pin v_locm metal2 -0.5 [expr {$top - 0.6}] 0.5 $top

# Input caps
set input_y [expr {[lindex $rail 0] - 0.3 - $input_plate}]
place cap_cmim xcip $left $input_y $input_plate $input_plate w $input_cap l $input_cap guard 0
place cap_cmim xcin [expr {$right - $input_plate}] $input_y $input_plate $input_plate w $input_cap l $input_cap guard 0
set input_middle [expr {$input_y + $input_plate / 2}]
foreach side {-1 1} net {lop lon} strap [list $ip_strap $in_strap] {
    set edge [expr {$side * ($core + $gap)}]
    set centre [expr {$side * ($core + $gap + $input_plate / 2)}]
    pin $net metal6 [expr {$centre - 2}] [expr {$input_middle - 2}] [expr {$centre + 2}] [expr {$input_middle + 2}]
    set y [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}]
    set x [expr {$edge - $side * 0.7}]
    rect metal5 [expr {min($edge + $side * 0.2, $x - $side * 0.5)}] [expr {$y - 0.5}] \
        [expr {max($edge + $side * 0.2, $x - $side * 0.5)}] [expr {$y + 0.5}]
    via_stack $x $y 2 5
}

# Input bias resistors, v_licm across the cell
set bias_y [expr {$input_y - 1.6 - $bias_height}]
set licm_y [expr {$bias_y - 0.01}]
set bias_top [expr {$bias_y + $bias_height}]
foreach side {-1 1} name {xrip xrin} {
    set x [expr {$side * ($core + $gap + 0.35)}]
    place rppd $name [expr {$x - $bias_w / 2}] $bias_y $bias_w $bias_height w $bias_w l $bias_l guard 0 bar 0 vias 0
    rect metal1 [expr {$x - $bias_w / 2}] [expr {$bias_y - 0.25}] [expr {$x + $bias_w / 2}] [expr {$bias_y + 0.23}]
    rect metal1 [expr {$x - $bias_w / 2}] [expr {$bias_top - 0.23}] [expr {$x + $bias_w / 2}] [expr {$bias_top + 0.25}]
    via_stack $x [expr {$bias_top + 0.01}] 1 5
    rect metal5 [expr {$x - 0.5}] [expr {$bias_top - 0.3}] [expr {$x + 0.5}] [expr {$input_y + 0.2}]
    via_stack $x $licm_y 1 4
}
rect metal4 $left [expr {$licm_y - 0.5}] $right [expr {$licm_y + 0.5}]
pin v_licm metal4 $left [expr {$licm_y - 0.5}] [expr {$left + 1.0}] [expr {$licm_y + 0.5}]

write_shapes km_lobuf
gds write km_lobuf.gds
quit -noprompt
