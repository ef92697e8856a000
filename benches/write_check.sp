sram16x16 write check: one cell of each polarity flipped by a 1 ns wordline pulse

.include ../spice/io_column.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}

* wordline and write enable rise together for 1 ns, through kit buffers; precharge off from 1.8 ns
vpre pre_in 0 pwl(0 0 1.8n 0 2n {vdd} 4n {vdd} 4.2n 0)
vwl wl_in 0 pwl(0 0 2n 0 2.2n {vdd} 3.2n {vdd} 3.4n 0)
vdin_one din_one_in 0 {vdd}
xbuf_pre pre_in 0 0 vvdd vvdd pre_n sky130_fd_sc_hd__buf_2
xbuf_wl wl_in 0 0 vvdd vvdd wl0 sky130_fd_sc_hd__buf_4
xbuf_we wl_in 0 0 vvdd vvdd we sky130_fd_sc_hd__buf_4
xbuf_one din_one_in 0 0 vvdd vvdd din_one sky130_fd_sc_hd__buf_2
xbuf_zero 0 0 0 vvdd vvdd din_zero sky130_fd_sc_hd__buf_2
cwl0 wl0 0 28f
cwe we 0 30f

* column a writes 1 into a cell holding 0; the other rows hold 0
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
xcolumn_a bl_a blb_a pre_n we din_one 0 so_a sob_a vvdd 0 io_column
.ic v(xcell_a0.q)=0 v(xcell_a0.qb)={vdd}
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

* column b writes 0 into a cell holding 1; the other rows hold 1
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
xcolumn_b bl_b blb_b pre_n we din_zero 0 so_b sob_b vvdd 0 io_column
.ic v(xcell_b0.q)={vdd} v(xcell_b0.qb)=0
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

.tran 5p 6n
.save v(vdd) v(wl0) v(xcell_a0.q) v(xcell_a0.qb) v(xcell_b0.q) v(xcell_b0.qb)

.control
run
let half = v(vdd)[0] * 0.5
meas tran write_one trig v(wl0) val=$&half rise=1 targ v(xcell_a0.q) val=$&half rise=1
meas tran write_zero trig v(wl0) val=$&half rise=1 targ v(xcell_b0.q) val=$&half fall=1
meas tran wl_width trig v(wl0) val=$&half rise=1 targ v(wl0) val=$&half fall=1
meas tran one_end find v(xcell_a0.q) at=5.5n
meas tran zero_end find v(xcell_b0.q) at=5.5n
let write_one_ps = write_one * 1e12
let write_zero_ps = write_zero * 1e12
let half_pulse_ps = wl_width * 0.5e12

* both cells must hold their new value after the wordline has fallen
let write_errors = 0
if one_end < half
  let write_errors = write_errors + 1
end
if zero_end > half
  let write_errors = write_errors + 1
end
print write_one_ps write_zero_ps half_pulse_ps write_errors
.endc
.end
