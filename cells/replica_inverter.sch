v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=RBL}
C {opin.sym} -300 -280 0 0 {name=p2 lab=WL}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4.8 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {pmos 11.4 times the nmos drives the next stage wordline, its eight access gates at every code and its drawn wire} -100 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
