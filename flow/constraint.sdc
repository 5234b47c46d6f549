# ==============================================================================
#  constraint.sdc  clocks and port budgets of atten_ctrl
# ==============================================================================

current_design atten_ctrl

# ------------------------------------------------------------------------------
#  Clocks
# ------------------------------------------------------------------------------

create_clock -name sclk -period 40.0 [get_ports sclk]

# LE clocks registers on both edges. The high time is the shortest LE pulse
# (50 ns, the turn-on of the 16 dB shunt). The period of 200 ns is shorter
# than a serial frame (six SCLK cycles, 240 ns), the fastest rate at which
# words arrive, so the low time of 150 ns is a safe bound.
create_clock -name le -period 200.0 -waveform {0.0 50.0} [get_ports le]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# SCLK is held still around the rising edge of LE and is ignored while LE is
# high, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group {sclk} -group {le}

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# SDI is launched on the falling edge of SCLK, by the host or by the previous
# channel's SDO, so it holds for about half a period after the rising edge.
# With a bound of 0 ns the flow's hold repair left this path about 5 ps short
# at the fast corner, so the bound is 2 ns.
set_input_delay -clock sclk -max 10.0 [get_ports sdi]
set_input_delay -clock sclk -min  2.0 [get_ports sdi]

# The controller must hold P, PS and RSTN for 2 ns after the clock edges,
# as the datasheet states. A bound of 0 ns made the flow add seven delay
# cells on P and PS, which the glitch decks then simulate as transistors.
set_input_delay -clock le   -max 10.0 [get_ports {ps p[*]}]
set_input_delay -clock le   -min  2.0 [get_ports {ps p[*]}]

set_input_delay -clock sclk -max 10.0 [get_ports rstn]
set_input_delay -clock sclk -min  2.0 [get_ports rstn]
set_input_delay -clock le   -max 10.0 -add_delay [get_ports rstn]
set_input_delay -clock le   -min  2.0 -add_delay [get_ports rstn]

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------

# SDO is launched on the falling edge of SCLK and taken by the next channel
# on the rising edge.
set_load 0.005 [get_ports sdo]
set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

set_load 0.005 [get_ports {d[*]}]
set_output_delay -clock le -max 2.0 [get_ports {d[*]}]
set_output_delay -clock le -min 0.0 [get_ports {d[*]}]
