# gyrex_control timing constraints
current_design gyrex_control

# clocks
# The reference is 50 MHz. fb is timed at its highest, the ring's 2.45 GHz on code 0 at fast with vctrl at vdd
# divided by 16, which is 153 MHz (6.53 ns). No band or vctrl gives a faster fb.
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name fb -period 6.53 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register bus from the PHY's flops on the reference clock, which leave it 6 ns of the period
set bus_inputs [get_ports {bus_write bus_address[*] bus_write_data[*]}]
set_input_delay -clock clk -max 6.0 $bus_inputs
set_input_delay -clock clk -min 0.3 $bus_inputs
set_output_delay -clock clk -max 6.0 [get_ports {bus_read_data[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {bus_read_data[*]}]

# reset, released by the PHY's reset synchroniser on the reference clock
set_input_delay -clock clk -max 6.0 [get_ports reset_n]
set_input_delay -clock clk -min 0.3 [get_ports reset_n]

# The comparators decide on the falling reference edge, and their flags switched 0.9 to 1.7 ns after it in the
# comparator bench at slow with vcap within 2 mV of a threshold. 4 ns leaves room for a slower decision, and the
# flags are taken on the next rising edge.
set flags [get_ports {outer_high inner_high inner_low outer_low}]
set_input_delay -clock clk -clock_fall -max 4.0 $flags
set_input_delay -clock clk -clock_fall -min 0.1 $flags

# Analog controls and the clock mux selects settle before the falling reference edge, at which the comparators
# decide and the mux's reference latch opens.
set controls [get_ports {analog_enable preset divider_reset band[*] m[*] select_vco select_ref}]
set_output_delay -clock clk -max 10.0 $controls
set_output_delay -clock clk -min 0.0 $controls

# fb count crossing
# The Gray count crosses to the falling reference edge through two flops. Each bit's data path is held within one
# fb period, so that the sampler sees at most one bit in motion; hold is not checked across the two clocks.
set fb_registers [all_registers -clock fb]
set_max_delay 6.53 -ignore_clock_latency -from $fb_registers -to [all_registers -fall_clock clk]
set_false_path -hold -from $fb_registers -to [all_registers -fall_clock clk]

# Reset release into the fb domain. divider_reset holds fb low for 65 reference cycles after reset_n rises, so the
# release has a whole reference period; removal is not checked against the stopped fb.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports reset_n] -to $fb_registers
set_false_path -hold -from [get_ports reset_n] -to $fb_registers
