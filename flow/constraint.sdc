current_design keisrmod_ctrl

# CLOCK
create_clock -name clk -period 9765.625 [get_ports clk]

# A 2 ns full-swing ramp takes 1.2 ns between the Liberty slew points (20% and 80%).
set_input_transition 1.2 [get_ports {clk en por_n b}]

# COMPARATOR DECISION
set_input_delay -clock clk -max 100 [get_ports b]
set_input_delay -clock clk -min 0 [get_ports b]

# ENABLE AND POWER-ON CLEAR
# en and por_n are asynchronous to clk, so their paths are false. They reach
# the flops only through the clear, which en_sync lifts for the others two
# edges later.
set_input_delay -clock clk 0 [get_ports {en por_n}]
set_false_path -from [get_ports {en por_n}]

# DOUT
# A dfxtp_1 outside samples dout on the rising edge, half a period after it
# leaves. The load is that flop's D pin and 20 fF of wire, and 1 ns covers its setup.
set_load 0.022 [get_ports dout]
set_output_delay -clock clk -max 1.0 [get_ports dout]
set_output_delay -clock clk -min 0 [get_ports dout]

# INTEGRATOR RESET
# rst drives the reset switches of both integrators (50 fF with their wire)
# and must settle within 100 ns of the rising edge, as b does.
set_load 0.05 [get_ports rst]
set_output_delay -clock clk -max [expr {9765.625 - 100}] [get_ports rst]
set_output_delay -clock clk -min 0 [get_ports rst]
