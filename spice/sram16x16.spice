* sram16x16 macro top
* floorplan: array 48 x 38 um, decoder column on the left, column periphery below, control at the lower left
.include array.spice
.include io_column.spice
.include replica_chain.spice
.include row_decoder.spice
.include ../build/rtl/wake_sequencer.spice

.subckt sram16x16 CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ EN RST_N READY TRIM0 TRIM1 VDD VSS

* power
xsequencer CLK EN RST_N READY SLEEP HDR_WEAK_N HDR_MAIN_N DISCHARGE VDD VSS wake_sequencer
xheader HDR_WEAK_N HDR_MAIN_N DISCHARGE VVDD VDD VSS header

* clock, input latches, control
xclock CLK CLKI CLKN VVDD VSS clock_buffer
xlatch_cen CEN OPEN OPEN_N CEN_L CENB VVDD VSS input_latch
xlatch_wen WEN OPEN OPEN_N RDEN WRITE VVDD VSS input_latch
xlatch_ready READY OPEN OPEN_N RDY READY_LN VVDD VSS input_latch
xlatch_a0 A0 OPEN OPEN_N AL0 ALN0 VVDD VSS input_latch
xlatch_a1 A1 OPEN OPEN_N AL1 ALN1 VVDD VSS input_latch
xlatch_a2 A2 OPEN OPEN_N AL2 ALN2 VVDD VSS input_latch
xlatch_a3 A3 OPEN OPEN_N AL3 ALN3 VVDD VSS input_latch
xlatch_d0 D0 OPEN OPEN_N DL0 DLN0 VVDD VSS input_latch
xlatch_d1 D1 OPEN OPEN_N DL1 DLN1 VVDD VSS input_latch
xlatch_d2 D2 OPEN OPEN_N DL2 DLN2 VVDD VSS input_latch
xlatch_d3 D3 OPEN OPEN_N DL3 DLN3 VVDD VSS input_latch
xlatch_d4 D4 OPEN OPEN_N DL4 DLN4 VVDD VSS input_latch
xlatch_d5 D5 OPEN OPEN_N DL5 DLN5 VVDD VSS input_latch
xlatch_d6 D6 OPEN OPEN_N DL6 DLN6 VVDD VSS input_latch
xlatch_d7 D7 OPEN OPEN_N DL7 DLN7 VVDD VSS input_latch
xlatch_d8 D8 OPEN OPEN_N DL8 DLN8 VVDD VSS input_latch
xlatch_d9 D9 OPEN OPEN_N DL9 DLN9 VVDD VSS input_latch
xlatch_d10 D10 OPEN OPEN_N DL10 DLN10 VVDD VSS input_latch
xlatch_d11 D11 OPEN OPEN_N DL11 DLN11 VVDD VSS input_latch
xlatch_d12 D12 OPEN OPEN_N DL12 DLN12 VVDD VSS input_latch
xlatch_d13 D13 OPEN OPEN_N DL13 DLN13 VVDD VSS input_latch
xlatch_d14 D14 OPEN OPEN_N DL14 DLN14 VVDD VSS input_latch
xlatch_d15 D15 OPEN OPEN_N DL15 DLN15 VVDD VSS input_latch
xcontrol CLKI CENB RDY SLEEP SAE RDEN WLEN ACC_N PRE_N WE OPEN OPEN_N VVDD VSS access_control
xreplica_gate ACC_N SLEEP RPRE_N VDD VSS rpre_gate

* rows and array
xdecoder AL0 AL1 AL2 AL3 WLEN SLEEP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VVDD VSS row_decoder
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS array
xreplica RWL RPRE_N TRIM0 TRIM1 SAE VDD VVDD VSS replica_chain

* columns
xcolumn0 BL0 BLB0 PRE_N WE DL0 SAE SO0 SOB0 VVDD VSS io_column
xcolumn1 BL1 BLB1 PRE_N WE DL1 SAE SO1 SOB1 VVDD VSS io_column
xcolumn2 BL2 BLB2 PRE_N WE DL2 SAE SO2 SOB2 VVDD VSS io_column
xcolumn3 BL3 BLB3 PRE_N WE DL3 SAE SO3 SOB3 VVDD VSS io_column
xcolumn4 BL4 BLB4 PRE_N WE DL4 SAE SO4 SOB4 VVDD VSS io_column
xcolumn5 BL5 BLB5 PRE_N WE DL5 SAE SO5 SOB5 VVDD VSS io_column
xcolumn6 BL6 BLB6 PRE_N WE DL6 SAE SO6 SOB6 VVDD VSS io_column
xcolumn7 BL7 BLB7 PRE_N WE DL7 SAE SO7 SOB7 VVDD VSS io_column
xcolumn8 BL8 BLB8 PRE_N WE DL8 SAE SO8 SOB8 VVDD VSS io_column
xcolumn9 BL9 BLB9 PRE_N WE DL9 SAE SO9 SOB9 VVDD VSS io_column
xcolumn10 BL10 BLB10 PRE_N WE DL10 SAE SO10 SOB10 VVDD VSS io_column
xcolumn11 BL11 BLB11 PRE_N WE DL11 SAE SO11 SOB11 VVDD VSS io_column
xcolumn12 BL12 BLB12 PRE_N WE DL12 SAE SO12 SOB12 VVDD VSS io_column
xcolumn13 BL13 BLB13 PRE_N WE DL13 SAE SO13 SOB13 VVDD VSS io_column
xcolumn14 BL14 BLB14 PRE_N WE DL14 SAE SO14 SOB14 VVDD VSS io_column
xcolumn15 BL15 BLB15 PRE_N WE DL15 SAE SO15 SOB15 VVDD VSS io_column

* output latches
xout0 SO0 SOB0 RDEN SLEEP RST_N Q0 VDD VSS output_latch
xout1 SO1 SOB1 RDEN SLEEP RST_N Q1 VDD VSS output_latch
xout2 SO2 SOB2 RDEN SLEEP RST_N Q2 VDD VSS output_latch
xout3 SO3 SOB3 RDEN SLEEP RST_N Q3 VDD VSS output_latch
xout4 SO4 SOB4 RDEN SLEEP RST_N Q4 VDD VSS output_latch
xout5 SO5 SOB5 RDEN SLEEP RST_N Q5 VDD VSS output_latch
xout6 SO6 SOB6 RDEN SLEEP RST_N Q6 VDD VSS output_latch
xout7 SO7 SOB7 RDEN SLEEP RST_N Q7 VDD VSS output_latch
xout8 SO8 SOB8 RDEN SLEEP RST_N Q8 VDD VSS output_latch
xout9 SO9 SOB9 RDEN SLEEP RST_N Q9 VDD VSS output_latch
xout10 SO10 SOB10 RDEN SLEEP RST_N Q10 VDD VSS output_latch
xout11 SO11 SOB11 RDEN SLEEP RST_N Q11 VDD VSS output_latch
xout12 SO12 SOB12 RDEN SLEEP RST_N Q12 VDD VSS output_latch
xout13 SO13 SOB13 RDEN SLEEP RST_N Q13 VDD VSS output_latch
xout14 SO14 SOB14 RDEN SLEEP RST_N Q14 VDD VSS output_latch
xout15 SO15 SOB15 RDEN SLEEP RST_N Q15 VDD VSS output_latch

* wires of this level, 0.2 fF/um
cwire_clki CLKI VSS 10f
cwire_open OPEN VSS 20f
cwire_open_n OPEN_N VSS 20f
cwire_wlen WLEN VSS 4f
cwire_pre_n PRE_N VSS 10f
cwire_we WE VSS 10f
cwire_sae SAE VSS 10f
cwire_rden RDEN VSS 10f
cwire_sleep SLEEP VSS 20f
cwire_rpre_n RPRE_N VSS 8f
cwire_rwl RWL VSS 2f
cwire_hdr_main HDR_MAIN_N VSS 4f
cwire_hdr_weak HDR_WEAK_N VSS 4f
cwire_discharge DISCHARGE VSS 4f
.ends sram16x16
