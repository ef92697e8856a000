v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=WL}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=TRIM}
C {opin.sym} -300 -260 0 0 {name=p3 lab=TWL}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
T {transmission gate from the stage wordline, two 0.5 um fingers each with WL on the shared drain, so an idle gate puts one small drain of each type on WL} -100 -160 0 0 0.2 0.2 {}
T {1 um a side: the trim wordline follows WL within about 12 ps at ff_hot, but near mid-rail at ss_cold both devices are weak and it lags 50 to 70 ps} -100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=2 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TWL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=1 L=0.15 nf=2 model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=TWL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRIM_N}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=WL}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {idle hold: only fights the coupling of WL through the off gate; on the gate's own diffusion strip, so 0.5 um} 500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=TWL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TRIM_N}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {trim bit inverter, static, so near minimum; the nmos shares the strip's 0.5 um width} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=TRIM}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=TRIM_N}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=TRIM_N}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=TRIM}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
