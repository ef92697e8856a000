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
T {sleep inverter} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=SLEEP_N}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=SLEEP_N}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {static, long for leakage} 40 -420 0 0 0.15 0.15 {}
T {static, least width} 40 -320 0 0 0.15 0.15 {}
T {read enable: RDEN, not asleep, not in reset} 200 -480 0 0 0.2 0.2 {}
T {no current path while RDEN floats in sleep, as SLEEP_N cuts the stack} 200 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=RDEN}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=RD_N}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=SLEEP_N}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=RD_N}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=RST_N}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=RD_N}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -330 0 0 {name=l21 lab=RD_N}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=RDEN}
C {lab_pin.sym} 220 -270 0 0 {name=l23 lab=E1}
C {lab_pin.sym} 220 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M7 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -230 0 0 {name=l25 lab=E1}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=SLEEP_N}
C {lab_pin.sym} 220 -170 0 0 {name=l27 lab=E2}
C {lab_pin.sym} 220 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 0 {name=l29 lab=E2}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=RST_N}
C {lab_pin.sym} 220 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l32 lab=VSS}
T {settles long before SAE, long for leakage} 240 -420 0 0 0.15 0.15 {}
T {static, long for leakage} 440 -420 0 0 0.15 0.15 {}
T {static, long for leakage} 640 -420 0 0 0.15 0.15 {}
T {settles long before SAE, least width} 240 -320 0 0 0.15 0.15 {}
T {static, least width} 240 -220 0 0 0.15 0.15 {}
T {static, least width} 240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M9 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 820 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=RD_N}
C {lab_pin.sym} 820 -370 0 0 {name=l35 lab=RD}
C {lab_pin.sym} 820 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M10 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 -330 0 0 {name=l37 lab=RD}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=RD_N}
C {lab_pin.sym} 820 -270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l40 lab=VSS}
T {four gates, settles before SAE, long for leakage} 840 -420 0 0 0.15 0.15 {}
T {four gates, settles before SAE, least width} 840 -320 0 0 0.15 0.15 {}
T {set gate: SO on the top of the stack, as it arrives last} 0 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M11 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=SO}
C {lab_pin.sym} 20 130 0 0 {name=l43 lab=S_N}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M12 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l46 lab=RD}
C {lab_pin.sym} 220 130 0 0 {name=l47 lab=S_N}
C {lab_pin.sym} 220 100 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M13 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l49 lab=S_N}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=SO}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=F1}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M14 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 270 0 0 {name=l53 lab=F1}
C {lab_pin.sym} -20 300 0 0 {name=l54 lab=RD}
C {lab_pin.sym} 20 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l56 lab=VSS}
T {rises after the read only, least width} 40 80 0 0 0.15 0.15 {}
T {rises after the read only, least width} 240 80 0 0 0.15 0.15 {}
T {set path, two high into the 5 fF of S_N} 40 180 0 0 0.15 0.15 {}
T {set path, two high into the 5 fF of S_N} 40 280 0 0 0.15 0.15 {}
T {output gate: Q = not (S_N and (QB or (SOB and RD))), so a set or a reset turns its own hold path off} 400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M15 W=2.5 L=0.18 model=pfet_01v8}
C {lab_pin.sym} 420 70 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l58 lab=S_N}
C {lab_pin.sym} 420 130 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 420 100 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M16 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 620 70 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 620 130 0 0 {name=l63 lab=H1}
C {lab_pin.sym} 620 100 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M17 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 170 0 0 {name=l65 lab=H1}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=SOB}
C {lab_pin.sym} 620 230 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 620 200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M18 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 170 0 0 {name=l69 lab=H1}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=RD}
C {lab_pin.sym} 820 230 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 820 200 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M19 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 270 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 380 300 0 0 {name=l74 lab=SOB}
C {lab_pin.sym} 420 330 0 0 {name=l75 lab=G1}
C {lab_pin.sym} 420 300 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M20 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 370 0 0 {name=l77 lab=G1}
C {lab_pin.sym} 380 400 0 0 {name=l78 lab=RD}
C {lab_pin.sym} 420 430 0 0 {name=l79 lab=G2}
C {lab_pin.sym} 420 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M21 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 270 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 580 300 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 620 330 0 0 {name=l83 lab=G2}
C {lab_pin.sym} 620 300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M22 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 470 0 0 {name=l85 lab=G2}
C {lab_pin.sym} 580 500 0 0 {name=l86 lab=S_N}
C {lab_pin.sym} 620 530 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l88 lab=VSS}
T {set path into Q, a kit flop and 10 fF, 0.18 long as at 0.15 it would leak over 100 nA at ff_hot} 440 80 0 0 0.15 0.15 {}
T {hold only, long for leakage} 640 80 0 0 0.15 0.15 {}
T {hold only, least width} 640 180 0 0 0.15 0.15 {}
T {hold only, least width} 840 180 0 0 0.15 0.15 {}
T {reset path, three high into Q} 440 280 0 0 0.15 0.15 {}
T {reset path, three high into Q} 440 380 0 0 0.15 0.15 {}
T {hold only, least width} 640 280 0 0 0.15 0.15 {}
T {reset path, three high into Q} 640 480 0 0 0.15 0.15 {}
T {feedback: QB is 1 in reset, so Q falls to 0} 1000 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M23 W=0.42 L=0.18 model=pfet_01v8}
C {lab_pin.sym} 1020 70 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1020 130 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 1020 100 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M24 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1220 70 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l94 lab=RST_N}
C {lab_pin.sym} 1220 130 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 1220 100 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M25 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 170 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 980 200 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 1020 230 0 0 {name=l99 lab=K1}
C {lab_pin.sym} 1020 200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M26 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 270 0 0 {name=l101 lab=K1}
C {lab_pin.sym} 980 300 0 0 {name=l102 lab=RST_N}
C {lab_pin.sym} 1020 330 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l104 lab=VSS}
T {QB must settle while SOB is high, 0.18 long for leakage} 1040 80 0 0 0.15 0.15 {}
T {reset only, long for leakage} 1240 80 0 0 0.15 0.15 {}
T {off the read path, least load on Q} 1040 180 0 0 0.15 0.15 {}
T {reset only, least width} 1040 280 0 0 0.15 0.15 {}
