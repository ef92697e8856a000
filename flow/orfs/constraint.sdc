# 10 ns, against the 15 ns cycle of the macro's fastest bench
set period 10.0
create_clock -name CLK -period $period [get_ports CLK]

# the macro's control logic takes a fifth of the cycle on either side of the ports
set io_share 0.2
set_input_delay [expr {$period * $io_share}] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock CLK [all_outputs]

# drivers and loads, as in benches/sequencer.sp
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.1 [get_ports HDR_MAIN_N]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
