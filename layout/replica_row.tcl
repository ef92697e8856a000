# replica row at the bitcell pitch, 3.0 um along the wordline and 2.38 um along the bitline; the cell is
# mirrored about y = 0 and y = 2.38 in the column, where the VSS and VDD rails and the taps are shared
file delete -force replica_row.mag
cellname create replica_row
load replica_row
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

# access, pull-down and pull-up devices
device nfet_01v8 access_left 0.50 0.865 w 0.42 l 0.15
device nfet_01v8 pulldown_left 1.28 0.655 w 0.84 l 0.15
device nfet_01v8 pulldown_right 1.72 0.655 w 0.84 l 0.15
device nfet_01v8 access_right 2.50 0.865 w 0.42 l 0.15
device pfet_01v8 pullup_left 1.28 1.935 w 0.42 l 0.15
device pfet_01v8 pullup_right 1.72 1.935 w 0.42 l 0.15

# access drains joined to the pull-down drains
rect ndiff 0.865 0.655 0.915 1.075
rect ndiff 2.085 0.655 2.135 1.075
rect li 0.635 0.78 1.145 0.95
rect li 1.855 0.78 2.365 0.95
rect li 0.975 0.8 1.145 2.05
rect li 1.855 0.8 2.025 2.05

# wordline gates
rect poly 0.425 1.0 0.575 1.3
rect poly 2.425 1.0 2.575 1.3
rect poly 0.335 1.215 0.665 1.485
rect poly 2.335 1.215 2.665 1.485
rect pc 0.415 1.265 0.585 1.435
rect pc 2.415 1.265 2.585 1.435
rect li 0.335 1.265 0.665 1.435
rect li 2.335 1.265 2.665 1.435
rect mcon 0.415 1.265 0.585 1.435
rect mcon 2.415 1.265 2.585 1.435
rect metal1 0 1.235 3.0 1.465

# pull-down and pull-up gates on VDD
rect poly 1.205 1.0 1.355 1.85
rect poly 1.645 1.0 1.795 1.85
rect poly 1.205 1.215 1.795 1.485
rect pc 1.415 1.265 1.585 1.435
rect li 1.335 1.265 1.665 2.465
rect mcon 1.415 2.295 1.585 2.465
rect metal1 0 2.24 3.0 2.52

# substrate tap and VSS
rect psd 0.135 -0.205 0.545 0.205
rect psc 0.255 -0.085 0.425 0.085
rect li 0.255 -0.165 0.425 0.165
rect mcon 0.255 -0.085 0.425 0.085
rect li 1.415 -0.085 1.585 0.5
rect mcon 1.415 -0.085 1.585 0.085
rect metal1 0 -0.14 3.0 0.14

# n-well tap and VDD
rect nwell 0.055 1.545 2.265 2.65
rect nsd 0.235 1.725 0.645 2.145
rect nsc 0.355 1.85 0.525 2.02
rect li 0.355 1.77 0.525 2.10
rect mcon 0.355 1.85 0.525 2.02
rect metal1 0.325 1.79 0.555 2.52

# bitlines on metal2, short of the cell edges so that the column decides where they join
foreach {name x} {BL 0.28 BLB 2.72} {
    set x0 [expr {$x - 0.085}]
    set x1 [expr {$x + 0.085}]
    rect mcon $x0 0.78 $x1 0.95
    rect metal1 [expr {$x - 0.155}] 0.68 [expr {$x + 0.155}] 1.05
    rect via1 [expr {$x - 0.13}] 0.735 [expr {$x + 0.13}] 0.995
    rect metal2 [expr {$x - 0.13}] 0.07 [expr {$x + 0.13}] 2.31
}

# ports
foreach {name layer x0 y0 x1 y1} {
    BL metal2 0.15 1.2 0.41 1.4
    BLB metal2 2.59 1.2 2.85 1.4
    WL metal1 1.8 1.235 2.2 1.465
    VDD metal1 2.2 2.24 2.8 2.52
    VSS metal1 2.2 -0.14 2.8 0.14
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {BL BLB WL VDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_row
quit -noprompt
