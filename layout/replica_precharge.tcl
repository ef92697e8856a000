# replica bitline precharge in the strip, two fingers; the gate contact sits right of the device so that the
# RPRE_N track and the RBL via stack do not meet
file delete -force replica_precharge.mag
cellname create replica_precharge
load replica_precharge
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
device pfet_01v8 precharge_0 0.50 1.935 w 0.42 l 0.15
device pfet_01v8 precharge_1 0.94 1.935 w 0.42 l 0.15

# gate
rect poly 0.425 1.065 0.575 1.8
rect poly 0.865 1.065 1.015 1.8
rect poly 0.425 1.065 1.565 1.335
rect pc 1.315 1.115 1.485 1.285
rect li 1.235 1.115 1.565 1.285
rect mcon 1.315 1.115 1.485 1.285
rect metal1 1.24 1.055 1.56 1.345

# bitline
rect mcon 0.635 1.85 0.805 2.02
rect metal1 0.56 1.79 0.88 2.08

# supply and tap
rect li 0.195 1.8 0.365 2.465
rect li 1.075 1.8 1.245 2.465
rect mcon 0.195 2.295 0.365 2.465
rect mcon 1.075 2.295 1.245 2.465
rect nwell 0 1.335 2.18 2.65
rect nsd 1.575 1.725 1.985 2.145
rect nsc 1.695 1.85 1.865 2.02
rect li 1.695 1.77 1.865 2.10
rect mcon 1.695 1.85 1.865 2.02
rect metal1 1.665 1.79 1.895 2.52
rect metal1 0 2.24 2.18 2.52

# ports
foreach {name layer x0 y0 x1 y1} {
    RBL metal1 0.56 1.79 0.88 2.08
    RPRE_N metal1 1.24 1.055 1.56 1.345
    VDD metal1 0.6 2.24 1.2 2.52
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {RBL RPRE_N VDD} {
    port $name index $index
    incr index
}

select top cell
save replica_precharge
quit -noprompt
