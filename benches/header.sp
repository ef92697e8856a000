sram16x16 header wake-up, access droop and sleep leakage

vdd vdd 0 {vdd}
* header's own VDD pin, so its current is read alone
vheader vdd_header 0 {vdd}

* sequencer flops and header drivers as in the wake sequencer, set in sleep: both stages off, discharge on
vclock clock_source 0 pulse 0 {vdd} 25n 200p 200p 24.8n 50n
vset set_source 0 pwl 0 0 10n 0 10.2n {vdd}
vwake wake_source 0 pwl 0 {vdd} 200n {vdd} 200.2n 0
vmain main_source 0 pwl 0 {vdd} 250n {vdd} 250.2n 0
xbclock clock_source 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2
xbset set_source 0 0 vdd vdd set_n sky130_fd_sc_hd__buf_2
xbwake wake_source 0 0 vdd vdd wake_d sky130_fd_sc_hd__buf_2
xbmain main_source 0 0 vdd vdd main_d sky130_fd_sc_hd__buf_2
xfweak clock wake_d set_n 0 0 vdd vdd weak_off sky130_fd_sc_hd__dfstp_1
xfmain clock main_d set_n 0 0 vdd vdd main_off sky130_fd_sc_hd__dfstp_1
xdweak weak_off 0 0 vdd vdd hdr_weak_n sky130_fd_sc_hd__buf_2
xdmain main_off 0 0 vdd vdd hdr_main_n sky130_fd_sc_hd__buf_16
xfdischarge clock wake_d set_n 0 0 vdd vdd discharge sky130_fd_sc_hd__dfstp_1

xheader hdr_weak_n hdr_main_n discharge vvdd vdd_header 0 header

* idle periphery: the 16 bitlines not written, 60 fF each
xcidle vvdd 0 sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7 MF=1

* write: 16 written bitlines as one 0.96 pF node, its precharge and write driver
xcwrite bitlines 0 sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7 MF=1
xmprecharge bitlines precharge_n vvdd vvdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmwrite bitlines write 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoder, control and latches: 1 pF charged as the precharge restores, the worst overlap
xmlogicp logic logic_n vvdd vvdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlogicn logic logic_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclogic logic 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* accesses at the edges of 375 ns and 425 ns, WLEN 0.4 ns after each
vprecharge precharge_source 0 pwl 0 0
+ 375.4n 0 375.6n {vdd} 377.1n {vdd} 377.3n 0
+ 425.4n 0 425.6n {vdd} 427.1n {vdd} 427.3n 0
vwrite write_source 0 pwl 0 0
+ 375.6n 0 375.8n {vdd} 376.9n {vdd} 377.1n 0
+ 425.6n 0 425.8n {vdd} 426.9n {vdd} 427.1n 0
vlogic logic_source 0 pwl 0 {vdd}
+ 377.1n {vdd} 377.3n 0 380n 0 380.2n {vdd}
+ 427.1n {vdd} 427.3n 0 430n 0 430.2n {vdd}
xbprecharge precharge_source 0 0 vdd vdd precharge_n sky130_fd_sc_hd__buf_2
xbwrite write_source 0 0 vdd vdd write sky130_fd_sc_hd__buf_2
xblogic logic_source 0 0 vdd vdd logic_n sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(vvdd) v(hdr_weak_n) v(bitlines) v(precharge_n) i(vheader)
tran 50p 470n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.95 * supply
let restored = 0.9 * supply
meas tran sleep_current avg i(vheader) from=100n to=200n
let idd_sleep_header_ua = -sleep_current * 1e6
meas tran weak_on when v(hdr_weak_n)=half fall=1
meas tran vvdd_up when v(vvdd)=high rise=1
let vvdd_95_ns = (vvdd_up - weak_on) * 1e9
meas tran vvdd_low min v(vvdd) from=360n to=460n
let droop_pct = 100 * (supply - vvdd_low) / supply
meas tran restore_start when v(precharge_n)=half fall=1
meas tran restore_end when v(bitlines)=restored rise=2
let restore_ns = (restore_end - restore_start) * 1e9
print idd_sleep_header_ua vvdd_95_ns droop_pct restore_ns
.endc
.end
