sram16x16 replica chain with the trim bits on switches between the bitlines and the trim rows' access devices, one access and reset at each code

.include ../spice/replica_column_switch.spice

* the periphery dummies and wires of spice/replica_chain.spice
.subckt replica_chain_switch RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS
xcolumn RWL RPRE_N TRIM0 TRIM1 SAE rbl1 rbl2 rbl3 rbl4 wl2 wl3 wl4 wl5 VDD VVDD VSS replica_column_switch

* periphery dummies, one bitline side of real cells each with the far side and supply on VDD, so that no
* cross-coupled pmos turns into a diode into the replica bitline and nothing leaks to the collapsed VVDD
xdummy_pre1 rbl1 VDD VDD VDD precharge
xdummy_write1 rbl1 VDD VSS VSS VDD VSS write_driver
xdummy_sense1 rbl1 VDD VSS dummy_so1 dummy_sob1 VDD VSS sense_amp
xdummy_pre2 rbl2 VDD VDD VDD precharge
xdummy_write2 rbl2 VDD VSS VSS VDD VSS write_driver
xdummy_sense2 rbl2 VDD VSS dummy_so2 dummy_sob2 VDD VSS sense_amp
xdummy_pre3 rbl3 VDD VDD VDD precharge
xdummy_write3 rbl3 VDD VSS VSS VDD VSS write_driver
xdummy_sense3 rbl3 VDD VSS dummy_so3 dummy_sob3 VDD VSS sense_amp
xdummy_pre4 rbl4 VDD VDD VDD precharge
xdummy_write4 rbl4 VDD VSS VSS VDD VSS write_driver
xdummy_sense4 rbl4 VDD VSS dummy_so4 dummy_sob4 VDD VSS sense_amp

* the runs from each stage bitline to its dummy, 5 um; the column's own wires come from its layout
cwire1 rbl1 VSS 1f
cwire2 rbl2 VSS 1f
cwire3 rbl3 VSS 1f
cwire4 rbl4 VSS 1f
.ends replica_chain_switch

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

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain_switch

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
.save v(vdd) v(rwl) v(sae16) v(rpre_n) v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4) v(xchain.wl2)
+ v(xchain.wl3) v(xchain.wl4) v(xchain.wl5) v(xchain.xcolumn.xrow2_1.bls)
+ @m.xchain.xcolumn.xrow1_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow1_1.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.xchain.xcolumn.xrow2_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow2_1.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.xchain.xcolumn.xrow3_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow3_1.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.xchain.xcolumn.xrow4_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow4_1.xm8.msky130_fd_pr__nfet_01v8[id]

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

* idle trim rows at code 00, the magnitude of the current through the row's two trim switches
let idle1 = abs(@m.xchain.xcolumn.xrow1_1.xm7.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xchain.xcolumn.xrow1_1.xm8.msky130_fd_pr__nfet_01v8[id])
let idle2 = abs(@m.xchain.xcolumn.xrow2_1.xm7.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xchain.xcolumn.xrow2_1.xm8.msky130_fd_pr__nfet_01v8[id])
let idle3 = abs(@m.xchain.xcolumn.xrow3_1.xm7.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xchain.xcolumn.xrow3_1.xm8.msky130_fd_pr__nfet_01v8[id])
let idle4 = abs(@m.xchain.xcolumn.xrow4_1.xm7.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xchain.xcolumn.xrow4_1.xm8.msky130_fd_pr__nfet_01v8[id])
meas tran idle1_peak max idle1 from=2n to=7n
meas tran idle2_peak max idle2 from=2n to=7n
meas tran idle3_peak max idle3 from=2n to=7n
meas tran idle4_peak max idle4 from=2n to=7n

* charge through an idle stage 2 row before the bitline reaches half the rail
meas tran wl2_half when v(xchain.wl2)=$&half rise=1
meas tran rbl2_half when v(xchain.rbl2)=$&half fall=1
meas tran idle2_charge integ idle2 from=$&wl2_half to=$&rbl2_half
meas tran idle2_bls_start find v(xchain.xcolumn.xrow2_1.bls) at=2.2n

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
let idle_peaks = vector(4)
let idle_peaks[0] = idle1_peak
let idle_peaks[1] = idle2_peak
let idle_peaks[2] = idle3_peak
let idle_peaks[3] = idle4_peak
let idle_peak_ua = vecmax(idle_peaks) * 1e6
let idle2_charge_fc = idle2_charge * 1e15
let idle2_bls_start_v = idle2_bls_start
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
print wl_to_sae_ns wl_to_sae_01_ns wl_to_sae_10_ns wl_to_sae_11_ns trim_step_min_ps
print rwl_edge_ps rbl1_min_v rbl2_min_v rbl3_min_v rbl4_min_v inverter1_ps reset_ns reset_max_ns reset_rbl_v reset_sae_v
print stage_ps
print idle_peak_ua idle2_charge_fc idle2_bls_start_v
.endc
.end
