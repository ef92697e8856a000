* replica_chain: the replica column with each stage's periphery dummy and the wire estimates of its level
* floorplan: the periphery dummies sit below the drawn column, 0.2 fF/um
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

* the runs from each stage bitline to its dummy, 5 um; the column's own wires come from its layout
cwire1 rbl1 VSS 1f
cwire2 rbl2 VSS 1f
cwire3 rbl3 VSS 1f
cwire4 rbl4 VSS 1f
.ends replica_chain
