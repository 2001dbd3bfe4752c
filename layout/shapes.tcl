# ----------------------------------------------------------------------------
# shapes.tcl : box, paint and pin helpers in micrometres
# ----------------------------------------------------------------------------

# internal units of 5 nm
proc place {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# check the whole cell, report what Magic finds, and write it
proc write_checked {name} {
    drc on
    select top cell
    drc check
    drc catchup
    puts "drc count: [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "drc: $why ([llength $boxes])"}
    gds write $name.gds
}
