# ----------------------------------------------------------------------------
# caparray.tcl : common-centroid MIM array of both capacitor pairs
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Unit map
# ----------------------------------------------------------------------------
# Bottom-plate net of each active unit, top row first, columns 0 to 7. The
# top plate follows from it (SAP and FAP on TAP, and so on), so the columns
# carry TAP TAN TBP TBN TBN TBP TAN TAP. Each Cs and its Cf hold the same
# columns and the same rows, so any gradient that is a sum of an x and a y
# term cancels in Cs/Cf. A ring of dummy units surrounds the 8 x 4 core.

set unit_map {
    {FAP FAN FBP FBN SBN SBP SAN SAP}
    {SAP SAN SBP SBN FBN FBP FAN FAP}
    {FAP FAN FBP FBN SBN SBP SAN SAP}
    {SAP SAN SBP SBN FBN FBP FAN FAP}
}

# bus order below the array, nearest first
set bottom_buses {SAP FAP SAN FAN SBP FBP SBN FBN}

# Top-plate buses: the P side above the array and the N side below it, as
# mirror images. Each entry is net, side, depth, and the columns of its
# spines. A bus at one depth always spans the same columns, so TBN and TAN
# carry bare ends where their spines sit one column further in.
set top_buses {
    {TBP above 0 2 5}
    {TAP above 1 0 7}
    {TBN below 0 3 4}
    {TAN below 1 1 6}
}
set bus_span {{2 5} {0 7}}

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

set cap_size     4.85
set plate_size   5.25
set pitch_x      9.25
set pitch_y      8.0
set line_width   0.5
set ring_gap     1.0
set ring_width   2.0
set bus_width    0.6
set bus_pitch    1.2
set top_width    1.6
set top_pitch    3.2

# Bottom-plate lines keep 1.4 um from every MIM edge, over the 1.34 um that
# capm.11 asks between a MIM and metal3 of another net.
set line_left    [expr {0.2 - 1.4 - $line_width}]
set line_right   [expr {0.2 + $cap_size + 1.4}]

set array_left   [expr {-$pitch_x}]
set array_right  [expr {8 * $pitch_x + $plate_size}]
set array_bottom [expr {-$pitch_y}]
set array_top    [expr {4 * $pitch_y + $plate_size}]

set ring_left    [expr {$array_left - $ring_gap - $ring_width}]
set ring_right   [expr {$array_right + $ring_gap + $ring_width}]
set ring_bottom  [expr {$array_bottom - $ring_gap - $ring_width}]
set ring_top     [expr {$array_top + $ring_gap + $ring_width}]

set bus_top      [expr {$ring_bottom - 1.5}]
set bus_bottom   [expr {$bus_top - 7 * $bus_pitch - $bus_width}]
set bus_end      [expr {7 * $pitch_x + $line_right + $line_width + 0.5}]
set field        14.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# one MIM unit with its lower left plate corner at (x, y)
proc unit {x y} {
    global cap_size plate_size
    rect m3     $x $y [expr {$x + $plate_size}] [expr {$y + $plate_size}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $cap_size}] [expr {$y + 0.2 + $cap_size}]
    rect mimcc  [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $cap_size}] [expr {$y + $cap_size}]
    rect m4     [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $cap_size + 0.005}] [expr {$y + $cap_size + 0.005}]
}

# Cs of the P side taps to the left, Cf to the right, the N side mirrored
proc tap_side {bottom} {
    set sampling [expr {[string index $bottom 0] eq "S"}]
    set positive [expr {[string index $bottom 2] eq "P"}]
    return [expr {$sampling == $positive ? "left" : "right"}]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

load caparray
units internal
snap internal
drc off

# active units and their taps
set line_net [dict create]
for {set row 0} {$row < 4} {incr row} {
    set names [lindex $unit_map [expr {3 - $row}]]
    for {set column 0} {$column < 8} {incr column} {
        set net [lindex $names $column]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        unit $x $y
        set tab_low  [expr {$y + $plate_size / 2 - 0.5}]
        set tab_high [expr {$y + $plate_size / 2 + 0.5}]
        if {[tap_side $net] eq "left"} {
            rect m3 [expr {$x + $line_left}] $tab_low $x $tab_high
            dict set line_net $column,left $net
        } else {
            rect m3 [expr {$x + $plate_size}] $tab_low [expr {$x + $line_right + $line_width}] $tab_high
            dict set line_net $column,right $net
        }
    }
}

# Every bottom-plate line runs from the top row to the last bus, so each one
# has the same length and crosses the same seven foreign buses.
foreach key [dict keys $line_net] {
    lassign [split $key ,] column side
    set net [dict get $line_net $key]
    set x [expr {$column * $pitch_x + ($side eq "left" ? $line_left : $line_right)}]
    rect m3 $x $bus_bottom [expr {$x + $line_width}] [expr {3 * $pitch_y + $plate_size}]
    set index [lsearch $bottom_buses $net]
    set y [expr {$bus_top - $index * $bus_pitch}]
    rect via2 [expr {$x + 0.05}] [expr {$y - $bus_width + 0.1}] [expr {$x + $line_width - 0.05}] [expr {$y - 0.1}]
}

# bottom-plate buses
set index 0
foreach net $bottom_buses {
    set y [expr {$bus_top - $index * $bus_pitch}]
    rect m2 $ring_left [expr {$y - $bus_width}] $bus_end $y
    pin $net m2 $ring_left [expr {$y - $bus_width}] [expr {$ring_left + 1.0}] $y
    incr index
}

# A VSSA guard below the last bus takes the fringe that would otherwise
# reach the N top-plate buses past the edge of the plane.
set y [expr {$bus_top - 8 * $bus_pitch}]
rect m2 $ring_left [expr {$y - $bus_width}] $bus_end $y
rect m2 $ring_left [expr {$y - 1.6}] [expr {$ring_left + 1.2}] $y
rect m3 $ring_left [expr {$y - 1.6}] [expr {$ring_left + 1.2}] $y
rect via2 [expr {$ring_left + 0.2}] [expr {$y - 1.4}] [expr {$ring_left + 1.0}] [expr {$y - 0.2}]
rect via3 [expr {$ring_left + 0.2}] [expr {$y - 1.4}] [expr {$ring_left + 1.0}] [expr {$y - 0.2}]

# Top plates join down each column on metal4 and leave on metal5 through
# the gap next to the dummy row, above the array for P and below it for N.
# The bus field below the array lies under a metal4 plane to VSSA, so the
# N spines that cross it are shielded from the bottom-plate buses. An equal
# plane above the array keeps the P side equal to the N side.
set via_above [expr {3 * $pitch_y + $plate_size + ($pitch_y - $plate_size) / 2}]
set via_below [expr {-($pitch_y - $plate_size) / 2}]
foreach entry $top_buses {
    lassign $entry net side depth first last
    if {$side eq "above"} {
        set via_y $via_above
        set y1 [expr {$ring_top + $field + $depth * $top_pitch}]
        set y2 [expr {$y1 + $top_width}]
        set shield [list $ring_top [expr {$ring_top + $field}]]
        set spine [list 0.395 [expr {$via_y + 0.6}]]
        set stub [list [expr {$via_y - 0.8}] $y2]
    } else {
        set via_y $via_below
        set y2 [expr {$ring_bottom - $field - $depth * $top_pitch}]
        set y1 [expr {$y2 - $top_width}]
        set shield [list [expr {$ring_bottom - $field}] $ring_bottom]
        set spine [list [expr {$via_y - 0.6}] [expr {3 * $pitch_y + $cap_size + 0.005}]]
        set stub [list $y1 [expr {$via_y + 0.8}]]
    }
    foreach column [list $first $last] {
        set center [expr {$column * $pitch_x + $plate_size / 2}]
        rect m4 [expr {$center - 0.8}] [lindex $spine 0] [expr {$center + 0.8}] [lindex $spine 1]
        rect via4 [expr {$center - 0.6}] [expr {$via_y - 0.6}] [expr {$center + 0.6}] [expr {$via_y + 0.6}]
        rect m5 [expr {$center - 0.8}] [lindex $stub 0] [expr {$center + 0.8}] [lindex $stub 1]
    }
    rect m4 $ring_left [lindex $shield 0] $ring_right [lindex $shield 1]
    lassign [lindex $bus_span $depth] left right
    set x1 [expr {$left * $pitch_x + $plate_size / 2 - 0.8}]
    set x2 [expr {$right * $pitch_x + $plate_size / 2 + 0.8}]
    rect m5 $x1 $y1 $x2 $y2
    pin $net m5 [expr {($x1 + $x2) / 2 - 1.0}] $y1 [expr {($x1 + $x2) / 2 + 1.0}] $y2
}

# Dummies tie both plates to VSSA through the ring, and LVS drops them as
# shorted devices.
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 7} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        unit $x $y
        set low  [expr {$plate_size / 2 - 0.5}]
        set high [expr {$plate_size / 2 + 0.5}]
        if {$column == -1} {
            set box [list [expr {$ring_left + 0.25}] [expr {$y + $low}] [expr {$x + 0.395}] [expr {$y + $high}]]
            set cut [list [expr {$ring_left + 0.5}] [expr {$y + $low}] [expr {$ring_left + 1.5}] [expr {$y + $high}]]
        } elseif {$column == 8} {
            set box [list [expr {$x + $cap_size + 0.005}] [expr {$y + $low}] [expr {$ring_right - 0.25}] [expr {$y + $high}]]
            set cut [list [expr {$ring_right - 1.5}] [expr {$y + $low}] [expr {$ring_right - 0.5}] [expr {$y + $high}]]
        } elseif {$row == -1} {
            set box [list [expr {$x + $low}] [expr {$ring_bottom + 0.25}] [expr {$x + $high}] [expr {$y + 0.395}]]
            set cut [list [expr {$x + $low}] [expr {$ring_bottom + 0.5}] [expr {$x + $high}] [expr {$ring_bottom + 1.5}]]
        } else {
            set box [list [expr {$x + $low}] [expr {$y + $cap_size + 0.005}] [expr {$x + $high}] [expr {$ring_top - 0.25}]]
            set cut [list [expr {$x + $low}] [expr {$ring_top - 1.5}] [expr {$x + $high}] [expr {$ring_top - 0.5}]]
        }
        rect m3 {*}$box
        rect m4 {*}$box
        rect via3 {*}$cut
    }
}

# Metal4 shields over the channels keep the bottom-plate lines away from
# the top plates beside them. Past the active rows they widen to 0.5 um from the spines, which closes
# the gaps that the metal5 stubs would otherwise see the lines through.
set wing_low  [expr {0.395 - 0.5}]
set wing_high [expr {3 * $pitch_y + $cap_size + 0.005 + 0.5}]
for {set column -1} {$column <= 7} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x + $line_right - 0.25}] $ring_bottom [expr {$x + $pitch_x + $line_left + $line_width + 0.25}] $ring_top
    set x1 [expr {$x + $plate_size / 2 + 1.3}]
    set x2 [expr {$x + $pitch_x + $plate_size / 2 - 1.3}]
    rect m4 $x1 $ring_bottom $x2 $wing_low
    rect m4 $x1 $wing_high $x2 $ring_top
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

set bands [list \
    [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]] \
    [list $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top] \
    [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top] \
    [list [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top]]
foreach band $bands {
    lassign $band x1 y1 x2 y2
    rect m4   $x1 $y1 $x2 $y2
    rect psd  [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect li   [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect m1   [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect psc  [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

# ring metal1 up to metal4 at the corners
foreach x [list [expr {$ring_left + 0.5}] [expr {$ring_right - 1.5}]] {
    foreach y [list [expr {$ring_bottom + 0.5}] [expr {$ring_top - 1.5}]] {
        rect m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        rect m3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        rect via1 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via2 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via3 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}

pin VSSA m4 $ring_left [expr {$array_bottom + 2.0}] [expr {$ring_left + $ring_width}] [expr {$array_bottom + 4.0}]

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

write_checked caparray
quit -noprompt
