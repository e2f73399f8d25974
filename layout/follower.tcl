source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [file join [file dirname [info script]] .. build layout follower]]
draw::begin follower $folder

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

# The block is one row between vss on metal1 along the bottom edge and vdd on
# metal2 along the top edge, with gin on the left and out and vbsink on the right.
set width 47.5
set height 7.0

# FOLLOWER
# Even strips are out, odd strips vdd. At l = 0.15 the generator puts every
# other gate contact at the bottom, so the gate has a bar on each side.
set xf 3.6
set yf 3.8
place sky130_fd_pr__nfet_01v8_lvt xmf $xf $yf w 4 l 0.15 nf 10 viagb 100

proc follower_strip {k} {expr {$::xf + ($k - 5) * 0.48}}

# gate bars joined on the left edge
draw::rect metal1 0 [expr {$yf + 2.16}] [expr {$xf + 2.305}] [expr {$yf + 2.39}]
draw::rect metal1 0 [expr {$yf - 2.39}] [expr {$xf + 1.825}] [expr {$yf - 2.16}]
draw::rect metal1 0 [expr {$yf - 2.39}] 0.3 [expr {$yf + 2.39}]

# drains up to the vdd strap
draw::rect metal2 [expr {[follower_strip 1] - 0.2}] [expr {$yf + 0.15}] [expr {[follower_strip 9] + 0.2}] $height
for {set k 1} {$k <= 9} {incr k 2} {
    draw::contact via1 [expr {[follower_strip $k] - 0.13}] [expr {$yf + 0.25}] [expr {[follower_strip $k] + 0.13}] [expr {$yf + 1.9}]
}

# sources to the out band
for {set k 0} {$k <= 10} {incr k 2} {
    draw::contact via1 [expr {[follower_strip $k] - 0.13}] [expr {$yf - 1.75}] [expr {[follower_strip $k] + 0.13}] [expr {$yf - 0.3}]
}

# SINK
# Even strips are vss, odd strips out. Gate contacts all at the top.
set xs 27.1
set ys 3.645
place sky130_fd_pr__nfet_01v8 xms $xs $ys w 4 l 1 nf 30 topc 1 botc 0 viagb 100

proc sink_strip {k} {expr {$::xs + ($k - 15) * 1.29}}

# gate bar out to the right edge
draw::rect metal1 [sink_strip 0] [expr {$ys + 2.005}] $width [expr {$ys + 2.235}]

# sources down to the ring
for {set k 0} {$k <= 30} {incr k 2} {
    draw::rect metal1 [expr {[sink_strip $k] - 0.115}] 1.0 [expr {[sink_strip $k] + 0.115}] [expr {$ys - 2.1}]
}

# drains to the out band
for {set k 1} {$k <= 29} {incr k 2} {
    draw::contact via1 [expr {[sink_strip $k] - 0.13}] [expr {$ys - 2.0}] [expr {[sink_strip $k] + 0.13}] [expr {$ys + 1.3}]
}

# OUT BAND
draw::rect metal2 [expr {[follower_strip 0] - 0.2}] [expr {$yf - 1.8}] $width [expr {$yf - 0.25}]
draw::rect metal2 [expr {[sink_strip 1] - 0.2}] [expr {$ys - 2.05}] $width [expr {$ys + 1.35}]

# RAILS
# Both rings' bottom metal1 lies on the vss rail.
draw::rect metal1 0 0 $width 1.0
draw::rect metal2 0 [expr {$height - 1.0}] $width $height

# PINS
draw::pin vdd metal2 0 [expr {$height - 1.0}] $width $height 1
draw::pin vss metal1 0 0 $width 1.0 2
draw::pin gin metal1 0 [expr {$yf - 0.5}] 0.3 [expr {$yf + 0.5}] 3
draw::pin out metal2 [expr {$width - 0.5}] [expr {$yf - 1.8}] $width [expr {$yf - 0.25}] 4
draw::pin vbsink metal1 [expr {$width - 0.5}] [expr {$ys + 2.005}] $width [expr {$ys + 2.235}] 5

draw::finish follower $folder
