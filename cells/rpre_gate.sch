v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ACC_N}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=SLEEP}
C {opin.sym} -300 -160 0 0 {name=p3 lab=RPRE_N}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
T {always-on NOR: replica precharge stays on in sleep and while VVDD, and so ACC_N, is low} -100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=3 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=3 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=P1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=ACC_N}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=RPRE_N}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=RPRE_N}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ACC_N}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=RPRE_N}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=SLEEP}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
