# stage inverter in the strip beside a replica row, same rails and well as the row; pmos in three fingers
file delete -force replica_inverter.mag
cellname create replica_inverter
load replica_inverter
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

# devices
device nfet_01v8 pulldown 0.50 0.445 w 0.42 l 0.15
foreach finger {0 1 2} {
    device pfet_01v8 pullup_$finger [expr {0.50 + 0.44 * $finger}] 1.895 w 0.5 l 0.15
}

# input gate
rect poly 0.425 0.6 0.575 1.7
rect poly 0.865 1.065 1.015 1.7
rect poly 1.305 1.065 1.455 1.7
rect poly 0.425 1.065 1.455 1.335
rect pc 1.075 1.115 1.245 1.285
rect li 0.995 1.115 1.325 1.285
rect mcon 1.075 1.115 1.245 1.285
rect metal1 1.0 1.055 1.32 1.345

# output
rect li 0.635 0.3 0.805 2.0
rect mcon 0.635 1.81 0.805 1.98
rect mcon 1.515 1.81 1.685 1.98
rect metal1 0.575 1.78 1.745 2.01

# supplies and taps
rect li 0.195 -0.085 0.365 0.5
rect mcon 0.195 -0.085 0.365 0.085
rect li 0.195 1.8 0.365 2.465
rect li 1.075 1.8 1.245 2.465
rect mcon 0.195 2.295 0.365 2.465
rect mcon 1.075 2.295 1.245 2.465
rect psd 1.135 -0.205 1.545 0.205
rect psc 1.255 -0.085 1.425 0.085
rect li 1.255 -0.165 1.425 0.165
rect mcon 1.255 -0.085 1.425 0.085
rect nwell 0 1.335 2.62 2.65
rect nsd 2.015 1.725 2.425 2.145
rect nsc 2.135 1.85 2.305 2.02
rect li 2.135 1.77 2.305 2.10
rect mcon 2.135 1.85 2.305 2.02
rect metal1 2.105 1.79 2.335 2.52
rect metal1 0 -0.14 2.62 0.14
rect metal1 0 2.24 2.62 2.52

# ports
foreach {name layer x0 y0 x1 y1} {
    RBL metal1 1.0 1.055 1.32 1.345
    WL metal1 0.6 1.78 0.9 2.01
    VDD metal1 1.2 2.24 1.8 2.52
    VSS metal1 0.4 -0.14 1.0 0.14
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {RBL WL VDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_inverter
quit -noprompt
