# trim wordline gate in the strip beside a replica row: a transmission gate from the stage wordline, the idle
# hold and the trim bit's inverter on the row's rails and well; the trim input and the output leave on the left
# edge, and the stage wordline drops onto its pad from above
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

# one nmos strip: TWL, gate, WL, gate, TWL, hold, VSS, inverter, TRIM_N
# WL sits on the shared drain of each gate pair, so an idle gate adds one small drain of each type to it
device nfet_01v8 pass_0 1.06 0.485 w 0.5 l 0.15
device nfet_01v8 pass_1 1.50 0.485 w 0.5 l 0.15
device nfet_01v8 hold 1.94 0.485 w 0.5 l 0.15
device nfet_01v8 inverter_pulldown 2.38 0.485 w 0.5 l 0.15

# pmos of the gate above it on the same columns, and the inverter's pmos on a diffusion of its own
device pfet_01v8 pass_pullup_0 1.06 1.895 w 0.5 l 0.15
device pfet_01v8 pass_pullup_1 1.50 1.895 w 0.5 l 0.15
device pfet_01v8 inverter_pullup 2.82 1.935 w 0.42 l 0.15

# TRIM: both nmos gates of the pass gate, contact under the input pad
rect poly 0.235 0.81 1.575 0.96
rect poly 0.235 0.795 0.565 1.065
rect pc 0.315 0.845 0.485 1.015
rect li 0.315 0.765 0.485 1.095
rect mcon 0.315 0.845 0.485 1.015
rect metal1 0 0.815 0.645 1.045

# TRIM to the inverter: metal1 below the pads, contact right of the inverter's gate jog
rect poly 2.305 0.81 3.265 0.96
rect poly 2.745 0.81 2.895 1.595
rect poly 2.745 0.81 3.265 1.08
rect pc 3.015 0.86 3.185 1.03
rect li 3.015 0.78 3.185 1.11
rect mcon 3.015 0.86 3.185 1.03
rect metal1 0.15 0.33 0.45 1.045
rect metal1 0.15 0.33 3.215 0.56
rect metal1 2.985 0.33 3.215 1.09

# TRIM_N: the pmos gates and the hold gate on one bar, contact above the inverter's nmos
rect poly 0.985 1.25 1.135 1.515
rect poly 1.425 1.25 1.575 1.515
rect poly 1.865 0.8 2.015 1.4
rect poly 0.985 1.25 2.5 1.4
rect poly 1.865 1.19 2.53 1.46
rect pc 2.28 1.24 2.45 1.41
rect li 2.2 1.24 2.685 1.41
rect li 2.515 0.215 2.685 2.1

# stage wordline column and pad
rect li 1.195 0.215 1.365 2.165
rect mcon 1.195 0.845 1.365 1.015
rect metal1 1.135 0.8 1.465 1.06

# trim wordline: both outer columns onto the output bar
rect li 0.755 0.215 0.925 2.165
rect li 1.635 0.215 1.805 2.165
rect mcon 0.755 1.265 0.925 1.435
rect mcon 1.635 1.265 1.805 1.435
rect metal1 0 1.235 1.865 1.465

# supplies and taps
rect li 2.075 -0.085 2.245 0.5
rect mcon 2.075 -0.085 2.245 0.085
rect li 2.955 1.8 3.125 2.465
rect mcon 2.955 2.295 3.125 2.465
rect psd 3.015 -0.205 3.425 0.205
rect psc 3.135 -0.085 3.305 0.085
rect li 3.135 -0.165 3.305 0.165
rect mcon 3.135 -0.085 3.305 0.085
rect nwell 0 1.335 4.06 2.65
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
