sram16x16 wake sequencer and header: wake-up and sleep entry at 20 MHz and on 3 ns edges, sleep current, inrush, loads

.include ../build/rtl/wake_sequencer.spice

vdd vdd 0 {vdd}
* buffers and loads run on vbench and the header on vheader, so i(vdd) is the sequencer's own current
vbench vbench 0 {vdd}
vheader vdd_header 0 {vdd}

* 20 MHz: edges at 25 ns + k 50 ns up to 1325 ns, reset released with en low, en up 2 ns after the edge at 225 ns
* 3 ns edges: 24 edges from 1360 ns, en changed 1 ns after an edge
vclk_slow clk_source clk_fast pulse 0 {vdd} 24.9n 200p 200p 24.8n 50n 27
vclk_fast clk_fast 0 pulse 0 {vdd} 1359.9n 200p 200p 1.3n 3n 24
vrst rst_n_source 0 pwl 0 0 60n 0 60.2n {vdd}
ven en_source 0 pwl 0 0 227n 0 227.2n {vdd} 527n {vdd} 527.2n 0
+ 1352n 0 1352.2n {vdd} 1376n {vdd} 1376.2n 0 1385n 0 1385.2n {vdd} 1397n {vdd} 1397.2n 0
+ 1400n 0 1400.2n {vdd} 1406n {vdd} 1406.2n 0 1412n 0 1412.2n {vdd} 1418n {vdd} 1418.2n 0
xbuffer_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbuffer_rst_n rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbuffer_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

xsequencer clk en rst_n ready sleep hdr_weak_n hdr_main_n discharge vdd 0 wake_sequencer

* each output drives its loads in the macro through a zero-volt source that senses its charge
vsense_ready ready ready_load 0
vsense_sleep sleep sleep_load 0
vsense_weak hdr_weak_n weak_load 0
vsense_main hdr_main_n main_load 0
vsense_discharge discharge discharge_load 0

xheader weak_load main_load discharge_load vvdd vdd_header 0 header
cwire_main main_load 0 4f
cwire_weak weak_load 0 4f
cwire_discharge discharge_load 0 4f

* READY: its input latch, and a kit flop and 10 fF outside the macro
xlatch_ready ready_load open open_n rdy ready_ln vvdd 0 input_latch
xpin_ready clk ready_load 0 0 vbench vbench ready_seen sky130_fd_sc_hd__dfxtp_1
cwire_ready ready_load 0 10f

* SLEEP: the 17 wordline clamps, the 16 output latches, the control, rpre_gate and the enable gate
xclamp0 0 sleep_load 0 wl_clamp
xclamp1 0 sleep_load 0 wl_clamp
xclamp2 0 sleep_load 0 wl_clamp
xclamp3 0 sleep_load 0 wl_clamp
xclamp4 0 sleep_load 0 wl_clamp
xclamp5 0 sleep_load 0 wl_clamp
xclamp6 0 sleep_load 0 wl_clamp
xclamp7 0 sleep_load 0 wl_clamp
xclamp8 0 sleep_load 0 wl_clamp
xclamp9 0 sleep_load 0 wl_clamp
xclamp10 0 sleep_load 0 wl_clamp
xclamp11 0 sleep_load 0 wl_clamp
xclamp12 0 sleep_load 0 wl_clamp
xclamp13 0 sleep_load 0 wl_clamp
xclamp14 0 sleep_load 0 wl_clamp
xclamp15 0 sleep_load 0 wl_clamp
xclamp16 0 sleep_load 0 wl_clamp
xout0 0 0 0 sleep_load rst_n q0 vbench 0 output_latch
xout1 0 0 0 sleep_load rst_n q1 vbench 0 output_latch
xout2 0 0 0 sleep_load rst_n q2 vbench 0 output_latch
xout3 0 0 0 sleep_load rst_n q3 vbench 0 output_latch
xout4 0 0 0 sleep_load rst_n q4 vbench 0 output_latch
xout5 0 0 0 sleep_load rst_n q5 vbench 0 output_latch
xout6 0 0 0 sleep_load rst_n q6 vbench 0 output_latch
xout7 0 0 0 sleep_load rst_n q7 vbench 0 output_latch
xout8 0 0 0 sleep_load rst_n q8 vbench 0 output_latch
xout9 0 0 0 sleep_load rst_n q9 vbench 0 output_latch
xout10 0 0 0 sleep_load rst_n q10 vbench 0 output_latch
xout11 0 0 0 sleep_load rst_n q11 vbench 0 output_latch
xout12 0 0 0 sleep_load rst_n q12 vbench 0 output_latch
xout13 0 0 0 sleep_load rst_n q13 vbench 0 output_latch
xout14 0 0 0 sleep_load rst_n q14 vbench 0 output_latch
xout15 0 0 0 sleep_load rst_n q15 vbench 0 output_latch
xcontrol 0 vvdd rdy sleep_load 0 0 wlen acc_n pre_n we open open_n vvdd 0 access_control
xreplica_gate acc_n sleep_load rpre_n vbench 0 rpre_gate
xenable wlen sleep_load wlen_g vbench 0 wlen_gate
cwire_sleep sleep_load 0 20f

* periphery on VVDD besides the header's own decoupling, the header bench's three 1 pF loads
cperiphery vvdd 0 3p

* a 20 ps step keeps the sleep current within 1% of a 10 ps run, where 50 ps was off by up to 10%
.save v(vbench) v(clk) v(en) v(ready) v(sleep) v(hdr_weak_n) v(hdr_main_n) v(discharge) v(vvdd)
.save v(xsequencer.gated_clock) i(vdd) i(vheader)
.save i(vsense_ready) i(vsense_sleep) i(vsense_weak) i(vsense_main) i(vsense_discharge)
.tran 20p 1435n

.control
run
let supply = v(vbench)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let code = 16 * (v(ready) gt half) + 8 * (v(sleep) gt half) + 4 * (v(hdr_weak_n) gt half) + 2 * (v(hdr_main_n) gt half) + (v(discharge) gt half)

* 20 MHz: edge times k 50 ns + 25 ns, each code read 20 ns after its edge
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

* load of each output, the larger charge of its two edges at 20 MHz over the swing
meas tran ready_rise integ i(vsense_ready) from=370n to=400n
meas tran ready_fall integ i(vsense_ready) from=570n to=600n
meas tran sleep_rise integ i(vsense_sleep) from=620n to=650n
meas tran sleep_fall integ i(vsense_sleep) from=370n to=400n
meas tran weak_rise integ i(vsense_weak) from=670n to=700n
meas tran weak_fall integ i(vsense_weak) from=270n to=300n
meas tran main_rise integ i(vsense_main) from=670n to=700n
meas tran main_fall integ i(vsense_main) from=320n to=350n
meas tran discharge_rise integ i(vsense_discharge) from=670n to=700n
meas tran discharge_fall integ i(vsense_discharge) from=270n to=300n
let load_ready_ff = 1e15 * max(abs(ready_rise), abs(ready_fall)) / supply
let load_sleep_ff = 1e15 * max(abs(sleep_rise), abs(sleep_fall)) / supply
let load_weak_ff = 1e15 * max(abs(weak_rise), abs(weak_fall)) / supply
let load_main_ff = 1e15 * max(abs(main_rise), abs(main_fall)) / supply
let load_discharge_ff = 1e15 * max(abs(discharge_rise), abs(discharge_fall)) / supply

* header inrush: the weak stage alone, then the main stage onto a VVDD that the weak stage filled
meas tran weak_peak min i(vheader) from=270n to=320n
meas tran main_peak min i(vheader) from=320n to=370n
let inrush_weak_ma = -weak_peak * 1e3
let inrush_main_slow_ma = -main_peak * 1e3

* 3 ns edges: the state before the first edge and 2.8 ns after each of the 24, every output within 10% of a rail
* and the code one of the table's five; a sample that can't be read counts as outside the table
compose expected values 15 10 8 16 16 16 16 0 8 15 10 8 16 16 0 16 16 0 8 16 16 0 8 15 15
let invalid_states = 0
let fast_sequence_errors = 0
let index = 0
while index < 25
  let sample_at = 1359.9e-9 + 3e-9 * index - 0.2e-9
  let ready_v = -1
  let sleep_v = -1
  let weak_v = -1
  let main_v = -1
  let discharge_v = -1
  meas tran ready_v find v(ready) at=$&sample_at
  meas tran sleep_v find v(sleep) at=$&sample_at
  meas tran weak_v find v(hdr_weak_n) at=$&sample_at
  meas tran main_v find v(hdr_main_n) at=$&sample_at
  meas tran discharge_v find v(discharge) at=$&sample_at
  let unsettled = (ready_v gt low) * (ready_v lt high) + (sleep_v gt low) * (sleep_v lt high)
  let unsettled = unsettled + (weak_v gt low) * (weak_v lt high) + (main_v gt low) * (main_v lt high)
  let unsettled = unsettled + (discharge_v gt low) * (discharge_v lt high)
  let unsettled = unsettled + (ready_v lt -0.5) + (sleep_v lt -0.5) + (weak_v lt -0.5) + (main_v lt -0.5) + (discharge_v lt -0.5)
  let sampled = 16 * (ready_v gt half) + 8 * (sleep_v gt half) + 4 * (weak_v gt half) + 2 * (main_v gt half) + (discharge_v gt half)
  let in_table = (sampled eq 15) + (sampled eq 10) + (sampled eq 8) + (sampled eq 16) + (sampled eq 0)
  let invalid_states = invalid_states + (((unsettled gt 0) + (in_table eq 0)) gt 0)
  let fast_sequence_errors = fast_sequence_errors + (sampled ne expected[index])
  let index = index + 1
end
let sequence_errors = sequence_errors + fast_sequence_errors

meas tran main_on_at when v(hdr_main_n)=half fall=1 td=1355n
meas tran vvdd_at_main find v(vvdd) at=main_on_at
meas tran fast_peak min i(vheader) from=1355n to=1435n
let vvdd_main_pct = 100 * vvdd_at_main / supply
let inrush_main_fast_ma = -fast_peak * 1e3

print ready_ns sleep_fall_ns idd_seq_sleep_ua sequence_errors invalid_states
print inrush_weak_ma inrush_main_slow_ma inrush_main_fast_ma vvdd_main_pct
print load_ready_ff load_sleep_ff load_weak_ff load_main_ff load_discharge_ff
.endc
.end
