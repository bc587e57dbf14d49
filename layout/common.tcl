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
