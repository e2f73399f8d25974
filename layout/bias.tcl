source [file join [file dirname [info script]] common.tcl]

set cell bias
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# The stacked units are built while bias is still the edit cell.
set mim_large [draw::mim_stack 27 27]
set mim_narrow [draw::mim_stack 13.67 27]
set mim_small [draw::mim_stack 7.2 7.1]

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    draw::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# DEVICE GEOMETRY
# Offsets from the point a generator is placed at: diffusion strips start 0.57 um in
# and repeat at l + 0.29, the guard ring centre lines run at 0 and at the span.
proc span {nf l} {expr {$nf * ($l + 0.29) + 1.14}}
proc strip {x l k} {expr {$x + 0.57 + $k * ($l + 0.29)}}
proc finger {x l k} {expr {$x + 0.57 + ($k + 0.5) * ($l + 0.29)}}

# Gate contacts of an nfet on top, of a pfet at the bottom. Returns the y range of the
# gate bar, drawn across every finger.
proc fet {type name x y w l nf args} {
    if {$type eq "nfet"} {
        draw::device sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf $nf topc 1 botc 0 viagb 100 {*}$args
        set bar [list [expr {$y + $w + 0.635}] [expr {$y + $w + 0.865}]]
    } else {
        draw::device sky130_fd_pr__pfet_01v8 $name $x $y w $w l $l nf $nf topc 0 botc 1 viagt 100 {*}$args
        set bar [list [expr {$y + 0.4}] [expr {$y + 0.63}]]
    }
    lassign $bar y1 y2
    draw::rect metal1 [expr {[strip $x $l 0] + 0.165}] $y1 [expr {[strip $x $l $nf] - 0.165}] $y2
    return $bar
}

# strip k to the ring on the source side (bottom for nfets, top for pfets)
proc to_ring {type x y w l k} {
    set xs [strip $x $l $k]
    if {$type eq "nfet"} {
        draw::rect metal1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] [expr {$y + 0.6}]
    } else {
        draw::rect metal1 [expr {$xs - 0.115}] [expr {$y + $w + 0.7}] [expr {$xs + 0.115}] [expr {$y + $w + 1.31}]
    }
}

# strip k to the gate bar (diode); the bar stops 0.05 um short of an end strip
proc to_gate {type x y w l k} {
    set xs [strip $x $l $k]
    if {$type eq "nfet"} {
        draw::rect metal1 [expr {$xs - 0.115}] [expr {$y + $w + 0.3}] [expr {$xs + 0.115}] [expr {$y + $w + 0.865}]
        draw::rect metal1 [expr {$xs - 0.2}] [expr {$y + $w + 0.635}] $xs [expr {$y + $w + 0.865}]
    } else {
        draw::rect metal1 [expr {$xs - 0.115}] [expr {$y + 0.4}] [expr {$xs + 0.115}] [expr {$y + 1.0}]
        draw::rect metal1 [expr {$xs - 0.2}] [expr {$y + 0.4}] $xs [expr {$y + 0.63}]
    }
}

# CHANNEL
# Horizontal metal3 tracks, one a net, over the heads of the resistors and under the
# transistors. Terminals drop to their track on metal2, or on metal4 where they cross
# the nfet row, rise from a capacitor plate or find metal2 taken.
set channel_nets {vss vbcg vbg vbsrc vbunit vbp vbsink vbt ssrc scg sgain sgm stail dsrc dcg dunit dbleed dsink dgain dtail dfeed na dgm iref vbcs vdd}
set ports {vdd vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt}
set y_channel 72.0
set y $y_channel
set last_width 0.0
foreach net $channel_nets {
    set width [expr {$net eq "vss" || $net eq "vdd" ? 1.2 : 0.3}]
    if {$last_width == 0.0} {
        set y [expr {$y + $width / 2.0}]
    } else {
        set y [expr {$y + ($last_width + $width) / 2.0 + 0.4}]
    }
    set track($net) $y
    set track_width($net) $width
    set last_width $width
}
set channel_top [expr {$y + $last_width / 2.0}]

# Every drop and every via pad on a track is kept in a list, so that two nets never share
# a place on one layer. Pads on neighbouring tracks are only 0.29 um apart in y, so they
# pass only when offset in x.
set placed {}
proc margins {layer} {
    switch $layer {
        metal4 {return {0.53 0.53}}
        pad {return {0.1 0.3}}
        default {return {0.33 0.33}}
    }
}
# the net already placed too close on the layer, or an empty string
proc blocker {layer net x1 y1 x2 y2} {
    lassign [margins $layer] mx my
    foreach item $::placed {
        lassign $item other_layer other_net a1 b1 a2 b2
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {$x1 - $mx < $a2 && $a1 < $x2 + $mx && $y1 - $my < $b2 && $b1 < $y2 + $my} {
            return $other_net
        }
    }
    return ""
}

proc claim {layer net x1 y1 x2 y2} {
    set other [blocker $layer $net $x1 $y1 $x2 $y2]
    if {$other ne ""} {
        error "$net crosses $other on $layer near $x1 $y1"
    }
    lappend ::placed [list $layer $net $x1 $y1 $x2 $y2]
}

# A metal1 terminal dropped on metal2, or on metal4 where metal2 is taken
proc drop_free {net x y} {
    set y_track $::track($net)
    set y1 [expr {min($y, $y_track)}]
    set y2 [expr {max($y, $y_track)}]
    if {[blocker metal2 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2] eq ""
            && [blocker pad $net [expr {$x - 0.19}] [expr {$y_track - 0.19}] [expr {$x + 0.19}] [expr {$y_track + 0.19}]] eq ""} {
        drop $net metal2 $x $y metal1
    } else {
        drop $net metal4 $x $y metal1
    }
}

# A terminal at x y on layer from, joined to its track by a metal2 or metal4 drop
proc drop {net layer x y from} {
    set y_track $::track($net)
    claim $layer $net [expr {$x - 0.15}] [expr {min($y, $y_track)}] [expr {$x + 0.15}] [expr {max($y, $y_track)}]
    vwire $layer $x $y $y_track 0.3
    if {$from ne $layer} {
        draw::stack $from $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$layer eq "metal4"} {
            # the stack leaves pads on metal2 and metal3 at the terminal
            claim metal2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            claim metal3 $net [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
            draw::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
        }
    }
    # a drop of the same net close by shares its via
    foreach other [expr {[info exists ::vias($net)] ? $::vias($net) : {}}] {
        lassign $other other_x other_layer
        if {$other_layer eq $layer && abs($other_x - $x) < 0.9} {
            hwire $layer $x $other_x $y_track 0.46
            lappend ::reach($net) $x
            return
        }
    }
    # pads of one net close by on the other drop layer are merged on metal3
    foreach other [expr {[info exists ::vias($net)] ? $::vias($net) : {}}] {
        lassign $other other_x other_layer
        if {abs($other_x - $x) < 1.0} {
            hwire metal3 $x $other_x $y_track 0.44
        }
    }
    lappend ::vias($net) [list $x $layer]
    set half [expr {$layer eq "metal2" ? 0.19 : 0.22}]
    claim pad $net [expr {$x - $half}] [expr {$y_track - $half}] [expr {$x + $half}] [expr {$y_track + $half}]
    if {$layer eq "metal2"} {
        draw::contact via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
    } else {
        draw::contact via3 [expr {$x - 0.16}] [expr {$y_track - 0.16}] [expr {$x + 0.16}] [expr {$y_track + 0.16}]
    }
    lappend ::reach($net) $x
}

set x0 4.0
set x_n0 4.0
# The pfet row starts 1.1 um further right, so that none of its metal4 drops lands next to a
# via pad of the nfet row (claim stops the script if one does).
set x_p0 5.1
set x_vss 1.1
set x_vbcg 2.65

# FILTER AND REPLICA RESISTORS
# Unit segments strapped in series on metal1, with both ends of every resistor at the top.
# Resistors of one segment length share a generator and its guard ring. The filter segments
# are cut as long as the 1.41 um units allow, so that their heads sit under the channel.
set y_res 22.05
set x $x0
set resistor_groups {
    xrf_short 0p35 0.35 50 {xrfcg 2 dcg vbcg xrfgain 2 dgain vbg}
    xrf_long 0p35 0.35 57.14 {xrfsrc 14 dsrc vbsrc xrfbleed 14 dbleed vbp}
    xrf_mid 0p35 0.35 60 {xrfunit 10 dunit vbunit xrfsink 10 dsink vbsink xrftail 10 dtail vbt}
    xr_unit 1p41 1.41 64 {xrsrc 4 ssrc vss xrcg 6 scg vss xrgain 8 sgain vss}
    xrgm 1p41 1.41 50 {xrgm 2 sgm vss}
    xrtail 1p41 1.41 43.4 {xrtail 2 stail vss}
}
foreach {group kind w l members} $resistor_groups {
    set total 0
    foreach {name nx first last} $members {incr total $nx}
    draw::device sky130_fd_pr__res_high_po_$kind $group $x $y_res w $w l $l nx $total viagb 100
    set pitch [expr {$w + 0.48}]
    set y_head [expr {$y_res + $l + 3.64}]
    set start 0
    foreach {name nx first last} $members {
        for {set i 0} {$i < $nx - 1} {incr i} {
            set k [expr {$start + $i}]
            set left [expr {$x + 0.615 + $k * $pitch}]
            set right [expr {$x + 0.565 + ($k + 1) * $pitch + $w - 0.05}]
            if {$i % 2 == 0} {
                draw::rect metal1 $left [expr {$y_res + 1.2}] $right [expr {$y_res + 1.9}]
            } else {
                draw::rect metal1 $left [expr {$y_res + $l + 3.3}] $right [expr {$y_res + $l + 4.0}]
            }
        }
        drop $first metal2 [expr {$x + 0.565 + $start * $pitch + $w / 2.0}] $y_head metal1
        drop $last metal2 [expr {$x + 0.565 + ($start + $nx - 1) * $pitch + $w / 2.0}] $y_head metal1
        incr start $nx
    }
    set x [expr {$x + $total * $pitch + 0.65 + 0.44}]
}
set x_res_end [expr {$x - 0.44}]

# ring bottoms joined, to the vss riser
set x_column [expr {$x_res_end + 0.44}]
draw::rect metal1 [expr {$x_vss - 0.6}] [expr {$y_res - 0.6}] [expr {$x_column + 1.0}] [expr {$y_res + 0.115}]
draw::contact via1 [expr {$x_vss - 0.45}] [expr {$y_res - 0.5}] [expr {$x_vss + 0.45}] [expr {$y_res - 0.1}]

# MOS CAPACITORS
# vbcg as one row of eleven 20 x 10 um fingers under the resistors and three rows of three
# beside the 1.41 um strings, vbg as one finger at the end of the long row. Drains and
# sources go to the ring, the gate bars to risers.
set y_mos 0.35
set x_gain [expr {$x0 + [span 11 10] + 0.44}]
set mos [list xcfcg_a $x0 $y_mos 11 xcfgain $x_gain $y_mos 1]
for {set row 0} {$row < 3} {incr row} {
    lappend mos xcfcg_c$row $x_column [expr {$y_res + $row * 21.7}] 3
}
foreach {name xm ym nf} $mos {
    lassign [fet nfet $name $xm $ym 20 10 $nf] y1 y2
    for {set k 0} {$k <= $nf} {incr k} {
        to_ring nfet $xm $ym 20 10 $k
    }
    set bar($name) [list $y1 $y2]
}

# rings of the long row to the vss riser, of the column to the resistors' rail
draw::rect metal1 [expr {$x_vss - 0.6}] [expr {$y_mos - 0.115}] [expr {$x_gain + 1.0}] [expr {$y_mos + 0.3}]
draw::contact via1 [expr {$x_vss - 0.45}] [expr {$y_mos - 0.1}] [expr {$x_vss + 0.45}] [expr {$y_mos + 0.2}]
draw::rect metal1 [expr {$x_column - 0.115}] [expr {$y_res - 0.6}] [expr {$x_column + 0.115}] [expr {$y_res + 43.515}]

# gate risers
proc riser {net x y1} {
    claim metal2 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $::track($net)
    vwire metal2 $x $y1 $::track($net) 0.3
    claim pad $net [expr {$x - 0.19}] [expr {$::track($net) - 0.19}] [expr {$x + 0.19}] [expr {$::track($net) + 0.19}]
    draw::contact via2 [expr {$x - 0.14}] [expr {$::track($net) - 0.14}] [expr {$x + 0.14}] [expr {$::track($net) + 0.14}]
    lappend ::reach($net) $x
}

lassign $bar(xcfcg_a) y1 y2
draw::rect metal1 [expr {$x_vbcg - 0.3}] $y1 [expr {$x0 + 1.0}] $y2
draw::contact via1 [expr {$x_vbcg - 0.13}] $y1 [expr {$x_vbcg + 0.13}] $y2
riser vbcg $x_vbcg $y1

set x_vbg [expr {$x_gain + [span 1 10] + 0.8}]
lassign $bar(xcfgain) y1 y2
draw::rect metal1 [expr {$x_gain + [span 1 10] - 1.0}] $y1 [expr {$x_vbg + 0.3}] $y2
draw::contact via1 [expr {$x_vbg - 0.13}] $y1 [expr {$x_vbg + 0.13}] $y2
riser vbg $x_vbg $y1

# TALL REPLICAS
# Placed right of the vbg finger, under the filter stacks, because they are too tall for the
# nfet row. Diodes on their own nets, the drops pass over the column on metal2.
proc replica {name x y w l source drain} {
    fet nfet $name $x $y $w $l 1
    to_gate nfet $x $y $w $l 1
    drop_free $drain [strip $x $l 1] [expr {$y + 1.05}]
    if {$source eq "vss"} {
        to_ring nfet $x $y $w $l 0
    } else {
        drop_free $source [strip $x $l 0] [expr {$y + 1.05}]
    }
}

set x [expr {$x_vbg + 0.8}]
set x_column_riser [expr {$x + [span 1 1] + 0.22}]
foreach {name w l source drain} {
    xnsrc 10 1 ssrc dsrc
    xncg 13.6 0.5 scg dcg
} {
    replica $name $x $y_mos $w $l $source $drain
    set x [expr {$x + [span 1 $l] + 0.44}]
}

# bleed feed, its gate out to the right for vbcs
fet nfet xntrack $x $y_mos 13.5 0.5 1
to_ring nfet $x $y_mos 13.5 0.5 0
drop dbleed metal2 [strip $x 0.5 1] [expr {$y_mos + 1.05}] metal1
set x_vbcs [expr {$x + [span 1 0.5] + 0.6}]
draw::rect metal1 [expr {[strip $x 0.5 0] + 0.165}] [expr {$y_mos + 14.135}] [expr {$x_vbcs + 0.2}] [expr {$y_mos + 14.365}]
drop vbcs metal2 $x_vbcs [expr {$y_mos + 14.25}] metal1
set x_corner_end [expr {$x_vbcs + 0.3}]
draw::rect metal1 [expr {$x_gain + 1.0}] [expr {$y_mos - 0.115}] $x_corner_end [expr {$y_mos + 0.3}]

# column gate bars to a riser over the column, between the drops of xnsrc and xncg
for {set row 0} {$row < 3} {incr row} {
    lassign $bar(xcfcg_c$row) y1 y2
    draw::rect metal1 [expr {$x_column + [span 3 10] - 1.0}] $y1 [expr {$x_column_riser + 0.3}] $y2
    draw::contact via1 [expr {$x_column_riser - 0.13}] $y1 [expr {$x_column_riser + 0.13}] $y2
}
riser vbcg $x_column_riser [lindex $bar(xcfcg_c0) 0]
claim metal2 vbcg [expr {$x_column_riser - 0.15}] $track(vbcg) [expr {$x_column_riser + 0.15}] $y2
vwire metal2 $x_column_riser $track(vbcg) $y2 0.3

# STACKED MIM FILTERS
# One row over the long MOS row, the tall replicas and the feet of the resistors, which keep
# to metal1 and metal2 there. Plate b rises from the unit's left edge, plate a from its right
# pad. The small feedforward unit sits above the row, between the two drops of xcfsrc.
set y_mim 0.3
set x 0.6
set y_small 29.9
foreach {name unit w l plate_a plate_b} [list \
        xcfsrc $mim_large 27 27 vss vbsrc \
        xcfbleed $mim_large 27 27 vdd vbp \
        xcfunit $mim_narrow 13.67 27 vdd vbunit \
        xcfsink $mim_narrow 13.67 27 vss vbsink \
        xcftail $mim_narrow 13.67 27 vss vbt \
        xcfbleed3 $mim_small 7.2 7.1 vss vbp] {
    if {$name eq "xcfbleed3"} {
        set xs 3.5
        draw::place_cell $unit $name $xs $y_small
        drop $plate_b metal4 [expr {$xs + 1.2}] [expr {$y_small + $l + 0.5}] metal4
        drop $plate_a metal4 [expr {$xs + $w + 5.02}] [expr {$y_small + $l + 0.3}] metal4
        continue
    }
    draw::place_cell $unit $name $x $y_mim
    drop $plate_b metal4 [expr {$x + 1.2}] [expr {$y_mim + $l + 0.5}] metal4
    drop $plate_a metal4 [expr {$x + $w + 5.02}] [expr {$y_mim + $l + 0.3}] metal4
    set x [expr {$x + $w + 5.82 + 1.7}]
}
set x_mim_end [expr {$x - 1.7}]

# TRANSISTOR ROW
# nfets with their gates on top, every ring on one vss rail along the bottom
set y_n [expr {$channel_top + 1.2}]
set x $x_n0

# short replicas under the pfet row
foreach {name w l source drain} {
    xngain 5 0.6 sgain dgain
    xntail 3 2 stail dtail
    xnsink 4 1 vss dsink
} {
    replica $name $x $y_n $w $l $source $drain
    set x [expr {$x + [span 1 $l] + 0.44}]
}

# beta multiplier: xngm_b in two halves of four fingers either side of xngm_a, one gate bar
set x_gm_start $x
foreach name {xngm_b1 xngm_a xngm_b2} {
    if {$name eq "xngm_a"} {
        fet nfet xngm_a $x $y_n 3 2 1
        to_ring nfet $x $y_n 3 2 0
        to_gate nfet $x $y_n 3 2 1
        drop_free na [strip $x 2 1] [expr {$y_n + 1.05}]
        set x [expr {$x + [span 1 2] + 0.44}]
        continue
    }
    draw::device sky130_fd_pr__nfet_01v8 $name $x $y_n w 3 l 2 nf 4 topc 1 botc 0 viagb 100
    # sources joined on metal2 above the drain contacts
    hwire metal2 [expr {[strip $x 2 0] - 0.18}] [expr {[strip $x 2 4] + 0.18}] [expr {$y_n + 2.6}] 0.36
    foreach k {2 4} {
        draw::contact via1 [expr {[strip $x 2 $k] - 0.13}] [expr {$y_n + 2.47}] [expr {[strip $x 2 $k] + 0.13}] [expr {$y_n + 2.73}]
    }
    drop_free sgm [strip $x 2 0] [expr {$y_n + 2.6}]
    foreach k {1 3} {
        drop_free dgm [strip $x 2 $k] [expr {$y_n + 0.9}]
    }
    set x [expr {$x + [span 4 2] + 0.44}]
}
draw::rect metal1 [expr {[strip $x_gm_start 2 0] + 0.165}] [expr {$y_n + 3.635}] [expr {$x - 1.175}] [expr {$y_n + 3.865}]

# REFERENCE ROW
# Common centroid: the diode pair about the centre unit, the feed at one end against a dummy.
set plan {D F U U U U U R U R U U U U U D D}
array set unit_net {F dfeed U dunit R iref}
set x_row $x
set index 0
foreach slot $plan {
    set xu [expr {$x_row + $index * 5.87}]
    fet nfet xnu$index $xu $y_n 5 4 1
    to_ring nfet $xu $y_n 5 4 0
    if {$slot eq "D"} {
        to_ring nfet $xu $y_n 5 4 1
        draw::rect metal1 [expr {[strip $xu 4 0] - 0.115}] [expr {$y_n + 5.3}] [expr {[strip $xu 4 0] + 0.3}] [expr {$y_n + 5.865}]
    } else {
        if {$slot eq "R"} {
            to_gate nfet $xu $y_n 5 4 1
        }
        drop_free $unit_net($slot) [strip $xu 4 1] [expr {$y_n + 1.05}]
    }
    incr index
}
# one gate bar over the active units
draw::rect metal1 [expr {$x_row + 5.87 + 0.735}] [expr {$y_n + 5.635}] [expr {$x_row + 14 * 5.87 + 4.695}] [expr {$y_n + 5.865}]
set x_n_end [expr {$x_row + 16 * 5.87 + 5.43}]

# rings to the vss rail and down the riser
draw::rect metal1 [expr {$x_vss - 0.6}] [expr {$y_n - 0.6}] [expr {$x_n_end + 0.085}] [expr {$y_n + 0.115}]
draw::contact via1 [expr {$x_vss - 0.45}] [expr {$y_n - 0.5}] [expr {$x_vss + 0.45}] [expr {$y_n - 0.1}]
vwire metal2 $x_vss [expr {$y_mos - 0.3}] [expr {$y_n + 0.1}] 1.2
claim metal2 vss [expr {$x_vss - 0.6}] [expr {$y_mos - 0.3}] [expr {$x_vss + 0.6}] [expr {$y_n + 0.1}]
draw::contact via2 [expr {$x_vss - 0.45}] [expr {$track(vss) - 0.45}] [expr {$x_vss + 0.45}] [expr {$track(vss) + 0.45}]
lappend reach(vss) $x_vss

# PFET ROW
# Sources to the ring on top and a vdd rail over every ring, gates on bars at the bottom.
# The row sits over the reference row, the beta multiplier and the short replicas.
set y_p [expr {$y_n + 5 + 1.26 + 0.6}]
set x $x_p0
set x_feed_start $x
foreach {name diode drain} {
    xpfeed 1 dfeed
    xpsrc 0 dsrc
    xpcg 0 dcg
    xpsink 0 dsink
} {
    fet pfet $name $x $y_p 10 2 4
    foreach k {0 2 4} {to_ring pfet $x $y_p 10 2 $k}
    foreach k {1 3} {
        if {$diode} {
            to_gate pfet $x $y_p 10 2 $k
        }
        drop $drain metal4 [strip $x 2 $k] [expr {$y_p + 1.25}] metal1
    }
    set x [expr {$x + [span 4 2] + 0.44}]
}
fet pfet xpstart $x $y_p 2 8 1
to_ring pfet $x $y_p 2 8 0
drop na metal4 [strip $x 8 1] [expr {$y_p + 1.25}] metal1
draw::rect metal1 [expr {$x + 1.0}] [expr {$y_p + 3.2}] [expr {$x + 2.0}] [expr {$y_p + 11.6}]
draw::rect metal1 [expr {$x_feed_start + 0.735}] [expr {$y_p + 0.4}] [expr {[strip $x 8 1] - 0.165}] [expr {$y_p + 0.63}]
set x [expr {$x + [span 1 8] + 0.44}]

set x_gm_start $x
foreach {name diode drain} {
    xpgm_b 1 dgm
    xpgm_a 0 na
    xpgain 0 dgain
    xptail 0 dtail
} {
    fet pfet $name $x $y_p 10 2 4
    foreach k {0 2 4} {to_ring pfet $x $y_p 10 2 $k}
    foreach k {1 3} {
        if {$diode} {
            to_gate pfet $x $y_p 10 2 $k
        }
        drop $drain metal4 [strip $x 2 $k] [expr {$y_p + 1.25}] metal1
    }
    set x [expr {$x + [span 4 2] + 0.44}]
}
draw::rect metal1 [expr {$x_gm_start + 0.735}] [expr {$y_p + 0.4}] [expr {$x - 1.175}] [expr {$y_p + 0.63}]

fet pfet xpbleed $x $y_p 3 1 1
to_ring pfet $x $y_p 3 1 0
to_gate pfet $x $y_p 3 1 1
drop dbleed metal4 [strip $x 1 1] [expr {$y_p + 1.25}] metal1
draw::rect metal1 [expr {$x + 0.3}] [expr {$y_p + 4.2}] [expr {$x + 1.0}] [expr {$y_p + 11.6}]
set x [expr {$x + [span 1 1] + 0.44}]

# DAC unit diodes, 21 fingers in three rows, rings joined on the right
for {set row 0} {$row < 3} {incr row} {
    set yr [expr {$y_p + $row * 3.75}]
    fet pfet xpunit$row $x $yr 2 4 7
    for {set k 0} {$k <= 7} {incr k} {
        if {$k % 2 == 0} {
            to_ring pfet $x $yr 2 4 $k
        } else {
            to_gate pfet $x $yr 2 4 $k
        }
    }
    draw::stack metal1 metal2 [expr {[strip $x 4 1] - 0.13}] [expr {$yr + 0.38}] [expr {[strip $x 4 1] + 0.13}] [expr {$yr + 0.64}]
}
vwire metal2 [strip $x 4 1] [expr {$y_p + 0.3}] [expr {$y_p + 8.2}] 0.3
drop dunit metal4 [strip $x 4 1] [expr {$y_p + 0.51}] metal2
set x_ring [expr {$x + [span 7 4]}]
draw::rect metal1 [expr {$x_ring - 0.115}] $y_p [expr {$x_ring + 0.115}] [expr {$y_p + 11.6}]
set x_p_end [expr {$x_ring + 0.085}]

# vdd rail and its drop to the channel
set x_vdd 3.0
draw::rect metal1 [expr {$x_vdd - 0.4}] [expr {$y_p + 11.195}] $x_p_end [expr {$y_p + 12.25}]
drop vdd metal4 $x_vdd [expr {$y_p + 11.72}] metal1

# TRACKS AND PINS
set x_right [expr {max($x_n_end, $x_p_end, $x_mim_end, $x_corner_end) + 0.5}]
foreach net $channel_nets {
    set xs $reach($net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        set x2 $x_right
    }
    hwire metal3 $x1 $x2 $track($net) $track_width($net)
}
set index 1
foreach net $ports {
    set half [expr {$track_width($net) / 2.0}]
    draw::pin $net metal3 [expr {$x_right - 1.0}] [expr {$track($net) - $half}] $x_right [expr {$track($net) + $half}] $index
    incr index
}

draw::finish $cell $folder
