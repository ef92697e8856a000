sram16x16 replica chain in sleep and through the VVDD ramp, replica precharge held on, trim code 11

.include ../spice/replica_chain.spice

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

* replica precharge gate held low by the always-on gate; code 11, so every trim row's switches are on and only its
* stage wordline keeps it from conducting
xbuf_rpre low_in 0 0 vdd vdd rpre_n sky130_fd_sc_hd__buf_2
xbuf_trim0 high_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 high_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2

xchain rwl rpre_n trim0 trim1 sae vdd vvdd 0 replica_chain
csae sae 0 90f

.tran 0.5n 320n
.save v(xchain.rbl1) v(xchain.rbl2) v(xchain.rbl3) v(xchain.rbl4) v(rwl) v(replica_n)
+ v(xchain.wl2) v(xchain.wl3) v(xchain.wl4) v(xchain.wl5) i(vdd)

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

  meas tran idd_avg avg i(vdd) from=$from to=$to
  if $window = 1
    let rbl_sleep_min_v = rbl_low
    let rwl_sleep_max_v = wl_high
    let idd_chain_ua = -idd_avg * 1e6
  else
    let rbl_ramp_min_v = rbl_low
    let rwl_ramp_max_v = wl_high
    let idd_ramp_ua = -idd_avg * 1e6
  end
end
print rbl_sleep_min_v rwl_sleep_max_v idd_chain_ua
print rbl_ramp_min_v rwl_ramp_max_v idd_ramp_ua
.endc
.end
