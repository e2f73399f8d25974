source [file join [file dirname [info script]] common.tcl]

set cell trim_dac
set folder [file normalize [file join [file dirname [info script]] .. build layout $cell]]
draw::begin $cell $folder

# Bare via1 with its metal1 pad drawn along dir (h or v), and bare via2.
# The wires they sit on give the metal2 and metal3 enclosure.
proc cut1 {x y dir} {
    lassign [expr {$dir eq "h" ? {0.18 0.13} : {0.13 0.18}}] half_x half_y
    draw::rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cut2 {x y} {
    draw::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    draw::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# UNIT ARRAY
# Active units in rows 1 to 4 and columns 1 to 7, dummies around them.
# Every leg is symmetric about both axes of the array except leg 0 and the
# dump unit, which share the two middle places.
set plan {
    {B 3 B 1 B 3 B}
    {3 B 2 D 2 B 3}
    {3 B 2 0 2 B 3}
    {B 3 B 1 B 3 B}
}
array set net {B vbcs 3 leg3 2 leg2 1 leg1 0 leg0 D dump}
array set track {vbcs -0.93 leg3 -0.43 leg2 0.07 leg1 0.07 leg0 0.57 dump 0.57}
set gate_track 1.14
set columns 9
set rows 6

# The kit's rings carry contacts, which Magic will not let two cells overlap,
# so every unit keeps its own ring, 0.27 um from the next, and metal1 fills the gaps.
# Only the ring sides get metal1 from the generator: on all four sides it leaves
# mcon slivers at the corners.
set pitch_x 5.87
set pitch_y 3.75

# Switch block below the array, one out and one dump switch per leg, 2.02 um apart
set x0 30.0
set y_dump -1.0
set y_vbcs -1.6
for {set bit 0} {$bit < 4} {incr bit} {
    set out_x($bit) [expr {$x0 + 0.875 + 4.04 * $bit}]
    set dump_x($bit) [expr {$out_x($bit) + 2.02}]
    set riser(leg$bit) [expr {$out_x($bit) + 1.01}]
}
set riser(vbcs) [expr {$x0 - 0.6}]
set riser(dump) [expr {$x0 + 16.5}]

set spine -0.86
set last_gate 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$pitch_x * $column + 2.715}]
        set cy [expr {$pitch_y * $row + 1.655}]
        draw::device sky130_fd_pr__pfet_01v8 xu_${column}_$row [expr {$cx - 2.715}] [expr {$cy - 1.655}] \
            w 2 l 4 nf 1 botc 0 viagl 100 viagr 100

        # ring sides, and the gaps to the next rings
        foreach side {-1 1} {
            draw::rect metal1 [expr {$cx + $side * 2.60}] [expr {$cy - 1.77}] [expr {$cx + $side * 2.83}] [expr {$cy + 1.77}]
        }
        if {$column < $columns - 1} {
            draw::rect metal1 [expr {$cx + 2.60}] [expr {$cy - 1.77}] [expr {$cx + $pitch_x - 2.60}] [expr {$cy + 1.77}]
        }
        if {$row < $rows - 1} {
            draw::rect metal1 [expr {$cx - 2.83}] [expr {$cy + 1.54}] [expr {$cx + $pitch_x - 2.60}] [expr {$cy + $pitch_y - 1.54}]
        }

        # source to the vdd ring
        draw::rect metal1 [expr {$cx - 2.70}] [expr {$cy - 0.60}] [expr {$cx - 2.03}] [expr {$cy - 0.20}]

        if {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 7} {
            set name $net([lindex $plan [expr {4 - $row}] [expr {$column - 1}]])
            lappend drains($row,$name) [expr {$cx + 2.145}]
            cut1 [expr {$cx + 2.145}] [expr {$cy + $track($name)}] v
            cut1 $cx [expr {$cy + $gate_track}] h
            set last_gate [expr {max($last_gate, $cx)}]
        } else {
            # dummy drain and gate to the ring
            draw::rect metal1 [expr {$cx + 2.03}] [expr {$cy - 0.60}] [expr {$cx + 2.70}] [expr {$cy - 0.20}]
            draw::rect metal1 [expr {$cx - 0.30}] [expr {$cy + 1.10}] [expr {$cx + 0.30}] [expr {$cy + 1.65}]
        }
    }
}
set array_top [expr {$pitch_y * ($rows - 1) + 1.655 + 1.77}]
set array_right [expr {$pitch_x * ($columns - 1) + 2.715 + 2.83}]
draw::rect metal1 -0.115 -0.115 $array_right 0.115
draw::rect metal1 -0.115 [expr {$array_top - 0.23}] $array_right $array_top

# DRAIN TRACKS AND RISERS
foreach key [lsort [array names drains]] {
    lassign [split $key ,] row name
    set y [expr {$pitch_y * $row + 1.655 + $track($name)}]
    set xs [concat $drains($key) $riser($name)]
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.28
    cut2 $riser($name) $y
    if {![info exists top($name)] || $y + 0.2 > $top($name)} {
        set top($name) [expr {$y + 0.2}]
    }
}
set top(vbcs) $array_top

# GATE TRACKS
for {set row 1} {$row <= 4} {incr row} {
    hwire metal2 [expr {$spine - 0.14}] [expr {$last_gate + 0.2}] [expr {$pitch_y * $row + 1.655 + $gate_track}] 0.28
}
vwire metal2 $spine 0 $array_top 0.28

# SWITCHES
set y_a -3.73
set y_b -6.84
set y_c -9.875
set y_vss -5.66
set y_vdd -11.03
set y_pin -11.6
for {set bit 0} {$bit < 4} {incr bit} {
    set x_leg $riser(leg$bit)
    set x_out $out_x($bit)
    set x_dump $dump_x($bit)
    draw::device sky130_fd_pr__nfet_01v8 xsw${bit}_out [expr {$x_out - 0.79}] [expr {$y_a - 1.63}] w 2 l 0.15 nf 1 topc 0
    draw::device sky130_fd_pr__nfet_01v8 xsw${bit}_dump [expr {$x_dump - 0.79}] [expr {$y_a - 1.63}] w 2 l 0.15 nf 1 topc 0

    # leg node between the two switches, up to its riser
    draw::rect metal1 [expr {$x_out + 0.105}] [expr {$y_a - 0.2}] [expr {$x_dump - 0.105}] [expr {$y_a + 0.2}]
    draw::stack metal1 metal3 [expr {$x_leg - 0.13}] [expr {$y_a - 0.13}] [expr {$x_leg + 0.13}] [expr {$y_a + 0.13}]
    vwire metal3 $x_leg $y_a $top(leg$bit) 0.4

    # outer terminals up to the vbcs and dump tracks
    draw::rect metal1 [expr {$x_out - 0.335}] [expr {$y_a + 1.0}] [expr {$x_out - 0.105}] [expr {$y_vbcs + 0.18}]
    cut1 [expr {$x_out - 0.22}] $y_vbcs v
    draw::rect metal1 [expr {$x_dump + 0.105}] [expr {$y_a + 1.0}] [expr {$x_dump + 0.335}] [expr {$y_dump + 0.18}]
    cut1 [expr {$x_dump + 0.22}] $y_dump v

    # substrate rings to the vss rail
    foreach x [list $x_out $x_dump] {
        draw::stack locali metal2 [expr {$x - 0.685}] [expr {$y_a - 1.715}] [expr {$x - 0.515}] [expr {$y_a - 1.545}]
    }
    draw::stack locali metal2 [expr {$x_dump - 0.685}] [expr {$y_b + 0.795}] [expr {$x_dump - 0.515}] [expr {$y_b + 0.965}]

    # INVERTER
    draw::device sky130_fd_pr__nfet_01v8 xinv${bit}_n [expr {$x_dump - 0.79}] [expr {$y_b - 0.88}] w 0.5 l 0.15 nf 1 topc 0
    draw::device sky130_fd_pr__pfet_01v8 xinv${bit}_p [expr {$x_dump - 0.79}] [expr {$y_c - 1.155}] w 1 l 0.15 nf 1 botc 0 viagb 100
    # sources to their rings
    draw::rect locali [expr {$x_dump - 0.80}] $y_b [expr {$x_dump - 0.135}] [expr {$y_b + 0.30}]
    draw::rect locali [expr {$x_dump - 0.80}] [expr {$y_c - 0.50}] [expr {$x_dump - 0.135}] [expr {$y_c - 0.20}]
    cut1 $x_dump $y_vdd h

    # trim: pin, out switch gate and inverter gates
    vwire metal1 $x_out $y_pin [expr {$y_a - 1.005}] 0.29
    vwire metal1 $x_dump [expr {$y_c + 0.755}] [expr {$y_b - 0.255}] 0.29
    hwire metal1 $x_out [expr {$x_dump + 0.145}] [expr {$y_b - 1.41}] 0.3

    # trim_b: inverter drains to the dump switch gate
    draw::rect metal1 [expr {$x_dump - 0.145}] [expr {$y_a - 1.37}] [expr {$x_dump + 0.335}] [expr {$y_a - 1.005}]
    draw::rect metal1 [expr {$x_dump + 0.105}] [expr {$y_b + 0.405}] [expr {$x_dump + 0.335}] [expr {$y_a - 1.37}]
    cut1 [expr {$x_dump + 0.22}] [expr {$y_b + 0.155}] v
    cut1 [expr {$x_dump + 0.22}] [expr {$y_c - 0.18}] v
    vwire metal2 [expr {$x_dump + 0.22}] [expr {$y_c - 0.38}] [expr {$y_b + 0.355}] 0.28
}

# The inverter pfets share one n-well.
draw::rect nwell [expr {$dump_x(0) - 1.055}] [expr {$y_c - 1.42}] [expr {$dump_x(3) + 1.055}] [expr {$y_c + 1.42}]

# DUMP DIODE
set x_diode 54.8
set y_diode 7.88
draw::device sky130_fd_pr__nfet_01v8 xmdump [expr {$x_diode - 1.36}] [expr {$y_diode - 7.38}] w 13.5 l 0.5 nf 2 topc 0 \
    viagl 100 viagr 100
draw::rect metal1 [expr {$x_diode - 0.5}] [expr {$y_diode - 6.985}] [expr {$x_diode + 0.5}] [expr {$y_diode - 6.59}]
vwire metal1 $x_diode [expr {$y_diode - 6.985}] [expr {$y_dump - 0.18}] 0.3
cut1 $x_diode $y_dump v
foreach side {-1 1} {
    draw::rect metal1 [expr {$x_diode + $side * 0.675}] [expr {$y_diode - 1.0}] [expr {$x_diode + $side * 1.30}] [expr {$y_diode + 1.0}]
}
vwire metal1 [expr {$x_diode + 1.36}] [expr {$y_diode - 6.5}] [expr {$y_vss - 0.18}] 0.3
cut1 [expr {$x_diode + 1.36}] $y_vss v

# RAILS AND TRACKS
hwire metal2 [expr {$riser(vbcs) - 0.2}] [expr {$out_x(3) - 0.02}] $y_vbcs 0.28
cut2 $riser(vbcs) $y_vbcs
vwire metal3 $riser(vbcs) [expr {$y_vbcs - 0.2}] $top(vbcs) 0.4
hwire metal2 [expr {$dump_x(0) + 0.02}] [expr {$x_diode + 0.2}] $y_dump 0.28
cut2 $riser(dump) $y_dump
vwire metal3 $riser(dump) [expr {$y_dump - 0.2}] $top(dump) 0.4

# vss rail between the switch and inverter rows
draw::rect metal2 [expr {$x0 - 0.3}] [expr {$y_b + 0.70}] [expr {$x_diode + 1.6}] [expr {$y_a - 1.45}]

# vdd from the array ring down to the inverter rail
set x_strap [expr {$x0 - 2.0}]
vwire metal1 $x_strap 0 [expr {$y_vdd - 0.18}] 0.3
cut1 $x_strap $y_vdd v
hwire metal2 [expr {$x_strap - 0.14}] [expr {$dump_x(3) + 1.0}] $y_vdd 0.34

# PINS
draw::pin vdd metal2 [expr {$x_strap - 0.14}] [expr {$y_vdd - 0.17}] [expr {$x_strap + 0.3}] [expr {$y_vdd + 0.17}] 1
draw::pin vss metal2 [expr {$x_diode + 1.0}] [expr {$y_b + 0.70}] [expr {$x_diode + 1.6}] [expr {$y_a - 1.45}] 2
draw::pin vbunit metal2 [expr {$spine - 0.14}] 0 [expr {$spine + 0.14}] 0.5 3
for {set bit 0} {$bit < 4} {incr bit} {
    set x $out_x($bit)
    draw::pin trim$bit metal1 [expr {$x - 0.145}] $y_pin [expr {$x + 0.145}] [expr {$y_pin + 0.3}] [expr {4 + $bit}]
}
draw::pin vbcs metal3 [expr {$riser(vbcs) - 0.2}] [expr {$top(vbcs) - 0.4}] [expr {$riser(vbcs) + 0.2}] $top(vbcs) 8

draw::finish $cell $folder
