# write driver on VVDD, one column pitch wide: the DIN inverter at the bottom, the two pull-down stacks in one
# diffusion above the VSS rail with VSS shared in the middle, and the cross-coupled pmos pair at the top; DIN
# runs up as one poly line from the inverter into its stack, and DINB reaches the other stack gate below the rail
file delete -force write_driver.mag
cellname create write_driver
load write_driver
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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set width 3.0
set vss 2.76
set vvdd 6.26

# devices
device pfet_01v8 inverter_pullup 1.72 0.655 w 0.84 l 0.15
device nfet_01v8 inverter_pulldown 1.72 1.935 w 0.42 l 0.15
device nfet_01v8 enable_bl 0.84 3.55 w 1.0 l 0.15
device nfet_01v8 data_bl 1.28 3.55 w 1.0 l 0.15
device nfet_01v8 data_blb 1.72 3.55 w 1.0 l 0.15
device nfet_01v8 enable_blb 2.16 3.55 w 1.0 l 0.15
device pfet_01v8 hold_bl 0.84 5.49 w 0.42 l 0.15
device pfet_01v8 hold_blb 2.16 5.49 w 0.42 l 0.15

# DIN from the inverter into the BLB stack, contact in the well gap
rect poly 1.645 1.1 1.795 3.0
rect poly 1.645 1.265 2.415 1.535
rect pc 2.165 1.315 2.335 1.485
rect li 2.085 1.315 2.415 1.485
rect mcon 2.165 1.315 2.335 1.485
rect metal1 2.1 1.25 2.4 1.55

# DINB up to the BL stack gate, contact below the rail
rect li 1.415 0.3 1.585 2.505
rect li 1.115 2.335 1.585 2.505
rect pc 1.195 2.335 1.365 2.505
rect poly 1.145 2.255 1.415 2.585
rect poly 1.205 2.255 1.355 3.0

# WE on both enable gates
rect poly 0.765 4.0 0.915 4.54
rect poly 2.085 4.0 2.235 4.54
rect poly 0.765 4.39 2.235 4.54
rect poly 1.335 4.39 1.665 4.66
rect pc 1.415 4.44 1.585 4.61
rect li 1.335 4.44 1.665 4.61
rect mcon 1.415 4.44 1.585 4.61
rect metal1 1.355 4.35 1.645 4.7

# bitlines from the stack ends to the pmos pair, each crossed over to the other pmos gate
rect li 0.535 3.1 0.705 5.65
rect li 2.295 3.1 2.465 6.105
rect poly 2.085 4.87 2.235 5.2
rect poly 1.335 4.87 2.235 5.14
rect pc 1.415 4.92 1.585 5.09
rect li 0.535 4.92 1.665 5.09
rect poly 0.765 5.7 0.915 6.155
rect poly 0.705 5.885 1.035 6.155
rect pc 0.785 5.935 0.955 6.105
rect li 0.705 5.935 2.465 6.105
foreach x {0.62 2.38} {
    rect mcon [expr {$x - 0.085}] 3.465 [expr {$x + 0.085}] 3.635
    rect metal1 [expr {$x - 0.115}] 3.3 [expr {$x + 0.115}] 3.8
}

# VSS rail and substrate tap
rect li 1.415 2.675 1.585 3.2
rect li 1.855 1.8 2.025 [expr {$vss + 0.085}]
foreach x {0.355 1.50 1.94} {
    rect mcon [expr {$x - 0.085}] [expr {$vss - 0.085}] [expr {$x + 0.085}] [expr {$vss + 0.085}]
}
rect psd 0.15 2.195 0.56 2.605
rect psc 0.27 2.315 0.44 2.485
rect li 0.27 2.235 0.44 [expr {$vss + 0.085}]
rect metal1 0 [expr {$vss - 0.14}] $width [expr {$vss + 0.14}]

# VVDD rails, wells and taps, joined on metal2 at the right edge
rect li 1.855 -0.085 2.025 1.0
rect mcon 1.855 -0.085 2.025 0.085
rect nsd 0.18 -0.205 0.59 0.205
rect nsc 0.30 -0.085 0.47 0.085
rect li 0.30 -0.165 0.47 0.165
rect mcon 0.30 -0.085 0.47 0.085
rect nwell 0 -0.4 $width 1.385
rect metal1 0 -0.14 $width 0.14
foreach x {1.06 1.94} {
    rect mcon [expr {$x - 0.085}] 5.405 [expr {$x + 0.085}] 5.575
    rect metal1 [expr {$x - 0.115}] 5.345 [expr {$x + 0.115}] $vvdd
}
rect nsd 0.18 6.055 0.59 6.465
rect nsc 0.30 6.175 0.47 6.345
rect li 0.30 6.095 0.47 6.425
rect mcon 0.30 6.175 0.47 6.345
rect nwell 0 4.7 $width 6.65
rect metal1 0 [expr {$vvdd - 0.14}] $width [expr {$vvdd + 0.14}]
via1 2.75 0
via1 2.75 $vvdd
rect metal2 2.62 0 2.88 $vvdd

# ports
foreach {name layer x0 y0 x1 y1} {
    BL metal1 0.505 3.3 0.735 3.8
    BLB metal1 2.265 3.3 2.495 3.8
    WE metal1 1.355 4.35 1.645 4.7
    DIN metal1 2.1 1.25 2.4 1.55
    VVDD metal1 0.6 6.12 1.2 6.4
    VSS metal1 2.0 2.62 2.6 2.9
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {BL BLB WE DIN VVDD VSS} {
    port $name index $index
    incr index
}

select top cell
save write_driver
quit -noprompt
