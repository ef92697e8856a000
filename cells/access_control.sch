v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLKI}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=CENB}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=RDY}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=SLEEP}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=SAE}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=WEN_L}
C {opin.sym} -400 -480 0 0 {name=p7 lab=WLEN}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ACC_N}
C {opin.sym} -400 -440 0 0 {name=p9 lab=PRE_N}
C {opin.sym} -400 -420 0 0 {name=p10 lab=WE}
C {opin.sym} -400 -400 0 0 {name=p11 lab=OPEN}
C {opin.sym} -400 -380 0 0 {name=p12 lab=OPEN_N}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=VVDD}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=VSS}
T {sleep inverter} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=SLEEP_N}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -530 0 0 {name=l5 lab=SLEEP_N}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l8 lab=VSS}
T {access request, settled while CLK is low} 200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -630 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=CENB}
C {lab_pin.sym} 220 -570 0 0 {name=l11 lab=GO_N}
C {lab_pin.sym} 220 -600 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M4 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -630 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 380 -600 0 0 {name=l14 lab=RDY}
C {lab_pin.sym} 420 -570 0 0 {name=l15 lab=GO_N}
C {lab_pin.sym} 420 -600 0 0 {name=l16 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -630 0 0 {name=l17 lab=VVDD}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=SLEEP_N}
C {lab_pin.sym} 620 -570 0 0 {name=l19 lab=GO_N}
C {lab_pin.sym} 620 -600 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M6 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -530 0 0 {name=l21 lab=GO_N}
C {lab_pin.sym} 180 -500 0 0 {name=l22 lab=CENB}
C {lab_pin.sym} 220 -470 0 0 {name=l23 lab=G1}
C {lab_pin.sym} 220 -500 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M7 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -530 0 0 {name=l25 lab=G1}
C {lab_pin.sym} 380 -500 0 0 {name=l26 lab=RDY}
C {lab_pin.sym} 420 -470 0 0 {name=l27 lab=G2}
C {lab_pin.sym} 420 -500 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M8 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -530 0 0 {name=l29 lab=G2}
C {lab_pin.sym} 580 -500 0 0 {name=l30 lab=SLEEP_N}
C {lab_pin.sym} 620 -470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -500 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -630 0 0 {name=l33 lab=VVDD}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=GO_N}
C {lab_pin.sym} 820 -570 0 0 {name=l35 lab=GO}
C {lab_pin.sym} 820 -600 0 0 {name=l36 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M10 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 -530 0 0 {name=l37 lab=GO}
C {lab_pin.sym} 780 -500 0 0 {name=l38 lab=GO_N}
C {lab_pin.sym} 820 -470 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -500 0 0 {name=l40 lab=VSS}
T {done latch: set by SAE, held while CLK is high, cleared while CLK is low} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M11 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -330 0 0 {name=l41 lab=VVDD}
C {lab_pin.sym} -20 -300 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 20 -270 0 0 {name=l43 lab=P1}
C {lab_pin.sym} 20 -300 0 0 {name=l44 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M12 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -330 0 0 {name=l45 lab=P1}
C {lab_pin.sym} 180 -300 0 0 {name=l46 lab=DONE}
C {lab_pin.sym} 220 -270 0 0 {name=l47 lab=DONE_N}
C {lab_pin.sym} 220 -300 0 0 {name=l48 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M13 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -330 0 0 {name=l49 lab=P1}
C {lab_pin.sym} 380 -300 0 0 {name=l50 lab=CLKI}
C {lab_pin.sym} 420 -270 0 0 {name=l51 lab=DONE_N}
C {lab_pin.sym} 420 -300 0 0 {name=l52 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M14 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -230 0 0 {name=l53 lab=DONE_N}
C {lab_pin.sym} -20 -200 0 0 {name=l54 lab=SAE}
C {lab_pin.sym} 20 -170 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M15 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -230 0 0 {name=l57 lab=DONE_N}
C {lab_pin.sym} 180 -200 0 0 {name=l58 lab=DONE}
C {lab_pin.sym} 220 -170 0 0 {name=l59 lab=N1}
C {lab_pin.sym} 220 -200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M16 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -230 0 0 {name=l61 lab=N1}
C {lab_pin.sym} 380 -200 0 0 {name=l62 lab=CLKI}
C {lab_pin.sym} 420 -170 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M17 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -330 0 0 {name=l65 lab=VVDD}
C {lab_pin.sym} 580 -300 0 0 {name=l66 lab=DONE_N}
C {lab_pin.sym} 620 -270 0 0 {name=l67 lab=DONE}
C {lab_pin.sym} 620 -300 0 0 {name=l68 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M18 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -230 0 0 {name=l69 lab=DONE}
C {lab_pin.sym} 580 -200 0 0 {name=l70 lab=DONE_N}
C {lab_pin.sym} 620 -170 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l72 lab=VSS}
T {access gate: CLK on the top of the stack, as it arrives last} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M19 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l73 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l74 lab=CLKI}
C {lab_pin.sym} 20 30 0 0 {name=l75 lab=ACC_N}
C {lab_pin.sym} 20 0 0 0 {name=l76 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M20 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -30 0 0 {name=l77 lab=VVDD}
C {lab_pin.sym} 180 0 0 0 {name=l78 lab=DONE_N}
C {lab_pin.sym} 220 30 0 0 {name=l79 lab=ACC_N}
C {lab_pin.sym} 220 0 0 0 {name=l80 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M21 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -30 0 0 {name=l81 lab=VVDD}
C {lab_pin.sym} 380 0 0 0 {name=l82 lab=GO}
C {lab_pin.sym} 420 30 0 0 {name=l83 lab=ACC_N}
C {lab_pin.sym} 420 0 0 0 {name=l84 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M22 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 70 0 0 {name=l85 lab=ACC_N}
C {lab_pin.sym} -20 100 0 0 {name=l86 lab=CLKI}
C {lab_pin.sym} 20 130 0 0 {name=l87 lab=A1}
C {lab_pin.sym} 20 100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M23 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l89 lab=A1}
C {lab_pin.sym} 180 100 0 0 {name=l90 lab=DONE_N}
C {lab_pin.sym} 220 130 0 0 {name=l91 lab=A2}
C {lab_pin.sym} 220 100 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M24 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 70 0 0 {name=l93 lab=A2}
C {lab_pin.sym} 380 100 0 0 {name=l94 lab=GO}
C {lab_pin.sym} 420 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l96 lab=VSS}
T {wordline enable to the decoder's always-on gate} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M25 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l97 lab=VVDD}
C {lab_pin.sym} 580 0 0 0 {name=l98 lab=ACC_N}
C {lab_pin.sym} 620 30 0 0 {name=l99 lab=WLEN}
C {lab_pin.sym} 620 0 0 0 {name=l100 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M26 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 70 0 0 {name=l101 lab=WLEN}
C {lab_pin.sym} 580 100 0 0 {name=l102 lab=ACC_N}
C {lab_pin.sym} 620 130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l104 lab=VSS}
T {precharge gate of 16 columns, about 60 fF} 800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M27 W=4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -30 0 0 {name=l105 lab=VVDD}
C {lab_pin.sym} 780 0 0 0 {name=l106 lab=ACC_N}
C {lab_pin.sym} 820 30 0 0 {name=l107 lab=PRE_N}
C {lab_pin.sym} 820 0 0 0 {name=l108 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M28 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 70 0 0 {name=l109 lab=PRE_N}
C {lab_pin.sym} 780 100 0 0 {name=l110 lab=ACC_N}
C {lab_pin.sym} 820 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l112 lab=VSS}
T {write enable: NOR of the idle access and the latched WEN, then two buffers for 16 drivers} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M29 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 270 0 0 {name=l113 lab=VVDD}
C {lab_pin.sym} -20 300 0 0 {name=l114 lab=WEN_L}
C {lab_pin.sym} 20 330 0 0 {name=l115 lab=W1}
C {lab_pin.sym} 20 300 0 0 {name=l116 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M30 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 270 0 0 {name=l117 lab=W1}
C {lab_pin.sym} 180 300 0 0 {name=l118 lab=ACC_N}
C {lab_pin.sym} 220 330 0 0 {name=l119 lab=WX}
C {lab_pin.sym} 220 300 0 0 {name=l120 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M31 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 370 0 0 {name=l121 lab=WX}
C {lab_pin.sym} -20 400 0 0 {name=l122 lab=WEN_L}
C {lab_pin.sym} 20 430 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M32 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 370 0 0 {name=l125 lab=WX}
C {lab_pin.sym} 180 400 0 0 {name=l126 lab=ACC_N}
C {lab_pin.sym} 220 430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M33 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 270 0 0 {name=l129 lab=VVDD}
C {lab_pin.sym} 380 300 0 0 {name=l130 lab=WX}
C {lab_pin.sym} 420 330 0 0 {name=l131 lab=WXN}
C {lab_pin.sym} 420 300 0 0 {name=l132 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M34 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 370 0 0 {name=l133 lab=WXN}
C {lab_pin.sym} 380 400 0 0 {name=l134 lab=WX}
C {lab_pin.sym} 420 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M35 W=4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 270 0 0 {name=l137 lab=VVDD}
C {lab_pin.sym} 580 300 0 0 {name=l138 lab=WXN}
C {lab_pin.sym} 620 330 0 0 {name=l139 lab=WE}
C {lab_pin.sym} 620 300 0 0 {name=l140 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M36 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 370 0 0 {name=l141 lab=WE}
C {lab_pin.sym} 580 400 0 0 {name=l142 lab=WXN}
C {lab_pin.sym} 620 430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l144 lab=VSS}
T {input latch enables: open while CLK is low and no wordline is enabled} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M37 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 570 0 0 {name=l145 lab=VVDD}
C {lab_pin.sym} -20 600 0 0 {name=l146 lab=CLKI}
C {lab_pin.sym} 20 630 0 0 {name=l147 lab=O1}
C {lab_pin.sym} 20 600 0 0 {name=l148 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M38 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 570 0 0 {name=l149 lab=O1}
C {lab_pin.sym} 180 600 0 0 {name=l150 lab=WLEN}
C {lab_pin.sym} 220 630 0 0 {name=l151 lab=OPEN0}
C {lab_pin.sym} 220 600 0 0 {name=l152 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M39 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 670 0 0 {name=l153 lab=OPEN0}
C {lab_pin.sym} -20 700 0 0 {name=l154 lab=CLKI}
C {lab_pin.sym} 20 730 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M40 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 670 0 0 {name=l157 lab=OPEN0}
C {lab_pin.sym} 180 700 0 0 {name=l158 lab=WLEN}
C {lab_pin.sym} 220 730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M41 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 570 0 0 {name=l161 lab=VVDD}
C {lab_pin.sym} 380 600 0 0 {name=l162 lab=OPEN0}
C {lab_pin.sym} 420 630 0 0 {name=l163 lab=OPEN_N}
C {lab_pin.sym} 420 600 0 0 {name=l164 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M42 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 670 0 0 {name=l165 lab=OPEN_N}
C {lab_pin.sym} 380 700 0 0 {name=l166 lab=OPEN0}
C {lab_pin.sym} 420 730 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M43 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 570 0 0 {name=l169 lab=VVDD}
C {lab_pin.sym} 580 600 0 0 {name=l170 lab=OPEN_N}
C {lab_pin.sym} 620 630 0 0 {name=l171 lab=OPEN}
C {lab_pin.sym} 620 600 0 0 {name=l172 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M44 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 670 0 0 {name=l173 lab=OPEN}
C {lab_pin.sym} 580 700 0 0 {name=l174 lab=OPEN_N}
C {lab_pin.sym} 620 730 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l176 lab=VSS}
