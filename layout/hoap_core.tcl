# -----------------------------------------------------------------------------
# hoap_core.tcl   drawn core: bias, OTA and passives joined
# -----------------------------------------------------------------------------

# Run by `make layout` in build/layout, where it writes hoap_core.gds. The
# groups are drawn by the procedures of the files beside this one and joined
# by straight wires: Metal3 risers from each group's pins to one Metal4 trunk a
# net in the channel between the rows, and the trunks out to the pins of the
# core at its right edge.

set here [file dirname [file normalize [info script]]]
source [file join $here shapes.tcl]
foreach group {bias ota resistors capacitors} {
    source [file join $here hoap_core_$group.tcl]
}

# =============================================================================
# Helpers
# =============================================================================

# rectangle of a group's pin, in the core's coordinates
proc core_port {path} {
    box 0 0 0 0
    findlabel $path
    set found [box values]
    if {$found eq {0.0 0.0 0.0 0.0} || $found eq {0 0 0 0}} {
        error "no pin $path"
    }
    return $found
}

# instance with the lower left corner of its box at (x, y)
proc core_place {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    return [core_bounds $instance]
}

proc core_bounds {instance} {
    select cell $instance
    set bounds [box values]
    select clear
    return $bounds
}

proc core_move {instance dx dy} {
    select cell $instance
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr {abs($dy)}]]}
    select clear
    return [core_bounds $instance]
}

# Metal3 riser from a group pin up or down to a trunk, with Via3 onto it. The
# capacitor pins are on Metal4 and take a Via3 of their own at the end that
# faces the trunk.
proc core_riser {path trunk_y trunk_width} {
    lassign [core_port $path] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set half [expr {$trunk_width / 2.0}]
    set up [expr {$trunk_y > $middle}]
    set far [expr {$trunk_y + ($up ? $half : -$half)}]
    if {[string match capacitors/* $path] || [string match compensation/* $path]} {
        set near [expr {$up ? $y2 - 2.0 : $y1 + 2.0}]
        set end [expr {$up ? $y2 : $y1}]
        core_via3 $x1 $near $x2 $end
        shape_rect metal3 $x1 $near $x2 $far
    } else {
        shape_rect metal3 $x1 $middle $x2 $far
    }
    core_via3 $x1 [expr {$trunk_y - $half}] $x2 [expr {$trunk_y + $half}]
    return [list $x1 $x2]
}

proc core_via3 {x1 y1 x2 y2} {
    shape_rect via3 [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc core_trunk {trunk_y trunk_width x1 x2} {
    set half [expr {$trunk_width / 2.0}]
    shape_rect metal4 $x1 [expr {$trunk_y - $half}] $x2 [expr {$trunk_y + $half}]
}

# =============================================================================
# Floorplan
# =============================================================================

# The rppd array stands at the left edge. The lower row holds the OTA, C_c and
# the bias slot, and the C_f row lies above the channel with its pins hanging
# down into it. The fb line runs under the lower row and up the right edge.
# The slot is kept for the whole bias group, width by height, so the group may
# grow up to it without moving anything else.
set bias_slot     {100.0 95.0}
set lane          7.0
set group_gap     3.0
set row_y         3.0
set edge_gap      1.0
set fb_width      2.0
set pd_width      2.0
set lane_width    1.0

# Channel trunks from the bottom up, net and width. vref and pbias sit lowest
# because their risers run beside the pd riser, and vss sits highest, between
# the channel and the pd bus of the C_f row.
set trunk_gap     1.0
set trunk_order {
    vref         1.5
    pbias        1.5
    vdd          3.0
    out          2.0
    z            1.5
    ibdac        1.5
    vss_startup  1.5
    nr           1.5
    pcas         1.5
    vss          3.0
}

proc draw_hoap_core {} {
    global bias_slot lane group_gap row_y edge_gap fb_width pd_width lane_width
    global trunk_gap trunk_order

    draw_hoap_core_bias
    draw_hoap_core_ota
    draw_hoap_core_resistors
    draw_hoap_core_capacitors

    load hoap_core
    select top cell
    erase

    # =========================================================================
    # Groups
    # =========================================================================

    set resistors [core_place hoap_core_resistors resistors 0.0 0.0]
    set ota [core_place hoap_core_ota ota [expr {[lindex $resistors 2] + $lane}] $row_y]
    set ota_top [lindex $ota 3]

    # C_c with its pins level with the OTA's
    set compensation [core_place hoap_core_compensation compensation \
        [expr {[lindex $ota 2] + $group_gap}] $row_y]
    set compensation [core_move compensation 0 [expr {$ota_top - [lindex $compensation 3]}]]

    # bias group in its slot
    lassign $bias_slot slot_width slot_height
    set slot_x [expr {[lindex $compensation 2] + $group_gap}]
    lassign [core_place hoap_core_bias bias $slot_x $row_y] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "bias group: %.2f um x %.2f um" $width $height]
    if {$width > $slot_width || $height > $slot_height} {
        error [format "bias group is %.2f um x %.2f um, beyond its slot of %.2f um x %.2f um" \
            $width $height $slot_width $slot_height]
    }
    set slot_right [expr {$slot_x + $slot_width}]
    set slot_top [expr {$row_y + $slot_height}]
    set fb_x1 [expr {$slot_right + $edge_gap}]
    set fb_x2 [expr {$fb_x1 + $fb_width}]
    set core_right [expr {$fb_x2 + $edge_gap}]

    # channel
    set y [expr {max($slot_top, $ota_top, [lindex $compensation 3]) + 1.5}]
    foreach {net width} $trunk_order {
        set trunk($net) [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $trunk_gap}]
    }

    # C_f row above the channel, its pd pin in line with the OTA's
    set capacitors [core_place hoap_core_capacitors capacitors 0.0 $y]
    set target [lindex [core_port ota/pd] 0]
    set capacitors [core_move capacitors [expr {$target - [lindex [core_port capacitors/pd] 0]}] 0]
    if {[lindex $capacitors 2] > $fb_x1 - $edge_gap} {
        error "C_f row ends at [lindex $capacitors 2] um, over the fb riser"
    }

    # ==========================================================================
    # Nets with a trunk
    # ==========================================================================

    # group pins on each net, and how far the trunk reaches
    set nets {
        vref         {ota/vref}                           core
        pbias        {ota/pbias}                          -
        vss          {ota/vss bias/vss}                   core
        vdd          {ota/vdd bias/vdd}                   core
        out          {ota/out compensation/out}           core
        z            {ota/z compensation/z}               -
        ibdac        {bias/ibdac}                         core
        vss_startup  {bias/vss_startup}                   core
    }
    foreach {net pins reach} $nets {
        lassign $trunk($net) trunk_y width
        set xs {}
        foreach path $pins {
            lappend xs {*}[core_riser $path $trunk_y $width]
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {$reach eq "core" ? $core_right : [tcl::mathfunc::max {*}$xs]}]
        core_trunk $trunk_y $width $left $right
        if {$reach eq "core"} {
            shape_pin $net metal4 [expr {$core_right - 3.0}] [expr {$trunk_y - $width / 2.0}] \
                $core_right [expr {$trunk_y + $width / 2.0}]
        }
    }

    # resistor array vss: its Metal3 line out to a riser in the lane
    lassign [core_port resistors/vss] x1 y1 x2 y2
    lassign $trunk(vss) trunk_y width
    set riser [expr {$x2 + 1.0}]
    shape_rect metal3 $x2 $y1 [expr {$riser + 1.0}] $y2
    shape_rect metal3 $riser $y1 [expr {$riser + 1.0}] [expr {$trunk_y + $width / 2.0}]
    core_via3 $riser [expr {$trunk_y - $width / 2.0}] [expr {$riser + 1.0}] [expr {$trunk_y + $width / 2.0}]
    core_trunk $trunk_y $width $riser [lindex [core_port ota/vss] 2]

    # ==========================================================================
    # Photodiode node and R_b
    # ==========================================================================

    # pd: the OTA input rises straight past the C_f row, whose pin sits on the
    # riser, to one Metal4 line over the top of the R_f string, and the core
    # pin is at the left end of that line. Only trunk crossings meet it.
    set pd_y [expr {[lindex $resistors 3] + 1.3 + $pd_width / 2.0}]
    set half [expr {$pd_width / 2.0}]
    lassign [core_port resistors/pd] x1 y1 x2 y2
    shape_rect metal4 $x1 $y2 $x2 [expr {$pd_y + $half}]
    lassign [core_riser ota/pd $pd_y $pd_width] rx1 rx2
    core_trunk $pd_y $pd_width 0.0 $rx2
    lassign [core_port capacitors/pd] x1 y1 x2 y2
    core_via3 $x1 $y1 $x2 [expr {$y1 + 2.0}]
    shape_pin pd metal4 0.0 [expr {$pd_y - $half}] 2.0 [expr {$pd_y + $half}]

    # nr and pcas leave the top of the array and pbias its foot, each at the
    # right edge. Each goes on in Metal4 to a Metal3 column of its own in the
    # lane, to its trunk and along it to the bias group.
    set lane_x [expr {[lindex $resistors 2] + 2.5}]
    foreach net {pbias nr pcas} {
        lassign $trunk($net) trunk_y width
        set half [expr {$width / 2.0}]
        lassign [core_port resistors/$net] x1 y1 x2 y2
        set lane_right [expr {$lane_x + $lane_width}]
        shape_rect metal4 $x1 $y1 $lane_right $y2
        core_via3 $lane_x $y1 $lane_right $y2
        shape_rect metal3 $lane_x [expr {min($y1, $trunk_y - $half)}] \
            $lane_right [expr {max($y2, $trunk_y + $half)}]
        core_via3 $lane_x [expr {$trunk_y - $half}] $lane_right [expr {$trunk_y + $half}]
        lassign [core_riser bias/$net $trunk_y $width] rx1 rx2
        core_trunk $trunk_y $width $lane_x $rx2
        set lane_x [expr {$lane_right + 0.5}]
    }

    # ==========================================================================
    # Far end of the feedback network
    # ==========================================================================

    # fb: under the lower row from the end of the R_f string, up the right edge
    # to the C_f bottom plates, with the core pin at the right end of the line
    set fb_y [expr {$fb_width / 2.0}]
    set half [expr {$fb_width / 2.0}]
    lassign [core_port resistors/fb] x1 y1 x2 y2
    core_trunk $fb_y $fb_width $x1 $core_right
    shape_pin fb metal4 [expr {$core_right - 3.0}] [expr {$fb_y - $half}] $core_right [expr {$fb_y + $half}]
    lassign [core_port capacitors/fb] cx1 cy1 cx2 cy2
    shape_rect metal4 $cx1 $cy1 $fb_x2 [expr {$cy1 + 2.0}]
    shape_rect metal3 $fb_x1 [expr {$fb_y - $half}] $fb_x2 [expr {$cy1 + 2.0}]
    core_via3 $fb_x1 [expr {$fb_y - $half}] $fb_x2 [expr {$fb_y + $half}]
    core_via3 $fb_x1 $cy1 $fb_x2 [expr {$cy1 + 2.0}]
}

# =============================================================================
# Run
# =============================================================================

shape_write hoap_core
