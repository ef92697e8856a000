v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=BL dir=inout}
T {BL} -50 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=BLB dir=inout}
T {BLB} -50 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=WL dir=in}
T {WL} -50 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=TRIM dir=in}
T {TRIM} -50 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=RPRE_N dir=in}
T {RPRE_N} -50 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
T {VDD} -50 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
T {VSS} -50 44 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
