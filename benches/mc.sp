sram16x16 SAE timing under mismatch: MDRBD chain, single replica bitline and one column read

.include ../spice/replica_chain.spice
.include ../spice/replica_single.spice
.include ../spice/io_column.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}
vbl_low bl_low 0 {vdd - 0.2}

* stimulus through kit buffers, 200 ps edges: four accesses 12 ns apart, one at each trim code from 00
* to 11, so every sample meets all four codes with one draw of its devices. The code steps while the
* bitlines precharge; the chain resets stage by stage and SAE falls late, so the bitlines need about 7 ns
* at ss_cold to recover from the sense amplifiers' charge before the next access
vwl wl_in 0 pwl(0 0 2.2n 0 2.4n {vdd} 5.2n {vdd} 5.4n 0 14.2n 0 14.4n {vdd} 17.2n {vdd} 17.4n 0 26.2n 0
+ 26.4n {vdd} 29.2n {vdd} 29.4n 0 38.2n 0 38.4n {vdd} 41.2n {vdd} 41.4n 0)
vpre pre_in 0 pwl(0 0 2n 0 2.2n {vdd} 5.2n {vdd} 5.4n 0 14n 0 14.2n {vdd} 17.2n {vdd} 17.4n 0 26n 0
+ 26.2n {vdd} 29.2n {vdd} 29.4n 0 38n 0 38.2n {vdd} 41.2n {vdd} 41.4n 0)
xbuf_pre pre_in 0 0 vvdd vvdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rpre pre_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
vtrim0 trim0_in 0 pwl(0 0 9n 0 9.2n {vdd} 21n {vdd} 21.2n 0 33n 0 33.2n {vdd})
vtrim1 trim1_in 0 pwl(0 0 21n 0 21.2n {vdd})
xbuf_trim0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2

* wordline, chain and reference replica wordlines from drivers of one kind and load
* each carries the access gates of 14 or 15 other columns and 48 um of wire, about 30 fF
xbuf_wl wl_in 0 0 vvdd vvdd wl0 sky130_fd_sc_hd__buf_4
xbuf_rwl wl_in 0 0 vvdd vvdd rwl sky130_fd_sc_hd__buf_4
xbuf_rwl_single wl_in 0 0 vvdd vvdd rwl_single sky130_fd_sc_hd__buf_4
cwl0 wl0 0 28f
crwl rwl 0 30f
crwl_single rwl_single 0 30f

* timing chains
xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain
xsingle rwl_single rpre_n sae_single vdd vvdd 0 replica_single

* two columns on the addressed wordline, 7.6 fF of array wire each side (16 rows at the drawn 2.38 um pitch)
* column a: row 0 stores 1, so BLB falls; the other rows store 0 and leak into BL
xcell_a0 bl_a blb_a wl0 vdd 0 bitcell
xcell_a1 bl_a blb_a 0 vdd 0 bitcell
xcell_a2 bl_a blb_a 0 vdd 0 bitcell
xcell_a3 bl_a blb_a 0 vdd 0 bitcell
xcell_a4 bl_a blb_a 0 vdd 0 bitcell
xcell_a5 bl_a blb_a 0 vdd 0 bitcell
xcell_a6 bl_a blb_a 0 vdd 0 bitcell
xcell_a7 bl_a blb_a 0 vdd 0 bitcell
xcell_a8 bl_a blb_a 0 vdd 0 bitcell
xcell_a9 bl_a blb_a 0 vdd 0 bitcell
xcell_a10 bl_a blb_a 0 vdd 0 bitcell
xcell_a11 bl_a blb_a 0 vdd 0 bitcell
xcell_a12 bl_a blb_a 0 vdd 0 bitcell
xcell_a13 bl_a blb_a 0 vdd 0 bitcell
xcell_a14 bl_a blb_a 0 vdd 0 bitcell
xcell_a15 bl_a blb_a 0 vdd 0 bitcell
cbl_a bl_a 0 7.6f
cblb_a blb_a 0 7.6f
xcolumn_a bl_a blb_a pre_n 0 0 sae16 so_a sob_a vvdd 0 io_column
cso_a so_a 0 5f
csob_a sob_a 0 5f
.ic v(xcell_a0.q)={vdd} v(xcell_a0.qb)=0
.ic v(xcell_a1.q)=0 v(xcell_a1.qb)={vdd}
.ic v(xcell_a2.q)=0 v(xcell_a2.qb)={vdd}
.ic v(xcell_a3.q)=0 v(xcell_a3.qb)={vdd}
.ic v(xcell_a4.q)=0 v(xcell_a4.qb)={vdd}
.ic v(xcell_a5.q)=0 v(xcell_a5.qb)={vdd}
.ic v(xcell_a6.q)=0 v(xcell_a6.qb)={vdd}
.ic v(xcell_a7.q)=0 v(xcell_a7.qb)={vdd}
.ic v(xcell_a8.q)=0 v(xcell_a8.qb)={vdd}
.ic v(xcell_a9.q)=0 v(xcell_a9.qb)={vdd}
.ic v(xcell_a10.q)=0 v(xcell_a10.qb)={vdd}
.ic v(xcell_a11.q)=0 v(xcell_a11.qb)={vdd}
.ic v(xcell_a12.q)=0 v(xcell_a12.qb)={vdd}
.ic v(xcell_a13.q)=0 v(xcell_a13.qb)={vdd}
.ic v(xcell_a14.q)=0 v(xcell_a14.qb)={vdd}
.ic v(xcell_a15.q)=0 v(xcell_a15.qb)={vdd}

* column b: row 0 stores 0, so BL falls; the other rows store 1 and leak into BLB
xcell_b0 bl_b blb_b wl0 vdd 0 bitcell
xcell_b1 bl_b blb_b 0 vdd 0 bitcell
xcell_b2 bl_b blb_b 0 vdd 0 bitcell
xcell_b3 bl_b blb_b 0 vdd 0 bitcell
xcell_b4 bl_b blb_b 0 vdd 0 bitcell
xcell_b5 bl_b blb_b 0 vdd 0 bitcell
xcell_b6 bl_b blb_b 0 vdd 0 bitcell
xcell_b7 bl_b blb_b 0 vdd 0 bitcell
xcell_b8 bl_b blb_b 0 vdd 0 bitcell
xcell_b9 bl_b blb_b 0 vdd 0 bitcell
xcell_b10 bl_b blb_b 0 vdd 0 bitcell
xcell_b11 bl_b blb_b 0 vdd 0 bitcell
xcell_b12 bl_b blb_b 0 vdd 0 bitcell
xcell_b13 bl_b blb_b 0 vdd 0 bitcell
xcell_b14 bl_b blb_b 0 vdd 0 bitcell
xcell_b15 bl_b blb_b 0 vdd 0 bitcell
cbl_b bl_b 0 7.6f
cblb_b blb_b 0 7.6f
xcolumn_b bl_b blb_b pre_n 0 0 sae15 so_b sob_b vvdd 0 io_column
cso_b so_b 0 5f
csob_b sob_b 0 5f
.ic v(xcell_b0.q)=0 v(xcell_b0.qb)={vdd}
.ic v(xcell_b1.q)={vdd} v(xcell_b1.qb)=0
.ic v(xcell_b2.q)={vdd} v(xcell_b2.qb)=0
.ic v(xcell_b3.q)={vdd} v(xcell_b3.qb)=0
.ic v(xcell_b4.q)={vdd} v(xcell_b4.qb)=0
.ic v(xcell_b5.q)={vdd} v(xcell_b5.qb)=0
.ic v(xcell_b6.q)={vdd} v(xcell_b6.qb)=0
.ic v(xcell_b7.q)={vdd} v(xcell_b7.qb)=0
.ic v(xcell_b8.q)={vdd} v(xcell_b8.qb)=0
.ic v(xcell_b9.q)={vdd} v(xcell_b9.qb)=0
.ic v(xcell_b10.q)={vdd} v(xcell_b10.qb)=0
.ic v(xcell_b11.q)={vdd} v(xcell_b11.qb)=0
.ic v(xcell_b12.q)={vdd} v(xcell_b12.qb)=0
.ic v(xcell_b13.q)={vdd} v(xcell_b13.qb)=0
.ic v(xcell_b14.q)={vdd} v(xcell_b14.qb)=0
.ic v(xcell_b15.q)={vdd} v(xcell_b15.qb)=0

* chain sae wire across 16 columns, 3 um and 0.6 fF a column, a sense amplifier at each; columns a and b are
* the last two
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

* a 10 ps step limit keeps SAE within 0.4% of a 5 ps run at ss_cold and ff_hot (doc/notes/step-control.md)
.tran 10p 41.5n 0 10p
.save v(vdd) v(rwl) v(rwl_single) v(sae16) v(sae_single16) v(bl_a) v(blb_a) v(bl_b) v(blb_b) v(so_a) v(sob_a)
+ v(so_b) v(sob_b) v(xsingle.rbl) v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4)

.control
run
let half = v(vdd)[0] * 0.5
meas tran sae_single trig v(rwl_single) val=$&half rise=1 targ v(sae_single16) val=$&half rise=1
meas tran reference_min_v min v(xsingle.rbl) from=2n to=5n
let sae_single_ns = sae_single * 1e9

* each code's access; a measure that fails keeps its old value, so each is cleared before it is taken
let code = 0
while code lt 4
  let access = code + 1
  let start = 2n + code * 12n
  let check = 5n + code * 12n
  let sae = -1
  let fire = -1
  let bl_a_fire = 0
  let blb_a_fire = 0
  let bl_b_fire = 0
  let blb_b_fire = 0
  meas tran sae trig v(rwl) val=$&half rise=$&access targ v(sae16) val=$&half rise=$&access
  meas tran fire when v(sae16)=$&half rise=$&access
  meas tran bl_a_fire find v(bl_a) at=$&fire
  meas tran blb_a_fire find v(blb_a) at=$&fire
  meas tran bl_b_fire find v(bl_b) at=$&fire
  meas tran blb_b_fire find v(blb_b) at=$&fire
  meas tran so_a_end find v(so_a) at=$&check
  meas tran sob_a_end find v(sob_a) at=$&check
  meas tran so_b_end find v(so_b) at=$&check
  meas tran sob_b_end find v(sob_b) at=$&check
  meas tran bl_a_start find v(bl_a) at=$&start
  meas tran blb_a_start find v(blb_a) at=$&start
  meas tran bl_b_start find v(bl_b) at=$&start
  meas tran blb_b_start find v(blb_b) at=$&start
  meas tran rbl1_start find v(xchain.rbl1) at=$&start
  meas tran rbl2_start find v(xchain.rbl2) at=$&start
  meas tran rbl3_start find v(xchain.rbl3) at=$&start
  meas tran rbl4_start find v(xchain.rbl4) at=$&start

  * signed split in the direction each stored value must give; a wrong-way split is negative
  let split_one_mv = (bl_a_fire - blb_a_fire) * 1000
  let split_zero_mv = (blb_b_fire - bl_b_fire) * 1000
  let split_mv = split_one_mv
  if split_zero_mv lt split_mv
    let split_mv = split_zero_mv
  end
  let low_v = blb_a_fire
  if bl_b_fire gt low_v
    let low_v = bl_b_fire
  end

  * column and replica bitlines before the access, which must have recovered from the last one
  let start_v = bl_a_start
  let start_v = blb_a_start lt start_v ? blb_a_start : start_v
  let start_v = bl_b_start lt start_v ? bl_b_start : start_v
  let start_v = blb_b_start lt start_v ? blb_b_start : start_v
  let start_v = rbl1_start lt start_v ? rbl1_start : start_v
  let start_v = rbl2_start lt start_v ? rbl2_start : start_v
  let start_v = rbl3_start lt start_v ? rbl3_start : start_v
  let start_v = rbl4_start lt start_v ? rbl4_start : start_v

  * column a must read 1 and column b 0; an access whose SAE never fired reads wrong on all four
  let errors = 0
  if sae lt 0
    let errors = 4
  end
  if so_a_end lt half
    let errors = errors + 1
  end
  if sob_a_end gt half
    let errors = errors + 1
  end
  if sob_b_end lt half
    let errors = errors + 1
  end
  if so_b_end gt half
    let errors = errors + 1
  end

  if code = 0
    let sae_ns = sae * 1e9
    let bl_diff_mv = split_mv
    let split_one_code0_mv = split_one_mv
    let split_zero_code0_mv = split_zero_mv
    let low_at_sae_v = low_v
    let read_errors = errors
    let precharge_low_v = start_v
  end
  if code = 1
    let sae_code1_ns = sae * 1e9
    let bl_diff_code1_mv = split_mv
    let read_errors_code1 = errors
  end
  if code = 2
    let sae_code2_ns = sae * 1e9
    let bl_diff_code2_mv = split_mv
    let read_errors_code2 = errors
  end
  if code = 3
    let sae_code3_ns = sae * 1e9
    let bl_diff_code3_mv = split_mv
    let read_errors_code3 = errors
  end
  if start_v lt precharge_low_v
    let precharge_low_v = start_v
  end
  let code = code + 1
end

* smallest step of SAE between adjacent codes, signed, so a code that is slower than the one below is negative
let trim_step_min_ps = (sae_ns - sae_code1_ns) * 1000
if (sae_code1_ns - sae_code2_ns) * 1000 lt trim_step_min_ps
  let trim_step_min_ps = (sae_code1_ns - sae_code2_ns) * 1000
end
if (sae_code2_ns - sae_code3_ns) * 1000 lt trim_step_min_ps
  let trim_step_min_ps = (sae_code2_ns - sae_code3_ns) * 1000
end
print sae_ns sae_single_ns bl_diff_mv split_one_code0_mv split_zero_code0_mv low_at_sae_v read_errors reference_min_v
print sae_code1_ns sae_code2_ns sae_code3_ns bl_diff_code1_mv bl_diff_code2_mv bl_diff_code3_mv
print read_errors_code1 read_errors_code2 read_errors_code3 trim_step_min_ps precharge_low_v
.endc
.end
