# -----------------------------------------------------------------------------
# hoap_sar.sdc   hoap_sar timing constraints
# -----------------------------------------------------------------------------

current_design hoap_sar

# =============================================================================
# Clocks
# =============================================================================

# 13.3 kHz, 2 us high
create_clock -name clk -period 75000 -waveform {0 2000} [get_ports clk]

# The comparator clock gate, found back from the clkc port through any buffers
# because synthesis renames it. Returns its output and its two inputs.
proc hoap_clock_gate {port} {
    set output [get_pins -of_objects [get_nets $port] -filter "direction==output"]
    while {[llength $output] == 1} {
        set cell   [get_cells -of_objects $output]
        set inputs [get_pins -of_objects $cell -filter "direction==input"]
        if {![string match sg13g2_buf_* [get_property $cell ref_name]]} {
            if {[llength $inputs] != 2} break
            set gated  {}
            set enable {}
            foreach pin $inputs {
                if {[sta::is_clock $pin]} { lappend gated $pin } else { lappend enable $pin }
            }
            if {[llength $gated] != 1 || [llength $enable] != 1} break
            return [list $output $gated $enable]
        }
        set output [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction==output"]
    }
    error "hoap_clock_gate: no two-input gate found behind $port"
}
lassign [hoap_clock_gate clkc] gate_output gate_clock gate_enable

# The gate's own clock is the master of the forwarded clkc, so that OpenSTA
# takes clkc's latency through the gate and not through the enable register.
create_generated_clock -name clkc_gate -combinational -source [get_ports clk] $gate_output
create_generated_clock -name clkc -combinational -source $gate_output \
    -master_clock clkc_gate [get_ports clkc]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# OpenSTA infers no gating check where the gated clock reaches no register, so
# the checks are set by hand. The enable must settle before clk rises at the
# gate and change only after clk has fallen there. A data check is zero-cycle,
# so the multicycles move setup to the next rising edge and hold to the
# falling edge that launched the enable.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0
set_multicycle_path -setup  1 -through $gate_enable
set_multicycle_path -hold  -1 -through $gate_enable

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Ports
# =============================================================================

# drivers and loads
# cmp, phase and dual arrive through a kit buffer (sg13g2_buf_1), and every
# output drives one such buffer and its wire (10 fF).
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {cmp phase dual}]
set_load 0.010 [get_ports {code[*] done clkc}]

# The comparator gets 1.5 us of the 2 us high phase to decide and to pass the
# decision through its SR latch and buffer.
set_input_delay  -clock clkc -max  1500 [get_ports cmp]
set_input_delay  -clock clkc -min     0 [get_ports cmp]

# The DAC and the amplifier need 66 us of the 73 us trial to settle before the
# next decision, and the code must hold while the comparator decides.
set_output_delay -clock clkc -max 66000 [get_ports {code[*] done}]
set_output_delay -clock clkc -min -1500 [get_ports {code[*] done}]

# The timing engine changes phase while clk is high, at most 1 us after clk
# rises, and the falling edge takes it.
set_input_delay  -clock clk  -max  1000 [get_ports phase]
set_input_delay  -clock clk  -min     0 [get_ports phase]

# clkc carries the forwarded clock alone and has no output delay. The enable's
# path through the gate is judged by the data checks above.

# rst_n is the power-on reset, asynchronous to clk. A release next to a falling
# edge leaves ARMED one period late at most, so the release is bounded (well
# inside the low phase) instead of timed against clk. The input delay only
# makes rst_n a startpoint.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# dual is static and reaches only the mode latch, whose enable is rst_n, so it
# is taken under reset alone and has no path to time against clk. A change of
# dual is followed by a reset.
set_false_path -from [get_ports dual]

# The mode latch has no clock, and its output moves only while rst_n holds the
# flops in reset. Its paths to the flops are bounded like the release, because
# left unconstrained they would be missing from the reported slack.
set mode_latch [get_cells -filter "ref_name==sg13g2_dllrq_1"]
if {[llength $mode_latch] != 1} {
    error "hoap_sar.sdc: [llength $mode_latch] mode latches (sg13g2_dllrq_1), expected 1"
}
set_max_delay 1000 -from $mode_latch
set_false_path -hold -from $mode_latch
