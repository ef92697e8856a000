* replica_column: the drawn core of the MDRBD chain, four stages of four replica rows, trim gates, replica
* precharge, stage inverters and SAE driver; the periphery dummies and wire estimates sit in replica_chain

.subckt replica_column RWL RPRE_N TRIM0 TRIM1 SAE RBL1 RBL2 RBL3 RBL4 WL2 WL3 WL4 WL5 VDD VVDD VSS

* stage 1
xrow1_0 RBL1 RBL1 RWL VDD VSS replica_row
xtrim1_1 RWL TRIM0 twl1_1 VDD VSS replica_trim_gate
xtrim1_2 RWL TRIM1 twl1_2 VDD VSS replica_trim_gate
xtrim1_3 RWL TRIM1 twl1_3 VDD VSS replica_trim_gate
xrow1_1 RBL1 RBL1 twl1_1 VDD VSS replica_row
xrow1_2 RBL1 RBL1 twl1_2 VDD VSS replica_row
xrow1_3 RBL1 RBL1 twl1_3 VDD VSS replica_row
xprecharge1 RBL1 RPRE_N VDD replica_precharge
xinverter1 RBL1 WL2 VDD VSS replica_inverter

* stage 2
xrow2_0 RBL2 RBL2 WL2 VDD VSS replica_row
xtrim2_1 WL2 TRIM0 twl2_1 VDD VSS replica_trim_gate
xtrim2_2 WL2 TRIM1 twl2_2 VDD VSS replica_trim_gate
xtrim2_3 WL2 TRIM1 twl2_3 VDD VSS replica_trim_gate
xrow2_1 RBL2 RBL2 twl2_1 VDD VSS replica_row
xrow2_2 RBL2 RBL2 twl2_2 VDD VSS replica_row
xrow2_3 RBL2 RBL2 twl2_3 VDD VSS replica_row
xprecharge2 RBL2 RPRE_N VDD replica_precharge
xinverter2 RBL2 WL3 VDD VSS replica_inverter

* stage 3
xrow3_0 RBL3 RBL3 WL3 VDD VSS replica_row
xtrim3_1 WL3 TRIM0 twl3_1 VDD VSS replica_trim_gate
xtrim3_2 WL3 TRIM1 twl3_2 VDD VSS replica_trim_gate
xtrim3_3 WL3 TRIM1 twl3_3 VDD VSS replica_trim_gate
xrow3_1 RBL3 RBL3 twl3_1 VDD VSS replica_row
xrow3_2 RBL3 RBL3 twl3_2 VDD VSS replica_row
xrow3_3 RBL3 RBL3 twl3_3 VDD VSS replica_row
xprecharge3 RBL3 RPRE_N VDD replica_precharge
xinverter3 RBL3 WL4 VDD VSS replica_inverter

* stage 4
xrow4_0 RBL4 RBL4 WL4 VDD VSS replica_row
xtrim4_1 WL4 TRIM0 twl4_1 VDD VSS replica_trim_gate
xtrim4_2 WL4 TRIM1 twl4_2 VDD VSS replica_trim_gate
xtrim4_3 WL4 TRIM1 twl4_3 VDD VSS replica_trim_gate
xrow4_1 RBL4 RBL4 twl4_1 VDD VSS replica_row
xrow4_2 RBL4 RBL4 twl4_2 VDD VSS replica_row
xrow4_3 RBL4 RBL4 twl4_3 VDD VSS replica_row
xprecharge4 RBL4 RPRE_N VDD replica_precharge
xinverter4 RBL4 WL5 VDD VSS replica_inverter

* sense enable
xsae WL5 SAE VVDD VSS sae_driver
.ends replica_column
