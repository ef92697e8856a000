* bench side of the macro pins: kit buffers from the PWL sources, kit flop and 10 fF on each output
* the buffers and loads run on vbench, so the macro's own VDD current is measured alone
vbench vbench 0 {vdd}
xbuffer_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbuffer_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbuffer_rst_n rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbuffer_cen cen_source 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuffer_wen wen_source 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuffer_a0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuffer_a1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xbuffer_a2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xbuffer_a3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbuffer_d0 d0_source 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xbuffer_d1 d1_source 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbuffer_d2 d2_source 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbuffer_d3 d3_source 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbuffer_d4 d4_source 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbuffer_d5 d5_source 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbuffer_d6 d6_source 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbuffer_d7 d7_source 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbuffer_d8 d8_source 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xbuffer_d9 d9_source 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xbuffer_d10 d10_source 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xbuffer_d11 d11_source 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xbuffer_d12 d12_source 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xbuffer_d13 d13_source 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xbuffer_d14 d14_source 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xbuffer_d15 d15_source 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_source 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2

xsram clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 en rst_n ready trim0 trim1 vdd 0 sram16x16

xload_q0 0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__dfxtp_1
xload_q1 0 q1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__dfxtp_1
xload_q2 0 q2 0 0 vbench vbench load_q2 sky130_fd_sc_hd__dfxtp_1
xload_q3 0 q3 0 0 vbench vbench load_q3 sky130_fd_sc_hd__dfxtp_1
xload_q4 0 q4 0 0 vbench vbench load_q4 sky130_fd_sc_hd__dfxtp_1
xload_q5 0 q5 0 0 vbench vbench load_q5 sky130_fd_sc_hd__dfxtp_1
xload_q6 0 q6 0 0 vbench vbench load_q6 sky130_fd_sc_hd__dfxtp_1
xload_q7 0 q7 0 0 vbench vbench load_q7 sky130_fd_sc_hd__dfxtp_1
xload_q8 0 q8 0 0 vbench vbench load_q8 sky130_fd_sc_hd__dfxtp_1
xload_q9 0 q9 0 0 vbench vbench load_q9 sky130_fd_sc_hd__dfxtp_1
xload_q10 0 q10 0 0 vbench vbench load_q10 sky130_fd_sc_hd__dfxtp_1
xload_q11 0 q11 0 0 vbench vbench load_q11 sky130_fd_sc_hd__dfxtp_1
xload_q12 0 q12 0 0 vbench vbench load_q12 sky130_fd_sc_hd__dfxtp_1
xload_q13 0 q13 0 0 vbench vbench load_q13 sky130_fd_sc_hd__dfxtp_1
xload_q14 0 q14 0 0 vbench vbench load_q14 sky130_fd_sc_hd__dfxtp_1
xload_q15 0 q15 0 0 vbench vbench load_q15 sky130_fd_sc_hd__dfxtp_1
xload_ready 0 ready 0 0 vbench vbench load_ready sky130_fd_sc_hd__dfxtp_1
cpin_q0 q0 0 10f
cpin_q1 q1 0 10f
cpin_q2 q2 0 10f
cpin_q3 q3 0 10f
cpin_q4 q4 0 10f
cpin_q5 q5 0 10f
cpin_q6 q6 0 10f
cpin_q7 q7 0 10f
cpin_q8 q8 0 10f
cpin_q9 q9 0 10f
cpin_q10 q10 0 10f
cpin_q11 q11 0 10f
cpin_q12 q12 0 10f
cpin_q13 q13 0 10f
cpin_q14 q14 0 10f
cpin_q15 q15 0 10f
cpin_ready ready 0 10f
