# reference single replica bitline: sixteen mirrored replica rows on one bitline, the second bitline and the
# wordlines of rows 1 to 15 on VSS; the inverter, precharge and SAE driver are placed as for the column's
# fourth stage, beside and above row 15
file delete -force replica_reference.mag
cellname create replica_reference
load replica_reference
snap internal

set pitch 2.38
set rwl_x 3.6
set strip 3.3
set trip_x [expr {$strip + 1.72}]
set precharge_x -0.25
set rbl_x [expr {$precharge_x - 0.72}]
set rpre_x [expr {$precharge_x - 1.4}]
set left [expr {$precharge_x - 2.18}]
set vss_x 11.6
set vdd_x 12.0
set right 12.25

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc gy {row local} {
    global pitch
    if {$row % 2} { return [expr {($row + 1) * $pitch - $local}] }
    return [expr {$row * $pitch + $local}]
}

proc place {cell name x row} {
    global pitch
    box values 0 0 0 0
    if {$row % 2} {
        box position ${x}um [expr {($row + 1) * $pitch}]um
        getcell $cell v child 0 0
    } else {
        box position ${x}um [expr {$row * $pitch}]um
        getcell $cell child 0 0
    }
    identify $name
    select clear
}

proc hwire {x0 x1 y} { rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}] }
proc vwire {x y0 y1} { rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 }
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# rows, rails, wells and supply straps
for {set row 0} {$row < 16} {incr row} {
    place replica_row row$row 0 $row
}
for {set edge 0} {$edge <= 16} {incr edge} {
    set y [expr {$edge * $pitch}]
    rect metal1 [expr {$edge % 2 ? $left : 0}] [expr {$y - 0.14}] $right [expr {$y + 0.14}]
    rect metal2 0.15 [expr {$y - 0.3}] 0.41 [expr {$y + 0.3}]
    rect metal2 2.59 [expr {$y - 0.3}] 2.85 [expr {$y + 0.3}]
    if {$edge % 2} {
        rect nwell $left [expr {$y - 0.965}] $right [expr {$y + 0.965}]
        rect via1 [expr {$vdd_x - 0.13}] [expr {$y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect via1 [expr {$vss_x - 0.13}] [expr {$y - 0.13}] [expr {$vss_x + 0.13}] [expr {$y + 0.13}]
        rect via1 2.59 [expr {$y - 0.13}] 2.85 [expr {$y + 0.13}]
    }
}
vwire $vss_x -0.2 [expr {16 * $pitch + 0.2}]
vwire $vdd_x [expr {$pitch - 0.2}] [expr {15 * $pitch + 0.2}]

# dummy wordlines to the VSS rail on the channel side
for {set row 1} {$row < 16} {incr row} {
    set y [gy $row 1.35]
    set rail [expr {$row % 2 ? ($row + 1) * $pitch : $row * $pitch}]
    hwire 3.0 3.28 $y
    rect metal1 3.05 [expr {min($y, $rail) - 0.115}] 3.28 [expr {max($y, $rail) + 0.115}]
}

# bitline on metal3 across row 15, from the precharge left of the rows to the inverter
set y [gy 15 0.45]
set ytop [gy 15 1.935]
rect metal3 [expr {$rbl_x - 0.15}] [expr {$y - 0.15}] [expr {$strip + 0.75}] [expr {$y + 0.15}]
rect metal3 [expr {$rbl_x - 0.15}] [expr {min($y, $ytop)}] [expr {$rbl_x + 0.15}] [expr {max($y, $ytop)}]
via2 0.28 $y
set x [expr {$strip + 0.6}]
via2 $x $y
via1 $x $y
via2 $rbl_x $ytop
via1 $rbl_x $ytop
box values 0.5um [expr {$y - 0.1}]um 1.0um [expr {$y + 0.1}]um
label RBL c metal3

# trip inverter right of row 15 and precharge left of it
place replica_inverter inverter $strip 15
box values 0 0 0 0
box position ${precharge_x}um [expr {16 * $pitch}]um
getcell replica_precharge 180 child 0 0
identify precharge
select clear
set y [gy 15 1.2]
via1 $rpre_x $y
vwire $rpre_x [expr {$y - 0.3}] [expr {$y + 0.3}]
box values [expr {$rpre_x - 0.13}]um [expr {$y - 0.1}]um [expr {$rpre_x + 0.13}]um [expr {$y + 0.1}]um
label RPRE_N c metal2

# active row on RWL
set y [gy 0 1.35]
hwire 3.0 [expr {$rwl_x + 0.16}] $y
via1 $rwl_x $y
vwire $rwl_x [expr {$y - 0.2}] [expr {$y + 0.2}]
box values [expr {$rwl_x - 0.13}]um [expr {$y - 0.1}]um [expr {$rwl_x + 0.13}]um [expr {$y + 0.1}]um
label RWL c metal2

# trip node straight up to the SAE driver
set sae_y [expr {16 * $pitch + 0.5}]
set sae_x [expr {$trip_x - 0.28}]
box values 0 0 0 0
box position ${sae_x}um ${sae_y}um
getcell sae_driver child 0 0
identify sae
select clear
rect metal1 $sae_x [expr {16 * $pitch}] [expr {$sae_x + 6.72}] $sae_y
set y [gy 15 1.895]
via1 $trip_x $y
set top [expr {$sae_y + 1.31}]
vwire $trip_x [expr {$y - 0.16}] [expr {$top + 0.16}]
rect via1 [expr {$trip_x - 0.13}] [expr {$top - 0.13}] [expr {$trip_x + 0.13}] [expr {$top + 0.13}]
box values [expr {$trip_x - 0.13}]um [expr {16 * $pitch + 0.1}]um [expr {$trip_x + 0.13}]um [expr {16 * $pitch + 0.3}]um
label TRIP c metal2

# supply and output ports
box values [expr {$vss_x - 0.13}]um 1.0um [expr {$vss_x + 0.13}]um 1.4um
label VSS c metal2
box values [expr {$vdd_x - 0.13}]um [expr {$pitch + 0.3}]um [expr {$vdd_x + 0.13}]um [expr {$pitch + 0.7}]um
label VDD c metal2
box values [expr {$sae_x + 1.2}]um [expr {$sae_y + 4.05}]um [expr {$sae_x + 1.8}]um [expr {$sae_y + 4.33}]um
label VVDD c metal1
box values [expr {$sae_x + 3.0}]um [expr {$sae_y + 1.195}]um [expr {$sae_x + 3.7}]um [expr {$sae_y + 1.425}]um
label SAE c metal1

set index 1
foreach name {RWL RPRE_N SAE RBL TRIP VDD VVDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_reference
quit -noprompt
