v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=in}
T {D} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=OPEN dir=in}
T {OPEN} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=OPEN_N dir=in}
T {OPEN_N} -55 54 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=Q dir=out}
T {Q} 15 14 0 0 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=QN dir=out}
T {QN} 15 34 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=VVDD dir=inout}
T {VVDD} 15 54 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {VSS} 15 74 0 0 0.15 0.15 {}
