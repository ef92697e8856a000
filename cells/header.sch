v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=HDR_WEAK_N}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=HDR_MAIN_N}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=DISCHARGE}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {weak stage: brings about 8 pF to 95% in under 20 ns at sf_cold and keeps the inrush on VDD near 1 mA} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=M1 W=16 L=0.15 model=pfet_01v8_hvt}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=HDR_WEAK_N}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
T {main stage: 400 um for about 15 ohm at ss_cold, so a 3 mA access peak droops under 5%} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -150 0 0 {name=M2 W=100 L=0.15 model=pfet_01v8_hvt}
C {lab_pin.sym} 320 -180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=HDR_MAIN_N}
C {lab_pin.sym} 320 -120 0 0 {name=l7 lab=VVDD}
C {lab_pin.sym} 320 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -150 0 0 {name=M3 W=100 L=0.15 model=pfet_01v8_hvt}
C {lab_pin.sym} 520 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l10 lab=HDR_MAIN_N}
C {lab_pin.sym} 520 -120 0 0 {name=l11 lab=VVDD}
C {lab_pin.sym} 520 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -150 0 0 {name=M4 W=100 L=0.15 model=pfet_01v8_hvt}
C {lab_pin.sym} 720 -180 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l14 lab=HDR_MAIN_N}
C {lab_pin.sym} 720 -120 0 0 {name=l15 lab=VVDD}
C {lab_pin.sym} 720 -150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -150 0 0 {name=M5 W=100 L=0.15 model=pfet_01v8_hvt}
C {lab_pin.sym} 920 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l18 lab=HDR_MAIN_N}
C {lab_pin.sym} 920 -120 0 0 {name=l19 lab=VVDD}
C {lab_pin.sym} 920 -150 0 0 {name=l20 lab=VDD}
T {kept small, so an overlap with the header on the same edge costs under 1 mA} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M6 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l21 lab=VVDD}
C {lab_pin.sym} -20 50 0 0 {name=l22 lab=DISCHARGE}
C {lab_pin.sym} 20 80 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l24 lab=VSS}
T {VVDD decoupling, about 5 pF of nfet gate, L = 2 um keeps the channel RC short} 300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M7 W=100 L=2 model=nfet_01v8}
C {lab_pin.sym} 320 20 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l26 lab=VVDD}
C {lab_pin.sym} 320 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 50 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M8 W=100 L=2 model=nfet_01v8}
C {lab_pin.sym} 520 20 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 480 50 0 0 {name=l30 lab=VVDD}
C {lab_pin.sym} 520 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 50 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M9 W=100 L=2 model=nfet_01v8}
C {lab_pin.sym} 720 20 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 680 50 0 0 {name=l34 lab=VVDD}
C {lab_pin.sym} 720 80 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 50 0 0 {name=l36 lab=VSS}
