sram16x16 row decoder timing, unaddressed wordlines and sleep hold

.include ../spice/row_decoder.spice

* wordline in the array: 16 access gates on a stored 0, 16 on a stored 1, 50 um of wire
.subckt wordline_load wl vdd vss
xzero vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
xone vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
cwire wl vss 10f
.ends

* first stage of the replica chain: the access gates of its stage row and three trim rows, and its drawn wire
.subckt chain_load rwl vss
xaccess vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8
cwire rwl vss 4.7f
.ends

vdd vdd 0 {vdd}

* accesses every 10 ns to rows 5 10 0 15 6 9, address moves 4 ns before WLEN
* the va and vwlen lines are typed out by benches/make_decoder_stimulus.py
va0 a0_source 0 pwl 0 {vdd} 11n {vdd} 11.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 51n 0 51.2n {vdd}
va1 a1_source 0 pwl 0 {vdd} 1n {vdd} 1.2n 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 51n {vdd} 51.2n 0
va2 a2_source 0 pwl 0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0 31n 0 31.2n {vdd} 51n {vdd} 51.2n 0
va3 a3_source 0 pwl 0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 51n 0 51.2n {vdd}
vwlen wlen_source 0 pwl 0 0 5n 0 5.2n {vdd} 6.5n {vdd} 6.7n 0 15n 0 15.2n {vdd} 16.5n {vdd} 16.7n 0 25n 0 25.2n {vdd} 26.5n {vdd} 26.7n 0 35n 0 35.2n {vdd} 36.5n {vdd} 36.7n 0 45n 0 45.2n {vdd} 46.5n {vdd} 46.7n 0 55n 0 55.2n {vdd} 56.5n {vdd} 56.7n 0
vsleep sleep_source 0 0
xba0 a0_source 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbwlen wlen_source 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbsleep sleep_source 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

xdecoder a0 a1 a2 a3 wlen sleep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vdd 0 row_decoder
xload0 wl0 vdd 0 wordline_load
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
xchain rwl 0 chain_load

* sleep: VVDD at 0 V for 20 ns, then ramping for 30 ns with SLEEP still 1 and the inputs toggling on it
vvvdd vvdd_sleep 0 pwl 0 0 20n 0 50n {vdd}
vsleephigh sleep_high_source 0 {vdd}
xsba0 a0_source 0 0 vvdd_sleep vvdd_sleep sa0 sky130_fd_sc_hd__buf_2
xsba1 a1_source 0 0 vvdd_sleep vvdd_sleep sa1 sky130_fd_sc_hd__buf_2
xsba2 a2_source 0 0 vvdd_sleep vvdd_sleep sa2 sky130_fd_sc_hd__buf_2
xsba3 a3_source 0 0 vvdd_sleep vvdd_sleep sa3 sky130_fd_sc_hd__buf_2
xsbwlen wlen_source 0 0 vvdd_sleep vvdd_sleep swlen sky130_fd_sc_hd__buf_2
xsbsleep sleep_high_source 0 0 vdd vdd ssleep sky130_fd_sc_hd__buf_2
xsleeping sa0 sa1 sa2 sa3 swlen ssleep swl0 swl1 swl2 swl3 swl4 swl5 swl6 swl7 swl8 swl9 swl10 swl11 swl12 swl13 swl14 swl15 srwl vdd vvdd_sleep 0 row_decoder
xsload0 swl0 vdd 0 wordline_load
xsload1 swl1 vdd 0 wordline_load
xsload2 swl2 vdd 0 wordline_load
xsload3 swl3 vdd 0 wordline_load
xsload4 swl4 vdd 0 wordline_load
xsload5 swl5 vdd 0 wordline_load
xsload6 swl6 vdd 0 wordline_load
xsload7 swl7 vdd 0 wordline_load
xsload8 swl8 vdd 0 wordline_load
xsload9 swl9 vdd 0 wordline_load
xsload10 swl10 vdd 0 wordline_load
xsload11 swl11 vdd 0 wordline_load
xsload12 swl12 vdd 0 wordline_load
xsload13 swl13 vdd 0 wordline_load
xsload14 swl14 vdd 0 wordline_load
xsload15 swl15 vdd 0 wordline_load
xschain srwl 0 chain_load

.control
save v(vdd) v(wlen) v(rwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(srwl) v(swl0) v(swl1) v(swl2) v(swl3) v(swl4) v(swl5) v(swl6) v(swl7) v(swl8) v(swl9) v(swl10) v(swl11) v(swl12) v(swl13) v(swl14) v(swl15)
tran 5p 60n
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* edge of the first addressed wordline
meas tran edge_start when v(wl5)=low rise=1
meas tran edge_end when v(wl5)=high rise=1
let wl_rise_ps = (edge_end - edge_start) * 1e12

* each access
let worst_delay = 0
let worst_skew = 0
let worst_other = 0
let index = 0
foreach address 5 10 0 15 6 9
  let count = index + 1
  meas tran wlen_up when v(wlen)=half rise=$&count
  meas tran wl_up when v(wl$address)=half rise=1
  meas tran rwl_up when v(rwl)=half rise=$&count
  let delay = wl_up - wlen_up
  let skew = rwl_up - wl_up
  if delay > worst_delay
    let worst_delay = delay
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end
  let start = wlen_up - 0.5e-9
  let stop = wlen_up + 3e-9
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $line <> $address
      meas tran peak max v(wl$line) from=$&start to=$&stop
      if peak > worst_other
        let worst_other = peak
      end
    end
  end
  let index = index + 1
end
let wlen_to_wl_ns = worst_delay * 1e9
let rwl_skew_ps = worst_skew * 1e12
let unaddressed_wl_max_v = worst_other

* sleep instance
let sleep_wl_max_v = 0
let ramp_wl_max_v = 0
foreach line srwl swl0 swl1 swl2 swl3 swl4 swl5 swl6 swl7 swl8 swl9 swl10 swl11 swl12 swl13 swl14 swl15
  meas tran peak max v($line) from=0 to=20n
  if peak > sleep_wl_max_v
    let sleep_wl_max_v = peak
  end
  meas tran peak max v($line) from=20n to=60n
  if peak > ramp_wl_max_v
    let ramp_wl_max_v = peak
  end
end
print wlen_to_wl_ns rwl_skew_ps wl_rise_ps unaddressed_wl_max_v sleep_wl_max_v ramp_wl_max_v
.endc
.end
