# Drawing procs shared by the block scripts. Coordinates are in microns.

drc off
units microns
snap internal
crashbackups stop

namespace eval draw {

    # CONTACTS
    # cut size, then the pad grown around it on the lower and upper layer
    variable via_rule
    array set via_rule {
        mcon {0.17 locali 0.08 metal1 0.06}
        via1 {0.26 metal1 0.05 metal2 0.05}
        via2 {0.28 metal2 0.05 metal3 0.05}
        via3 {0.32 metal3 0.06 metal4 0.065}
        via4 {1.18 metal4 0.0 metal5 0.12}
    }
    variable via_order
    set via_order {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}

    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }

    # One contact array of type kind over the rectangle, with pads on both layers.
    # A rectangle under the cut size is widened to it about its centre.
    proc contact {kind x1 y1 x2 y2} {
        lassign $draw::via_rule($kind) cut lower lower_grow upper upper_grow
        if {$x2 - $x1 < $cut} {
            set xc [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$xc - $cut / 2.0}]
            set x2 [expr {$xc + $cut / 2.0}]
        }
        if {$y2 - $y1 < $cut} {
            set yc [expr {($y1 + $y2) / 2.0}]
            set y1 [expr {$yc - $cut / 2.0}]
            set y2 [expr {$yc + $cut / 2.0}]
        }
        draw::rect $lower [expr {$x1 - $lower_grow}] [expr {$y1 - $lower_grow}] [expr {$x2 + $lower_grow}] [expr {$y2 + $lower_grow}]
        draw::rect $upper [expr {$x1 - $upper_grow}] [expr {$y1 - $upper_grow}] [expr {$x2 + $upper_grow}] [expr {$y2 + $upper_grow}]
        draw::rect $kind $x1 $y1 $x2 $y2
    }

    # Contacts from layer bottom up to layer top, stacked over one rectangle
    proc stack {bottom top x1 y1 x2 y2} {
        set start [lsearch $draw::via_order $bottom]
        set stop [lsearch $draw::via_order $top]
        if {$start < 0 || $stop <= $start} {
            error "no stack from $bottom to $top"
        }
        for {set index [expr {$start + 1}]} {$index < $stop} {incr index 2} {
            draw::contact [lindex $draw::via_order $index] $x1 $y1 $x2 $y2
        }
    }

    # DEVICES
    # A kit device generator placed with the lower left corner of its bounding box at x y.
    # Returns the placed bounding box {x1 y1 x2 y2}.
    proc device {generator name x y args} {
        box $x $y $x $y
        magic::gencell sky130::$generator $name {*}$args
        select cell $name
        set placed [box values]
        select clear
        return $placed
    }

    # STACKED MIM UNIT
    # cap_mim_m3_2 over cap_mim_m3_1 in parallel, built once per size as its own cell.
    # Each generator lifts its bottom plate one metal up at one end, and the upper plate
    # would short the lower lift, so the upper capacitor is turned 180 degrees. Its cap
    # layer must cover the lower contact whole (cap2m.8) and keep 1.34 um from the lower
    # lift pad (cap2m.11), which makes it 0.34 um narrower than the lower one.
    # Plate a is metal3 and metal5, joined through the widened lower lift pad, and
    # plate b is the shared metal4. In the unit's own coordinates the lower metal3 sheet
    # spans 0..w+1.86 by 0..l+0.4, plate a also rises on metal4 and metal5 over x
    # w+1.36..w+2.96, and plate b spans x -2.75..w+0.4 by -0.2..l+0.6 on metal4.
    proc mim_stack {w l} {
        set cell [string map {. p} [format "mim_stack_%gx%g" $w $l]]
        set parent [cellname list self]
        if {[lsearch [cellname list allcells] $cell] >= 0} {
            return $cell
        }
        load $cell
        draw::device sky130_fd_pr__cap_mim_m3_1 lower 0 0 w $w l $l
        set upper_w [expr {$w - 0.34}]
        draw::device sky130_fd_pr__cap_mim_m3_2 upper 0 0 w $upper_w l $l
        select cell upper
        rotate 180
        lassign [box values] x1 y1
        set dx [expr {$w / 2.0 - 1.175 - ($upper_w / 2.0 + 1.855) - $x1}]
        set dy [expr {-0.205 - $y1}]
        if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
        if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
        select clear

        # lower lift pad widened and joined to the upper top plate
        set pad [expr {$w + 1.36}]
        draw::rect metal4 $pad 0.06 [expr {$pad + 1.6}] [expr {$l + 0.34}]
        draw::contact via4 [expr {$pad + 0.21}] 0.41 [expr {$pad + 1.39}] [expr {$l - 0.01}]
        draw::rect metal5 [expr {$w - 1.0}] 0.29 [expr {$pad + 1.51}] [expr {$l + 0.11}]
        load $parent
        return $cell
    }

    # One instance of a built cell with the lower left corner of its bounding box at x y.
    proc place_cell {cell name x y} {
        box $x $y $x $y
        getcell $cell child ll
        identify $name
        select clear
    }

    # PORTS
    proc pin {name layer x1 y1 x2 y2 index} {
        box $x1 $y1 $x2 $y2
        label $name center $layer
        port make $index
        port class inout
        port use signal
    }

    # OUTPUT
    # Writes build/layout/CELL.gds and the cell's .mag files under build/layout/CELL/.
    proc finish {cell folder} {
        select top cell
        writeall force
        gds write [file join $folder .. $cell.gds]
        quit -noprompt
    }

    # Starts a new cell, removing its .mag files left from an earlier run.
    proc begin {cell folder} {
        file mkdir $folder
        foreach old [glob -nocomplain -directory $folder *.mag] {
            file delete $old
        }
        cd $folder
        load $cell
        return $cell
    }
}
