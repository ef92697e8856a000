v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 0 60 0 {}
L 4 -60 180 60 180 {}
L 4 -60 0 -60 180 {}
L 4 60 0 60 180 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} -50 205 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CLKI dir=in}
T {CLKI} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=CENB dir=in}
T {CENB} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=RDY dir=in}
T {RDY} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=SLEEP dir=in}
T {SLEEP} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=SAE dir=in}
T {SAE} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=WEN_L dir=in}
T {WEN_L} -55 114 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=WLEN dir=out}
T {WLEN} 15 14 0 0 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=ACC_N dir=out}
T {ACC_N} 15 34 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=PRE_N dir=out}
T {PRE_N} 15 54 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=WE dir=out}
T {WE} 15 74 0 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=OPEN dir=out}
T {OPEN} 15 94 0 0 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=OPEN_N dir=out}
T {OPEN_N} 15 114 0 0 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=VVDD dir=inout}
T {VVDD} 15 134 0 0 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=VSS dir=inout}
T {VSS} 15 154 0 0 0.15 0.15 {}
