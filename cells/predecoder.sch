v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=A1}
C {opin.sym} -260 -260 0 0 {name=p3 lab=P0}
C {opin.sym} -260 -240 0 0 {name=p4 lab=P1}
C {opin.sym} -260 -220 0 0 {name=p5 lab=P2}
C {opin.sym} -260 -200 0 0 {name=p6 lab=P3}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VVDD}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=VSS}
T {complements} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=A0_N}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=A0_N}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M3 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=A1_N}
C {lab_pin.sym} 220 -150 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M4 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 20 0 0 {name=l13 lab=A1_N}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 220 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l16 lab=VSS}
T {select 0} 400 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M5 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=VVDD}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=A0_N}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=SEL0_N}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M6 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 -180 0 0 {name=l21 lab=VVDD}
C {lab_pin.sym} 480 -150 0 0 {name=l22 lab=A1_N}
C {lab_pin.sym} 520 -120 0 0 {name=l23 lab=SEL0_N}
C {lab_pin.sym} 520 -150 0 0 {name=l24 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M7 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 20 0 0 {name=l25 lab=SEL0_N}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=A0_N}
C {lab_pin.sym} 420 80 0 0 {name=l27 lab=STACK0}
C {lab_pin.sym} 420 50 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M8 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 120 0 0 {name=l29 lab=STACK0}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=A1_N}
C {lab_pin.sym} 420 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M9 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -180 0 0 {name=l33 lab=VVDD}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=SEL0_N}
C {lab_pin.sym} 620 -120 0 0 {name=l35 lab=P0}
C {lab_pin.sym} 620 -150 0 0 {name=l36 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M10 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 20 0 0 {name=l37 lab=P0}
C {lab_pin.sym} 580 50 0 0 {name=l38 lab=SEL0_N}
C {lab_pin.sym} 620 80 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l40 lab=VSS}
T {select 1} 800 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M11 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -180 0 0 {name=l41 lab=VVDD}
C {lab_pin.sym} 780 -150 0 0 {name=l42 lab=A0}
C {lab_pin.sym} 820 -120 0 0 {name=l43 lab=SEL1_N}
C {lab_pin.sym} 820 -150 0 0 {name=l44 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M12 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 920 -180 0 0 {name=l45 lab=VVDD}
C {lab_pin.sym} 880 -150 0 0 {name=l46 lab=A1_N}
C {lab_pin.sym} 920 -120 0 0 {name=l47 lab=SEL1_N}
C {lab_pin.sym} 920 -150 0 0 {name=l48 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M13 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 20 0 0 {name=l49 lab=SEL1_N}
C {lab_pin.sym} 780 50 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 820 80 0 0 {name=l51 lab=STACK1}
C {lab_pin.sym} 820 50 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M14 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 120 0 0 {name=l53 lab=STACK1}
C {lab_pin.sym} 780 150 0 0 {name=l54 lab=A1_N}
C {lab_pin.sym} 820 180 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M15 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 -180 0 0 {name=l57 lab=VVDD}
C {lab_pin.sym} 980 -150 0 0 {name=l58 lab=SEL1_N}
C {lab_pin.sym} 1020 -120 0 0 {name=l59 lab=P1}
C {lab_pin.sym} 1020 -150 0 0 {name=l60 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=M16 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 20 0 0 {name=l61 lab=P1}
C {lab_pin.sym} 980 50 0 0 {name=l62 lab=SEL1_N}
C {lab_pin.sym} 1020 80 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 50 0 0 {name=l64 lab=VSS}
T {select 2} 1200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M17 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -180 0 0 {name=l65 lab=VVDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l66 lab=A0_N}
C {lab_pin.sym} 1220 -120 0 0 {name=l67 lab=SEL2_N}
C {lab_pin.sym} 1220 -150 0 0 {name=l68 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=M18 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1320 -180 0 0 {name=l69 lab=VVDD}
C {lab_pin.sym} 1280 -150 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1320 -120 0 0 {name=l71 lab=SEL2_N}
C {lab_pin.sym} 1320 -150 0 0 {name=l72 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=M19 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 20 0 0 {name=l73 lab=SEL2_N}
C {lab_pin.sym} 1180 50 0 0 {name=l74 lab=A0_N}
C {lab_pin.sym} 1220 80 0 0 {name=l75 lab=STACK2}
C {lab_pin.sym} 1220 50 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M20 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 120 0 0 {name=l77 lab=STACK2}
C {lab_pin.sym} 1180 150 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 1220 180 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M21 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -180 0 0 {name=l81 lab=VVDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l82 lab=SEL2_N}
C {lab_pin.sym} 1420 -120 0 0 {name=l83 lab=P2}
C {lab_pin.sym} 1420 -150 0 0 {name=l84 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M22 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 20 0 0 {name=l85 lab=P2}
C {lab_pin.sym} 1380 50 0 0 {name=l86 lab=SEL2_N}
C {lab_pin.sym} 1420 80 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 50 0 0 {name=l88 lab=VSS}
T {select 3} 1600 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M23 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1620 -180 0 0 {name=l89 lab=VVDD}
C {lab_pin.sym} 1580 -150 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 1620 -120 0 0 {name=l91 lab=SEL3_N}
C {lab_pin.sym} 1620 -150 0 0 {name=l92 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=M24 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1720 -180 0 0 {name=l93 lab=VVDD}
C {lab_pin.sym} 1680 -150 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1720 -120 0 0 {name=l95 lab=SEL3_N}
C {lab_pin.sym} 1720 -150 0 0 {name=l96 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=M25 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1620 20 0 0 {name=l97 lab=SEL3_N}
C {lab_pin.sym} 1580 50 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 1620 80 0 0 {name=l99 lab=STACK3}
C {lab_pin.sym} 1620 50 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M26 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1620 120 0 0 {name=l101 lab=STACK3}
C {lab_pin.sym} 1580 150 0 0 {name=l102 lab=A1}
C {lab_pin.sym} 1620 180 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 150 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M27 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -180 0 0 {name=l105 lab=VVDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l106 lab=SEL3_N}
C {lab_pin.sym} 1820 -120 0 0 {name=l107 lab=P3}
C {lab_pin.sym} 1820 -150 0 0 {name=l108 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=M28 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 20 0 0 {name=l109 lab=P3}
C {lab_pin.sym} 1780 50 0 0 {name=l110 lab=SEL3_N}
C {lab_pin.sym} 1820 80 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 50 0 0 {name=l112 lab=VSS}
