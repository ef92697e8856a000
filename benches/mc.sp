sram16x16 SAE timing under mismatch: MDRBD chain, single replica bitline and one column read

.include ../spice/replica_chain.spice
.include ../spice/replica_single.spice
.include ../spice/io_column.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbl_low bl_low 0 {vdd - 0.2}

* stimulus through kit buffers, 200 ps edges
vwl wl_in 0 pwl(0 0 2.2n 0 2.4n {vdd} 8n {vdd} 8.2n 0)
vpre pre_in 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0)
xbuf_pre pre_in 0 0 vvdd vvdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rpre pre_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2

* wordline, chain and reference replica wordlines from drivers of one kind and load
* each carries the other 15 columns' access gates and 48 um of wire, 30 fF
xbuf_wl wl_in 0 0 vvdd vvdd wl0 sky130_fd_sc_hd__buf_4
xbuf_rwl wl_in 0 0 vvdd vvdd rwl sky130_fd_sc_hd__buf_4
xbuf_rwl_single wl_in 0 0 vvdd vvdd rwl_single sky130_fd_sc_hd__buf_4
cwl0 wl0 0 30f
crwl rwl 0 30f
crwl_single rwl_single 0 30f

* timing chains at the default code
xchain rwl rpre_n 0 0 sae vdd vvdd 0 replica_chain
xsingle rwl_single rpre_n sae_single vdd vvdd 0 replica_single

* column: 16 bitcells, row 0 addressed, 6.4 fF of array wire each side
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb 0 vdd 0 bitcell
xcell2 bl blb 0 vdd 0 bitcell
xcell3 bl blb 0 vdd 0 bitcell
xcell4 bl blb 0 vdd 0 bitcell
xcell5 bl blb 0 vdd 0 bitcell
xcell6 bl blb 0 vdd 0 bitcell
xcell7 bl blb 0 vdd 0 bitcell
xcell8 bl blb 0 vdd 0 bitcell
xcell9 bl blb 0 vdd 0 bitcell
xcell10 bl blb 0 vdd 0 bitcell
xcell11 bl blb 0 vdd 0 bitcell
xcell12 bl blb 0 vdd 0 bitcell
xcell13 bl blb 0 vdd 0 bitcell
xcell14 bl blb 0 vdd 0 bitcell
xcell15 bl blb 0 vdd 0 bitcell
cbl bl 0 6.4f
cblb blb 0 6.4f
xcolumn bl blb pre_n 0 0 sae16 so sob vvdd 0 io_column
cso so 0 5f
csob sob 0 5f

* row 0 stores 1, so BLB falls; the other rows store 0 and leak into BL
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

* chain sae wire across 16 columns, 3 um and 0.6 fF a column, a sense amplifier at each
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
csae_end sae16 0 10f

* reference sae wire across 16 columns, 3 um and 0.6 fF a column, a sense amplifier at each
rsae_single1 sae_single sae_single1 1
csae_single1 sae_single1 0 0.6f
xsa_single1 vvdd bl_low sae_single1 so_single1 sob_single1 vvdd 0 sense_amp
cso_single1 so_single1 0 5f
csob_single1 sob_single1 0 5f
rsae_single2 sae_single1 sae_single2 1
csae_single2 sae_single2 0 0.6f
xsa_single2 vvdd bl_low sae_single2 so_single2 sob_single2 vvdd 0 sense_amp
cso_single2 so_single2 0 5f
csob_single2 sob_single2 0 5f
rsae_single3 sae_single2 sae_single3 1
csae_single3 sae_single3 0 0.6f
xsa_single3 vvdd bl_low sae_single3 so_single3 sob_single3 vvdd 0 sense_amp
cso_single3 so_single3 0 5f
csob_single3 sob_single3 0 5f
rsae_single4 sae_single3 sae_single4 1
csae_single4 sae_single4 0 0.6f
xsa_single4 vvdd bl_low sae_single4 so_single4 sob_single4 vvdd 0 sense_amp
cso_single4 so_single4 0 5f
csob_single4 sob_single4 0 5f
rsae_single5 sae_single4 sae_single5 1
csae_single5 sae_single5 0 0.6f
xsa_single5 vvdd bl_low sae_single5 so_single5 sob_single5 vvdd 0 sense_amp
cso_single5 so_single5 0 5f
csob_single5 sob_single5 0 5f
rsae_single6 sae_single5 sae_single6 1
csae_single6 sae_single6 0 0.6f
xsa_single6 vvdd bl_low sae_single6 so_single6 sob_single6 vvdd 0 sense_amp
cso_single6 so_single6 0 5f
csob_single6 sob_single6 0 5f
rsae_single7 sae_single6 sae_single7 1
csae_single7 sae_single7 0 0.6f
xsa_single7 vvdd bl_low sae_single7 so_single7 sob_single7 vvdd 0 sense_amp
cso_single7 so_single7 0 5f
csob_single7 sob_single7 0 5f
rsae_single8 sae_single7 sae_single8 1
csae_single8 sae_single8 0 0.6f
xsa_single8 vvdd bl_low sae_single8 so_single8 sob_single8 vvdd 0 sense_amp
cso_single8 so_single8 0 5f
csob_single8 sob_single8 0 5f
rsae_single9 sae_single8 sae_single9 1
csae_single9 sae_single9 0 0.6f
xsa_single9 vvdd bl_low sae_single9 so_single9 sob_single9 vvdd 0 sense_amp
cso_single9 so_single9 0 5f
csob_single9 sob_single9 0 5f
rsae_single10 sae_single9 sae_single10 1
csae_single10 sae_single10 0 0.6f
xsa_single10 vvdd bl_low sae_single10 so_single10 sob_single10 vvdd 0 sense_amp
cso_single10 so_single10 0 5f
csob_single10 sob_single10 0 5f
rsae_single11 sae_single10 sae_single11 1
csae_single11 sae_single11 0 0.6f
xsa_single11 vvdd bl_low sae_single11 so_single11 sob_single11 vvdd 0 sense_amp
cso_single11 so_single11 0 5f
csob_single11 sob_single11 0 5f
rsae_single12 sae_single11 sae_single12 1
csae_single12 sae_single12 0 0.6f
xsa_single12 vvdd bl_low sae_single12 so_single12 sob_single12 vvdd 0 sense_amp
cso_single12 so_single12 0 5f
csob_single12 sob_single12 0 5f
rsae_single13 sae_single12 sae_single13 1
csae_single13 sae_single13 0 0.6f
xsa_single13 vvdd bl_low sae_single13 so_single13 sob_single13 vvdd 0 sense_amp
cso_single13 so_single13 0 5f
csob_single13 sob_single13 0 5f
rsae_single14 sae_single13 sae_single14 1
csae_single14 sae_single14 0 0.6f
xsa_single14 vvdd bl_low sae_single14 so_single14 sob_single14 vvdd 0 sense_amp
cso_single14 so_single14 0 5f
csob_single14 sob_single14 0 5f
rsae_single15 sae_single14 sae_single15 1
csae_single15 sae_single15 0 0.6f
xsa_single15 vvdd bl_low sae_single15 so_single15 sob_single15 vvdd 0 sense_amp
cso_single15 so_single15 0 5f
csob_single15 sob_single15 0 5f
rsae_single16 sae_single15 sae_single16 1
csae_single16 sae_single16 0 0.6f
xsa_single16 vvdd bl_low sae_single16 so_single16 sob_single16 vvdd 0 sense_amp
cso_single16 so_single16 0 5f
csob_single16 sob_single16 0 5f
csae_single_end sae_single16 0 10f

.tran 5p 9n
.save v(vdd) v(rwl) v(rwl_single) v(sae16) v(sae_single16) v(bl) v(blb) v(so) v(sob)

.control
run
let half = v(vdd)[0] * 0.5
meas tran sae trig v(rwl) val=$&half rise=1 targ v(sae16) val=$&half rise=1
meas tran sae_single trig v(rwl_single) val=$&half rise=1 targ v(sae_single16) val=$&half rise=1
meas tran fire when v(sae16)=$&half rise=1
meas tran bl_fire find v(bl) at=$&fire
meas tran blb_fire find v(blb) at=$&fire
meas tran so_end find v(so) at=7.5n
let sae_ns = sae * 1e9
let sae_single_ns = sae_single * 1e9
let bl_diff_mv = abs(bl_fire - blb_fire) * 1000
let read_one_v = so_end
print sae_ns sae_single_ns bl_diff_mv read_one_v
.endc
.end
