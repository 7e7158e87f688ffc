# -----------------------------------------------------------------------------
# shapes.tcl   rectangles, pins and tap rings of the drawn blocks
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

# tap ring of width 0.6 um with a contact line along its middle
proc shape_ring {diffusion contact x1 y1 x2 y2} {
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + 0.6}] \
        $x1 [expr {$y2 - 0.6}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.6}] $y2 \
        [expr {$x2 - 0.6}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        shape_rect $diffusion $a $b $c $d
        shape_rect metal1     $a $b $c $d
        shape_rect $contact [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# Draws a block with its draw_CELL procedure and writes CELL.gds into the
# current folder. Magic does not stop on a Tcl error in batch mode, so an
# error exits with 1 here.
proc shape_write {cell} {
    if {[catch {
        draw_$cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        puts [format "%s: %s, %.1f um x %.1f um, %.0f um2" $cell [box values] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
        gds write $cell.gds
    } message]} {
        puts stderr "$cell.tcl: $message"
        exit 1
    }
    quit -noprompt
}
