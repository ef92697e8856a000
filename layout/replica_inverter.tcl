# stage inverter in the strip beside a stage's last row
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
# the wider fingers reach down from the row edge, so the input poly and n-well edge move down with them
device nfet_01v8 pulldown 2.38 0.445 w 0.42 l 0.15
set fingers {1.50 1.94 2.38 2.82 3.26 3.70}
set index 0
foreach x $fingers {
    device pfet_01v8 pullup_$index $x 1.745 w 0.8 l 0.15
    incr index
}

# input gate, contact left of the fingers
foreach x $fingers {
    rect poly [expr {$x - 0.075}] 1.12 [expr {$x + 0.075}] 1.7
}
rect poly 0.435 1.12 3.775 1.27
rect poly 2.305 0.6 2.455 1.27
rect poly 0.525 0.6 0.675 1.27
rect poly 0.435 0.285 0.765 0.615
rect pc 0.515 0.365 0.685 0.535
rect li 0.435 0.365 0.765 0.535
rect mcon 0.515 0.365 0.685 0.535
rect metal1 0.44 0.305 0.76 0.595

# output
rect li 2.515 0.3 2.685 2.0
foreach x {1.72 2.60 3.48} {
    rect mcon [expr {$x - 0.085}] 1.81 [expr {$x + 0.085}] 1.98
}
rect metal1 1.555 1.78 3.625 2.01

# supplies and taps
rect li 2.075 -0.085 2.245 0.5
rect mcon 2.075 -0.085 2.245 0.085
foreach {x top} {1.28 2.425 2.16 2.465 3.04 2.465 3.92 2.465} {
    rect li [expr {$x - 0.085}] 1.8 [expr {$x + 0.085}] $top
    rect mcon [expr {$x - 0.085}] [expr {$top - 0.17}] [expr {$x + 0.085}] $top
}
rect psd 3.015 -0.205 3.425 0.205
rect psc 3.135 -0.085 3.305 0.085
rect li 3.135 -0.165 3.305 0.165
rect mcon 3.135 -0.085 3.305 0.085
rect nwell 0 1.165 5.1 2.65
rect nsd 4.5 1.725 4.91 2.145
rect nsc 4.62 1.85 4.79 2.02
rect li 4.62 1.77 4.79 2.10
rect mcon 4.62 1.85 4.79 2.02
rect metal1 4.59 1.79 4.82 2.52
rect metal1 0 -0.14 5.1 0.14
rect metal1 0 2.22 5.1 2.52

# ports
foreach {name layer x0 y0 x1 y1} {
    RBL metal1 0.44 0.305 0.76 0.595
    WL metal1 2.0 1.78 2.4 2.01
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
