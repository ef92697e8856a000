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
set iso [mos pfet 0.42 0.15 0 1]
set crossp [mos pfet 0.84 0.30 0 1]
set latchn [mos nfet 1.5 0.40 1 0]
set tailn [mos nfet 0.75 0.15 0 0]
set outn_top [mos nfet 0.42 0.15 0 1]
set invn [mos nfet 0.42 0.15 0 1]
set invp [mos pfet 0.42 0.15 1 0]
set outp_top [mos pfet 0.84 0.15 1 0]
set outp_bot [mos pfet 0.84 0.15 0 1]

load sense_amp
box values 0 0 0 0
snap internal

# rows, top to bottom
set y_iso -0.45
set y_sae -0.98
set y_ntap -1.50
set y_crossp -2.37
set y_cross_right -3.40
set y_cross_left -3.80
set y_latch -5.04
set y_tail_join -6.025
set y_tail -6.635
set y_tail_gate -7.305
set y_ptap -7.85
set y_out1 -8.51
set y_out2 -9.76
set y_invn -10.76
set y_inv_gate -11.45
set y_invp -12.15
set y_outp1 -13.405
set y_outp2 -14.715
set y_ntap2 -16.05
set bottom -16.50

# wells and taps
r nwell 0 -3.30 $width 0.10
r nwell 0 $bottom $width -11.6
tap nsd nsc $y_ntap
tap psd psc $y_ptap
tap nsd nsc $y_ntap2

# input isolation pair, LEFT and BL on the outer and inner strips
pair $iso M1 M2 0.55 $y_iso
r m1 0 [expr {$y_sae - 0.115}] $width [expr {$y_sae + 0.115}]
via1 $mid $y_sae
via1m 0.33 $y_iso
via1m 0.77 $y_iso
rm m2 0.70 $y_iso 0.84 0.10

# cross-coupled pmos, sources up to the tap rail
pair $crossp M3 M4 0.625 $y_crossp
via1m 0.33 $y_crossp
rm m1 0.805 [expr {$y_crossp + 0.42}] 1.035 [expr {$y_ntap - 0.17}]

# latch nmos on TAIL
pair $latchn M5 M6 0.675 $y_latch
via1m 0.33 $y_latch

# latch node trunks, LEFT and RIGHT
rm m2 0.21 [expr {$y_outp2 - 0.985}] 0.35 $y_iso

# gate links pmos to nmos, and the crossing of each node to the far side
rm m1 0.51 [expr {$y_latch + 1.14}] 0.77 [expr {$y_crossp - 0.625}]
via1 0.64 $y_cross_right
via1 [expr {$width - 0.64}] $y_cross_left
r m2 0.51 [expr {$y_cross_right - 0.07}] [expr {$width - 0.21}] [expr {$y_cross_right + 0.07}]
r m2 0.21 [expr {$y_cross_left - 0.07}] [expr {$width - 0.51}] [expr {$y_cross_left + 0.07}]

# SAE down the centre, on metal 1 under the crossings
r m2 [expr {$mid - 0.07}] -3.05 [expr {$mid + 0.07}] $y_sae
via1 $mid -3.05 x
r m1 [expr {$mid - 0.07}] -4.15 [expr {$mid + 0.07}] -3.05
via1 $mid -4.15 x
r m2 [expr {$mid - 0.07}] $y_inv_gate [expr {$mid + 0.07}] -4.15

# tail device in two mirrored halves, gates joined by a poly bar below
pair $tailn M7a M7b 0.80 $y_tail
rm m1 0.905 [expr {$y_tail + 0.375}] 1.135 [expr {$y_latch - 0.75}]
r m1 0.905 [expr {$y_tail_join - 0.075}] [expr {$width - 0.905}] [expr {$y_tail_join + 0.075}]
r poly 0.725 [expr {$y_tail_gate - 0.165}] [expr {$width - 0.725}] [expr {$y_tail - 0.505}]
r polycont [expr {$mid - 0.085}] [expr {$y_tail_gate - 0.085}] [expr {$mid + 0.085}] [expr {$y_tail_gate + 0.085}]
r li [expr {$mid - 0.165}] [expr {$y_tail_gate - 0.085}] [expr {$mid + 0.165}] [expr {$y_tail_gate + 0.085}]
r mcon [expr {$mid - 0.085}] [expr {$y_tail_gate - 0.085}] [expr {$mid + 0.085}] [expr {$y_tail_gate + 0.085}]
r m1 [expr {$mid - 0.145}] [expr {$y_tail_gate - 0.13}] [expr {$mid + 0.145}] [expr {$y_tail_gate + 0.13}]
via1 $mid $y_tail_gate
rm m1 0.465 [expr {$y_ptap + 0.17}] 0.695 [expr {$y_tail - 0.375}]

# output nor pull-downs on SOB and SO
pair $outn_top M16 M12 0.85 $y_out1
pair $outn_top M17 M13 0.85 $y_out2
rm m1 0.515 [expr {$y_out1 + 0.21}] 0.745 [expr {$y_ptap - 0.17}]
rm m1 0.15 [expr {$y_out1 - 0.66}] 0.995 [expr {$y_out1 - 0.40}]
via1m 0.28 [expr {$y_out1 - 0.53}]
via1m 0.63 $y_out1
via1m 0.63 $y_out2
rm m2 0.56 $y_out2 0.70 $y_out1
via1m 1.07 $y_out1
via1m 1.07 $y_out2
r m1 0.705 [expr {$y_out2 - 0.645}] [expr {$width - 0.705}] [expr {$y_out2 - 0.415}]

# SAEB inverter on the centre line, gates joined across the well edge
place $invn M9 $mid $y_invn
place $invp M8 $mid $y_invp
r m1 [expr {$mid - 0.145}] [expr {$y_invp + 0.415}] [expr {$mid + 0.145}] [expr {$y_invn - 0.415}]
via1 $mid $y_inv_gate
r poly [expr {$mid - 0.165}] [expr {$y_invp + 0.60}] [expr {$mid + 0.165}] [expr {$y_invn - 0.55}]
r m1 1.165 [expr {$y_invn + 0.21}] 1.395 [expr {$y_out2 - 0.415}]
r m1 1.605 [expr {$y_invn - 0.13}] [expr {$width - 0.50}] [expr {$y_invn + 0.13}]
via1 [expr {$width - 0.63}] $y_invn
rm m2 0.56 $y_invn 0.70 $y_out2
r m1 0.92 [expr {$y_outp1 + 0.42 + 0.205}] 1.17 [expr {$y_out2 - 0.415}]
r m1 1.605 [expr {$y_invp - 0.13}] [expr {$width - 0.50}] [expr {$y_invp + 0.13}]
via1 [expr {$width - 0.63}] $y_invp

# stubs that mirror the ends of the two supply jogs, so LEFT and RIGHT see the same rails
foreach y [list $y_invn $y_invp] {
    r m1 0.50 [expr {$y - 0.13}] 0.76 [expr {$y + 0.13}]
    via1 0.63 $y
}

# output nor pull-ups, SAEB device at VVDD
pair $outp_top M14 M10 0.85 $y_outp1
pair $outp_bot M15 M11 0.85 $y_outp2
r m1 0.705 [expr {$y_outp1 + 0.625}] [expr {$width - 0.705}] [expr {$y_outp1 + 0.855}]
via1m 0.63 $y_outp1
rm m2 0.56 $y_ntap2 0.70 $y_invp
via1m 0.63 $y_ntap2
rm m1 0.955 [expr {$y_outp1 - 0.72}] 1.185 [expr {$y_outp1 - 0.42}]
rm m1 0.515 [expr {$y_outp1 - 0.72}] 1.185 [expr {$y_outp1 - 0.58}]
rm m1 0.515 [expr {$y_outp2 + 0.42}] 0.745 [expr {$y_outp1 - 0.58}]
rm m2 1.00 $y_outp2 1.14 $y_out1
via1m 1.07 $y_outp2
rm m1 0.15 [expr {$y_outp2 - 0.985}] 0.995 [expr {$y_outp2 - 0.725}]
via1m 0.28 [expr {$y_outp2 - 0.855}]

# VVDD rails joined on metal 3
foreach x {1.05 1.95} {
    via1 $x $y_ntap
    via1 $x $y_ntap2
    via2 $x $y_ntap
    via2 $x $y_ntap2
    r m3 [expr {$x - 0.17}] $y_ntap2 [expr {$x + 0.17}] $y_ntap
}

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}
pin BL m2 0.70 -0.04 0.84 0.10 1
pin BLB m2 [expr {$width - 0.84}] -0.04 [expr {$width - 0.70}] 0.10 2
pin SAE m1 0 [expr {$y_sae - 0.115}] 0.14 [expr {$y_sae + 0.115}] 3
pin SO m2 [expr {$width - 1.14}] $y_out2 [expr {$width - 1.00}] $y_out1 4
pin SOB m2 1.00 $y_out2 1.14 $y_out1 5
pin VVDD m1 0 [expr {$y_ntap - 0.17}] 0.14 [expr {$y_ntap + 0.17}] 6
pin VSS m1 0 [expr {$y_ptap - 0.17}] 0.14 [expr {$y_ptap + 0.17}] 7

# the generator leaves an unnamed scratch cell behind
cellname delete (UNNAMED)
writeall force
quit -noprompt
