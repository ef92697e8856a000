v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=WL}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=TRIM}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {no pull-ups: with the pull-down gates on TRIM their VDD gates cannot be contacted at the row pitch} -100 -70 0 0 0.2 0.2 {}
T {pull-downs off in an idle row too, so its access devices turn on no channel and load the stage wordline less} 500 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TRIM}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=TRIM}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=BLS}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=BLBS}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {trim switches between the bitlines and the access devices, at the access width so that each bitline sees the same drain as in a bitcell} 500 140 0 0 0.2 0.2 {}
T {an idle row's inner nodes float behind switches whose gate is at 0, so whatever their level they neither source into the bitline nor draw from it} 500 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=BL}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=TRIM}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=BLS}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=BLB}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=TRIM}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=BLBS}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
