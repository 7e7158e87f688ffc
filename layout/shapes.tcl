# -----------------------------------------------------------------------------
# shapes.tcl   rectangles and labelled pins for the core's groups
# -----------------------------------------------------------------------------

# corners in um, in either order
proc shape_rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc shape_pin {name layer x1 y1 x2 y2} {
    shape_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
