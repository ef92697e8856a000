v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BL dir=inout}
T {BL} -50 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=BLB dir=inout}
T {BLB} -50 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PRE_N dir=in}
T {PRE_N} -50 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VVDD dir=inout}
T {VVDD} -50 14 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
