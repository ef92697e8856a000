# 10 ns, against the 15 ns cycle of the macro's fastest bench
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]

# the macro's control logic takes a fifth of the cycle on either side of the ports
set io_share 0.2
set_input_delay [expr {$period * $io_share}] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock CLK [all_outputs]

# input drivers as in benches/sequencer.sp
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# loads in the macro, the largest charge over the swing that benches/sequencer.sp measured at tt, ss_cold
# and ff_hot, rounded up; READY includes a kit flop and 10 fF outside the macro
set_load 0.014 [get_ports READY]
set_load 0.069 [get_ports SLEEP]
set_load 0.023 [get_ports HDR_WEAK_N]
set_load 0.46 [get_ports HDR_MAIN_N]
set_load 0.006 [get_ports DISCHARGE]

# the kit's slow Liberty allows 5 ns, so its typical 1.5 ns is kept at every corner
set_max_transition 1.5 [current_design]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
