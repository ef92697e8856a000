sram16x16 read output path: SAE driver, sense amplifiers and output latches into a kit flop

* output latches alone on vdd, so their own current is read alone
vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus through kit buffers, 200 ps edges
* reads at 10, 20 and 50 ns, a write at 30 ns, a sleep cycle at 40 ns, sleep from 54 ns and a reset at 112 ns
vsae_source sae_source 0 pwl(0 0
+ 10n 0 10.2n {vdd} 12.5n {vdd} 12.7n 0
+ 20n 0 20.2n {vdd} 22.5n {vdd} 22.7n 0
+ 30n 0 30.2n {vdd} 32.5n {vdd} 32.7n 0
+ 40n 0 40.2n {vdd} 42.5n {vdd} 42.7n 0
+ 50n 0 50.2n {vdd} 52.5n {vdd} 52.7n 0)
vdata_source data_source 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd})
vdata_n_source data_n_source 0 pwl(0 0 15n 0 15.2n {vdd} 25n {vdd} 25.2n 0)
vrden_source rden_source 0 pwl(0 {vdd} 26n {vdd} 26.2n 0 35n 0 35.2n {vdd} 43n {vdd} 43.2n 0 47n 0 47.2n {vdd} 54n {vdd} 54.2n 0)
vsleep_source sleep_source 0 pwl(0 0 36n 0 36.2n {vdd} 46n {vdd} 46.2n 0 54n 0 54.2n {vdd})
vrst_n_source rst_n_source 0 pwl(0 0 4n 0 4.2n {vdd} 112n {vdd} 112.2n 0 115n 0 115.2n {vdd})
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

* latch b starts at 1, so the first reset has to clear it
.ic v(q_b)={vdd} v(xlatch_b.qb)=0

.tran 5p 118n
.save v(vdd) v(sae) v(so_a) v(sob_a) v(so_b) v(sob_b) v(q_a) v(q_b) v(xlatch_a.qb) v(xlatch_b.qb) i(vdd)

.control
run
let half = v(vdd)[0] * 0.5

* read 1 on a; read 0 on a and read 1 on b; read 1 on a and read 0 on b after sleep
meas tran rise_a1 trig v(sae) val=$&half td=9n rise=1 targ v(q_a) val=$&half td=9n rise=1
meas tran fall_a2 trig v(sae) val=$&half td=19n rise=1 targ v(q_a) val=$&half td=19n fall=1
meas tran rise_b2 trig v(sae) val=$&half td=19n rise=1 targ v(q_b) val=$&half td=19n rise=1
meas tran rise_a5 trig v(sae) val=$&half td=49n rise=1 targ v(q_a) val=$&half td=49n rise=1
meas tran fall_b5 trig v(sae) val=$&half td=49n rise=1 targ v(q_b) val=$&half td=49n fall=1
meas tran so_a1 trig v(sae) val=$&half td=9n rise=1 targ v(so_a) val=$&half td=9n rise=1
meas tran sob_a2 trig v(sae) val=$&half td=19n rise=1 targ v(sob_a) val=$&half td=19n rise=1
meas tran so_b2 trig v(sae) val=$&half td=19n rise=1 targ v(so_b) val=$&half td=19n rise=1
meas tran sob_b5 trig v(sae) val=$&half td=49n rise=1 targ v(sob_b) val=$&half td=49n rise=1

* the latch holds itself once QB has followed Q, and SAE must stay high until then
meas tran hold_a1 trig v(sae) val=$&half td=9n rise=1 targ v(xlatch_a.qb) val=$&half td=9n fall=1
meas tran hold_a2 trig v(sae) val=$&half td=19n rise=1 targ v(xlatch_a.qb) val=$&half td=19n rise=1
meas tran hold_b2 trig v(sae) val=$&half td=19n rise=1 targ v(xlatch_b.qb) val=$&half td=19n fall=1
meas tran hold_b5 trig v(sae) val=$&half td=49n rise=1 targ v(xlatch_b.qb) val=$&half td=49n rise=1

* levels after each reset and read, and the extremes through the write and sleep cycles
meas tran qa_reset1 find v(q_a) at=3.8n
meas tran qb_reset1 find v(q_b) at=3.8n
meas tran qa_read1 find v(q_a) at=14n
meas tran qb_read1 find v(q_b) at=14n
meas tran qa_read2 find v(q_a) at=24n
meas tran qb_read2 find v(q_b) at=24n
meas tran qa_write_max max v(q_a) from=25n to=36n
meas tran qb_write_min min v(q_b) from=25n to=36n
meas tran qa_sleep_max max v(q_a) from=36n to=47n
meas tran qb_sleep_min min v(q_b) from=36n to=47n
meas tran qa_read3 find v(q_a) at=55n
meas tran qb_read3 find v(q_b) at=55n
meas tran qa_reset2 find v(q_a) at=114.8n
meas tran qb_reset2 find v(q_b) at=114.8n

* latch current in sleep, one latch at 0 and one at 1, once the subthreshold tails have settled
meas tran idd_hold avg i(vdd) from=90n to=110n

let rise_worst = rise_a1 gt rise_b2 ? rise_a1 : rise_b2
let rise_worst = rise_worst gt rise_a5 ? rise_worst : rise_a5
let fall_worst = fall_a2 gt fall_b5 ? fall_a2 : fall_b5
let so_worst = so_a1 gt sob_a2 ? so_a1 : sob_a2
let so_worst = so_worst gt so_b2 ? so_worst : so_b2
let so_worst = so_worst gt sob_b5 ? so_worst : sob_b5
let sae_to_q_rise_ns = rise_worst * 1e9
let sae_to_q_fall_ns = fall_worst * 1e9
let sae_to_q_ns = rise_worst gt fall_worst ? sae_to_q_rise_ns : sae_to_q_fall_ns
let sae_to_so_ns = so_worst * 1e9
let hold_worst = hold_a1 gt hold_a2 ? hold_a1 : hold_a2
let hold_worst = hold_worst gt hold_b2 ? hold_worst : hold_b2
let hold_worst = hold_worst gt hold_b5 ? hold_worst : hold_b5
let sae_to_hold_ns = hold_worst * 1e9

let reset_errors = (qa_reset1 gt half) + (qb_reset1 gt half) + (qa_reset2 gt half) + (qb_reset2 gt half)
let read_errors = (qa_read1 lt half) + (qb_read1 gt half) + (qa_read2 gt half) + (qb_read2 lt half)
let read_errors = read_errors + (qa_read3 lt half) + (qb_read3 gt half)
let write_disturb = (qa_write_max gt half) + (qb_write_min lt half)
let sleep_disturb = (qa_sleep_max gt half) + (qb_sleep_min lt half)
let latch_hold_na = -idd_hold * 1e9 / 2
print sae_to_q_ns sae_to_q_rise_ns sae_to_q_fall_ns sae_to_so_ns sae_to_hold_ns
print reset_errors read_errors write_disturb sleep_disturb latch_hold_na
.endc
.end
