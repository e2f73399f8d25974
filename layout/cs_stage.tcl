source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [file join [file dirname [info script]] .. build layout cs_stage]]
draw::begin cs_stage $folder

# Places a generator with the centre of its bounding box at cx cy.
proc place {generator name cx cy args} {
    lassign [draw::device $generator $name 0 0 {*}$args] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# COUPLING CAPACITOR
# 11 stacked units of 30 x 30 um (3.65 pF each) match the 22 single units
# of 1.84 pF within 1 %. They sit in four columns of three rows, one slot
# left empty over M2. Odd columns are mirrored so that neighbouring columns
# face each other with the same plate and their metals merge.
set unit [draw::mim_stack 30 30]
set unit_w 35.82
set unit_h 30.81
set pitch_y 31.4
set columns 4
set rows 3
set empty {1 0}
set width [expr {$columns * $unit_w}]
set height [expr {($rows - 1) * $pitch_y + $unit_h}]

proc slot_used {column row} {
    expr {$column >= 0 && $column < $::columns && $row >= 0 && $row < $::rows && [list $column $row] ne $::empty}
}

# Paints a rectangle given in a unit's own coordinates (u along the unit, v up from its row).
proc unit_rect {layer column row u1 v1 u2 v2} {
    set x0 [expr {$column * $::unit_w}]
    set y0 [expr {$row * $::pitch_y}]
    if {$column % 2} {
        draw::rect $layer [expr {$x0 + $::unit_w - $u2}] [expr {$y0 + $v1}] [expr {$x0 + $::unit_w - $u1}] [expr {$y0 + $v2}]
    } else {
        draw::rect $layer [expr {$x0 + $u1}] [expr {$y0 + $v1}] [expr {$x0 + $u2}] [expr {$y0 + $v2}]
    }
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {![slot_used $column $row]} continue
        draw::place_cell $unit xcc2_${column}_$row [expr {$column * $unit_w}] [expr {$row * $pitch_y}]
        if {$column % 2} {
            select cell xcc2_${column}_$row
            sideways
            select clear
        }
    }
}

# Between rows: plate a joined on metal3 and metal5, plate b on metal4 and its
# metal5 strip, and one metal4 strip across the full width that joins plate b
# of every column. It passes 0.4 um clear of the plate a pads above and below,
# which sets the row pitch.
for {set row 0} {$row < $rows - 1} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    draw::rect metal4 0 [expr {$y0 + 30.95}] $width [expr {$y0 + 31.26}]
    for {set column 0} {$column < $columns} {incr column} {
        if {![slot_used $column [expr {$row + 1}]]} continue
        unit_rect metal4 $column $row 0.11 30.7 33.26 31.5
        unit_rect metal5 $column $row 0 30.7 1.6 31.5
        if {[slot_used $column $row]} {
            unit_rect metal3 $column $row 2.86 30.5 34.72 31.7
            unit_rect metal5 $column $row 3.28 30.2 35.73 32.0
        }
    }
}

# Facing pads (plate a) merged on metal5 where both columns hold a unit, and
# facing strips (plate b) on metal4. Plate a crosses under the facing strips on metal3.
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    foreach {left right} {0 1 2 3} {
        if {[slot_used $left $row] && [slot_used $right $row]} {
            set above [expr {[slot_used $left [expr {$row + 1}]] && [slot_used $right [expr {$row + 1}]]}]
            set below [expr {[slot_used $left [expr {$row - 1}]] || [slot_used $right [expr {$row - 1}]]}]
            set top [expr {$above ? $pitch_y + 0.495 : 30.315}]
            set bottom [expr {$below ? 30.2 - $pitch_y : 0.495}]
            set x [expr {$right * $unit_w}]
            draw::rect metal5 [expr {$x - 0.3}] [expr {$y0 + $bottom}] [expr {$x + 0.3}] [expr {$y0 + $top}]
        }
    }
    if {[slot_used 1 $row] && [slot_used 2 $row]} {
        set x [expr {2 * $unit_w}]
        draw::rect metal3 [expr {$x - 3.05}] [expr {$y0 + 0.205}] [expr {$x + 3.05}] [expr {$y0 + 30.605}]
    }
}
draw::rect metal4 [expr {2 * $unit_w - 0.25}] 0.005 [expr {2 * $unit_w + 0.25}] [expr {$height - 0.005}]

# M2 AND REPLICA
# One row of 46 fingers on one diffusion: a dummy, 20 of M2, the 4 replica
# fingers, 20 of M2 and a dummy. Odd strips are sources.
set xn 54.5
set yn 22.5
place sky130_fd_pr__nfet_01v8 xm2 $xn $yn w 13.5 l 0.5 nf 46 topc 1 botc 0 viagb 100

proc strip {k} {expr {$::xn + ($k - 23) * 0.79}}
proc gate {g} {expr {$::xn + ($g - 22.5) * 0.79}}

# gate bars
draw::rect metal1 [expr {[gate 1] - 0.23}] [expr {$yn + 6.755}] [expr {[gate 20] + 0.23}] [expr {$yn + 7.6}]
draw::rect metal1 [expr {[gate 21] - 0.23}] [expr {$yn + 6.755}] [expr {[gate 24] + 0.23}] [expr {$yn + 7.6}]
draw::rect metal1 [expr {[gate 25] - 0.23}] [expr {$yn + 6.755}] [expr {[gate 44] + 0.23}] [expr {$yn + 7.6}]

# end dummies tied to their source strips
draw::rect metal1 [expr {[strip 0] - 0.115}] [expr {$yn + 6.5}] [strip 1] [expr {$yn + 6.985}]
draw::rect metal1 [strip 45] [expr {$yn + 6.5}] [expr {[strip 46] + 0.115}] [expr {$yn + 6.985}]

# source band
draw::rect metal2 [expr {[strip 1] - 0.2}] [expr {$yn - 6.6}] [expr {[strip 45] + 0.2}] [expr {$yn - 1.0}]
for {set k 1} {$k <= 45} {incr k 2} {
    draw::contact via1 [expr {[strip $k] - 0.13}] [expr {$yn - 6.5}] [expr {[strip $k] + 0.13}] [expr {$yn - 1.1}]
}

# drain bands, one each side of the replica
draw::rect metal2 [expr {[strip 2] - 0.2}] [expr {$yn + 0.9}] [expr {$xn - 1.5}] [expr {$yn + 6.4}]
draw::rect metal2 [expr {$xn + 1.5}] [expr {$yn + 0.9}] [expr {[strip 44] + 0.2}] [expr {$yn + 6.4}]
foreach k {2 4 6 8 10 12 14 16 18 20 26 28 30 32 34 36 38 40 42 44} {
    draw::contact via1 [expr {[strip $k] - 0.13}] [expr {$yn + 1.0}] [expr {[strip $k] + 0.13}] [expr {$yn + 6.3}]
}

# replica drains and gate
draw::rect metal2 [expr {$xn - 1.0}] [expr {$yn - 0.6}] [expr {$xn + 1.0}] [expr {$yn + 8.4}]
foreach k {22 24} {
    draw::contact via1 [expr {[strip $k] - 0.13}] [expr {$yn - 0.5}] [expr {[strip $k] + 0.13}] [expr {$yn + 6.3}]
}
draw::contact via1 [expr {$xn - 0.5}] [expr {$yn + 7.1}] [expr {$xn + 0.5}] [expr {$yn + 7.5}]

# M2 gate up to plate b, through the empty slot to the unit above it
draw::stack metal1 metal3 [gate 1] [expr {$yn + 7.1}] [gate 20] [expr {$yn + 7.5}]
draw::stack metal1 metal3 [gate 25] [expr {$yn + 7.1}] [gate 44] [expr {$yn + 7.5}]
# The band keeps 1.34 um from the unit's capacitor above (capm.11).
draw::rect metal3 [expr {[gate 1] - 0.3}] [expr {$yn + 7.0}] [expr {[gate 44] + 0.3}] [expr {$yn + 7.7}]
draw::contact via3 [gate 5] [expr {$yn + 7.16}] [gate 40] [expr {$yn + 7.48}]
draw::rect metal4 [expr {[gate 5] - 0.065}] [expr {$yn + 7.095}] [expr {[gate 40] + 0.065}] [expr {$pitch_y + 0.1}]

# GATE BIAS RESISTOR
# R_b2 as 8 series segments of 20 um. Both ends are at the top: gcs on the left, vbcs on the right.
# From here on the devices lie under a unit, so their wiring stays on metal1 and metal2.
set xr [expr {$xn + 24.0}]
set yr 17.4
place sky130_fd_pr__res_high_po_0p35 xrb2 $xr $yr w 0.35 l 20 nx 8 viagl 100

proc segment {i} {expr {$::xr + ($i - 3.5) * 0.83}}

foreach i {1 3 5} {
    draw::rect metal1 [expr {[segment $i] - 0.125}] [expr {$yr + 11.5}] [expr {[segment [expr {$i + 1}]] + 0.125}] [expr {$yr + 12.05}]
}
foreach i {0 2 4 6} {
    draw::rect metal1 [expr {[segment $i] - 0.125}] [expr {$yr - 12.05}] [expr {[segment [expr {$i + 1}]] + 0.125}] [expr {$yr - 11.5}]
}

set x0 [segment 0]
draw::contact via1 [expr {$x0 - 0.13}] [expr {$yr + 11.0}] [expr {$x0 + 0.13}] [expr {$yr + 11.9}]
draw::rect metal2 [expr {$x0 - 0.2}] [expr {$yr + 10.95}] [expr {$x0 + 0.2}] [expr {$yn + 7.55}]
draw::rect metal2 [gate 44] [expr {$yn + 7.05}] [expr {$x0 + 0.2}] [expr {$yn + 7.55}]

set x7 [segment 7]
draw::contact via1 [expr {$x7 - 0.13}] [expr {$yr + 11.0}] [expr {$x7 + 0.13}] [expr {$yr + 11.9}]
draw::rect metal2 [expr {$x7 - 0.2}] [expr {$yr + 10.95}] [expr {$x7 + 0.2}] [expr {$yn + 8.4}]

# vbcs from the replica to the resistor and down to its pin on metal1, which
# leaves metal2 free for the bleed drains below
set xv [expr {$xn + 28.3}]
draw::rect metal2 [expr {$xn - 1.0}] [expr {$yn + 7.9}] [expr {$xv + 0.5}] [expr {$yn + 8.4}]
draw::contact via1 [expr {$xv + 0.12}] [expr {$yn + 8.02}] [expr {$xv + 0.38}] [expr {$yn + 8.28}]
draw::rect metal1 $xv 0 [expr {$xv + 0.5}] [expr {$yn + 8.4}]

# BLEED
set xp [expr {$xn + 33.0}]
set yp 19.0
place sky130_fd_pr__pfet_01v8 xmb $xp $yp w 17 l 1 nf 4 topc 0 botc 1 viagt 100 viagr 100

# sources strapped to the n-well ring at the top
foreach k {0 2 4} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal1 [expr {$x - 0.115}] [expr {$yp + 8.6}] [expr {$x + 0.115}] [expr {$yp + 9.1}]
}

# Sources up to a metal2 band over the ring, and vdd down a 1 um metal2 strap on the right.
# The bleed carries up to 0.35 mA, too much for the ring's 0.23 um metal1 sides.
# The source straps stop short of the bottom, where the drains meet under them.
foreach k {0 2 4} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal2 [expr {$x - 0.25}] [expr {$yp - 5.0}] [expr {$x + 0.25}] [expr {$yp + 10.6}]
    draw::contact via1 [expr {$x - 0.13}] [expr {$yp - 4.9}] [expr {$x + 0.13}] [expr {$yp + 8.2}]
}
draw::rect metal2 [expr {$xp - 2.83}] [expr {$yp + 9.6}] [expr {$xp + 4.6}] [expr {$yp + 10.6}]
draw::rect metal2 [expr {$xp + 3.6}] 0 [expr {$xp + 4.6}] [expr {$yp + 10.6}]

# drains
foreach k {1 3} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal2 [expr {$x - 0.25}] [expr {$yp - 9.4}] [expr {$x + 0.25}] [expr {$yp + 8.3}]
    draw::contact via1 [expr {$x - 0.13}] [expr {$yp - 7.4}] [expr {$x + 0.13}] [expr {$yp + 8.2}]
}

# gate
draw::rect metal1 [expr {$xp - 2.415}] [expr {$yp - 8.755}] [expr {$xp + 2.415}] [expr {$yp - 8.525}]
draw::rect metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] [expr {$yp - 8.525}]

# well ring tied to the vdd strap. The ring's top and side straps leave a
# metal1 notch at their corner, which is filled.
draw::rect metal1 [expr {$xp + 2.9}] [expr {$yp + 9.04}] [expr {$xp + 3.265}] [expr {$yp + 9.27}]
draw::rect metal1 [expr {$xp + 3.035}] 0 [expr {$xp + 4.6}] [expr {$yp - 9.1}]
draw::contact via1 [expr {$xp + 3.7}] 0.2 [expr {$xp + 4.5}] [expr {$yp - 9.3}]

# DRAIN NODE
# The two M2 drain bands are joined on metal3 over the replica. The right band
# runs on to a metal2 riser down to the pin, and a band under the bleed's
# source straps takes in its drains.
# The riser above the bleed band carries both the bleed and the pin current, up to
# 0.7 mA, so it is 1.4 um wide.
set xd [expr {$xn + 18.6}]
draw::rect metal3 [expr {[strip 2] - 0.2}] 23.5 [expr {[strip 44] + 0.2}] 27.0
draw::contact via2 [strip 2] 23.7 [expr {$xn - 1.7}] 26.8
draw::contact via2 [expr {$xn + 1.7}] 23.7 [strip 44] 26.8
draw::rect metal2 [strip 44] [expr {$yn + 0.9}] [expr {$xd + 1.4}] [expr {$yn + 6.4}]
draw::rect metal2 $xd 0 [expr {$xd + 1.4}] [expr {$yn + 6.4}]
draw::rect metal2 $xd [expr {$yp - 9.4}] [expr {$xp + 1.54}] [expr {$yp - 8.2}]

# SUBSTRATE
set xs [expr {$xn - 12.0}]
draw::rect metal2 $xs 0 [expr {$xs + 6.0}] [expr {$yn - 6.0}]
draw::contact via1 [expr {$xs + 0.2}] [expr {$yn - 7.51}] [expr {$xs + 5.8}] [expr {$yn - 7.25}]
draw::rect metal1 $xs 1.0 [expr {$xr - 3.53}] 2.0
draw::contact via1 [expr {$xs + 0.2}] 1.1 [expr {$xs + 5.8}] 1.9
draw::rect metal1 [expr {$xr - 3.76}] 1.0 [expr {$xr - 3.53}] [expr {$yr - 12.5}]

# PINS
draw::pin vdd metal2 [expr {$xp + 3.6}] 0 [expr {$xp + 4.6}] 1.0 1
draw::rect metal3 10.0 [expr {$height - 0.4}] 13.0 $height
draw::pin in metal3 10.0 [expr {$height - 0.4}] 13.0 $height 2
draw::pin dcs metal2 $xd 0 [expr {$xd + 1.4}] 1.0 3
draw::pin vbcs metal1 $xv 0 [expr {$xv + 0.5}] 1.0 4
draw::pin vbp metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] 1.0 5
draw::pin vss metal2 $xs 0 [expr {$xs + 6.0}] 1.0 6

draw::finish cs_stage $folder
