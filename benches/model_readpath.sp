sram16x16 model figures: wordline to SAE at every trim code, and the bitline slope of one column

.param trim=0
.param trim0={(trim == 1 || trim == 3) ? vdd : 0}
.param trim1={(trim >= 2) ? vdd : 0}
.include ../spice/row_decoder.spice
.include ../spice/replica_chain.spice
.include ../spice/io_column.spice

* wordline in the array beside the read column: 15 access gates on a stored 0, 15 on a stored 1, 50 um of wire
.subckt column_wordline_load wl vdd vss
xzero vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15
xone vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15
cwire wl vss 10f
.ends

* the other wordlines, 16 access gates on each side
.subckt wordline_load wl vdd vss
xzero vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
xone vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
cwire wl vss 10f
.ends

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbl_low bl_low 0 {vdd - 0.2}

* precharge off at 2 ns, WLEN from 2.2 ns; the decoder raises row 0 and RWL as in a read
vpre pre_source 0 pwl(0 0 1.9n 0 2.1n {vdd})
vwlen wlen_source 0 pwl(0 0 2.1n 0 2.3n {vdd})
vtrim0 trim0_source 0 {trim0}
vtrim1 trim1_source 0 {trim1}
xbuffer_pre pre_source 0 0 vvdd vvdd pre_n sky130_fd_sc_hd__buf_2
xbuffer_rpre pre_source 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
xbuffer_wlen wlen_source 0 0 vvdd vvdd wlen sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2

xdecoder 0 0 0 0 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vvdd 0 row_decoder
xload0 wl0 vdd 0 column_wordline_load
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
cwire_rwl rwl 0 2f

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain

* the read column: row 0 stores 0, so BL falls; the other rows store 1 and leak into BLB
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb wl1 vdd 0 bitcell
xcell2 bl blb wl2 vdd 0 bitcell
xcell3 bl blb wl3 vdd 0 bitcell
xcell4 bl blb wl4 vdd 0 bitcell
xcell5 bl blb wl5 vdd 0 bitcell
xcell6 bl blb wl6 vdd 0 bitcell
xcell7 bl blb wl7 vdd 0 bitcell
xcell8 bl blb wl8 vdd 0 bitcell
xcell9 bl blb wl9 vdd 0 bitcell
xcell10 bl blb wl10 vdd 0 bitcell
xcell11 bl blb wl11 vdd 0 bitcell
xcell12 bl blb wl12 vdd 0 bitcell
xcell13 bl blb wl13 vdd 0 bitcell
xcell14 bl blb wl14 vdd 0 bitcell
xcell15 bl blb wl15 vdd 0 bitcell
cbl bl 0 7.6f
cblb blb 0 7.6f
xcolumn bl blb pre_n 0 0 sae so sob vvdd 0 io_column
cso so 0 5f
csob sob 0 5f
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

* the other 15 sense amplifiers, and the wire and control gates on SAE
xsa1 vvdd bl_low sae so1 sob1 vvdd 0 sense_amp
cso1 so1 0 5f
csob1 sob1 0 5f
xsa2 vvdd bl_low sae so2 sob2 vvdd 0 sense_amp
cso2 so2 0 5f
csob2 sob2 0 5f
xsa3 vvdd bl_low sae so3 sob3 vvdd 0 sense_amp
cso3 so3 0 5f
csob3 sob3 0 5f
xsa4 vvdd bl_low sae so4 sob4 vvdd 0 sense_amp
cso4 so4 0 5f
csob4 sob4 0 5f
xsa5 vvdd bl_low sae so5 sob5 vvdd 0 sense_amp
cso5 so5 0 5f
csob5 sob5 0 5f
xsa6 vvdd bl_low sae so6 sob6 vvdd 0 sense_amp
cso6 so6 0 5f
csob6 sob6 0 5f
xsa7 vvdd bl_low sae so7 sob7 vvdd 0 sense_amp
cso7 so7 0 5f
csob7 sob7 0 5f
xsa8 vvdd bl_low sae so8 sob8 vvdd 0 sense_amp
cso8 so8 0 5f
csob8 sob8 0 5f
xsa9 vvdd bl_low sae so9 sob9 vvdd 0 sense_amp
cso9 so9 0 5f
csob9 sob9 0 5f
xsa10 vvdd bl_low sae so10 sob10 vvdd 0 sense_amp
cso10 so10 0 5f
csob10 sob10 0 5f
xsa11 vvdd bl_low sae so11 sob11 vvdd 0 sense_amp
cso11 so11 0 5f
csob11 sob11 0 5f
xsa12 vvdd bl_low sae so12 sob12 vvdd 0 sense_amp
cso12 so12 0 5f
csob12 sob12 0 5f
xsa13 vvdd bl_low sae so13 sob13 vvdd 0 sense_amp
cso13 so13 0 5f
csob13 sob13 0 5f
xsa14 vvdd bl_low sae so14 sob14 vvdd 0 sense_amp
cso14 so14 0 5f
csob14 sob14 0 5f
xsa15 vvdd bl_low sae so15 sob15 vvdd 0 sense_amp
cso15 so15 0 5f
csob15 sob15 0 5f
cwire_sae sae 0 10f

.save v(vdd) v(wl0) v(rwl) v(sae) v(bl) v(blb)

.control
* one read at each trim code
alterparam trim = 0
reset
tran 5p 5n
let half = v(vdd)[0] * 0.5
meas tran sense trig v(wl0) val=$&half rise=1 targ v(sae) val=$&half rise=1
let wl_to_sae_code0_ns = sense * 1e9
print wl_to_sae_code0_ns

* bitline slope while the split grows from 50 to 150 mV, and the split at SAE
let split = v(blb) - v(bl)
meas tran split_small when split=0.05 rise=1
meas tran split_large when split=0.15 rise=1
meas tran fire when v(sae)=$&half rise=1
meas tran split_fire find split at=$&fire
let bl_slope_v_per_ns = 0.1 / ((split_large - split_small) * 1e9)
let split_at_sae_mv = split_fire * 1000
print bl_slope_v_per_ns split_at_sae_mv

alterparam trim = 1
reset
tran 5p 5n
let half = v(vdd)[0] * 0.5
meas tran sense trig v(wl0) val=$&half rise=1 targ v(sae) val=$&half rise=1
let wl_to_sae_code1_ns = sense * 1e9
print wl_to_sae_code1_ns

alterparam trim = 2
reset
tran 5p 5n
let half = v(vdd)[0] * 0.5
meas tran sense trig v(wl0) val=$&half rise=1 targ v(sae) val=$&half rise=1
let wl_to_sae_code2_ns = sense * 1e9
print wl_to_sae_code2_ns

alterparam trim = 3
reset
tran 5p 5n
let half = v(vdd)[0] * 0.5
meas tran sense trig v(wl0) val=$&half rise=1 targ v(sae) val=$&half rise=1
let wl_to_sae_code3_ns = sense * 1e9
print wl_to_sae_code3_ns
.endc
.end
