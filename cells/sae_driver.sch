v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skewed for the rising SAE edge: strong first nmos and output pmos, the reset edge keeps smaller devices} -100 -70 0 0 0.2 0.2 {}
T {output pmos drives 16 sense amplifiers, about 140 fF with their wiring} 500 -70 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=SAE}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SAEB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=2.25 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=SAEB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=18.0 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SAEB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SAE}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=4.0 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SAE}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=SAEB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
