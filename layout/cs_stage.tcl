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
# 22 units in six columns. The lower right two slots hold the devices.
place sky130_fd_pr__cap_mim_m3_1 xcc2a 65.52 62.6 w 30 l 30 nx 4 ny 4 bconnect 0
place sky130_fd_pr__cap_mim_m3_1 xcc2b 164.7 78.4 w 30 l 30 nx 2 ny 3 bconnect 0

# The bottom plates are joined into one metal3 sheet (gcs), which leaves metal4
# to the top plates alone.
draw::rect metal3 0 0 131.04 125.2
draw::rect metal3 131.04 31.6 197.16 125.2
draw::rect metal4 0 125.8 197.16 127.8

# M2 AND REPLICA
# One row of 46 fingers on one diffusion: a dummy, 20 of M2, the 4 replica
# fingers, 20 of M2 and a dummy. Odd strips are sources.
set xn 152.0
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

# M2 gate up to the bottom plates
draw::stack metal1 metal3 [gate 1] [expr {$yn + 7.1}] [gate 20] [expr {$yn + 7.5}]
draw::stack metal1 metal3 [gate 25] [expr {$yn + 7.1}] [gate 44] [expr {$yn + 7.5}]
draw::rect metal3 [expr {[gate 1] - 0.3}] [expr {$yn + 7.0}] [expr {[gate 44] + 0.3}] 32.0

# GATE BIAS RESISTOR
# R_b2 as 8 series segments of 20 um. Both ends are at the top: gcs on the left, vbcs on the right.
set xr 176.0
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
draw::stack metal1 metal3 [expr {$x0 - 0.13}] [expr {$yr + 11.0}] [expr {$x0 + 0.13}] [expr {$yr + 11.9}]
draw::rect metal3 [expr {$x0 - 0.3}] [expr {$yr + 10.95}] [expr {$x0 + 0.3}] 32.0

set x7 [segment 7]
draw::contact via1 [expr {$x7 - 0.13}] [expr {$yr + 11.0}] [expr {$x7 + 0.13}] [expr {$yr + 11.9}]
draw::rect metal2 [expr {$x7 - 0.2}] [expr {$yr + 10.95}] [expr {$x7 + 0.2}] [expr {$yn + 8.4}]

# vbcs from the replica to the resistor and down to its pin
draw::rect metal2 [expr {$xn - 1.0}] [expr {$yn + 7.9}] 180.8 [expr {$yn + 8.4}]
draw::rect metal2 180.3 0 180.8 [expr {$yn + 8.4}]

# BLEED
set xp 185.0
set yp 19.0
place sky130_fd_pr__pfet_01v8 xmb $xp $yp w 17 l 1 nf 4 topc 0 botc 1 viagt 100 viagr 100

# sources strapped to the n-well ring at the top
foreach k {0 2 4} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal1 [expr {$x - 0.115}] [expr {$yp + 8.6}] [expr {$x + 0.115}] [expr {$yp + 9.1}]
}

# Sources up to a metal2 band over the ring, and vdd down a 1 um metal2 strap on the right.
# The bleed carries up to 0.35 mA, too much for the ring's 0.23 um metal1 sides.
foreach k {0 2 4} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal2 [expr {$x - 0.25}] [expr {$yp - 7.5}] [expr {$x + 0.25}] [expr {$yp + 10.6}]
    draw::contact via1 [expr {$x - 0.13}] [expr {$yp - 7.4}] [expr {$x + 0.13}] [expr {$yp + 8.2}]
}
draw::rect metal2 [expr {$xp - 2.83}] [expr {$yp + 9.6}] [expr {$xp + 4.6}] [expr {$yp + 10.6}]
draw::rect metal2 [expr {$xp + 3.6}] 0 [expr {$xp + 4.6}] [expr {$yp + 10.6}]

# drains
foreach k {1 3} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::rect metal2 [expr {$x - 0.25}] [expr {$yp - 7.5}] [expr {$x + 0.25}] [expr {$yp + 8.3}]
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
# One metal3 strap from both M2 drain bands across the resistor to the bleed drains
draw::rect metal3 [expr {[strip 2] - 0.2}] 23.5 [expr {$xp + 1.8}] 27.0
draw::contact via2 [strip 2] 23.7 [expr {$xn - 1.7}] 26.8
draw::contact via2 [expr {$xn + 1.7}] 23.7 [strip 44] 26.8
foreach k {1 3} {
    set x [expr {$xp + ($k - 2) * 1.29}]
    draw::contact via2 [expr {$x - 0.14}] 23.7 [expr {$x + 0.14}] 26.8
}
draw::rect metal3 171.2 0 172.0 23.5

# SUBSTRATE
draw::rect metal2 140.0 0 146.0 [expr {$yn - 6.0}]
draw::contact via1 140.2 [expr {$yn - 7.51}] 145.8 [expr {$yn - 7.25}]
draw::rect metal1 140.0 1.0 [expr {$xr - 3.53}] 2.0
draw::contact via1 140.2 1.1 145.8 1.9
draw::rect metal1 [expr {$xr - 3.76}] 1.0 [expr {$xr - 3.53}] [expr {$yr - 12.5}]

# PINS
draw::pin vdd metal2 [expr {$xp + 3.6}] 0 [expr {$xp + 4.6}] 1.0 1
draw::pin in metal4 97.0 125.8 100.0 127.8 2
draw::pin dcs metal3 171.2 0 172.0 1.0 3
draw::pin vbcs metal2 180.3 0 180.8 1.0 4
draw::pin vbp metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] 1.0 5
draw::pin vss metal2 140.0 0 146.0 1.0 6

draw::finish cs_stage $folder
