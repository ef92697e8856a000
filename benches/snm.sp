sram16x16 bitcell read SNM butterfly and write trip

vdd vdd 0 {vdd}

* butterfly halves, WL = BL = BLB = VDD
xread_a vdd vdd vdd vdd 0 bitcell
xread_b vdd vdd vdd vdd 0 bitcell
vsweep sweep 0 0
* forcing an internal node splits the loop without a cut cell
eforce_a xread_a.qb 0 sweep 0 1
eforce_b xread_b.q 0 sweep 0 1

* write trip, cell holding Q = 1, BL pulled down from VDD
xwrite blw vdd vdd vdd 0 bitcell
vdrop vdd blw 0
.nodeset v(xwrite.q)=1.5 v(xwrite.qb)=0

.control
dc vsweep 0 2 0.005
wrdata butterfly.txt v(xread_a.q) v(xread_b.qb) v(vdd)
dc vdrop 0 2 0.002
meas dc bl_trip find v(blw) when v(xwrite.q)=v(xwrite.qb)
let write_trip_mv = bl_trip * 1000
print write_trip_mv
.endc
.end
