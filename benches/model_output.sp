sram16x16 model figures: SAE to Q through the sense amplifiers and output latches, two reads

* output latches alone on vdd, so their own current is read alone
vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus through kit buffers, 200 ps edges
* reads at 10 and 20 ns, the second of the inverse data, after a reset that ends at 4 ns
vsae_source sae_source 0 pwl(0 0 10n 0 10.2n {vdd} 12.5n {vdd} 12.7n 0 20n 0 20.2n {vdd} 22.5n {vdd} 22.7n 0)
vdata_source data_source 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vdata_n_source data_n_source 0 pwl(0 0 15n 0 15.2n {vdd})
vrden_source rden_source 0 {vdd}
vsleep_source sleep_source 0 0
vrst_n_source rst_n_source 0 pwl(0 0 4n 0 4.2n {vdd})
xbuffer_sae sae_source 0 0 vvdd vvdd sae_in sky130_fd_sc_hd__buf_2
xbuffer_rden rden_source 0 0 vvdd vvdd rden sky130_fd_sc_hd__buf_2
xbuffer_sleep sleep_source 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2
xbuffer_rst_n rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
cwire_rden rden 0 10f
cwire_sleep sleep 0 5f
cwire_rst_n rst_n 0 5f

* bitlines held as after a read, one at the rail and one discharged, with 30 fF of column each
* path a reads the data line and path b its inverse, so each read has both polarities
xbuffer_bl_a data_source 0 0 vvdd vvdd bl_a sky130_fd_sc_hd__buf_2
xbuffer_blb_a data_n_source 0 0 vvdd vvdd blb_a sky130_fd_sc_hd__buf_2
xbuffer_bl_b data_n_source 0 0 vvdd vvdd bl_b sky130_fd_sc_hd__buf_2
xbuffer_blb_b data_source 0 0 vvdd vvdd blb_b sky130_fd_sc_hd__buf_2
cbl_a bl_a 0 30f
cblb_a blb_a 0 30f
cbl_b bl_b 0 30f
cblb_b blb_b 0 30f

xsae_driver sae_in sae vvdd 0 sae_driver

* sae wire across 16 columns, 3 um and 0.6 fF a column, a sense amplifier at each
* the measured paths sit at the far end, the other 14 read a 1 into 3 fF of latch gates
rsae1 sae sae1 1
csae1 sae1 0 0.6f
xsa1 vvdd 0 sae1 so1 sob1 vvdd 0 sense_amp
rsae2 sae1 sae2 1
csae2 sae2 0 0.6f
xsa2 vvdd 0 sae2 so2 sob2 vvdd 0 sense_amp
rsae3 sae2 sae3 1
csae3 sae3 0 0.6f
xsa3 vvdd 0 sae3 so3 sob3 vvdd 0 sense_amp
rsae4 sae3 sae4 1
csae4 sae4 0 0.6f
xsa4 vvdd 0 sae4 so4 sob4 vvdd 0 sense_amp
rsae5 sae4 sae5 1
csae5 sae5 0 0.6f
xsa5 vvdd 0 sae5 so5 sob5 vvdd 0 sense_amp
rsae6 sae5 sae6 1
csae6 sae6 0 0.6f
xsa6 vvdd 0 sae6 so6 sob6 vvdd 0 sense_amp
rsae7 sae6 sae7 1
csae7 sae7 0 0.6f
xsa7 vvdd 0 sae7 so7 sob7 vvdd 0 sense_amp
rsae8 sae7 sae8 1
csae8 sae8 0 0.6f
xsa8 vvdd 0 sae8 so8 sob8 vvdd 0 sense_amp
rsae9 sae8 sae9 1
csae9 sae9 0 0.6f
xsa9 vvdd 0 sae9 so9 sob9 vvdd 0 sense_amp
rsae10 sae9 sae10 1
csae10 sae10 0 0.6f
xsa10 vvdd 0 sae10 so10 sob10 vvdd 0 sense_amp
rsae11 sae10 sae11 1
csae11 sae11 0 0.6f
xsa11 vvdd 0 sae11 so11 sob11 vvdd 0 sense_amp
rsae12 sae11 sae12 1
csae12 sae12 0 0.6f
xsa12 vvdd 0 sae12 so12 sob12 vvdd 0 sense_amp
rsae13 sae12 sae13 1
csae13 sae13 0 0.6f
xsa13 vvdd 0 sae13 so13 sob13 vvdd 0 sense_amp
rsae14 sae13 sae14 1
csae14 sae14 0 0.6f
xsa14 vvdd 0 sae14 so14 sob14 vvdd 0 sense_amp
rsae15 sae14 sae15 1
csae15 sae15 0 0.6f
xsa_a bl_a blb_a sae15 so_a sob_a vvdd 0 sense_amp
rsae16 sae15 sae16 1
csae16 sae16 0 0.6f
xsa_b bl_b blb_b sae16 so_b sob_b vvdd 0 sense_amp
cso1 so1 0 3f
csob1 sob1 0 3f
cso2 so2 0 3f
csob2 sob2 0 3f
cso3 so3 0 3f
csob3 sob3 0 3f
cso4 so4 0 3f
csob4 sob4 0 3f
cso5 so5 0 3f
csob5 sob5 0 3f
cso6 so6 0 3f
csob6 sob6 0 3f
cso7 so7 0 3f
csob7 sob7 0 3f
cso8 so8 0 3f
csob8 sob8 0 3f
cso9 so9 0 3f
csob9 sob9 0 3f
cso10 so10 0 3f
csob10 sob10 0 3f
cso11 so11 0 3f
csob11 sob11 0 3f
cso12 so12 0 3f
csob12 sob12 0 3f
cso13 so13 0 3f
csob13 sob13 0 3f
cso14 so14 0 3f
csob14 sob14 0 3f

* sense amplifier to latch, 10 um of wire
cso_a so_a 0 2f
csob_a sob_a 0 2f
cso_b so_b 0 2f
csob_b sob_b 0 2f

xlatch_a so_a sob_a rden sleep rst_n q_a vdd 0 output_latch
xlatch_b so_b sob_b rden sleep rst_n q_b vdd 0 output_latch

* macro pin loads: a kit flop input and 10 fF
xload_a 0 q_a 0 0 vbench vbench load_a sky130_fd_sc_hd__dfxtp_1
xload_b 0 q_b 0 0 vbench vbench load_b sky130_fd_sc_hd__dfxtp_1
cpin_a q_a 0 10f
cpin_b q_b 0 10f

.tran 5p 24n
.save v(vdd) v(sae) v(q_a) v(q_b)

.control
run
let half = v(vdd)[0] * 0.5
meas tran rise_a1 trig v(sae) val=$&half td=9n rise=1 targ v(q_a) val=$&half td=9n rise=1
meas tran fall_a2 trig v(sae) val=$&half td=19n rise=1 targ v(q_a) val=$&half td=19n fall=1
meas tran rise_b2 trig v(sae) val=$&half td=19n rise=1 targ v(q_b) val=$&half td=19n rise=1
let sae_to_q_rise_ns = (rise_a1 gt rise_b2 ? rise_a1 : rise_b2) * 1e9
let sae_to_q_fall_ns = fall_a2 * 1e9
let sae_to_q_ns = sae_to_q_rise_ns gt sae_to_q_fall_ns ? sae_to_q_rise_ns : sae_to_q_fall_ns
print sae_to_q_ns sae_to_q_rise_ns sae_to_q_fall_ns
.endc
.end
