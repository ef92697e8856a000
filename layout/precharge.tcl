# bitline precharge and equaliser on VVDD, one column pitch wide; the equaliser has a diffusion of its own
file delete -force precharge.mag
cellname create precharge
load precharge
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
device pfet_01v8 precharge_bl 0.50 1.3 w 0.84 l 0.15
device pfet_01v8 precharge_blb 0.94 1.3 w 0.84 l 0.15
device pfet_01v8 equaliser 2.20 1.3 w 0.42 l 0.15

# gate
rect poly 0.425 0.4 0.575 0.9
rect poly 0.865 0.4 1.015 0.9
rect poly 2.125 0.4 2.275 1.1
rect poly 0.425 0.4 2.275 0.67
rect pc 1.49 0.45 1.66 0.62
rect li 1.41 0.45 1.74 0.62
rect mcon 1.49 0.45 1.66 0.62
rect metal1 1.415 0.39 1.735 0.68

# bitlines, BL below BLB
rect li 1.895 1.1 2.065 1.65
rect li 2.335 0.95 2.505 1.5
foreach {x y} {0.28 1.115 2.42 1.115 1.16 1.515 1.98 1.515} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
rect metal1 0.135 1.0 2.565 1.23
rect metal1 1.015 1.4 2.125 1.63

# supply and tap
rect li 0.635 1.7 0.805 2.81
rect mcon 0.635 2.64 0.805 2.81
rect nwell 0 0 3.0 3.1
rect nsd 1.3 2.28 1.71 2.69
rect nsc 1.42 2.4 1.59 2.57
rect li 1.42 2.32 1.59 2.81
rect mcon 1.42 2.64 1.59 2.81
rect metal1 0 2.6 3.0 2.88

# ports
foreach {name layer x0 y0 x1 y1} {
    BL metal1 0.2 1.0 0.6 1.23
    BLB metal1 1.2 1.4 1.6 1.63
    PRE_N metal1 1.415 0.39 1.735 0.68
    VVDD metal1 2.2 2.6 2.8 2.88
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {BL BLB PRE_N VVDD} {
    port $name index $index
    incr index
}

select top cell
save precharge
quit -noprompt
