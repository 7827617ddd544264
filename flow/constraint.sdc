# Timing constraints of mash_test (rtl/mash_test.sv) for the stock flow. Units: ns, pF.
current_design mash_test

# 5.12 MHz: high = sample (phi1), low = integrate (phi2).
set clk_period 195.3
create_clock -name clk -period $clk_period [get_ports clk]

# d1, d2: the comparators' bits change within 20 ns after clk rises (README, signal interface);
# mash_test samples them on clk falling. The earliest change is taken as the rising edge itself.
set_input_delay -clock clk -max 20.0 [get_ports {d1 d2}]
set_input_delay -clock clk -min 0.0  [get_ports {d1 d2}]

# test and rst_req come from the tester and the microcontroller (test through a two-flop
# synchroniser, rst_req straight to rst); rst_n is released synchronously to clk by the chip.
# Each is taken as launched by clk, up to a fifth of a period late, so that every path from them,
# rst_n's recovery and removal included, is timed.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {test rst_req rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {test rst_req rst_n}]

# Outputs: rst and short_in go to the modulator, pass1, pass2 and done to the tester; each gets a
# fifth of a period at the far end.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Pins driven by a mid-size buffer, and loaded by 10 fF of wire and gate each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The library's fanout limit (8), stated here for every net.
set_max_fanout 8 [current_design]

# On-chip variation: late paths 5% slow, early paths 5% fast, on cell and wire delays of data and
# clock paths alike, at both corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
