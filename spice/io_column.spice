* io_column: precharge, write driver and sense amplifier of one bit
* floorplan: 10 um of bitline per side between the array edge and the sense amplifier, 0.2 fF/um

.subckt io_column BL BLB PRE_N WE DIN SAE SO SOB VVDD VSS
xprecharge BL BLB PRE_N VVDD precharge
xwrite BL BLB WE DIN VVDD VSS write_driver
xsense BL BLB SAE SO SOB VVDD VSS sense_amp

* periphery bitline wire
cwire_bl BL VSS 2f
cwire_blb BLB VSS 2f
.ends io_column
