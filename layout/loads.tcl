source [file join [file dirname [info script]] common.tcl]

set cell loads
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# RESISTOR ROW
# Columns 0 to 10 hold D A A A B A B A A A D (A in R_CG, B in R_CS, D dummy),
# so both loads share one centroid.
lassign [draw::device sky130_fd_pr__res_high_po_2p85 xr 0 0 w 2.85 l 10.15 nx 11 \
    viagl 100 viagr 100 viagt 100 viagb 100] x1 y1 x2 y2
set xc [expr {($x1 + $x2) / 2.0}]
set yc [expr {($y1 + $y2) / 2.0}]
set pitch 3.33
set reach 1.0           ;# half width of the straps on each head

# The generator leaves metal1 slivers under 0.14 um at the ring corners: fill them.
foreach sx {-1 1} {
    foreach sy {-1 1} {
        draw::rect metal1 [expr {$xc + $sx * 18.525}] [expr {$yc + $sy * 7.605}] [expr {$xc + $sx * 18.755}] [expr {$yc + $sy * 7.835}]
    }
}

proc column {index} {
    expr {$::xc + ($index - 5) * $::pitch}
}

# Three metal2 tracks cross each row of heads, track 1 farthest from the bodies
proc track {side index} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set centre [expr {$::yc + $sign * (7.395 - 0.65 * $index)}]
    list [expr {$centre - 0.25}] [expr {$centre + 0.25}]
}

# STRAPS
# Joins the heads of the listed columns along one track.
proc strap {side index columns} {
    lassign [track $side $index] bottom top
    foreach column $columns {
        set x [column $column]
        draw::contact via1 [expr {$x - 0.9}] [expr {$bottom + 0.12}] [expr {$x + 0.9}] [expr {$top - 0.12}]
    }
    set left [expr {[column [lindex $columns 0]] - $::reach}]
    set right [expr {[column [lindex $columns end]] + $::reach}]
    draw::rect metal2 $left $bottom $right $top
}

# Ties the heads of the listed columns to the vdd rail on that side.
proc supply {side columns} {
    lassign [track $side 1] bottom top
    set rail [expr {$side eq "top" ? $::yc + 8.2 : $::yc - 8.2}]
    foreach column $columns {
        set x [column $column]
        draw::contact via1 [expr {$x - 0.9}] [expr {$bottom + 0.12}] [expr {$x + 0.9}] [expr {$top - 0.12}]
        draw::rect metal2 [expr {$x - $::reach}] [expr {min($bottom, $rail)}] [expr {$x + $::reach}] [expr {max($top, $rail)}]
    }
}

# VDD RAILS
set left [expr {$xc - 19.2}]
set right [expr {[column 10] + $reach}]
draw::rect metal2 $left [expr {$yc + 7.2}] $right [expr {$yc + 8.2}]
draw::rect metal2 $left [expr {$yc - 8.2}] $right [expr {$yc - 7.2}]
draw::rect metal2 $left [expr {$yc - 8.2}] [expr {$left + 1.0}] [expr {$yc + 8.2}]

# R_CG
supply top {1}
strap bottom 2 {1 2}
strap top 2 {2 3}
strap bottom 2 {3 5}
strap top 2 {5 7}
strap bottom 2 {7 8}
strap top 2 {8 9}

# R_CS
# The series strap carries all of the R_CS current, so a 1 um metal3 strap doubles its metal2 track.
supply top {4}
strap bottom 3 {4 6}
lassign [track bottom 3] bottom top
set middle [expr {($bottom + $top) / 2.0}]
foreach column {4 6} {
    set x [column $column]
    draw::contact via2 [expr {$x - 0.8}] [expr {$middle - 0.14}] [expr {$x + 0.8}] [expr {$middle + 0.14}]
}
draw::rect metal3 [expr {[column 4] - 1.0}] [expr {$middle - 0.5}] [expr {[column 6] + 1.0}] [expr {$middle + 0.5}]

# DUMMIES
supply top {0 10}
supply bottom {0 10}

# OUTPUTS
# dcg and dcs leave on metal3 over the rails.
lassign [track bottom 1] bottom top
set x [column 9]
draw::stack metal1 metal3 [expr {$x - 0.9}] [expr {$bottom + 0.12}] [expr {$x + 0.9}] [expr {$top - 0.12}]
draw::rect metal3 [expr {$x - 0.5}] [expr {$yc - 9.2}] [expr {$x + 0.5}] $top
set dcg [list [expr {$x - 0.5}] [expr {$yc - 9.2}] [expr {$x + 0.5}] [expr {$yc - 8.4}]]

lassign [track top 1] bottom top
set x [column 6]
draw::stack metal1 metal3 [expr {$x - 0.9}] [expr {$bottom + 0.12}] [expr {$x + 0.9}] [expr {$top - 0.12}]
draw::rect metal3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$yc + 9.2}]
set dcs [list [expr {$x - 0.5}] [expr {$yc + 8.4}] [expr {$x + 0.5}] [expr {$yc + 9.2}]]

# PINS
draw::pin vdd metal2 $left [expr {$yc + 7.2}] [expr {$left + 1.0}] [expr {$yc + 8.2}] 1
draw::pin dcg metal3 {*}$dcg 2
draw::pin dcs metal3 {*}$dcs 3
draw::pin vss metal1 [expr {$xc + 18.53}] [expr {$yc - 2.0}] [expr {$xc + 18.75}] [expr {$yc + 2.0}] 4

draw::finish $cell $folder
