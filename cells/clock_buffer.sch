v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {opin.sym} -300 -180 0 0 {name=p2 lab=CLKI}
C {opin.sym} -300 -160 0 0 {name=p3 lab=CLKN}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=CLKN}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {second stage drives about 60 fF of latch enables and control gates} 160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=CLKN}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=CLKI}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=CLKI}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=CLKN}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
