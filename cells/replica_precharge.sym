v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=RBL dir=inout}
T {RBL} -50 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=RPRE_N dir=in}
T {RPRE_N} -50 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -50 4 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
