# Modulator constraints at 100 MHz

# Serializer timing, ns (benches/digital_probe.py on the transistor serializer, doc/modulator.md)
# d_word is E0 to clk_word, latch_close the load enable's fall after its clk edge, and
# latch_setup the latch's transparent d to q delay, each the worst of the four corners
# for the check that it enters, rounded outward to 10 ps: the latest clk_word and the
# earliest close for setup, the earliest clk_word and the latest close for hold.
# latch_setup stays at 0.39 ns, above the probe's slowest latch (0.16 ns at ss_cold),
# because the transparent delay of two probed latches stands in for a setup time that
# no bench measures.
set d_word_max      0.38
set d_word_min      0.16
set latch_close_min 0.40
set latch_close_max 0.98
set latch_setup     0.39
set latch_hold      0.10

# Host register, ns
# Clock-to-Q of sg13g2_dfrbp_1 with a 0.1 ns clock edge into 23 fF, the later of rise and fall
# at slow_1p08V_125C and the earlier at fast_1p32V_m40C. The host flop is taken to be clocked
# by the same clk_word edge as this block's port. The wire allowance covers the route from
# the host and counts for the latest arrival only.
set host_clock_to_q_slow 0.43
set host_clock_to_q_fast 0.18
set host_wire            0.20

# Serializer load edges after E0, ns
set load_edge_low  7.50
set load_edge_high 8.75
set clk_period     1.25
set word_period    10.0

create_clock -name clk_word -period 10.0 [get_ports clk_word]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the host
set host_inputs [get_ports {x[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {x[*] rst_n}]
set_input_delay -clock clk_word -max [expr {$host_clock_to_q_slow + $host_wire}] $host_inputs
set_input_delay -clock clk_word -min $host_clock_to_q_fast $host_inputs

# Reset release
# clk_word stands still while rst_n is low and first rises on the clk edge after the release.
# The host releases rst_n from its register on clk, so the release reaches this port one clk
# period before E0, plus that register's clock-to-Q, and the port sees E0 d_word later. Only
# the reset synchronizer's two flops take rst_n. No clk_word edge comes before the release,
# so the removal check, taken against the previous edge of the periodic clock, has no
# physical edge behind it and is met by a wide margin.
set reset_release_max [expr {$word_period - $clk_period + $host_clock_to_q_slow + $host_wire - $d_word_min}]
set reset_release_min [expr {$word_period - $clk_period + $host_clock_to_q_fast - $d_word_max}]
set_input_delay -clock clk_word -max $reset_release_max [get_ports rst_n]
set_input_delay -clock clk_word -min $reset_release_min [get_ports rst_n]

# Outputs to the serializer latches
# A word launched on a clk_word edge at this port must reach samples 0-3 before the latches
# close after E6 and samples 4-7 before they close after E7, both counted from E0, which the
# port sees d_word later.
set_load 0.010 [all_outputs]
set code_low  [get_ports {code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7]
                          code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15]}]
set code_high [get_ports {code[16] code[17] code[18] code[19] code[20] code[21] code[22] code[23]
                          code[24] code[25] code[26] code[27] code[28] code[29] code[30] code[31]}]
set budget_low  [expr {$load_edge_low + $latch_close_min - $latch_setup - $d_word_max}]
set budget_high [expr {$load_edge_high + $latch_close_min - $latch_setup - $d_word_max}]
set_output_delay -clock clk_word -max [expr {$word_period - $budget_low}] $code_low
set_output_delay -clock clk_word -max [expr {$word_period - $budget_high}] $code_high

# The previous word's samples 4-7 are held once their latches close after E7, one clk period
# before E0, so code may change from (clk_period - latch_close - latch_hold + d_word) before
# the launching edge on. OpenSTA's hold check at an output is arrival >= edge - (min output
# delay), so that window is a positive -min. Samples 0-3 close a period earlier still.
set hold_window [expr {$clk_period - $latch_close_max - $latch_hold + $d_word_min}]
set_output_delay -clock clk_word -min $hold_window $code_low
set_output_delay -clock clk_word -min $hold_window $code_high
