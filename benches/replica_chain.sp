sram16x16 replica chain, one access and reset at each trim code in turn

.include ../spice/replica_chain.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbl_low bl_low 0 {vdd - 0.2}

* stimulus through kit buffers, 200 ps edges; one 16 ns access per code, 00, 01, 10, 11
* the trim bits change 0.5 ns into each period, while the chain is held in reset, and the reset gets the
* rest of the period, since with more read paths on each stage bitline it can take about 4 ns at ss_cold
vrwl rwl_in 0 pwl(0 0 2.2n 0 2.4n {vdd} 7n {vdd} 7.2n 0 18.2n 0 18.4n {vdd} 23n {vdd} 23.2n 0
+ 34.2n 0 34.4n {vdd} 39n {vdd} 39.2n 0 50.2n 0 50.4n {vdd} 55n {vdd} 55.2n 0)
vrpre rpre_in 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 18n 0 18.2n {vdd} 23n {vdd} 23.2n 0
+ 34n 0 34.2n {vdd} 39n {vdd} 39.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0)
vtrim0 trim0_in 0 pwl(0 0 16.5n 0 16.7n {vdd} 32.5n {vdd} 32.7n 0 48.5n 0 48.7n {vdd})
vtrim1 trim1_in 0 pwl(0 0 32.5n 0 32.7n {vdd})
xbuf_rwl rwl_in 0 0 vvdd vvdd rwl sky130_fd_sc_hd__buf_4
xbuf_rpre rpre_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2

* rwl carries a real wordline's load: 32 access gates and 48 um of wire
crwl rwl 0 32f

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain

* sae wire across 16 columns, 3 um and 0.6 fF a column, a sense amplifier and 10 fF of outputs at each
rsae1 sae sae1 1
csae1 sae1 0 0.6f
xsa1 vvdd bl_low sae1 so1 sob1 vvdd 0 sense_amp
cso1 so1 0 5f
csob1 sob1 0 5f
rsae2 sae1 sae2 1
csae2 sae2 0 0.6f
xsa2 vvdd bl_low sae2 so2 sob2 vvdd 0 sense_amp
cso2 so2 0 5f
csob2 sob2 0 5f
rsae3 sae2 sae3 1
csae3 sae3 0 0.6f
xsa3 vvdd bl_low sae3 so3 sob3 vvdd 0 sense_amp
cso3 so3 0 5f
csob3 sob3 0 5f
rsae4 sae3 sae4 1
csae4 sae4 0 0.6f
xsa4 vvdd bl_low sae4 so4 sob4 vvdd 0 sense_amp
cso4 so4 0 5f
csob4 sob4 0 5f
rsae5 sae4 sae5 1
csae5 sae5 0 0.6f
xsa5 vvdd bl_low sae5 so5 sob5 vvdd 0 sense_amp
cso5 so5 0 5f
csob5 sob5 0 5f
rsae6 sae5 sae6 1
csae6 sae6 0 0.6f
xsa6 vvdd bl_low sae6 so6 sob6 vvdd 0 sense_amp
cso6 so6 0 5f
csob6 sob6 0 5f
rsae7 sae6 sae7 1
csae7 sae7 0 0.6f
xsa7 vvdd bl_low sae7 so7 sob7 vvdd 0 sense_amp
cso7 so7 0 5f
csob7 sob7 0 5f
rsae8 sae7 sae8 1
csae8 sae8 0 0.6f
xsa8 vvdd bl_low sae8 so8 sob8 vvdd 0 sense_amp
cso8 so8 0 5f
csob8 sob8 0 5f
rsae9 sae8 sae9 1
csae9 sae9 0 0.6f
xsa9 vvdd bl_low sae9 so9 sob9 vvdd 0 sense_amp
cso9 so9 0 5f
csob9 sob9 0 5f
rsae10 sae9 sae10 1
csae10 sae10 0 0.6f
xsa10 vvdd bl_low sae10 so10 sob10 vvdd 0 sense_amp
cso10 so10 0 5f
csob10 sob10 0 5f
rsae11 sae10 sae11 1
csae11 sae11 0 0.6f
xsa11 vvdd bl_low sae11 so11 sob11 vvdd 0 sense_amp
cso11 so11 0 5f
csob11 sob11 0 5f
rsae12 sae11 sae12 1
csae12 sae12 0 0.6f
xsa12 vvdd bl_low sae12 so12 sob12 vvdd 0 sense_amp
cso12 so12 0 5f
csob12 sob12 0 5f
rsae13 sae12 sae13 1
csae13 sae13 0 0.6f
xsa13 vvdd bl_low sae13 so13 sob13 vvdd 0 sense_amp
cso13 so13 0 5f
csob13 sob13 0 5f
rsae14 sae13 sae14 1
csae14 sae14 0 0.6f
xsa14 vvdd bl_low sae14 so14 sob14 vvdd 0 sense_amp
cso14 so14 0 5f
csob14 sob14 0 5f
rsae15 sae14 sae15 1
csae15 sae15 0 0.6f
xsa15 vvdd bl_low sae15 so15 sob15 vvdd 0 sense_amp
cso15 so15 0 5f
csob15 sob15 0 5f
rsae16 sae15 sae16 1
csae16 sae16 0 0.6f
xsa16 vvdd bl_low sae16 so16 sob16 vvdd 0 sense_amp
cso16 so16 0 5f
csob16 sob16 0 5f

* control and output latches at the far end
csae_end sae16 0 10f

.tran 5p 64n
.save v(vdd) v(rwl) v(sae16) v(rpre_n) v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4) v(xchain.wl2) v(xchain.wl3) v(xchain.wl4) v(xchain.wl5)

.control
run
let half = v(vdd)[0] * 0.5
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* code 00, the first access
meas tran wl_to_sae trig v(rwl) val=$&half rise=1 targ v(sae16) val=$&half rise=1
meas tran rwl_rise trig v(rwl) val=$&low rise=1 targ v(rwl) val=$&high rise=1
meas tran rbl1_min min v(xchain.rbl1) from=2n to=7n
meas tran rbl2_min min v(xchain.rbl2) from=2n to=7n
meas tran rbl3_min min v(xchain.rbl3) from=2n to=7n
meas tran rbl4_min min v(xchain.rbl4) from=2n to=7n
meas tran stage1 trig v(rwl) val=$&half rise=1 targ v(xchain.wl2) val=$&half rise=1
meas tran stage2 trig v(xchain.wl2) val=$&half rise=1 targ v(xchain.wl3) val=$&half rise=1
meas tran stage3 trig v(xchain.wl3) val=$&half rise=1 targ v(xchain.wl4) val=$&half rise=1
meas tran stage4 trig v(xchain.wl4) val=$&half rise=1 targ v(xchain.wl5) val=$&half rise=1
meas tran inverter1 trig v(xchain.rbl1) val=$&half fall=1 targ v(xchain.wl2) val=$&half rise=1
meas tran reset trig v(rpre_n) val=$&half fall=1 targ v(sae16) val=$&half fall=1

* codes 01, 10 and 11
meas tran wl_to_sae_01 trig v(rwl) val=$&half rise=2 targ v(sae16) val=$&half rise=2
meas tran wl_to_sae_10 trig v(rwl) val=$&half rise=3 targ v(sae16) val=$&half rise=3
meas tran wl_to_sae_11 trig v(rwl) val=$&half rise=4 targ v(sae16) val=$&half rise=4

* reset at every code, and restored before each following access and at the end
meas tran reset_01 trig v(rpre_n) val=$&half fall=2 targ v(sae16) val=$&half fall=2
meas tran reset_10 trig v(rpre_n) val=$&half fall=3 targ v(sae16) val=$&half fall=3
meas tran reset_11 trig v(rpre_n) val=$&half fall=4 targ v(sae16) val=$&half fall=4
meas tran rbl_reset_low_1 min v(xchain.rbl4) from=15n to=16n
meas tran rbl_reset_low_2 min v(xchain.rbl4) from=31n to=32n
meas tran rbl_reset_low_3 min v(xchain.rbl4) from=47n to=48n
meas tran rbl_reset_low_4 min v(xchain.rbl4) from=63n to=64n
meas tran sae_reset_1 max v(sae16) from=15n to=16n
meas tran sae_reset_2 max v(sae16) from=31n to=32n
meas tran sae_reset_3 max v(sae16) from=47n to=48n
meas tran sae_reset_4 max v(sae16) from=63n to=64n

* stage 2 wordline edge at codes 00 and 11, which the enabled trim rows' access devices load
meas tran wl2_rise_00 trig v(xchain.wl2) val=$&low rise=1 targ v(xchain.wl2) val=$&high rise=1
meas tran wl2_rise_11 trig v(xchain.wl2) val=$&low rise=4 targ v(xchain.wl2) val=$&high rise=4

let wl_to_sae_ns = wl_to_sae * 1e9
let wl_to_sae_01_ns = wl_to_sae_01 * 1e9
let wl_to_sae_10_ns = wl_to_sae_10 * 1e9
let wl_to_sae_11_ns = wl_to_sae_11 * 1e9
let steps = vector(3)
let steps[0] = wl_to_sae - wl_to_sae_01
let steps[1] = wl_to_sae_01 - wl_to_sae_10
let steps[2] = wl_to_sae_10 - wl_to_sae_11
let trim_step_min_ps = vecmin(steps) * 1e12
let rwl_edge_ps = rwl_rise * 1e12
let rbl1_min_v = rbl1_min
let rbl2_min_v = rbl2_min
let rbl3_min_v = rbl3_min
let rbl4_min_v = rbl4_min
let stage_ps = vector(4)
let stage_ps[0] = stage1 * 1e12
let stage_ps[1] = stage2 * 1e12
let stage_ps[2] = stage3 * 1e12
let stage_ps[3] = stage4 * 1e12
let inverter1_ps = inverter1 * 1e12
let reset_ns = reset * 1e9
let resets = vector(4)
let resets[0] = reset
let resets[1] = reset_01
let resets[2] = reset_10
let resets[3] = reset_11
let reset_max_ns = vecmax(resets) * 1e9
let wl2_rise_00_ps = wl2_rise_00 * 1e12
let wl2_rise_11_ps = wl2_rise_11 * 1e12
let reset_rbl = vector(4)
let reset_rbl[0] = rbl_reset_low_1
let reset_rbl[1] = rbl_reset_low_2
let reset_rbl[2] = rbl_reset_low_3
let reset_rbl[3] = rbl_reset_low_4
let reset_rbl_v = vecmin(reset_rbl)
let reset_sae = vector(4)
let reset_sae[0] = sae_reset_1
let reset_sae[1] = sae_reset_2
let reset_sae[2] = sae_reset_3
let reset_sae[3] = sae_reset_4
let reset_sae_v = vecmax(reset_sae)
print wl_to_sae_ns wl_to_sae_01_ns wl_to_sae_10_ns wl_to_sae_11_ns trim_step_min_ps wl2_rise_00_ps wl2_rise_11_ps
print rwl_edge_ps rbl1_min_v rbl2_min_v rbl3_min_v rbl4_min_v inverter1_ps reset_ns reset_max_ns reset_rbl_v reset_sae_v
print stage_ps
.endc
.end
