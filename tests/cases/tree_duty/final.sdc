###############################################################################
# Hand case for tests/test_tree_duty.py in the form of the flow's 6_final.sdc (write_sdc)
###############################################################################
current_design central
create_clock -name clk -period 2.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.4000 -clock [get_clocks {clk}] -add_delay [get_ports {d}]
set_input_transition -rise 0.0471 [get_ports {clk}]
set_input_transition -fall 0.0990 [get_ports {clk}]
