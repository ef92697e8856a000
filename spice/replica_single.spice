* replica_single: reference replica bitline of the mismatch bench, one replica cell on 16 rows
* floorplan: one replica column at the array pitch, 2.0 um a row along the bitline, 0.2 fF/um

.subckt replica_single RWL RPRE_N SAE VDD VVDD VSS

* active row, its second access device on a grounded line
xrow0 rbl VSS RWL VDD VSS replica_row

* dummy rows
xrow1 rbl VSS VSS VDD VSS replica_row
xrow2 rbl VSS VSS VDD VSS replica_row
xrow3 rbl VSS VSS VDD VSS replica_row
xrow4 rbl VSS VSS VDD VSS replica_row
xrow5 rbl VSS VSS VDD VSS replica_row
xrow6 rbl VSS VSS VDD VSS replica_row
xrow7 rbl VSS VSS VDD VSS replica_row
xrow8 rbl VSS VSS VDD VSS replica_row
xrow9 rbl VSS VSS VDD VSS replica_row
xrow10 rbl VSS VSS VDD VSS replica_row
xrow11 rbl VSS VSS VDD VSS replica_row
xrow12 rbl VSS VSS VDD VSS replica_row
xrow13 rbl VSS VSS VDD VSS replica_row
xrow14 rbl VSS VSS VDD VSS replica_row
xrow15 rbl VSS VSS VDD VSS replica_row

* precharge and trip inverter as in every stage of the chain
xprecharge rbl RPRE_N VDD replica_precharge
xinverter rbl trip VDD VSS replica_inverter

* periphery dummy, both sides of one column on the line, twice what a chain stage carries
xdummy_pre rbl rbl VDD VDD precharge
xdummy_write rbl rbl VSS VSS VDD VSS write_driver
xdummy_sense rbl rbl VSS dummy_so dummy_sob VDD VSS sense_amp

* two capacitor units against one on each chain stage
xcap_a rbl VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5
xcap_b rbl VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3.5

* array and periphery bitline wire, 42 um, and the strap to the inverter
cwire rbl VSS 8.4f
cstrap rbl VSS 0.4f
ctrip trip VSS 1.2f

* sense enable
xsae trip SAE VVDD VSS sae_driver
.ends replica_single
