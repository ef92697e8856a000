v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -260 -280 0 0 {name=p2 lab=WL}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
T {32 access gates and 11 fF of wire: 76 ps rise at tt, 124 ps at ss_cold} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 W=6 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=WL}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
