# sense enable driver on VVDD, placed above the replica rows with its own n-well; the first inverter is three
# fingers of 0.75 um nmos and 0.5 um pmos, the second eight fingers of 0.5 um nmos and 2.25 um pmos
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

set first {0.50 0.94 1.38}
set second {2.40 2.84 3.28 3.72 4.16 4.60 5.04 5.48}
set rail 4.19
set width 6.72

# devices
set index 0
foreach x $first {
    device nfet_01v8 first_pulldown_$index $x 0.61 w 0.75 l 0.15
    device pfet_01v8 first_pullup_$index $x 1.885 w 0.5 l 0.15
    incr index
}
set index 0
foreach x $second {
    device nfet_01v8 second_pulldown_$index $x 0.485 w 0.5 l 0.15
    device pfet_01v8 second_pullup_$index $x 2.76 w 2.25 l 0.15
    incr index
}

# first inverter gate, contact left of the device
foreach x $first {
    rect poly [expr {$x - 0.075}] 0.9 [expr {$x + 0.075}] 1.7
}
rect poly 0.115 1.175 1.455 1.445
rect pc 0.195 1.225 0.365 1.395
rect li 0.115 1.225 0.445 1.395
rect mcon 0.195 1.225 0.365 1.395
rect metal1 0.15 1.15 0.41 1.47

# internal node to the second inverter gates
foreach x {0.72 1.60} {
    rect li [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] 2.1
}
rect li 0.635 1.225 2.06 1.395
rect pc 1.81 1.225 1.98 1.395
rect poly 1.73 1.175 5.555 1.445
foreach x $second {
    rect poly [expr {$x - 0.075}] 0.7 [expr {$x + 0.075}] 1.7
}

# output
foreach x {2.62 3.50 4.38 5.26} {
    rect li [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] 3.9
    rect mcon [expr {$x - 0.085}] 1.225 [expr {$x + 0.085}] 1.395
}
rect metal1 2.475 1.195 5.405 1.425

# supplies and taps
foreach x {0.28 1.16 2.18 3.06 3.94 4.82 5.70} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    rect li $x0 -0.085 $x1 0.6
    rect mcon $x0 -0.085 $x1 0.085
    rect li $x0 1.7 $x1 [expr {$rail + 0.085}]
    rect mcon $x0 [expr {$rail - 0.085}] $x1 [expr {$rail + 0.085}]
}
rect psd 6.115 -0.205 6.525 0.205
rect psc 6.235 -0.085 6.405 0.085
rect li 6.235 -0.165 6.405 0.165
rect mcon 6.235 -0.085 6.405 0.085
rect nwell 0 1.325 $width [expr {$rail + 0.31}]
rect nsd 6.115 3.35 6.525 3.77
rect nsc 6.235 3.475 6.405 3.645
rect li 6.235 3.395 6.405 3.725
rect mcon 6.235 3.475 6.405 3.645
rect metal1 6.205 3.415 6.435 [expr {$rail + 0.14}]
rect metal1 0 -0.14 $width 0.14
rect metal1 0 [expr {$rail - 0.14}] $width [expr {$rail + 0.14}]

# ports
foreach {name layer x0 y0 x1 y1} {
    IN metal1 0.15 1.15 0.41 1.47
    SAE metal1 3.0 1.195 3.7 1.425
    VVDD metal1 1.2 4.05 1.8 4.33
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
