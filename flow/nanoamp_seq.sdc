# Sequencer constraints at 400 kHz

create_clock -name clk -period 2500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.05 [all_outputs]

# comparator
# cmp is taken at the end of P3, one clock after the comparator's reset opens. We leave the
# comparator 2 us of that clock to decide.
set_input_delay -clock clk -max 2000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# switch drivers and chip
set_output_delay -clock clk -max 500 [get_ports {ctl[*] code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {ctl[*] code[*] valid}]

# asynchronous inputs
# rst_n and pd change at any time. pd enters the synchroniser, and every register leaves reset
# at the value that it loads next (pd_meta aside, the synchroniser's first stage). Neither input
# needs a setup or hold check, and the max delay keeps their wires within a tenth of a clock.
set_input_delay -clock clk 0 [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
set_max_delay 250 -ignore_clock_latency -from [get_ports {rst_n pd}]
