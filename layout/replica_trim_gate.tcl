# trim wordline gate in the strip beside a replica row: nand2 and inverter on the row's rails and well; the
# trim input and the output leave on the left edge, and the stage wordline drops onto the gate pad from above
file delete -force replica_trim_gate.mag
cellname create replica_trim_gate
load replica_trim_gate
snap internal

proc device {kind name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    box position ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    flatten -doinplace $name
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# nand2, the trim input on the left gate, the stack node and VDD split over two contacts
device nfet_01v8 nand_trim 0.50 0.445 w 0.42 l 0.15
device nfet_01v8 nand_wordline 1.28 0.445 w 0.42 l 0.15
device pfet_01v8 nand_trim_pullup 0.50 1.935 w 0.42 l 0.15
device pfet_01v8 nand_wordline_pullup 1.28 1.935 w 0.42 l 0.15
rect ndiff 0.865 0.235 0.915 0.655
rect pdiff 0.865 1.725 0.915 2.145

# inverter
device nfet_01v8 inverter_pulldown 2.38 0.445 w 0.42 l 0.15
device pfet_01v8 inverter_pullup_0 2.38 1.935 w 0.42 l 0.15
device pfet_01v8 inverter_pullup_1 2.82 1.935 w 0.42 l 0.15

# nand gates
rect poly 0.425 0.6 0.575 1.8
rect poly 1.205 0.6 1.355 1.8
rect poly 0.365 0.765 0.635 1.095
rect poly 1.145 0.765 1.415 1.095
rect pc 0.415 0.845 0.585 1.015
rect pc 1.195 0.845 1.365 1.015
rect li 0.335 0.845 0.665 1.015
rect li 1.115 0.845 1.445 1.015
rect mcon 0.415 0.845 0.585 1.015
rect mcon 1.195 0.845 1.365 1.015
rect metal1 0 0.815 0.645 1.045
rect metal1 1.135 0.8 1.465 1.06

# nand output to the inverter gate
rect li 1.415 0.215 1.89 0.675
rect li 1.72 0.215 1.89 2.165
rect li 1.415 1.705 1.89 2.165
rect mcon 0.195 1.85 0.365 2.02
rect mcon 1.415 1.85 1.585 2.02
rect metal1 0.165 1.79 1.615 2.08
rect poly 2.305 0.6 2.455 1.8
rect poly 2.745 1.065 2.895 1.8
rect poly 1.64 1.065 2.895 1.335
rect pc 1.72 1.115 1.89 1.285

# trim wordline
rect li 2.515 0.3 2.685 2.0
rect mcon 2.515 1.265 2.685 1.435
rect metal1 0 1.235 2.745 1.465

# supplies and taps
rect li 0.195 -0.085 0.365 0.5
rect li 2.075 -0.085 2.245 0.5
rect mcon 0.195 -0.085 0.365 0.085
rect mcon 2.075 -0.085 2.245 0.085
rect li 0.635 1.8 0.805 2.465
rect li 2.075 1.8 2.245 2.465
rect li 2.955 1.8 3.125 2.465
rect mcon 0.635 2.295 0.805 2.465
rect mcon 2.075 2.295 2.245 2.465
rect mcon 2.955 2.295 3.125 2.465
rect psd 3.015 -0.205 3.425 0.205
rect psc 3.135 -0.085 3.305 0.085
rect li 3.135 -0.165 3.305 0.165
rect mcon 3.135 -0.085 3.305 0.085
rect nwell 0 1.415 4.06 2.65
rect nsd 3.455 1.725 3.865 2.145
rect nsc 3.575 1.85 3.745 2.02
rect li 3.575 1.77 3.745 2.10
rect mcon 3.575 1.85 3.745 2.02
rect metal1 3.545 1.79 3.775 2.52
rect metal1 0 -0.14 4.06 0.14
rect metal1 0 2.24 4.06 2.52

# ports
foreach {name layer x0 y0 x1 y1} {
    WL metal1 1.135 0.8 1.425 1.06
    TRIM metal1 0 0.815 0.3 1.045
    TWL metal1 0 1.235 0.4 1.465
    VDD metal1 1.2 2.24 1.8 2.52
    VSS metal1 1.0 -0.14 1.6 0.14
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {WL TRIM TWL VDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_trim_gate
quit -noprompt
