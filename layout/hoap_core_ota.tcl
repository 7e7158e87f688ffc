# -----------------------------------------------------------------------------
# hoap_core_ota.tcl   OTA group of the drawn core
# -----------------------------------------------------------------------------

# =============================================================================
# Helpers
# =============================================================================

proc ota_box {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc ota_pin {name x1 x2 top} {
    shape_pin $name metal3 $x1 [expr {$top - 2.0}] $x2 $top
}

# one nf 1 device of the kit, centred on (x, y)
proc ota_finger {device name w l x y} {
    ota_box $x $y $x $y
    magic::gencell sg13g2::$device $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr {abs($dy)}]]}
    select clear
}

# Via1 and Via2 stacked on a ring side where a bus of the ring's net crosses it
proc ota_tie {x1 yc h} {
    set x2 [expr {$x1 + 0.6}]
    set y1 [expr {$yc - $h / 2.0}]
    set y2 [expr {$yc + $h / 2.0}]
    shape_rect metal2 $x1 $y1 $x2 $y2
    shape_rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.1}] [expr {$x2 - 0.15}] [expr {$y2 - 0.1}]
    shape_rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.1}] [expr {$x2 - 0.15}] [expr {$y2 - 0.1}]
}

proc ota_extend {reachvar net y1 y2} {
    upvar $reachvar reach
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        set reach($net) [list $y1 $y2]
    }
}

# Metal3 bus from the farthest connection to its trunk, and the via onto it.
proc ota_bus {net yc h xs trunkvar reachvar} {
    upvar $trunkvar trunk $reachvar reach
    lassign $trunk($net) t1 t2
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    set y1 [expr {$yc - $h / 2.0}]
    set y2 [expr {$yc + $h / 2.0}]
    if {$t2 < $low} {
        shape_rect metal3 $t1 $y1 $high $y2
    } else {
        shape_rect metal3 $low $y1 $t2 $y2
    }
    shape_rect via2 [expr {$t1 + 0.1}] [expr {$y1 + 0.1}] [expr {$t2 - 0.1}] [expr {$y2 - 0.1}]
    ota_extend reach $net $y1 $y2
}

# One row of fingers at a fixed pitch. Drain and source strips drop onto the
# row's buses; gates climb on Metal2 stubs to the bus of their channel above or
# below the row; a dummy has its gate bar joined to both strips.
proc ota_row {device w l cy x0 pitch entries buses gates trunkvar reachvar} {
    upvar $trunkvar trunk $reachvar reach
    set strip     [expr {$l / 2.0 + 0.19}]
    set bar_inner [expr {$w / 2.0 + 0.075}]
    set bar_outer [expr {$w / 2.0 + 0.365}]
    set column 0
    foreach entry $entries {
        lassign $entry name drain gate source
        set cx [expr {$x0 + $column * $pitch}]
        ota_finger $device $name $w $l $cx $cy

        # strips
        foreach net [list $drain $source] x [list [expr {$cx - $strip}] [expr {$cx + $strip}]] {
            lassign [dict get $buses $net] yc h
            shape_rect via2 [expr {$x - 0.1}] [expr {$yc - $h / 2.0 + 0.1}] [expr {$x + 0.1}] [expr {$yc + $h / 2.0 - 0.1}]
            lappend reached($net) $x
        }

        # gate
        if {[string match DUMMY_* $name]} {
            shape_rect metal2 [expr {$cx - $strip - 0.1}] [expr {$cy + $w / 2.0 - 0.4}] \
                            [expr {$cx + $strip + 0.1}] [expr {$cy + $bar_outer}]
        } else {
            set yc [dict get $gates $gate]
            if {$yc > $cy} {
                shape_rect metal2 [expr {$cx - 0.3}] [expr {$cy + $bar_inner}] [expr {$cx + 0.3}] [expr {$yc + 0.3}]
            } else {
                shape_rect metal2 [expr {$cx - 0.3}] [expr {$yc - 0.3}] [expr {$cx + 0.3}] [expr {$cy - $bar_inner}]
            }
            shape_rect via2 [expr {$cx - 0.2}] [expr {$yc - 0.15}] [expr {$cx + 0.2}] [expr {$yc + 0.15}]
            lappend stubs($gate) $cx
        }
        incr column
    }

    # buses
    dict for {net spec} $buses {
        lassign $spec yc h
        ota_bus $net $yc $h $reached($net) trunk reach
    }
    foreach net [array names stubs] {
        ota_bus $net [dict get $gates $net] 0.6 $stubs($net) trunk reach
    }
}

# =============================================================================
# Group
# =============================================================================

proc draw_hoap_core_ota {} {
    load hoap_core_ota
    set saved_units [units]
    units microns

    # trunks: Metal2, x from and to
    array set trunk {
        vss    {0.75  2.25}
        vdd    {4.25  5.75}
        pbias  {7.70  8.30}
        vref   {10.20 10.80}
        pd     {12.70 13.30}
        tail   {85.00 85.60}
        y      {86.40 87.00}
        out    {87.80 88.40}
        x      {89.20 89.80}
    }

    # pins: x from and to along the top edge, in port order
    set pins {
        vdd    {3.50  6.50}
        vss    {0.00  3.00}
        vref   {9.50  11.50}
        pd     {12.00 14.00}
        out    {87.10 89.10}
        pbias  {7.00  9.00}
        z      {90.60 92.60}
    }

    set ring_left      15.0
    set ring           0.6
    set clearance      1.0
    set channel        2.4
    set well_margin    0.5
    set well_gap       2.5
    set nmos_gap       1.5
    set wide_pitch     9.4
    set pair_pitch     5.4
    set top            90.0

    # finger outlines of the kit's cells, PMOS with their well
    set wide_half_w    4.65
    set source_half_h  7.37
    set nmos_half_h    2.37
    set pair_half_w    2.65
    set pair_half_h    5.37
    set rz_height      58.66

    # Current sources and NMOS share one column grid; the pair's narrower
    # columns start at the same ring edge, which keeps pd short.
    set wide_x0    [expr {$ring_left + $ring + $clearance + $wide_half_w}]
    set pair_x0    [expr {$ring_left + $ring + $clearance + $pair_half_w}]
    set ring_right [expr {$wide_x0 + 6 * $wide_pitch + $wide_half_w + $clearance + $ring}]
    set pair_right [expr {$pair_x0 + 9 * $pair_pitch + $pair_half_w + $clearance + $ring}]

    # =========================================================================
    # NMOS: mirror load M3A/M3B and M6
    # =========================================================================

    # M3A and M3B side by side between dummies, M6 beside them and in the row below
    set nmos_bottom 0.1
    set row2_y      [expr {$nmos_bottom + $ring + $clearance + $nmos_half_h}]
    set x_gate      [expr {$row2_y + $nmos_half_h + $channel / 2.0}]
    set row1_y      [expr {$row2_y + 2 * $nmos_half_h + $channel}]
    set y_gate      [expr {$row1_y + $nmos_half_h + $channel / 2.0}]
    set nmos_top    [expr {$row1_y + $nmos_half_h + $channel + $ring}]

    set entries {
        {DUMMY_NMOS_1 vss vss vss} {M3A x y vss} {M3B y y vss} {DUMMY_NMOS_2 vss vss vss}
        {M6_1 out x vss} {M6_2 out x vss} {M6_3 out x vss}
    }
    set buses [dict create \
        y   [list [expr {$row1_y + 1.275}] 0.5] \
        x   [list [expr {$row1_y + 0.425}] 0.5] \
        out [list [expr {$row1_y - 0.425}] 0.5] \
        vss [list [expr {$row1_y - 1.275}] 0.5]]
    ota_row sg13_lv_nmos 4 8 $row1_y $wide_x0 $wide_pitch $entries $buses [dict create y $y_gate x $x_gate] trunk reach
    ota_tie $ring_left [expr {$row1_y - 1.275}] 0.5

    set entries {
        {DUMMY_NMOS_3 vss vss vss} {M6_4 out x vss} {M6_5 out x vss} {M6_6 out x vss}
        {M6_7 out x vss} {M6_8 out x vss} {DUMMY_NMOS_4 vss vss vss}
    }
    set buses [dict create \
        vss [list [expr {$row2_y + 0.6}] 0.8] \
        out [list [expr {$row2_y - 0.6}] 0.8]]
    ota_row sg13_lv_nmos 4 8 $row2_y $wide_x0 $wide_pitch $entries $buses [dict create x $x_gate] trunk reach
    ota_tie $ring_left [expr {$row2_y + 0.6}] 0.8

    shape_ring psd psc $ring_left $nmos_bottom $ring_right $nmos_top

    # =========================================================================
    # PMOS current sources: MT and M7
    # =========================================================================

    # MT in the middle column of both rows, M7 around it, a dummy at each end
    set well_bottom   [expr {$nmos_top + $nmos_gap}]
    set source_bottom [expr {$well_bottom + $well_margin}]
    set row2_y        [expr {$source_bottom + $ring + $clearance + $source_half_h}]
    set bias_gate     [expr {$row2_y + $source_half_h + $channel / 2.0}]
    set row1_y        [expr {$row2_y + 2 * $source_half_h + $channel}]
    set source_top    [expr {$row1_y + $source_half_h + $clearance + $ring}]

    set entries {
        {DUMMY_SOURCE_1 vdd vdd vdd} {M7_1 out pbias vdd} {M7_2 out pbias vdd} {MT_1 tail pbias vdd}
        {M7_3 out pbias vdd} {M7_4 out pbias vdd} {DUMMY_SOURCE_2 vdd vdd vdd}
    }
    set buses [dict create \
        vdd  [list [expr {$row1_y + 1.8}] 1.0] \
        out  [list $row1_y 1.0] \
        tail [list [expr {$row1_y - 1.8}] 1.0]]
    ota_row sg13_lv_pmos 14 8 $row1_y $wide_x0 $wide_pitch $entries $buses [dict create pbias $bias_gate] trunk reach
    ota_tie $ring_left [expr {$row1_y + 1.8}] 1.0

    set entries {
        {DUMMY_SOURCE_3 vdd vdd vdd} {M7_5 out pbias vdd} {M7_6 out pbias vdd} {MT_2 tail pbias vdd}
        {M7_7 out pbias vdd} {M7_8 out pbias vdd} {DUMMY_SOURCE_4 vdd vdd vdd}
    }
    set buses [dict create \
        tail [list [expr {$row2_y + 1.8}] 1.0] \
        out  [list $row2_y 1.0] \
        vdd  [list [expr {$row2_y - 1.8}] 1.0]]
    ota_row sg13_lv_pmos 14 8 $row2_y $wide_x0 $wide_pitch $entries $buses [dict create pbias $bias_gate] trunk reach
    ota_tie $ring_left [expr {$row2_y - 1.8}] 1.0

    shape_ring nsd nsc $ring_left $source_bottom $ring_right $source_top
    shape_rect nwell [expr {$ring_left - $well_margin}] $well_bottom [expr {$ring_right + $well_margin}] [expr {$source_top + $well_margin}]

    # =========================================================================
    # Input pair: M1A and M1B
    # =========================================================================

    # ABBA in the upper row and BAAB below it, so both halves share one
    # centroid; the well is on tail.
    set well_bottom [expr {$source_top + $well_margin + $well_gap}]
    set pair_bottom [expr {$well_bottom + $well_margin}]
    set low_gate    [expr {$pair_bottom + $ring + $channel / 2.0}]
    set row2_y      [expr {$pair_bottom + $ring + $channel + $pair_half_h}]
    set pd_gate     [expr {$row2_y + $pair_half_h + $channel / 2.0}]
    set row1_y      [expr {$row2_y + 2 * $pair_half_h + $channel}]
    set high_gate   [expr {$row1_y + $pair_half_h + $channel / 2.0}]
    set pair_top    [expr {$row1_y + $pair_half_h + $channel + $ring}]

    set entries {
        {DUMMY_PAIR_1 tail tail tail}
        {M1A_1 x vref tail} {M1B_1 y pd tail} {M1B_2 y pd tail} {M1A_2 x vref tail}
        {M1A_3 x vref tail} {M1B_3 y pd tail} {M1B_4 y pd tail} {M1A_4 x vref tail}
        {DUMMY_PAIR_2 tail tail tail}
    }
    set buses [dict create \
        x    [list [expr {$row1_y + 1.8}] 1.0] \
        y    [list $row1_y 1.0] \
        tail [list [expr {$row1_y - 1.8}] 1.0]]
    ota_row sg13_lv_pmos 10 4 $row1_y $pair_x0 $pair_pitch $entries $buses [dict create vref $high_gate pd $pd_gate] trunk reach
    ota_tie [expr {$pair_right - $ring}] [expr {$row1_y - 1.8}] 1.0

    set entries {
        {DUMMY_PAIR_3 tail tail tail}
        {M1B_5 y pd tail} {M1A_5 x vref tail} {M1A_6 x vref tail} {M1B_6 y pd tail}
        {M1B_7 y pd tail} {M1A_7 x vref tail} {M1A_8 x vref tail} {M1B_8 y pd tail}
        {DUMMY_PAIR_4 tail tail tail}
    }
    set buses [dict create \
        tail [list [expr {$row2_y + 1.8}] 1.0] \
        y    [list $row2_y 1.0] \
        x    [list [expr {$row2_y - 1.8}] 1.0]]
    ota_row sg13_lv_pmos 10 4 $row2_y $pair_x0 $pair_pitch $entries $buses [dict create vref $low_gate pd $pd_gate] trunk reach
    ota_tie [expr {$pair_right - $ring}] [expr {$row2_y + 1.8}] 1.0

    shape_ring nsd nsc $ring_left $pair_bottom $pair_right $pair_top
    shape_rect nwell [expr {$ring_left - $well_margin}] $well_bottom [expr {$pair_right + $well_margin}] [expr {$pair_top + $well_margin}]

    # =========================================================================
    # Nulling resistor RZ
    # =========================================================================

    # Upright beside the trunks, with its z head right under the z pin and its
    # x head on a Metal2 jog to the x trunk.
    set rz_x [expr {[lindex [dict get $pins z] 0] + 0.5}]
    set rz_y [expr {$top - 2.5 - $rz_height}]
    ota_box $rz_x $rz_y $rz_x $rz_y
    magic::gencell sg13g2::rppd RZ w 1 l 57.8 bar 0 guard 0
    select clear
    findlabel RZ/R1
    lassign [box values] head_x z_head
    findlabel RZ/R2
    lassign [box values] head_x x_head
    shape_rect via2   [expr {$head_x - 0.3}] [expr {$z_head - 0.11}] [expr {$head_x + 0.3}] [expr {$z_head + 0.11}]
    shape_rect metal3 [expr {$head_x - 0.4}] [expr {$z_head - 0.25}] [expr {$head_x + 0.4}] [expr {$top - 1.0}]
    lassign $trunk(x) t1 t2
    shape_rect metal2 [expr {$t1 + 0.3}] [expr {$x_head - 0.15}] [expr {$head_x - 0.1}] [expr {$x_head + 0.15}]
    ota_extend reach x [expr {$x_head - 0.15}] [expr {$x_head + 0.15}]

    # =========================================================================
    # Trunks and pins
    # =========================================================================

    dict for {net span} $pins {
        if {[info exists trunk($net)]} {
            ota_extend reach $net [expr {$top - 2.0}] [expr {$top - 0.2}]
        }
    }
    foreach net [array names trunk] {
        lassign $trunk($net) t1 t2
        lassign $reach($net) y1 y2
        shape_rect metal2 $t1 $y1 $t2 $y2
    }
    dict for {net span} $pins {
        lassign $span x1 x2
        if {[info exists trunk($net)]} {
            lassign $trunk($net) t1 t2
            shape_rect via2 [expr {$t1 + 0.1}] [expr {$top - 1.8}] [expr {$t2 - 0.1}] [expr {$top - 0.4}]
        }
        ota_pin $net $x1 $x2 $top
    }

    select clear
    units {*}$saved_units
}
