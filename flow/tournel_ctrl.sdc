# the logic has no clock, and a path with no clock is not timed: a virtual clock with port budgets (design-review F15)
create_clock -name vclk -period 10.0

# 3 ns outside the block at each side, 4 ns for the block
set_input_delay -clock vclk -max 3.0 [all_inputs]
set_input_delay -clock vclk -min 0.1 [all_inputs]
set_output_delay -clock vclk -max 3.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ok comes from an inverter of n 0.42 and p 1 um in tournel_bias, weaker on its n side than inv_1, the kit's smallest;
# en and the trim from the receiver's logic
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]

# loads in pF. rst and rstb: 1 pF each, the six banks' reset switches with the wiring across the channel; their
# gates alone are 23 and 48 fF (ctrl_load bench at tt)
set_load 1.0 [get_ports {rst rstb}]
# th: six banks' unit switches and their inverters, 22 fF of gates (ctrl_load), and an allowance for the wiring
set_load 0.2 [get_ports {th0 th1 th2 th3 th4 th5 th6}]
# pdb: the rail's power-down gates, 3 fF (ctrl_load), and a short wire
set_load 0.05 [get_ports pdb]
