v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=RBL dir=in}
T {RBL} -50 -46 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=WL dir=out}
T {WL} 50 -26 0 1 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -50 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -50 14 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
