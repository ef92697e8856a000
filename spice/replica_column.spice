* replica_column: the drawn core of the MDRBD chain, four stages of four replica rows on the stage wordline,
* the three trim rows of each stage read through switches on their trim bit; replica precharge, stage inverters
* and SAE driver; the periphery dummies and wire estimates sit in replica_chain

.subckt replica_column RWL RPRE_N TRIM0 TRIM1 SAE RBL1 RBL2 RBL3 RBL4 WL2 WL3 WL4 WL5 VDD VVDD VSS

* stage 1
xrow1_0 RBL1 RBL1 RWL VDD VSS replica_row
xrow1_1 RBL1 RBL1 RWL TRIM0 VDD VSS replica_trim_switch
xrow1_2 RBL1 RBL1 RWL TRIM1 VDD VSS replica_trim_switch
xrow1_3 RBL1 RBL1 RWL TRIM1 VDD VSS replica_trim_switch
xprecharge1 RBL1 RPRE_N VDD replica_precharge
xinverter1 RBL1 WL2 VDD VSS replica_inverter

* stage 2
xrow2_0 RBL2 RBL2 WL2 VDD VSS replica_row
xrow2_1 RBL2 RBL2 WL2 TRIM0 VDD VSS replica_trim_switch
xrow2_2 RBL2 RBL2 WL2 TRIM1 VDD VSS replica_trim_switch
xrow2_3 RBL2 RBL2 WL2 TRIM1 VDD VSS replica_trim_switch
xprecharge2 RBL2 RPRE_N VDD replica_precharge
xinverter2 RBL2 WL3 VDD VSS replica_inverter

* stage 3
xrow3_0 RBL3 RBL3 WL3 VDD VSS replica_row
xrow3_1 RBL3 RBL3 WL3 TRIM0 VDD VSS replica_trim_switch
xrow3_2 RBL3 RBL3 WL3 TRIM1 VDD VSS replica_trim_switch
xrow3_3 RBL3 RBL3 WL3 TRIM1 VDD VSS replica_trim_switch
xprecharge3 RBL3 RPRE_N VDD replica_precharge
xinverter3 RBL3 WL4 VDD VSS replica_inverter

* stage 4
xrow4_0 RBL4 RBL4 WL4 VDD VSS replica_row
xrow4_1 RBL4 RBL4 WL4 TRIM0 VDD VSS replica_trim_switch
xrow4_2 RBL4 RBL4 WL4 TRIM1 VDD VSS replica_trim_switch
xrow4_3 RBL4 RBL4 WL4 TRIM1 VDD VSS replica_trim_switch
xprecharge4 RBL4 RPRE_N VDD replica_precharge
xinverter4 RBL4 WL5 VDD VSS replica_inverter

* sense enable
xsae WL5 SAE VVDD VSS sae_driver
.ends replica_column
