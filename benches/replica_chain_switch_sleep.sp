sram16x16 replica chain with trim switches in sleep and through the VVDD ramp, replica precharge held on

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

* VVDD collapsed, then the header's ramp; SLEEP stays high through both, as in a wake-up before READY
vvvdd vvdd 0 pwl(0 0 200n 0 240n {vdd})

* RWL as the decoder makes it: the always-on enable gate, the replica NAND and driver on VVDD, the clamp
vlow low_in 0 0
vhigh high_in 0 {vdd}
xbuf_sleep high_in 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
xbuf_wlen low_in 0 0 vvdd vvdd wlen sky130_fd_sc_hd__buf_2
xenable wlen sleep wlen_g vdd 0 wlen_gate
xgatereplica vvdd vvdd wlen_g replica_n vvdd 0 row_gate
xdriverreplica replica_n rwl vvdd 0 wl_driver
xclampreplica rwl sleep 0 wl_clamp
crwl rwl 0 32f

* replica precharge gate held low by the always-on gate; code 11 unless the run sets another
.param code=3
vtrim0 trim0_in 0 {(code == 1 || code == 3) ? vdd : 0}
vtrim1 trim1_in 0 {code > 1 ? vdd : 0}
xbuf_rpre low_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain_switch
csae sae 0 90f

.tran 0.5n 320n
.save v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4) v(rwl) v(replica_n)
+ v(xchain.wl2) v(xchain.wl3) v(xchain.wl4) v(xchain.wl5) i(vdd)
+ @m.xchain.xcolumn.xrow1_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow2_1.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xchain.xcolumn.xrow3_1.xm7.msky130_fd_pr__nfet_01v8[id] @m.xchain.xcolumn.xrow4_1.xm7.msky130_fd_pr__nfet_01v8[id]

.control
run

* window 1 is sleep, window 2 the ramp and its settling
foreach window 1 2
  set from = 100n
  set to = 200n
  if $window = 2
    set from = 200n
    set to = 320n
  end
  let rbl_low = 10
  foreach line rbl1 rbl2 rbl3 rbl4
    meas tran low min v(xchain.$line) from=$from to=$to
    let rbl_low = low lt rbl_low ? low : rbl_low
  end
  let wl_high = -10
  foreach line rwl xchain.wl2 xchain.wl3 xchain.wl4 xchain.wl5
    meas tran high max v($line) from=$from to=$to
    let wl_high = high gt wl_high ? high : wl_high
  end

  * largest current through a trim row's bitline switch
  let row_high = 0
  let row_current = abs(@m.xchain.xcolumn.xrow1_1.xm7.msky130_fd_pr__nfet_01v8[id])
  meas tran high max row_current from=$from to=$to
  let row_high = high gt row_high ? high : row_high
  let row_current = abs(@m.xchain.xcolumn.xrow2_1.xm7.msky130_fd_pr__nfet_01v8[id])
  meas tran high max row_current from=$from to=$to
  let row_high = high gt row_high ? high : row_high
  let row_current = abs(@m.xchain.xcolumn.xrow3_1.xm7.msky130_fd_pr__nfet_01v8[id])
  meas tran high max row_current from=$from to=$to
  let row_high = high gt row_high ? high : row_high
  let row_current = abs(@m.xchain.xcolumn.xrow4_1.xm7.msky130_fd_pr__nfet_01v8[id])
  meas tran high max row_current from=$from to=$to
  let row_high = high gt row_high ? high : row_high

  meas tran idd_avg avg i(vdd) from=$from to=$to
  if $window = 1
    let rbl_sleep_min_v = rbl_low
    let rwl_sleep_max_v = wl_high
    let row_sleep_max_na = row_high * 1e9
    let idd_chain_ua = -idd_avg * 1e6
  else
    let rbl_ramp_min_v = rbl_low
    let rwl_ramp_max_v = wl_high
    let row_ramp_max_na = row_high * 1e9
    let idd_ramp_ua = -idd_avg * 1e6
  end
end
print rbl_sleep_min_v rwl_sleep_max_v row_sleep_max_na idd_chain_ua
print rbl_ramp_min_v rwl_ramp_max_v row_ramp_max_na idd_ramp_ua
.endc
.end
