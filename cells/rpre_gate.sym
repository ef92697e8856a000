v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 0 60 0 {}
L 4 -60 80 60 80 {}
L 4 -60 0 -60 80 {}
L 4 60 0 60 80 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ACC_N dir=in}
T {ACC_N} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=SLEEP dir=in}
T {SLEEP} -55 34 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=RPRE_N dir=out}
T {RPRE_N} 15 14 0 0 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=VDD dir=inout}
T {VDD} 15 34 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {VSS} 15 54 0 0 0.15 0.15 {}
