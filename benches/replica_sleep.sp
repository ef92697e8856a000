sram16x16 replica chain in sleep, VVDD collapsed and replica precharge held on

.include ../spice/replica_chain.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 0

* rwl held by its clamp, replica precharge gate held low by the always-on gate
* trim code 11, so every trim wordline follows its stage wordline
vlow low_in 0 0
vhigh high_in 0 {vdd}
xclamp_rwl low_in 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
xbuf_rpre low_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
xbuf_trim0 high_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 high_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
crwl rwl 0 32f

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain
csae sae 0 90f

.tran 1n 400n
.save v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4) v(rwl) v(xchain.wl2) v(xchain.wl3) v(xchain.wl4) v(xchain.wl5)
+ v(xchain.xcolumn.twl1_1) v(xchain.xcolumn.twl2_1) v(xchain.xcolumn.twl3_1) v(xchain.xcolumn.twl4_1) v(xchain.xcolumn.twl4_3) v(sae) i(vdd)

.control
run
let rbl_low = vecmin(v(xchain.rbl1))
let rbl_low = rbl_low < vecmin(v(xchain.rbl2)) ? rbl_low : vecmin(v(xchain.rbl2))
let rbl_low = rbl_low < vecmin(v(xchain.rbl3)) ? rbl_low : vecmin(v(xchain.rbl3))
let rbl_low = rbl_low < vecmin(v(xchain.rbl4)) ? rbl_low : vecmin(v(xchain.rbl4))
let wl_high = vecmax(v(rwl))
let wl_high = wl_high > vecmax(v(xchain.wl2)) ? wl_high : vecmax(v(xchain.wl2))
let wl_high = wl_high > vecmax(v(xchain.wl3)) ? wl_high : vecmax(v(xchain.wl3))
let wl_high = wl_high > vecmax(v(xchain.wl4)) ? wl_high : vecmax(v(xchain.wl4))
let wl_high = wl_high > vecmax(v(xchain.wl5)) ? wl_high : vecmax(v(xchain.wl5))
let wl_high = wl_high > vecmax(v(xchain.xcolumn.twl1_1)) ? wl_high : vecmax(v(xchain.xcolumn.twl1_1))
let wl_high = wl_high > vecmax(v(xchain.xcolumn.twl2_1)) ? wl_high : vecmax(v(xchain.xcolumn.twl2_1))
let wl_high = wl_high > vecmax(v(xchain.xcolumn.twl3_1)) ? wl_high : vecmax(v(xchain.xcolumn.twl3_1))
let wl_high = wl_high > vecmax(v(xchain.xcolumn.twl4_1)) ? wl_high : vecmax(v(xchain.xcolumn.twl4_1))
let wl_high = wl_high > vecmax(v(xchain.xcolumn.twl4_3)) ? wl_high : vecmax(v(xchain.xcolumn.twl4_3))
meas tran idd_avg avg i(vdd) from=100n to=400n
let rbl_sleep_min_v = rbl_low
let rwl_sleep_max_v = wl_high
let idd_chain_ua = -idd_avg * 1e6
print rbl_sleep_min_v rwl_sleep_max_v idd_chain_ua
.endc
.end
