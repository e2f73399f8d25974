source [file join [file dirname [info script]] common.tcl]

set cell cg_stage
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# Via1 on every other source/drain stripe of a finger array, from stripe first
# up to stripe last, over the height y1 to y2. Stripes sit 0.145 um in from the array's edge.
proc stripe {box pitch index} {
    expr {[lindex $box 0] + 0.145 + $index * $pitch}
}

proc stripes {box pitch first last y1 y2} {
    for {set index $first} {$index <= $last} {incr index 2} {
        set x [stripe $box $pitch $index]
        draw::contact via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Ties the end finger beside stripe outer to the stripe inner: its gate pad at the bottom
# joins the outer stripe, and both stripes join at the top.
proc dummy {box pitch outer inner centre} {
    set xo [stripe $box $pitch $outer]
    set xi [stripe $box $pitch $inner]
    if {$outer < $inner} {
        draw::rect metal1 [expr {$xo - 0.115}] [expr {$centre - 5.235}] [expr {$xi - 0.165}] [expr {$centre - 5.005}]
    } else {
        draw::rect metal1 [expr {$xi + 0.165}] [expr {$centre - 5.235}] [expr {$xo + 0.115}] [expr {$centre - 5.005}]
    }
    draw::rect metal1 [expr {$xo - 0.115}] [expr {$centre - 5.235}] [expr {$xo + 0.115}] [expr {$centre - 4.785}]
    draw::rect metal1 [expr {min($xo, $xi) - 0.115}] [expr {$centre + 4.95}] [expr {max($xo, $xi) + 0.115}] [expr {$centre + 5.3}]
}

# Gate pads of fingers first to last, joined along the bottom and run out to the left
# below the dummies' pads.
proc gates {box pitch first last centre} {
    set x1 [expr {[stripe $box $pitch $first] + 0.165}]
    set x2 [expr {[stripe $box $pitch [expr {$last + 1}]] - 0.165}]
    draw::rect metal1 $x1 [expr {$centre - 5.6}] $x2 [expr {$centre - 5.005}]
    draw::rect metal1 -14.0 [expr {$centre - 5.95}] $x2 [expr {$centre - 5.6}]
}

# FINGER ARRAYS
# M1 sits over M3 so that the in node is one short metal2 plate between them.
# Each array has a dummy finger at each end on its own diffusion, tied off as a shorted device.
# Gate contacts are on the bottom edge only, which keeps vbcg clear of dcg.
set y3 0.0              ;# cell centre lines
set y1 11.6
set m3 [draw::device sky130_fd_pr__nfet_01v8 xm3 -11.755 [expr {$y3 - 5.285}] w 10 l 1 nf 18 guard 0 topc 0 botc 1]
set m1 [draw::device sky130_fd_pr__nfet_01v8 xm1 -10.415 [expr {$y1 - 5.285}] w 10 l 0.5 nf 26 guard 0 topc 0 botc 1]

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

# TAPS
# Left tap strip, broken where the gate lines leave. The degeneration ring is the right tap.
proc tap {x1 y1 x2 y2} {
    draw::rect psubdiff $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    draw::rect psubdiffcont $x1 $y1 $x2 $y2
    draw::contact mcon $x1 $y1 $x2 $y2
}
tap -13.0 [expr {$y3 - 4.5}] -12.83 [expr {$y1 - 6.4}]
tap -13.0 [expr {$y1 - 4.5}] -12.83 [expr {$y1 + 5.5}]
set ring [expr {$xr - 4.1}]
draw::rect metal1 -13.06 [expr {$y1 + 5.5}] $ring [expr {$y1 + 6.1}]

# DUMMIES AND GATE LINES
dummy $m3 1.29 0 1 $y3
dummy $m3 1.29 18 17 $y3
dummy $m1 0.79 0 1 $y1
dummy $m1 0.79 26 25 $y1
gates $m3 1.29 1 16 $y3
gates $m1 0.79 1 24 $y1

# DRAIN AND SOURCE STRAPS
# in: M3 drains (even stripes) and M1 sources (odd stripes)
stripes $m3 1.29 2 16 [expr {$y3 + 3.6}] [expr {$y3 + 4.9}]
stripes $m1 0.79 1 25 [expr {$y1 - 4.7}] [expr {$y1 - 3.4}]
draw::rect metal2 [lindex $m3 0] [expr {$y3 + 3.5}] [lindex $m3 2] [expr {$y1 - 6.1}]
draw::rect metal2 [lindex $m3 0] [expr {$y1 - 4.8}] [lindex $m3 2] [expr {$y1 - 3.3}]
draw::rect metal2 [expr {[lindex $m1 2] + 0.2}] [expr {$y3 + 3.5}] [lindex $m3 2] [expr {$y1 - 3.3}]

# dcg: M1 drains
stripes $m1 0.79 2 24 [expr {$y1 + 3.6}] [expr {$y1 + 4.9}]
draw::rect metal2 [lindex $m1 0] [expr {$y1 + 3.5}] [lindex $m1 2] [expr {$y1 + 5.0}]

# sdeg: M3 sources, run across the ring to the bottom heads
stripes $m3 1.29 1 17 [expr {$y3 - 4.7}] [expr {$y3 - 3.4}]
draw::rect metal2 [lindex $m3 0] [expr {$y3 - 4.8}] [expr {$xr + 3.55}] [expr {$y3 - 3.3}]

# PINS
draw::pin in metal2 -2.0 [expr {$y1 - 4.6}] 2.0 [expr {$y1 - 3.5}] 1
draw::pin dcg metal2 -2.0 [expr {$y1 + 3.7}] 2.0 [expr {$y1 + 4.8}] 2
draw::pin vbcg metal1 -14.0 [expr {$y1 - 5.95}] -13.4 [expr {$y1 - 5.6}] 3
draw::pin vbsrc metal1 -14.0 [expr {$y3 - 5.95}] -13.4 [expr {$y3 - 5.6}] 4
draw::pin vss metal1 -13.06 [expr {$y1 - 1.0}] -12.77 [expr {$y1 + 1.0}] 5

draw::finish $cell $folder
