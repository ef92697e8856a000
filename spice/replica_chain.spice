* replica_chain: four MDRBD stages of four replica rows each, trim rows and SAE driver
* floorplan: one replica column at the array pitch, 2.0 um a row along the bitline and 3.0 um along the wordline, 0.2 fF/um

.subckt replica_chain RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS

* each stage's periphery dummy is one bitline side of real cells, off and supplied from VDD,
* so that no path opens from a replica bitline to the collapsed VVDD in sleep

* stage 1
xrow1_0 rbl1 rbl1 RWL VDD VSS replica_row
xtrim1_1 RWL TRIM0 twl1_1 VDD VSS replica_trim_gate
xtrim1_2 RWL TRIM1 twl1_2 VDD VSS replica_trim_gate
xtrim1_3 RWL TRIM1 twl1_3 VDD VSS replica_trim_gate
xrow1_1 rbl1 rbl1 twl1_1 VDD VSS replica_row
xrow1_2 rbl1 rbl1 twl1_2 VDD VSS replica_row
xrow1_3 rbl1 rbl1 twl1_3 VDD VSS replica_row
xprecharge1 rbl1 RPRE_N VDD replica_precharge
xinverter1 rbl1 wl2 VDD VSS replica_inverter
xdummy_pre1 rbl1 VDD VDD VDD precharge
xdummy_write1 rbl1 VDD VSS VSS VDD VSS write_driver
xdummy_sense1 rbl1 VDD VSS dummy_so1 dummy_sob1 VDD VSS sense_amp
xcap1 rbl1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5
cwire1 rbl1 VSS 4.2f
cstrap1 rbl1 VSS 0.4f
cwl1 RWL VSS 1.2f
ctwl1_1 twl1_1 VSS 0.6f
ctwl1_2 twl1_2 VSS 0.6f
ctwl1_3 twl1_3 VSS 0.6f

* stage 2
xrow2_0 rbl2 rbl2 wl2 VDD VSS replica_row
xtrim2_1 wl2 TRIM0 twl2_1 VDD VSS replica_trim_gate
xtrim2_2 wl2 TRIM1 twl2_2 VDD VSS replica_trim_gate
xtrim2_3 wl2 TRIM1 twl2_3 VDD VSS replica_trim_gate
xrow2_1 rbl2 rbl2 twl2_1 VDD VSS replica_row
xrow2_2 rbl2 rbl2 twl2_2 VDD VSS replica_row
xrow2_3 rbl2 rbl2 twl2_3 VDD VSS replica_row
xprecharge2 rbl2 RPRE_N VDD replica_precharge
xinverter2 rbl2 wl3 VDD VSS replica_inverter
xdummy_pre2 rbl2 VDD VDD VDD precharge
xdummy_write2 rbl2 VDD VSS VSS VDD VSS write_driver
xdummy_sense2 rbl2 VDD VSS dummy_so2 dummy_sob2 VDD VSS sense_amp
xcap2 rbl2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5
cwire2 rbl2 VSS 4.2f
cstrap2 rbl2 VSS 0.4f
cwl2 wl2 VSS 1.2f
ctwl2_1 twl2_1 VSS 0.6f
ctwl2_2 twl2_2 VSS 0.6f
ctwl2_3 twl2_3 VSS 0.6f

* stage 3
xrow3_0 rbl3 rbl3 wl3 VDD VSS replica_row
xtrim3_1 wl3 TRIM0 twl3_1 VDD VSS replica_trim_gate
xtrim3_2 wl3 TRIM1 twl3_2 VDD VSS replica_trim_gate
xtrim3_3 wl3 TRIM1 twl3_3 VDD VSS replica_trim_gate
xrow3_1 rbl3 rbl3 twl3_1 VDD VSS replica_row
xrow3_2 rbl3 rbl3 twl3_2 VDD VSS replica_row
xrow3_3 rbl3 rbl3 twl3_3 VDD VSS replica_row
xprecharge3 rbl3 RPRE_N VDD replica_precharge
xinverter3 rbl3 wl4 VDD VSS replica_inverter
xdummy_pre3 rbl3 VDD VDD VDD precharge
xdummy_write3 rbl3 VDD VSS VSS VDD VSS write_driver
xdummy_sense3 rbl3 VDD VSS dummy_so3 dummy_sob3 VDD VSS sense_amp
xcap3 rbl3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5
cwire3 rbl3 VSS 4.2f
cstrap3 rbl3 VSS 0.4f
cwl3 wl3 VSS 1.2f
ctwl3_1 twl3_1 VSS 0.6f
ctwl3_2 twl3_2 VSS 0.6f
ctwl3_3 twl3_3 VSS 0.6f

* stage 4
xrow4_0 rbl4 rbl4 wl4 VDD VSS replica_row
xtrim4_1 wl4 TRIM0 twl4_1 VDD VSS replica_trim_gate
xtrim4_2 wl4 TRIM1 twl4_2 VDD VSS replica_trim_gate
xtrim4_3 wl4 TRIM1 twl4_3 VDD VSS replica_trim_gate
xrow4_1 rbl4 rbl4 twl4_1 VDD VSS replica_row
xrow4_2 rbl4 rbl4 twl4_2 VDD VSS replica_row
xrow4_3 rbl4 rbl4 twl4_3 VDD VSS replica_row
xprecharge4 rbl4 RPRE_N VDD replica_precharge
xinverter4 rbl4 wl5 VDD VSS replica_inverter
xdummy_pre4 rbl4 VDD VDD VDD precharge
xdummy_write4 rbl4 VDD VSS VSS VDD VSS write_driver
xdummy_sense4 rbl4 VDD VSS dummy_so4 dummy_sob4 VDD VSS sense_amp
xcap4 rbl4 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5
cwire4 rbl4 VSS 4.2f
cstrap4 rbl4 VSS 0.4f
cwl4 wl4 VSS 1.2f
ctwl4_1 twl4_1 VSS 0.6f
ctwl4_2 twl4_2 VSS 0.6f
ctwl4_3 twl4_3 VSS 0.6f

* sense enable
xsae wl5 SAE VVDD VSS sae_driver
cwl5 wl5 VSS 1.2f
.ends replica_chain
