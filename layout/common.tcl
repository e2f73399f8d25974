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
    }
    variable via_order
    set via_order {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4}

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
