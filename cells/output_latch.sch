v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=SO}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=SOB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RDEN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=SLEEP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=RST_N}
C {opin.sym} -400 -300 0 0 {name=p6 lab=Q}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {always-on: the inputs from VVDD are at 0 while it is collapsed, so the stacks stay off} 0 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=SLEEP_N}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=SLEEP_N}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=RST_N}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=RST}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=RST_N}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -300 0 0 {name=l16 lab=VSS}
T {keeper pair with long pull-ups, so a three-high stack flips it} 400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=X}
C {lab_pin.sym} 420 -370 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -330 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=X}
C {lab_pin.sym} 420 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 620 -430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 620 -370 0 0 {name=l27 lab=X}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=X}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 620 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=VSS}
T {set: a read that resolved to 1} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M9 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=XB}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=SO}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=S1}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=RDEN}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=S2}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M11 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=S2}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=SLEEP_N}
C {lab_pin.sym} 20 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=VSS}
T {reset: a read that resolved to 0} 200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M12 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 0 {name=l45 lab=X}
C {lab_pin.sym} 180 -100 0 0 {name=l46 lab=SOB}
C {lab_pin.sym} 220 -70 0 0 {name=l47 lab=R1}
C {lab_pin.sym} 220 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M13 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 0 {name=l49 lab=R1}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=RDEN}
C {lab_pin.sym} 220 30 0 0 {name=l51 lab=R2}
C {lab_pin.sym} 220 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M14 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l53 lab=R2}
C {lab_pin.sym} 180 100 0 0 {name=l54 lab=SLEEP_N}
C {lab_pin.sym} 220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l56 lab=VSS}
T {asynchronous clear} 400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M15 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -130 0 0 {name=l57 lab=X}
C {lab_pin.sym} 380 -100 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 420 -70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l60 lab=VSS}
T {output drives a kit flop input and 10 fF} 600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M16 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l62 lab=XB}
C {lab_pin.sym} 620 -70 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 620 -100 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M17 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l66 lab=XB}
C {lab_pin.sym} 620 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l68 lab=VSS}
