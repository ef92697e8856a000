# the kit's own sram macros hold a cell of this name, so draw afresh in the current folder only
path search .
file delete -force sense_amp.mag
drc off
set width 3.0
set mid [expr {$width / 2.0}]

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a rectangle and its mirror image about the centre line
proc rm {layer x1 y1 x2 y2} {
    global width
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# metal reaches 0.03 um past the via on two opposite sides, along y unless told x
proc via1 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.16 : 0.13}]
    set dy [expr {$along eq "x" ? 0.13 : 0.16}]
    r m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    r m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    r m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via1m {x y} {
    global width
    via1 $x $y
    via1 [expr {$width - $x}] $y
}

# poly contact up to metal 1 on a gate stripe, with the pad wide along x
proc gatecontact {x y} {
    r poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# the generator centres the cell on its bounding box, so the channel sits off the origin
# by half the gate contact's reach whenever only one end of the gate is contacted
proc mos {type w l topc botc} {
    global shift
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 topc $topc botc $botc]
    set reach [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set shift($cell) [expr {$reach * ($botc - $topc)}]
    return $cell
}

proc place {cell name x y {orient 0}} {
    global shift
    box position ${x}um [expr {$y - $shift($cell)}]um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# place a device and its mirror image about the centre line
proc pair {cell left right x y} {
    global width
    place $cell $left $x $y
    place $cell $right [expr {$width - $x}] $y h
}

# full-width tap with its rail on metal 1
proc tap {diff contact y} {
    global width
    r $diff 0.18 [expr {$y - 0.175}] [expr {$width - 0.18}] [expr {$y + 0.175}]
    r li 0.18 [expr {$y - 0.085}] [expr {$width - 0.18}] [expr {$y + 0.085}]
    for {set x 0.30} {$x + 0.47 < $width} {set x [expr {$x + 0.40}]} {
        r $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        r mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    r m1 0 [expr {$y - 0.17}] $width [expr {$y + 0.17}]
}

# device cells
set sae_p [mos pfet 0.42 0.15 0 0]
set sae_n [mos nfet 0.42 0.15 0 0]
set tailn [mos nfet 0.75 0.15 0 0]
set latchn [mos nfet 1.5 0.40 0 1]
set crossp [mos pfet 0.84 0.30 1 0]
set pullup_top [mos pfet 0.84 0.15 1 0]
set pullup_bot [mos pfet 0.84 0.15 0 0]
set pulldown_top [mos nfet 0.42 0.15 0 0]
set pulldown_bot [mos nfet 0.42 0.15 0 1]

load sense_amp
box values 0 0 0 0
snap internal

# rows, top to bottom
set y_ntap 0.34
set y_saeb_p -0.345
set y_band_p -1.035
set y_sae -1.575
set y_band_n -2.075
set y_tail -2.24
set y_ptap -3.09
set y_latch -4.315
set y_cross_left -5.555
set y_cross_right -5.955
set y_crossp -6.985
set y_ntap2 -7.88
set y_pullup1 -9.12
set y_pullup2 -10.43
set y_nor_gate -11.185
set y_pulldown1 -11.73
set y_pulldown2 -12.65
set y_ptap2 -13.675

# wells and taps
r nwell 0 -1.445 $width 0.70
r nwell 0 -11.16 $width -6.055
tap nsd nsc $y_ntap
tap psd psc $y_ptap
tap nsd nsc $y_ntap2
tap psd psc $y_ptap2

# SAE band: isolation pair and SAEB pmos over the tail halves and SAEB nmos, every gate on one poly bar
pair $sae_p M1 M2 0.545 $y_band_p
place $sae_p M8 $mid $y_saeb_p

# the generator's well reaches towards the nmos row, so the pair is cut back to the drawn well
foreach name {M1 M2} {
    flatten -doinplace $name
}
box 0um -1.8um ${width}um -1.445um
erase nwell

pair $tailn M7a M7b 0.50 $y_tail
place $sae_n M9 $mid $y_band_n
rm poly 0.47 $y_sae 0.62 -1.245
rm poly 0.425 -1.865 0.575 $y_sae
r poly [expr {$mid - 0.075}] -1.865 [expr {$mid + 0.075}] -0.555
r poly 0.425 [expr {$y_sae - 0.085}] [expr {$width - 0.425}] [expr {$y_sae + 0.085}]
gatecontact $mid $y_sae
r m1 0 [expr {$y_sae - 0.07}] $width [expr {$y_sae + 0.07}]

# bitlines in from the top edge, latch nodes out on the outer strips
via1m 0.325 $y_band_p
via1m 0.765 $y_band_p
rm m2 0.695 $y_band_p 0.835 0.70

# SAEB inverter, drains joined over the SAE line
r m1 1.165 -0.135 1.395 [expr {$y_ntap - 0.17}]
via1 1.72 $y_saeb_p
via1 1.72 $y_band_n
r m2 1.65 $y_band_n 1.79 $y_saeb_p
r m2 [expr {$mid - 0.07}] [expr {$y_band_n - 0.16}] 1.85 [expr {$y_band_n + 0.16}]

# tail and SAEB nmos sources down to the rail, tail drains across it to the latch nmos
rm m1 0.165 [expr {$y_ptap + 0.17}] 0.395 -2.615
r m1 1.165 [expr {$y_ptap + 0.17}] 1.395 -2.285
via1m 0.72 $y_tail

# latch nmos on TAIL, sources joined between the pair
pair $latchn M5 M6 0.675 $y_latch
via1m 0.33 $y_latch
via1m 1.02 -3.725
rm m2 0.65 -3.855 0.79 $y_tail
rm m2 0.65 -3.885 1.15 -3.565
r m1 0.905 -4.30 [expr {$width - 0.905}] -4.07

# gate links nmos to pmos, and the crossing of each node to the far side
rm m1 0.51 [expr {$y_crossp + 0.625}] 0.77 [expr {$y_latch - 0.91}]
via1 0.64 $y_cross_right
via1 [expr {$width - 0.64}] $y_cross_left
r m2 0.51 [expr {$y_cross_right - 0.07}] [expr {$width - 0.21}] [expr {$y_cross_right + 0.07}]
r m2 0.21 [expr {$y_cross_left - 0.07}] [expr {$width - 0.51}] [expr {$y_cross_left + 0.07}]

# cross-coupled pmos, sources down to the tap rail
pair $crossp M3 M4 0.625 $y_crossp
via1m 0.33 $y_crossp
rm m1 0.805 [expr {$y_ntap2 + 0.17}] 1.035 [expr {$y_crossp - 0.42}]

# latch node trunks, LEFT and RIGHT
rm m2 0.21 $y_nor_gate 0.35 $y_band_p

# SAEB down the centre, on metal 1 under the crossings
r m2 [expr {$mid - 0.07}] -5.205 [expr {$mid + 0.07}] $y_band_n
via1 $mid -5.205 x
r m1 [expr {$mid - 0.07}] -6.305 [expr {$mid + 0.07}] -5.205
via1 $mid -6.305 x
r m2 [expr {$mid - 0.07}] [expr {$y_pulldown2 - 0.485}] [expr {$mid + 0.07}] -6.305

# output nor pull-ups, SAEB gates joined above
pair $pullup_top M14 M10 0.85 $y_pullup1
pair $pullup_bot M15 M11 0.85 $y_pullup2
r m1 0.705 [expr {$y_pullup1 + 0.625}] [expr {$width - 0.705}] [expr {$y_pullup1 + 0.855}]
via1 $mid [expr {$y_pullup1 + 0.74}] x
via1m 0.63 $y_pullup1
via1m 0.63 $y_ntap2
rm m2 0.56 $y_pullup1 0.70 $y_ntap2
rm m1 0.955 [expr {$y_pullup1 - 0.72}] 1.185 [expr {$y_pullup1 - 0.42}]
rm m1 0.515 [expr {$y_pullup1 - 0.72}] 1.185 [expr {$y_pullup1 - 0.58}]
rm m1 0.515 [expr {$y_pullup2 + 0.42}] 0.745 [expr {$y_pullup1 - 0.58}]

# latch node gates of the nor, one poly stripe across the well edge
foreach x {0.85 2.15} {
    r poly [expr {$x - 0.075}] [expr {$y_pulldown1 + 0.21}] [expr {$x + 0.075}] [expr {$y_pullup2 - 0.42}]
    gatecontact $x $y_nor_gate
}
rm m1 0.15 [expr {$y_nor_gate - 0.115}] 0.995 [expr {$y_nor_gate + 0.115}]
via1m 0.28 $y_nor_gate

# output nor pull-downs, SAEB gates joined below
pair $pulldown_top M16 M12 0.85 $y_pulldown1
pair $pulldown_bot M17 M13 0.85 $y_pulldown2
rm m1 0.515 [expr {$y_pulldown2 + 0.21}] 0.745 [expr {$y_pulldown1 - 0.21}]
rm m1 0.955 [expr {$y_pulldown2 + 0.21}] 1.185 [expr {$y_pulldown1 - 0.21}]
r m1 0.705 [expr {$y_pulldown2 - 0.60}] [expr {$width - 0.705}] [expr {$y_pulldown2 - 0.37}]
via1 $mid [expr {$y_pulldown2 - 0.485}] x
via1m 0.63 $y_pulldown2
via1m 0.63 $y_ptap2
rm m2 0.56 $y_ptap2 0.70 $y_pulldown2

# SO and SOB from the pull-up drains down to the pull-downs
via1m 1.07 $y_pullup2
via1m 1.07 $y_pulldown1
rm m2 1.00 $y_pulldown1 1.14 $y_pullup2

# VVDD rails joined on metal 3 at the left, VSS rails at the right
foreach {x y1 y2} [list 1.12 $y_ntap2 $y_ntap 1.88 $y_ptap2 $y_ptap] {
    via1 $x $y1
    via1 $x $y2
    via2 $x $y1
    via2 $x $y2
    r m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}
pin BL m2 0.695 0.56 0.835 0.70 1
pin BLB m2 [expr {$width - 0.835}] 0.56 [expr {$width - 0.695}] 0.70 2
pin SAE m1 0 [expr {$y_sae - 0.07}] 0.14 [expr {$y_sae + 0.07}] 3
pin SO m2 [expr {$width - 1.14}] $y_pulldown1 [expr {$width - 1.00}] $y_pullup2 4
pin SOB m2 1.00 $y_pulldown1 1.14 $y_pullup2 5
pin VVDD m1 0 [expr {$y_ntap - 0.17}] 0.14 [expr {$y_ntap + 0.17}] 6
pin VSS m1 0 [expr {$y_ptap - 0.17}] 0.14 [expr {$y_ptap + 0.17}] 7

# the generator leaves an unnamed scratch cell behind
cellname delete (UNNAMED)
writeall force
quit -noprompt
