# -----------------------------------------------------------------------------
# hoap_core_bias.tcl   bias group of the drawn core
# -----------------------------------------------------------------------------

# =============================================================================
# Helpers
# =============================================================================

proc bias_track {x1 x2 band} {
    shape_rect metal3 $x1 [lindex $band 0] $x2 [lindex $band 1]
}

# via2 from a track to a bus
proc bias_tap {bus band} {
    shape_rect via2 [lindex $bus 0] [expr {[lindex $band 0] + 0.1}] \
        [lindex $bus 1] [expr {[lindex $band 1] - 0.1}]
}

proc bias_bus {bus y1 y2} {
    shape_rect metal2 [lindex $bus 0] $y1 [lindex $bus 1] $y2
}

proc bias_stack {x1 y1 x2 y2} {
    shape_rect via1 $x1 $y1 $x2 $y2
    shape_rect via2 $x1 $y1 $x2 $y2
}

# Transistors are drawn nf 1 without a guard ring. The strip and gate-bar
# offsets used below are those of the kit generator for that case; a PMOS
# cell carries 0.31 um of n-well beside its diffusion.
proc bias_fet {type name size x y args} {
    global bias_device
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name {*}$size nf 1 guard 0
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

# via2 onto a source/drain strip
proc bias_strip {name side y1 y2} {
    global bias_device
    lassign $bias_device($name) x1 - x2 - margin
    if {$side eq "left"} {
        set x [expr {$x1 + $margin + 0.05}]
    } else {
        set x [expr {$x2 - $margin - 0.25}]
    }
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

proc bias_band {origin low high} {
    return [list [expr {$origin + $low}] [expr {$origin + $high}]]
}

# =============================================================================
# Group
# =============================================================================

proc draw_hoap_core_bias {} {
    global bias_device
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

    # floor plan
    set top       73.0
    set pin_low   71.0
    set column     2.8
    set pitch      5.68
    set cpitch     3.68
    set row0       1.6
    set row1      24.8
    set row2      48.0
    set nring     {0.05 0.05 52.8 70.4}
    set strips    {23.1 46.3}
    set well      {54.0 2.6 73.4 68.3}
    set wring     {54.4 3.0 73.0 67.9}

    # metal2 buses
    set nr_bus    { 1.2  1.8}
    set ibdac_bus { 2.2  3.0}
    set vn_bus    {48.4 49.0}
    set x2_bus    {49.6 50.2}
    set x5_bus    {50.8 51.4}
    set vnc_bus   {55.6 56.2}
    set pb_bus    {56.8 57.4}
    set vdd_bus   {67.0 67.5}

    # PMOS column
    set mirror_x  58.2
    set mirror_y   8.0
    set mpitch     8.94
    set start_x   {68.3 69.5 70.7}
    set start_y    4.84

    # =========================================================================
    # NMOS pair, K = 4
    # =========================================================================

    # M1, M5 and M2A..M2D are each split into two 20/4 halves, one per row,
    # mirrored about the array centre. Every device then has its centroid at
    # the centre of the array, with M1 and M5 side by side in the middle.
    set lower {DUMMY_PAIR_1 M2D_2 M2C2_2 M5_2 M1_2 M2B_2 M2A_2 DUMMY_PAIR_2}
    set upper {DUMMY_PAIR_3 M2A_1 M2B_1 M1_1 M5_1 M2C2_1 M2D_1 DUMMY_PAIR_4}

    foreach row [list $row0 $row1] names [list $lower $upper] {
        set index 0
        foreach name $names {
            bias_fet nmos $name {w 20 l 4} [expr {$column + $index * $pitch}] $row
            incr index
        }
        set dummy_left  [lindex $names 0]
        set dummy_right [lindex $names end]
        set first       [bias_left [lindex $names 1]]
        set last        [bias_right [lindex $names end-1]]

        # dummies tied to the ring
        shape_rect metal1 [lindex $nring 0] [expr {$row + 20.2}] \
            [bias_right $dummy_left] [expr {$row + 20.75}]
        shape_rect metal1 [bias_left $dummy_right] [expr {$row + 20.2}] \
            [lindex $nring 2] [expr {$row + 20.75}]

        # tracks
        set vss_band [bias_band $row  7.5  8.5]
        set x5_band  [bias_band $row 10.5 11.5]
        set nr_band  [bias_band $row 13.5 14.5]
        set x2_band  [bias_band $row 16.5 17.5]
        set vn_band  [bias_band $row 19.55 20.9]
        bias_track [bias_left $dummy_left] [bias_right $dummy_right] $vss_band
        bias_track $first [lindex $x5_bus 1] $x5_band
        bias_track [lindex $nr_bus 0] $last $nr_band
        bias_track $first [lindex $x2_bus 1] $x2_band
        bias_track $first [lindex $vn_bus 1] $vn_band

        # device contacts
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
                default {
                    bias_strip $name left  {*}$x2_via
                    bias_strip $name right {*}$nr_via
                }
            }
        }

        # bus contacts
        bias_tap $vn_bus $vn_band
        bias_tap $x2_bus $x2_band
        bias_tap $x5_bus $x5_band
        bias_tap $nr_bus $nr_band
    }

    # =========================================================================
    # Cascodes and start-up sense
    # =========================================================================

    set cascodes {M5C M1C M2C_1 M2C_2 M2C_3 M2C_4}
    set index 0
    foreach name $cascodes {
        bias_fet nmos $name {w 20 l 2} [expr {$column + $index * $cpitch}] $row2
        incr index
    }
    bias_fet nmos MS2 {w 10 l 2} 25.0 [expr {$row2 + 10.0}]
    bias_fet nmos MS3 {w 0.5 l 1 viasrc 0} 29.2 [expr {$row2 + 14.88}] sideways

    set x5_band    [bias_band $row2  7.0  8.0]
    set vn_band    [bias_band $row2  9.75 10.45]
    set x2_band    [bias_band $row2 12.5 13.5]
    set pbias_band [bias_band $row2 15.0 16.0]
    set kick_band  [bias_band $row2 17.3 18.9]
    set vnc_band   [bias_band $row2 19.55 20.9]
    set x_last     [lindex $start_x end]

    # tracks
    bias_track [bias_left M5C] [lindex $x5_bus 1] $x5_band
    bias_track [bias_left M1C] [lindex $vn_bus 1] $vn_band
    bias_track [bias_left M2C_1] [lindex $x2_bus 1] $x2_band
    bias_track [bias_left M2C_1] [lindex $pb_bus 1] $pbias_band
    bias_track [bias_left MS2] [expr {$x_last + 0.8}] $kick_band
    bias_track [expr {[bias_left M5C] + 0.45}] [lindex $vnc_bus 1] $vnc_band

    # device contacts
    foreach name $cascodes {
        bias_gate $name top
    }
    bias_strip M5C right [expr {$row2 + 7.1}] [expr {$row2 + 7.9}]
    bias_strip M1C left  [expr {$row2 + 19.7}] [expr {$row2 + 20.2}]
    bias_strip M1C right [expr {$row2 + 9.85}] [expr {$row2 + 10.35}]
    foreach name [lrange $cascodes 2 end] {
        bias_strip $name left  [expr {$row2 + 15.1}] [expr {$row2 + 15.9}]
        bias_strip $name right [expr {$row2 + 12.6}] [expr {$row2 + 13.4}]
    }

    # start-up sense and injector
    bias_strip MS2 left  [expr {$row2 + 17.4}] [expr {$row2 + 18.0}]
    bias_gate  MS2 bottom
    bias_strip MS3 right [expr {$row2 + 15.33}] [expr {$row2 + 15.67}]

    # MS3 gate up to kick, source to MS2
    set gate_left  [expr {[bias_left MS3] + 0.45}]
    set gate_right [expr {[bias_right MS3] - 0.45}]
    shape_rect metal2 $gate_left [expr {$row2 + 15.9}] $gate_right [lindex $kick_band 1]
    shape_rect via2 [expr {$gate_left + 0.1}] [expr {$row2 + 17.4}] \
        [expr {$gate_right - 0.1}] [expr {$row2 + 18.0}]
    shape_rect metal1 [expr {[bias_right MS2] - 0.3}] [expr {$row2 + 15.35}] \
        [expr {[bias_left MS3] + 0.3}] [expr {$row2 + 15.65}]

    # Widen the drain strip of MS3, which alone is below the minimum metal2
    # area.
    shape_rect metal2 [expr {[bias_right MS3] - 0.25}] [expr {$row2 + 15.28}] \
        [expr {[bias_right MS3] + 0.32}] [expr {$row2 + 15.72}]

    # bus contacts
    bias_tap $x5_bus  $x5_band
    bias_tap $vn_bus  $vn_band
    bias_tap $x2_bus  $x2_band
    bias_tap $pb_bus  $pbias_band
    bias_tap $vnc_bus $vnc_band

    # =========================================================================
    # Substrate ties
    # =========================================================================

    bias_ring ptap {*}$nring
    foreach y $strips {
        bias_ptap [lindex $nring 0] $y [lindex $nring 2] [expr {$y + 0.6}]
    }

    # =========================================================================
    # PMOS mirror
    # =========================================================================

    shape_rect nwell {*}$well
    bias_ring ntap {*}$wring

    set mirrors {DUMMY_MIRROR_1 M4_1 M3_1 M3_2 M4_2 DUMMY_MIRROR_2}
    set index 0
    foreach name $mirrors {
        set y [expr {$mirror_y + $index * $mpitch}]
        bias_fet pmos $name {w 7 l 8} $mirror_x $y
        incr index
        switch -glob $name {
            DUMMY_* {
                shape_rect metal1 [expr {$mirror_x + 0.31}] [expr {$y + 7.2}] \
                    [expr {$mirror_x + 8.99}] [expr {$y + 7.75}]
            }
            M3_* {
                bias_track [lindex $pb_bus 0] [expr {$mirror_x + 8.6}] [bias_band $y 6.2 7.9]
                bias_tap $pb_bus [bias_band $y 6.2 7.9]
                bias_gate $name top
                bias_strip $name left [expr {$y + 6.3}] [expr {$y + 7.2}]
            }
            M4_* {
                bias_track [lindex $pb_bus 0] [expr {$mirror_x + 8.6}] [bias_band $y 6.2 7.9]
                bias_tap $pb_bus [bias_band $y 6.2 7.9]
                bias_gate $name top
                bias_track [lindex $vnc_bus 0] [expr {$mirror_x + 1.0}] [bias_band $y 1.0 2.0]
                bias_tap $vnc_bus [bias_band $y 1.0 2.0]
                bias_strip $name left [expr {$y + 1.1}] [expr {$y + 1.9}]
            }
        }
    }

    # mirror sources to the ring
    bias_bus $vdd_bus [lindex $wring 1] [expr {$mirror_y + 5 * $mpitch + 7.3}]
    shape_rect via1 [lindex $vdd_bus 0] [expr {[lindex $wring 1] + 0.05}] \
        [lindex $vdd_bus 1] [expr {[lindex $wring 1] + 0.55}]

    # =========================================================================
    # Start-up pull-up
    # =========================================================================

    # Draw the end pads of the 0.15/60 devices without the generator's vias,
    # whose metal sits too close to the gate bars, and extend them in metal1.
    lassign $start_x xa xb xc
    set size {w 0.15 l 60 viasrc 0 viadrn 0}
    bias_fet pmos MS1A $size $xa $start_y {clockwise 90}
    bias_fet pmos MS1B $size $xb $start_y {clockwise 90} upsidedown
    bias_fet pmos MS1C $size $xc $start_y {clockwise 90}
    set upper_end [expr {$start_y + 61.36}]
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
    shape_rect metal1 [expr {$ca - 0.08}] [lindex $wring 1] \
        [expr {$ca + 0.08}] [expr {$start_y + 0.45}]

    # kick from MS1C
    bias_stack [expr {$cc - 0.25}] [expr {$upper_end + 0.1}] \
        [expr {$cc + 0.25}] [expr {$upper_end + 0.6}]

    # gates to vss
    set vss_band {6.0 6.6}
    bias_track [expr {[lindex $nring 2] - 0.6}] [expr {$cc + 0.5}] $vss_band
    bias_stack [expr {[lindex $nring 2] - 0.5}] 6.05 [expr {[lindex $nring 2] - 0.1}] 6.55
    foreach c [list $ca $cb $cc] {
        shape_rect via2 [expr {$c - 0.45}] 6.05 [expr {$c - 0.16}] 6.55
    }

    # =========================================================================
    # Buses and pins
    # =========================================================================

    bias_bus $vn_bus  [expr {$row0 + 19.55}]         [lindex $vn_band 1]
    bias_bus $x2_bus  [expr {$row0 + 16.5}]          [lindex $x2_band 1]
    bias_bus $x5_bus  [expr {$row0 + 10.5}]          [lindex $x5_band 1]
    bias_bus $nr_bus  [expr {$row0 + 13.5}]          [expr {$top - 0.2}]
    bias_bus $vnc_bus [expr {$mirror_y + $mpitch + 1.0}] [lindex $vnc_band 1]
    bias_bus $pb_bus  [expr {$mirror_y + $mpitch + 6.2}] [expr {$top - 0.2}]

    # ibdac and vss_startup risers
    bias_bus $ibdac_bus [expr {$row2 + 0.4}] [expr {$top - 0.2}]
    set riser [list [expr {[bias_right MS2] - 0.2}] [expr {[bias_right MS2] + 0.62}]]
    bias_bus $riser [expr {$row2 + 12.0}] [expr {$top - 0.2}]

    # pins
    set nring_top [expr {[lindex $nring 3] - 0.6}]
    set wring_top [expr {[lindex $wring 3] - 0.6}]
    set pin_band  [list [expr {$pin_low + 0.1}] [expr {$top - 0.3}]]
    bias_pin nr           0.2 $pin_low     2.2 $top
    bias_pin ibdac        2.6 $pin_low     4.6 $top
    bias_pin vss          6.0 $nring_top  10.0 $top
    bias_pin vss_startup 27.0 $pin_low    29.0 $top
    bias_pin pbias       56.1 $pin_low    58.1 $top
    bias_pin vdd         60.0 $wring_top  66.0 $top

    bias_tap $nr_bus $pin_band
    shape_rect via2 2.65 [lindex $pin_band 0] [lindex $ibdac_bus 1] [lindex $pin_band 1]
    bias_stack 6.2 [expr {$nring_top + 0.1}] 9.8 [expr {$nring_top + 0.5}]
    bias_tap $riser $pin_band
    bias_tap $pb_bus $pin_band
    bias_stack 60.2 [expr {$wring_top + 0.1}] 65.8 [expr {$wring_top + 0.5}]
}
