# -----------------------------------------------------------------------------
# hoap_core_resistors.tcl   R_f string, R_b and R_x in one rppd array
# -----------------------------------------------------------------------------

# =============================================================================
# Array
# =============================================================================

# Every unit is 1 um wide and drawn in the same orientation, so that R_b and
# R_x track R_f. R_b sits among the R_f units with R_x beside it, two
# segments on its left and three on its right, and a dummy closes each end of
# the row. All units start at the same height, and R_b, the longest, sets the
# height of the array.

set resistor_pitch    2.0
set resistor_width    1.0
set rf_length         175.6
set rb_length         188.0
set rx_length         166.0
set resistor_order    {DUMMY_L RF1 RF2 RF3 RF4 RF5 RXE RXD RB RXC RXB RXA RF6 RF7 RF8 RF9 RF10 RF11 DUMMY_R}

# Metal4 lines out of the top of the array for nr and pcas, each 1 um wide,
# and the Metal3 line under the array for pbias
set exit_width        1.0
set exit_gap          0.6
set pbias_width       0.5

# metal2 tab from a head outward, with a via2 landing at its far end
proc resistor_tab {x head_y direction} {
    set far [expr {$head_y + 1.6 * $direction}]
    shape_rect metal2 [expr {$x + 0.07}] [expr {min($head_y, $far)}] [expr {$x + 0.93}] [expr {max($head_y, $far)}]
    set via_y [expr {$head_y + 1.2 * $direction}]
    shape_rect via2 [expr {$x + 0.18}] [expr {$via_y - 0.31}] [expr {$x + 0.82}] [expr {$via_y + 0.31}]
    return $via_y
}

proc draw_hoap_core_resistors {} {
    global resistor_pitch resistor_width rf_length rb_length rx_length resistor_order
    global exit_width exit_gap pbias_width

    load hoap_core_resistors
    set head_low  0.19
    set head_high [expr {$rf_length + 0.71}]
    set rx_high   [expr {$rx_length + 0.71}]
    set rb_high   [expr {$rb_length + 0.71}]

    # units
    set index 0
    foreach name $resistor_order {
        set x [expr {$index * $resistor_pitch}]
        switch -glob $name {
            RB      {set length $rb_length}
            RX*     {set length $rx_length}
            default {set length $rf_length}
        }
        box ${x}um 0um ${x}um 0um
        magic::gencell sg13g2::rppd $name w $resistor_width l $length bar 0 guard 0
        set column($name) $x
        incr index
    }
    select clear

    # R_f string, alternating bottom and top joints on metal3
    set string {RF1 RF2 RF3 RF4 RF5 RF6 RF7 RF8 RF9 RF10 RF11}
    for {set unit 0} {$unit < 10} {incr unit} {
        set left  [lindex $string $unit]
        set right [lindex $string [expr {$unit + 1}]]
        if {$unit % 2 == 0} {
            set head $head_low
            set direction -1
        } else {
            set head $head_high
            set direction 1
        }
        set via_y [resistor_tab $column($left) $head $direction]
        resistor_tab $column($right) $head $direction
        shape_rect metal3 [expr {$column($left) + 0.1}] [expr {$via_y - 0.4}] [expr {$column($right) + 0.9}] [expr {$via_y + 0.4}]
    }

    # string ends on metal4: pd above RF1, fb below RF11
    foreach {name net head direction} [list RF1 pd $head_high 1 RF11 fb $head_low -1] {
        set x $column($name)
        set via_y [resistor_tab $x $head $direction]
        shape_rect metal3 [expr {$x + 0.1}] [expr {$via_y - 0.4}] [expr {$x + 0.9}] [expr {$via_y + 0.4}]
        shape_rect via3 [expr {$x + 0.18}] [expr {$via_y - 0.31}] [expr {$x + 0.82}] [expr {$via_y + 0.31}]
        set far [expr {$head + 6.0 * $direction}]
        shape_pin $net metal4 [expr {$x + 0.1}] [expr {min($via_y - 0.4 * $direction, $far)}] [expr {$x + 0.9}] [expr {max($via_y - 0.4 * $direction, $far)}]
    }

    # exit lines at the right edge above the head of R_b, nr lowest
    set right_end [expr {([llength $resistor_order] - 1) * $resistor_pitch + 1.0}]
    set edge [expr {$right_end + 1.6}]
    set low [expr {$rb_high + 0.5}]
    set line(nr) [list $low [expr {$low + $exit_width}]]
    set low [expr {[lindex $line(nr) 1] + $exit_gap}]
    set line(pcas) [list $low [expr {$low + $exit_width}]]
    foreach net {nr pcas} {
        lassign $line($net) y1 y2
        shape_pin $net metal4 [expr {$edge - 2.0}] $y1 $edge $y2
    }

    # R_b heads straight up to metal4, nr above the array and vss below it
    set x $column(RB)
    foreach {head direction net} [list $rb_high 1 nr $head_low -1 vss] {
        shape_rect metal2 [expr {$x + 0.07}] [expr {$head - 0.3}] [expr {$x + 0.93}] [expr {$head + 0.3}]
        shape_rect via2 [expr {$x + 0.18}] [expr {$head - 0.3}] [expr {$x + 0.82}] [expr {$head + 0.3}]
        shape_rect metal3 [expr {$x + 0.1}] [expr {$head - 0.4}] [expr {$x + 0.9}] [expr {$head + 0.4}]
        shape_rect via3 [expr {$x + 0.18}] [expr {$head - 0.3}] [expr {$x + 0.82}] [expr {$head + 0.3}]
        if {$direction > 0} {
            lassign $line(nr) y1 y2
            shape_rect metal4 [expr {$x + 0.1}] [expr {$head - 0.4}] [expr {$x + 0.9}] $y2
            shape_rect metal4 [expr {$x + 0.1}] $y1 $edge $y2
        } else {
            shape_rect metal4 [expr {$x + 0.1}] [expr {$head_low - 4.0}] [expr {$x + 0.9}] [expr {$head + 0.4}]
            shape_rect via3 [expr {$x + 0.18}] [expr {$head_low - 3.9}] [expr {$x + 0.82}] [expr {$head_low - 3.3}]
        }
    }

    # R_x string from pbias to pcas. The lower joints lie on the metal2 of the
    # heads, which leaves the R_f joint beneath them free. The upper joint
    # across R_b runs on metal3 above its head, clear of the bodies.
    foreach {left right} {RXE RXD RXC RXB} {
        shape_rect metal2 [expr {$column($left) + 0.07}] [expr {$head_low - 0.185}] \
            [expr {$column($right) + 0.93}] [expr {$head_low + 0.185}]
    }
    set via_y [resistor_tab $column(RXB) $rx_high 1]
    resistor_tab $column(RXA) $rx_high 1
    shape_rect metal3 [expr {$column(RXB) + 0.1}] [expr {$via_y - 0.4}] [expr {$column(RXA) + 0.9}] [expr {$via_y + 0.4}]
    set cross_y [expr {$rb_high + 1.2}]
    foreach name {RXD RXC} {
        resistor_tab $column($name) $rx_high 1
        shape_rect metal3 [expr {$column($name) + 0.1}] [expr {$via_y - 0.4}] [expr {$column($name) + 0.9}] [expr {$cross_y + 0.4}]
    }
    shape_rect metal3 [expr {$column(RXD) + 0.1}] [expr {$cross_y - 0.4}] [expr {$column(RXC) + 0.9}] [expr {$cross_y + 0.4}]

    # pcas from the upper head of RXE
    set x $column(RXE)
    resistor_tab $x $rx_high 1
    shape_rect metal3 [expr {$x + 0.1}] [expr {$via_y - 0.4}] [expr {$x + 0.9}] [expr {$via_y + 0.4}]
    shape_rect via3 [expr {$x + 0.18}] [expr {$via_y - 0.31}] [expr {$x + 0.82}] [expr {$via_y + 0.31}]
    lassign $line(pcas) y1 y2
    shape_rect metal4 [expr {$x + 0.1}] [expr {$via_y - 0.4}] [expr {$x + 0.9}] $y2
    shape_rect metal4 [expr {$x + 0.1}] $y1 $edge $y2

    # With an odd number of segments the pbias end is a lower head. It drops
    # on metal2 past the R_f joint to a Metal3 line under the heads, which
    # changes to Metal4 before the strap of the right dummy.
    set x $column(RXA)
    set dummy $column(DUMMY_R)
    set y1 [expr {$head_low - 2.25 - $pbias_width / 2.0}]
    set y2 [expr {$y1 + $pbias_width}]
    shape_rect metal2 [expr {$x + 0.07}] $y1 [expr {$x + 0.93}] $head_low
    shape_rect via2 [expr {$x + 0.18}] $y1 [expr {$x + 0.82}] $y2
    shape_rect metal3 [expr {$x + 0.1}] $y1 [expr {$dummy + 0.2}] $y2
    shape_rect via3 [expr {$dummy - 0.6}] $y1 [expr {$dummy + 0.2}] $y2
    shape_rect metal4 [expr {$dummy - 0.6}] $y1 $edge $y2
    shape_pin pbias metal4 [expr {$edge - 2.0}] $y1 $edge $y2

    # dummies: both heads on the vss line under the array
    foreach name {DUMMY_L DUMMY_R} {
        set x $column($name)
        set outside [expr {$name eq "DUMMY_L" ? $x - 1.6 : $x + 1.6}]
        resistor_tab $x $head_low -1
        resistor_tab $x $head_high 1
        shape_rect metal3 [expr {min($x + 0.1, $outside)}] [expr {$head_high + 0.8}] [expr {max($x + 0.9, $outside)}] [expr {$head_high + 1.6}]
        shape_rect metal3 [expr {min($x + 0.1, $outside)}] [expr {$head_low - 1.6}] [expr {max($x + 0.9, $outside)}] [expr {$head_low - 0.8}]
        shape_rect metal3 [expr {min($outside, $outside + 0.8 * ($name eq "DUMMY_L" ? 1 : -1))}] [expr {$head_low - 4.2}] [expr {max($outside, $outside + 0.8 * ($name eq "DUMMY_L" ? 1 : -1))}] [expr {$head_high + 1.6}]
    }
    shape_pin vss metal3 -1.6 [expr {$head_low - 4.2}] [expr {$right_end + 1.6}] [expr {$head_low - 3.0}]
}
