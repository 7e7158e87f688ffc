# -----------------------------------------------------------------------------
# hoap_idac.tcl   drawn 6-bit current DAC
# -----------------------------------------------------------------------------

# Run by `make layout` in build/layout, where it writes hoap_idac.gds. The unit
# cells (source with its cascode to the right) stand in two columns of rows
# inside one n-well. Each cascode drain leaves on Metal4 to the right, to its
# switch pair or to the ibdac and mirror_vcd lines. The switch pairs, the vss
# line and the bit lines of the inverters follow to the right of the array.

set here [file dirname [file normalize [info script]]]
source [file join $here shapes.tcl]

# =============================================================================
# Floorplan
# =============================================================================

# array origin and pitches
set array_x        6.0
set row0_y         27.5
set row_pitch      3.2
set column_pitch   45.0
set rows           39

# Each row owns two switch sub-rows; the one below the row's centre serves
# column 0 and the one above it column 1 and the half unit.
set subrow_offset  {-1.35 0.25}

# vertical lines to the right of the array, x from and to
array set line {
    ibdac        {100.0 100.6}
    vcd          {101.4 102.0}
    mirror_vcd   {102.8 103.4}
    idac         {104.2 104.8}
    vss          {108.8 109.4}
}
set output_x       105.6
set dump_x         107.2

# n-tap ring and n-well of the array and the switches
set ring           {0.9 20.0 110.6 155.1}
set well           {0.4 19.5 111.1 155.6}

# inverter row, p group first, and the bit line jogs above it
set inverter_x     112.6
set inverter_y     16.5
set cell_width     1.44
set bits           {d5 d4 d3 d2 d1 d0 half}
set jog_y          21.2
set jog_pitch      0.6

# bias row, power-down and cascode line mirror
set bias_y         21.1
set pullup_x       90.0
set mirror_x       60.0
set mirror_y       5.8
set footer_x       64.5
set footer_y       3.0
set ptap_ring      {58.4 1.5 71.6 17.6}

set strap_y        {156.0 157.0}
set block_top      158.0

# Unit slots from the top row down, column 0 then column 1. The d5 units form
# four groups of eight and the d4 units four groups of three or four, each
# group the point mirror of another about the array centre, with one d4 pair
# at the centre. The reference units, the cascode line copy (vcd), d3 to d0
# and the half unit fill the rows around the centre.
set placement {
    38  u31    dummy
    37  u45    u15
    36  u30    u37
    35  u29    u14
    34  u44    u13
    33  u28    u12
    32  u27    u36
    31  u43    u11
    30  u26    u10
    29  u25    u9
    28  u42    u35
    27  u24    u8
    26  u47    u55
    25  u53    u51
    24  u49    u59
    23  u57    u61
    22  ref9   ref7
    21  ref5   ref3
    20  vcd    ref1
    19  half   -
    18  ref0   u62
    17  ref2   ref4
    16  ref6   ref8
    15  u60    u56
    14  u58    u48
    13  u50    u52
    12  u54    u46
    11  u7     u23
    10  u34    u41
    9   u6     u22
    8   u5     u21
    7   u4     u40
    6   u33    u20
    5   u3     u19
    4   u2     u39
    3   u1     u18
    2   u32    u17
    1   u0     u38
    0   dummy  u16
}

# gates of each unit's output switch and dump switch
set switch_gates {
    u0    d5_n    d5_p
    u1    d5_n    d5_p
    u2    d5_n    d5_p
    u3    d5_n    d5_p
    u4    d5_n    d5_p
    u5    d5_n    d5_p
    u6    d5_n    d5_p
    u7    d5_n    d5_p
    u8    d5_n    d5_p
    u9    d5_n    d5_p
    u10   d5_n    d5_p
    u11   d5_n    d5_p
    u12   d5_n    d5_p
    u13   d5_n    d5_p
    u14   d5_n    d5_p
    u15   d5_n    d5_p
    u16   d5_n    d5_p
    u17   d5_n    d5_p
    u18   d5_n    d5_p
    u19   d5_n    d5_p
    u20   d5_n    d5_p
    u21   d5_n    d5_p
    u22   d5_n    d5_p
    u23   d5_n    d5_p
    u24   d5_n    d5_p
    u25   d5_n    d5_p
    u26   d5_n    d5_p
    u27   d5_n    d5_p
    u28   d5_n    d5_p
    u29   d5_n    d5_p
    u30   d5_n    d5_p
    u31   d5_n    d5_p
    u32   d4_n    d4_p
    u33   d4_n    d4_p
    u34   d4_n    d4_p
    u35   d4_n    d4_p
    u36   d4_n    d4_p
    u37   d4_n    d4_p
    u38   d4_n    d4_p
    u39   d4_n    d4_p
    u40   d4_n    d4_p
    u41   d4_n    d4_p
    u42   d4_n    d4_p
    u43   d4_n    d4_p
    u44   d4_n    d4_p
    u45   d4_n    d4_p
    u46   d4_n    d4_p
    u47   d4_n    d4_p
    u48   d3_n    d3_p
    u49   d3_n    d3_p
    u50   d3_n    d3_p
    u51   d3_n    d3_p
    u52   d3_n    d3_p
    u53   d3_n    d3_p
    u54   d3_n    d3_p
    u55   d3_n    d3_p
    u56   d2_n    d2_p
    u57   d2_n    d2_p
    u58   d2_n    d2_p
    u59   d2_n    d2_p
    u60   d1_n    d1_p
    u61   d1_n    d1_p
    u62   d0_n    d0_p
    half  half_n  half_p
}

# Gate lines of each column on Metal1, bottom row and top row, and the row
# whose Metal3 tap takes the line to its vertical line. The cascode gate line
# of column 0 stops at the half unit and the vcd copy, whose cascode gate is on
# ibdac, so it runs in two pieces.
set gate_lines {
    ibdac  0  1   38  10
    ibdac  1  0   37  28
    vcd    0  1   18  9
    vcd    0  21  38  29
    vcd    1  0   37  8
}

# =============================================================================
# Helpers
# =============================================================================

proc idac_row_y {row} {
    global row0_y row_pitch
    return [expr {$row0_y + $row * $row_pitch}]
}

proc idac_column_x {column} {
    global array_x column_pitch
    return [expr {$array_x + $column * $column_pitch}]
}

proc idac_centre {name} {
    global line
    lassign $line($name) x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# kit device placed by its lower left corner, without vias of its own
proc idac_device {type name w l x y {contacts {topc 1 botc 0}}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    select clear
}

# Via squares of 0.3 um centred on (x, y), from bottom_metal up to top_metal.
# A lone via square is below the minimum metal area, so each metal between
# the two ends gets a pad, given as corners relative to the centre.
proc idac_stack {x y top_metal {bottom_metal 1} {pad {-0.25 -0.15 0.25 0.15}}} {
    lassign $pad a b c d
    for {set level $bottom_metal} {$level < $top_metal} {incr level} {
        shape_rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        if {$level > $bottom_metal} {
            shape_rect metal$level [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
        }
    }
}

# =============================================================================
# Unit cells
# =============================================================================

# Source and cascode of one slot. A unit's cascode drain leaves on a Metal4
# track at track_y; a dummy has all its terminals joined and tied to vdd.
proc idac_unit {name column row {track_y ""}} {
    set x [idac_column_x $column]
    set y [idac_row_y $row]
    set dummy [string match DUMMY* $name]
    set source_name [expr {$dummy ? "${name}_SOURCE" : "Msource_$name"}]
    set cascode_name [expr {$dummy ? "${name}_CASCODE" : "Mcascode_$name"}]

    # the half unit reaches into column 1 and has its cascode there
    set length [expr {$name eq "half" ? 80 : 40}]
    set source_width [expr {$length + 1.3}]
    set cascode_x [expr {$name eq "half" ? [idac_column_x 1] + 41.0 : $x + 41.0}]
    idac_device pmos $source_name 1 $length $x $y
    idac_device pmos $cascode_name 2 2 $cascode_x [expr {$y - 1.0}]

    # mid node, and source to the vdd line above the left strip
    shape_rect metal1 [expr {$x + $source_width - 0.59}] [expr {$y + 0.4}] [expr {$cascode_x + 0.59}] [expr {$y + 1.2}]
    shape_rect via1 [expr {$x + 0.31}] [expr {$y + 0.5}] [expr {$x + 0.61}] [expr {$y + 1.1}]

    if {$dummy} {
        shape_rect metal1 [expr {$x + 0.33}] [expr {$y + 1.0}] [expr {$x + 0.8}] [expr {$y + 1.61}]
        shape_rect metal1 [expr {$x + 40.5}] [expr {$y + 1.0}] [expr {$x + 40.97}] [expr {$y + 1.61}]
        shape_rect metal1 [expr {$cascode_x + 0.33}] [expr {$y + 1.0}] [expr {$cascode_x + 2.97}] [expr {$y + 1.61}]
        return
    }

    # the vcd copy has its cascode gate on ibdac, joined to its source gate
    if {$name eq "vcd"} {
        shape_rect metal1 [expr {$x + 40.6}] [expr {$y + 1.45}] [expr {$cascode_x + 0.7}] [expr {$y + 1.61}]
    }

    # cascode drain up to Metal4, with a Metal2 jog where the track lies
    # below the reach of the drain strip
    set strip_x [expr {$cascode_x + 2.84}]
    set via_y [expr {max($track_y, $y - 0.45)}]
    idac_stack $strip_x $via_y 2
    shape_rect metal2 [expr {$strip_x - 0.15}] [expr {$track_y - 0.15}] [expr {$strip_x + 0.45}] [expr {$via_y + 0.15}]
    idac_stack $strip_x $track_y 4 2 {-0.15 -0.15 0.45 0.15}
    return [expr {$strip_x - 0.15}]
}

# cascode-shaped dummy with its terminals joined
proc idac_edge_dummy {name x y} {
    idac_device pmos $name 2 2 $x [expr {$y - 1.0}]
    shape_rect metal1 [expr {$x + 0.33}] [expr {$y + 1.0}] [expr {$x + 2.97}] [expr {$y + 1.61}]
}

# Row surroundings: edge dummies, the n-tap strip under the sources and the
# vdd band over it. The band also shields the gate lines from the Metal4
# tracks that cross column 1. The tap strip leaves a gap where a gate line
# crosses it.
proc idac_row_frame {row gaps half_row} {
    set y [idac_row_y $row]
    set x0 [idac_column_x 0]
    set x2 [idac_column_x 2]

    set index [expr {$row + 1}]
    idac_edge_dummy DUMMY_LEFT_$index [expr {$x0 - 4.0}] $y
    shape_rect metal1 [expr {$x0 - 1.29}] [expr {$y + 0.4}] [expr {$x0 + 0.59}] [expr {$y + 1.2}]
    idac_edge_dummy DUMMY_RIGHT_$index $x2 $y
    shape_rect via1 [expr {$x2 + 0.31}] [expr {$y + 0.0}] [expr {$x2 + 0.61}] [expr {$y + 0.6}]

    if {$row == $half_row} {
        set spans {{0.8 80.2}}
    } else {
        set spans {{0.8 40.2} {45.8 85.2}}
    }
    foreach span $spans {
        lassign $span a b
        shape_rect nsd [expr {$x0 + $a}] [expr {$y - 1.1}] [expr {$x0 + $b}] [expr {$y - 0.5}]
        set pieces {}
        set start [expr {$x0 + $a}]
        foreach gap [lsort -real $gaps] {
            if {$gap > $x0 + $a && $gap < $x0 + $b} {
                lappend pieces [list $start [expr {$gap - 0.35}]]
                set start [expr {$gap + 0.35}]
            }
        }
        lappend pieces [list $start [expr {$x0 + $b}]]
        foreach piece $pieces {
            lassign $piece p1 p2
            shape_rect metal1 $p1 [expr {$y - 1.1}] $p2 [expr {$y - 0.5}]
            shape_rect nsc [expr {$p1 + 0.15}] [expr {$y - 0.95}] [expr {$p2 - 0.15}] [expr {$y - 0.65}]
            for {set v [expr {$p1 + 1.0}]} {$v < $p2 - 0.5} {set v [expr {$v + 4.0}]} {
                idac_stack $v [expr {$y - 0.8}] 2
            }
        }
    }
    if {$row == $half_row} {
        shape_rect metal2 [expr {$x0 + 0.2}] [expr {$y - 1.15}] [expr {[idac_column_x 1] + 40.5}] [expr {$y - 0.45}]
        return
    }
    foreach column {0 1} {
        set x [idac_column_x $column]
        shape_rect metal2 [expr {$x + 0.2}] [expr {$y - 1.15}] [expr {$x + 40.5}] [expr {$y - 0.45}]
    }
}

# =============================================================================
# Switch pairs
# =============================================================================

# bit line x of a gate net
proc idac_gate_x {net} {
    global bit_line line
    if {[info exists bit_line($net)]} {
        return $bit_line($net)
    }
    if {$net eq "vss"} {
        return [idac_centre vss]
    }
    error "no line for gate net $net"
}

# Output and dump switch of one unit on sub-row base y. The output gate leaves
# on Metal4 and the dump gate on Metal3, so that the two stubs of adjacent
# sub-rows never share a layer where they pass each other.
proc idac_switch_pair {unit y out_gate dump_gate} {
    global output_x dump_x line
    set xo $output_x
    set xd $dump_x
    idac_device pmos Moutput_$unit 0.5 0.13 $xo $y
    idac_device pmos Mdump_$unit 0.5 0.13 $xd [expr {$y - 0.06}] {topc 0 botc 1}

    # output drain onto the idac line
    lassign $line(idac) i1 i2
    lassign $line(vss) s1 s2
    shape_rect metal1 $i1 [expr {$y + 0.44}] [expr {$xo + 0.59}] [expr {$y + 0.74}]
    shape_rect via1 [expr {$i1 + 0.15}] [expr {$y + 0.44}] [expr {$i1 + 0.45}] [expr {$y + 0.74}]

    # dump drain onto the vss line
    shape_rect metal1 [expr {$xd + 0.84}] [expr {$y + 0.44}] [expr {$s1 + 0.45}] [expr {$y + 0.74}]
    shape_rect via1 [expr {$s1 + 0.15}] [expr {$y + 0.44}] [expr {$s1 + 0.45}] [expr {$y + 0.74}]

    # steered node, landing point of the Metal4 track
    shape_rect metal1 [expr {$xo + 0.84}] [expr {$y + 0.44}] [expr {$xd + 0.59}] [expr {$y + 0.74}]
    idac_stack [expr {$xo + 1.35}] [expr {$y + 0.59}] 4

    # output gate
    shape_rect metal1 [expr {$xo + 0.585}] [expr {$y + 0.95}] [expr {$xo + 0.845}] [expr {$y + 1.36}]
    idac_stack [expr {$xo + 0.715}] [expr {$y + 1.21}] 4 1 {-0.35 -0.15 0.15 0.15}
    set target [idac_gate_x $out_gate]
    shape_rect metal4 [expr {$xo + 0.565}] [expr {$y + 1.06}] [expr {$target + 0.15}] [expr {$y + 1.36}]
    idac_stack $target [expr {$y + 1.21}] 4 2

    # dump gate
    shape_rect metal1 [expr {$xd + 0.585}] [expr {$y - 0.29}] [expr {$xd + 0.845}] [expr {$y + 0.17}]
    idac_stack [expr {$xd + 0.715}] [expr {$y - 0.14}] 3 1 {-0.15 -0.15 0.35 0.15}
    set target [idac_gate_x $dump_gate]
    shape_rect metal3 [expr {$xd + 0.565}] [expr {$y - 0.29}] [expr {$target + 0.15}] [expr {$y + 0.01}]
    idac_stack $target [expr {$y - 0.14}] 3 2

    return [expr {$xo + 1.5}]
}

# =============================================================================
# Block
# =============================================================================

proc draw_hoap_idac {} {
    global placement switch_gates gate_lines subrow_offset line rows
    global output_x dump_x ring well inverter_x inverter_y cell_width bits
    global jog_y jog_pitch bias_y pullup_x mirror_x mirror_y footer_x footer_y
    global ptap_ring strap_y block_top bit_line

    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load hoap_idac
    select top cell
    erase
    set saved_units [units]
    units microns

    set x0 [idac_column_x 0]
    set x1 [idac_column_x 1]
    set x2 [idac_column_x 2]
    foreach {unit on off} $switch_gates {
        set gates($unit) [list $on $off]
    }

    # bit lines at the output pins of their inverters, vdd last
    set index 0
    foreach group {p n} {
        foreach bit $bits {
            set bit_line(${bit}_$group) [expr {$inverter_x + $index * $cell_width + 0.97}]
            incr index
        }
    }
    set bit_line(vdd) [expr {$inverter_x + $index * $cell_width + 0.97}]

    # =========================================================================
    # Unit array
    # =========================================================================

    # gate line gaps in the tap strips
    set gaps {}
    foreach column {0 1} {
        lappend gaps [expr {[idac_column_x $column] + 20.65}]
    }

    foreach {row first second} $placement {
        if {$first eq "half"} {
            set half_row $row
        }
    }
    for {set row -1} {$row <= $rows} {incr row} {
        idac_row_frame $row $gaps $half_row
    }
    foreach column {0 1} {
        idac_unit DUMMY_BOTTOM_$column $column -1
        idac_unit DUMMY_TOP_$column $column $rows
    }

    # units, and where each cascode drain goes
    set dummies 0
    foreach {row first second} $placement {
        foreach column {0 1} name [list $first $second] {
            if {$name eq "-"} {
                continue
            }
            if {$name eq "dummy"} {
                idac_unit DUMMY_INNER_[incr dummies] $column $row
                continue
            }
            set subrow [expr {($column == 1 || $name eq "half") ? 1 : 0}]
            set base [expr {[idac_row_y $row] + [lindex $subrow_offset $subrow]}]
            set track_y [expr {$base + 0.59}]
            set start [idac_unit $name $column $row $track_y]
            set track($name) $track_y
            if {[string match ref* $name]} {
                set end [expr {[idac_centre ibdac] + 0.15}]
                idac_stack [idac_centre ibdac] $track_y 4 2
            } elseif {$name eq "vcd"} {
                set end [expr {[idac_centre mirror_vcd] + 0.15}]
                idac_stack [idac_centre mirror_vcd] $track_y 4 2
            } else {
                set end [idac_switch_pair $name $base {*}$gates($name)]
            }
            shape_rect metal4 $start [expr {$track_y - 0.15}] $end [expr {$track_y + 0.15}]
        }
    }

    # gate lines and their taps
    set vcd_top 0.0
    foreach {net column bottom top tap} $gate_lines {
        set x [expr {[idac_column_x $column] + ($net eq "ibdac" ? 20.65 : 42.65)}]
        set low [expr {[idac_row_y $bottom] + ($net eq "ibdac" ? -0.3 : -0.7)}]
        shape_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {[idac_row_y $top] + 1.61}]
        set tap_y [expr {[idac_row_y $tap] + 0.04}]
        idac_stack $x $tap_y 3
        shape_rect metal3 [expr {$x - 0.15}] [expr {$tap_y - 0.15}] [expr {[idac_centre $net] + 0.15}] [expr {$tap_y + 0.15}]
        idac_stack [idac_centre $net] $tap_y 3 2
        if {$net eq "vcd"} {
            set vcd_top [expr {max($vcd_top, $tap_y + 0.15)}]
        }
    }

    # =========================================================================
    # Bias row: cascode line diode and ibdac pull-up
    # =========================================================================

    idac_device pmos Mbias_vcd 1 80 $x0 $bias_y
    shape_rect via1 [expr {$x0 + 0.31}] [expr {$bias_y + 0.5}] [expr {$x0 + 0.61}] [expr {$bias_y + 1.1}]
    shape_rect metal1 [expr {$x0 + 80.4}] [expr {$bias_y + 1.0}] [expr {$x0 + 80.97}] [expr {$bias_y + 1.61}]
    set bias_drain [expr {$x0 + 80.84}]
    idac_stack $bias_drain [expr {$bias_y + 0.55}] 2

    idac_device pmos Mpullup 0.5 0.5 $pullup_x $bias_y
    shape_rect metal1 [expr {$pullup_x + 0.33}] [lindex $ring 1] [expr {$pullup_x + 0.59}] [expr {$bias_y + 0.74}]
    idac_stack [expr {$pullup_x + 1.34}] [expr {$bias_y + 0.56}] 2
    lassign $line(ibdac) b1 b2
    shape_rect metal2 [expr {$pullup_x + 1.19}] [expr {$bias_y + 0.41}] $b2 [expr {$bias_y + 0.71}]
    shape_rect metal1 [expr {$pullup_x + 0.67}] [expr {$bias_y + 0.95}] [expr {$pullup_x + 1.13}] [expr {$bias_y + 1.41}]
    set enable_x [expr {$pullup_x + 0.9}]
    set enable_y [expr {$bias_y + 1.26}]
    idac_stack $enable_x $enable_y 4 1 {-0.15 -0.15 0.15 0.35}

    # =========================================================================
    # Well, ring, vdd lines and the ibdac shield
    # =========================================================================

    shape_rect nwell {*}$well
    shape_ring nsd nsc {*}$ring
    lassign $ring r1 r2 r3 r4
    set ring_bottom [expr {$r2 + 0.3}]
    set ring_top [expr {$r4 - 0.3}]
    lassign $strap_y t1 t2

    foreach x [list $x0 $x1] {
        shape_rect metal2 [expr {$x + 0.2}] $r2 [expr {$x + 0.72}] $t2
        idac_stack [expr {$x + 0.46}] $ring_bottom 2
    }
    shape_rect metal2 [expr {$x2 + 0.2}] [expr {[idac_row_y -1] - 0.6}] [expr {$x2 + 0.72}] $t2
    foreach x [list $x0 $x1 $x2] {
        idac_stack [expr {$x + 0.46}] $ring_top 2
        idac_stack [expr {$x + 0.46}] [expr {($t1 + $t2) / 2.0}] 3 2
    }

    # ibdac runs on Metal2 over a Metal1 vdd strip from the pull-up to its pin
    shape_rect metal1 [expr {$b1 - 0.2}] $r2 [expr {$b2 + 0.2}] $block_top
    shape_rect metal2 $b1 [expr {$bias_y + 0.41}] $b2 $block_top

    # =========================================================================
    # Switch lines
    # =========================================================================

    set lowest [expr {[idac_row_y 0] + [lindex $subrow_offset 0] - 0.29}]
    set highest [expr {[idac_row_y [expr {$rows - 1}]] + [lindex $subrow_offset 1] + 1.36}]
    lassign $line(idac) i1 i2
    shape_rect metal2 $i1 $lowest $i2 $block_top
    lassign $line(vss) s1 s2
    shape_rect metal2 $s1 0.0 $s2 $block_top

    # =========================================================================
    # Inverters and bit lines
    # =========================================================================

    set index 0
    foreach group {p n} {
        foreach bit $bits {
            set x [expr {$inverter_x + $index * $cell_width}]
            box [format %.3fum $x] [format %.3fum $inverter_y] [format %.3fum $x] [format %.3fum $inverter_y]
            getcell sg13g2_inv_1
            identify x${bit}_$group
            set cell_x($bit,$group) $x
            incr index
        }
    }
    set row_end [expr {$inverter_x + $index * $cell_width}]

    # rails to the vss line and the vdd bit line
    shape_rect metal1 $s1 [expr {$inverter_y - 0.22}] $inverter_x [expr {$inverter_y + 0.22}]
    idac_stack [expr {($s1 + $s2) / 2.0}] $inverter_y 2
    shape_rect metal1 $row_end [expr {$inverter_y + 3.56}] [expr {$bit_line(vdd) + 0.3}] [expr {$inverter_y + 4.0}]
    idac_stack $bit_line(vdd) [expr {$inverter_y + 3.78}] 2
    shape_rect metal2 [expr {$bit_line(vdd) - 0.15}] [expr {$inverter_y + 3.63}] [expr {$bit_line(vdd) + 0.15}] $t2
    idac_stack $bit_line(vdd) [expr {($t1 + $t2) / 2.0}] 3 2

    # bit lines from the outputs up through the switch rows
    foreach group {p n} {
        foreach bit $bits {
            set x $bit_line(${bit}_$group)
            idac_stack $x [expr {$inverter_y + 2.75}] 2
            shape_rect metal2 [expr {$x - 0.1}] [expr {$inverter_y + 2.6}] [expr {$x + 0.1}] $highest
        }
    }

    # Each n output jogs on Metal3 to the input of its p inverter, below the
    # lowest switch row, and each d input drops on Metal2 to its pin.
    set jog 0
    foreach bit $bits {
        set y [expr {$jog_y + $jog * $jog_pitch}]
        set input [expr {$cell_x($bit,p) + 0.455}]
        idac_stack $bit_line(${bit}_n) $y 3 2
        shape_rect metal3 $input [expr {$y - 0.15}] [expr {$bit_line(${bit}_n) + 0.15}] [expr {$y + 0.15}]
        idac_stack $input $y 3 2
        shape_rect metal2 [expr {$input - 0.125}] [expr {$inverter_y + 1.535}] [expr {$input + 0.125}] [expr {$y + 0.15}]
        idac_stack [expr {$input + 0.015}] [expr {$inverter_y + 1.685}] 2

        set input [expr {$cell_x($bit,n) + 0.47}]
        idac_stack $input [expr {$inverter_y + 1.685}] 2
        shape_rect metal2 [expr {$input - 0.15}] 0.0 [expr {$input + 0.15}] [expr {$inverter_y + 1.835}]
        shape_pin $bit metal2 [expr {$input - 0.15}] 0.0 [expr {$input + 0.15}] 1.0
        incr jog
    }

    # =========================================================================
    # Cascode line mirror and footer
    # =========================================================================

    set sink_x [expr {$mirror_x + 5.2}]
    idac_device nmos Mdiode_vcd 10 4 $mirror_x $mirror_y
    idac_device nmos Msink_vcd 10 4 $sink_x $mirror_y
    idac_device nmos Mfooter 1 0.13 $footer_x $footer_y {topc 0 botc 1}

    # diode, joined gates and the foot between the two sources
    set bar_y [expr {$mirror_y + 10.32}]
    shape_rect metal1 [expr {$mirror_x + 0.02}] [expr {$mirror_y + 10.0}] [expr {$mirror_x + 0.6}] [expr {$bar_y + 0.16}]
    shape_rect metal1 [expr {$mirror_x + 4.2}] $bar_y [expr {$sink_x + 0.5}] [expr {$bar_y + 0.16}]
    shape_rect metal1 [expr {$mirror_x + 4.4}] [expr {$mirror_y + 1.0}] [expr {$sink_x + 0.28}] [expr {$mirror_y + 9.5}]
    shape_rect metal1 [expr {$footer_x + 0.02}] [expr {$footer_y + 0.44}] [expr {$footer_x + 0.28}] [expr {$mirror_y + 1.0}]

    # footer source to the ring, gate to en
    lassign $ptap_ring p1 p2 p3 p4
    shape_rect metal1 [expr {$footer_x + 0.53}] [expr {$footer_y + 0.5}] $p3 [expr {$footer_y + 1.2}]
    shape_rect metal1 [expr {$footer_x + 0.275}] [expr {$footer_y - 0.3}] [expr {$footer_x + 0.535}] [expr {$footer_y + 0.23}]
    set footer_gate_y [expr {$footer_y - 0.15}]
    idac_stack [expr {$footer_x + 0.405}] $footer_gate_y 4 1 {-0.15 -0.15 0.35 0.15}
    shape_rect metal4 [expr {$footer_x + 0.255}] [expr {$footer_gate_y - 0.15}] [expr {$enable_x + 0.15}] [expr {$footer_gate_y + 0.15}]
    shape_rect metal4 [expr {$enable_x - 0.15}] 0.0 [expr {$enable_x + 0.15}] [expr {$enable_y + 0.15}]
    shape_pin en metal4 [expr {$enable_x - 0.15}] 0.0 [expr {$enable_x + 0.15}] 1.0

    shape_ring psd psc {*}$ptap_ring
    set vss_y [expr {$p2 + 0.3}]
    idac_stack [expr {$p3 - 0.3}] $vss_y 3
    shape_rect metal3 [expr {$p3 - 0.45}] [expr {$vss_y - 0.15}] $s2 [expr {$vss_y + 0.15}]
    idac_stack [expr {($s1 + $s2) / 2.0}] $vss_y 3 2

    # mirror_vcd and vcd come down on their lines and jog over the mirror
    foreach {net strip_x jog_at} [list \
        mirror_vcd [expr {$mirror_x + 0.15}] [expr {$mirror_y + 8.0}] \
        vcd        [expr {$sink_x + 4.53}]   [expr {$mirror_y + 6.0}]] {
        lassign $line($net) l1 l2
        set top [expr {$net eq "vcd" ? $vcd_top : $track(vcd) + 0.15}]
        shape_rect metal2 $l1 [expr {$jog_at - 0.15}] $l2 $top
        idac_stack [expr {($l1 + $l2) / 2.0}] $jog_at 3 2
        shape_rect metal3 [expr {$strip_x - 0.15}] [expr {$jog_at - 0.15}] $l2 [expr {$jog_at + 0.15}]
        idac_stack $strip_x $jog_at 3 1 {-0.15 -0.25 0.15 0.25}
    }

    # diode of the bias row onto the vcd jog
    set vcd_jog [expr {$mirror_y + 6.0}]
    shape_rect metal2 [expr {$bias_drain - 0.15}] [expr {$vcd_jog - 0.15}] [expr {$bias_drain + 0.15}] [expr {$bias_y + 0.7}]
    idac_stack $bias_drain $vcd_jog 3 2

    # =========================================================================
    # Supply strap and pins
    # =========================================================================

    shape_rect metal3 [expr {$x0 + 0.2}] $t1 [expr {$bit_line(vdd) + 0.15}] $t2
    shape_pin vdd metal3 [expr {$x0 + 0.2}] $t1 [expr {$x0 + 3.2}] $t2
    shape_pin vss metal2 $s1 0.0 $s2 1.0
    shape_pin ibdac metal2 $b1 [expr {$block_top - 1.0}] $b2 $block_top
    shape_pin idac metal2 $i1 [expr {$block_top - 1.0}] $i2 $block_top

    select clear
    units {*}$saved_units
}

# =============================================================================
# Run
# =============================================================================

shape_write hoap_idac
