source [file join [file dirname [info script]] common.tcl]

set cell tgc_stage
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# Moves a placed cell so that the centre of its bounding box is at cx cy.
proc centre {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

proc place {generator name cx cy args} {
    draw::device $generator $name 0 0 {*}$args
    centre $name $cx $cy
}

# MOS DEVICES
# Every gate is contacted at both ends. Under 0.3 um the kit alternates the
# contacts between the ends, so both gate bars are joined inside the ring, on
# the left or, for a device of the string's mirrored half, on the right.
proc mos {generator name cx cy w l nf ring {joiner left}} {
    set tap [expr {$ring eq "bottom" ? "viagb" : "viagt"}]
    place $generator $name $cx $cy w $w l $l nf $nf topc 1 botc 1 $tap 100
    set p [expr {$l < 0.3 ? 0.48 : $l + 0.29}]
    set h [expr {$w / 2.0}]
    set inner [expr {[string match *pfet* $generator] ? 0.19 : 0.145}]
    set ::device($name) [list $cx $cy $h $p $nf $inner]

    set half [expr {max($l / 2.0, 0.18)}]
    set left [expr {$cx + (0.5 - $nf / 2.0) * $p - $half}]
    set right [expr {$cx + ($nf / 2.0 - 0.5) * $p + $half}]
    set joined [expr {$l < 0.3 && $nf > 1}]
    if {$joined && $joiner eq "left"} {
        set left [expr {$cx - $nf * $p / 2.0 - 0.505}]
        draw::rect metal1 $left [expr {$cy - $h - $inner - 0.26}] [expr {$left + 0.23}] [expr {$cy + $h + $inner + 0.26}]
    } elseif {$joined} {
        set right [expr {$cx + $nf * $p / 2.0 + 0.505}]
        draw::rect metal1 [expr {$right - 0.23}] [expr {$cy - $h - $inner - 0.26}] $right [expr {$cy + $h + $inner + 0.26}]
    }
    draw::rect metal1 $left [expr {$cy + $h + $inner}] $right [expr {$cy + $h + $inner + 0.26}]
    draw::rect metal1 $left [expr {$cy - $h - $inner - 0.26}] $right [expr {$cy - $h - $inner}]
}

proc strip {name k} {
    lassign $::device($name) cx cy h p nf
    expr {$cx + ($k - $nf / 2.0) * $p}
}

# Vias on the even or odd strips, under a metal2 band over the lower or upper
# half of the device, stretched to every x in reach. Returns the band.
proc band {name half parity {reach {}}} {
    lassign $::device($name) cx cy h p nf
    if {$half eq "lower"} {
        set y1 [expr {$cy - $h + 0.06}]
        set y2 [expr {$cy - 0.08}]
    } else {
        set y1 [expr {$cy + 0.08}]
        set y2 [expr {$cy + $h - 0.06}]
    }
    set xs {}
    for {set k [expr {$parity eq "even" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set x [strip $name $k]
        lappend xs $x
        draw::rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        draw::rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs {*}$reach] - 0.18}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs {*}$reach] + 0.18}]
    draw::rect metal2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# y of the centre of a gate bar
proc bar {name side} {
    lassign $::device($name) cx cy h p nf inner
    expr {$cy + ($side eq "top" ? 1 : -1) * ($h + $inner + 0.13)}
}

# via1 on a gate bar with its metal2 pad
proc gate_via {name side x} {
    set y [bar $name $side]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    return $y
}

# via2 columns from a band to a metal3 track
proc tap {x_list y1 y2} {
    foreach x $x_list {
        draw::rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}

# Stack of contacts at one point, with a metal3 pad big enough on its own
proc lift {bottom top x y} {
    draw::stack $bottom $top [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
}

# RESISTORS
# Placed by the bottom of the ring, whose metal1 bar then lies on bottom..bottom+0.23.
proc resistor {generator name cx bottom w l {nx 1}} {
    set cy [expr {$bottom + $l / 2.0 + 2.76}]
    place $generator $name $cx $cy w $w l $l nx $nx viagb 100
    return [list [expr {$cy - $l / 2.0 - 2.05}] [expr {$cy - $l / 2.0 + 0.055}] \
        [expr {$cy + $l / 2.0 - 0.055}] [expr {$cy + $l / 2.0 + 2.05}]]
}

proc rail {y x1 x2} {
    draw::rect metal1 [expr {$x1 - 0.3}] [expr {$y - 0.17}] $x2 [expr {$y + 0.23}]
}

# FLOORPLAN
set width 143.0
set x_mid [expr {$width / 2.0}]
set slice 9.7
set x_spine_vss -1.0
set x_spine_vdd -2.0
set y_switch 28.0
set y_dummy 35.2
set y_string 42.4
set y_cap 47.0     ;# 1.5 um higher than the string needs, which cuts the plates' coupling to the t_d lines by 40 %
set y_tail1 54.7
set y_tail2 60.4
set y_pair 66.1
set y_top 84.1
set y_bias [expr {$y_tail2 + 4.0}]
set y_source [expr {$y_pair + 5.0}]
set cy_load [expr {$y_top - 4.8}]

# DEGENERATION STRING, SWITCHES AND DUMMIES
# Slices from the left: 7g to 1g, 0g, 0s, 1s to 7s. Each switch slice holds its
# segment, its switch and the two dummies, with the two nodes on metal3 at its edges.
set lengths {4.575 3.805 5.925 3.925 6.215 9.575 14.375 20.93}
set units {2 2 2 1 1 1 1 1}
set pitch 1.89     ;# stripe pitch of the generator's nx
set slices {}
for {set k 7} {$k >= 1} {incr k -1} {
    lappend slices [list $k g [expr {$slice * (7 - $k)}] $slice]
}
lappend slices [list 0 g [expr {7 * $slice}] 3.6]
lappend slices [list 0 s [expr {7 * $slice + 3.6}] 3.6]
for {set k 1} {$k <= 7} {incr k} {
    lappend slices [list $k s [expr {7 * $slice + 7.2 + $slice * ($k - 1)}] $slice]
}

set cy_switch [expr {$y_switch + 3.4}]
set cy_dummy [expr {$y_dummy + 3.4}]
set boundaries {}
foreach entry $slices {
    lassign $entry k side x0 span
    set x1 [expr {$x0 + $span}]
    set l [lindex $lengths $k]

    # Segment: bottom heads to the outer edge, top heads down the inner edge. The s half is
    # a mirror image, so that the t_d bars below see the same strap on either side.
    # Parts 0 to 2 are two stripes of one generator, strapped in parallel at both heads.
    set count [lindex $units $k]
    set spread [expr {($count - 1) * $pitch}]
    if {$side eq "g"} {
        lassign [list $x0 $x1 1] outer inner direction
    } else {
        lassign [list $x1 $x0 -1] outer inner direction
    }
    if {$k > 0} {
        set xr [expr {$outer + $direction * (3.0 + $spread / 2.0)}]
    } else {
        set xr [expr {$inner - $direction * 2.8}]
    }
    set near [expr {$xr - $direction * $spread / 2.0}]
    set far [expr {$xr + $direction * $spread / 2.0}]
    lassign [resistor sky130_fd_pr__res_high_po_1p41 xr$k$side $xr $y_string 1.41 $l $count] b1 b2 t1 t2
    draw::contact via1 [expr {min($near, $far) - 0.5}] [expr {$b1 + 0.29}] [expr {max($near, $far) + 0.5}] [expr {$b2 - 0.16}]
    draw::rect metal2 [expr {min($outer - $direction * 0.25, $far + $direction * 0.55)}] [expr {$b1 + 0.19}] \
        [expr {max($outer - $direction * 0.25, $far + $direction * 0.55)}] [expr {$b2 - 0.11}]
    if {$k == 0} {
        set centre($side) [list $near $t1 $t2]
        continue
    }
    draw::contact via1 [expr {min($near, $far) - 0.5}] [expr {$t1 + 0.2}] [expr {max($near, $far) + 0.5}] [expr {$t2 - 0.2}]
    draw::rect metal2 [expr {min($near - $direction * 0.55, $inner + $direction * 0.25)}] [expr {$t1 + 0.15}] \
        [expr {max($near - $direction * 0.55, $inner + $direction * 0.25)}] [expr {$t2 - 0.15}]
    draw::rect metal2 [expr {$inner - 0.25}] [expr {$b1 + 0.19}] [expr {$inner + 0.25}] [expr {$t2 - 0.15}]
    lappend boundaries $x0 $x1

    if {$side eq "g"} {
        set left_dummy xya$k$side
        set right_dummy xyb$k$side
    } else {
        set left_dummy xyb$k$side
        set right_dummy xya$k$side
    }
    set xm [expr {$x0 + 4.85}]
    # The switch's gate bar lies along its lower band, so the lower band takes the node on the
    # string's outer side in both halves, and each t_b couples alike into the two halves.
    set joiner [expr {$direction > 0 ? "left" : "right"}]
    mos sky130_fd_pr__nfet_01v8_lvt xs$k$side $xm $cy_switch 5 0.15 12 bottom $joiner
    band xs$k$side lower even [list $outer]
    band xs$k$side upper odd [list $inner]
    mos sky130_fd_pr__nfet_01v8_lvt $left_dummy [expr {$x0 + 2.425}] $cy_dummy 5 0.15 6 bottom $joiner
    mos sky130_fd_pr__nfet_01v8_lvt $right_dummy [expr {$x0 + 7.275}] $cy_dummy 5 0.15 6 bottom $joiner
    foreach half {lower upper} parity {even odd} {
        band $left_dummy $half $parity [list $x0]
        band $right_dummy $half $parity [list $x1]
    }
    foreach name [list xs$k$side $left_dummy $right_dummy] {
        lassign $::device($name) cx cy h
        set lower [list [expr {$cy - $h + 0.16}] [expr {$cy - 0.18}]]
        set upper [list [expr {$cy + 0.18}] [expr {$cy + $h - 0.16}]]
        if {$name eq "xs$k$side"} {
            tap [list $outer] {*}$lower
            tap [list $inner] {*}$upper
        } elseif {$name eq $left_dummy} {
            tap [list $x0] {*}$lower
            tap [list $x0] {*}$upper
        } else {
            tap [list $x1] {*}$lower
            tap [list $x1] {*}$upper
        }
    }

    # switch gate straight down on metal3 to its line; the s half mirrors the g half's stubs, so that
    # each line couples the same charge into the same node of either half
    set xg [expr {$outer + $direction * 3.0}]
    set y [gate_via xs$k$side bottom $xg]
    draw::contact via2 [expr {$xg - 0.14}] [expr {$y - 0.14}] [expr {$xg + 0.14}] [expr {$y + 0.14}]
    set stub_b($k,$side) [list $xg [expr {$y + 0.19}]]

    # Dummy gates: one bar across both, up to metal4 over the switch and back
    # down to metal3 above the shield.
    set yb [bar $left_dummy bottom]
    draw::rect metal1 [expr {$x0 + 2.425}] [expr {$yb - 0.13}] [expr {$x0 + 7.275}] [expr {$yb + 0.13}]
    set xd [expr {$outer + $direction * 5.3}]
    lift metal1 metal4 $xd $yb
    draw::rect metal4 [expr {$xd - 0.25}] [expr {$y_switch - 0.2}] [expr {$xd + 0.25}] [expr {$yb + 0.2}]
    draw::contact via3 [expr {$xd - 0.16}] [expr {$y_switch - 0.16}] [expr {$xd + 0.16}] [expr {$y_switch + 0.16}]
    set stub_d($k,$side) [list $xd [expr {$y_switch + 0.22}]]
}

# The centre parts' top heads are joined on metal1, because a metal2 strap would meet
# the deg0 columns beside them.
lassign $centre(g) x_left y1 y2
lassign $centre(s) x_right
draw::rect metal1 [expr {$x_left - 0.5}] [expr {$y1 + 0.2}] [expr {$x_right + 0.5}] [expr {$y2 - 0.2}]

# Node lines, up to the segment heads. They stop 1.34 um short of the stacks' plates.
set y_head [expr {$y_string + 0.71}]
foreach x [lsort -real -unique $boundaries] {
    draw::rect metal3 [expr {$x - 0.25}] [expr {$y_switch + 0.8}] [expr {$x + 0.25}] [expr {$y_head + 1.3}]
    draw::rect via2 [expr {$x - 0.14}] [expr {$y_head + 0.35}] [expr {$x + 0.14}] [expr {$y_head + 1.1}]
}

rail $y_switch $x_spine_vss [expr {$width + 0.5}]
rail $y_dummy $x_spine_vss [expr {$width + 0.5}]
rail $y_string $x_spine_vss [expr {$width + 0.5}]

# SWITCH LINES AND SHIELD
# t_k_b on line 2k-2 and t_k_d on line 2k-1, on metal4 under a vss metal4 shield
proc line_y {k kind} {
    expr {15.25 + 0.8 * (2 * ($k - 1) + ($kind eq "d" ? 1 : 0))}
}
for {set k 1} {$k <= 7} {incr k} {
    foreach kind {b d} {
        set y [line_y $k $kind]
        draw::rect metal4 0.5 [expr {$y - 0.25}] [expr {$width - 0.5}] [expr {$y + 0.25}]
    }
    foreach side {g s} {
        foreach kind {b d} {
            lassign [set stub_${kind}($k,$side)] x top
            set y [line_y $k $kind]
            draw::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] $top
            draw::contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}
draw::rect metal4 [expr {$x_spine_vss - 0.3}] 26.3 [expr {$width - 0.5}] 27.3
lift metal2 metal4 $x_spine_vss 26.8

# SWITCH DRIVERS
# Four inverters a line: t_a and t_c regenerate the pin, t_b drives the switches and t_d the dummies.
# The row lies under the lower lines, so the stubs from above come down on metal3 into it.
# Any move of a group must keep its two risers clear of every stub's x.
set y_base 7.5
set y_nrail [expr {$y_base + 1.0}]
set y_prail [expr {$y_base + 14.0}]
set x_drivers 38.25
set columns {
    {in 1.5 1 ip 4 1}
    {cn 1 1 cp 2 1}
    {dn 2 1 dp 5 2}
    {en 1.5 1 ep 4 1}
}
for {set k 1} {$k <= 7} {incr k} {
    set xg [expr {$x_drivers + 12.0 * ($k - 1)}]
    set column 0
    foreach entry $columns {
        lassign $entry n wn nfn p wp nfp
        set x [expr {$xg + 2.9 * $column}]
        set hn [expr {$wn / 2.0}]
        set hp [expr {$wp / 2.0}]
        set cyn [expr {$y_nrail + $hn + 0.9}]
        set cyp [expr {$y_prail - $hp - 0.945}]
        mos sky130_fd_pr__nfet_01v8 x$n$k $x $cyn $wn 0.15 $nfn bottom
        mos sky130_fd_pr__pfet_01v8 x$p$k $x $cyp $wp 0.15 $nfp top

        # drains joined at x + 0.54
        lassign [band x$n$k upper odd [list [expr {$x + 0.56}]]] - ny1
        lassign [band x$p$k lower odd [list [expr {$x + 0.56}]]] - - - py2
        draw::rect metal2 [expr {$x + 0.34}] $ny1 [expr {$x + 0.74}] $py2

        # sources to the rails
        lassign [band x$n$k lower even] - - - ny2
        set xs [strip x$n$k 0]
        draw::rect metal2 [expr {$xs - 0.18}] [expr {$y_nrail - 0.15}] [expr {$xs + 0.18}] $ny2
        draw::rect via1 [expr {$xs - 0.13}] [expr {$y_nrail - 0.1}] [expr {$xs + 0.13}] [expr {$y_nrail + 0.16}]
        lassign [band x$p$k upper even] - py1
        for {set s 0} {$s <= $nfp} {incr s 2} {
            set xs [strip x$p$k $s]
            draw::rect metal2 [expr {$xs - 0.18}] $py1 [expr {$xs + 0.18}] [expr {$y_prail + 0.15}]
            draw::rect via1 [expr {$xs - 0.13}] [expr {$y_prail - 0.16}] [expr {$xs + 0.13}] [expr {$y_prail + 0.1}]
        }

        # gates joined between the rows
        draw::rect metal1 [expr {$x - 0.13}] [expr {$cyn + $hn + 0.145}] [expr {$x + 0.13}] [expr {$cyp - $hp - 0.19}]
        set x_col($column) $x
        incr column
    }
    set xi $x_col(0)
    set xc $x_col(1)
    set xd $x_col(2)
    set xe $x_col(3)

    # t from its pin to the first gate
    draw::rect metal3 [expr {$xi - 0.2}] $y_base [expr {$xi + 0.2}] [expr {$y_base + 5.3}]
    draw::stack metal1 metal3 [expr {$xi - 0.13}] [expr {$y_base + 4.97}] [expr {$xi + 0.13}] [expr {$y_base + 5.23}]
    set pin_t($k) [list [expr {$xi - 0.2}] $y_base [expr {$xi + 0.2}] [expr {$y_base + 0.5}]]

    # t_a to the t_c and t_d gates
    draw::rect via2 [expr {$xi + 0.4}] [expr {$y_base + 5.76}] [expr {$xi + 0.68}] [expr {$y_base + 6.04}]
    draw::rect metal3 [expr {$xi + 0.3}] [expr {$y_base + 5.7}] [expr {$xe + 0.2}] [expr {$y_base + 6.1}]
    foreach x [list $xc $xe] {
        draw::stack metal1 metal3 [expr {$x - 0.13}] [expr {$y_base + 5.77}] [expr {$x + 0.13}] [expr {$y_base + 6.03}]
    }

    # t_c to the t_b gate
    draw::rect metal2 [expr {$xc + 0.34}] [expr {$y_base + 6.52}] [expr {$xd + 0.18}] [expr {$y_base + 6.88}]
    draw::rect via1 [expr {$xd - 0.13}] [expr {$y_base + 6.57}] [expr {$xd + 0.13}] [expr {$y_base + 6.83}]

    # t_b and t_d up to their lines
    foreach x [list $xd $xe] kind {b d} {
        set y [line_y $k $kind]
        draw::rect via2 [expr {$x + 0.4}] [expr {$y_base + 7.16}] [expr {$x + 0.68}] [expr {$y_base + 7.44}]
        draw::rect metal3 [expr {$x + 0.34}] [expr {$y_base + 7.1}] [expr {$x + 0.74}] [expr {$y + 0.22}]
        draw::contact via3 [expr {$x + 0.38}] [expr {$y - 0.16}] [expr {$x + 0.70}] [expr {$y + 0.16}]
    }
}
set x_last [expr {$x_drivers + 12.0 * 6 + 8.7}]
draw::rect nwell [expr {$x_drivers - 1.5}] [expr {$y_base + 6.9}] [expr {$x_last + 1.5}] [expr {$y_prail + 0.3}]
rail $y_nrail $x_spine_vss [expr {$x_last + 1.4}]
draw::rect metal1 [expr {$x_spine_vdd - 0.3}] [expr {$y_prail - 0.23}] [expr {$x_last + 1.4}] [expr {$y_prail + 0.17}]
draw::stack metal1 metal3 [expr {$x_spine_vdd - 0.13}] [expr {$y_prail - 0.16}] [expr {$x_spine_vdd + 0.13}] [expr {$y_prail + 0.1}]

# COUPLING STACKS
# Over the string, plate a (metal3 and metal5) on the drain side and plate b
# (metal4) up to the pair's gates. Plate b leaves from its upper left corner and its
# strap runs 1.5 um above the upper capacitor, clear of cap2m.11.
set unit [draw::mim_stack 27 27]
set x_cap_g 2.0
set x_cap_s [expr {$width - 2.0 - 32.82}]
draw::place_cell $unit xccg $x_cap_g $y_cap
draw::place_cell $unit xccs $x_cap_s $y_cap
set y_strap [expr {$y_cap + 28.9}]
foreach x [list $x_cap_g $x_cap_s] {
    draw::rect metal4 $x [expr {$y_cap + 27.5}] [expr {$x + 1.5}] [expr {$y_strap + 0.8}]
}


proc mirror {x} {
    expr {$::width - $x}
}

# Vias from a metal3 track to a metal4 riser at x
proc drop {x y1} {
    draw::contact via3 [expr {$x - 0.16}] [expr {$y1 + 0.065}] [expr {$x + 0.16}] [expr {$y1 + 0.385}]
}

# TAILS
# Two rows, A B over B A, 10 fingers a unit. Tracks on metal3 over each row join its units.
array set track_tail {tail_g {1.0 1.45} tail_s {1.75 2.2} src_g {2.6 3.05} src_s {3.35 3.8}}
set tail_units [list xmtg1 59.015 $y_tail1 g xmts1 83.985 $y_tail1 s xmts2 59.015 $y_tail2 s xmtg2 83.985 $y_tail2 g]
foreach {name x y side} $tail_units {
    mos sky130_fd_pr__nfet_01v8 $name $x [expr {$y + 2.4}] 3 2 10 bottom
    band $name lower even
    band $name upper odd
    set evens {}
    set odds {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend [expr {$k % 2 ? "odds" : "evens"}] [strip $name $k]
    }
    lassign $track_tail(tail_$side) o1 o2
    tap $evens [expr {$y + $o1 + 0.085}] [expr {$y + $o2 - 0.085}]
    lassign $track_tail(src_$side) o1 o2
    tap $odds [expr {$y + $o1 + 0.085}] [expr {$y + $o2 - 0.085}]
    for {set g 0} {$g < 10} {incr g} {
        gate_via $name top [expr {([strip $name $g] + [strip $name [expr {$g + 1}]]) / 2.0}]
    }
}

foreach y [list $y_tail1 $y_tail2] name {xmtg1 xmts2} {
    foreach net {tail_g tail_s src_g src_s} {
        lassign $track_tail($net) o1 o2
        set x1 46.6
        set x2 96.4
        if {$y == $y_tail2 && $net eq "tail_g"} {
            set x1 42.8
        }
        if {$y == $y_tail2 && $net eq "tail_s"} {
            set x2 [mirror 42.8]
        }
        draw::rect metal3 $x1 [expr {$y + $o1}] $x2 [expr {$y + $o2}]
    }
    set y_vbt [bar $name top]
    draw::rect metal2 47.3 [expr {$y_vbt - 0.18}] [mirror 47.3] [expr {$y_vbt + 0.18}]
    draw::rect metal2 [expr {$x_mid - 0.18}] [expr {$y_vbt - 0.18}] [expr {$x_mid + 0.18}] [expr {$y_vbt + 1.1}]
    lift metal2 metal4 $x_mid [expr {$y_vbt + 0.93}]
}

# TAIL RESISTORS
# Four units a side, as two pairs of stripes in the free columns of slices 5 and 4 beside
# the string. The tail heads at the top meet the rows' tail track on metal2. The vss heads
# at the bottom are joined on metal4 and rise on metal3 to the vss band, to avoid carrying
# the tail current along the string's metal1 rail.
set l_tail 15.875
foreach side {g s} net {tail_g tail_s} {
    set pairs {}
    foreach name [list xrt${side}a xrt${side}b] x [list 27.25 36.95] {
        if {$side eq "s"} {
            set x [mirror $x]
        }
        lassign [resistor sky130_fd_pr__res_high_po_1p41 $name $x $y_string 1.41 $l_tail 2] b1 b2 t1 t2
        set xa [expr {$x - $pitch / 2.0}]
        set xb [expr {$x + $pitch / 2.0}]
        draw::contact via1 [expr {$xa - 0.5}] [expr {$t1 + 0.2}] [expr {$xb + 0.5}] [expr {$t2 - 0.2}]
        draw::rect metal1 [expr {$xa - 0.5}] [expr {$b1 + 0.2}] [expr {$xb + 0.5}] [expr {$b2 - 0.2}]
        draw::stack metal1 metal4 [expr {$x - 1.0}] [expr {$b1 + 0.3}] [expr {$x + 1.0}] [expr {$b2 - 0.3}]
        lappend pairs $x
    }
    lassign $pairs x_outer x_inner
    set x_track [expr {$side eq "g" ? 43.5 : [mirror 43.5]}]
    set sign [expr {$side eq "g" ? 1 : -1}]
    draw::rect metal2 [expr {min($x_outer - $sign * 1.5, $x_track + $sign * 0.5)}] [expr {$t1 + 0.15}] \
        [expr {max($x_outer - $sign * 1.5, $x_track + $sign * 0.5)}] [expr {$t2 - 0.15}]
    lassign $track_tail($net) o1 o2
    draw::contact via2 [expr {$x_track - 0.4}] [expr {$y_tail2 + $o1 + 0.08}] [expr {$x_track + 0.4}] [expr {$y_tail2 + $o2 - 0.08}]
    draw::rect metal4 [expr {min($x_outer, $x_inner) - 1.1}] [expr {$b1 + 0.2}] [expr {max($x_outer, $x_inner) + 1.1}] [expr {$b2 - 0.2}]
    draw::rect metal3 [expr {$x_inner - 1.05}] [expr {$b1 + 0.25}] [expr {$x_inner + 1.05}] [expr {$y_tail1 - 0.1}]
    set x_band [expr {$side eq "g" ? 39.0 : [mirror 39.0]}]
    draw::rect metal3 [expr {min($x_inner, $x_band)}] [expr {$y_tail1 - 1.7}] [expr {max($x_inner, $x_band)}] [expr {$y_tail1 - 0.1}]
}

# rows joined on metal4, between the strips
foreach {net x} [list tail_g 48.71 src_g 51.0 tail_s [mirror 48.71] src_s [mirror 51.0]] {
    lassign $track_tail($net) o1 o2
    set top [expr {$y_tail2 + $o2 + 0.02}]
    if {[string match src* $net]} {
        set top [expr {$y_pair + 5.25}]
    }
    draw::rect metal4 [expr {$x - 0.3}] [expr {$y_tail1 + $o1 - 0.02}] [expr {$x + 0.3}] $top
    drop $x [expr {$y_tail1 + $o1}]
    drop $x [expr {$y_tail2 + $o1}]
}

rail $y_tail1 38.7 [mirror 38.4]
rail $y_tail2 45.9 [mirror 45.6]
foreach x [list 45.8 [mirror 45.8]] {
    draw::rect metal1 [expr {$x - 0.2}] [expr {$y_tail1 - 0.17}] [expr {$x + 0.2}] [expr {$y_tail2 + 0.23}]
}

# PAIR AND CASCODES
# cascode, A B B A of 12 fingers a unit, cascode
set cy_pair [expr {$y_pair + 3.4}]
array set track_pair {src_g {1.15 1.65} src_s {2.15 2.65} casc_g {4.15 4.65} casc_s {5.15 5.65}}
foreach {name x side} {xmg1 52.375 g xms1 65.125 s xms2 77.875 s xmg2 90.625 g} {
    mos sky130_fd_pr__nfet_01v8 $name $x $cy_pair 5 0.6 12 bottom
    band $name lower even
    band $name upper odd
    set evens {}
    set odds {}
    for {set k 0} {$k <= 12} {incr k} {
        lappend [expr {$k % 2 ? "odds" : "evens"}] [strip $name $k]
    }
    lassign $track_pair(src_$side) o1 o2
    tap $evens [expr {$y_pair + $o1 + 0.11}] [expr {$y_pair + $o2 - 0.11}]
    lassign $track_pair(casc_$side) o1 o2
    tap $odds [expr {$y_pair + $o1 + 0.11}] [expr {$y_pair + $o2 - 0.11}]
    for {set g 0} {$g < 12} {incr g} {
        set x_gate [expr {([strip $name $g] + [strip $name [expr {$g + 1}]]) / 2.0}]
        if {$side eq "g"} {
            gate_via $name top $x_gate
        } else {
            gate_via $name bottom $x_gate
        }
    }
}
set y_gate_g [bar xmg1 top]
set y_gate_s [bar xms1 bottom]
draw::rect metal2 46.2 [expr {$y_gate_g - 0.18}] 96.8 [expr {$y_gate_g + 0.18}]
draw::rect metal2 59.0 [expr {$y_gate_s - 0.18}] 84.0 [expr {$y_gate_s + 0.18}]

foreach {net x1 x2} {src_g 46.2 96.8 src_s 59.0 92.3 casc_g 41.6 96.8 casc_s 59.0 101.4} {
    lassign $track_pair($net) o1 o2
    draw::rect metal3 $x1 [expr {$y_pair + $o1}] $x2 [expr {$y_pair + $o2}]
}
foreach {net x} [list src_g 51.0 src_s [mirror 51.0]] {
    lassign $track_pair($net) o1
    drop $x [expr {$y_pair + $o1}]
}

# Loads lie across the top, turned, with the output head and the ring's metal1 bar outwards.
proc turned_resistor {generator name cx cy w l angle} {
    place $generator $name $cx $cy w $w l $l viagb 100
    select cell $name
    rotate $angle
    select clear
    centre $name $cx $cy
}
set l_load 11.21
set x_load 47.505     ;# keeps the on head and the ring bar where the risers meet them
set head_inner [expr {$l_load / 2.0 - 0.055 + 0.4}]
set head_outer [expr {$l_load / 2.0 + 2.05 - 0.4}]
foreach name {xrlg xrls} cx [list $x_load [mirror $x_load]] sign {-1 1} angle {90 270} {
    turned_resistor sky130_fd_pr__res_high_po_1p41 $name $cx $cy_load 1.41 $l_load $angle
    foreach direction [list $sign [expr {-$sign}]] {
        set xa [expr {$cx + $direction * $head_inner}]
        set xb [expr {$cx + $direction * $head_outer}]
        draw::stack metal1 metal3 [expr {min($xa, $xb)}] [expr {$cy_load - 0.5}] [expr {max($xa, $xb)}] [expr {$cy_load + 0.5}]
        lappend heads($name) [expr {($xa + $xb) / 2.0}]
    }
}
lassign $heads(xrlg) x_on x_vdd_g
lassign $heads(xrls) x_op x_vdd_s

# cascodes, sources on the upper band, drains up to the loads and the top edge
foreach {name x side out x_out} [list xmcg 43.525 g on $x_on xmcs [mirror 43.525] s op $x_op] {
    mos sky130_fd_pr__nfet_01v8_lvt $name $x $cy_pair 5 0.15 6 bottom
    band $name upper even
    band $name lower odd [list [expr {$x_out - 0.12}] [expr {$x_out + 0.12}]]
    set evens {}
    for {set k 0} {$k <= 6} {incr k 2} {
        lappend evens [strip $name $k]
    }
    lassign $track_pair(casc_$side) o1 o2
    tap $evens [expr {$y_pair + $o1 + 0.11}] [expr {$y_pair + $o2 - 0.11}]
    set y_out [expr {$y_pair + 2.25}]
    draw::rect via2 [expr {$x_out - 0.14}] [expr {$y_out - 0.175}] [expr {$x_out + 0.14}] [expr {$y_out + 0.175}]
    draw::rect metal3 [expr {$x_out - 0.2}] [expr {$y_out - 0.23}] [expr {$x_out + 0.2}] $y_top

    # gate up to the vdd run on metal3
    set y [gate_via $name top $x]
    draw::contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw::rect metal3 [expr {$x - 0.23}] [expr {$y - 0.19}] [expr {$x + 0.23}] [expr {$y_top - 0.6}]
    draw::stack metal1 metal3 [expr {$x - 0.13}] [expr {$y_top - 0.93}] [expr {$x + 0.13}] [expr {$y_top - 0.67}]
}
rail $y_pair 38.7 [mirror 38.4]

# gates to the coupling stacks
lift metal2 metal4 52.375 $y_gate_g
draw::rect metal4 52.125 $y_strap 52.625 [expr {$y_gate_g + 0.22}]
draw::rect metal4 $x_cap_g $y_strap 52.625 [expr {$y_strap + 0.8}]
lift metal2 metal4 77.875 $y_gate_s
draw::rect metal4 77.625 $y_strap 78.125 [expr {$y_gate_s + 0.22}]

# SOURCE NODES
# From the outer string ends under the stacks on metal2, then over the cascodes on metal4
foreach x_end [list 0.0 $width] x_turn [list 36.0 [mirror 36.0]] x_link [list 51.0 [mirror 51.0]] {
    draw::rect metal3 [expr {$x_end - 0.25}] [expr {$y_switch + 0.8}] [expr {$x_end + 0.25}] [expr {$y_source + 0.25}]
    draw::rect via2 [expr {$x_end - 0.14}] [expr {$y_source - 0.14}] [expr {$x_end + 0.14}] [expr {$y_source + 0.14}]
    draw::rect metal2 [expr {min($x_end, $x_turn) - 0.25}] [expr {$y_source - 0.25}] [expr {max($x_end, $x_turn) + 0.25}] [expr {$y_source + 0.25}]
    lift metal2 metal4 $x_turn $y_source
    draw::rect metal4 [expr {min($x_turn, $x_link) - 0.3}] [expr {$y_source - 0.25}] [expr {max($x_turn, $x_link) + 0.3}] [expr {$y_source + 0.25}]
}

# BIAS RESISTORS
# 500 k as 39 segments of 12.82 um over the stacks' inner parts: the gate end at
# the top outer corner, vbg at the bottom inner corner.
set l_bias 12.82
foreach {name xc side} [list xrbg 21.42 g xrbs [mirror 21.42] s] {
    lassign [resistor sky130_fd_pr__res_high_po_0p35 $name $xc $y_bias 0.35 $l_bias 39] b1 b2 t1 t2
    set top_parity [expr {$side eq "g" ? 1 : 0}]
    for {set i 0} {$i < 38} {incr i} {
        set xa [expr {$xc + ($i - 19) * 0.83}]
        set xb [expr {$xa + 0.83}]
        if {$i % 2 == $top_parity} {
            draw::rect metal1 [expr {$xa - 0.125}] [expr {$t2 - 0.55}] [expr {$xb + 0.125}] $t2
        } else {
            draw::rect metal1 [expr {$xa - 0.125}] $b1 [expr {$xb + 0.125}] [expr {$b1 + 0.55}]
        }
    }
    set x_gate [expr {$xc + ($side eq "g" ? -19 : 19) * 0.83}]
    set x_vbg [expr {$xc + ($side eq "g" ? 19 : -19) * 0.83}]
    lift metal1 metal4 $x_gate [expr {($t1 + $t2) / 2.0}]
    draw::rect metal4 [expr {$x_gate - 0.25}] $y_strap [expr {$x_gate + 0.25}] [expr {($t1 + $t2) / 2.0 + 0.3}]
    draw::stack metal1 metal3 [expr {$x_vbg - 0.13}] [expr {$b1 + 0.5}] [expr {$x_vbg + 0.13}] [expr {$b2 - 0.4}]
    draw::rect metal3 [expr {$x_vbg - 0.2}] [expr {$b1 + 0.45}] [expr {$x_vbg + 0.2}] [expr {$y_top - 1.6}]
    draw::rect via2 [expr {$x_vbg - 0.14}] [expr {$y_top - 1.94}] [expr {$x_vbg + 0.14}] [expr {$y_top - 1.66}]
    set vbg_end($side) $x_vbg
}
draw::rect metal4 77.625 $y_strap [expr {[mirror 5.65] + 0.25}] [expr {$y_strap + 0.8}]
draw::rect metal2 [expr {$vbg_end(g) - 0.2}] [expr {$y_top - 2.0}] [expr {$vbg_end(s) + 0.2}] [expr {$y_top - 1.6}]
set x_vbg_pin 77.0
draw::rect metal2 [expr {$x_vbg_pin - 0.2}] [expr {$y_top - 2.0}] [expr {$x_vbg_pin + 0.2}] $y_top
rail $y_bias $x_spine_vss 5.0
rail $y_bias [mirror 38.7] [mirror 5.0]

# SUPPLIES
# The stage's current enters at the top and leaves the tail resistors' vss heads on
# metal4 and wide metal3, so that no metal1 or metal2 strap carries it to vss.
set x_vss [expr {$x_mid - 32.5}]
draw::rect metal3 [expr {$x_vss - 0.7}] [expr {$y_tail1 - 1.7}] [expr {[mirror $x_vss] + 0.7}] [expr {$y_tail1 - 0.1}]
draw::rect metal3 [expr {$x_vss - 0.7}] [expr {$y_tail1 - 1.7}] [expr {$x_vss + 0.7}] $y_top
draw::rect metal3 [expr {[mirror $x_vss] - 0.7}] [expr {$y_tail1 - 1.7}] [expr {[mirror $x_vss] + 0.7}] [expr {$cy_load + 1.4}]

# the loads' rings, whose metal1 bar lies under the risers
foreach x [list 39.255 [mirror 39.255]] {
    draw::stack metal1 metal3 [expr {$x - 0.1}] [expr {$cy_load - 1.2}] [expr {$x + 0.1}] [expr {$cy_load - 0.9}]
}
foreach {x y} [list 41.0 $y_tail1 [mirror 41.0] $y_tail1 $x_vss $y_pair [mirror $x_vss] $y_pair] {
    draw::stack metal1 metal3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.16}]
}
draw::rect metal3 [expr {$x_spine_vss - 0.3}] [expr {$y_top - 0.5}] [expr {$x_vss + 0.7}] $y_top
draw::rect metal3 [expr {$x_spine_vss - 0.3}] [expr {$y_bias - 0.1}] [expr {$x_spine_vss + 0.3}] $y_top
draw::rect metal2 [expr {$x_spine_vss - 0.3}] [expr {$y_nrail - 0.17}] [expr {$x_spine_vss + 0.3}] [expr {$y_bias + 0.23}]
foreach y [list $y_nrail $y_switch $y_dummy $y_string $y_bias] {
    draw::rect via1 [expr {$x_spine_vss - 0.25}] [expr {$y - 0.1}] [expr {$x_spine_vss + 0.25}] [expr {$y + 0.16}]
}
draw::rect via2 [expr {$x_spine_vss - 0.14}] [expr {$y_bias - 0.05}] [expr {$x_spine_vss + 0.14}] [expr {$y_bias + 0.23}]
draw::stack metal1 metal3 [expr {[mirror $x_vss] - 0.4}] [expr {$y_bias - 0.1}] [expr {[mirror $x_vss] + 0.4}] [expr {$y_bias + 0.16}]

# vdd: loads from the pin, drivers and cascode gates from the metal1 run
set x_vdd_pin 66.0
draw::rect metal3 [expr {$x_vdd_g - 0.7}] [expr {$cy_load - 0.8}] [expr {$x_vdd_s + 0.7}] [expr {$cy_load + 0.8}]
draw::rect metal3 [expr {$x_vdd_pin - 0.8}] $cy_load [expr {$x_vdd_pin + 0.8}] $y_top
draw::rect metal3 [expr {$x_spine_vdd - 0.3}] [expr {$y_prail - 0.23}] [expr {$x_spine_vdd + 0.3}] [expr {$y_top - 0.6}]
draw::rect metal1 [expr {$x_spine_vdd - 0.3}] [expr {$y_top - 1.0}] [expr {[mirror 43.525] + 0.3}] [expr {$y_top - 0.6}]
foreach x [list $x_spine_vdd $x_vdd_pin] {
    draw::stack metal1 metal3 [expr {$x - 0.13}] [expr {$y_top - 0.93}] [expr {$x + 0.13}] [expr {$y_top - 0.67}]
}

# tail bias up the centre
draw::rect metal4 [expr {$x_mid - 0.25}] [expr {[bar xmtg1 top] + 0.7}] [expr {$x_mid + 0.25}] $y_top

# Plate a reaches the top edge on metal5.
foreach x [list 16.75 [mirror 18.75]] {
    draw::rect metal5 $x [expr {$y_cap + 27.0}] [expr {$x + 2.0}] $y_top
}

# PINS
draw::pin vdd metal3 [expr {$x_vdd_pin - 0.8}] [expr {$y_top - 0.5}] [expr {$x_vdd_pin + 0.8}] $y_top 1
draw::pin vss metal3 [expr {$x_vss - 0.7}] [expr {$y_top - 0.5}] [expr {$x_vss + 0.7}] $y_top 2
draw::pin dcg metal5 16.75 [expr {$y_top - 1.0}] 18.75 $y_top 3
draw::pin dcs metal5 [mirror 18.75] [expr {$y_top - 1.0}] [mirror 16.75] $y_top 4
draw::pin op metal3 [expr {$x_op - 0.2}] [expr {$y_top - 0.5}] [expr {$x_op + 0.2}] $y_top 5
draw::pin on metal3 [expr {$x_on - 0.2}] [expr {$y_top - 0.5}] [expr {$x_on + 0.2}] $y_top 6
draw::pin vbg metal2 [expr {$x_vbg_pin - 0.2}] [expr {$y_top - 0.5}] [expr {$x_vbg_pin + 0.2}] $y_top 7
draw::pin vbt metal4 [expr {$x_mid - 0.25}] [expr {$y_top - 0.5}] [expr {$x_mid + 0.25}] $y_top 8
for {set k 1} {$k <= 7} {incr k} {
    draw::pin t$k metal3 {*}$pin_t($k) [expr {8 + $k}]
}

draw::finish $cell $folder
