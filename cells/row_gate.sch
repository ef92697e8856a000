v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=EN}
C {opin.sym} -260 -240 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VVDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M2 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -180 0 0 {name=l5 lab=VVDD}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -120 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -150 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M3 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=VVDD}
T {EN arrives last, so it takes the device next to the output} 100 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M4 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 20 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 220 80 0 0 {name=l15 lab=STACK1}
C {lab_pin.sym} 220 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M5 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 120 0 0 {name=l17 lab=STACK1}
C {lab_pin.sym} 180 150 0 0 {name=l18 lab=B}
C {lab_pin.sym} 220 180 0 0 {name=l19 lab=STACK2}
C {lab_pin.sym} 220 150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M6 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 220 0 0 {name=l21 lab=STACK2}
C {lab_pin.sym} 180 250 0 0 {name=l22 lab=A}
C {lab_pin.sym} 220 280 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l24 lab=VSS}
