v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
T {pull-ups at minimum so the access devices win a write at fs_hot} -100 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 220 -120 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 220 -150 0 0 {name=l8 lab=VDD}
T {pull-downs twice the access width: cell ratio 2 holds read SNM above 160 mV} -100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 80 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M4 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 20 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 220 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 180 250 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 220 280 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 220 250 0 0 {name=l24 lab=VSS}
