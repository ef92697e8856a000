* replica_chain: the replica column with each stage's periphery dummy and the wire estimates of its level
* floorplan: one replica column at the array pitch, 2.0 um a row along the bitline and 3.0 um along the wordline, 0.2 fF/um
.include replica_column.spice

.subckt replica_chain RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS
xcolumn RWL RPRE_N TRIM0 TRIM1 SAE rbl1 rbl2 rbl3 rbl4 wl2 wl3 wl4 wl5 VDD VVDD VSS replica_column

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

* half a real bitline's 42 um on each stage bitline, the strap to its inverter, and the stage wordlines
cwire1 rbl1 VSS 4.2f
cwire2 rbl2 VSS 4.2f
cwire3 rbl3 VSS 4.2f
cwire4 rbl4 VSS 4.2f
cstrap1 rbl1 VSS 0.4f
cstrap2 rbl2 VSS 0.4f
cstrap3 rbl3 VSS 0.4f
cstrap4 rbl4 VSS 0.4f
cwl2 wl2 VSS 1.2f
cwl3 wl3 VSS 1.2f
cwl4 wl4 VSS 1.2f
cwl5 wl5 VSS 1.2f
.ends replica_chain
