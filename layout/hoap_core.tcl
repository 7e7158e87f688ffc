# -----------------------------------------------------------------------------
# hoap_core.tcl   drawn core: bias, OTA and passives joined
# -----------------------------------------------------------------------------

# Run by `make layout` in build/layout, where it writes hoap_core.gds. The four
# groups are drawn by the procedures of the files beside this one, placed in
# two rows and joined by straight wires: Metal3 risers up from each group's
# pins to one Metal4 trunk a net, and the trunks out to the pins of the core.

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

proc core_place {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    select cell $instance
    set bounds [box values]
    select clear
    return $bounds
}

# Metal3 riser from a group pin up or down to a trunk, with Via3 onto it. The
# capacitor pins are on Metal4 and take a Via3 of their own.
proc core_riser {path trunk_y trunk_width} {
    lassign [core_port $path] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set half [expr {$trunk_width / 2.0}]
    shape_rect metal3 $x1 $middle $x2 [expr {$trunk_y + ($trunk_y > $middle ? $half : -$half)}]
    core_via3 $x1 [expr {$trunk_y - $half}] $x2 [expr {$trunk_y + $half}]
    if {[string match capacitors/* $path]} {
        core_via3 $x1 $y1 $x2 [expr {$y1 + 2.0}]
        shape_rect metal3 $x1 $y1 $x2 $middle
    }
    return [list $x1 $x2]
}

proc core_via3 {x1 y1 x2 y2} {
    shape_rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc core_trunk {trunk_y trunk_width x1 x2} {
    set half [expr {$trunk_width / 2.0}]
    shape_rect metal4 $x1 [expr {$trunk_y - $half}] $x2 [expr {$trunk_y + $half}]
}

# =============================================================================
# Floorplan
# =============================================================================

# Lower row: resistor array, OTA, bias. Upper row: the capacitors, whose pins
# hang down into the routing channel between the rows.
set group_gap     10.0
set row_y         0.0
set capacitor_x   60.0
set capacitor_y   198.0
set core_right    362.0

# trunk centre and width of each net in the channel
array set trunk {
    vss          {96.0  3.0}
    vdd          {101.0 3.0}
    pbias        {105.0 1.5}
    vref         {108.0 1.5}
    ibdac        {111.0 1.5}
    vss_startup  {114.0 1.5}
    out          {118.0 2.0}
    z            {122.0 1.5}
    fb_pin       {126.0 2.0}
    nr           {190.0 1.5}
    pd           {195.0 2.0}
    fb           {-8.0  2.0}
}

proc draw_hoap_core {} {
    global group_gap row_y capacitor_x capacitor_y core_right trunk

    draw_hoap_core_bias
    draw_hoap_core_ota
    draw_hoap_core_resistors
    draw_hoap_core_capacitors

    load hoap_core
    select top cell
    erase
    set bounds [core_place hoap_core_resistors resistors 0.0 $row_y]
    set bounds [core_place hoap_core_ota ota [expr {[lindex $bounds 2] + $group_gap}] $row_y]
    set bounds [core_place hoap_core_bias bias [expr {[lindex $bounds 2] + $group_gap}] $row_y]
    core_place hoap_core_capacitors capacitors $capacitor_x $capacitor_y
    if {[lindex $bounds 2] + $group_gap > $core_right} {
        error "lower row ends at [lindex $bounds 2] um, beyond the core pins"
    }

    # ==========================================================================
    # Nets with a trunk
    # ==========================================================================

    # group pins on each net, and how far the trunk reaches
    set nets {
        vss          {ota/vss bias/vss}                   core
        vdd          {ota/vdd bias/vdd}                   core
        pbias        {ota/pbias bias/pbias}               -
        vref         {ota/vref}                           core
        ibdac        {bias/ibdac}                         core
        vss_startup  {bias/vss_startup}                   core
        out          {ota/out capacitors/out}             core
        z            {ota/z capacitors/z}                 -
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

    # resistor array vss: its Metal3 line out to a riser right of the array
    lassign [core_port resistors/vss] x1 y1 x2 y2
    lassign $trunk(vss) trunk_y width
    set riser [expr {$x2 + 1.0}]
    shape_rect metal3 $x2 $y1 [expr {$riser + 1.0}] $y2
    shape_rect metal3 $riser $y1 [expr {$riser + 1.0}] [expr {$trunk_y + $width / 2.0}]
    core_via3 $riser [expr {$trunk_y - $width / 2.0}] [expr {$riser + 1.0}] [expr {$trunk_y + $width / 2.0}]
    core_trunk $trunk_y $width $riser [expr {$riser + 12.0}]

    # ==========================================================================
    # Photodiode node and R_b
    # ==========================================================================

    # pd: the top of the R_f string and the C_f top plates on one Metal4 line
    # above the channel, the OTA input on a riser, and the core pin at the
    # left edge
    lassign $trunk(pd) pd_y width
    set half [expr {$width / 2.0}]
    lassign [core_port resistors/pd] x1 y1 x2 y2
    shape_rect metal4 $x1 $y2 $x2 [expr {$pd_y + $half}]
    set left $x1
    lassign [core_port capacitors/pd] x1 y1 x2 y2
    shape_rect metal4 $x1 [expr {$pd_y - $half}] $x2 $y1
    set right $x2
    core_riser ota/pd $pd_y $width
    core_trunk $pd_y $width -3.0 $right
    shape_pin pd metal4 -3.0 [expr {$pd_y - $half}] 0.0 [expr {$pd_y + $half}]

    # nr: R_b over the array to the bias group
    lassign $trunk(nr) nr_y width
    set half [expr {$width / 2.0}]
    lassign [core_port resistors/nr] x1 y1 x2 y2
    shape_rect metal4 $x1 $y2 $x2 [expr {$nr_y - $half}]
    lassign [core_riser bias/nr $nr_y $width] rx1 rx2
    core_trunk $nr_y $width $x1 $rx2

    # ==========================================================================
    # Far end of the feedback network
    # ==========================================================================

    # fb: under the lower row from the end of the R_f string, then up the
    # right edge to the C_f bottom plates, with the core pin beside it
    lassign $trunk(fb) fb_y width
    set half [expr {$width / 2.0}]
    lassign [core_port resistors/fb] x1 y1 x2 y2
    shape_rect metal4 $x1 [expr {$fb_y - $half}] $x2 $y2
    lassign [core_port capacitors/fb] cx1 cy1 cx2 cy2
    core_trunk $fb_y $width $x1 $cx2
    shape_rect metal3 $cx1 [expr {$fb_y - $half}] $cx2 [expr {$cy1 + 2.0}]
    core_via3 $cx1 [expr {$fb_y - $half}] $cx2 [expr {$fb_y + $half}]
    core_via3 $cx1 $cy1 $cx2 [expr {$cy1 + 2.0}]
    lassign $trunk(fb_pin) pin_y width
    set half [expr {$width / 2.0}]
    core_via3 $cx1 [expr {$pin_y - $half}] $cx2 [expr {$pin_y + $half}]
    shape_rect metal4 $cx1 [expr {$pin_y - $half}] $core_right [expr {$pin_y + $half}]
    shape_pin fb metal4 [expr {$core_right - 3.0}] [expr {$pin_y - $half}] $core_right [expr {$pin_y + $half}]
}

# =============================================================================
# Run
# =============================================================================

if {[catch {
    draw_hoap_core
    select top cell
    puts "hoap_core: [box values]"
    gds write hoap_core.gds
} message]} {
    puts stderr "hoap_core.tcl: $message"
    exit 1
}
quit -noprompt
