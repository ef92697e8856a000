sram16x16 whole macro: write, sleep with the clock running, wake at 20 MHz, read back

.include ../spice/sram16x16.spice
.include wake_stimulus.inc
.include pins.inc
vdd vdd 0 {vdd}

.save v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5)
+ v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13)
+ v(xsram.wl14) v(xsram.wl15)
+ i(vdd) v(xsram.vvdd) v(xsram.xreplica.rbl1) v(xsram.xreplica.rbl2) v(xsram.xreplica.rbl3) v(xsram.xreplica.rbl4)
+ v(xsram.rwl) v(xsram.xreplica.wl2) v(xsram.xreplica.wl3) v(xsram.xreplica.wl4)
* trtol 1: with the default trtol of 7 the 500 ps limit let a 1.5 ns step through the wake-up ramp at fs_hot,
* and a bitcell of row 15 flipped in the solution with its wordline at 0 V (doc/notes/wake-step-flip.md)
.options trtol=1
.tran 25p 1575n 0 500p

.control
run
* sleep current over whole clock cycles at code 00, and at code 11 once TRIM has moved at 975 ns
meas tran idd_sleep avg i(vdd) from=800n to=950n
meas tran idd_sleep_code3 avg i(vdd) from=1000n to=1100n
meas tran vvdd_sleep max v(xsram.vvdd) from=800n to=1100n
let idd_sleep_ua = -idd_sleep * 1e6
let idd_sleep_code3_ua = -idd_sleep_code3 * 1e6
print idd_sleep_ua idd_sleep_code3_ua
print vvdd_sleep
meas tran rbl1_sleep_min_v min v(xsram.xreplica.rbl1) from=800n to=1100n
meas tran rbl2_sleep_min_v min v(xsram.xreplica.rbl2) from=800n to=1100n
meas tran rbl3_sleep_min_v min v(xsram.xreplica.rbl3) from=800n to=1100n
meas tran rbl4_sleep_min_v min v(xsram.xreplica.rbl4) from=800n to=1100n
meas tran rwl1_sleep_max_v max v(xsram.rwl) from=800n to=1100n
meas tran rwl2_sleep_max_v max v(xsram.xreplica.wl2) from=800n to=1100n
meas tran rwl3_sleep_max_v max v(xsram.xreplica.wl3) from=800n to=1100n
meas tran rwl4_sleep_max_v max v(xsram.xreplica.wl4) from=800n to=1100n
linearize v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
wrdata wake_waves.txt v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
.endc
.end
