sram16x16 model figures: CLK pin to the addressed wordline, through the clock buffer, latches, control and decoder

.include ../spice/row_decoder.spice

* wordline in the array: 16 access gates on a stored 0, 16 on a stored 1, 50 um of wire
.subckt wordline_load wl vdd vss
xzero vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
xone vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
cwire wl vss 10f
.ends

* first stage of the replica chain: two replica access gates and about 2.5 fF of trim gates
.subckt chain_load rwl vss
xaccess vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2
ctrim rwl vss 2.5f
.ends

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbench vbench 0 {vdd}

* an idle edge at 10 ns and a read of row 5 at 20 ns; SAE from the bench ends the read 2 ns after the edge,
* later than any wordline at any corner
vclk clk_source 0 pwl(0 0 9.9n 0 10.1n {vdd} 14.9n {vdd} 15.1n 0 19.9n 0 20.1n {vdd} 24.9n {vdd} 25.1n 0)
vcen cen_source 0 pwl(0 {vdd} 11.9n {vdd} 12.1n 0 21.9n 0 22.1n {vdd})
vwen wen_source 0 {vdd}
va0 a0_source 0 pwl(0 0 11.9n 0 12.1n {vdd})
va1 a1_source 0 0
va2 a2_source 0 pwl(0 0 11.9n 0 12.1n {vdd})
va3 a3_source 0 0
vready ready_source 0 {vdd}
vsleep sleep_source 0 pwl(0 {vdd} 4.9n {vdd} 5.1n 0)
vsae sae_source 0 pwl(0 0 21.9n 0 22.1n {vdd} 23.4n {vdd} 23.6n 0)
vdata data_source 0 0
xbuffer_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbuffer_cen cen_source 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuffer_wen wen_source 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuffer_a0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuffer_a1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xbuffer_a2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xbuffer_a3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbuffer_ready ready_source 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xbuffer_sleep sleep_source 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
xbuffer_sae sae_source 0 0 vvdd vvdd sae sky130_fd_sc_hd__buf_8
xbuffer_data data_source 0 0 vbench vbench data sky130_fd_sc_hd__buf_2

* clock, input latches and control, wired as in the macro
xclock clk clki clkn vvdd 0 clock_buffer
xlatch_cen cen open open_n cen_l cenb vvdd 0 input_latch
xlatch_wen wen open open_n rden write vvdd 0 input_latch
xlatch_ready ready open open_n rdy ready_ln vvdd 0 input_latch
xlatch_a0 a0 open open_n al0 aln0 vvdd 0 input_latch
xlatch_a1 a1 open open_n al1 aln1 vvdd 0 input_latch
xlatch_a2 a2 open open_n al2 aln2 vvdd 0 input_latch
xlatch_a3 a3 open open_n al3 aln3 vvdd 0 input_latch
xcontrol clki cenb rdy sleep sae rden wlen acc_n pre_n we open open_n vvdd 0 access_control
xreplica_gate acc_n sleep rpre_n vdd 0 rpre_gate

* the sixteen data latches load OPEN and OPEN_N and drive the write drivers
xlatch_d0 data open open_n dl0 dln0 vvdd 0 input_latch
xlatch_d1 data open open_n dl1 dln1 vvdd 0 input_latch
xlatch_d2 data open open_n dl2 dln2 vvdd 0 input_latch
xlatch_d3 data open open_n dl3 dln3 vvdd 0 input_latch
xlatch_d4 data open open_n dl4 dln4 vvdd 0 input_latch
xlatch_d5 data open open_n dl5 dln5 vvdd 0 input_latch
xlatch_d6 data open open_n dl6 dln6 vvdd 0 input_latch
xlatch_d7 data open open_n dl7 dln7 vvdd 0 input_latch
xlatch_d8 data open open_n dl8 dln8 vvdd 0 input_latch
xlatch_d9 data open open_n dl9 dln9 vvdd 0 input_latch
xlatch_d10 data open open_n dl10 dln10 vvdd 0 input_latch
xlatch_d11 data open open_n dl11 dln11 vvdd 0 input_latch
xlatch_d12 data open open_n dl12 dln12 vvdd 0 input_latch
xlatch_d13 data open open_n dl13 dln13 vvdd 0 input_latch
xlatch_d14 data open open_n dl14 dln14 vvdd 0 input_latch
xlatch_d15 data open open_n dl15 dln15 vvdd 0 input_latch

* column loads of PRE_N and WE, on bitlines held at the precharge level
xprecharge0 vvdd vvdd pre_n vvdd precharge
xprecharge1 vvdd vvdd pre_n vvdd precharge
xprecharge2 vvdd vvdd pre_n vvdd precharge
xprecharge3 vvdd vvdd pre_n vvdd precharge
xprecharge4 vvdd vvdd pre_n vvdd precharge
xprecharge5 vvdd vvdd pre_n vvdd precharge
xprecharge6 vvdd vvdd pre_n vvdd precharge
xprecharge7 vvdd vvdd pre_n vvdd precharge
xprecharge8 vvdd vvdd pre_n vvdd precharge
xprecharge9 vvdd vvdd pre_n vvdd precharge
xprecharge10 vvdd vvdd pre_n vvdd precharge
xprecharge11 vvdd vvdd pre_n vvdd precharge
xprecharge12 vvdd vvdd pre_n vvdd precharge
xprecharge13 vvdd vvdd pre_n vvdd precharge
xprecharge14 vvdd vvdd pre_n vvdd precharge
xprecharge15 vvdd vvdd pre_n vvdd precharge
xwrite0 vvdd vvdd we dl0 vvdd 0 write_driver
xwrite1 vvdd vvdd we dl1 vvdd 0 write_driver
xwrite2 vvdd vvdd we dl2 vvdd 0 write_driver
xwrite3 vvdd vvdd we dl3 vvdd 0 write_driver
xwrite4 vvdd vvdd we dl4 vvdd 0 write_driver
xwrite5 vvdd vvdd we dl5 vvdd 0 write_driver
xwrite6 vvdd vvdd we dl6 vvdd 0 write_driver
xwrite7 vvdd vvdd we dl7 vvdd 0 write_driver
xwrite8 vvdd vvdd we dl8 vvdd 0 write_driver
xwrite9 vvdd vvdd we dl9 vvdd 0 write_driver
xwrite10 vvdd vvdd we dl10 vvdd 0 write_driver
xwrite11 vvdd vvdd we dl11 vvdd 0 write_driver
xwrite12 vvdd vvdd we dl12 vvdd 0 write_driver
xwrite13 vvdd vvdd we dl13 vvdd 0 write_driver
xwrite14 vvdd vvdd we dl14 vvdd 0 write_driver
xwrite15 vvdd vvdd we dl15 vvdd 0 write_driver

* rows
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
xchain rwl 0 chain_load
creplica_gate rpre_n 0 8f

* wire estimates of the macro's top level on these nets, 0.2 fF/um
cwire_clki clki 0 10f
cwire_open open 0 20f
cwire_open_n open_n 0 20f
cwire_wlen wlen 0 4f
cwire_pre_n pre_n 0 10f
cwire_we we 0 10f
cwire_sae sae 0 10f
cwire_rden rden 0 10f
cwire_rwl rwl 0 2f

.tran 5p 26n
.save v(vdd) v(clk) v(wlen) v(wl5) v(rwl) v(pre_n) v(we)

.control
run
let half = v(vdd)[0] * 0.5
let low = v(vdd)[0] * 0.1
meas tran wordline trig v(clk) val=$&half rise=2 targ v(wl5) val=$&half rise=1
meas tran replica trig v(clk) val=$&half rise=2 targ v(rwl) val=$&half rise=1
meas tran enable trig v(clk) val=$&half rise=2 targ v(wlen) val=$&half rise=1
meas tran idle_wl max v(wl5) from=10n to=19n
meas tran write_enable max v(we) from=20n to=26n
let clk_to_wl_ns = wordline * 1e9
let clk_to_rwl_ns = replica * 1e9
let clk_to_wlen_ns = enable * 1e9
let idle_wordline_v = idle_wl
let read_we_v = write_enable
print clk_to_wl_ns clk_to_rwl_ns clk_to_wlen_ns idle_wordline_v read_we_v
.endc
.end
