# pll_logic constraints, in ps and fF as the ASAP7 libraries are
current_design pll_logic

# clocks
# The flow takes synthesis's delay target from clk_period, the first clock's.
set clk_period 4000
set fb_period 1400

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# The fastest feedback is 7 GHz at the divider's input over N = 10, so 700 MHz. We time fb a little faster.
create_clock -name fb -period $fb_period [get_ports fb]

# The Gray count leaves fb only through the two-flop synchroniser in pll_fb_counter, so the clocks are unrelated.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# rst_n asserts asynchronously and is released through a two-flop synchroniser on each clock.
set_false_path -from [get_ports rst_n]

# ports
set register_inputs [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set register_outputs [get_ports {reg_rdata[*]}]
set analog_outputs [get_ports {band_th[*] icp[*] cp_en force_mid force_lo force_hi oe m[*] s}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $register_inputs
set_load 2.0 [all_outputs]

# The tile's register bus is launched and captured by registers on the reference, so we leave 30% of the period
# to the logic and wiring outside. Its fastest launch is taken as no delay at all, to keep hold checked at the pins.
set_input_delay -clock ref_clk -max [expr {0.3 * $clk_period}] $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $clk_period}] $register_outputs
set_output_delay -clock ref_clk -min 0 $register_outputs

# The divider reloads m and s at the rising reference edge, half a cycle after the falling edge that launches them,
# and the other codes settle the pump, the oscillator and the buffer from that edge on. A quarter of the period goes
# to the wires and the analog blocks' input stages.
set_output_delay -clock ref_clk -max [expr {0.25 * $clk_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs
