# sense enable driver on VVDD, placed above the replica rows with its own n-well; every finger is 0.75 um
# of nmos and 1.5 um of pmos, one finger in the first inverter and four in the second
file delete -force sae_driver.mag
cellname create sae_driver
load sae_driver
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
device nfet_01v8 first_pulldown 0.50 0.61 w 0.75 l 0.15
device pfet_01v8 first_pullup 0.50 2.385 w 1.5 l 0.15
foreach finger {0 1 2 3} {
    set x [expr {1.52 + 0.44 * $finger}]
    device nfet_01v8 second_pulldown_$finger $x 0.61 w 0.75 l 0.15
    device pfet_01v8 second_pullup_$finger $x 2.385 w 1.5 l 0.15
}

# first inverter gate, contact left of the device
rect poly 0.425 0.9 0.575 1.7
rect poly 0.115 1.175 0.575 1.445
rect pc 0.195 1.225 0.365 1.395
rect li 0.115 1.225 0.445 1.395
rect mcon 0.195 1.225 0.365 1.395
rect metal1 0.15 1.15 0.41 1.47

# internal node to the second inverter gates
rect li 0.635 0.4 0.805 2.9
rect li 0.635 1.225 1.225 1.395
rect pc 0.975 1.225 1.145 1.395
rect poly 0.895 1.175 2.915 1.445
foreach finger {0 1 2 3} {
    set x [expr {1.445 + 0.44 * $finger}]
    rect poly $x 0.9 [expr {$x + 0.15}] 1.7
}

# output
rect li 1.655 0.4 1.825 2.9
rect li 2.535 0.4 2.705 2.9
rect mcon 1.655 1.225 1.825 1.395
rect mcon 2.535 1.225 2.705 1.395
rect metal1 1.595 1.195 2.765 1.425

# supplies and taps
foreach x {0.28 1.30 2.18 3.06} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    rect li $x0 -0.085 $x1 0.6
    rect mcon $x0 -0.085 $x1 0.085
    rect li $x0 2.2 $x1 3.525
    rect mcon $x0 3.355 $x1 3.525
}
rect psd 3.475 -0.205 3.885 0.205
rect psc 3.595 -0.085 3.765 0.085
rect li 3.595 -0.165 3.765 0.165
rect mcon 3.595 -0.085 3.765 0.085
rect nwell 0 1.325 4.08 3.75
rect nsd 3.475 2.6 3.885 3.02
rect nsc 3.595 2.725 3.765 2.895
rect li 3.595 2.645 3.765 2.975
rect mcon 3.595 2.725 3.765 2.895
rect metal1 3.565 2.665 3.795 3.58
rect metal1 0 -0.14 4.08 0.14
rect metal1 0 3.3 4.08 3.58

# ports
foreach {name layer x0 y0 x1 y1} {
    IN metal1 0.15 1.15 0.41 1.47
    SAE metal1 1.8 1.195 2.5 1.425
    VVDD metal1 1.2 3.3 1.8 3.58
    VSS metal1 1.2 -0.14 1.8 0.14
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {IN SAE VVDD VSS} {
    port $name index $index
    incr index
}

select top cell
save sae_driver
quit -noprompt
