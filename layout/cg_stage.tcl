source [file join [file dirname [info script]] common.tcl]

set cell cg_stage
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# Via1 on every other source/drain stripe of a finger array, from stripe first,
# over the height y1 to y2. Stripes sit 0.145 um in from the array's edge.
proc stripes {box pitch first y1 y2} {
    lassign $box x1 - x2
    for {set x [expr {$x1 + 0.145 + $first * $pitch}]} {$x < $x2} {set x [expr {$x + 2 * $pitch}]} {
        draw::contact via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# One-finger dummy beside an array, diffusion level with it and 0.3 um away.
# Its gate contact is on top, where a metal1 plate ties gate and stripes to the tap at reach.
proc dummy {name l side box reach} {
    lassign $box x1 y1 x2 y2
    set width [expr {$l + 0.58}]
    set x [expr {$side eq "left" ? $x1 - 0.3 - $width : $x2 + 0.3}]
    set placed [draw::device sky130_fd_pr__nfet_01v8 $name $x [expr {$y1 + 0.31}] \
        w 10 l $l nf 1 guard 0 topc 1 botc 0]
    lassign $placed dx1 dy1 dx2 dy2
    set top [expr {$dy2 - 0.05}]
    if {$side eq "left"} {
        draw::rect metal1 $reach [expr {$top - 1.545}] [expr {$dx2 - 0.03}] $top
    } else {
        draw::rect metal1 [expr {$dx1 + 0.03}] [expr {$top - 1.545}] $reach $top
    }
}

# FINGER ARRAYS
# M1 sits over M3 so that the in node is one short metal2 plate between them.
# Gate contacts are on the bottom edge only, which keeps vbcg clear of dcg.
set y3 0.0              ;# cell centre lines
set y1 11.6
set m3 [draw::device sky130_fd_pr__nfet_01v8 xm3 -10.465 [expr {$y3 - 5.285}] w 10 l 1 nf 16 guard 0 topc 0 botc 1]
set m1 [draw::device sky130_fd_pr__nfet_01v8 xm1 -9.625 [expr {$y1 - 5.285}] w 10 l 0.5 nf 24 guard 0 topc 0 botc 1]

# DEGENERATION
# Bottom heads (sdeg) level with the M3 source strap, top heads to the ring.
lassign [draw::device sky130_fd_pr__res_high_po_1p41 xrdeg 13.06 [expr {$y3 - 5.695}] w 1.41 l 58 nx 4 \
    viagl 100 viagr 100 viagt 100 viagb 100] left bottom right top
set xr [expr {($left + $right) / 2.0}]
set yr [expr {($bottom + $top) / 2.0}]

# The generator leaves metal1 slivers under 0.14 um at the ring corners: fill them.
foreach sx {-1 1} {
    foreach sy {-1 1} {
        draw::rect metal1 [expr {$xr + $sx * 3.99}] [expr {$yr + $sy * 31.53}] [expr {$xr + $sx * 4.22}] [expr {$yr + $sy * 31.76}]
    }
}
draw::rect metal1 [expr {$xr - 3.49}] [expr {$yr + 29.5}] [expr {$xr + 3.49}] [expr {$yr + 31.6}]
for {set index 0} {$index < 4} {incr index} {
    set x [expr {$xr - 2.835 + 1.89 * $index}]
    draw::contact via1 [expr {$x - 0.5}] [expr {$yr - 30.6}] [expr {$x + 0.5}] [expr {$yr - 29.4}]
}

# TAPS AND DUMMIES
# Left tap strip, broken where the gate lines leave. The degeneration ring is the right tap.
proc tap {x1 y1 x2 y2} {
    draw::rect psubdiff $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    draw::rect psubdiffcont $x1 $y1 $x2 $y2
    draw::contact mcon $x1 $y1 $x2 $y2
}
tap -13.0 [expr {$y3 - 4.5}] -12.83 [expr {$y1 - 6.0}]
tap -13.0 [expr {$y1 - 4.5}] -12.83 [expr {$y1 + 5.5}]
set ring [expr {$xr - 4.1}]

dummy xd3l 1 left $m3 -12.9
dummy xd3r 1 right $m3 $ring
dummy xd1l 0.5 left $m1 -12.9
dummy xd1r 0.5 right $m1 $ring
draw::rect metal1 -13.06 [expr {$y1 + 5.5}] $ring [expr {$y1 + 6.1}]

# GATE LINES
draw::rect metal1 -14.0 [expr {$y3 - 5.6}] [expr {[lindex $m3 2] - 0.3}] [expr {$y3 - 5.005}]
draw::rect metal1 -14.0 [expr {$y1 - 5.6}] [expr {[lindex $m1 2] - 0.3}] [expr {$y1 - 5.005}]

# DRAIN AND SOURCE STRAPS
# in: M3 drains (odd stripes) and M1 sources (even stripes)
stripes $m3 1.29 1 [expr {$y3 + 3.6}] [expr {$y3 + 4.9}]
stripes $m1 0.79 0 [expr {$y1 - 4.7}] [expr {$y1 - 3.4}]
draw::rect metal2 [lindex $m3 0] [expr {$y3 + 3.5}] [lindex $m3 2] [expr {$y1 - 6.1}]
draw::rect metal2 [lindex $m3 0] [expr {$y1 - 4.8}] [lindex $m3 2] [expr {$y1 - 3.3}]
draw::rect metal2 [expr {[lindex $m1 2] + 0.2}] [expr {$y3 + 3.5}] [lindex $m3 2] [expr {$y1 - 3.3}]

# dcg: M1 drains
stripes $m1 0.79 1 [expr {$y1 + 3.6}] [expr {$y1 + 4.9}]
draw::rect metal2 [lindex $m1 0] [expr {$y1 + 3.5}] [lindex $m1 2] [expr {$y1 + 5.0}]

# sdeg: M3 sources, run across the ring to the bottom heads
stripes $m3 1.29 0 [expr {$y3 - 4.7}] [expr {$y3 - 3.4}]
draw::rect metal2 [lindex $m3 0] [expr {$y3 - 4.8}] [expr {$xr + 3.55}] [expr {$y3 - 3.3}]

# PINS
draw::pin in metal2 -2.0 [expr {$y1 - 4.6}] 2.0 [expr {$y1 - 3.5}] 1
draw::pin dcg metal2 -2.0 [expr {$y1 + 3.7}] 2.0 [expr {$y1 + 4.8}] 2
draw::pin vbcg metal1 -14.0 [expr {$y1 - 5.6}] -13.4 [expr {$y1 - 5.005}] 3
draw::pin vbsrc metal1 -14.0 [expr {$y3 - 5.6}] -13.4 [expr {$y3 - 5.005}] 4
draw::pin vss metal1 -13.06 [expr {$y1 - 1.0}] -12.77 [expr {$y1 + 1.0}] 5

draw::finish $cell $folder
