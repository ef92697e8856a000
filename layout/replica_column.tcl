# replica column: four stages of four mirrored rows, the three trim rows of a stage first and its stage row
# last, every row on the stage wordline; each stage inverter sits beside its stage row and each stage precharge
# left of it to keep the stage bitline short; the wordlines run on one metal2 track over the inverters' left
# part, and the trim bits leave each trim row on metal1
file delete -force replica_column.mag
cellname create replica_column
load replica_column
snap internal

set pitch 2.38
set strip 3.3
set track [expr {$strip + 0.6}]
set output_x [expr {$strip + 1.72}]
set precharge_x -0.25
set rbl_x [expr {$precharge_x - 0.72}]
set rpre_x [expr {$precharge_x - 1.4}]
set left [expr {$precharge_x - 2.18}]
set trim1_x 10.4
set trim0_x 11.0
set vss_x 11.6
set vdd_x 12.0
set right 12.25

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
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.29}] [expr {$x + 0.21}] [expr {$y + 0.29}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc label_at {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

# rows, rails, wells and supply straps; only the edges beside a stage row hold pmos
for {set row 3} {$row < 16} {incr row 4} {
    place replica_row row$row 0 $row
}
for {set edge 0} {$edge <= 16} {incr edge} {
    set y [expr {$edge * $pitch}]
    if {$edge % 2} {
        rect metal1 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
        if {$edge % 4 == 3} {
            rect nwell $left [expr {$y - 0.965}] $right [expr {$y + 0.965}]
        }
        rect via1 [expr {$vdd_x - 0.13}] [expr {$y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect metal1 0 [expr {$y - 0.14}] $right [expr {$y + 0.14}]
        rect via1 [expr {$vss_x - 0.13}] [expr {$y - 0.13}] [expr {$vss_x + 0.13}] [expr {$y + 0.13}]
    }
}
vwire $vss_x -0.2 [expr {16 * $pitch + 0.2}]
vwire $vdd_x [expr {$pitch - 0.2}] [expr {15 * $pitch + 0.2}]

# stages
set names {RWL WL2 WL3 WL4 WL5}
for {set stage 0} {$stage < 4} {incr stage} {
    set first [expr {4 * $stage}]
    set last [expr {$first + 3}]

    # bitline joins inside the stage
    foreach x {0.28 2.72} {
        for {set row [expr {$first + 1}]} {$row <= $last} {incr row} {
            rect metal2 [expr {$x - 0.13}] [expr {$row * $pitch - 0.3}] [expr {$x + 0.13}] [expr {$row * $pitch + 0.3}]
        }
    }

    # trim rows, each on the stage wordline and its trim bit
    set low($stage) {}
    for {set k 0} {$k < 3} {incr k} {
        set row [expr {$first + $k}]
        place replica_trim_switch row$row 0 $row
        set y [gy $row 1.35]
        hwire 3.0 $track $y
        via1 $track $y
        lappend low($stage) $y
        set y [gy $row 1.965]
        if {$k == 0} {
            hwire 3.0 $trim0_x $y
            via1 $trim0_x $y
            via2 $trim0_x $y
            lappend trim_rows(0) $y
        } else {
            hwire 3.0 $trim1_x $y
            via1 $trim1_x $y
            lappend trim_rows(1) $y
        }
    }

    # stage row on the stage wordline, stepped up clear of the inverter's input poly
    set y [gy $last 1.51]
    rect metal1 3.0 [expr {min([gy $last 1.235], [gy $last 1.625])}] $strip [expr {max([gy $last 1.235], [gy $last 1.625])}]
    hwire 3.0 [expr {$track + 0.16}] $y
    via1 $track $y
    set top($stage) $y

    # stage bitline on metal3 across the stage row, from the precharge on the far side of the rows to the inverter
    set y [gy $last 0.45]
    set ytop [gy $last 1.935]
    rect metal3 [expr {$rbl_x - 0.15}] [expr {$y - 0.15}] [expr {$strip + 0.75}] [expr {$y + 0.15}]
    rect metal3 [expr {$rbl_x - 0.15}] [expr {min($y, $ytop)}] [expr {$rbl_x + 0.15}] [expr {max($y, $ytop)}]
    foreach x {0.28 2.72} { via2 $x $y }
    set x [expr {$strip + 0.6}]
    via2 $x $y
    via1 $x $y
    via2 $rbl_x $ytop
    via1 $rbl_x $ytop
    label_at RBL[expr {$stage + 1}] metal3 0.5 [expr {$y - 0.1}] 1.0 [expr {$y + 0.1}]

    # inverter and precharge beside the stage row, the precharge turned to face the rows
    place replica_inverter inverter[expr {$stage + 1}] $strip $last
    box values 0 0 0 0
    box position ${precharge_x}um [expr {($last + 1) * $pitch}]um
    getcell replica_precharge 180 child 0 0
    identify precharge[expr {$stage + 1}]
    select clear
    set y [gy $last 1.2]
    via1 $rpre_x $y
    lappend rpre_rows $y

    # inverter output up into the next stage's first trim row and over onto the track there, so that the next
    # wordline never passes this stage's bitline strap
    set y [gy $last 1.895]
    via1 $output_x $y
    set jog [gy [expr {$last + 1}] 0.7]
    if {$stage < 3} {
        vwire $output_x [expr {$y - 0.16}] [expr {$jog + 0.13}]
        rect metal2 [expr {$track - 0.13}] [expr {$jog - 0.13}] [expr {$output_x + 0.13}] [expr {$jog + 0.13}]
    }
    set start([expr {$stage + 1}]) $jog
}

# wordline track
for {set stage 0} {$stage < 4} {incr stage} {
    set x $track
    set ys [concat $low($stage) $top($stage)]
    if {$stage > 0} { lappend ys $start($stage) }
    set ys [lsort -real $ys]
    vwire $x [expr {[lindex $ys 0] - 0.13}] [expr {[lindex $ys end] + 0.16}]
    set y [lindex $ys 1]
    label_at [lindex $names $stage] metal2 [expr {$x - 0.13}] [expr {$y + 0.2}] [expr {$x + 0.13}] [expr {$y + 0.4}]
}

# sense enable driver above the rows, its input straight above the fourth inverter's output
set sae_y [expr {16 * $pitch + 0.5}]
set wl5_x $output_x
set sae_x [expr {$wl5_x - 0.28}]
box values 0 0 0 0
box position ${sae_x}um ${sae_y}um
getcell sae_driver child 0 0
identify sae
select clear
rect metal1 $sae_x [expr {16 * $pitch}] [expr {$sae_x + 6.72}] $sae_y
set y [expr {$sae_y + 1.31}]
vwire $wl5_x [expr {[gy 15 1.895] - 0.16}] [expr {$y + 0.16}]
rect via1 [expr {$wl5_x - 0.13}] [expr {$y - 0.13}] [expr {$wl5_x + 0.13}] [expr {$y + 0.13}]
label_at WL5 metal2 [expr {$wl5_x - 0.13}] [expr {16 * $pitch + 0.1}] [expr {$wl5_x + 0.13}] [expr {16 * $pitch + 0.3}]

# trim and precharge tracks
set ys [lsort -real $trim_rows(0)]
rect metal3 [expr {$trim0_x - 0.21}] [expr {[lindex $ys 0] - 0.21}] [expr {$trim0_x + 0.21}] [expr {[lindex $ys end] + 0.21}]
label_at TRIM0 metal3 [expr {$trim0_x - 0.15}] [lindex $ys 0] [expr {$trim0_x + 0.15}] [expr {[lindex $ys 0] + 0.2}]
set ys [lsort -real $trim_rows(1)]
vwire $trim1_x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
label_at TRIM1 metal2 [expr {$trim1_x - 0.13}] [expr {[lindex $ys 0] + 0.25}] [expr {$trim1_x + 0.13}] [expr {[lindex $ys 0] + 0.45}]
set ys [lsort -real $rpre_rows]
vwire $rpre_x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}]
label_at RPRE_N metal2 [expr {$rpre_x - 0.13}] [lindex $ys 0] [expr {$rpre_x + 0.13}] [expr {[lindex $ys 0] + 0.16}]

# supply and output ports
label_at VSS metal2 [expr {$vss_x - 0.13}] 1.0 [expr {$vss_x + 0.13}] 1.4
label_at VDD metal2 [expr {$vdd_x - 0.13}] [expr {$pitch + 0.3}] [expr {$vdd_x + 0.13}] [expr {$pitch + 0.7}]
label_at VVDD metal1 [expr {$sae_x + 1.2}] [expr {$sae_y + 4.05}] [expr {$sae_x + 1.8}] [expr {$sae_y + 4.33}]
label_at SAE metal1 [expr {$sae_x + 3.0}] [expr {$sae_y + 1.195}] [expr {$sae_x + 3.7}] [expr {$sae_y + 1.425}]

set index 1
foreach name {RWL RPRE_N TRIM0 TRIM1 SAE RBL1 RBL2 RBL3 RBL4 WL2 WL3 WL4 WL5 VDD VVDD VSS} {
    port $name index $index
    incr index
}

select top cell
save replica_column
quit -noprompt
