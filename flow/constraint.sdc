current_design march_bist

# FAST, 100 MHz
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Q is valid t_access (3.5 ns) after the edge and held until the next read
set_input_delay -max 3.5 -clock clk [get_ports q*]
set_input_delay -min 1.0 -clock clk [get_ports q*]

# start and rst_n come from registers on clk; RET is asynchronous but its path to EN is timed too
set_input_delay -max 2.0 -clock clk [get_ports {start rst_n ret}]
set_input_delay -min 0.2 -clock clk [get_ports {start rst_n ret}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# 0.6 ns is the window of the macro's pulsed latches at tt, given as a negative minimum output
# delay. At the slow corner the latches still take an input change made later than that
# (signoff/pending: pin_hold).
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min -0.6 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
