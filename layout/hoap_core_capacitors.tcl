# -----------------------------------------------------------------------------
# hoap_core_capacitors.tcl   C_f row and the C_c unit
# -----------------------------------------------------------------------------

# =============================================================================
# Units
# =============================================================================

# Five equal cap_cmim units of 57.7 um x 57.7 um in two cells. The four C_f
# units stand in one row (hoap_core_capacitors) with their bottom plates joined
# into one Metal5 plate on fb and their pins below the row. C_c
# (hoap_core_compensation) has its pins above the unit, so that it can stand
# in the lower row beside the OTA. The C_f units stand 0.1 um apart, because
# their TopMetal1 plates need 1.64 um (TM1.b) and abutting units leave 1.6 um.

set capacitor_side    57.7
set capacitor_cell    58.9
set unit_gap          0.1

# Every pin is a TopMetal1 or Metal5 pad beside a unit, brought to a short
# Metal4 pin that points away from the unit (side -1 below it, 1 above it).
# A riser onto the pin takes its Via3 at the free end, clear of the Via4.
set pad_offset        5.5
set pin_reach         3.0

proc capacitor_pad_y {edge side} {
    global pad_offset
    return [expr {$edge + $side * $pad_offset}]
}

proc capacitor_metal4_pin {name x y side} {
    global pin_reach
    shape_rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    shape_pin $name metal4 [expr {$x - 1.0}] [expr {$y - $side}] [expr {$x + 1.0}] [expr {$y + $side * $pin_reach}]
}

# TopMetal1 down to Metal4 through TopVia1 and Via4
proc capacitor_top_pin {name x y side} {
    shape_rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    shape_rect via5   [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    shape_rect metal5 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    capacitor_metal4_pin $name $x $y $side
}

# Metal5 tab from a bottom plate at edge out to a Metal4 pin
proc capacitor_bottom_pin {name x y edge side} {
    shape_rect metal5 [expr {$x - 1.2}] [expr {$y + 1.2 * $side}] [expr {$x + 1.2}] [expr {$edge - $side}]
    capacitor_metal4_pin $name $x $y $side
}

# TopMetal1 tab from the middle of a unit's top plate out past its edge
proc capacitor_tab {left edge side} {
    global capacitor_cell pad_offset
    set middle [expr {$left + 0.5 * $capacitor_cell}]
    shape_rect metal6 [expr {$middle - 2.0}] [expr {$edge - 20.0 * $side}] \
        [expr {$middle + 2.0}] [expr {$edge + ($pad_offset + 1.5) * $side}]
}

# TopMetal1 bar level with the pads, from x1 to x2
proc capacitor_bar {x1 x2 edge side} {
    set y [capacitor_pad_y $edge $side]
    shape_rect metal6 $x1 [expr {$y - 1.5}] $x2 [expr {$y + 1.5}]
}

# =============================================================================
# C_f row
# =============================================================================

# The top plates join on a TopMetal1 bus below the row, with pd left of the
# first unit so that a riser can pass beside the row. fb leaves below the last
# unit.
proc draw_hoap_core_feedback_capacitors {} {
    global capacitor_side capacitor_cell unit_gap

    load hoap_core_capacitors
    set names {CF1 CF2 CF3 CF4}
    set x 0.0
    foreach name $names {
        box ${x}um 0um ${x}um 0um
        magic::gencell sg13g2::cap_cmim $name w $capacitor_side l $capacitor_side lmax 75 wmax 75
        set left($name) $x
        set x [expr {$x + $capacitor_cell + $unit_gap}]
    }
    select clear

    # bottom plates joined across the gaps
    foreach name [lrange $names 1 end] {
        shape_rect metal5 [expr {$left($name) - $unit_gap}] 0.0 $left($name) $capacitor_cell
    }

    # top plates on one bus, pd at its left end
    foreach name $names {
        capacitor_tab $left($name) 0.0 -1
    }
    set pd_x -3.0
    capacitor_bar [expr {$pd_x - 1.5}] [expr {$left(CF4) + 0.5 * $capacitor_cell + 2.0}] 0.0 -1
    capacitor_top_pin pd $pd_x [capacitor_pad_y 0.0 -1] -1

    capacitor_bottom_pin fb [expr {$left(CF4) + 48.0}] [capacitor_pad_y 0.0 -1] 0.0 -1
}

# =============================================================================
# C_c unit
# =============================================================================

# z on the top plate at the left, out on the bottom plate at the right, both
# above the unit
proc draw_hoap_core_compensation {} {
    global capacitor_side capacitor_cell

    load hoap_core_compensation
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim CC w $capacitor_side l $capacitor_side lmax 75 wmax 75
    select clear

    set edge $capacitor_cell
    set pad_y [capacitor_pad_y $edge 1]
    capacitor_tab 0.0 $edge 1
    capacitor_bar 8.5 [expr {0.5 * $capacitor_cell}] $edge 1
    capacitor_top_pin z 10.0 $pad_y 1
    capacitor_bottom_pin out 48.0 $pad_y $edge 1
}

proc draw_hoap_core_capacitors {} {
    draw_hoap_core_feedback_capacitors
    draw_hoap_core_compensation
}
