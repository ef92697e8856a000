sram16x16 wake sequencer: wake-up, sleep entry and sleep current at 20 MHz

.include ../build/rtl/wake_sequencer.spice

vdd vdd 0 {vdd}
* buffers run on vbench, so i(vdd) is the sequencer's own current
vbench vbench 0 {vdd}

* clock edges at 25 ns + k 50 ns, reset released with en low, en up 2 ns after the edge at 225 ns
vclk clk_source 0 pulse 0 {vdd} 24.9n 200p 200p 24.8n 50n
vrst rst_n_source 0 pwl 0 0 60n 0 60.2n {vdd}
ven en_source 0 pwl 0 0 227n 0 227.2n {vdd} 527n {vdd} 527.2n 0
xbuffer_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbuffer_rst_n rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbuffer_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

xsequencer clk en rst_n ready sleep hdr_weak_n hdr_main_n discharge vdd 0 wake_sequencer

* loads: clamp and control inputs, the weak and main header gates, the discharge gate
cready ready 0 20f
csleep sleep 0 20f
cweak hdr_weak_n 0 20f
cmain hdr_main_n 0 100f
cdischarge discharge 0 20f

* a 20 ps step keeps the sleep current within 1% of a 10 ps run, where 50 ps was off by up to 10%
.save v(vbench) v(clk) v(en) v(ready) v(sleep) v(hdr_weak_n) v(hdr_main_n) v(discharge) v(xsequencer.gated_clock) i(vdd)
.tran 20p 1350n

.control
run
let half = v(vbench)[0] / 2
let code = 16 * (v(ready) gt half) + 8 * (v(sleep) gt half) + 4 * (v(hdr_weak_n) gt half) + 2 * (v(hdr_main_n) gt half) + (v(discharge) gt half)

* edge times k 50 ns + 25 ns, each code read 20 ns after its edge
meas tran ready_at when v(ready)=half rise=1
meas tran sleep_at when v(sleep)=half fall=1
meas tran en_at when v(en)=half rise=1
let ready_ns = (ready_at - en_at) * 1e9
let sleep_fall_ns = (sleep_at - en_at) * 1e9

meas tran code_asleep find code at=220n
meas tran code_edge1 find code at=295n
meas tran code_edge2 find code at=345n
meas tran code_edge3 find code at=395n
meas tran code_drain1 find code at=595n
meas tran code_drain2 find code at=645n
meas tran code_slept find code at=695n
let sequence_errors = (code_asleep ne 15) + (code_edge1 ne 10) + (code_edge2 ne 8) + (code_edge3 ne 16)
let sequence_errors = sequence_errors + (code_drain1 ne 0) + (code_drain2 ne 8) + (code_slept ne 15)

* ten whole cycles asleep, 125 ns after the headers turned off, with the gated clock held low
meas tran idd_sleep avg i(vdd) from=800n to=1300n
meas tran gated_clock_peak max v(xsequencer.gated_clock) from=800n to=1300n
let sequence_errors = sequence_errors + (gated_clock_peak gt half)
let idd_seq_sleep_ua = -idd_sleep * 1e6

print ready_ns sleep_fall_ns idd_seq_sleep_ua sequence_errors
.endc
.end
