# replica column: four stages of four mirrored replica rows, a channel of vertical metal2 tracks for the stage
# wordlines and trim inputs, the trim gates beside their rows, the stage cells further right so that no stage
# cell is mirrored against a trim gate, and the SAE driver above row 15
file delete -force replica_column.mag
cellname create replica_column
load replica_column
snap internal

set pitch 2.38
set track(0) 3.35
set track(1) 3.75
set track(2) 4.15
set track(3) 4.55
set strip 4.8
set inverter_x 9.06
set precharge_x 11.68
set rpre_x 13.08
set vss_x 14.2
set vdd_x 14.6
set right 14.85

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a row's own y, mirrored on odd rows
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
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# rows, rails, wells and supply straps
for {set row 0} {$row < 16} {incr row} {
    place replica_row row$row 0 $row
}
for {set edge 0} {$edge <= 16} {incr edge} {
    set y [expr {$edge * $pitch}]
    rect metal1 0 [expr {$y - 0.14}] $right [expr {$y + 0.14}]
    if {$edge % 2} {
        rect nwell 0 [expr {$y - 0.965}] $right [expr {$y + 0.965}]
        rect via1 [expr {$vdd_x - 0.13}] [expr {$y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect via1 [expr {$vss_x - 0.13}] [expr {$y - 0.13}] [expr {$vss_x + 0.13}] [expr {$y + 0.13}]
    }
}
vwire $vss_x -0.2 [expr {16 * $pitch + 0.2}]
vwire $vdd_x [expr {$pitch - 0.2}] [expr {15 * $pitch + 0.2}]

# stages; the stage wordline tracks alternate between the first two channel tracks
set inverter_out [list]
for {set stage 0} {$stage < 4} {incr stage} {
    set first [expr {4 * $stage}]
    set here $track([expr {$stage % 2}])
    set next $track([expr {($stage + 1) % 2}])

    # bitline wires of the stage, broken at the stage edges
    foreach x {0.28 2.72} {
        for {set row [expr {$first + 1}]} {$row < $first + 4} {incr row} {
            rect metal2 [expr {$x - 0.13}] [expr {$row * $pitch - 0.3}] [expr {$x + 0.13}] [expr {$row * $pitch + 0.3}]
        }
    }

    # stage bitline on metal3 to the inverter and the precharge
    set y [gy $first 1.2]
    rect metal3 0.08 [expr {$y - 0.21}] [expr {$precharge_x + 0.87}] [expr {$y + 0.21}]
    set ytop [gy $first 1.935]
    rect metal3 [expr {$precharge_x + 0.51}] [expr {min($y, $ytop) - 0.21}] [expr {$precharge_x + 0.93}] [expr {max($y, $ytop) + 0.21}]
    foreach x {0.28 2.72} { via2 $x $y }
    set x [expr {$inverter_x + 1.16}]
    via2 $x $y
    via1 $x $y
    set x [expr {$precharge_x + 0.72}]
    via2 $x $ytop
    via1 $x $ytop
    box values 0.2um [expr {$y - 0.2}]um 0.8um [expr {$y + 0.2}]um
    label RBL[expr {$stage + 1}] c metal3

    # stage cells
    place replica_inverter inverter[expr {$stage + 1}] $inverter_x $first
    place replica_precharge precharge[expr {$stage + 1}] $precharge_x $first
    via1 $rpre_x [gy $first 1.2]

    # row 0 on the stage wordline, the inverter onto the next one
    set y [gy $first 1.35]
    hwire 3.0 [expr {$here + 0.16}] $y
    via1 $here $y
    set low($stage) $y
    set high($stage) $y
    set y [gy $first 1.895]
    hwire [expr {$next - 0.16}] [expr {$inverter_x + 0.6}] $y
    via1 $next $y
    set start([expr {$stage + 1}]) $y

    # trim rows
    for {set k 1} {$k < 4} {incr k} {
        set row [expr {$first + $k}]
        place replica_trim_gate trim[expr {$stage + 1}]_$k $strip $row
        hwire 3.0 $strip [gy $row 1.35]
        set y [gy $row 0.415]
        hwire [expr {$here - 0.16}] $strip $y
        via1 $here $y
        set high($stage) $y
        set trim [expr {$k == 1 ? 2 : 3}]
        set y [gy $row 0.93]
        hwire [expr {$track($trim) - 0.16}] $strip $y
        via1 $track($trim) $y
        lappend trim_rows($trim) $y
    }
}

# wordline tracks
set names {RWL WL2 WL3 WL4 WL5}
for {set stage 0} {$stage < 4} {incr stage} {
    set x $track([expr {$stage % 2}])
    set y0 [expr {$stage == 0 ? $low(0) : $start($stage)}]
    vwire $x [expr {$y0 - 0.2}] [expr {$high($stage) + 0.2}]
    box values [expr {$x - 0.13}]um [expr {$high($stage) - 0.1}]um [expr {$x + 0.13}]um [expr {$high($stage) + 0.1}]um
    label [lindex $names $stage] c metal2
}

# sense enable driver above the rows, on its own rail and well
set sae_y [expr {16 * $pitch + 0.5}]
set sae_x [expr {$track(0) - 0.28}]
box position ${sae_x}um ${sae_y}um
getcell sae_driver child 0 0
identify sae
select clear
rect metal1 $sae_x [expr {16 * $pitch}] [expr {$sae_x + 4.08}] $sae_y
set y [expr {$sae_y + 1.31}]
vwire $track(0) [expr {$start(4) - 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$track(0) - 0.13}] [expr {$y - 0.13}] [expr {$track(0) + 0.13}] [expr {$y + 0.13}]
box values [expr {$track(0) - 0.13}]um [expr {$y - 0.5}]um [expr {$track(0) + 0.13}]um [expr {$y - 0.3}]um
label WL5 c metal2

# trim and precharge tracks
foreach {trim name} {2 TRIM0 3 TRIM1} {
    set ys [lsort -real $trim_rows($trim)]
    vwire $track($trim) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
    box values [expr {$track($trim) - 0.13}]um [lindex $ys 0]um [expr {$track($trim) + 0.13}]um [expr {[lindex $ys 0] + 0.2}]um
    label $name c metal2
}
vwire $rpre_x [expr {[gy 0 1.2] - 0.2}] [expr {[gy 12 1.2] + 0.2}]
box values [expr {$rpre_x - 0.13}]um 1.0um [expr {$rpre_x + 0.13}]um 1.4um
label RPRE_N c metal2

# supply and output ports
box values [expr {$vss_x - 0.13}]um 1.0um [expr {$vss_x + 0.13}]um 1.4um
label VSS c metal2
box values [expr {$vdd_x - 0.13}]um [expr {$pitch + 0.3}]um [expr {$vdd_x + 0.13}]um [expr {$pitch + 0.7}]um
label VDD c metal2
box values [expr {$sae_x + 1.2}]um [expr {$sae_y + 3.3}]um [expr {$sae_x + 1.8}]um [expr {$sae_y + 3.58}]um
label VVDD c metal1
box values [expr {$sae_x + 1.8}]um [expr {$sae_y + 1.195}]um [expr {$sae_x + 2.5}]um [expr {$sae_y + 1.425}]um
label SAE c metal1

set index 1
foreach name {RWL RPRE_N TRIM0 TRIM1 SAE RBL1 RBL2 RBL3 RBL4 WL2 WL3 WL4 WL5 VDD VVDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_column
quit -noprompt
