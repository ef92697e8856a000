v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=SLEEP}
C {opin.sym} -260 -260 0 0 {name=p3 lab=WLEN_G}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
T {sleep inverter} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=SLEEP_N}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=SLEEP_N}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
T {WLEN comes from VVDD. SLEEP_N holds the stack off while SLEEP is 1, so a WLEN between the rails during the ramp draws no current} 200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M3 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=WLEN_G_N}
C {lab_pin.sym} 220 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M4 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=SLEEP_N}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=WLEN_G_N}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M5 W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 20 0 0 {name=l17 lab=WLEN_G_N}
C {lab_pin.sym} 180 50 0 0 {name=l18 lab=WLEN}
C {lab_pin.sym} 220 80 0 0 {name=l19 lab=STACK}
C {lab_pin.sym} 220 50 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M6 W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 120 0 0 {name=l21 lab=STACK}
C {lab_pin.sym} 180 150 0 0 {name=l22 lab=SLEEP_N}
C {lab_pin.sym} 220 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l24 lab=VSS}
T {drives 17 row gates and 7 fF of line, about 85 fF} 600 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M7 W=8 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=WLEN_G_N}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=WLEN_G}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M8 W=4 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 20 0 0 {name=l29 lab=WLEN_G}
C {lab_pin.sym} 580 50 0 0 {name=l30 lab=WLEN_G_N}
C {lab_pin.sym} 620 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l32 lab=VSS}
