v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=A0 dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A1 dir=in}
B 5 37.5 -32.5 42.5 -27.5 {name=P0 dir=out}
B 5 37.5 -12.5 42.5 -7.5 {name=P1 dir=out}
B 5 37.5 7.5 42.5 12.5 {name=P2 dir=out}
B 5 37.5 27.5 42.5 32.5 {name=P3 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VVDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
