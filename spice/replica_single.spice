* replica_single: reference replica bitline of the mismatch bench, one replica cell on 16 rows, with the
* periphery dummy of one real bitline and the wire estimates of its level
* floorplan: the periphery dummies sit below the drawn reference, 0.2 fF/um
.include replica_reference.spice

.subckt replica_single RWL RPRE_N SAE VDD VVDD VSS
xreference RWL RPRE_N SAE rbl trip VDD VVDD VSS replica_reference

* two one-sided periphery dummies against one on each chain stage, far sides and supply on VDD
xdummy_pre_a rbl VDD VDD VDD precharge
xdummy_write_a rbl VDD VSS VSS VDD VSS write_driver
xdummy_sense_a rbl VDD VSS dummy_so_a dummy_sob_a VDD VSS sense_amp
xdummy_pre_b rbl VDD VDD VDD precharge
xdummy_write_b rbl VDD VSS VSS VDD VSS write_driver
xdummy_sense_b rbl VDD VSS dummy_so_b dummy_sob_b VDD VSS sense_amp

* the run from the bitline to its two dummies, 10 um; the reference's own wires come from its layout
cwire rbl VSS 2f
.ends replica_single
