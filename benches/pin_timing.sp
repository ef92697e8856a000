sram16x16 pin timing: the input path from the pins to the first state each input sets

.include ../spice/row_decoder.spice
.include ../spice/replica_chain.spice
.include ../spice/io_column.spice
.include ../build/rtl/wake_sequencer.spice

* wordline in the array: 16 access gates on a stored 0, 16 on a stored 1, 50 um of wire
.subckt wordline_load wl vdd vss
xzero vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
xone vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
cwire wl vss 10f
.ends

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbench vbench 0 {vdd}

* one test edge for each search, setup or hold of one input for one level, with its offset in ns
* sram16x16/pin_timing.py plans the edges, their spacing and the held levels, and reads the waveforms against them
* stimulus typed out by sram16x16/pin_timing.py --stimulus
.param setup_en_1_asleep = 1
.param setup_en_0_asleep = 1
.param hold_en_1_asleep = 1
.param hold_en_0_asleep = 1
.param setup_cen_0 = 1
.param setup_cen_1 = 1
.param hold_cen_0 = 1
.param hold_cen_1 = 1
.param setup_wen_0 = 1
.param setup_a_0 = 1
.param setup_wen_1 = 1
.param setup_a_15 = 1
.param hold_wen_0 = 1
.param hold_a_0 = 1
.param hold_en_0 = 1
.param hold_wen_1 = 1
.param hold_a_15 = 1
.param hold_en_1 = 1
.param setup_d_1 = 1
.param setup_d_0 = 1
.param setup_en_0 = 1
.param hold_d_1 = 1
.param hold_d_0 = 1
.param setup_en_1 = 1
vclk clk_source 0 pwl(0 0 5.9n 0 6.1n {vdd} 9.4n {vdd} 9.6n 0 13.9n 0 14.1n {vdd} 17.4n {vdd} 17.6n 0 21.9n 0
+ 22.1n {vdd} 25.4n {vdd} 25.6n 0 29.9n 0 30.1n {vdd} 33.4n {vdd} 33.6n 0 40.9n 0 41.1n {vdd} 42.4n {vdd}
+ 42.6n 0 45.4n 0 45.6n {vdd} 46.9n {vdd} 47.1n 0 54.9n 0 55.1n {vdd} 56.4n {vdd} 56.6n 0 60.4n 0 60.6n {vdd}
+ 64.9n {vdd} 65.1n 0 68.9n 0 69.1n {vdd} 73.4n {vdd} 73.6n 0 77.4n 0 77.6n {vdd} 81.9n {vdd} 82.1n 0 85.9n 0
+ 86.1n {vdd} 90.4n {vdd} 90.6n 0 94.4n 0 94.6n {vdd} 98.9n {vdd} 99.1n 0 102.9n 0 103.1n {vdd} 107.4n {vdd}
+ 107.6n 0 111.4n 0 111.6n {vdd} 115.9n {vdd} 116.1n 0 117.4n 0 117.6n {vdd} 118.9n {vdd} 119.1n 0 122.9n 0
+ 123.1n {vdd} 127.4n {vdd} 127.6n 0 128.9n 0 129.1n {vdd} 130.4n {vdd} 130.6n 0 134.4n 0 134.6n {vdd}
+ 138.9n {vdd} 139.1n 0 140.4n 0 140.6n {vdd} 141.9n {vdd} 142.1n 0 145.9n 0 146.1n {vdd} 150.4n {vdd}
+ 150.6n 0)
vrst_n rst_n_source 0 pwl(0 0 0.9n 0 1.1n {vdd} 8.4n {vdd} 8.6n 0 8.9n 0 9.1n {vdd} 16.4n {vdd} 16.6n 0
+ 16.9n 0 17.1n {vdd} 24.4n {vdd} 24.6n 0 24.9n 0 25.1n {vdd} 32.4n {vdd} 32.6n 0 32.9n 0 33.1n {vdd})
ven en_source 0 pwl(0 0 {(6 - setup_en_1_asleep -0.1) * 1n} 0 {(6 - setup_en_1_asleep +0.1) * 1n} {vdd}
+ 8.1n {vdd} 8.3n 0 9.4n 0 9.6n {vdd} {(14 - setup_en_0_asleep -0.1) * 1n} {vdd}
+ {(14 - setup_en_0_asleep +0.1) * 1n} 0 18.4n 0 18.6n {vdd} {(22 + hold_en_1_asleep -0.1) * 1n} {vdd}
+ {(22 + hold_en_1_asleep +0.1) * 1n} 0 25.4n 0 25.6n {vdd} 26.4n {vdd} 26.6n 0
+ {(30 + hold_en_0_asleep -0.1) * 1n} 0 {(30 + hold_en_0_asleep +0.1) * 1n} {vdd} 32.1n {vdd} 32.3n 0 38.9n 0
+ 39.1n {vdd} 107.9n {vdd} 108.1n 0 {(111.5 + hold_en_0 -0.1) * 1n} 0 {(111.5 + hold_en_0 +0.1) * 1n} {vdd}
+ 118.4n {vdd} 118.6n 0 119.4n 0 119.6n {vdd} {(123 + hold_en_1 -0.1) * 1n} {vdd}
+ {(123 + hold_en_1 +0.1) * 1n} 0 126.9n 0 127.1n {vdd} {(134.5 - setup_en_0 -0.1) * 1n} {vdd}
+ {(134.5 - setup_en_0 +0.1) * 1n} 0 138.4n 0 138.6n {vdd} 141.4n {vdd} 141.6n 0
+ {(146 - setup_en_1 -0.1) * 1n} 0 {(146 - setup_en_1 +0.1) * 1n} {vdd})
vcen cen_source 0 pwl(0 {vdd} {(60.5 - setup_cen_0 -0.1) * 1n} {vdd} {(60.5 - setup_cen_0 +0.1) * 1n} 0
+ {(69 - setup_cen_1 -0.1) * 1n} 0 {(69 - setup_cen_1 +0.1) * 1n} {vdd} 73.9n {vdd} 74.1n 0
+ {(77.5 + hold_cen_0 -0.1) * 1n} 0 {(77.5 + hold_cen_0 +0.1) * 1n} {vdd} 81.4n {vdd} 81.6n 0 82.4n 0
+ 82.6n {vdd} {(86 + hold_cen_1 -0.1) * 1n} {vdd} {(86 + hold_cen_1 +0.1) * 1n} 0 115.4n 0 115.6n {vdd}
+ 118.4n {vdd} 118.6n 0 126.9n 0 127.1n {vdd} 129.9n {vdd} 130.1n 0 138.4n 0 138.6n {vdd} 141.4n {vdd}
+ 141.6n 0)
vwen wen_source 0 pwl(0 {vdd} {(94.5 - setup_wen_0 -0.1) * 1n} {vdd} {(94.5 - setup_wen_0 +0.1) * 1n} 0
+ {(103 - setup_wen_1 -0.1) * 1n} 0 {(103 - setup_wen_1 +0.1) * 1n} {vdd} 107.9n {vdd} 108.1n 0
+ {(111.5 + hold_wen_0 -0.1) * 1n} 0 {(111.5 + hold_wen_0 +0.1) * 1n} {vdd} 118.4n {vdd} 118.6n 0 119.4n 0
+ 119.6n {vdd} {(123 + hold_wen_1 -0.1) * 1n} {vdd} {(123 + hold_wen_1 +0.1) * 1n} 0 126.9n 0 127.1n {vdd}
+ 129.9n {vdd} 130.1n 0 138.4n 0 138.6n {vdd} 141.4n {vdd} 141.6n 0)
va a_source 0 pwl(0 0 89.9n 0 90.1n {vdd} {(94.5 - setup_a_0 -0.1) * 1n} {vdd}
+ {(94.5 - setup_a_0 +0.1) * 1n} 0 {(103 - setup_a_15 -0.1) * 1n} 0 {(103 - setup_a_15 +0.1) * 1n} {vdd}
+ 107.9n {vdd} 108.1n 0 {(111.5 + hold_a_0 -0.1) * 1n} 0 {(111.5 + hold_a_0 +0.1) * 1n} {vdd} 115.4n {vdd}
+ 115.6n 0 119.4n 0 119.6n {vdd} {(123 + hold_a_15 -0.1) * 1n} {vdd} {(123 + hold_a_15 +0.1) * 1n} 0)
vdlow dlow_source 0 pwl(0 0 {(134.5 - setup_d_1 -0.1) * 1n} 0 {(134.5 - setup_d_1 +0.1) * 1n} {vdd}
+ 138.4n {vdd} 138.6n 0 142.4n 0 142.6n {vdd} {(146 + hold_d_1 -0.1) * 1n} {vdd}
+ {(146 + hold_d_1 +0.1) * 1n} 0)
vdhigh dhigh_source 0 pwl(0 0 129.9n 0 130.1n {vdd} {(134.5 - setup_d_0 -0.1) * 1n} {vdd}
+ {(134.5 - setup_d_0 +0.1) * 1n} 0 141.4n 0 141.6n {vdd} 142.4n {vdd} 142.6n 0 {(146 + hold_d_0 -0.1) * 1n} 0
+ {(146 + hold_d_0 +0.1) * 1n} {vdd})
.tran 10p 150.5n 0 200p

* pins through kit buffers with 200 ps edges, d0 to d7 and d8 to d15 from a source each, trim at the default code
xbuffer_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbuffer_rst_n rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbuffer_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbuffer_cen cen_source 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuffer_wen wen_source 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuffer_a0 a_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuffer_a1 a_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xbuffer_a2 a_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xbuffer_a3 a_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbuffer_d0 dlow_source 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xbuffer_d1 dlow_source 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbuffer_d2 dlow_source 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbuffer_d3 dlow_source 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbuffer_d4 dlow_source 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbuffer_d5 dlow_source 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbuffer_d6 dlow_source 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbuffer_d7 dlow_source 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbuffer_d8 dhigh_source 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xbuffer_d9 dhigh_source 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xbuffer_d10 dhigh_source 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xbuffer_d11 dhigh_source 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xbuffer_d12 dhigh_source 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xbuffer_d13 dhigh_source 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xbuffer_d14 dhigh_source 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xbuffer_d15 dhigh_source 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2
xbuffer_trim0 0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 0 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2

* sequencer and the header stages it drives, with vvdd held by its source, so the header only loads its gates
xsequencer clk en rst_n ready sleep hdr_weak_n hdr_main_n discharge vdd 0 wake_sequencer
xheader hdr_weak_n hdr_main_n discharge vvdd vdd 0 header

* clock, input latches, control
xclock clk clki clkn vvdd 0 clock_buffer
xlatch_cen cen open open_n cen_l cenb vvdd 0 input_latch
xlatch_wen wen open open_n rden write vvdd 0 input_latch
xlatch_ready ready open open_n rdy ready_ln vvdd 0 input_latch
xlatch_a0 a0 open open_n al0 aln0 vvdd 0 input_latch
xlatch_a1 a1 open open_n al1 aln1 vvdd 0 input_latch
xlatch_a2 a2 open open_n al2 aln2 vvdd 0 input_latch
xlatch_a3 a3 open open_n al3 aln3 vvdd 0 input_latch
xlatch_d0 d0 open open_n dl0 dln0 vvdd 0 input_latch
xlatch_d1 d1 open open_n dl1 dln1 vvdd 0 input_latch
xlatch_d2 d2 open open_n dl2 dln2 vvdd 0 input_latch
xlatch_d3 d3 open open_n dl3 dln3 vvdd 0 input_latch
xlatch_d4 d4 open open_n dl4 dln4 vvdd 0 input_latch
xlatch_d5 d5 open open_n dl5 dln5 vvdd 0 input_latch
xlatch_d6 d6 open open_n dl6 dln6 vvdd 0 input_latch
xlatch_d7 d7 open open_n dl7 dln7 vvdd 0 input_latch
xlatch_d8 d8 open open_n dl8 dln8 vvdd 0 input_latch
xlatch_d9 d9 open open_n dl9 dln9 vvdd 0 input_latch
xlatch_d10 d10 open open_n dl10 dln10 vvdd 0 input_latch
xlatch_d11 d11 open open_n dl11 dln11 vvdd 0 input_latch
xlatch_d12 d12 open open_n dl12 dln12 vvdd 0 input_latch
xlatch_d13 d13 open open_n dl13 dln13 vvdd 0 input_latch
xlatch_d14 d14 open open_n dl14 dln14 vvdd 0 input_latch
xlatch_d15 d15 open open_n dl15 dln15 vvdd 0 input_latch
xcontrol clki cenb rdy sleep sae rden wlen acc_n pre_n we open open_n vvdd 0 access_control
xreplica_gate acc_n sleep rpre_n vdd 0 rpre_gate

* rows, with the array's wordline loads
xdecoder al0 al1 al2 al3 wlen sleep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vvdd 0 row_decoder
xload0 wl0 vdd 0 wordline_load
xload1 wl1 vdd 0 wordline_load
xload2 wl2 vdd 0 wordline_load
xload3 wl3 vdd 0 wordline_load
xload4 wl4 vdd 0 wordline_load
xload5 wl5 vdd 0 wordline_load
xload6 wl6 vdd 0 wordline_load
xload7 wl7 vdd 0 wordline_load
xload8 wl8 vdd 0 wordline_load
xload9 wl9 vdd 0 wordline_load
xload10 wl10 vdd 0 wordline_load
xload11 wl11 vdd 0 wordline_load
xload12 wl12 vdd 0 wordline_load
xload13 wl13 vdd 0 wordline_load
xload14 wl14 vdd 0 wordline_load
xload15 wl15 vdd 0 wordline_load
xreplica rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain

* columns on bitlines held by the bench, blb 0.2 V below bl, so the sense amplifiers resolve as in a read
vbl bl_held 0 {vdd}
vblb blb_held 0 {vdd - 0.2}
xcolumn0 bl_held blb_held pre_n we dl0 sae so0 sob0 vvdd 0 io_column
xcolumn1 bl_held blb_held pre_n we dl1 sae so1 sob1 vvdd 0 io_column
xcolumn2 bl_held blb_held pre_n we dl2 sae so2 sob2 vvdd 0 io_column
xcolumn3 bl_held blb_held pre_n we dl3 sae so3 sob3 vvdd 0 io_column
xcolumn4 bl_held blb_held pre_n we dl4 sae so4 sob4 vvdd 0 io_column
xcolumn5 bl_held blb_held pre_n we dl5 sae so5 sob5 vvdd 0 io_column
xcolumn6 bl_held blb_held pre_n we dl6 sae so6 sob6 vvdd 0 io_column
xcolumn7 bl_held blb_held pre_n we dl7 sae so7 sob7 vvdd 0 io_column
xcolumn8 bl_held blb_held pre_n we dl8 sae so8 sob8 vvdd 0 io_column
xcolumn9 bl_held blb_held pre_n we dl9 sae so9 sob9 vvdd 0 io_column
xcolumn10 bl_held blb_held pre_n we dl10 sae so10 sob10 vvdd 0 io_column
xcolumn11 bl_held blb_held pre_n we dl11 sae so11 sob11 vvdd 0 io_column
xcolumn12 bl_held blb_held pre_n we dl12 sae so12 sob12 vvdd 0 io_column
xcolumn13 bl_held blb_held pre_n we dl13 sae so13 sob13 vvdd 0 io_column
xcolumn14 bl_held blb_held pre_n we dl14 sae so14 sob14 vvdd 0 io_column
xcolumn15 bl_held blb_held pre_n we dl15 sae so15 sob15 vvdd 0 io_column

* output latches, as the load of rden and the sense amplifiers
* q carries the pin's 10 fF without its kit flop, since no input path passes it, and ready carries both
xout0 so0 sob0 rden sleep rst_n q0 vdd 0 output_latch
xout1 so1 sob1 rden sleep rst_n q1 vdd 0 output_latch
xout2 so2 sob2 rden sleep rst_n q2 vdd 0 output_latch
xout3 so3 sob3 rden sleep rst_n q3 vdd 0 output_latch
xout4 so4 sob4 rden sleep rst_n q4 vdd 0 output_latch
xout5 so5 sob5 rden sleep rst_n q5 vdd 0 output_latch
xout6 so6 sob6 rden sleep rst_n q6 vdd 0 output_latch
xout7 so7 sob7 rden sleep rst_n q7 vdd 0 output_latch
xout8 so8 sob8 rden sleep rst_n q8 vdd 0 output_latch
xout9 so9 sob9 rden sleep rst_n q9 vdd 0 output_latch
xout10 so10 sob10 rden sleep rst_n q10 vdd 0 output_latch
xout11 so11 sob11 rden sleep rst_n q11 vdd 0 output_latch
xout12 so12 sob12 rden sleep rst_n q12 vdd 0 output_latch
xout13 so13 sob13 rden sleep rst_n q13 vdd 0 output_latch
xout14 so14 sob14 rden sleep rst_n q14 vdd 0 output_latch
xout15 so15 sob15 rden sleep rst_n q15 vdd 0 output_latch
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
xload_ready 0 ready 0 0 vbench vbench load_ready sky130_fd_sc_hd__dfxtp_1
cpin_ready ready 0 10f

* wires of the macro's top level, 0.2 fF/um
cwire_clki clki 0 10f
cwire_open open 0 20f
cwire_open_n open_n 0 20f
cwire_wlen wlen 0 4f
cwire_pre_n pre_n 0 10f
cwire_we we 0 10f
cwire_sae sae 0 10f
cwire_rden rden 0 10f
cwire_sleep sleep 0 20f
cwire_rpre_n rpre_n 0 8f
cwire_rwl rwl 0 2f
cwire_hdr_main hdr_main_n 0 4f
cwire_hdr_weak hdr_weak_n 0 4f
cwire_discharge discharge 0 4f

* a 200 ps step limit with trtol=1 and bypass kept the edges within 6 ps of a run with a 10 ps step limit, on a
* third of its points
.option trtol=1 bypass=1
.save v(vdd) v(clk) v(en) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(wlen) v(we) v(sae) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15) v(ready) v(sleep) v(hdr_weak_n) v(hdr_main_n) v(discharge)

.control
run
set wr_vecnames
set wr_singlescale
wrdata pin_timing_waves.txt v(vdd) v(clk) v(en) v(cen) v(wen) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(wlen) v(we) v(sae) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15) v(ready) v(sleep) v(hdr_weak_n) v(hdr_main_n) v(discharge)
.endc
.end
