v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=WL}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=SLEEP}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VSS}
T {minimum access size: holds the wordline against a driver whose rail is at 0 V or ramping, and adds about 0.5 fF} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -20 50 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 80 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l4 lab=VSS}
