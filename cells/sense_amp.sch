v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=SAE}
C {opin.sym} -300 -240 0 0 {name=p4 lab=SO}
C {opin.sym} -300 -220 0 0 {name=p5 lab=SOB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VVDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=LEFT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=RIGHT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=0.84 L=0.3 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=RIGHT}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=LEFT}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=0.84 L=0.3 model=pfet_01v8}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=LEFT}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=RIGHT}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=1.5 L=0.4 model=nfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=LEFT}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=RIGHT}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {long latch pair for offset, 1.5/0.4} -100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 W=1.5 L=0.4 model=nfet_01v8}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=RIGHT}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=LEFT}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=VVDD}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=SAEB}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=SAEB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M10 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=VVDD}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=SAEB}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=OUTA}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M11 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=OUTA}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=RIGHT}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=SO}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VVDD}
T {nor with saeb holds both outputs at 0 until sae, even when a bitline has fallen far} 500 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=SO}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=RIGHT}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=SO}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=SAEB}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M14 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=VVDD}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=SAEB}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=OUTB}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M15 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=OUTB}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=LEFT}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=SOB}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M16 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=SOB}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=LEFT}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=SOB}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=SAEB}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
