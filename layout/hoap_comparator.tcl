# -----------------------------------------------------------------------------
# hoap_comparator.tcl   drawn StrongARM comparator and SR latch
# -----------------------------------------------------------------------------

# Run by `make layout` in build/layout, where it writes hoap_comparator.gds.
# The block is mirrored about the line x = 0, the A half on the left. Metal2
# carries the device strips and gate stubs, Metal3 the tracks of each row and
# Metal4 the links between rows, one x for each net.

set here [file dirname [file normalize [info script]]]
source [file join $here shapes.tcl]

# =============================================================================
# Helpers
# =============================================================================

# One nf 1 device of the kit with its channel centred on (x, y), flipped for
# the B half. The centre is taken from the D and S labels, because a device
# with one gate contact has a bounding box off its channel.
proc comparator_device {device name w l x y flip {options {}}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name w $w l $l nf 1 guard 0 {*}$options
    select cell $name
    if {$flip} {sideways}
    select clear
    findlabel $name/D
    lassign [box values] drain_x drain_y
    findlabel $name/S
    lassign [box values] source_x source_y
    set dx [expr {$x - ($drain_x + $source_x) / 2.0}]
    set dy [expr {$y - ($drain_y + $source_y) / 2.0}]
    select cell $name
    if {abs($dx) > 1e-6} {move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr {abs($dx)}]]}
    if {abs($dy) > 1e-6} {move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr {abs($dy)}]]}
    select clear
}

# x of the drain and source strips
proc comparator_strips {l x flip} {
    set offset [expr {($l / 2.0 + 0.19) * ($flip ? -1 : 1)}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}]]
}

# Kit pins lie 2.5 nm off the 5 nm grid, and a via cut off the grid is lost
proc comparator_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc comparator_via {layer x y} {
    set x [comparator_grid $x]
    set y [comparator_grid $y]
    shape_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc comparator_track {y x1 x2} {
    shape_rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Metal4 link through the given track heights, with Via3 at each
proc comparator_link {x ys} {
    foreach y $ys {
        comparator_via via3 $x $y
    }
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    shape_rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Via1 onto a Metal1 pin of a kit cell, with a Metal2 pad large enough alone
proc comparator_pad {x y} {
    set x [comparator_grid $x]
    set y [comparator_grid $y]
    comparator_via via1 $x $y
    shape_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# Metal1 pin up to a Metal4 link
proc comparator_stack {x y} {
    set x [comparator_grid $x]
    set y [comparator_grid $y]
    comparator_pad $x $y
    comparator_via via2 $x $y
    shape_rect metal3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# Metal2 gate stub from the upper or lower gate pad to a track, and its via
proc comparator_gate {w l x y track} {
    set half [expr {min(0.3, $l / 2.0 - 0.11)}]
    if {$track > $y} {
        shape_rect metal2 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.075}] [expr {$x + $half}] [expr {$track + 0.2}]
    } else {
        shape_rect metal2 [expr {$x - $half}] [expr {$track - 0.2}] [expr {$x + $half}] [expr {$y - $w / 2.0 - 0.075}]
    }
    comparator_via via2 $x $track
}

# Via1 and Via2 stacked on a ring side under a Metal3 track of the ring's net
proc comparator_tie {x1 y} {
    set x2 [expr {$x1 + 0.6}]
    shape_rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    shape_rect via1 [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    shape_rect via2 [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
}

# kit cell with its origin at (x, y), mirrored left to right in place
proc comparator_cell {cell name x y flip} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# =============================================================================
# Floorplan
# =============================================================================

# Rows from the bottom: kit cells, the NMOS ring, the latch PMOS with the tail
# and the input pair. Heights are the centre lines of the device rows.
set kit_pin       1.685
set out_y         4.8
set qb_y          5.5
set nmos_bottom   6.5
set ring          0.6
set gate_near     2.0
set gate_far      2.7
set in_row        0.64
set well_margin   0.5
set well_gap      1.5

set clkb_lift     0.8
set row_reach     3.4

set nmos_y        [expr {$nmos_bottom + $ring + $clkb_lift + $gate_near}]
set nmos_top      [expr {$nmos_y + $row_reach + $ring}]
set latch_bottom  [expr {$nmos_top + $well_gap + $well_margin}]
set latch_y       [expr {$latch_bottom + $ring + $clkb_lift + $gate_near}]
set latch_top     [expr {$latch_y + $row_reach + $ring}]
set pair_bottom   [expr {$latch_top + 2 * $well_margin + $well_gap}]
set pair_y        [expr {$pair_bottom + $ring + $row_reach}]
set pair_top      [expr {$pair_y + $row_reach + $ring}]

# half widths of the rings, outer edge
set pair_half     8.75
set core_half     7.0

# device and link columns of the B half; the A half is the mirror image
set pair_pitch    2.4
set latch_x       3.0
set nmos_x        1.5
set switch_near   3.0
set switch_far    4.2
set op_x          6.0
set db_x          4.8
set xclk_x        -0.97

# power straps at the block edges, vdd left and vss right
set strap_inner   10.0
set strap_outer   11.0

# =============================================================================
# Block
# =============================================================================

proc draw_hoap_comparator {} {
    global kit_pin out_y qb_y nmos_bottom ring gate_near gate_far in_row
    global well_margin nmos_y nmos_top latch_bottom latch_y latch_top
    global pair_bottom pair_y pair_top pair_half core_half
    global pair_pitch latch_x nmos_x switch_near switch_far op_x db_x xclk_x
    global strap_inner strap_outer

    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load hoap_comparator
    select top cell
    erase
    units microns

    set on_x [expr {-$op_x}]
    set da_x [expr {-$db_x}]

    # =========================================================================
    # Input pair: M1A and M1B
    # =========================================================================

    # A B B A between dummies, every finger 2/1 in one orientation. The row
    # is symmetric about its own centre line as well: inp and da lie above it,
    # inn and db below, so that each input loads its own side alike. With
    # both gate tracks above, da carried 0.25 fF more than db and the mean
    # offset at ss was -6 mV.
    set fingers {
        DUMMY_PAIR_1 -
        M1A_1        A
        M1B_1        B
        M1B_2        B
        M1A_2        A
        DUMMY_PAIR_2 -
    }
    set inp_y [expr {$pair_y + $gate_near}]
    set inn_y [expr {$pair_y - $gate_near}]
    set column 0
    foreach {name half} $fingers {
        set x [expr {($column - 2.5) * $pair_pitch}]
        set contact [expr {$half eq "B" ? "topc" : "botc"}]
        comparator_device sg13_lv_pmos $name 2 1 $x $pair_y 0 [list $contact 0]
        lassign [comparator_strips 1 $x 0] drain source
        switch $half {
            A {
                comparator_via via2 $drain [expr {$pair_y + $in_row}]
                comparator_via via2 $source $pair_y
                comparator_gate 2 1 $x $pair_y $inp_y
            }
            B {
                comparator_via via2 $drain [expr {$pair_y - $in_row}]
                comparator_via via2 $source $pair_y
                comparator_gate 2 1 $x $pair_y $inn_y
            }
            default {
                # gate pad and both strips on Metal2, outer strip to the ring
                shape_rect metal2 [expr {$x - 0.79}] [expr {$pair_y + 0.6}] [expr {$x + 0.79}] [expr {$pair_y + 1.365}]
                set side [expr {$x < 0 ? -$pair_half + $ring : $pair_half - $ring}]
                set strip [expr {$x < 0 ? $x - 0.54 : $x + 0.54}]
                shape_rect metal1 $side [expr {$pair_y - 0.25}] $strip [expr {$pair_y + 0.25}]
            }
        }
        incr column
    }
    set span [expr {$db_x + 0.3}]
    comparator_track [expr {$pair_y + $in_row}] -$span $span
    comparator_track $pair_y -$span $span
    comparator_track [expr {$pair_y - $in_row}] -$span $span
    set span [expr {1.5 * $pair_pitch + 0.3}]
    comparator_track $inp_y -$strap_outer $span
    comparator_track $inn_y -$span $strap_outer

    shape_ring nsd nsc -$pair_half $pair_bottom $pair_half $pair_top
    shape_rect nwell [expr {-$pair_half - $well_margin}] [expr {$pair_bottom - $well_margin}] \
        [expr {$pair_half + $well_margin}] [expr {$pair_top + $well_margin}]

    # inputs out to the side edges on their tracks
    shape_pin inp metal3 -$strap_outer [expr {$inp_y - 0.2}] [expr {0.6 - $strap_outer}] [expr {$inp_y + 0.2}]
    shape_pin inn metal3 [expr {$strap_outer - 0.6}] [expr {$inn_y - 0.2}] $strap_outer [expr {$inn_y + 0.2}]

    # =========================================================================
    # Latch PMOS M2A and M2B, tail MT
    # =========================================================================

    comparator_device sg13_lv_pmos M2A 2 0.5 -$latch_x $latch_y 0 {botc 0}
    comparator_device sg13_lv_pmos MT  2 0.5 0.0       $latch_y 0 {topc 0}
    comparator_device sg13_lv_pmos M2B 2 0.5 $latch_x  $latch_y 1 {botc 0}

    set clkb_latch_y [expr {$latch_y - $gate_near}]
    foreach {name x flip} [list M2A -$latch_x 0 M2B $latch_x 1] {
        lassign [comparator_strips 0.5 $x $flip] drain_x source_x
        set edge($name) [list $drain_x $source_x]
        comparator_via via2 $drain_x $latch_y
        comparator_via via2 $source_x [expr {$latch_y + $in_row}]
        set track [expr {$x < 0 ? $latch_y + $gate_far : $latch_y + $gate_near}]
        comparator_gate 2 0.5 $x $latch_y $track
    }
    lassign [comparator_strips 0.5 0.0 0] tail_x vdd_x
    comparator_via via2 $tail_x $latch_y
    comparator_via via2 $vdd_x [expr {$latch_y - $in_row}]
    comparator_gate 2 0.5 0.0 $latch_y $clkb_latch_y

    lassign $edge(M2A) on_strip da_strip
    comparator_track [expr {$latch_y + $in_row}] [expr {$da_x - 0.3}] [expr {$da_strip + 0.3}]
    comparator_track [expr {$latch_y + $in_row}] [expr {-$da_strip - 0.3}] [expr {$db_x + 0.3}]
    comparator_track $latch_y [expr {$on_x - 0.3}] [expr {$on_strip + 0.3}]
    comparator_track $latch_y [expr {-$on_strip - 0.3}] [expr {$op_x + 0.3}]
    comparator_track $latch_y [expr {$tail_x - 0.3}] 0.3
    comparator_track [expr {$latch_y - $in_row}] -$core_half $core_half
    comparator_track [expr {$latch_y + $gate_far}] [expr {-$latch_x - 0.3}] [expr {$op_x + 0.3}]
    comparator_track [expr {$latch_y + $gate_near}] [expr {$on_x - 0.3}] [expr {$latch_x + 0.3}]
    comparator_track $clkb_latch_y -0.3 0.3
    comparator_tie -$core_half [expr {$latch_y - $in_row}]
    comparator_tie [expr {$core_half - $ring}] [expr {$latch_y - $in_row}]

    shape_ring nsd nsc -$core_half $latch_bottom $core_half $latch_top
    shape_rect nwell [expr {-$core_half - $well_margin}] [expr {$latch_bottom - $well_margin}] \
        [expr {$core_half + $well_margin}] [expr {$latch_top + $well_margin}]

    # =========================================================================
    # Latch NMOS M3A and M3B, reset switches
    # =========================================================================

    # MRA, MRN and M3A from the edge in, mirrored on the B half. The reset
    # switches keep only their lower gate contact, without its via, because the
    # kit's vias on a 0.13 um gate sit closer to the strips than M2.b allows.
    set clkb_nmos_y [expr {$nmos_y - $gate_near}]
    set switch {topc 0 viagate 0}
    foreach {name x flip} [list M3A -$nmos_x 0 M3B $nmos_x 1] {
        comparator_device sg13_lv_nmos $name 2 0.5 $x $nmos_y $flip {botc 0}
        lassign [comparator_strips 0.5 $x $flip] drain_x source_x
        set edge($name) $drain_x
        comparator_via via2 $drain_x $nmos_y
        comparator_via via2 $source_x [expr {$nmos_y - $in_row}]
        set track [expr {$x < 0 ? $nmos_y + $gate_near : $nmos_y + $gate_far}]
        comparator_gate 2 0.5 $x $nmos_y $track
    }
    foreach {name x flip drain_y} [list \
        MRN -$switch_near 0 0.0 \
        MRA -$switch_far  0 $in_row \
        MRP $switch_near  1 0.0 \
        MRB $switch_far   1 $in_row] {
        comparator_device sg13_lv_nmos $name 0.5 0.13 $x $nmos_y $flip $switch
        lassign [comparator_strips 0.13 $x $flip] drain_x source_x
        set edge($name) $drain_x
        set reach [expr {max($drain_y + 0.2, 0.6)}]
        shape_rect metal2 [expr {$drain_x - 0.1}] $nmos_y [expr {$drain_x + 0.1}] [expr {$nmos_y + $reach}]
        comparator_via via2 $drain_x [expr {$nmos_y + $drain_y}]
        shape_rect metal2 [expr {$source_x - 0.1}] [expr {$nmos_y - $in_row - 0.2}] [expr {$source_x + 0.1}] $nmos_y
        comparator_via via2 $source_x [expr {$nmos_y - $in_row}]
        shape_rect metal1 [expr {$x - 0.13}] [expr {$clkb_nmos_y - 0.3}] [expr {$x + 0.13}] [expr {$nmos_y - 0.4}]
        comparator_pad $x $clkb_nmos_y
        comparator_via via2 $x $clkb_nmos_y
    }

    comparator_track [expr {$nmos_y + $in_row}] [expr {$da_x - 0.3}] [expr {$edge(MRA) + 0.3}]
    comparator_track [expr {$nmos_y + $in_row}] [expr {$edge(MRB) - 0.3}] [expr {$db_x + 0.3}]
    comparator_track $nmos_y [expr {$on_x - 0.3}] [expr {$edge(M3A) + 0.3}]
    comparator_track $nmos_y [expr {$edge(M3B) - 0.3}] [expr {$op_x + 0.3}]
    comparator_track [expr {$nmos_y - $in_row}] -$core_half $core_half
    comparator_track [expr {$nmos_y + $gate_near}] [expr {-$nmos_x - 0.3}] [expr {$op_x + 0.3}]
    comparator_track [expr {$nmos_y + $gate_far}] [expr {$on_x - 0.3}] [expr {$nmos_x + 0.3}]
    comparator_track $clkb_nmos_y [expr {-$switch_far - 0.3}] [expr {$switch_far + 0.3}]
    comparator_tie -$core_half [expr {$nmos_y - $in_row}]
    comparator_tie [expr {$core_half - $ring}] [expr {$nmos_y - $in_row}]

    shape_ring psd psc -$core_half $nmos_bottom $core_half $nmos_top

    # =========================================================================
    # Kit cells
    # =========================================================================

    # xreset xon xclk xop xset, the left two mirrored, with A of xon and xop
    # under the on and op links and Y of xclk under the clkb link
    set inv 1.44
    set nand 1.92
    set xon_x  [expr {$on_x - 0.975}]
    set xop_x  [expr {$op_x - 0.465}]
    set row_left  [expr {$xon_x - $nand}]
    set row_right [expr {$xop_x + $inv + $nand}]
    comparator_cell sg13g2_nand2_1 xreset $row_left 0.0 1
    comparator_cell sg13g2_inv_1   xon    $xon_x    0.0 1
    comparator_cell sg13g2_inv_1   xclk   $xclk_x   0.0 0
    comparator_cell sg13g2_inv_1   xop    $xop_x    0.0 0
    comparator_cell sg13g2_nand2_1 xset   [expr {$xop_x + $inv}] 0.0 0

    # rails and well across the gaps
    shape_rect nwell [expr {$row_left - 0.24}] 1.75 [expr {$row_right + 0.24}] 4.17
    shape_rect metal1 -$strap_outer 3.56 $row_right 4.0
    shape_rect metal1 $row_left -0.22 $strap_outer 0.22

    # pin centres from the kit's LEF
    set reset_a [expr {$row_left + 0.485}]
    set reset_y [expr {$row_left + 0.96}]
    set reset_b [expr {$row_left + 1.445}]
    set set_b   [expr {$row_right - 1.445}]
    set set_y   [expr {$row_right - 0.96}]
    set set_a   [expr {$row_right - 0.485}]
    set on_n_x  [expr {$xon_x + 0.47}]
    set op_n_x  [expr {$xop_x + 0.97}]

    # on_n and op_n under the pins, into A of each NAND
    foreach {from to} [list $on_n_x $reset_a $op_n_x $set_a] {
        comparator_pad $from 0.9
        comparator_pad $to $kit_pin
        shape_rect metal2 [expr {min($from, $to) - 0.13}] 0.77 [expr {max($from, $to) + 0.13}] 1.03
        shape_rect metal2 [expr {$to - 0.13}] 0.77 [expr {$to + 0.13}] $kit_pin
    }

    # qb and out cross the row on Metal3 above the cells
    foreach {x y track} [list $reset_y 2.5 $qb_y $set_b $kit_pin $qb_y \
                              $set_y 2.5 $out_y $reset_b $kit_pin $out_y] {
        comparator_pad $x $y
        shape_rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$track + 0.2}]
        comparator_via via2 $x $track
    }
    comparator_track $qb_y [expr {$reset_y - 0.3}] [expr {$set_b + 0.3}]
    comparator_track $out_y [expr {$reset_b - 0.3}] $strap_outer
    shape_pin out metal3 [expr {$strap_outer - 0.6}] [expr {$out_y - 0.2}] $strap_outer [expr {$out_y + 0.2}]

    # clk down to the bottom edge
    set clk_x [expr {$xclk_x + 0.4675}]
    comparator_pad $clk_x $kit_pin
    shape_rect metal2 [expr {$clk_x - 0.13}] -1.0 [expr {$clk_x + 0.13}] $kit_pin
    shape_pin clk metal2 [expr {$clk_x - 0.13}] -1.0 [expr {$clk_x + 0.13}] -0.4

    # =========================================================================
    # Links between the rows
    # =========================================================================

    comparator_stack $on_x $kit_pin
    comparator_stack $op_x $kit_pin
    comparator_stack 0.0 2.5
    comparator_link $on_x [list $kit_pin $nmos_y [expr {$nmos_y + $gate_far}] $latch_y [expr {$latch_y + $gate_near}]]
    comparator_link $op_x [list $kit_pin $nmos_y [expr {$nmos_y + $gate_near}] $latch_y [expr {$latch_y + $gate_far}]]

    # The latch gates take the near track for on in the PMOS row and for op in
    # the NMOS row, which evens out their loads. The on link runs on to the
    # far track height, so that both links are equally long.
    shape_rect metal4 [expr {$on_x - 0.2}] $latch_y [expr {$on_x + 0.2}] [expr {$latch_y + $gate_far + 0.2}]
    comparator_link $da_x [list [expr {$nmos_y + $in_row}] [expr {$latch_y + $in_row}] [expr {$pair_y + $in_row}]]
    comparator_link $db_x [list [expr {$nmos_y + $in_row}] [expr {$latch_y + $in_row}] [expr {$pair_y - $in_row}]]
    comparator_link 0.0 [list 2.5 $clkb_nmos_y $clkb_latch_y]
    comparator_link 0.0 [list $latch_y $pair_y]

    # =========================================================================
    # Supplies
    # =========================================================================

    shape_rect metal1 -$strap_outer 3.56 -$strap_inner $pair_top
    shape_rect metal1 -$strap_inner [expr {$pair_y - 0.5}] -$pair_half [expr {$pair_y + 0.5}]
    shape_rect metal1 -$strap_inner [expr {$latch_y - 0.5}] -$core_half [expr {$latch_y + 0.5}]
    shape_rect metal1 $strap_inner -0.22 $strap_outer $nmos_top
    shape_rect metal1 $core_half [expr {$nmos_y - 0.5}] $strap_inner [expr {$nmos_y + 0.5}]
    shape_pin vdd metal1 -$strap_outer [expr {$pair_top - 1.0}] -$strap_inner $pair_top
    shape_pin vss metal1 $strap_inner -0.22 $strap_outer 0.78

    select clear
}

# =============================================================================
# Run
# =============================================================================

shape_write hoap_comparator
