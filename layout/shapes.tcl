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
