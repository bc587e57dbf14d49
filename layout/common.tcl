# Shapes and pins shared by the cell scripts
#
# Every shape that a cell script draws goes through these procs and is written
# out with write_shapes, so that layout/rules.py can measure the script's own
# substrate-tie distances and wide-line spacings. Units are microns.

units microns
snap internal

set drawn {}
set ties {}
set nplus {}

proc rect {layer x1 y1 x2 y2} {
    global drawn
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    lappend drawn [list $layer $x1 $y1 $x2 $y2]
}

# Via cut areas: Magic fills the cuts on GDS output
proc via {layer x y {half 0.13}} {
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its lower left corner at x, y; returns its bounding box
proc device {gencell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gencell $name {*}$args
    select cell $name
    set box [box values]
    select clear
    return $box
}

# Via area over a rectangle, not recorded: Magic fills it with cuts
proc cut {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias at one point, with pads on the metals between
proc via_stack {x y from to {half 0.13}} {
    set pad [expr {$half + 0.1}]
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $half
    }
}

# Metal from level `from` up to level `to` (1 is Metal1) over one area, with the vias between
proc landing {from to x1 y1 x2 y2} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] $x1 $y1 $x2 $y2
        cut [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect [lindex $layers [expr {$to - 1}]] $x1 $y1 $x2 $y2
}

# Every wire below is placed from the device's box, so a generator that
# draws another size must stop the script.
proc place {gencell name x1 y1 width height args} {
    set box [device $gencell $name $x1 $y1 {*}$args]
    set size [list [expr {[lindex $box 2] - [lindex $box 0]}] [expr {[lindex $box 3] - [lindex $box 1]}]]
    if {abs([lindex $size 0] - $width) > 0.001 || abs([lindex $size 1] - $height) > 0.001} {
        error "$name is $size um, expected $width x $height"
    }
}

# One segment of a MOS row; returns its left edge, the gate pitch and the width
proc segment {name x y w l nf} {
    device sg13_lv_nmos $name $x $y w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set width [expr {0.3 + $nf * $pitch}]
    nplus_area $x [expr {$y + 0.37}] [expr {$x + $width}] [expr {$y + 0.37 + $w}]
    return [list $x $pitch $width]
}

# Via1 on every drain (even) or source (odd) column at height y
proc columns {seg parity y} {
    lassign $seg x pitch width
    set count [expr {round(($width - 0.3) / $pitch)}]
    for {set k $parity} {$k <= $count} {incr k 2} {
        via via1 [expr {$x + 0.15 + $k * $pitch}] $y
    }
}

# Metal1 over the gate heads of a segment, from y1 to y2
proc gates {seg y1 y2} {
    lassign $seg x pitch width
    rect metal1 [expr {$x + $pitch / 2 + 0.02}] $y1 [expr {$x + $width - $pitch / 2 - 0.02}] $y2
}

# Substrate tie: a P+ tap strip on Metal1, recorded for the latch-up figure
proc tie {x1 y1 x2 y2} {
    global ties
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint psc
    box [expr {$x1 - 0.07}]um [expr {$y1 - 0.07}]um [expr {$x2 + 0.07}]um [expr {$y2 + 0.07}]um
    paint psd
    rect metal1 $x1 $y1 $x2 $y2
    lappend ties [list $x1 $y1 $x2 $y2]
}

# N+ active outside a well (an NMOS's diffusion), recorded for the latch-up figure
proc nplus_area {x1 y1 x2 y2} {
    global nplus
    lappend nplus [list $x1 $y1 $x2 $y2]
}

# Every recorded shape, for layout/rules.py: LAYER x1 y1 x2 y2, in um
proc write_shapes {cell} {
    global drawn ties nplus
    set out [open $cell.shapes w]
    puts $out "cell [cell_box]"
    foreach shape $drawn { puts $out $shape }
    foreach shape $ties { puts $out "tie $shape" }
    foreach shape $nplus { puts $out "nplus $shape" }
    close $out
}

# Bounding box of the edit cell, in microns
proc cell_box {} {
    select top cell
    expand
    set box [select bbox]
    select clear
    return $box
}
