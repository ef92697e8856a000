* replica_reference: the drawn core of the reference single replica bitline, 16 replica rows of the chain's
* layout with one active cell, replica precharge, trip inverter and SAE driver

.subckt replica_reference RWL RPRE_N SAE RBL TRIP VDD VVDD VSS

* active row, its second access device on a grounded line
xrow0 RBL VSS RWL VDD VSS replica_row

* dummy rows
xrow1 RBL VSS VSS VDD VSS replica_row
xrow2 RBL VSS VSS VDD VSS replica_row
xrow3 RBL VSS VSS VDD VSS replica_row
xrow4 RBL VSS VSS VDD VSS replica_row
xrow5 RBL VSS VSS VDD VSS replica_row
xrow6 RBL VSS VSS VDD VSS replica_row
xrow7 RBL VSS VSS VDD VSS replica_row
xrow8 RBL VSS VSS VDD VSS replica_row
xrow9 RBL VSS VSS VDD VSS replica_row
xrow10 RBL VSS VSS VDD VSS replica_row
xrow11 RBL VSS VSS VDD VSS replica_row
xrow12 RBL VSS VSS VDD VSS replica_row
xrow13 RBL VSS VSS VDD VSS replica_row
xrow14 RBL VSS VSS VDD VSS replica_row
xrow15 RBL VSS VSS VDD VSS replica_row

xprecharge RBL RPRE_N VDD replica_precharge
xinverter RBL TRIP VDD VSS replica_inverter
xsae TRIP SAE VVDD VSS sae_driver
.ends replica_reference
