# -----------------------------------------------------------------------------
# hoap_core_bias.tcl   bias group of the drawn core
# -----------------------------------------------------------------------------

# =============================================================================
# Sizes
# =============================================================================

# Width and length in um. The pair devices (M1, M2A..M2D, M5, MPN, 40/4) are
# drawn as two halves each, the mirror devices (M3, M4, MQ, 14/8) as two
# halves and the mirror cascodes (M3C, M4C, 28/2 in two fingers) as four
# quarters.
array set bias_size {
    pair        {20    4}
    M2C         {20    2}
    MB2         {0.5   8}
    M5C         {10    8}
    MB5         {2     8}
    MPNC        {4     2}
    MS2         {4     0.13}
    MS3         {0.3   16}
    MS4         {0.3   16}
    MSF         {0.3   0.13}
    MS6         {0.3   0.13}
    MS7         {4     4}
    MS5         {0.15  12}
    MS5C        {0.3   2}
    mirror      {7     8}
    ML2         {3.5   8}
    ML5         {1     8}
    cascode     {7     2}
    ML2C        {7     2}
    ML5C        {2     2}
    MS1         {0.15  60}
    CPB         {18.3  18.3}
    CFF         {8.2   8.2}
}

# =============================================================================
# Helpers
# =============================================================================

proc bias_track {x1 x2 band} {
    shape_rect metal3 $x1 [lindex $band 0] $x2 [lindex $band 1]
}

# via2 from a track to a bus
proc bias_tap {bus band} {
    lassign $band y1 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set half [expr {max(0.15, ($y2 - $y1) / 2.0 - 0.1)}]
    shape_rect via2 [lindex $bus 0] [expr {$centre - $half}] [lindex $bus 1] [expr {$centre + $half}]
}

proc bias_bus {bus y1 y2} {
    shape_rect metal2 [lindex $bus 0] $y1 [lindex $bus 1] $y2
}

proc bias_stack {x1 y1 x2 y2} {
    shape_rect via1 $x1 $y1 $x2 $y2
    shape_rect via2 $x1 $y1 $x2 $y2
}

proc bias_band {origin low high} {
    return [list [expr {$origin + $low}] [expr {$origin + $high}]]
}

# band of a given height centred on y
proc bias_centred {y height} {
    return [list [expr {$y - $height / 2.0}] [expr {$y + $height / 2.0}]]
}

# Outline of an nf 1 cell of the kit without a guard ring: the channel runs
# across, so the cell is l + 0.68 um wide and w + 0.74 um tall, and a PMOS
# cell carries 0.31 um of n-well on either side.
proc bias_extent {type key} {
    global bias_size
    lassign $bias_size($key) w l
    set margin [expr {$type eq "pmos" ? 0.31 : 0.0}]
    return [list [expr {$l + 0.68 + 2 * $margin}] [expr {$w + 0.74}]]
}

proc bias_fet {type name key x y args} {
    global bias_device bias_size
    lassign $bias_size($key) w l
    set options {}
    if {[llength $args] > 0 && [lindex $args 0] eq "options"} {
        set options [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 {*}$options
    select cell $name
    foreach turn $args {
        {*}$turn
    }
    set bounds [box values]
    if {abs([lindex $bounds 0] - $x) > 0.001 || abs([lindex $bounds 1] - $y) > 0.001} {
        error "bias group: $name landed at $bounds"
    }
    set margin [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set bias_device($name) [concat $bounds $margin]
    select clear
}

proc bias_left {name} {
    global bias_device
    return [lindex $bias_device($name) 0]
}

proc bias_right {name} {
    global bias_device
    return [lindex $bias_device($name) 2]
}

# x of the metal2 source/drain strip
proc bias_strip_x {name side} {
    global bias_device
    lassign $bias_device($name) x1 - x2 - margin
    if {$side eq "left"} {
        return [expr {$x1 + $margin + 0.05}]
    }
    return [expr {$x2 - $margin - 0.25}]
}

# via2 onto a source/drain strip
proc bias_strip {name side y1 y2} {
    set x [bias_strip_x $name $side]
    shape_rect via2 $x $y1 [expr {$x + 0.2}] $y2
}

# via2 onto a gate bar
proc bias_gate {name end} {
    global bias_device
    lassign $bias_device($name) x1 y1 x2 y2 margin
    if {$end eq "top"} {
        set y [expr {$y2 - 0.295}]
    } else {
        set y [expr {$y1 + 0.005}]
    }
    shape_rect via2 [expr {$x1 + $margin + 0.55}] $y \
        [expr {$x2 - $margin - 0.55}] [expr {$y + 0.29}]
}

# via2 onto the left gate bar of a cell turned by 90 degrees, within a band
proc bias_bar {name band} {
    global bias_device
    set x [lindex $bias_device($name) 0]
    lassign $band y1 y2
    shape_rect via2 [expr {$x + 0.01}] [expr {$y1 + 0.05}] [expr {$x + 0.29}] [expr {$y2 - 0.05}]
    return [list [expr {$x + 0.01}] [expr {$x + 0.29}]]
}

# Reach a band from a strip: straight through a via2 when the band lies on
# the strip, otherwise by a metal2 tab out of the cell and a riser beside it.
# A short strip takes the tab at its middle, which keeps it clear of both
# gate bars. Returns the x span of the via.
proc bias_reach {name side band {mode any}} {
    global bias_device
    lassign $bias_device($name) x1 y1 x2 y2
    lassign $band b1 b2
    set centre [expr {($b1 + $b2) / 2.0}]
    set low [expr {$y1 + 0.4}]
    set high [expr {$y2 - 0.4}]
    set x [bias_strip_x $name $side]
    if {$centre - 0.15 >= $low + 0.05 && $centre + 0.15 <= $high - 0.05} {
        shape_rect via2 $x [expr {$centre - 0.15}] [expr {$x + 0.2}] [expr {$centre + 0.15}]
        return [list $x [expr {$x + 0.2}]]
    }
    if {$mode eq "direct"} {
        error "bias group: band $band is off the $side strip of $name"
    }
    if {$y2 - $y1 < 1.2} {
        set tab [expr {($y1 + $y2) / 2.0}]
    } else {
        set tab [expr {max($low + 0.22, $high - 0.5)}]
    }
    if {$side eq "left"} {
        set riser [list [expr {$x - 0.6}] [expr {$x - 0.3}]]
        shape_rect metal2 [lindex $riser 0] [expr {$tab - 0.15}] [expr {$x + 0.2}] [expr {$tab + 0.15}]
    } else {
        set riser [list [expr {$x + 0.5}] [expr {$x + 0.8}]]
        shape_rect metal2 $x [expr {$tab - 0.15}] [lindex $riser 1] [expr {$tab + 0.15}]
    }
    lassign $riser r1 r2
    shape_rect metal2 $r1 [expr {min($tab - 0.15, $b1)}] $r2 [expr {max($tab + 0.15, $b2)}]
    shape_rect via2 $r1 [expr {$centre - 0.15}] $r2 [expr {$centre + 0.15}]
    return $riser
}

# Reach a band from the gate: a metal2 spine from the top bar down over the
# channel, or up out of the cell. Returns the x span of the via. A cell drawn
# without gate vias has a metal1 spine up to a via stack instead, and its
# lower gate pad is lengthened to the Metal1 area of M1.d.
proc bias_spine {name band {layer metal2}} {
    global bias_device
    lassign $bias_device($name) x1 y1 x2 y2
    lassign $band b1 b2
    set centre [expr {($b1 + $b2) / 2.0}]
    set x [expr {($x1 + $x2) / 2.0}]
    if {$layer eq "metal1"} {
        shape_rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] [expr {$y1 + 0.23}]
        shape_rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.23}] [expr {$x + 0.13}] $b2
        bias_stack [expr {$x - 0.2}] [expr {$centre - 0.2}] [expr {$x + 0.2}] [expr {$centre + 0.2}]
        return [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
    }
    set bar [expr {$y2 - 0.295}]
    shape_rect metal2 [expr {$x - 0.15}] [expr {min($bar, $b1)}] [expr {$x + 0.15}] [expr {max($y2 - 0.005, $b2)}]
    shape_rect via2 [expr {$x - 0.15}] [expr {$centre - 0.15}] [expr {$x + 0.15}] [expr {$centre + 0.15}]
    return [list [expr {$x - 0.15}] [expr {$x + 0.15}]]
}

# The source and drain metal1 of a cell narrower than 0.5 um is below the
# Metal1 area of M1.d, so it is lengthened out of the cell on both sides.
proc bias_widen {name} {
    global bias_device
    lassign $bias_device($name) x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach {outer inner} [list [expr {$x1 - 0.2}] [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [expr {$x2 + 0.2}]] {
        shape_rect metal1 $outer [expr {$middle - 0.105}] $inner [expr {$middle + 0.105}]
    }
}

proc bias_ptap {x1 y1 x2 y2} {
    shape_rect psd $x1 $y1 $x2 $y2
    shape_rect metal1 $x1 $y1 $x2 $y2
    shape_rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc bias_ntap {x1 y1 x2 y2} {
    shape_rect nsd $x1 $y1 $x2 $y2
    shape_rect metal1 $x1 $y1 $x2 $y2
    shape_rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc bias_ring {kind x1 y1 x2 y2} {
    set width 0.6
    bias_$kind $x1 $y1 $x2 [expr {$y1 + $width}]
    bias_$kind $x1 [expr {$y2 - $width}] $x2 $y2
    bias_$kind $x1 $y1 [expr {$x1 + $width}] $y2
    bias_$kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc bias_pin {net x1 y1 x2 y2} {
    shape_pin $net metal3 $x1 $y1 $x2 $y2
}

# record a via on a net's track, and the band it sits in
proc bias_join {runsvar net band span} {
    upvar $runsvar runs
    lappend runs($net) [list $band $span]
}

# One metal3 track per net and band, from its outermost via to the bus, or
# between its vias when the net has no bus. The y reach of each bus is kept
# in extentvar.
proc bias_draw_runs {runsvar busvar extentvar} {
    upvar $runsvar runs $busvar bus $extentvar extent
    foreach net [array names runs] {
        set bands {}
        foreach entry $runs($net) {
            lassign $entry band span
            dict lappend bands $band {*}$span
        }
        dict for {band xs} $bands {
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {[info exists bus($net)]} {
                lassign $bus($net) b1 b2
                if {$b1 > $high} {
                    set high $b2
                } else {
                    set low $b1
                }
                bias_tap $bus($net) $band
                lassign $band y1 y2
                if {[info exists extent($net)]} {
                    lassign $extent($net) e1 e2
                    set extent($net) [list [expr {min($e1, $y1)}] [expr {max($e2, $y2)}]]
                } else {
                    set extent($net) $band
                }
            }
            bias_track [expr {$low - 0.05}] [expr {$high + 0.05}] $band
        }
    }
    array unset runs
}

# =============================================================================
# Group
# =============================================================================

proc draw_hoap_core_bias {} {
    global bias_device bias_size
    array unset bias_device
    load hoap_core_bias

    # Clear the cell first, in case load found a saved copy.
    select top cell
    foreach instance [instance list children] {
        select cell $instance
        delete
    }
    select top cell
    erase *
    erase labels
    select clear

    # =========================================================================
    # Floor plan
    # =========================================================================

    set ring        0.6
    set column      2.8
    set pitch       5.68
    set row_gap     1.2
    set row2_gap    1.6
    set slot_gap    1.2
    set bus_pitch   1.2
    set bus_width   0.6
    set pin_height  2.0

    lassign [bias_extent nmos pair] pair_width pair_height
    set row0   [expr {$ring + 0.95}]
    set strip1 [expr {$row0 + $pair_height + 0.76}]
    set row1   [expr {$strip1 + $ring + 1.1}]
    set strip2 [expr {$row1 + $pair_height + 0.76}]
    set row2   [expr {$strip2 + $ring + $row_gap}]

    # cascodes, boosters and the short start-up devices from the left: drain
    # strip, source strip, gate and generator options. M5C stands first, on
    # the ibdac bus, and the tall M2C next to it, so that the low devices
    # after it leave room above the row's bands. MS2 has one gate contact,
    # because its lower gate pad alone is below the Metal2 area of M2.d, and
    # MS6 and MSF have no gate vias, whose metal comes too close to their
    # source and drain.
    set row2_devices {
        M5C   {ibdac  x5           g5}
        M2C   {pm     x2           g2}
        MB5   {vss    g5           x5}
        MB2   {vss    g2           x2}
        MPNC  {pcas   xpn          g5}
        MS2   {kick   vss_startup  sense  {botc 0}}
        MS6   {sense  vss_startup  sense  {viagate 0}}
        MSF   {kfoot  vss_startup  kick   {viagate 0}}
        MS7   {vss    vss          sense}
    }
    set x $column
    set row2_height 0.0
    foreach {name nets} $row2_devices {
        lassign [bias_extent nmos $name] width height
        set row2_x($name) $x
        set x [expr {$x + $width + $row2_gap}]
        set row2_height [expr {max($row2_height, $height)}]
    }
    set row2_right [expr {$x - $row2_gap + 0.8}]

    # Net bands across row 2, and the start-up pull-downs side by side above
    # them from MB5 on, with bands of their own higher still. The pull-downs
    # reach down to their foot, kfoot, on the top band of row 2.
    set row2_bands {
        vss          2.0
        x5           3.0
        g5           4.0
        x2           5.0
        g2           6.0
        xpn          7.0
        pcas         8.0
        pm           9.0
        kick         10.0
        vss_startup  11.0
        sense        12.0
        kfoot        13.0
    }
    set row3_devices {
        MS3   {pm     kfoot  kick}
        MS4   {pcas   kfoot  kick}
    }
    set row3_bands {
        pm           2.0
        kick         3.0
        pcas         4.0
    }
    set row3 [expr {$row2 + [lindex $row2_bands end] + 1.0}]
    set x $row2_x(MB5)
    foreach {name nets} $row3_devices {
        lassign [bias_extent nmos $name] width height
        set row3_x($name) $x
        set x [expr {$x + $width + $row2_gap}]
    }
    set row3_right [expr {$x - $row2_gap + 0.8}]
    set row3_top [expr {$row3 + [lindex $row3_bands end] + 0.25}]

    set pair_right [expr {$column + 8 * $pitch + $pair_width}]
    set nring_right [expr {max($row2_right, $row3_right, $pair_right) + 0.8 + $ring}]
    set nring_top [expr {max($row2 + $row2_height, $row3_top) + 1.0 + $ring}]
    set nring [list 0.05 0.05 $nring_right $nring_top]

    # channel buses between the NMOS and PMOS rings, left to right
    set x [expr {$nring_right + 0.8}]
    foreach net {x2 x5 xpn vss_startup vn g2 pcas g5 kick sense pm pbias y3 y4} {
        set bus($net) [list $x [expr {$x + $bus_width}]]
        set x [expr {$x + $bus_pitch}]
    }
    set nr_bus    {1.2 1.8}
    set ibdac_bus [list [expr {$column - 0.6}] [expr {$column + 0.2}]]

    # PMOS column: two cascode columns and the mirror, then the pull-ups
    set well_left [expr {[lindex $bus(y4) 1] + 0.8}]
    set wring_left [expr {$well_left + 0.4}]
    lassign [bias_extent pmos cascode] cascode_width cascode_height
    lassign [bias_extent pmos mirror] mirror_width mirror_height
    set cascode_a [expr {$wring_left + $ring + 1.0}]
    set cascode_b [expr {$cascode_a + $cascode_width + 0.1}]
    set mirror_x  [expr {$cascode_b + $cascode_width + 0.1}]
    set mirror_right [expr {$mirror_x + $mirror_width}]
    set vdd_bus [list [expr {$mirror_right - 0.5}] $mirror_right]
    set start_x [list [expr {$mirror_right + 0.8}] [expr {$mirror_right + 2.0}] [expr {$mirror_right + 3.2}]]
    set wring_right [expr {[lindex $start_x end] + 0.92 + 1.0 + $ring}]
    set wring_bottom 0.4

    # =========================================================================
    # NMOS pair, K = 4
    # =========================================================================

    # M1, M5, MPN and M2A..M2D are each split into two 20/4 halves, one per
    # row, mirrored about the array centre. Every device then has its centroid
    # at the centre of the array, with M1 in the middle and M5 and MPN beside
    # it.
    set lower {DUMMY_PAIR_1 M2D_2 M2C2_2 M5_2 M1_2 MPN_2 M2B_2 M2A_2 DUMMY_PAIR_2}
    set upper {DUMMY_PAIR_3 M2A_1 M2B_1 MPN_1 M1_1 M5_1 M2C2_1 M2D_1 DUMMY_PAIR_4}

    foreach row [list $row0 $row1] names [list $lower $upper] {
        set index 0
        foreach name $names {
            bias_fet nmos $name pair [expr {$column + $index * $pitch}] $row
            incr index
        }
        set dummy_left  [lindex $names 0]
        set dummy_right [lindex $names end]
        set first       [bias_left [lindex $names 1]]
        set last        [bias_right [lindex $names end-1]]

        # dummies tied to the ring
        set tie_low  [expr {$row + $pair_height - 0.54}]
        set tie_high [expr {$row + $pair_height + 0.01}]
        shape_rect metal1 [lindex $nring 0] $tie_low [bias_right $dummy_left] $tie_high
        shape_rect metal1 [bias_left $dummy_right] $tie_low [lindex $nring 2] $tie_high

        # tracks
        set xpn_band [bias_band $row  3.0  4.0]
        set vss_band [bias_band $row  7.5  8.5]
        set x5_band  [bias_band $row 10.5 11.5]
        set nr_band  [bias_band $row 13.5 14.5]
        set x2_band  [bias_band $row 16.5 17.5]
        set vn_band  [bias_band $row 19.55 20.9]
        bias_track [bias_left $dummy_left] [bias_right $dummy_right] $vss_band
        bias_track $first [lindex $bus(xpn) 1] $xpn_band
        bias_track $first [lindex $bus(x5) 1] $x5_band
        bias_track [lindex $nr_bus 0] $last $nr_band
        bias_track $first [lindex $bus(x2) 1] $x2_band
        bias_track $first [lindex $bus(vn) 1] $vn_band
        lappend pair_reach(xpn) {*}$xpn_band
        lappend pair_reach(x5) {*}$x5_band
        lappend pair_reach(x2) {*}$x2_band
        lappend pair_reach(vn) {*}$vn_band

        # device contacts
        set xpn_via [bias_band $row  3.1  3.9]
        set vss_via [bias_band $row  7.6  8.4]
        set x5_via  [bias_band $row 10.6 11.4]
        set nr_via  [bias_band $row 13.6 14.4]
        set x2_via  [bias_band $row 16.6 17.4]
        set vn_via  [bias_band $row 19.7 20.2]
        bias_strip $dummy_left  left  {*}$vss_via
        bias_strip $dummy_right right {*}$vss_via
        foreach name [lrange $names 1 end-1] {
            bias_gate $name top
            switch -glob $name {
                M1_* {
                    bias_strip $name left  {*}$vn_via
                    bias_strip $name right {*}$vss_via
                }
                M5_* {
                    bias_strip $name left  {*}$x5_via
                    bias_strip $name right {*}$vss_via
                }
                MPN_* {
                    bias_strip $name left  {*}$xpn_via
                    bias_strip $name right {*}$vss_via
                }
                default {
                    bias_strip $name left  {*}$x2_via
                    bias_strip $name right {*}$nr_via
                }
            }
        }

        # bus contacts
        foreach net {xpn x5 x2 vn} band [list $xpn_band $x5_band $x2_band $vn_band] {
            bias_tap $bus($net) $band
        }
        bias_tap $nr_bus $nr_band
    }

    # =========================================================================
    # Cascodes, boosters and start-up
    # =========================================================================

    # Rows of single devices with a band for each net across the row and out
    # to its bus. A strip that does not reach its band climbs beside its
    # cell, and a gate runs down over its channel or up out of the cell.
    foreach {net offset} $row2_bands {
        set row2_band($net) [bias_centred [expr {$row2 + $offset}] 0.5]
    }
    foreach {net offset} $row3_bands {
        set row3_band($net) [bias_centred [expr {$row3 + $offset}] 0.5]
    }
    foreach row {row2 row3} {
        foreach {name nets} [set ${row}_devices] {
            lassign $nets left right gate options
            set x [set ${row}_x($name)]
            bias_fet nmos $name $name $x [set $row] options $options
            set bands [concat [array get row2_band] [array get ${row}_band]]
            if {$left eq "ibdac"} {
                set ibdac_low [expr {$row2 + 0.4}]
            } else {
                set band [dict get $bands $left]
                bias_join runs $left $band [bias_reach $name left $band]
            }
            set band [dict get $bands $right]
            bias_join runs $right $band [bias_reach $name right $band]
            set band [dict get $bands $gate]
            set layer [expr {[dict exists $options viagate] ? "metal1" : "metal2"}]
            bias_join runs $gate $band [bias_spine $name $band $layer]
            if {[lindex $bias_size($name) 0] < 0.5} {
                bias_widen $name
            }
        }
    }

    # vss out to the left side of the ring
    set x1 [lindex $nring 0]
    bias_join runs vss $row2_band(vss) [list $x1 [expr {$x1 + $ring}]]
    bias_stack [expr {$x1 + 0.1}] [lindex $row2_band(vss) 0] [expr {$x1 + $ring - 0.1}] [lindex $row2_band(vss) 1]
    bias_draw_runs runs bus extent

    # =========================================================================
    # Substrate ties
    # =========================================================================

    bias_ring ptap {*}$nring
    foreach y [list $strip1 $strip2] {
        bias_ptap [lindex $nring 0] $y [lindex $nring 2] [expr {$y + $ring}]
    }

    # =========================================================================
    # PMOS mirror and cascodes
    # =========================================================================

    # Slots from the bottom, each a cascode in two columns beside its mirror
    # device: M3 and M4 around MQ, with ML2 and ML5 in the middle, between
    # dummy slots. Every device has its drain strip on the left.
    set slots {
        {DUMMY_CASCODE_1 DUMMY_CASCODE_2 DUMMY_MIRROR_1}
        {M4C_1           M4C_2           M4_1}
        {M3C_1           M3C_2           M3_1}
        {-               -               MQ_1}
        {-               ML2C            ML2}
        {-               ML5C            ML5}
        {-               -               MQ_2}
        {M3C_3           M3C_4           M3_2}
        {M4C_3           M4C_4           M4_2}
        {DUMMY_CASCODE_3 DUMMY_CASCODE_4 DUMMY_MIRROR_2}
    }
    array set branch {
        M4  {y4  vn}
        M3  {y3  pm}
        ML2 {yl2 g2}
        ML5 {yl5 g5}
        MQ  {pbias pbias}
    }
    set gate_taps {1 4 8}
    set cascode_taps {1 8}

    set y [expr {$wring_bottom + $ring + 1.0}]
    set index 0
    foreach slot $slots {
        set height 0.0
        foreach name $slot x [list $cascode_a $cascode_b $mirror_x] {
            if {$name eq "-"} {
                continue
            }
            switch -glob $name {
                DUMMY_CASCODE_* - M4C_* - M3C_* {set key cascode}
                DUMMY_MIRROR_* - M4_* - M3_* - MQ_* {set key mirror}
                default {set key $name}
            }
            bias_fet pmos $name $key $x $y
            set height [expr {max($height, [lindex [bias_extent pmos $key] 1])}]
        }
        set slot_base($index) $y
        set slot_height($index) $height
        set y [expr {$y + $height + $slot_gap}]
        incr index
    }
    set column_top [expr {$y - $slot_gap}]
    set wring_top [expr {$column_top + 1.0 + $ring}]

    # bands of a slot: the mirror drain, the cascode drains, the mirror gate
    # line and the cascode gate line
    for {set index 1} {$index < 9} {incr index} {
        set base $slot_base($index)
        if {$slot_height($index) > 5.0} {
            set slot_band(source,$index)  [bias_centred [expr {$base + 1.25}] 0.5]
            set slot_band(drain,$index)   [bias_centred [expr {$base + 2.75}] 0.5]
            set slot_band(mirror,$index)  [bias_centred [expr {$base + 4.25}] 0.5]
            set slot_band(cascode,$index) [bias_centred [expr {$base + 5.75}] 0.5]
        } else {
            set slot_band(source,$index) [bias_centred [expr {$base + 0.65}] 0.3]
            set slot_band(drain,$index)  [bias_centred [expr {$base + $slot_height($index) - 0.65}] 0.3]
        }
    }

    for {set index 1} {$index < 9} {incr index} {
        lassign [lindex $slots $index] first second mirror
        if {![regexp {^(M[0-9]|ML[0-9]|MQ)} $mirror stem]} {
            error "bias group: no branch for $mirror"
        }
        lassign $branch($stem) source drain
        if {$stem ni {M3 M4}} {
            set source $source,$index
        }
        if {$stem eq "MQ"} {
            bias_join runs pbias $slot_band(drain,$index) [bias_reach $mirror left $slot_band(drain,$index) direct]
            bias_join runs pbias $slot_band(drain,$index) [bias_spine $mirror $slot_band(drain,$index)]
            continue
        }
        bias_join runs $source $slot_band(source,$index) \
            [bias_reach $mirror left $slot_band(source,$index) direct]
        foreach name [list $first $second] {
            if {$name eq "-"} {
                continue
            }
            bias_join runs $source $slot_band(source,$index) \
                [bias_reach $name right $slot_band(source,$index) direct]
            bias_join runs $drain $slot_band(drain,$index) \
                [bias_reach $name left $slot_band(drain,$index) direct]
        }
    }

    # gate lines: the mirror's in three pieces around the MQ slots, the
    # cascodes' through the whole column
    set line_bottom [expr {$slot_base(1) + 0.005}]
    set line_top [expr {$slot_base(8) + $slot_height(8) - 0.005}]
    foreach x [list $cascode_a $cascode_b] {
        set centre [expr {$x + $cascode_width / 2.0}]
        shape_rect metal2 [expr {$centre - 0.15}] $line_bottom [expr {$centre + 0.15}] $line_top
        foreach index $cascode_taps {
            set span [list [expr {$centre - 0.15}] [expr {$centre + 0.15}]]
            shape_rect via2 [lindex $span 0] [lindex $slot_band(cascode,$index) 0] \
                [lindex $span 1] [lindex $slot_band(cascode,$index) 1]
            bias_join runs pcas $slot_band(cascode,$index) $span
        }
    }
    set centre [expr {$mirror_x + $mirror_width / 2.0}]
    set span [list [expr {$centre - 0.15}] [expr {$centre + 0.15}]]
    foreach {low high} {1 2 4 5 7 8} tap $gate_taps {
        shape_rect metal2 [lindex $span 0] [expr {$slot_base($low) + 0.005}] \
            [lindex $span 1] [expr {$slot_base($high) + $slot_height($high) - 0.005}]
        shape_rect via2 [lindex $span 0] [lindex $slot_band(mirror,$tap) 0] \
            [lindex $span 1] [lindex $slot_band(mirror,$tap) 1]
        bias_join runs pm $slot_band(mirror,$tap) $span
    }

    # dummy slots tied to vdd, and the mirror sources on one bus
    set dummy_left [expr {$wring_left + $ring}]
    set dummy_right [expr {$mirror_right - 0.31}]
    shape_rect metal1 $dummy_left [expr {$wring_bottom + $ring}] $dummy_right [expr {$slot_base(0) + 0.55}]
    shape_rect metal1 $dummy_left [expr {$slot_base(9) + $slot_height(9) - 0.55}] $dummy_right [expr {$wring_top - $ring}]
    bias_bus $vdd_bus $wring_bottom $wring_top
    foreach y [list $wring_bottom [expr {$wring_top - $ring}]] {
        shape_rect via1 [lindex $vdd_bus 0] [expr {$y + 0.05}] [lindex $vdd_bus 1] [expr {$y + $ring - 0.05}]
    }

    # =========================================================================
    # Start-up pull-up
    # =========================================================================

    # Draw the end pads of the 0.15/60 devices without the generator's vias,
    # whose metal sits too close to the gate bars, and extend them in metal1.
    # The upper end lies in the gap between the M3 and M4 slots, so that the
    # kick line crosses the column clear of every slot's bands.
    lassign $start_x xa xb xc
    # The turned cell is l + 1.36 um long.
    set pullup_length [expr {[lindex $bias_size(MS1) 1] + 1.36}]
    set upper_end [expr {$slot_base(8) - $slot_gap / 2.0 - 0.35}]
    set start_y [expr {$upper_end - $pullup_length}]
    set options {viasrc 0 viadrn 0}
    bias_fet pmos MS1A MS1 $xa $start_y options $options {clockwise 90}
    bias_fet pmos MS1B MS1 $xb $start_y options $options {clockwise 90} upsidedown
    bias_fet pmos MS1C MS1 $xc $start_y options $options {clockwise 90}
    set ca [expr {$xa + 0.46}]
    set cb [expr {$xb + 0.46}]
    set cc [expr {$xc + 0.46}]

    # pu1 above, pu2 below
    foreach c [list $ca $cb $cc] {
        shape_rect metal1 [expr {$c - 0.08}] [expr {$upper_end - 0.45}] \
            [expr {$c + 0.08}] [expr {$upper_end + 0.5}]
    }
    shape_rect metal1 [expr {$ca - 0.08}] [expr {$upper_end + 0.1}] \
        [expr {$cb + 0.08}] [expr {$upper_end + 0.5}]
    foreach c [list $cb $cc] {
        shape_rect metal1 [expr {$c - 0.08}] [expr {$start_y - 0.5}] \
            [expr {$c + 0.08}] [expr {$start_y + 0.45}]
    }
    shape_rect metal1 [expr {$cb - 0.08}] [expr {$start_y - 0.5}] \
        [expr {$cc + 0.08}] [expr {$start_y - 0.1}]

    # MS1A source to the ring
    shape_rect metal1 [expr {$ca - 0.08}] $wring_bottom \
        [expr {$ca + 0.08}] [expr {$start_y + 0.45}]

    # kick from MS1C across the column
    set kick_band [list [expr {$upper_end + 0.1}] [expr {$upper_end + 0.6}]]
    bias_stack [expr {$cc - 0.25}] [lindex $kick_band 0] [expr {$cc + 0.25}] [lindex $kick_band 1]
    bias_join runs kick $kick_band [list [expr {$cc - 0.25}] [expr {$cc + 0.25}]]

    # Gates to vss from the right side of the NMOS ring, in the gap above the
    # dummy slot. The gate bar of a turned cell starts 0.79 um in from its end.
    set vss_band [bias_centred [expr {$slot_base(1) - $slot_gap / 2.0}] 0.5]
    if {[lindex $vss_band 0] < $start_y + 0.84} {
        error "bias group: the pull-up gate line misses the gate bars"
    }
    set x2 [lindex $nring 2]
    bias_track [expr {$x2 - $ring}] [expr {$cc + 0.5}] $vss_band
    bias_stack [expr {$x2 - $ring + 0.1}] [expr {[lindex $vss_band 0] + 0.05}] \
        [expr {$x2 - 0.1}] [expr {[lindex $vss_band 1] - 0.05}]
    foreach name {MS1A MS1B MS1C} {
        bias_bar $name $vss_band
    }

    # =========================================================================
    # Start-up sense
    # =========================================================================

    # MS5 above MS1A and MS5C above MS1B, turned and without end-pad vias like
    # the pull-up, their gates on the pm and pcas bands of the top M4 slot.
    # ys joins their lower ends, and sense leaves the top of MS5C in the gap
    # above the slot.
    set sense_y [expr {$slot_base(8) + 1.0}]
    set cascode_y [expr {$slot_base(8) + 4.0}]
    bias_fet pmos MS5 MS5 $xa $sense_y options $options {clockwise 90}
    bias_fet pmos MS5C MS5C [expr {$cb - 0.52}] $cascode_y options $options {clockwise 90}
    bias_join runs pm $slot_band(mirror,8) [bias_bar MS5 $slot_band(mirror,8)]
    bias_join runs pcas $slot_band(cascode,8) [bias_bar MS5C $slot_band(cascode,8)]

    # ys below, vdd from the top of MS5 to the ring
    set ys_low [expr {$sense_y - 0.45}]
    shape_rect metal1 [expr {$ca - 0.08}] $ys_low [expr {$ca + 0.08}] [expr {$sense_y + 0.45}]
    shape_rect metal1 [expr {$ca - 0.08}] $ys_low [expr {$cb + 0.08}] [expr {$sense_y - 0.05}]
    shape_rect metal1 [expr {$cb - 0.08}] $ys_low [expr {$cb + 0.08}] [expr {$cascode_y + 0.45}]
    shape_rect metal1 [expr {$ca - 0.08}] [expr {[lindex $bias_device(MS5) 3] - 0.45}] \
        [expr {$ca + 0.08}] $wring_top

    # sense from the top of MS5C
    set sense_band [bias_centred [expr {$slot_base(9) - $slot_gap / 2.0}] 0.5]
    shape_rect metal1 [expr {$cb - 0.08}] [expr {[lindex $bias_device(MS5C) 3] - 0.45}] \
        [expr {$cb + 0.08}] [lindex $sense_band 1]
    bias_stack [expr {$cb - 0.25}] [lindex $sense_band 0] [expr {$cb + 0.25}] [lindex $sense_band 1]
    bias_join runs sense $sense_band [list [expr {$cb - 0.25}] [expr {$cb + 0.25}]]
    bias_draw_runs runs bus extent

    # well and ring
    set wring [list $wring_left $wring_bottom $wring_right $wring_top]
    bias_ring ntap {*}$wring
    shape_rect nwell $well_left [expr {$wring_bottom - 0.4}] [expr {$wring_right + 0.4}] [expr {$wring_top + 0.4}]

    # =========================================================================
    # Supply capacitor CPB
    # =========================================================================

    # Above the NMOS ring, its top plate on pbias and its bottom plate on vdd.
    # Both leave on the right through via stacks: the top plate onto the
    # pbias bus below its pin, the bottom plate onto the top of the PMOS ring.
    lassign $bias_size(CPB) cpb_w cpb_l
    set cpb_cell [expr {$cpb_w + 1.2}]
    set cpb_x [expr {$nring_right - $cpb_cell}]
    set cpb_y [expr {$nring_top + 1.0}]
    box ${cpb_x}um ${cpb_y}um ${cpb_x}um ${cpb_y}um
    magic::gencell sg13g2::cap_cmim CPB w $cpb_w l $cpb_l lmax 75 wmax 75
    select clear
    set top [expr {max($cpb_y + $cpb_cell, $wring_top + $pin_height)}]
    set pin_low [expr {$top - $pin_height}]

    # top plate: TopMetal1 tab out to a pad over the pbias bus
    set pad_x [expr {([lindex $bus(pbias) 0] + [lindex $bus(pbias) 1]) / 2.0}]
    set pad_y [expr {$pin_low - 2.5}]
    shape_rect metal6 [expr {$cpb_x + $cpb_cell - 5.0}] [expr {$pad_y - 1.5}] [expr {$pad_x + 1.5}] [expr {$pad_y + 1.5}]
    shape_rect via5   [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    shape_rect metal5 [expr {$pad_x - 1.2}] [expr {$pad_y - 1.2}] [expr {$pad_x + 1.2}] [expr {$pad_y + 1.2}]
    shape_rect via4   [expr {$pad_x - 0.8}] [expr {$pad_y - 0.8}] [expr {$pad_x + 0.8}] [expr {$pad_y + 0.8}]
    shape_rect metal4 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    shape_rect via3   [expr {$pad_x - 0.3}] [expr {$pad_y - 0.4}] [expr {$pad_x + 0.3}] [expr {$pad_y + 0.4}]
    shape_rect via2   [lindex $bus(pbias) 0] [expr {$pad_y - 0.4}] [lindex $bus(pbias) 1] [expr {$pad_y + 0.4}]

    # bottom plate: Metal5 tab out to a stack on the ring, right of the vdd pin
    set vdd_pin [list [expr {$wring_left + 1.0}] [expr {$wring_left + 7.0}]]
    set tab_y [expr {$cpb_y + 3.0}]
    set vdd_x [expr {[lindex $vdd_pin 1] + 2.5}]
    set vdd_y [expr {$wring_top - $ring / 2.0}]
    shape_rect metal5 [expr {$cpb_x + $cpb_cell - 0.6}] [expr {$tab_y - 1.2}] [expr {$vdd_x + 1.2}] [expr {$tab_y + 1.2}]
    shape_rect metal5 [expr {$vdd_x - 1.2}] [expr {$tab_y - 1.2}] [expr {$vdd_x + 1.2}] [expr {$vdd_y + 1.2}]
    shape_rect via4   [expr {$vdd_x - 0.8}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.8}] [expr {$vdd_y + 0.8}]
    shape_rect metal4 [expr {$vdd_x - 1.0}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 1.0}] [expr {$vdd_y + 1.0}]
    shape_rect via3   [expr {$vdd_x - 0.8}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.8}] [expr {$vdd_y + 0.2}]
    bias_stack        [expr {$vdd_x - 0.8}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.8}] [expr {$vdd_y + 0.2}]

    # =========================================================================
    # Feed-forward capacitor CFF
    # =========================================================================

    # Above the NMOS ring next to the nr bus, top plate on nr and bottom
    # plate on vdd. Its capacitance is part of the bias design, so the top
    # plate comes down through one stack onto the nr bus and nr gains no
    # run beside another line. The bottom plate covers the vss pin, which
    # only adds to the decoupling of the supply.
    lassign $bias_size(CFF) cff_w cff_l
    set cff_cell [expr {$cff_w + 1.2}]
    set cff_x 3.3
    set cff_y [expr {$nring_top + 1.0}]
    if {$cff_x + $cff_cell > $cpb_x - 2.0} {
        error "bias group: CFF runs into CPB"
    }
    box ${cff_x}um ${cff_y}um ${cff_x}um ${cff_y}um
    magic::gencell sg13g2::cap_cmim CFF w $cff_w l $cff_l lmax 75 wmax 75
    select clear

    # Top plate: TopMetal1 pad over the nr bus. The pad runs into the plate
    # at its full height, because a narrower neck leaves notches below TM1.b.
    set pad_x [expr {([lindex $nr_bus 0] + [lindex $nr_bus 1]) / 2.0}]
    set pad_y [expr {$cff_y + $cff_cell / 2.0}]
    shape_rect metal6 [expr {$pad_x - 1.5}] [expr {$pad_y - 1.5}] [expr {$cff_x + 3.0}] [expr {$pad_y + 1.5}]
    shape_rect via5   [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    shape_rect metal5 [expr {$pad_x - 1.2}] [expr {$pad_y - 1.2}] [expr {$pad_x + 1.2}] [expr {$pad_y + 1.2}]
    shape_rect via4   [expr {$pad_x - 0.8}] [expr {$pad_y - 0.8}] [expr {$pad_x + 0.8}] [expr {$pad_y + 0.8}]
    shape_rect metal4 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    shape_rect via3   [expr {$pad_x - 0.3}] [expr {$pad_y - 0.4}] [expr {$pad_x + 0.3}] [expr {$pad_y + 0.4}]
    shape_rect via2   [lindex $nr_bus 0] [expr {$pad_y - 0.4}] [lindex $nr_bus 1] [expr {$pad_y + 0.4}]

    # bottom plate: Metal5 strap to the bottom plate of CPB, which is on vdd
    shape_rect metal5 [expr {$cff_x + $cff_cell - 0.6}] [expr {$cff_y + 1.0}] \
        [expr {$cpb_x + 0.6}] [expr {$cff_y + 3.4}]

    # =========================================================================
    # Buses and pins
    # =========================================================================

    foreach net {xpn x5 x2 vn} {
        foreach y $pair_reach($net) {
            lappend extent($net) $y
        }
    }
    foreach net {pcas pbias vss_startup} {
        lappend extent($net) [expr {$top - 0.2}]
    }
    foreach net [array names bus] {
        set ys $extent($net)
        bias_bus $bus($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    bias_bus $nr_bus [expr {$row0 + 13.5}] [expr {$top - 0.2}]
    bias_bus $ibdac_bus $ibdac_low [expr {$top - 0.2}]

    set pin_band [list [expr {$pin_low + 0.1}] [expr {$top - 0.3}]]
    set nring_inner [expr {[lindex $nring 3] - $ring}]
    bias_pin nr    0.2 $pin_low 2.2 $top
    bias_pin ibdac [expr {[lindex $ibdac_bus 0] + 0.45}] $pin_low [expr {[lindex $ibdac_bus 0] + 2.45}] $top
    bias_pin vss   6.0 $nring_inner 10.0 $top
    bias_tap $nr_bus $pin_band
    shape_rect via2 [expr {[lindex $ibdac_bus 0] + 0.45}] [lindex $pin_band 0] [lindex $ibdac_bus 1] [lindex $pin_band 1]
    bias_stack 6.2 [expr {$nring_inner + 0.1}] 9.8 [expr {$nring_inner + 0.5}]
    foreach net {vss_startup pcas pbias} {
        lassign $bus($net) b1 b2
        bias_pin $net [expr {$b1 - 0.1}] $pin_low [expr {$b2 + 0.1}] $top
        bias_tap $bus($net) $pin_band
    }
    set wring_inner [expr {$wring_top - $ring}]
    bias_pin vdd [lindex $vdd_pin 0] $wring_inner [lindex $vdd_pin 1] $top
    bias_stack [expr {[lindex $vdd_pin 0] + 0.2}] [expr {$wring_inner + 0.1}] \
        [expr {[lindex $vdd_pin 1] - 0.2}] [expr {$wring_inner + 0.5}]
}
