v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VVDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VVDD}
