v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=RPRE_N}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RPRE_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
