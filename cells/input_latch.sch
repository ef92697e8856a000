v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=OPEN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=OPEN_N}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VVDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
T {clocked inverter at the input: a pin driven high while VVDD is collapsed sees only gates, never a drain in the VVDD well} -100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=I1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=I1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=OPEN_N}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M11 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=X}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=OPEN}
C {lab_pin.sym} 20 130 0 0 {name=l43 lab=I2}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=I2}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=D}
C {lab_pin.sym} 20 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=X}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.64 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=X}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {clocked keeper, on only while the latch is closed} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=VVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=F1}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=F1}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=OPEN}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=X}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M7 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=X}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=OPEN_N}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=F2}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=F2}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VSS}
T {Q drives a predecoder or a write driver, about 15 fF; QN only the control} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=VVDD}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=QN}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=QN}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=VSS}
