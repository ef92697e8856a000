# trim row at the replica row's pitch, 3.0 um along the wordline and 2.38 um along the bitline, mirrored like
# replica_row; each side reads BL, trim switch, access device, pull-down, and the pull-downs share the VSS source
file delete -force replica_trim_switch.mag
cellname create replica_trim_switch
load replica_trim_switch
snap internal

set width 3.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# the left half and its mirror about the row's centre
proc both {layer x0 y0 x1 y1} {
    global width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

# diffusion: the 0.42 um read path from the bitline contact into the 0.84 um pull-downs
both ndiff 0.105 0.655 1.5 1.075
both ndiff 0.955 0.235 1.5 1.075

# trim switch, access and pull-down gates
# the pull-downs sit 5 nm further in than in replica_row, so that the wordline pad keeps the poly spacing
both poly 0.37 0.525 0.52 1.215
both poly 0.73 0.525 0.88 1.185
both poly 1.21 0.105 1.36 1.215
rect poly 1.21 1.215 1.79 1.485

# bitline contacts
both ndiffc 0.145 0.715 0.315 0.885
both li 0.145 0.635 0.315 0.965
both mcon 0.145 0.715 0.315 0.885
foreach x {0.28 2.72} {
    rect metal1 [expr {$x - 0.165}] 0.615 [expr {$x + 0.165}] 0.985
    rect via1 [expr {$x - 0.13}] 0.67 [expr {$x + 0.13}] 0.93
    rect metal2 [expr {$x - 0.13}] 0.07 [expr {$x + 0.13}] 2.31
}

# wordline pads on the access gates
both poly 0.73 1.185 1.0 1.515
both pc 0.78 1.265 0.95 1.435
both li 0.78 1.185 0.95 1.515
both mcon 0.78 1.265 0.95 1.435
# the wordline starts at the left pad, since nothing joins it on the left
rect metal1 0.72 1.235 $width 1.465

# trim bit: the switch gates and the pull-down bar rise in poly past the wordline to their contacts on the track,
# which runs as far from the wordline as the VDD rail allows; li under the wordline coupled twice as much
both poly 0.37 1.215 0.52 2.10
both poly 0.17 1.83 0.52 2.10
both pc 0.25 1.88 0.42 2.05
both li 0.17 1.88 0.50 2.05
both mcon 0.25 1.88 0.42 2.05
rect poly 1.335 1.215 1.665 2.10
rect pc 1.415 1.88 1.585 2.05
rect li 1.335 1.88 1.665 2.05
rect mcon 1.415 1.88 1.585 2.05
rect metal1 0 1.85 $width 2.08

# VSS source of both pull-downs, substrate taps and rail
rect ndiffc 1.415 0.35 1.585 0.52
rect ndiffc 1.415 0.69 1.585 0.86
rect li 1.415 -0.085 1.585 0.94
rect mcon 1.415 -0.085 1.585 0.085
both psd 0.135 -0.205 0.545 0.205
both psc 0.255 -0.085 0.425 0.085
both li 0.255 -0.165 0.425 0.165
both mcon 0.255 -0.085 0.425 0.085
rect metal1 0 -0.14 $width 0.14

# no pmos, so no n-well; the VDD rail only continues the column's
rect metal1 0 2.24 $width 2.52

# ports
foreach {name layer x0 y0 x1 y1} {
    BL metal2 0.15 1.2 0.41 1.4
    BLB metal2 2.59 1.2 2.85 1.4
    WL metal1 1.8 1.235 2.2 1.465
    TRIM metal1 1.8 1.85 2.2 2.08
    VDD metal1 2.2 2.24 2.8 2.52
    VSS metal1 2.2 -0.14 2.8 0.14
} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}
set index 1
foreach name {BL BLB WL TRIM VDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_trim_switch
quit -noprompt
