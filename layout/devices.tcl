# Run from build/layout by draw.py, one Magic batch for the devices of the cells in LAYOUT_CELLS.
proc device {name generator args} {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$generator ${name}_0 {*}$args
    select top cell
    gds write $name.gds
}

set here [file dirname [info script]]
foreach cell $::env(LAYOUT_CELLS) {
    source $here/$cell.tcl
}
quit -noprompt
