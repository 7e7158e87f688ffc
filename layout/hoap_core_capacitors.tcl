# -----------------------------------------------------------------------------
# hoap_core_capacitors.tcl   C_c and the four C_f units in one row
# -----------------------------------------------------------------------------

# =============================================================================
# Row
# =============================================================================

# Five equal cap_cmim units of 57.7 um x 57.7 um, C_c at the left and C_f to
# its right. The C_f bottom plates are joined into one Metal5 plate on fb. The
# top plates leave on TopMetal1 tabs to a bus below the row, and every pin is
# brought down to Metal4 below the row. The C_f units stand 0.1 um apart,
# because their TopMetal1 plates need 1.64 um (TM1.b) and abutting units leave
# 1.6 um.

set capacitor_side    57.7
set capacitor_cell    58.9
set capacitor_gap     4.0
set unit_gap          0.1

# TopMetal1 down to a Metal4 pin through TopVia1 and Via4
proc capacitor_top_pin {name x y} {
    shape_rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    shape_rect via5   [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    shape_rect metal5 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    shape_rect via4   [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    shape_pin $name metal4 [expr {$x - 1.0}] [expr {$y - 6.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Metal5 tab from a bottom plate down to a Metal4 pin
proc capacitor_bottom_pin {name x y} {
    shape_rect metal5 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] 1.0
    shape_rect via4   [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    shape_pin $name metal4 [expr {$x - 1.0}] [expr {$y - 6.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc draw_hoap_core_capacitors {} {
    global capacitor_side capacitor_cell capacitor_gap unit_gap

    load hoap_core_capacitors
    set x 0.0
    foreach name {CC CF1 CF2 CF3 CF4} {
        box ${x}um 0um ${x}um 0um
        magic::gencell sg13g2::cap_cmim $name w $capacitor_side l $capacitor_side lmax 75 wmax 75
        set left($name) $x
        set x [expr {$x + $capacitor_cell + ($name eq "CC" ? $capacitor_gap : $unit_gap)}]
    }
    select clear

    # C_f bottom plates joined across the gaps
    foreach name {CF2 CF3 CF4} {
        shape_rect metal5 [expr {$left($name) - $unit_gap}] 0.0 $left($name) $capacitor_cell
    }

    # top plates: one TopMetal1 tab down from each unit
    foreach name {CC CF1 CF2 CF3 CF4} {
        set tab [expr {$left($name) + 0.5 * $capacitor_cell}]
        shape_rect metal6 [expr {$tab - 2.0}] -7.0 [expr {$tab + 2.0}] 20.0
    }

    # C_f top plates joined on a TopMetal1 bus, pd at its left end
    shape_rect metal6 [expr {$left(CF1) + 0.5 * $capacitor_cell - 2.0}] -7.0 [expr {$left(CF4) + 0.5 * $capacitor_cell + 2.0}] -4.0
    capacitor_top_pin pd [expr {$left(CF1) + 10.0}] -5.5
    shape_rect metal6 [expr {$left(CF1) + 8.5}] -7.0 [expr {$left(CF1) + 0.5 * $capacitor_cell}] -4.0

    # C_c top plate on z
    capacitor_top_pin z [expr {$left(CC) + 10.0}] -5.5
    shape_rect metal6 [expr {$left(CC) + 8.5}] -7.0 [expr {$left(CC) + 0.5 * $capacitor_cell}] -4.0

    # bottom plates: out under C_c, fb under the C_f plate
    capacitor_bottom_pin out [expr {$left(CC) + 48.0}] -5.5
    capacitor_bottom_pin fb [expr {$left(CF4) + 48.0}] -5.5
}
