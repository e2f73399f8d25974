source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [file join [file dirname [info script]] .. build layout mim_stack]]
draw::begin mim_stack $folder

# One 27 by 27 um unit, the size of the couplings, with its two plates as pins.
set unit [draw::mim_stack 27 27]
draw::place_cell $unit x1 0 0

# plate a on the lower metal3 sheet, plate b on the middle metal4
draw::pin a metal3 3.5 1.0 5.0 2.5 1
draw::pin b metal4 0.0 1.0 1.5 2.5 2

draw::finish mim_stack $folder
