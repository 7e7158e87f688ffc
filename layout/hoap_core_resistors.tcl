# -----------------------------------------------------------------------------
# hoap_core_resistors.tcl   R_f string and R_b in one rppd array
# -----------------------------------------------------------------------------

# =============================================================================
# Array
# =============================================================================

# Every unit is 1 um wide and drawn in the same orientation, so that R_b and
# R_x track R_f. R_b sits in the middle of the row, centred on the R_f units,
# with R_x split two and two on either side of it and a dummy at each end of
# the row. The R_x units are longer than the bias slot is tall, so they stand
# here, in the surroundings of R_b, rather than in a row of their own.

set resistor_pitch    2.0
set resistor_width    1.0
set rf_length         175.6
set rb_length         175.0
set rx_length         193.0
set resistor_order    {DUMMY_L RF1 RF2 RF3 RF4 RF5 RXA RXB RB RXC RXD RF6 RF7 RF8 RF9 RF10 RF11 DUMMY_R}

# Metal4 lines out of the top of the array, R_x ends and R_b, each 1 um wide
# and stacked so that no line crosses another's riser
set exit_width        1.0
set exit_gap          0.6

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
    global exit_width exit_gap

    load hoap_core_resistors
    set head_low  0.19
    set head_high [expr {$rf_length + 0.71}]
    set rb_offset [expr {($rf_length - $rb_length) / 2.0}]
    set rx_high   [expr {$rx_length + 0.71}]

    # units
    set index 0
    foreach name $resistor_order {
        set x [expr {$index * $resistor_pitch}]
        switch -glob $name {
            RB      {set length $rb_length; set y $rb_offset}
            RX*     {set length $rx_length; set y 0}
            default {set length $rf_length; set y 0}
        }
        box ${x}um ${y}um ${x}um ${y}um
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

    # exit lines at the right edge, pcas lowest and q highest
    set right_end [expr {([llength $resistor_order] - 1) * $resistor_pitch + 1.0}]
    set edge [expr {$right_end + 1.6}]
    set pcas_y [expr {$rx_high + 1.2}]
    set line(pcas) [list [expr {$pcas_y - $exit_width / 2.0}] [expr {$pcas_y + $exit_width / 2.0}]]
    set low [expr {[lindex $line(pcas) 1] + $exit_gap}]
    set line(nr) [list $low [expr {$low + $exit_width}]]
    set low [expr {[lindex $line(nr) 1] + $exit_gap}]
    set line(q) [list $low [expr {$low + $exit_width}]]
    foreach net {nr q pcas} {
        lassign $line($net) y1 y2
        shape_pin $net metal4 [expr {$edge - 2.0}] $y1 $edge $y2
    }

    # R_b heads straight up to metal4, nr above the array and vss below it
    set x $column(RB)
    foreach {head direction net} [list [expr {$rb_offset + $rb_length + 0.71}] 1 nr [expr {$rb_offset + 0.19}] -1 vss] {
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

    # R_x string from q to pcas: bottom joints on the metal2 of the heads,
    # which leaves the R_f joint beneath them free, and the middle joint on
    # metal3 over R_b
    foreach {left right} {RXA RXB RXC RXD} {
        shape_rect metal2 [expr {$column($left) + 0.07}] [expr {$head_low - 0.185}] \
            [expr {$column($right) + 0.93}] [expr {$head_low + 0.185}]
    }
    set via_y [resistor_tab $column(RXB) $rx_high 1]
    resistor_tab $column(RXC) $rx_high 1
    shape_rect metal3 [expr {$column(RXB) + 0.1}] [expr {$via_y - 0.4}] [expr {$column(RXC) + 0.9}] [expr {$via_y + 0.4}]
    foreach {name net} {RXA q RXD pcas} {
        set x $column($name)
        resistor_tab $x $rx_high 1
        shape_rect metal3 [expr {$x + 0.1}] [expr {$via_y - 0.4}] [expr {$x + 0.9}] [expr {$via_y + 0.4}]
        shape_rect via3 [expr {$x + 0.18}] [expr {$via_y - 0.31}] [expr {$x + 0.82}] [expr {$via_y + 0.31}]
        lassign $line($net) y1 y2
        shape_rect metal4 [expr {$x + 0.1}] [expr {min($y1, $via_y - 0.4)}] [expr {$x + 0.9}] $y2
        shape_rect metal4 [expr {$x + 0.1}] $y1 $edge $y2
    }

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
